* sg13g2_inv_1 of the kit netlist into 10 fF from 50 ps ramps, both edges in one transient
* The names in braces are filled in by tests/kit_states.rs with the state's values.
.lib cornerMOSlv.lib {corner}
.include sg13g2_stdcell.spice

.temp {temperature}
.options {options} noinit

vdd vdd 0 {vdd}
v_a a 0 pulse(0 {vdd} 100p 50p 50p 1n 2.2n)
xinv y a vdd 0 sg13g2_inv_1
cload y 0 10f

.control
set num_threads=1
tran 0.2p 1.8n 0 0.2p
meas tran inv_1_fall_delay_s trig v(a) val={half} rise=1 targ v(y) val={half} fall=1
meas tran inv_1_rise_delay_s trig v(a) val={half} fall=1 targ v(y) val={half} rise=1
echo lavf 0 inv_1_fall_delay_s=$&inv_1_fall_delay_s inv_1_rise_delay_s=$&inv_1_rise_delay_s
.endc

.end
