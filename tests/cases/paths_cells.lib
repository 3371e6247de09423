/* Made-up library for the timed-path suite. Every table entry differs, cell_rise is
   well apart from cell_fall, and the two fa_1 carry states have their own tables. */
library ("geknee_paths_case") {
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
    lu_table_template ("clkinv_8_Y_A") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.05, 0.2, 0.5") ;
        index_2 ("0.002, 0.01, 0.04, 0.1") ;
    }
    lu_table_template ("fa_1_COUT_CIN") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.01, 1.5") ;
        index_2 ("0.001, 0.1") ;
    }
    cell ("sky130_fd_sc_hd__clkinv_8") {
        area : 16.2656 ;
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
        pin ("A") {
            direction : "input" ;
            capacitance : 0.0179 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "!A" ;
            max_capacitance : 0.1 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                cell_rise ("clkinv_8_Y_A") {
                    values ("0.0312, 0.0547, 0.1213, 0.2687", \
                            "0.0468, 0.0791, 0.1502, 0.3034", \
                            "0.0723, 0.1129, 0.1946, 0.3551") ;
                }
                cell_fall ("clkinv_8_Y_A") {
                    values ("0.0235, 0.0418, 0.0934, 0.2071", \
                            "0.0384, 0.0626, 0.1187, 0.2395", \
                            "0.0617, 0.0942, 0.1593, 0.2876") ;
                }
                rise_transition ("clkinv_8_Y_A") {
                    values ("0.0211, 0.0602, 0.2125, 0.5143", \
                            "0.0389, 0.0731, 0.2236, 0.5219", \
                            "0.0705, 0.1014, 0.2452, 0.5378") ;
                }
                fall_transition ("clkinv_8_Y_A") {
                    values ("0.0163, 0.0455, 0.1611, 0.3907", \
                            "0.0342, 0.0583, 0.1724, 0.3988", \
                            "0.0651, 0.0867, 0.1943, 0.4152") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__fa_1") {
        area : 20.0192 ;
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
        pin ("A") {
            direction : "input" ;
            capacitance : 0.0032 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("B") {
            direction : "input" ;
            capacitance : 0.0034 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("CIN") {
            direction : "input" ;
            capacitance : 0.0031 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("COUT") {
            direction : "output" ;
            function : "(A&B) | (A&CIN) | (B&CIN)" ;
            max_capacitance : 0.1 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            timing () {
                related_pin : "CIN" ;
                timing_sense : "positive_unate" ;
                timing_type : "combinational" ;
                when : "A&!B" ;
                sdf_cond : "A == 1'b1 && B == 1'b0" ;
                cell_rise ("fa_1_COUT_CIN") {
                    values ("0.2614, 0.4127", \
                            "0.3352, 0.4983") ;
                }
                cell_fall ("fa_1_COUT_CIN") {
                    values ("0.3021, 0.4565", \
                            "0.3817, 0.5436") ;
                }
                rise_transition ("fa_1_COUT_CIN") {
                    values ("0.0556, 0.3316", \
                            "0.0872, 0.3489") ;
                }
                fall_transition ("fa_1_COUT_CIN") {
                    values ("0.0487, 0.2573", \
                            "0.0791, 0.2718") ;
                }
            }
            timing () {
                related_pin : "CIN" ;
                timing_sense : "positive_unate" ;
                timing_type : "combinational" ;
                when : "!A&B" ;
                sdf_cond : "A == 1'b0 && B == 1'b1" ;
                cell_rise ("fa_1_COUT_CIN") {
                    values ("0.2733, 0.4219", \
                            "0.3461, 0.5074") ;
                }
                cell_fall ("fa_1_COUT_CIN") {
                    values ("0.3148, 0.4671", \
                            "0.3925, 0.5529") ;
                }
                rise_transition ("fa_1_COUT_CIN") {
                    values ("0.0569, 0.3337", \
                            "0.0893, 0.3504") ;
                }
                fall_transition ("fa_1_COUT_CIN") {
                    values ("0.0495, 0.2584", \
                            "0.0806, 0.2731") ;
                }
            }
        }
        pin ("SUM") {
            direction : "output" ;
            function : "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)" ;
            max_capacitance : 0.1 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
    }
}
