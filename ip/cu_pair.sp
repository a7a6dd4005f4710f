* cu_pair: cross-coupled capacitors C_U of one booster
* Ports: a_p a_n b_p b_n; params w, l (um)
*  a = cascode-gate nodes (gn or gp), b = booster inputs (xn or xp): a_p to b_n, a_n to b_p.
*  C_U of the reference paper, section 2.1.
.subckt cu_pair a_p a_n b_p b_n w=7 l=7
* two sky130_fd_pr__cap_mim_m3_1 (about 2 fF/um2): top plate on the booster input, bottom
* plate (more parasitic) on the driven gate node
xc1 b_n a_p sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
xc2 b_p a_n sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
.ends cu_pair
