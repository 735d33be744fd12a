* lv nmos and pmos drain current at |Vgs| = |Vds| = vdd, the kit's psp model cards placed directly
* The names in braces are filled in by tests/kit_states.rs with the state's values.
.lib cornerMOSlv.lib {corner}

* the cards read these parameters of the sg13_lv_nmos and sg13_lv_pmos subcircuits
.param w=1u l=0.13u ng=1 rfmode=0 pre_layout=1
.include sg13g2_moslv_parm.lib

.temp {temperature}
.options {options} noinit

vdn dn 0 {vdd}
vgn gn 0 {vdd}
nmn dn gn 0 0 sg13g2_lv_nmos_psp w=1u l=0.13u
vsp sp 0 {vdd}
vdp dp 0 0
vgp gp 0 0
nmp dp gp sp sp sg13g2_lv_pmos_psp w=1u l=0.13u

.control
set num_threads=1
op
let nmos = -i(vdn)
let pmos = i(vdp)
echo lavf 0 nmos_drain_current_a=$&nmos pmos_drain_current_a=$&pmos
.endc

.end
