* zupitch char, {{ cell }} at {{ corner }}, leakage in {{ states | length }} input states
* ----------------------------------------------------------------------------------------------
* char_leak.sp: static current from every source per input state
* ----------------------------------------------------------------------------------------------

* Models and netlist
{% for line in header %}
{{ line }}
{% endfor %}

* One instance per state, each with its own supply and inputs
{% for state in states %}

* {{ state.when }}
Vdd{{ state.index }} vdd{{ state.index }} 0 {{ vdd }}
{% for pin, level in state.levels %}
V{{ state.index }}_{{ pin }} s{{ state.index }}_{{ pin }} 0 {{ level }}
{% endfor %}
X{{ state.index }} {{ state.nodes | join(" ") }} {{ cell }}
{% endfor %}

.op

.control
set num_threads=1
run
{% for state in states %}
let leak_{{ state.index }} = -i(vdd{{ state.index }})
print leak_{{ state.index }}
{% for pin, level in state.levels %}
{% if level != "0" %}
let leak_{{ state.index }}_{{ pin }} = -i(v{{ state.index }}_{{ pin }})
print leak_{{ state.index }}_{{ pin }}
{% endif %}
{% endfor %}
{% endfor %}
quit
.endc

.end
