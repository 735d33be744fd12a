* sg13g2_nor2_2 A to Y with B low, one input edge from the DC operating point, delay and transition by meas
* tests/second_simulation.rs fills the names in braces from the state and the bench's numbers.
.lib cornerMOSlv.lib {corner}
.include sg13g2_stdcell.spice

.temp {temperature}
.options {options} noinit

vdd vdd 0 {vdd}
vss vss 0 0
v_a a 0 pulse({a_from} {a_to} {start} {ramp} {ramp} 1 2)
v_b b 0 dc 0
xdut y a b vdd vss sg13g2_nor2_2
cload y 0 {load}

.control
set num_threads=1
tran {step} {stop} 0 {step}
meas tran delay trig v(a) val={v_in} {input_edge}=1 targ v(y) val={v_out} {output_edge}=1
meas tran transition trig v(y) val={v_from} {output_edge}=1 targ v(y) val={v_to} {output_edge}=1
echo lavf 0 delay=$&delay transition=$&transition
.endc

.end
