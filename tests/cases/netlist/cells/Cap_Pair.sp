* cap_pair: test input of tests/test_netlist.py, a cell with parameter defaults in braces
.subckt cap_pair a_p a_n b_p b_n w=7 l=7
xc1 b_n a_p sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
xc2 b_p a_n sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
.ends cap_pair
