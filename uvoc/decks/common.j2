{% macro header(models, temp, vdd, options=characterisation_options) -%}
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp }}
.option num_threads=1
.option {{ options }}
vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0
{%- endmacro %}
