* uvoc timed path {{ title }}
{% from "common.j2" import header %}
{{ header(models, temp, vdd) }}

{% for text in subckts %}
{{ text }}
{% endfor %}
* every cell that drives or loads a path net, side pins tied at the vector's levels
{% for instance in instances %}
{{ instance.name }} {% for node in instance.nodes %}{{ node }} {% endfor %}{{ instance.cell }}
{% endfor %}
vlaunch {{ launch }} 0 pwl(
{% for time, level in source %}
+ {{ time|si }} {{ level|si }}
{% endfor %}
+ )
{% for node in loads %}
cload{{ loop.index }} {{ node }} 0 {{ load|si }}
{% endfor %}

.control
set noaskquit
tran {{ step|si }} {{ stop|si }} 0 {{ step|si }}
{% for m in measures %}
meas tran {{ m.name }} trig v({{ m.trig }}) val={{ m.trig_level|si }} {{ m.trig_edge }}=1 targ v({{ m.targ }}) val={{ m.targ_level|si }} {{ m.targ_edge }}=1
{% endfor %}
{% for c in crossings %}
meas tran first_{{ c.index }} when v({{ c.node }})={{ c.level|si }} cross=1
meas tran last_{{ c.index }} when v({{ c.node }})={{ c.level|si }} cross=last
{% endfor %}
meas tran before find v({{ endpoint }}) at={{ start|si }}
meas tran after find v({{ endpoint }}) at={{ end|si }}
.endc
.end
