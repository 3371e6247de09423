library ("case_values") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "case_031C_1v70";
    operating_conditions ("case_031C_1v70") {
        voltage : 1.7000000000;
        process : 1.0000000000;
        temperature : 31.000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    /* The values below are not Liberty, so reading them would fail */
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 1.5000000000");
        index_2("0.0000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.9111111111", \
            "not a number } {", \
            "0.0000000000, 0.9222222222");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.7000000000);
    input_threshold_pct_fall : 48.000000000;
    input_threshold_pct_rise : 52.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 31.000000000;
    nom_voltage : 1.7000000000;
    output_threshold_pct_fall : 47.000000000;
    output_threshold_pct_rise : 53.000000000;
    slew_derate_from_library : 0.5000000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_lower_threshold_pct_rise : 30.000000000;
    slew_upper_threshold_pct_fall : 90.000000000;
    slew_upper_threshold_pct_rise : 70.000000000;
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("case_inv") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0017000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0200000000, 0.3000000000, 4.0000000000");
                    index_2("0.0001000000, 0.0600000000, 7.0000000000");
                    values("901.25, 902.50, 903.75", \
                        "904.125, 905.250, 906.375", \
                        "907.0625, 908.125, 909.1875");
                }
                related_pin : "A";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.2000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0400000000, 0.3000000000");
                    values("911.25, 912.50, 913.75", \
                        "} not liberty at all { index_1(\"0.5, 0.6\");", \
                        "917.0625, 918.125, 919.1875");
                }
                cell_rise ("del_1_3_3") {
                    values("921.25, 922.50, 923.75", \
                        "index_1(\"931.5, 932.5, 933.5\");", \
                        "927.0625, 928.125, 929.1875");
                    index_1("0.0100000000, 0.2000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0400000000, 0.3000000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("case_twice") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.2000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0400000000, 0.3000000000");
                    values("941.25, 942.50, 943.75", \
                        "944.125, 945.250, 946.375", \
                        "947.0625, 948.125, 949.1875");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
            }
            timing () {
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.2000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000, 0.3000000000");
                    values("951.25, 952.50, 953.75", \
                        "954.125, 955.250, 956.375", \
                        "957.0625, 958.125, 959.1875");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
            }
        }
    }
    cell ("case_garbled") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.2000000000, 1.5000000000")
                    index_2("0.0005000000, 0.0400000000, 0.3000000000");
                }
                related_pin : "A";
            }
        }
    }
    cell ("case_text") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, fast, 1.5000000000");
                    index_2("0.0005000000, 0.0400000000, 0.3000000000");
                }
                related_pin : "A";
            }
        }
    }
}
