# Hand-made cells for the Liberty and dcalc suites

# Set the header as the kit reader returns it
set header {
    corner tt_025C_1v80
    library sky130_fd_sc_hd__tt_025C_1v80
    time_unit 1ns
    voltage_unit 1V
    current_unit 1mA
    pulling_resistance_unit 1kohm
    leakage_power_unit 1nW
    capacitive_load_unit {1.0000000000 pf}
    input_threshold_pct_rise 50.000000000
    input_threshold_pct_fall 50.000000000
    output_threshold_pct_rise 50.000000000
    output_threshold_pct_fall 50.000000000
    slew_lower_threshold_pct_rise 20.000000000
    slew_lower_threshold_pct_fall 20.000000000
    slew_upper_threshold_pct_rise 80.000000000
    slew_upper_threshold_pct_fall 80.000000000
    slew_derate_from_library 1.0000000000
    nom_process 1.0000000000
    nom_temperature 25.000000000
    nom_voltage 1.8000000000
    default_operating_conditions tt_025C_1v80
    operating_conditions {
        tt_025C_1v80 {voltage 1.8000000000 process 1.0000000000 temperature 25.000000000 tree_type balanced_tree}
    }
    voltage_map {VPWR 1.8000000000 VGND 0.0000000000 VPB 1.8000000000 VNB 0.0000000000}
}

# Set an XOR with one arc per side-input state
set xor2_cell {
    cell sky130_fd_sc_hd__xor2_1
    area 8.7584
    inputs {A B}
    outputs X
    functions {X "(A&!B) | (!A&B)"}
    max_capacitance {X 0.06}
    arcs {
        {output X pin A when "!B" sdf_cond "B == 1'b0" sense positive_unate template xor2_1_X_A_nB}
        {output X pin A when "B" sdf_cond "B == 1'b1" sense negative_unate template xor2_1_X_A_B}
        {output X pin B when "!A" sdf_cond "A == 1'b0" sense positive_unate template xor2_1_X_B_nA}
        {output X pin B when "A" sdf_cond "A == 1'b1" sense negative_unate template xor2_1_X_B_A}
    }
}
set xor2_pincaps {
    A {capacitance 0.00451 rise_capacitance 0.00436 fall_capacitance 0.00466}
    B {capacitance 0.00478 rise_capacitance 0.00467 fall_capacitance 0.00489}
}

# Set the tables, shaped on a smooth surface that bilinear interpolation does not reproduce
set xor2_tables {
    xor2_1_X_A_nB {
        index_1 {0.01 0.05 0.2 0.8 1.5}
        index_2 {0.0005 0.005 0.02 0.06}
        cell_rise {
            {0.0363439 0.0586619 0.125819 0.298101}
            {0.048675 0.0757741 0.149923 0.332443}
            {0.09205 0.127798 0.214596 0.415636}
            {0.28005 0.333096 0.445193 0.683271}
            {0.541459 0.607282 0.738064 1.0035}
        }
        cell_fall {
            {0.0248202 0.0412547 0.0897045 0.212951}
            {0.034075 0.054693 0.109261 0.241466}
            {0.06645 0.0946359 0.160272 0.308681}
            {0.21145 0.254772 0.342544 0.523362}
            {0.42312 0.477622 0.581744 0.7865}
        }
        rise_transition {
            {0.015673 0.0518405 0.167876 0.473052}
            {0.020375 0.0595307 0.179936 0.491511}
            {0.03675 0.0813114 0.209623 0.532772}
            {0.11975 0.175123 0.319246 0.665545}
            {0.259943 0.323301 0.479103 0.8425}
        }
        fall_transition {
            {0.0125466 0.0388476 0.12109 0.335302}
            {0.016725 0.0466118 0.134099 0.355988}
            {0.0306 0.0669737 0.163947 0.399727}
            {0.1026 0.151947 0.267895 0.531453}
            {0.229532 0.288462 0.418423 0.7025}
        }
    }
    xor2_1_X_A_B {
        index_1 {0.01 0.1 0.5 1.5}
        index_2 {0.0005 0.008 0.06}
        cell_rise {
            {0.0439761 0.0876771 0.360702}
            {0.0764803 0.134222 0.439796}
            {0.220461 0.303585 0.667998}
            {0.655165 0.771902 1.21423}
        }
        cell_fall {
            {0.0300325 0.0620318 0.257671}
            {0.0543287 0.0986138 0.322733}
            {0.163372 0.229866 0.50547}
            {0.511976 0.607881 0.951665}
        }
        rise_transition {
            {0.0189644 0.0910853 0.572393}
            {0.0312005 0.112097 0.613748}
            {0.0897284 0.186489 0.724914}
            {0.314531 0.432299 1.01943}
        }
        fall_transition {
            {0.0151814 0.0672416 0.405715}
            {0.0258246 0.0884154 0.451301}
            {0.0757301 0.157357 0.564372}
            {0.277733 0.38457 0.850025}
        }
    }
    xor2_1_X_B_nA {
        index_1 {0.01 0.3 1.5}
        index_2 {0.0005 0.003 0.015 0.06}
        cell_rise {
            {0.0316192 0.0427925 0.0903086 0.259348}
            {0.105573 0.126846 0.195459 0.402663}
            {0.471069 0.507615 0.60813 0.873045}
        }
        cell_fall {
            {0.0215936 0.029875 0.064274 0.185268}
            {0.0770152 0.094134 0.146993 0.301381}
            {0.368115 0.398597 0.47937 0.684255}
        }
        rise_transition {
            {0.0136355 0.0313579 0.112603 0.411556}
            {0.0420851 0.06612 0.160551 0.483356}
            {0.22615 0.259731 0.3741 0.732975}
        }
        fall_transition {
            {0.0109156 0.0239175 0.0817395 0.291713}
            {0.0351902 0.055767 0.129412 0.368009}
            {0.199693 0.231724 0.329295 0.611175}
        }
    }
    xor2_1_X_B_A {
        index_1 {0.01 1.5}
        index_2 {0.0005 0.06}
        cell_rise {
            {0.0396148 0.32493}
            {0.59019 1.09382}
        }
        cell_fall {
            {0.0270541 0.232117}
            {0.461201 0.857285}
        }
        rise_transition {
            {0.0170836 0.515627}
            {0.283338 0.918325}
        }
        fall_transition {
            {0.0136758 0.365479}
            {0.25019 0.765725}
        }
    }
}

# Set an inverter without side inputs
set inv_cell {
    cell sky130_fd_sc_hd__inv_1
    area 3.7536
    inputs A
    outputs Y
    functions {Y "!A"}
    max_capacitance {Y 0.09}
    arcs {
        {output Y pin A when "" sdf_cond "" sense negative_unate template inv_1_Y_A}
    }
}
set inv_pincaps {
    A {capacitance 0.00234 rise_capacitance 0.00227 fall_capacitance 0.00241}
}
set inv_tables {
    inv_1_Y_A {
        index_1 {0.01 0.07 0.4 1.5}
        index_2 {0.0005 0.01 0.03 0.09}
        cell_rise {
            {0.0232601 0.0521632 0.108391 0.272323}
            {0.0348978 0.070343 0.13274 0.307356}
            {0.0968728 0.146942 0.223127 0.421625}
            {0.346534 0.420147 0.518532 0.755481}
        }
        cell_fall {
            {0.015885 0.0369952 0.0773948 0.194435}
            {0.0245992 0.0514338 0.0972307 0.22362}
            {0.0712637 0.110894 0.168756 0.316042}
            {0.270797 0.331029 0.408315 0.589246}
        }
        rise_transition {
            {0.0100307 0.0581152 0.156458 0.448515}
            {0.0144339 0.0666072 0.168805 0.46754}
            {0.0389255 0.100239 0.211054 0.524716}
            {0.166364 0.242392 0.367082 0.704776}
        }
        fall_transition {
            {0.00802985 0.0426272 0.111998 0.316547}
            {0.0119006 0.0514045 0.125402 0.337964}
            {0.0326946 0.0831663 0.167505 0.397979}
            {0.1469 0.21503 0.316019 0.575331}
        }
    }
}
