* lavfwatch timed path, {{ stages | length }} stages from in to out
{{ corner_line }}
.include sg13g2_stdcell.spice
.temp {{ temperature }}
{% if options %}.options{% for option in options %} {{ option[0] }}={{ option[1] }}{% endfor %}
{% endif %}
vdd vdd 0 {{ vdd }}
vss vss 0 0
vin in 0 pwl({{ ramp }})
{% for stage in stages %}x{{ stage.name }} {{ stage.nodes | join(" ") }} {{ stage.cell }}
{% endfor %}cload out 0 {{ load }}

.control
set num_threads=1
* noinit keeps the operating point table out of the output, which the strict parse refuses
set noinit
tran {{ step }} {{ stop }} 0 {{ step }}
option
meas tran delay_rise trig v(in) val={{ rise.trig }} rise=1 targ v(out) val={{ rise.targ }} {{ rise.edge }}=1
meas tran delay_fall trig v(in) val={{ fall.trig }} fall=1 targ v(out) val={{ fall.targ }} {{ fall.edge }}=1
meas tran out_before_fall find v(out) at={{ fall_start }}
meas tran out_at_stop find v(out) at={{ stop }}
echo "lavf 0 rise=$&delay_rise fall=$&delay_fall before_fall=$&out_before_fall at_stop=$&out_at_stop"
.endc
.end
