* lavfwatch {{ cell }} {{ input }} to {{ output }}{% if side %} with {{ side }}{% endif %}, {{ runs }} runs, each edge from its operating point
.lib cornerMOSlv.lib {{ corner }}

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
  let ramp = run_rise[run]
  let tmax = run_step_rise[run]
  let tstop = run_stop_rise[run]
  let tend = tstop - tmax
  let tramp = td + ramp
  alter @v_{{ input }}[pulse] = [ 0 {{ vdd }} $&td $&ramp $&ramp 1 2 ]
  tran $&tmax $&tstop 0 $&tmax
  meas tran {{ first.delay }} trig v({{ input }}) val={{ v_in_rise }} rise=1 targ v({{ output }}) val={{ first.v_out }} {{ first.edge }}=1
  meas tran {{ first.edge }}_transition trig v({{ output }}) val={{ first.v_from }} {{ first.edge }}=1 targ v({{ output }}) val={{ first.v_to }} {{ first.edge }}=1
  meas tran rise_current integ i(v_{{ input }}) from=$&td to=$&tramp
  meas tran {{ first.edge }}_settle when v({{ output }})={{ first.v_settle }} cross=last
  meas tran {{ first.edge }}_level find v({{ output }}) at=$&tend
  set first = "{{ first.delay }}=$&{{ first.delay }} {{ first.edge }}_transition=$&{{ first.edge }}_transition rise_current=$&rise_current {{ first.edge }}_settle=$&{{ first.edge }}_settle {{ first.edge }}_level=$&{{ first.edge }}_level"
  destroy all

  * input falls
  let ramp = run_fall[run]
  let tmax = run_step_fall[run]
  let tstop = run_stop_fall[run]
  let tend = tstop - tmax
  let tramp = td + ramp
  alter @v_{{ input }}[pulse] = [ {{ vdd }} 0 $&td $&ramp $&ramp 1 2 ]
  tran $&tmax $&tstop 0 $&tmax
  meas tran {{ second.delay }} trig v({{ input }}) val={{ v_in_fall }} fall=1 targ v({{ output }}) val={{ second.v_out }} {{ second.edge }}=1
  meas tran {{ second.edge }}_transition trig v({{ output }}) val={{ second.v_from }} {{ second.edge }}=1 targ v({{ output }}) val={{ second.v_to }} {{ second.edge }}=1
  meas tran fall_current integ i(v_{{ input }}) from=$&td to=$&tramp
  meas tran {{ second.edge }}_settle when v({{ output }})={{ second.v_settle }} cross=last
  meas tran {{ second.edge }}_level find v({{ output }}) at=$&tend
  echo lavf $&id $first {{ second.delay }}=$&{{ second.delay }} {{ second.edge }}_transition=$&{{ second.edge }}_transition fall_current=$&fall_current {{ second.edge }}_settle=$&{{ second.edge }}_settle {{ second.edge }}_level=$&{{ second.edge }}_level
  destroy all
  let run = run + 1
end
.endc

.end
