* zu_wcg_x1 schematic at tt, CLK pulsed while GATE falls in its high phase, into 64.8 fF
* ----------------------------------------------------------------------------------------------
* char_wcg_fall_tt.sp: plain transient of the clock gate's rise and of its fall with GATE low
* ----------------------------------------------------------------------------------------------

* Models and schematic
* The test writes the schematic from the recipe's stages into the run folder beside this deck.
.lib cornerMOSlv.lib mos_tt
.temp 25
.include zu_wcg_x1.spice

* Supply and enable
* GATE is high while CLK is low and falls at 3 ns, while CLK is high and the latch holds.
Vdd   vdd  0 1.2
Vgate gate 0 PWL(0 1.2 3n 1.2 3.031n 0)

* Clock
* The edges take 0.549 ns from 0 to 100%, which is 0.3294 ns from 20 to 80%.
Vclk  clk  0 PULSE(0 1.2 1n 0.549n 0.549n 5n 40n)

* Cell and load
Xwcg gclk clk gate vdd 0 zu_wcg_x1
Cload gclk 0 64.8f

.tran 1p 12n 0 2p

* Crossings of clock and output
.meas tran clk_up    when v(clk)=0.6   rise=1
.meas tran clk_down  when v(clk)=0.6   fall=1
.meas tran out_up    when v(gclk)=0.6  rise=1
.meas tran out_down  when v(gclk)=0.6  fall=1
.meas tran fall_high when v(gclk)=0.96 fall=1
.meas tran fall_low  when v(gclk)=0.24 fall=1

* Delays and slew
.meas tran delay_rise param='out_up - clk_up'
.meas tran delay_fall param='out_down - clk_down'
.meas tran slew_fall  param='fall_low - fall_high'

.control
set num_threads=1
run
quit
.endc

.end
