* uvoc ring {{ cell }} {{ stages }} stages
{% from "common.j2" import header %}
{{ header(models, temp, vdd, options) }}
{% if seed is not none %}
.option seed={{ seed }}
{% endif %}
{{ cell_text }}
{% for nodes in instances %}
x{{ loop.index }} {{ nodes|join(" ") }} {{ cell }}
{% endfor %}
.ic v({{ start }})={{ start_level }}
.control
set noaskquit
tran {{ step|si }} {{ stop|si }} 0 {{ max_step|si }}
{% for count in rises %}
meas tran rise{{ count }} when v({{ probe }})={{ half }} rise={{ count }}
{% endfor %}
rusage all
.endc
.end
