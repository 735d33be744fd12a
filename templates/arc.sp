* lavfwatch {{ cell }} {{ input }} to {{ output }}{% if side %} with {{ side }}{% endif %}, {{ runs }} runs
.lib cornerMOSlv.lib {{ corner }}

{{ netlist }}

.temp {{ temperature }}
.options {{ options }} noinit

vdd vdd 0 {{ vdd }}
vss vss 0 0
{% for source in sources %}{{ source }}
{% endfor %}xdut {{ ports }} {{ cell }}
cload {{ output | lower }} 0 1f

.control
set num_threads=1
op
option
destroy all

{{ vectors }}
let td = {{ start }}
let run = 0
while run < {{ runs }}
  let id = run_id[run]
  let rise = run_rise[run]
  let fall = run_fall[run]
  let rest = run_rest[run]
  let load = run_load[run]
  let tmax = run_tmax[run]
  let t1 = td + rise
  let t2 = t1 + rest
  let t3 = t2 + fall
  let tstop = t3 + rest
  let tend = tstop - tmax
  let period = 2 * tstop
  alter @v_{{ input | lower }}[pulse] = [ 0 {{ vdd }} $&td $&rise $&fall $&rest $&period ]
  alter cload = $&load
{% for device in devices %}  let shift = shift_{{ device }}[run]
  alter v.xdut.vsh_{{ device }} dc = $&shift
{% endfor %}  tran $&tmax $&tstop 0 $&tmax
  meas tran {{ first_delay }} trig v({{ input | lower }}) val={{ v_in_rise }} rise=1 targ v({{ output | lower }}) val={{ v_out_first }} {{ first_edge }}=1
  meas tran {{ second_delay }} trig v({{ input | lower }}) val={{ v_in_fall }} fall=1 targ v({{ output | lower }}) val={{ v_out_second }} {{ second_edge }}=1
  meas tran rise_transition trig v({{ output | lower }}) val={{ v_slew_low_rise }} rise=1 targ v({{ output | lower }}) val={{ v_slew_high_rise }} rise=1
  meas tran fall_transition trig v({{ output | lower }}) val={{ v_slew_high_fall }} fall=1 targ v({{ output | lower }}) val={{ v_slew_low_fall }} fall=1
  meas tran rise_current integ i(v_{{ input | lower }}) from=$&td to=$&t1
  meas tran fall_current integ i(v_{{ input | lower }}) from=$&t2 to=$&t3
  meas tran settle_first find v({{ output | lower }}) at=$&t2
  meas tran settle_second find v({{ output | lower }}) at=$&tend
  echo lavf $&id cell_rise=$&cell_rise cell_fall=$&cell_fall rise_transition=$&rise_transition fall_transition=$&fall_transition rise_current=$&rise_current fall_current=$&fall_current settle_first=$&settle_first settle_second=$&settle_second
  destroy all
  let run = run + 1
end
.endc

.end
