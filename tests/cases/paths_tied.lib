/* Made-up library for the timed-path suite. The nand2_1 arc from B, the input that
   the path ties, has far slower transitions than the arc from A. Every table entry
   differs, and the inv_1 slew axis holds the A arc's transitions at 0.1 ns and
   0.006 pF, the inv_1 pin capacitance. */
library ("geknee_paths_tied") {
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
    lu_table_template ("nand2_1_Y") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.02, 0.1, 0.6") ;
        index_2 ("0.002, 0.006, 0.03") ;
    }
    lu_table_template ("inv_1_Y_A") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.048, 0.065, 0.4") ;
        index_2 ("0.004, 0.015, 0.05") ;
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536 ;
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
            capacitance : 0.0023 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("B") {
            direction : "input" ;
            capacitance : 0.0024 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "!(A&B)" ;
            max_capacitance : 0.05 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                when : "B" ;
                sdf_cond : "B == 1'b1" ;
                cell_rise ("nand2_1_Y") {
                    values ("0.0312, 0.0468, 0.1341", \
                            "0.0457, 0.0619, 0.1502", \
                            "0.1128, 0.1307, 0.2263") ;
                }
                cell_fall ("nand2_1_Y") {
                    values ("0.0271, 0.0389, 0.1046", \
                            "0.0402, 0.0527, 0.1198", \
                            "0.0986, 0.1142, 0.1893") ;
                }
                rise_transition ("nand2_1_Y") {
                    values ("0.0263, 0.0541, 0.2218", \
                            "0.0398, 0.065, 0.2301", \
                            "0.1389, 0.1593, 0.2842") ;
                }
                fall_transition ("nand2_1_Y") {
                    values ("0.0197, 0.038, 0.1493", \
                            "0.0335, 0.048, 0.1577", \
                            "0.1204, 0.1366, 0.2105") ;
                }
            }
            timing () {
                related_pin : "B" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                when : "A" ;
                sdf_cond : "A == 1'b1" ;
                cell_rise ("nand2_1_Y") {
                    values ("0.0694, 0.1035, 0.2468", \
                            "0.0827, 0.1172, 0.2611", \
                            "0.1513, 0.1869, 0.3327") ;
                }
                cell_fall ("nand2_1_Y") {
                    values ("0.0588, 0.0873, 0.2094", \
                            "0.0716, 0.1004, 0.2239", \
                            "0.1372, 0.1668, 0.2914") ;
                }
                rise_transition ("nand2_1_Y") {
                    values ("0.2411, 0.312, 0.6534", \
                            "0.2587, 0.3296, 0.6718", \
                            "0.3342, 0.4059, 0.7481") ;
                }
                fall_transition ("nand2_1_Y") {
                    values ("0.1987, 0.261, 0.5412", \
                            "0.2143, 0.2775, 0.559", \
                            "0.2896, 0.3521, 0.6283") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536 ;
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
            capacitance : 0.006 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "!A" ;
            max_capacitance : 0.05 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                cell_rise ("inv_1_Y_A") {
                    values ("0.0382, 0.0764, 0.1893", \
                            "0.0421, 0.0807, 0.1941", \
                            "0.1135, 0.1562, 0.2739") ;
                }
                cell_fall ("inv_1_Y_A") {
                    values ("0.0293, 0.0547, 0.1322", \
                            "0.0326, 0.0583, 0.1361", \
                            "0.0917, 0.1208, 0.2034") ;
                }
                rise_transition ("inv_1_Y_A") {
                    values ("0.0402, 0.1137, 0.3466", \
                            "0.0468, 0.1189, 0.3502", \
                            "0.1571, 0.2187, 0.4213") ;
                }
                fall_transition ("inv_1_Y_A") {
                    values ("0.0277, 0.0741, 0.2196", \
                            "0.0331, 0.0786, 0.2238", \
                            "0.1204, 0.1617, 0.2781") ;
                }
            }
        }
    }
}
