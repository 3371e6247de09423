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
        index_1 ("0.01, 0.0176719, 0.0618452, 0.153801, 0.242541, 0.382483, 0.603168, 0.951185, 1.5") ;
        index_2 ("0.0005, 0.00434042, 0.00892043, 0.0183333, 0.0376785, 0.0774368, 0.159148, 0.327081, 0.672217, 1.38154") ;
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
                    index_1 ("0.01, 0.0176719, 0.0618452, 0.153801, 0.242541, 0.382483, 0.603168, 0.951185, 1.5") ;
                    index_2 ("0.0005, 0.00434042, 0.00892043, 0.0183333, 0.0376785, 0.0774368, 0.159148, 0.327081, 0.672217, 1.38154") ;
                    values ("0.0110733, 0.0139834, 0.0172159, 0.0234495, 0.0356845, 0.060318, 0.110613, 0.213767, 0.425667, 0.860515", \
                            "0.0146917, 0.0174157, 0.0205497, 0.0267553, 0.0390479, 0.0637534, 0.114117, 0.217291, 0.429147, 0.864327", \
                            "0.0264303, 0.0324714, 0.037887, 0.0463554, 0.059195, 0.0839238, 0.134409, 0.237641, 0.449795, 0.884744", \
                            "0.0414874, 0.051848, 0.0611387, 0.0755071, 0.0965654, 0.126772, 0.177172, 0.280503, 0.492574, 0.927909", \
                            "0.0523776, 0.0657563, 0.077885, 0.0967042, 0.124242, 0.163212, 0.218767, 0.322006, 0.533978, 0.969433", \
                            "0.066861, 0.0838489, 0.0994294, 0.123952, 0.160005, 0.21079, 0.281461, 0.387569, 0.59954, 1.03485", \
                            "0.0866422, 0.107833, 0.127599, 0.159076, 0.206031, 0.272511, 0.364235, 0.491116, 0.702904, 1.13814", \
                            "0.114303, 0.14044, 0.165144, 0.204969, 0.265388, 0.352003, 0.471838, 0.635724, 0.866692, 1.30102", \
                            "0.153922, 0.18575, 0.21619, 0.265957, 0.342586, 0.454533, 0.610939, 0.824342, 1.11598, 1.55935") ;
                }
                cell_fall ("clkinv_8_Y_A") {
                    index_1 ("0.01, 0.0176719, 0.0618452, 0.153801, 0.242541, 0.382483, 0.603168, 0.951185, 1.5") ;
                    index_2 ("0.0005, 0.00434042, 0.00892043, 0.0183333, 0.0376785, 0.0774368, 0.159148, 0.327081, 0.672217, 1.38154") ;
                    values ("0.0116218, 0.0148057, 0.0183427, 0.0250847, 0.038093, 0.0639755, 0.116599, 0.224468, 0.445995, 0.900955", \
                            "0.0140418, 0.0171676, 0.0206505, 0.0274326, 0.0405911, 0.0666363, 0.119367, 0.227312, 0.448696, 0.903849", \
                            "0.0208536, 0.0268931, 0.0326197, 0.0418966, 0.0561756, 0.0824588, 0.135522, 0.243682, 0.465246, 0.920429", \
                            "0.0254956, 0.0353481, 0.0446223, 0.05957, 0.082444, 0.116152, 0.16984, 0.278098, 0.499963, 0.955217", \
                            "0.0261442, 0.0387422, 0.0505815, 0.0696666, 0.098765, 0.141606, 0.203568, 0.311583, 0.533412, 0.988706", \
                            "0.0241493, 0.0401694, 0.0552269, 0.0795763, 0.116709, 0.171286, 0.249728, 0.364983, 0.586449, 1.04175", \
                            "0.0175495, 0.0377304, 0.0567768, 0.0876529, 0.134958, 0.204431, 0.304417, 0.446724, 0.670779, 1.12553", \
                            "0.00336244, 0.0285426, 0.0523787, 0.0912269, 0.151156, 0.239631, 0.366898, 0.547629, 0.804596, 1.2583", \
                            "-0.0232298, 0.00778574, 0.0373817, 0.0858611, 0.161097, 0.273306, 0.435486, 0.665583, 0.990741, 1.46891") ;
                }
                rise_transition ("clkinv_8_Y_A") {
                    index_1 ("0.01, 0.0176719, 0.0618452, 0.153801, 0.242541, 0.382483, 0.603168, 0.951185, 1.5") ;
                    index_2 ("0.0005, 0.00434042, 0.00892043, 0.0183333, 0.0376785, 0.0774368, 0.159148, 0.327081, 0.672217, 1.38154") ;
                    values ("0.0049666, 0.00833185, 0.0123521, 0.0206019, 0.0375421, 0.0723232, 0.143823, 0.290732, 0.592633, 1.21316", \
                            "0.00607257, 0.00859918, 0.012353, 0.0206018, 0.037534, 0.0723263, 0.143811, 0.29071, 0.592579, 1.21317", \
                            "0.0133357, 0.0170662, 0.0206624, 0.0261685, 0.0395991, 0.0723319, 0.143813, 0.290741, 0.59266, 1.21301", \
                            "0.0242218, 0.0302831, 0.0356897, 0.0442903, 0.0578378, 0.0823287, 0.145371, 0.290672, 0.592683, 1.21297", \
                            "0.0326257, 0.0406822, 0.0477574, 0.0587593, 0.0752696, 0.100476, 0.154772, 0.291156, 0.592564, 1.213", \
                            "0.043909, 0.0544464, 0.0639335, 0.0783733, 0.0993447, 0.130145, 0.179347, 0.300593, 0.592676, 1.21311", \
                            "0.0593699, 0.0727669, 0.0852787, 0.104527, 0.132258, 0.170995, 0.227703, 0.331672, 0.598448, 1.21313", \
                            "0.0814095, 0.0979216, 0.113792, 0.139034, 0.175768, 0.226636, 0.297144, 0.40205, 0.633993, 1.21381", \
                            "0.113611, 0.133225, 0.152788, 0.184962, 0.23367, 0.301209, 0.392544, 0.520407, 0.72745, 1.24648") ;
                }
                fall_transition ("clkinv_8_Y_A") {
                    index_1 ("0.01, 0.0176719, 0.0618452, 0.153801, 0.242541, 0.382483, 0.603168, 0.951185, 1.5") ;
                    index_2 ("0.0005, 0.00434042, 0.00892043, 0.0183333, 0.0376785, 0.0774368, 0.159148, 0.327081, 0.672217, 1.38154") ;
                    values ("0.00432613, 0.00756724, 0.0114405, 0.0194052, 0.0357814, 0.0694323, 0.138584, 0.280719, 0.572823, 1.17324", \
                            "0.00509369, 0.00776856, 0.0114407, 0.0194052, 0.0357783, 0.0694295, 0.13859, 0.280711, 0.572896, 1.17322", \
                            "0.0112467, 0.0153979, 0.0192491, 0.0254895, 0.038265, 0.0695183, 0.138592, 0.280731, 0.5729, 1.17323", \
                            "0.0205705, 0.0274119, 0.0335591, 0.0432572, 0.0581296, 0.0823739, 0.141432, 0.280742, 0.572845, 1.17314", \
                            "0.027872, 0.0367459, 0.0446695, 0.0569717, 0.07552, 0.103297, 0.154185, 0.282239, 0.572852, 1.1732", \
                            "0.0380004, 0.0493556, 0.0595361, 0.075312, 0.0988521, 0.133314, 0.184778, 0.296623, 0.572897, 1.17308", \
                            "0.0523845, 0.0666155, 0.0795701, 0.0998683, 0.129832, 0.173213, 0.236365, 0.337351, 0.585211, 1.1731", \
                            "0.0731757, 0.0906764, 0.106909, 0.132713, 0.171196, 0.226535, 0.305532, 0.421201, 0.635112, 1.17792", \
                            "0.103873, 0.124958, 0.144973, 0.177329, 0.226309, 0.297205, 0.397917, 0.541146, 0.754086, 1.2315") ;
                }
            }
        }
    }
}
