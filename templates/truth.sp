* lavfwatch truth table {{ cell }}
{{ corner_line }}

{% for line in subckt -%}
{{ line }}
{% endfor %}
.temp {{ temperature }}

VDD VDD 0 dc {{ vdd }}
VSS VSS 0 dc 0
{% for input in inputs -%}
VIN_{{ input }} {{ input }} 0 dc 0
{% endfor -%}
XDUT {{ ports | join(" ") }} {{ cell }}
{% if options %}
.options{% for option in options %} {{ option[0] }}={{ option[1] }}{% endfor %}
{% endif %}

.control
set num_threads=1
op
option
{% for row in rows -%}
{% for level in row.levels -%}
alter VIN_{{ level[0] }} dc={{ level[1] }}
{% endfor -%}
op
{# ngspice names a node inside the instance XDUT as xdut.NET -#}
echo lavf {{ row.id }}{% for output in outputs %} {{ output }}=$&v({{ output }}){% endfor %}{% for net in nets %} {{ net }}=$&v(xdut.{{ net }}){% endfor %}
{% endfor -%}
.endc

.end
