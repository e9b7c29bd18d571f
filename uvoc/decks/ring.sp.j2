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
{% if trace %}
set wr_singlescale
set wr_vecnames
wrdata {{ trace }} {% for k in range(1, stages + 1) %}v(s{{ k }}) {% endfor %}

{% endif %}
rusage all
.endc
.end
