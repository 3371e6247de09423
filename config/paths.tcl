# Timed paths

# name   input slews (ns), load on the last output (pF), stages from input to output
#
# A stage lists its versions in order of preference. A version names the cell, its
# switching pin and output, then the level of every other input. A version of drop
# wires the stage's input straight through, for when the cell is out of the library.
path carry4 slews {0.05 0.5} load 0.01 stages {
    {{sky130_fd_sc_hd__clkinv_8 A Y} drop}
    {{sky130_fd_sc_hd__fa_1 CIN COUT A 1 B 0} {sky130_fd_sc_hd__fa_1 CIN COUT A 0 B 1}}
    {{sky130_fd_sc_hd__fa_1 CIN COUT A 0 B 1} {sky130_fd_sc_hd__fa_1 CIN COUT A 1 B 0}}
    {{sky130_fd_sc_hd__fa_1 CIN COUT A 1 B 0} {sky130_fd_sc_hd__fa_1 CIN COUT A 0 B 1}}
    {{sky130_fd_sc_hd__fa_1 CIN COUT A 0 B 1} {sky130_fd_sc_hd__fa_1 CIN COUT A 1 B 0}}
}

# One stage of every other cell kind of the first and basic sets
path gates8 slews {0.05 0.5} load 0.01 stages {
    {{sky130_fd_sc_hd__inv_1 A Y} drop}
    {{sky130_fd_sc_hd__nand2_1 A Y B 1} {sky130_fd_sc_hd__nand2_1 B Y A 1} drop}
    {{sky130_fd_sc_hd__nor2_1 A Y B 0} {sky130_fd_sc_hd__nor2_1 B Y A 0} drop}
    {{sky130_fd_sc_hd__buf_1 A X} drop}
    {{sky130_fd_sc_hd__a2111oi_1 A1 Y A2 1 B1 0 C1 0 D1 0} {sky130_fd_sc_hd__a2111oi_1 A2 Y A1 1 B1 0 C1 0 D1 0} drop}
    {{sky130_fd_sc_hd__o311ai_2 A1 Y A2 0 A3 0 B1 1 C1 1} {sky130_fd_sc_hd__o311ai_2 A2 Y A1 0 A3 0 B1 1 C1 1} drop}
    {{sky130_fd_sc_hd__mux2i_4 A0 Y A1 0 S 0} {sky130_fd_sc_hd__mux2i_4 A0 Y A1 1 S 0} drop}
    {{sky130_fd_sc_hd__xor3_1 A X B 0 C 0} {sky130_fd_sc_hd__xor3_1 A X B 1 C 1} drop}
}
