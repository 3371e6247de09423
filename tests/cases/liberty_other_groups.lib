/* Hand-made library whose timing group holds receiver capacitance and OCV
   sigma groups between its delay and transition tables. The receiver groups
   use a two-axis template with other indices, and the sigma groups use an OCV
   template, which is no lu_table_template. */
library ("geknee_other_groups_case") {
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
    lu_table_template ("delay_3x3") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.01, 0.3, 1.5") ;
        index_2 ("0.0005, 0.01, 0.05") ;
    }
    lu_table_template ("receiver_2x2") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.05, 0.5") ;
        index_2 ("0.002, 0.02") ;
    }
    ocv_table_template ("sigma_2x2") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.05, 0.5") ;
        index_2 ("0.002, 0.02") ;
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
            capacitance : 0.0023 ;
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
                receiver_capacitance1_rise ("receiver_2x2") {
                    values ("0.0021, 0.0024", \
                            "0.0022, 0.0026") ;
                }
                cell_rise ("delay_3x3") {
                    values ("0.031, 0.072, 0.241", \
                            "0.063, 0.109, 0.291", \
                            "0.202, 0.263, 0.464") ;
                }
                receiver_capacitance2_rise ("receiver_2x2") {
                    index_1 ("0.04, 0.6") ;
                    values ("0.0027, 0.0029", \
                            "0.0028, 0.0031") ;
                }
                ocv_sigma_cell_rise ("sigma_2x2") {
                    sigma_type : "early_and_late" ;
                    values ("0.0011, 0.0014", \
                            "0.0012, 0.0017") ;
                }
                cell_fall ("delay_3x3") {
                    values ("0.023, 0.051, 0.171", \
                            "0.048, 0.084, 0.213", \
                            "0.161, 0.206, 0.362") ;
                }
                receiver_capacitance1_fall ("receiver_2x2") {
                    values ("0.0019, 0.0020", \
                            "0.0021, 0.0025") ;
                }
                rise_transition ("delay_3x3") {
                    values ("0.019, 0.081, 0.356", \
                            "0.042, 0.098, 0.372", \
                            "0.153, 0.205, 0.458") ;
                }
                ocv_sigma_rise_transition ("sigma_2x2") {
                    sigma_type : "early_and_late" ;
                    values ("0.0008, 0.0013", \
                            "0.0009, 0.0016") ;
                }
                fall_transition ("delay_3x3") {
                    values ("0.013, 0.054, 0.247", \
                            "0.034, 0.072, 0.261", \
                            "0.123, 0.164, 0.331") ;
                }
            }
        }
    }
}
