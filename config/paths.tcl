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
