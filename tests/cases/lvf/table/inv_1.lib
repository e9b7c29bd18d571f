/* a small library for the tests of the sigma interpolation, its values written here and not measured */
library ("sky130_fd_sc_hd__inv_1__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    nom_process : 1.0;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    lu_table_template ("delay") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.1, 1");
        index_2("0.001, 0.01, 0.1");
    }
    lu_table_template ("sigma") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.1, 1");
        index_2("0.001, 0.01, 0.1");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "!A";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay") {
                    index_1("0.01, 0.1, 1");
                    index_2("0.001, 0.01, 0.1");
                    values("0.03, 0.03, 0.03", "0.03, 0.03, 0.03", "0.03, 0.03, 0.03");
                }
                rise_transition ("delay") {
                    index_1("0.01, 0.1, 1");
                    index_2("0.001, 0.01, 0.1");
                    values("0.04, 0.04, 0.04", "0.04, 0.04, 0.04", "0.04, 0.04, 0.04");
                }
                cell_fall ("delay") {
                    index_1("0.01, 0.1, 1");
                    index_2("0.001, 0.01, 0.1");
                    values("0.02, 0.02, 0.02", "0.02, 0.02, 0.02", "0.02, 0.02, 0.02");
                }
                fall_transition ("delay") {
                    index_1("0.01, 0.1, 1");
                    index_2("0.001, 0.01, 0.1");
                    values("0.03, 0.03, 0.03", "0.03, 0.03, 0.03", "0.03, 0.03, 0.03");
                }
                ocv_sigma_cell_rise ("sigma") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.1, 1");
                    index_2("0.001, 0.01, 0.1");
                    values("0.001, 0.002, 0.004", "0.003, 0.005, 0.008", "0.006, 0.009, 0.015");
                }
                ocv_sigma_rise_transition ("sigma") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.1, 1");
                    index_2("0.001, 0.01, 0.1");
                    values("0.0002, 0.0006, 0.001", "0.0008, 0.0011, 0.0019", "0.0015, 0.0022, 0.0037");
                }
                ocv_sigma_cell_fall ("sigma") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.1, 1");
                    index_2("0.001, 0.01, 0.1");
                    values("0.0005, 0.0015, 0.0025", "0.002, 0.003, 0.006", "0.004, 0.007, 0.012");
                }
                ocv_sigma_fall_transition ("sigma") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.1, 1");
                    index_2("0.001, 0.01, 0.1");
                    values("0.0003, 0.0004, 0.0009", "0.0007, 0.0013, 0.002", "0.0012, 0.0025, 0.0041");
                }
            }
        }
    }
}
