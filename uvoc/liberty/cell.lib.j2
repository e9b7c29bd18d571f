{% macro values(matrix) -%}
values({% for row in matrix %}"{{ row|map("num")|join(", ") }}"{% if not loop.last %}, \
{{ "    " * 5 }}{% endif %}{% endfor %});
{%- endmacro %}
{% macro timing_group(group, cell) %}
            timing () {
                related_pin : "{{ group.related }}";
                timing_sense : "{{ group.sense }}";
                timing_type : "combinational";
{% if group.when %}
                when : "{{ group.when }}";
                sdf_cond : "{{ group.sdf_cond }}";
{% endif %}
{% for table, edge, part in [("cell_rise", "rise", 0), ("rise_transition", "rise", 1), ("cell_fall", "fall", 0), ("fall_transition", "fall", 1)] %}
                {{ table }} ("{{ cell.template }}") {
                    index_1("{{ cell.slews|map("num")|join(", ") }}");
                    index_2("{{ cell.loads|map("num")|join(", ") }}");
                    {{ values(group.tables[edge][part]) }}
                }
{% endfor %}
{% if group.sigmas %}
{% for table, edge, part in [("ocv_sigma_cell_rise", "rise", 0), ("ocv_sigma_rise_transition", "rise", 1), ("ocv_sigma_cell_fall", "fall", 0), ("ocv_sigma_fall_transition", "fall", 1)] %}
                {{ table }} ("{{ cell.sigma_template }}") {
                    sigma_type : "early_and_late";
                    index_1("{{ cell.sigma_slews|map("num")|join(", ") }}");
                    index_2("{{ cell.sigma_loads|map("num")|join(", ") }}");
                    {{ values(group.sigmas[edge][part]) }}
                }
{% endfor %}
{% endif %}
            }
{% endmacro %}
{% macro cell_group(cell) %}
    cell ("{{ cell.name }}") {
        area : {{ cell.area|num }};
{% for name, kind in cell.supplies %}
        pg_pin ("{{ name }}") {
            pg_type : "{{ kind }}";
            voltage_name : "{{ name }}";
        }
{% endfor %}
{% for pin in cell.inputs %}
        pin ("{{ pin.name }}") {
            direction : "input";
            related_power_pin : "{{ cell.power }}";
            related_ground_pin : "{{ cell.ground }}";
            capacitance : {{ pin.capacitance|num }};
            rise_capacitance : {{ pin.rise_capacitance|num }};
            fall_capacitance : {{ pin.fall_capacitance|num }};
            max_transition : {{ cell.slews[-1]|num }};
            driver_waveform_rise : "{{ pin.waveform_rise }}";
            driver_waveform_fall : "{{ pin.waveform_fall }}";
        }
{% endfor %}
{% for pin in cell.outputs %}
        pin ("{{ pin.name }}") {
            direction : "output";
            related_power_pin : "{{ cell.power }}";
            related_ground_pin : "{{ cell.ground }}";
            function : "{{ pin.function }}";
            max_capacitance : {{ cell.limits[pin.name]|num }};
{% for group in pin.timings %}
{{ timing_group(group, cell) -}}
{% endfor %}
        }
{% endfor %}
    }
{% endmacro %}
{% macro library_body(cells) %}
{% for cell in cells %}
    lu_table_template ("{{ cell.template }}") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("{{ cell.slews|map("num")|join(", ") }}");
        index_2("{{ cell.loads|map("num")|join(", ") }}");
    }
{% if cell.sigma_slews %}
    lu_table_template ("{{ cell.sigma_template }}") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("{{ cell.sigma_slews|map("num")|join(", ") }}");
        index_2("{{ cell.sigma_loads|map("num")|join(", ") }}");
    }
{% endif %}
    lu_table_template ("{{ cell.waveform_template }}") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("{{ cell.slews|map("num")|join(", ") }}");
        index_2("{{ cell.levels|map("num")|join(", ") }}");
    }
{% for waveform in cell.waveforms %}
    normalized_driver_waveform ("{{ cell.waveform_template }}") {
        driver_waveform_name : "{{ waveform.name }}";
        index_1("{{ waveform.slews|map("num")|join(", ") }}");
        index_2("{{ cell.levels|map("num")|join(", ") }}");
        {{ values(waveform.rows) }}
    }
{% endfor %}
{% endfor %}
{% for cell in cells %}
{{ cell_group(cell) }}
{%- endfor %}
{% endmacro %}
/* written by uvoc write from its own ngspice runs at {{ library.corner }} */
library ("{{ library.name }}") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "{{ library.time_unit }}";
    voltage_unit : "{{ library.voltage_unit }}";
    current_unit : "{{ library.current_unit }}";
    pulling_resistance_unit : "{{ library.pulling_resistance_unit }}";
    leakage_power_unit : "{{ library.leakage_power_unit }}";
    capacitive_load_unit ({{ library.cap_unit[0]|num }}, "{{ library.cap_unit[1] }}");
{% for name, value in library.thresholds %}
    {{ name }} : {{ value }};
{% endfor %}
    default_max_transition : {{ library.default_max_transition|num }};
    nom_process : 1.0;
    nom_temperature : {{ library.temp|num }};
    nom_voltage : {{ library.vdd|num }};
    operating_conditions ("{{ library.corner }}") {
        process : 1.0;
        temperature : {{ library.temp|num }};
        voltage : {{ library.vdd|num }};
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "{{ library.corner }}";
{% for name, volts in library.voltages %}
    voltage_map ("{{ name }}", {{ volts|num }});
{% endfor %}
{{ library_body(cells) -}}
}
