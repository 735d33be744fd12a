* sg13g2_o21ai_1 B1 to Y with A1 and A2 held, one B1 edge from the DC operating point
* tests/second_simulation.rs fills the names in braces with the side levels and the bench's numbers.
.lib cornerMOSlv.lib {corner}
.include sg13g2_stdcell.spice

.temp {temperature}
.options {options} noinit

vdd vdd 0 {vdd}
vss vss 0 0
v_a1 a1 0 dc {a1}
v_a2 a2 0 dc {a2}
v_b1 b1 0 pulse({b1_from} {b1_to} {start} {ramp} {ramp} 1 2)
xdut y a1 a2 b1 vdd vss sg13g2_o21ai_1
cload y 0 {load}

.control
set num_threads=1
set filetype=binary
tran {step} {stop} 0 {step}
write wave.0.0 v(y)
meas tran {delay} trig v(b1) val={v_in} {input_edge}=1 targ v(y) val={v_out} {output_edge}=1
echo lavf 0 {delay}=$&{delay}
.endc

.end
