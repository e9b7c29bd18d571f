library ("when_case") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    default_max_transition : 1.5000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("sky130_fd_sc_hdll__xnor2_1") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B) | (A&B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "!(B | B)";
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "(B)";
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                when : "A'";
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                when : "A&A";
            }
        }
    }
}
