* sg13g2_nor2_2 A to Y rise delay with B low, one falling input edge from the DC operating point
* The names in braces are filled in by tests/second_simulation.rs with the product deck's numbers.
.lib cornerMOSlv.lib {corner}
.include sg13g2_stdcell.spice

.temp {temperature}
.options {options} noinit

vdd vdd 0 {vdd}
vss vss 0 0
v_a a 0 pulse({vdd} 0 {start} {ramp} {ramp} 1 2)
v_b b 0 dc 0
xdut y a b vdd vss sg13g2_nor2_2
cload y 0 {load}

.control
set num_threads=1
tran {step} {stop} 0 {step}
meas tran cell_rise trig v(a) val={v_in_fall} fall=1 targ v(y) val={v_out_rise} rise=1
echo lavf 0 cell_rise=$&cell_rise
.endc

.end
