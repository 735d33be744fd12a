* sg13g2_inv_8 A to Y, one input edge from the DC operating point at the state's corner
* tests/second_simulation.rs fills the names in braces from the state and the bench's numbers.
.lib cornerMOSlv.lib {corner}
.include sg13g2_stdcell.spice

.temp {temperature}
.options {options} noinit

vdd vdd 0 {vdd}
vss vss 0 0
v_a a 0 pulse({a_from} {a_to} {start} {ramp} {ramp} 1 2)
xdut y a vdd vss sg13g2_inv_8
cload y 0 {load}

.control
set num_threads=1
set filetype=binary
tran {step} {stop} 0 {step}
write wave.0.0 v(y)
meas tran {delay} trig v(a) val={v_in} {input_edge}=1 targ v(y) val={v_out} {output_edge}=1
echo lavf 0 {delay}=$&{delay}
.endc

.end
