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
        index_1 ("0.01, 0.0492485, 0.122475, 0.19314, 0.304578, 0.480314, 0.67592, 1.06591, 1.5") ;
        index_2 ("0.0005, 0.00211192, 0.00622241, 0.0127883, 0.0183333, 0.0376785, 0.0540158, 0.0774368, 0.159148, 0.327081, 0.672217, 1.38154") ;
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
                    index_1 ("0.01, 0.0492485, 0.122475, 0.19314, 0.304578, 0.480314, 0.67592, 1.06591, 1.5") ;
                    index_2 ("0.0005, 0.00211192, 0.00622241, 0.0127883, 0.0183333, 0.0376785, 0.0540158, 0.0774368, 0.159148, 0.327081, 0.672217, 1.38154") ;
                    values ("0.0110733, 0.0123229, 0.0153336, 0.019821, 0.0234495, 0.0356845, 0.0458467, 0.060318, 0.110613, 0.213767, 0.425667, 0.860515", \
                            "0.0236559, 0.026097, 0.0310441, 0.0370466, 0.0411827, 0.0533521, 0.063587, 0.0781288, 0.128621, 0.231798, 0.443827, 0.878996", \
                            "0.0370177, 0.0412066, 0.0496637, 0.0598397, 0.0667521, 0.0852207, 0.097352, 0.112144, 0.162589, 0.265962, 0.478017, 0.913097", \
                            "0.0465657, 0.0519947, 0.0630588, 0.0763798, 0.08544, 0.109516, 0.125143, 0.143754, 0.195558, 0.298771, 0.510902, 0.94617", \
                            "0.0590774, 0.0659961, 0.0802386, 0.0976106, 0.10949, 0.140986, 0.161355, 0.185465, 0.24772, 0.351082, 0.563063, 0.998032", \
                            "0.0759463, 0.0846094, 0.10267, 0.124988, 0.140371, 0.181573, 0.208234, 0.239684, 0.320102, 0.433535, 0.645336, 1.08029", \
                            "0.0926915, 0.102862, 0.124209, 0.15088, 0.169403, 0.219464, 0.252039, 0.290521, 0.388512, 0.523747, 0.737212, 1.17224", \
                            "0.122887, 0.135324, 0.161715, 0.195136, 0.218574, 0.282776, 0.325139, 0.375295, 0.503383, 0.678341, 0.920628, 1.35509", \
                            "0.153922, 0.168248, 0.19897, 0.238232, 0.265957, 0.342586, 0.393577, 0.454533, 0.610939, 0.824342, 1.11598, 1.55935") ;
                }
                cell_fall ("clkinv_8_Y_A") {
                    index_1 ("0.01, 0.0492485, 0.122475, 0.19314, 0.304578, 0.480314, 0.67592, 1.06591, 1.5") ;
                    index_2 ("0.0005, 0.00211192, 0.00622241, 0.0127883, 0.0183333, 0.0376785, 0.0540158, 0.0774368, 0.159148, 0.327081, 0.672217, 1.38154") ;
                    values ("0.0116218, 0.012988, 0.0162896, 0.0211776, 0.0250847, 0.038093, 0.0487724, 0.0639755, 0.116599, 0.224468, 0.445995, 0.900955", \
                            "0.0195062, 0.0219299, 0.0270891, 0.0336259, 0.0382203, 0.0515773, 0.0624711, 0.0778658, 0.130902, 0.238951, 0.460536, 0.915733", \
                            "0.0245866, 0.0285374, 0.0368756, 0.047379, 0.0547506, 0.0750211, 0.0885863, 0.105009, 0.158066, 0.26631, 0.48814, 0.943294", \
                            "0.0260588, 0.0311251, 0.0417794, 0.0551855, 0.0645764, 0.0903818, 0.107565, 0.12839, 0.184718, 0.292949, 0.514737, 0.970067", \
                            "0.0255826, 0.0320222, 0.0456278, 0.0627472, 0.0747457, 0.107581, 0.129502, 0.155918, 0.225623, 0.335235, 0.556855, 1.01222", \
                            "0.0215831, 0.0297457, 0.046967, 0.0687251, 0.0839714, 0.125898, 0.153872, 0.187462, 0.275999, 0.402547, 0.623798, 1.0788", \
                            "0.0148699, 0.024539, 0.0450006, 0.070883, 0.0891029, 0.139284, 0.172803, 0.21325, 0.319282, 0.47034, 0.698526, 1.15323", \
                            "-0.00188375, 0.0101436, 0.0356371, 0.0680665, 0.0909642, 0.154384, 0.197012, 0.248372, 0.383703, 0.575707, 0.847912, 1.30218", \
                            "-0.0232298, -0.00922665, 0.0206522, 0.0588248, 0.0858611, 0.161097, 0.211838, 0.273306, 0.435486, 0.665583, 0.990741, 1.46891") ;
                }
                rise_transition ("clkinv_8_Y_A") {
                    index_1 ("0.01, 0.0492485, 0.122475, 0.19314, 0.304578, 0.480314, 0.67592, 1.06591, 1.5") ;
                    index_2 ("0.0005, 0.00211192, 0.00622241, 0.0127883, 0.0183333, 0.0376785, 0.0540158, 0.0774368, 0.159148, 0.327081, 0.672217, 1.38154") ;
                    values ("0.0049666, 0.00637491, 0.00998285, 0.0157426, 0.0206019, 0.0375421, 0.0518299, 0.0723232, 0.143823, 0.290732, 0.592633, 1.21316", \
                            "0.0115952, 0.0131375, 0.0164766, 0.0201428, 0.0236793, 0.0382372, 0.0518374, 0.0723241, 0.143798, 0.290737, 0.59256, 1.21283", \
                            "0.0208478, 0.0232662, 0.0281888, 0.0343614, 0.0386513, 0.0508048, 0.0609564, 0.0775382, 0.143936, 0.290739, 0.592678, 1.21294", \
                            "0.0281284, 0.0313657, 0.0378267, 0.0455885, 0.0509746, 0.0658097, 0.0761487, 0.0898152, 0.148711, 0.290764, 0.592692, 1.21313", \
                            "0.0378225, 0.0420633, 0.0507003, 0.060947, 0.0677999, 0.0863916, 0.0987572, 0.114173, 0.16464, 0.293969, 0.5927, 1.21309", \
                            "0.051011, 0.0564257, 0.0677024, 0.081372, 0.0905705, 0.114656, 0.130106, 0.148976, 0.200342, 0.31241, 0.593435, 1.21304", \
                            "0.0641519, 0.0705496, 0.0841704, 0.100878, 0.112258, 0.142058, 0.161078, 0.183351, 0.243097, 0.344521, 0.603402, 1.213", \
                            "0.0883178, 0.0960419, 0.112895, 0.134291, 0.149333, 0.18892, 0.21411, 0.243598, 0.31832, 0.427976, 0.65013, 1.21637", \
                            "0.113611, 0.12227, 0.141723, 0.167227, 0.184962, 0.23367, 0.264874, 0.301209, 0.392544, 0.520407, 0.72745, 1.24648") ;
                }
                fall_transition ("clkinv_8_Y_A") {
                    index_1 ("0.01, 0.0492485, 0.122475, 0.19314, 0.304578, 0.480314, 0.67592, 1.06591, 1.5") ;
                    index_2 ("0.0005, 0.00211192, 0.00622241, 0.0127883, 0.0183333, 0.0376785, 0.0540158, 0.0774368, 0.159148, 0.327081, 0.672217, 1.38154") ;
                    values ("0.00432613, 0.0056845, 0.00915825, 0.0147136, 0.0194052, 0.0357814, 0.0496081, 0.0694323, 0.138584, 0.280719, 0.572823, 1.17324", \
                            "0.00969587, 0.0113819, 0.0149162, 0.0193027, 0.0227039, 0.0366527, 0.0497337, 0.069437, 0.138591, 0.28075, 0.572895, 1.1733", \
                            "0.0176798, 0.020459, 0.0260833, 0.0329703, 0.0377703, 0.0511978, 0.0608421, 0.0763239, 0.139164, 0.28075, 0.572801, 1.17329", \
                            "0.0239333, 0.0275481, 0.0348148, 0.0435773, 0.0496216, 0.0661928, 0.0774378, 0.0913528, 0.146167, 0.280709, 0.572849, 1.17309", \
                            "0.0324964, 0.0371642, 0.0465319, 0.0578104, 0.0655018, 0.0863216, 0.100225, 0.117216, 0.166553, 0.287051, 0.572927, 1.17299", \
                            "0.0445499, 0.05042, 0.0623619, 0.0768361, 0.0867014, 0.113179, 0.130766, 0.151824, 0.208697, 0.312546, 0.575806, 1.17327", \
                            "0.0568554, 0.0637438, 0.0779022, 0.0952219, 0.107119, 0.139162, 0.160091, 0.185298, 0.252041, 0.353659, 0.593228, 1.17319", \
                            "0.0797191, 0.0880836, 0.105641, 0.127473, 0.142619, 0.18351, 0.21029, 0.242431, 0.326374, 0.448108, 0.656956, 1.18515", \
                            "0.103873, 0.11338, 0.13366, 0.159248, 0.177329, 0.226309, 0.258743, 0.297205, 0.397917, 0.541146, 0.754086, 1.2315") ;
                }
            }
        }
    }
}
