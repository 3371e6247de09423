/* Hand-made library for the off-grid dcalc check. The two A0 arcs share
   their sense and differ only in the side-input state, S has a table with
   one index_1 entry, and one table overrides its template's index_2. */
library ("geknee_dcalc_case") {
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    leakage_power_unit : "1nW" ;
    capacitive_load_unit (1, "pf") ;
    input_threshold_pct_rise : 50 ;
    input_threshold_pct_fall : 50 ;
    output_threshold_pct_rise : 50 ;
    output_threshold_pct_fall : 50 ;
    slew_lower_threshold_pct_rise : 20 ;
    slew_lower_threshold_pct_fall : 20 ;
    slew_upper_threshold_pct_rise : 80 ;
    slew_upper_threshold_pct_fall : 80 ;
    slew_derate_from_library : 1 ;
    nom_process : 1 ;
    nom_temperature : 25 ;
    nom_voltage : 1.8 ;
    voltage_map ("VPWR", 1.8) ;
    voltage_map ("VGND", 0) ;
    voltage_map ("VPB", 1.8) ;
    voltage_map ("VNB", 0) ;
    operating_conditions ("typical") {
        process : 1 ;
        voltage : 1.8 ;
        temperature : 25 ;
    }
    default_operating_conditions : "typical" ;
    lu_table_template ("a0_low") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.01, 0.2, 1.0") ;
        index_2 ("0.001, 0.01, 0.05") ;
    }
    lu_table_template ("a0_high") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.02, 0.8") ;
        index_2 ("0.002, 0.02, 0.06") ;
    }
    lu_table_template ("s_rise") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.1") ;
        index_2 ("0.001, 0.02, 0.07") ;
    }
    lu_table_template ("s_fall") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.01, 0.3, 1.2") ;
        index_2 ("0.001, 0.04") ;
    }
    cell ("sky130_fd_sc_hd__mux2i_1") {
        area : 10.0096 ;
        pg_pin ("VPWR") {
            voltage_name : "VPWR" ;
            pg_type : "primary_power" ;
        }
        pg_pin ("VGND") {
            voltage_name : "VGND" ;
            pg_type : "primary_ground" ;
        }
        pg_pin ("VPB") {
            voltage_name : "VPB" ;
            pg_type : "nwell" ;
        }
        pg_pin ("VNB") {
            voltage_name : "VNB" ;
            pg_type : "pwell" ;
        }
        pin ("A0") {
            direction : "input" ;
            capacitance : 0.0032 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("A1") {
            direction : "input" ;
            capacitance : 0.0033 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("S") {
            direction : "input" ;
            capacitance : 0.0051 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "(!A0&!S) | (!A1&S)" ;
            max_capacitance : 0.07 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            timing () {
                related_pin : "A0" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                when : "!A1&!S" ;
                sdf_cond : "A1 == 1'b0 && S == 1'b0" ;
                cell_rise ("a0_low") {
                    values ("0.030, 0.071, 0.242", \
                            "0.062, 0.108, 0.290", \
                            "0.201, 0.262, 0.463") ;
                }
                cell_fall ("a0_low") {
                    values ("0.022, 0.050, 0.170", \
                            "0.049, 0.083, 0.214", \
                            "0.160, 0.207, 0.361") ;
                }
                rise_transition ("a0_low") {
                    values ("0.018, 0.080, 0.355", \
                            "0.041, 0.097, 0.373", \
                            "0.152, 0.204, 0.459") ;
                }
                fall_transition ("a0_low") {
                    values ("0.012, 0.055, 0.246", \
                            "0.033, 0.071, 0.262", \
                            "0.124, 0.163, 0.330") ;
                }
            }
            timing () {
                related_pin : "A0" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                when : "A1&!S" ;
                sdf_cond : "A1 == 1'b1 && S == 1'b0" ;
                cell_rise ("a0_high") {
                    values ("0.041, 0.115, 0.276", \
                            "0.187, 0.280, 0.455") ;
                }
                cell_fall ("a0_high") {
                    values ("0.033, 0.094, 0.223", \
                            "0.151, 0.228, 0.371") ;
                }
                rise_transition ("a0_high") {
                    values ("0.026, 0.131, 0.377", \
                            "0.133, 0.219, 0.452") ;
                }
                fall_transition ("a0_high") {
                    values ("0.019, 0.092, 0.264", \
                            "0.110, 0.176, 0.330") ;
                }
            }
            timing () {
                related_pin : "S" ;
                timing_sense : "positive_unate" ;
                timing_type : "combinational" ;
                when : "A0&!A1" ;
                sdf_cond : "A0 == 1'b1 && A1 == 1'b0" ;
                cell_rise ("s_rise") {
                    values ("0.054, 0.139, 0.344") ;
                }
                cell_fall ("s_rise") {
                    values ("0.047, 0.108, 0.262") ;
                }
                rise_transition ("s_rise") {
                    values ("0.031, 0.162, 0.491") ;
                }
                fall_transition ("s_rise") {
                    values ("0.002, 0.120, 0.400") ;
                }
            }
            timing () {
                related_pin : "S" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                when : "!A0&A1" ;
                sdf_cond : "A0 == 1'b0 && A1 == 1'b1" ;
                cell_rise ("s_fall") {
                    index_2 ("0.003, 0.05") ;
                    values ("0.048, 0.233", \
                            "0.093, 0.292", \
                            "0.298, 0.529") ;
                }
                cell_fall ("s_fall") {
                    index_2 ("0.003, 0.05") ;
                    values ("0.036, 0.172", \
                            "0.079, 0.226", \
                            "0.241, 0.414") ;
                }
                rise_transition ("s_fall") {
                    index_2 ("0.003, 0.05") ;
                    values ("0.027, 0.334", \
                            "0.058, 0.361", \
                            "0.188, 0.482") ;
                }
                fall_transition ("s_fall") {
                    index_2 ("0.003, 0.05") ;
                    values ("0.020, 0.238", \
                            "0.047, 0.259", \
                            "0.161, 0.359") ;
                }
            }
        }
    }
}
