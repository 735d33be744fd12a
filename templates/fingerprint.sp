* lavfwatch fingerprint: lv nmos and pmos drain current, gate capacitance by AC as -Im(I)/(2 pi f), sg13g2_inv_1 into {{ load }} F
.lib cornerMOSlv.lib {{ corner }}

{{ netlist }}

.temp {{ temperature }}
.options {{ options }} noinit

* drain current at |Vgs| = |Vds| = vdd
vdn dn 0 {{ vdd }}
vgn gn 0 {{ vdd }}
xmn dn gn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vsp sp 0 {{ vdd }}
vdp dp 0 0
vgp gp 0 0
xmp dp gp sp sp sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* gate capacitance with drain, source and bulk tied to the source rail
vcn cn 0 dc 0 ac 1
xcn 0 cn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vcs cs 0 {{ vdd }}
vcp cp cs dc 0 ac 1
xcp cs cp cs cs sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* inverter, each edge from its operating point
vdd vdd 0 {{ vdd }}
vss vss 0 0
v_a a 0 pulse(0 {{ vdd }} {{ start }} {{ ramp }} {{ ramp }} 1 2)
xinv {{ ports }} sg13g2_inv_1
cload y 0 {{ load }}

.control
set num_threads=1
op
option
let nmos_current = -i(vdn)
let pmos_current = i(vdp)
set currents = "nmos_drain_current_a=$&nmos_current pmos_drain_current_a=$&pmos_current"
destroy all

* gate capacitance at Vgs = 0
ac lin 1 {{ frequency }} {{ frequency }}
let nmos_off = -imag(i(vcn)) / (2 * pi * {{ frequency }})
let pmos_off = -imag(i(vcp)) / (2 * pi * {{ frequency }})
set off = "nmos_gate_capacitance_off_f=$&nmos_off pmos_gate_capacitance_off_f=$&pmos_off"
destroy all

* gate capacitance at |Vgs| = vdd
alter vcn dc = {{ vdd }}
alter vcp dc = -{{ vdd }}
ac lin 1 {{ frequency }} {{ frequency }}
let nmos_on = -imag(i(vcn)) / (2 * pi * {{ frequency }})
let pmos_on = -imag(i(vcp)) / (2 * pi * {{ frequency }})
set on = "nmos_gate_capacitance_on_f=$&nmos_on pmos_gate_capacitance_on_f=$&pmos_on"
destroy all

* input rises
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran fall_delay trig v(a) val={{ half }} rise=1 targ v(y) val={{ half }} fall=1
set fall = "inv_1_fall_delay_s=$&fall_delay"
destroy all

* input falls
alter @v_a[pulse] = [ {{ vdd }} 0 {{ start }} {{ ramp }} {{ ramp }} 1 2 ]
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran rise_delay trig v(a) val={{ half }} fall=1 targ v(y) val={{ half }} rise=1
echo lavf 0 $currents $off $on $fall inv_1_rise_delay_s=$&rise_delay
destroy all
.endc

.end
