# Corners

# name          model section, supply (V), temperature (C), shipped Liberty read for its header
corner tt_025C_1v80 section tt vdd 1.80 temp 25  liberty sky130_fd_sc_hd__tt_025C_1v80.lib
corner tt_100C_1v80 section tt vdd 1.80 temp 100 liberty sky130_fd_sc_hd__tt_100C_1v80.lib
