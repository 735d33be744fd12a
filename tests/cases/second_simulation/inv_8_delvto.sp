* sg13g2_inv_8 cell_fall with XN0 shifted through the PSP instance parameter delvto
* The names in braces are filled in by tests/second_simulation.rs with the product deck's numbers.
.lib cornerMOSlv.lib {corner}
.include sg13g2_stdcell.spice

.temp {temperature}
.options {options} noinit

vdd vdd 0 {vdd}
vss vss 0 0
v_a a 0 pulse(0 {vdd} {start} {ramp} {ramp} 1 2)
xdut y a vdd vss sg13g2_inv_8
cload y 0 {load}

.control
set num_threads=1

* nominal, from the operating point
tran {step} {stop} 0 {step}
meas tran cell_fall trig v(a) val={v_in_rise} rise=1 targ v(y) val={v_out_fall} fall=1
echo lavf 0 cell_fall=$&cell_fall
destroy all

* XN0 weakened by one sigma
alter @n.xdut.xn0.nsg13_lv_nmos[delvto] = {sigma}
tran {step} {stop} 0 {step}
meas tran cell_fall trig v(a) val={v_in_rise} rise=1 targ v(y) val={v_out_fall} fall=1
echo lavf 1 cell_fall=$&cell_fall
.endc

.end
