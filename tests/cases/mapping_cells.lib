/* Made-up library for the mapping suite: the four cells of the basic set and fa_1,
   with two-by-two tables. ABC maps onto the basic set, and fa_1 has two outputs as in
   the written library, which ABC warns about unless map.ys keeps it out. */
library ("geknee_mapping_case") {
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
    operating_conditions ("typical") {
        process : 1 ;
        voltage : 1.8 ;
        temperature : 25 ;
    }
    default_operating_conditions : "typical" ;
    lu_table_template ("case_2x2") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.01, 1.5") ;
        index_2 ("0.0005, 0.1") ;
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
        pin ("A") {
            direction : "input" ;
            capacitance : 0.0024 ;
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
                cell_rise ("case_2x2") {
                    values ("0.0231, 0.6842", "0.1105, 0.9127") ;
                }
                cell_fall ("case_2x2") {
                    values ("0.0184, 0.3716", "0.1392, 0.5548") ;
                }
                rise_transition ("case_2x2") {
                    values ("0.0213, 1.2031", "0.2957, 1.2468") ;
                }
                fall_transition ("case_2x2") {
                    values ("0.0142, 0.6534", "0.2411, 0.7025") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536 ;
        pg_pin ("VPWR") {
            voltage_name : "VPWR" ;
            pg_type : "primary_power" ;
        }
        pg_pin ("VGND") {
            voltage_name : "VGND" ;
            pg_type : "primary_ground" ;
        }
        pin ("A") {
            direction : "input" ;
            capacitance : 0.0017 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("X") {
            direction : "output" ;
            function : "A" ;
            max_capacitance : 0.1 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "positive_unate" ;
                timing_type : "combinational" ;
                cell_rise ("case_2x2") {
                    values ("0.0862, 0.7413", "0.2284, 0.9036") ;
                }
                cell_fall ("case_2x2") {
                    values ("0.1127, 0.5069", "0.3518, 0.7391") ;
                }
                rise_transition ("case_2x2") {
                    values ("0.0265, 1.1874", "0.0612, 1.1953") ;
                }
                fall_transition ("case_2x2") {
                    values ("0.0231, 0.6417", "0.0548, 0.6589") ;
                }
            }
        }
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
            max_capacitance : 0.1 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                cell_rise ("case_2x2") {
                    values ("0.0297, 0.7106", "0.1318, 0.9842") ;
                }
                cell_fall ("case_2x2") {
                    values ("0.0336, 0.5517", "0.1624, 0.7283") ;
                }
                rise_transition ("case_2x2") {
                    values ("0.0274, 1.3105", "0.3021, 1.3386") ;
                }
                fall_transition ("case_2x2") {
                    values ("0.0251, 0.9243", "0.2789, 0.9517") ;
                }
            }
            timing () {
                related_pin : "B" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                cell_rise ("case_2x2") {
                    values ("0.0338, 0.7195", "0.1466, 0.9971") ;
                }
                cell_fall ("case_2x2") {
                    values ("0.0379, 0.5672", "0.1705, 0.7418") ;
                }
                rise_transition ("case_2x2") {
                    values ("0.0289, 1.3127", "0.3093, 1.3402") ;
                }
                fall_transition ("case_2x2") {
                    values ("0.0268, 0.9311", "0.2834, 0.9586") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nor2_1") {
        area : 3.7536 ;
        pg_pin ("VPWR") {
            voltage_name : "VPWR" ;
            pg_type : "primary_power" ;
        }
        pg_pin ("VGND") {
            voltage_name : "VGND" ;
            pg_type : "primary_ground" ;
        }
        pin ("A") {
            direction : "input" ;
            capacitance : 0.0023 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("B") {
            direction : "input" ;
            capacitance : 0.0023 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "!(A|B)" ;
            max_capacitance : 0.1 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                cell_rise ("case_2x2") {
                    values ("0.0487, 1.3824", "0.2093, 1.7152") ;
                }
                cell_fall ("case_2x2") {
                    values ("0.0208, 0.3391", "0.1267, 0.5104") ;
                }
                rise_transition ("case_2x2") {
                    values ("0.0416, 2.5318", "0.3705, 2.5621") ;
                }
                fall_transition ("case_2x2") {
                    values ("0.0163, 0.5472", "0.2356, 0.5934") ;
                }
            }
            timing () {
                related_pin : "B" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                cell_rise ("case_2x2") {
                    values ("0.0429, 1.3713", "0.1928, 1.6987") ;
                }
                cell_fall ("case_2x2") {
                    values ("0.0183, 0.3302", "0.1172, 0.4986") ;
                }
                rise_transition ("case_2x2") {
                    values ("0.0398, 2.5247", "0.3612, 2.5508") ;
                }
                fall_transition ("case_2x2") {
                    values ("0.0149, 0.5391", "0.2287, 0.5846") ;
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
        pin ("A") {
            direction : "input" ;
            capacitance : 0.0032 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("B") {
            direction : "input" ;
            capacitance : 0.0031 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("CIN") {
            direction : "input" ;
            capacitance : 0.0024 ;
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
                related_pin : "A" ;
                timing_sense : "positive_unate" ;
                timing_type : "combinational" ;
                cell_rise ("case_2x2") {
                    values ("0.1873, 0.8215", "0.3306, 1.0042") ;
                }
                cell_fall ("case_2x2") {
                    values ("0.2451, 0.6734", "0.4417, 0.8926") ;
                }
                rise_transition ("case_2x2") {
                    values ("0.0392, 1.2257", "0.0751, 1.2384") ;
                }
                fall_transition ("case_2x2") {
                    values ("0.0317, 0.6712", "0.0689, 0.6853") ;
                }
            }
        }
        pin ("SUM") {
            direction : "output" ;
            function : "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)" ;
            max_capacitance : 0.1 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "non_unate" ;
                timing_type : "combinational" ;
                cell_rise ("case_2x2") {
                    values ("0.3124, 0.9437", "0.4582, 1.1271") ;
                }
                cell_fall ("case_2x2") {
                    values ("0.3718, 0.8093", "0.5569, 1.0225") ;
                }
                rise_transition ("case_2x2") {
                    values ("0.0473, 1.2318", "0.0826, 1.2469") ;
                }
                fall_transition ("case_2x2") {
                    values ("0.0385, 0.6794", "0.0742, 0.6917") ;
                }
            }
        }
    }
}
