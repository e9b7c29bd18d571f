* uvoc {{ title }}
{% from "common.j2" import header %}
{{ header(models, temp, vdd, options) }}
{% if seed is not none %}
.option seed={{ seed }}
{% endif %}
{{ cell_text }}
{% for pin in inputs %}
v_{{ pin|lower }} n_{{ pin|lower }} 0 pwl(0 0 1 0)
{% endfor %}
{% for copy in copies %}
x{{ loop.index0 }} {{ copy.nodes|join(" ") }} {{ cell }}
{% if copy.load > 0 %}
{% for label, node in copy.outputs %}
c{{ label }} {{ node }} 0 {{ copy.load|si }}
{% endfor %}
{% endif %}
{% endfor %}
.control
set noaskquit
set wr_singlescale
set wr_vecnames
{% for row in rows %}
* row {{ row.name }}
{% for source, points in row.sources %}
alter @v_{{ source|lower }}[pwl] = [ {{ points }} ]
{% endfor %}
tran {{ row.step|si }} {{ row.stop|si }} 0 {{ row.max_step|si }}
{% for measure in row.measures %}
meas tran {{ measure }}
{% endfor %}
{% if row.trace %}
wrdata {{ row.trace }} {{ row.probes|join(" ") }}
{% endif %}
{% endfor %}
{% if usage %}
rusage all
{% endif %}
.endc
.end
