* lavfwatch {{ cell }} {{ input }} to {{ output }}{% if side %} with {{ side }}{% endif %}, {{ runs }} runs, each edge from its operating point
{{ corner_line }}

{{ netlist }}

.temp {{ temperature }}
.options {{ options }} noinit

vdd vdd 0 {{ vdd }}
vss vss 0 0
{% for source in sources %}{{ source }}
{% endfor %}xdut {{ ports }} {{ cell }}
cload {{ output }} 0 1f

.control
set num_threads=1
set filetype=binary
op
option
destroy all

{{ vectors }}
let td = {{ start }}
let run = 0
while run < {{ runs }}
  let id = run_id[run]
  let load = run_load[run]
  alter cload = $&load
{% for device in devices %}  let shift = shift_{{ device }}[run]
  alter v.xdut.vsh_{{ device }} dc = $&shift
{% endfor %}
  * input rises
  if run_with_rise[run] > 0.5
    let ramp = run_rise[run]
    let tmax = run_step_rise[run]
    let tstop = run_stop_rise[run]
    let tramp = td + ramp
    alter @v_{{ input }}[pulse] = [ 0 {{ vdd }} $&td $&ramp $&ramp 1 2 ]
    tran $&tmax $&tstop 0 $&tmax
    set wave = "wave.{$&id}.0"
    write $wave v({{ output }})
    meas tran rise_current integ i(v_{{ input }}) from=$&td to=$&tramp
    echo lavf $&id 0 rise_current=$&rise_current
    destroy all
  end

  * input falls
  if run_with_fall[run] > 0.5
    let ramp = run_fall[run]
    let tmax = run_step_fall[run]
    let tstop = run_stop_fall[run]
    let tramp = td + ramp
    alter @v_{{ input }}[pulse] = [ {{ vdd }} 0 $&td $&ramp $&ramp 1 2 ]
    tran $&tmax $&tstop 0 $&tmax
    set wave = "wave.{$&id}.1"
    write $wave v({{ output }})
    meas tran fall_current integ i(v_{{ input }}) from=$&td to=$&tramp
    echo lavf $&id 1 fall_current=$&fall_current
    destroy all
  end
  let run = run + 1
end
.endc

.end
