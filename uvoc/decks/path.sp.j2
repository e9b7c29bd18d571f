* uvoc timed path {{ design }}
{% from "common.j2" import header %}
{{ header(models, temp, vdd) }}

{% for text in subckts %}
{{ text }}
{% endfor %}
{% for launch in launches %}
* {{ launch.edge }} launch
{% for stage in launch.stages %}
{{ stage.name }} {% for node in stage.nodes %}{{ node }} {% endfor %}{{ stage.cell }}
{% endfor %}
v{{ launch.edge }} {{ launch.input }} 0 pwl(
{% for time, level in launch.source %}
+ {{ time|si }} {{ level|si }}
{% endfor %}
+ )
c{{ launch.edge }} {{ launch.output }} 0 {{ load|si }}

{% endfor %}
.control
set noaskquit
tran {{ step|si }} {{ stop|si }} 0 {{ step|si }}
{% for launch in launches %}
meas tran delay_{{ launch.edge }} trig v({{ launch.input }}) val={{ launch.input_level|si }} {{ launch.edge }}=1 targ v({{ launch.output }}) val={{ launch.output_level|si }} {{ launch.output_edge }}=1
meas tran before_{{ launch.edge }} find v({{ launch.output }}) at={{ start|si }}
meas tran after_{{ launch.edge }} find v({{ launch.output }}) at={{ end|si }}
{% endfor %}
.endc
.end
