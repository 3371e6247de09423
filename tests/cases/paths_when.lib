/* Made-up library for the timed-path suite. The mux2i_1 arc from A0 in the A1&!S
   state, which a path with A1 and S at 0 holds off, has far slower transitions than
   the arc of the path's own !A1&!S state. No arc from A1 or S is given. Every table
   entry differs, and the inv_1 slew axis holds the !A1&!S arc's transitions at 0.1 ns
   and 0.006 pF, the inv_1 pin capacitance. */
library ("geknee_paths_when") {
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
    lu_table_template ("mux2i_1_Y") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.02, 0.1, 0.6") ;
        index_2 ("0.002, 0.006, 0.03") ;
    }
    lu_table_template ("inv_1_Y_A") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.054, 0.072, 0.4") ;
        index_2 ("0.004, 0.015, 0.05") ;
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
            capacitance : 0.0018 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("A1") {
            direction : "input" ;
            capacitance : 0.0019 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("S") {
            direction : "input" ;
            capacitance : 0.0036 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "!((A0&!S)|(A1&S))" ;
            max_capacitance : 0.05 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            timing () {
                related_pin : "A0" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                when : "!A1&!S" ;
                sdf_cond : "A1==1'b0 & S==1'b0" ;
                cell_rise ("mux2i_1_Y") {
                    values ("0.0436, 0.0581, 0.1423", \
                            "0.0589, 0.0734, 0.1587", \
                            "0.1262, 0.1418, 0.2361") ;
                }
                cell_fall ("mux2i_1_Y") {
                    values ("0.0342, 0.0457, 0.1118", \
                            "0.0466, 0.0581, 0.1249", \
                            "0.1051, 0.1197, 0.1968") ;
                }
                rise_transition ("mux2i_1_Y") {
                    values ("0.0358, 0.0617, 0.2283", \
                            "0.0471, 0.072, 0.2374", \
                            "0.1452, 0.1648, 0.2907") ;
                }
                fall_transition ("mux2i_1_Y") {
                    values ("0.0269, 0.0437, 0.1561", \
                            "0.0372, 0.054, 0.1648", \
                            "0.1263, 0.1427, 0.2196") ;
                }
            }
            timing () {
                related_pin : "A0" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                when : "A1&!S" ;
                sdf_cond : "A1==1'b1 & S==1'b0" ;
                cell_rise ("mux2i_1_Y") {
                    values ("0.0512, 0.0668, 0.1549", \
                            "0.0663, 0.0821, 0.1712", \
                            "0.1347, 0.1509, 0.2486") ;
                }
                cell_fall ("mux2i_1_Y") {
                    values ("0.0403, 0.0526, 0.1231", \
                            "0.0531, 0.0655, 0.1367", \
                            "0.1128, 0.1282, 0.2091") ;
                }
                rise_transition ("mux2i_1_Y") {
                    values ("0.2265, 0.2893, 0.6187", \
                            "0.2431, 0.3068, 0.6352", \
                            "0.3187, 0.3829, 0.7104") ;
                }
                fall_transition ("mux2i_1_Y") {
                    values ("0.1846, 0.2317, 0.5076", \
                            "0.1993, 0.2468, 0.5243", \
                            "0.2712, 0.3195, 0.5968") ;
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
                    values ("0.0397, 0.0781, 0.1912", \
                            "0.0428, 0.0816, 0.1953", \
                            "0.1142, 0.1571, 0.2748") ;
                }
                cell_fall ("inv_1_Y_A") {
                    values ("0.0301, 0.0556, 0.1334", \
                            "0.0329, 0.0589, 0.1368", \
                            "0.0923, 0.1215, 0.2041") ;
                }
                rise_transition ("inv_1_Y_A") {
                    values ("0.0411, 0.1148, 0.3479", \
                            "0.0472, 0.1196, 0.3511", \
                            "0.1578, 0.2194, 0.4221") ;
                }
                fall_transition ("inv_1_Y_A") {
                    values ("0.0284, 0.0749, 0.2207", \
                            "0.0336, 0.0792, 0.2245", \
                            "0.1211, 0.1623, 0.2789") ;
                }
            }
        }
    }
}
