* zu_rmux_x1 schematic at tt, A1 pulsed with A2 high and B1, B2 low into 64.8 fF
* ----------------------------------------------------------------------------------------------
* char_rmux_tt.sp: plain transient of one AOI22 arc
* ----------------------------------------------------------------------------------------------

* Models and schematic
* The test copies the committed schematic into the run folder beside this deck.
.lib cornerMOSlv.lib mos_tt
.temp 25
.include zu_rmux_x1.spice

* Supply and held inputs
Vdd  vdd 0 1.2
Va2  a2  0 1.2
Vb1  b1  0 0
Vb2  b2  0 0

* Switching input
* The edges take 0.549 ns from 0 to 100%, which is 0.3294 ns from 20 to 80%.
Va1  a1  0 PULSE(0 1.2 1n 0.549n 0.549n 10n 40n)

* Cell and load
Xrmux y a1 a2 b1 b2 vdd 0 zu_rmux_x1
Cload y 0 64.8f

.tran 1p 24n 0 2p

* Crossings of input and output
.meas tran in_up     when v(a1)=0.6  rise=1
.meas tran in_down   when v(a1)=0.6  fall=1
.meas tran out_down  when v(y)=0.6   fall=1
.meas tran out_up    when v(y)=0.6   rise=1
.meas tran fall_high when v(y)=0.96  fall=1
.meas tran fall_low  when v(y)=0.24  fall=1
.meas tran rise_low  when v(y)=0.24  rise=1
.meas tran rise_high when v(y)=0.96  rise=1

* Delays and slews
.meas tran delay_fall param='out_down - in_up'
.meas tran delay_rise param='out_up - in_down'
.meas tran slew_fall  param='fall_low - fall_high'
.meas tran slew_rise  param='rise_high - rise_low'

.control
set num_threads=1
run
quit
.endc

.end
