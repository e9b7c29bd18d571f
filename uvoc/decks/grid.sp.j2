* uvoc {{ title }}
{% from "common.j2" import header %}
{{ header(models, temp, vdd) }}
{% if seed is not none %}
.option seed={{ seed }}
{% endif %}
{{ cell_text }}
{% for pin in inputs %}
v_{{ pin|lower }} n_{{ pin|lower }} 0 pwl(0 0 1 0)
{% endfor %}
x0 {{ copy.nodes|join(" ") }} {{ cell }}
{% for label, node in copy.outputs %}
c{{ label }} {{ node }} 0 {{ copy.load|si }}
{% endfor %}
.control
set noaskquit
{% for row in rows %}
* point {{ row.name }}
{% for source, points in row.sources %}
alter @v_{{ source|lower }}[pwl] = [ {{ points }} ]
{% endfor %}
{% for label, node in copy.outputs %}
alter c{{ label }} = {{ row.load|si }}
{% endfor %}
tran {{ row.step|si }} {{ row.stop|si }} 0 {{ row.max_step|si }}
{% for measure in row.measures %}
meas tran {{ measure }}
{% endfor %}
{% endfor %}
{% if usage %}
rusage all
{% endif %}
.endc
.end
