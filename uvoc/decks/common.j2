{% macro header(models, temp, vdd) -%}
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp }}
.option num_threads=1
.option method=gear trtol=0.15 chgtol=1e-16
vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0
{%- endmacro %}
