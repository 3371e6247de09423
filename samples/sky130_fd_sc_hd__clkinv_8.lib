/* Geknee: bin/geknee characterise -corner tt_025C_1v80 -profile ci, from ngspice-45 runs of the kit's plain netlist; 1 of 1 arcs written */
library ("geknee_sky130_fd_sc_hd__tt_025C_1v80") {
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    leakage_power_unit : "1nW" ;
    capacitive_load_unit (1.0000000000, pf) ;
    input_threshold_pct_rise : 50.000000000 ;
    input_threshold_pct_fall : 50.000000000 ;
    output_threshold_pct_rise : 50.000000000 ;
    output_threshold_pct_fall : 50.000000000 ;
    slew_lower_threshold_pct_rise : 20.000000000 ;
    slew_lower_threshold_pct_fall : 20.000000000 ;
    slew_upper_threshold_pct_rise : 80.00000000 ;
    slew_upper_threshold_pct_fall : 80.00000000 ;
    slew_derate_from_library : 1.0000000000 ;
    nom_process : 1.0000000000 ;
    nom_temperature : 25.000000000 ;
    nom_voltage : 1.8000000000 ;
    voltage_map ("VSS", 0.0000000000) ;
    voltage_map ("KAPWR", 1.8000000000) ;
    voltage_map ("LOWLVPWR", 1.8000000000) ;
    voltage_map ("VGND", 0.0000000000) ;
    voltage_map ("VNB", 0.0000000000) ;
    voltage_map ("VPB", 1.8000000000) ;
    voltage_map ("VPWR", 1.8000000000) ;
    voltage_map ("VPWRIN", 1.8000000000) ;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000 ;
        process : 1.0000000000 ;
        temperature : 25.000000000 ;
        tree_type : balanced_tree ;
    }
    default_operating_conditions : "tt_025C_1v80" ;
    lu_table_template ("clkinv_8_Y_A") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.01, 0.0248687, 0.0618452, 0.153801, 0.304578, 0.480314, 0.757446, 0.951185, 1.5") ;
        index_2 ("0.0005, 0.00481089, 0.00847304, 0.0149229, 0.0262825, 0.0462893, 0.0815258, 0.143585, 0.252885, 0.445385, 0.784422, 1.38154") ;
    }
    cell ("sky130_fd_sc_hd__clkinv_8") {
        area : 16.2656 ;
        pg_pin ("VPWR") {
            voltage_name : VPWR ;
            pg_type : primary_power ;
        }
        pg_pin ("VGND") {
            voltage_name : VGND ;
            pg_type : primary_ground ;
        }
        pg_pin ("VPB") {
            voltage_name : VPB ;
            pg_type : nwell ;
        }
        pg_pin ("VNB") {
            voltage_name : VNB ;
            pg_type : pwell ;
        }
        pin ("A") {
            direction : input ;
            capacitance : 0.0179761 ;
            rise_capacitance : 0.0179805 ;
            fall_capacitance : 0.0179716 ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
        }
        pin ("Y") {
            direction : output ;
            function : "(!A)" ;
            max_capacitance : 1.38154 ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise ("clkinv_8_Y_A") {
                    index_1 ("0.01, 0.0248687, 0.0618452, 0.153801, 0.304578, 0.480314, 0.757446, 0.951185, 1.5") ;
                    index_2 ("0.0005, 0.00481089, 0.00847304, 0.0149229, 0.0262825, 0.0462893, 0.0815258, 0.143585, 0.252885, 0.445385, 0.784422, 1.38154") ;
                    values ("0.011072, 0.014324, 0.016907, 0.0212336, 0.0285282, 0.0410374, 0.0628083, 0.101042, 0.168217, 0.286309, 0.494726, 0.860878", \
                            "0.0171179, 0.0210905, 0.0235256, 0.0277562, 0.0350419, 0.0476607, 0.0695718, 0.107828, 0.175024, 0.293265, 0.501157, 0.867822", \
                            "0.0264294, 0.0330918, 0.0374118, 0.0435677, 0.0520703, 0.0645647, 0.0865061, 0.124849, 0.192094, 0.31053, 0.518583, 0.884776", \
                            "0.0414946, 0.0529267, 0.0603348, 0.0707935, 0.085068, 0.104137, 0.12937, 0.167642, 0.234837, 0.353156, 0.561286, 0.927743", \
                            "0.0590779, 0.0757576, 0.0867573, 0.102433, 0.12382, 0.152191, 0.189247, 0.237481, 0.305566, 0.423719, 0.632032, 0.998104", \
                            "0.0759476, 0.0969555, 0.110995, 0.131237, 0.159125, 0.19626, 0.244556, 0.306929, 0.387747, 0.506193, 0.714397, 1.08035", \
                            "0.0992798, 0.125342, 0.143021, 0.168677, 0.204596, 0.252948, 0.31614, 0.39745, 0.501604, 0.636571, 0.844119, 1.21033", \
                            "0.114331, 0.143219, 0.16291, 0.191767, 0.232234, 0.287206, 0.359454, 0.452286, 0.571035, 0.723902, 0.935685, 1.30105", \
                            "0.153913, 0.189203, 0.213445, 0.249327, 0.300391, 0.37067, 0.464244, 0.58544, 0.740441, 0.937984, 1.19217, 1.5594") ;
                }
                cell_fall ("clkinv_8_Y_A") {
                    index_1 ("0.01, 0.0248687, 0.0618452, 0.153801, 0.304578, 0.480314, 0.757446, 0.951185, 1.5") ;
                    index_2 ("0.0005, 0.00481089, 0.00847304, 0.0149229, 0.0262825, 0.0462893, 0.0815258, 0.143585, 0.252885, 0.445385, 0.784422, 1.38154") ;
                    values ("0.0116218, 0.0151828, 0.0180067, 0.0226983, 0.030504, 0.0437411, 0.0665966, 0.106616, 0.17685, 0.300447, 0.517809, 0.900921", \
                            "0.0157015, 0.0199153, 0.0227225, 0.0273871, 0.0353113, 0.0487481, 0.0718374, 0.11199, 0.182312, 0.305979, 0.523695, 0.906605", \
                            "0.0208494, 0.0275423, 0.0321032, 0.0388025, 0.0482805, 0.0619095, 0.0851235, 0.125489, 0.196008, 0.31981, 0.537268, 0.920467", \
                            "0.0254897, 0.0364017, 0.0437952, 0.0545799, 0.0698398, 0.0907808, 0.119063, 0.159763, 0.230297, 0.354238, 0.571997, 0.955186", \
                            "0.025577, 0.0412921, 0.0519679, 0.0675695, 0.0895129, 0.119601, 0.160063, 0.21397, 0.287506, 0.411269, 0.628843, 1.01215", \
                            "0.0215765, 0.0414985, 0.0550188, 0.0748287, 0.102805, 0.141219, 0.192833, 0.261278, 0.352001, 0.478268, 0.695908, 1.07871", \
                            "0.0116446, 0.0366283, 0.0536348, 0.078659, 0.114117, 0.163023, 0.228719, 0.316135, 0.431325, 0.583006, 0.801669, 1.18417", \
                            "0.00335746, 0.0312203, 0.0502383, 0.0782679, 0.118101, 0.173023, 0.247319, 0.345717, 0.475832, 0.646575, 0.876085, 1.258", \
                            "-0.023225, 0.0111091, 0.0347398, 0.0696542, 0.11952, 0.188888, 0.282944, 0.408432, 0.573848, 0.791012, 1.07654, 1.46887") ;
                }
                rise_transition ("clkinv_8_Y_A") {
                    index_1 ("0.01, 0.0248687, 0.0618452, 0.153801, 0.304578, 0.480314, 0.757446, 0.951185, 1.5") ;
                    index_2 ("0.0005, 0.00481089, 0.00847304, 0.0149229, 0.0262825, 0.0462893, 0.0815258, 0.143585, 0.252885, 0.445385, 0.784422, 1.38154") ;
                    values ("0.00496614, 0.00874587, 0.011963, 0.0176186, 0.027572, 0.0450975, 0.0759322, 0.130255, 0.225924, 0.394394, 0.691065, 1.21358", \
                            "0.00796701, 0.0101751, 0.0127056, 0.0177314, 0.0275778, 0.0450933, 0.075933, 0.130226, 0.225922, 0.394415, 0.691071, 1.21354", \
                            "0.0133479, 0.0174939, 0.0203679, 0.0242198, 0.0313569, 0.0463225, 0.0759436, 0.130217, 0.225914, 0.39442, 0.691118, 1.2133", \
                            "0.0242484, 0.0309101, 0.0352566, 0.0414679, 0.0503601, 0.062864, 0.0852833, 0.132772, 0.225943, 0.394386, 0.691033, 1.21337", \
                            "0.0378739, 0.0480506, 0.0545614, 0.0638108, 0.0763735, 0.093289, 0.116843, 0.154226, 0.23415, 0.394439, 0.691131, 1.21326", \
                            "0.0510612, 0.0642421, 0.0729537, 0.0851278, 0.101637, 0.123175, 0.152166, 0.191705, 0.259671, 0.403968, 0.691137, 1.21337", \
                            "0.0694409, 0.0859872, 0.0972803, 0.113454, 0.135388, 0.16383, 0.200842, 0.249268, 0.316686, 0.440165, 0.701968, 1.21355", \
                            "0.0814418, 0.099786, 0.112372, 0.130811, 0.156039, 0.189121, 0.231292, 0.285724, 0.35956, 0.474469, 0.719633, 1.21469", \
                            "0.113616, 0.135491, 0.151287, 0.174413, 0.207374, 0.250983, 0.307225, 0.378175, 0.4695, 0.593503, 0.80137, 1.24706") ;
                }
                fall_transition ("clkinv_8_Y_A") {
                    index_1 ("0.01, 0.0248687, 0.0618452, 0.153801, 0.304578, 0.480314, 0.757446, 0.951185, 1.5") ;
                    index_2 ("0.0005, 0.00481089, 0.00847304, 0.0149229, 0.0262825, 0.0462893, 0.0815258, 0.143585, 0.252885, 0.445385, 0.784422, 1.38154") ;
                    values ("0.0043274, 0.00796961, 0.0110643, 0.0165267, 0.0261434, 0.0430811, 0.0729241, 0.125478, 0.218023, 0.381021, 0.6681, 1.17364", \
                            "0.00641208, 0.00920692, 0.0117311, 0.016663, 0.0261463, 0.0430815, 0.0729239, 0.12547, 0.21795, 0.381002, 0.667948, 1.1734", \
                            "0.0112498, 0.0158462, 0.0189297, 0.0234696, 0.030416, 0.0446809, 0.0729347, 0.125472, 0.218035, 0.38106, 0.668107, 1.17377", \
                            "0.0205805, 0.0281499, 0.0330511, 0.0400866, 0.0499114, 0.0637113, 0.0850806, 0.129504, 0.218031, 0.380896, 0.668074, 1.17351", \
                            "0.0325269, 0.0436411, 0.0507724, 0.0609493, 0.0749625, 0.0939543, 0.120036, 0.156974, 0.231023, 0.382117, 0.668117, 1.17363", \
                            "0.0445744, 0.0586572, 0.0678455, 0.0809016, 0.0988271, 0.122938, 0.155323, 0.199241, 0.264085, 0.397958, 0.668613, 1.17366", \
                            "0.0618342, 0.0793538, 0.0909188, 0.107532, 0.130605, 0.161303, 0.20243, 0.257085, 0.330982, 0.446097, 0.688279, 1.17374", \
                            "0.0732213, 0.0925782, 0.105557, 0.124244, 0.150272, 0.185235, 0.231507, 0.292672, 0.374622, 0.489206, 0.71452, 1.17828", \
                            "0.103942, 0.127285, 0.143301, 0.166704, 0.199499, 0.244234, 0.303731, 0.381339, 0.48428, 0.621869, 0.82145, 1.2318") ;
                }
            }
        }
    }
}
