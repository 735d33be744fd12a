* lavfwatch kit load check: one lv nmos and one lv pmos of the {{ corner }} section at their operating point
.lib cornerMOSlv.lib {{ corner }}

.temp {{ temperature }}
.options {{ options }} noinit

vdd vdd 0 {{ vdd }}
xn vdd vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xp 0 0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

.control
set num_threads=1
op
let supply_current = -i(vdd)
echo lavf 0 supply_current_a=$&supply_current
.endc

.end
