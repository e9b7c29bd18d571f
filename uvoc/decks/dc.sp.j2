* uvoc dc truth table
{% from "common.j2" import header %}
{{ header(models, temp, vdd) }}
{% for cell in cells %}
{{ cell.text }}
x{{ loop.index0 }} {% for pin in cell.pins %}{{ cell.nodes[pin] }} {% endfor %}{{ cell.name }}
{% for pin in cell.inputs %}
v{{ loop.index0 }}_{{ cell.index }} {{ cell.nodes[pin] }} 0 0
{% endfor %}
{% endfor %}
.control
set noaskquit
{% for step in steps %}
{% for source, level in step.sources %}
alter {{ source }} dc = {{ level }}
{% endfor %}
op
{% for name, node in step.probes %}
let {{ name }} = v({{ node }})
print {{ name }}
{% endfor %}
{% endfor %}
.endc
.end
