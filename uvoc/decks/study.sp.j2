* uvoc stage study {{ cell }} {{ label }}
{% from "common.j2" import header %}
{{ header(models, temp, vdd) }}
{{ cell_text }}
vin in 0 pwl(
{% for chunk in points %}
+ {{ chunk }}
{% endfor %}
+ )
{% for nodes in instances %}
x{{ loop.index }} {{ nodes|join(" ") }} {{ cell }}
{% endfor %}
{% if load > 0 %}
cload out 0 {{ load|si }}
{% endif %}
.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran {{ max_step|si }} {{ stop|si }} 0 {{ max_step|si }}
wrdata {{ trace }} v(in) v(out) i(vin)
.endc
.end
