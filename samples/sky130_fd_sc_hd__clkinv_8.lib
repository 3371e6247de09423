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
        index_2 ("0.0005, 0.00211192, 0.00622241, 0.0127883, 0.0183333, 0.0376785, 0.0774368, 0.159148, 0.327081, 0.672217, 1.38154") ;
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
            capacitance : 0.0179774 ;
            rise_capacitance : 0.0179807 ;
            fall_capacitance : 0.017974 ;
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
                    index_2 ("0.0005, 0.00211192, 0.00622241, 0.0127883, 0.0183333, 0.0376785, 0.0774368, 0.159148, 0.327081, 0.672217, 1.38154") ;
                    values ("0.0110733, 0.0123229, 0.0153336, 0.019821, 0.0234495, 0.0356845, 0.060318, 0.110613, 0.213767, 0.425667, 0.860515", \
                            "0.0171173, 0.0187923, 0.0220299, 0.0263605, 0.0299626, 0.0422586, 0.0670082, 0.117366, 0.22064, 0.432369, 0.867543", \
                            "0.0264303, 0.029221, 0.0348574, 0.0416771, 0.0463554, 0.059195, 0.0839238, 0.134409, 0.237641, 0.449795, 0.884744", \
                            "0.0414874, 0.0462643, 0.0559504, 0.0675899, 0.0755071, 0.0965654, 0.126772, 0.177172, 0.280503, 0.492574, 0.927909", \
                            "0.0590774, 0.0659961, 0.0802386, 0.0976106, 0.10949, 0.140986, 0.185465, 0.24772, 0.351082, 0.563063, 0.998032", \
                            "0.0759463, 0.0846094, 0.10267, 0.124988, 0.140371, 0.181573, 0.239684, 0.320102, 0.433535, 0.645336, 1.08029", \
                            "0.0992699, 0.109975, 0.132502, 0.160753, 0.180444, 0.233773, 0.309713, 0.414489, 0.558511, 0.775524, 1.21027", \
                            "0.114303, 0.126146, 0.151205, 0.182819, 0.204969, 0.265388, 0.352003, 0.471838, 0.635724, 0.866692, 1.30102", \
                            "0.153922, 0.168248, 0.19897, 0.238232, 0.265957, 0.342586, 0.454533, 0.610939, 0.824342, 1.11598, 1.55935") ;
                }
                cell_fall ("clkinv_8_Y_A") {
                    index_1 ("0.01, 0.0248687, 0.0618452, 0.153801, 0.304578, 0.480314, 0.757446, 0.951185, 1.5") ;
                    index_2 ("0.0005, 0.00211192, 0.00622241, 0.0127883, 0.0183333, 0.0376785, 0.0774368, 0.159148, 0.327081, 0.672217, 1.38154") ;
                    values ("0.0116218, 0.012988, 0.0162896, 0.0211776, 0.0250847, 0.038093, 0.0639755, 0.116599, 0.224468, 0.445995, 0.900955", \
                            "0.015707, 0.0174227, 0.0210624, 0.0258604, 0.0298024, 0.0430107, 0.06915, 0.121989, 0.229938, 0.451559, 0.90659", \
                            "0.0208536, 0.0235871, 0.029388, 0.0367317, 0.0418966, 0.0561756, 0.0824588, 0.135522, 0.243682, 0.465246, 0.920429", \
                            "0.0254956, 0.0299639, 0.0393962, 0.0512625, 0.05957, 0.082444, 0.116152, 0.16984, 0.278098, 0.499963, 0.955217", \
                            "0.0255826, 0.0320222, 0.0456278, 0.0627472, 0.0747457, 0.107581, 0.155918, 0.225623, 0.335235, 0.556855, 1.01222", \
                            "0.0215831, 0.0297457, 0.046967, 0.0687251, 0.0839714, 0.125898, 0.187462, 0.275999, 0.402547, 0.623798, 1.0788", \
                            "0.0116511, 0.0218722, 0.0435222, 0.0709188, 0.0902244, 0.143544, 0.222015, 0.334812, 0.495033, 0.729818, 1.18433", \
                            "0.00336244, 0.0147506, 0.0389378, 0.0695863, 0.0912269, 0.151156, 0.239631, 0.366898, 0.547629, 0.804596, 1.2583", \
                            "-0.0232298, -0.00922665, 0.0206522, 0.0588248, 0.0858611, 0.161097, 0.273306, 0.435486, 0.665583, 0.990741, 1.46891") ;
                }
                rise_transition ("clkinv_8_Y_A") {
                    index_1 ("0.01, 0.0248687, 0.0618452, 0.153801, 0.304578, 0.480314, 0.757446, 0.951185, 1.5") ;
                    index_2 ("0.0005, 0.00211192, 0.00622241, 0.0127883, 0.0183333, 0.0376785, 0.0774368, 0.159148, 0.327081, 0.672217, 1.38154") ;
                    values ("0.0049666, 0.00637491, 0.00998285, 0.0157426, 0.0206019, 0.0375421, 0.0723232, 0.143823, 0.290732, 0.592633, 1.21316", \
                            "0.00796242, 0.00862728, 0.0111093, 0.0160072, 0.0206046, 0.0375423, 0.0723282, 0.143817, 0.290728, 0.592594, 1.21296", \
                            "0.0133357, 0.0150103, 0.0186258, 0.0231161, 0.0261685, 0.0395991, 0.0723319, 0.143813, 0.290741, 0.59266, 1.21301", \
                            "0.0242218, 0.0270332, 0.0326464, 0.0394966, 0.0442903, 0.0578378, 0.0823287, 0.145371, 0.290672, 0.592683, 1.21297", \
                            "0.0378225, 0.0420633, 0.0507003, 0.060947, 0.0677999, 0.0863916, 0.114173, 0.16464, 0.293969, 0.5927, 1.21309", \
                            "0.051011, 0.0564257, 0.0677024, 0.081372, 0.0905705, 0.114656, 0.148976, 0.200342, 0.31241, 0.593435, 1.21304", \
                            "0.0694048, 0.0761482, 0.0904523, 0.108418, 0.120581, 0.152529, 0.19687, 0.259573, 0.360611, 0.610669, 1.21297", \
                            "0.0814095, 0.088794, 0.104837, 0.125112, 0.139034, 0.175768, 0.226636, 0.297144, 0.40205, 0.633993, 1.21381", \
                            "0.113611, 0.12227, 0.141723, 0.167227, 0.184962, 0.23367, 0.301209, 0.392544, 0.520407, 0.72745, 1.24648") ;
                }
                fall_transition ("clkinv_8_Y_A") {
                    index_1 ("0.01, 0.0248687, 0.0618452, 0.153801, 0.304578, 0.480314, 0.757446, 0.951185, 1.5") ;
                    index_2 ("0.0005, 0.00211192, 0.00622241, 0.0127883, 0.0183333, 0.0376785, 0.0774368, 0.159148, 0.327081, 0.672217, 1.38154") ;
                    values ("0.00432613, 0.0056845, 0.00915825, 0.0147136, 0.0194052, 0.0357814, 0.0694323, 0.138584, 0.280719, 0.572823, 1.17324", \
                            "0.00640418, 0.00757355, 0.0101339, 0.0149643, 0.0194076, 0.0357815, 0.0694366, 0.138589, 0.280678, 0.572848, 1.17321", \
                            "0.0112467, 0.0131453, 0.0170785, 0.0220438, 0.0254895, 0.038265, 0.0695183, 0.138592, 0.280731, 0.5729, 1.17323", \
                            "0.0205705, 0.0237389, 0.0301278, 0.0378869, 0.0432572, 0.0581296, 0.0823739, 0.141432, 0.280742, 0.572845, 1.17314", \
                            "0.0324964, 0.0371642, 0.0465319, 0.0578104, 0.0655018, 0.0863216, 0.117216, 0.166553, 0.287051, 0.572927, 1.17299", \
                            "0.0445499, 0.05042, 0.0623619, 0.0768361, 0.0867014, 0.113179, 0.151824, 0.208697, 0.312546, 0.575806, 1.17327", \
                            "0.0617947, 0.0690512, 0.0840239, 0.102392, 0.115073, 0.149023, 0.198114, 0.268654, 0.373393, 0.603871, 1.17305", \
                            "0.0731757, 0.0811731, 0.0978122, 0.118456, 0.132713, 0.171196, 0.226535, 0.305532, 0.421201, 0.635112, 1.17792", \
                            "0.103873, 0.11338, 0.13366, 0.159248, 0.177329, 0.226309, 0.297205, 0.397917, 0.541146, 0.754086, 1.2315") ;
                }
            }
        }
    }
}
