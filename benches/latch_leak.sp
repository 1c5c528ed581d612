* zupitch latch static current, {{ cell }} at {{ corner }}, {{ states | length }} held states
* ----------------------------------------------------------------------------------------------
* latch_leak.sp: supply current of a holding latch per stored value and data level
* ----------------------------------------------------------------------------------------------

* Models and netlist
{% for line in header %}
{{ line }}
{% endfor %}

* One instance per state, each with a supply of its own. The enables hold the latch closed.
{% for state in states %}

* {{ state.label }}
Vdd{{ state.index }} vdd{{ state.index }} 0 {{ vdd }}
{% for pin, level in state.levels %}
V{{ state.index }}_{{ pin }} {{ state.index }}_{{ pin }} 0 {{ level }}
{% endfor %}
X{{ state.index }} {{ state.nodes | join(" ") }} {{ cell }}
{% endfor %}

* Stored values. The operating point starts from these levels and keeps the state nearest them.
.nodeset{% for state in states %} v(x{{ state.index }}.{{ storage }})={{ state.storage_level }}{% endfor %}


.op

.control
set num_threads=1
run
{% for state in states %}
let supply_{{ state.index }} = -i(vdd{{ state.index }})
print supply_{{ state.index }}
let storage_{{ state.index }} = v(x{{ state.index }}.{{ storage }})
print storage_{{ state.index }}
let output_{{ state.index }} = v({{ state.index }}_out)
print output_{{ state.index }}
{% endfor %}
quit
.endc

.end
