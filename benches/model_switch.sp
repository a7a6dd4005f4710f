* model_switch: turn-on of the flip switch after p2's edge, for the real-number model (rtl/th_model.sv)
* th_core's own path from its p2 pin to the flip switches (ip/th_core.sp): th_phase (p2's two
* inverters; its other phases held low) and th_flip (both flip switches). p2 rises at 20 ns with
* the settle bench's 200 ps edge (benches/settle_src.inc); each switch carries 10 mV at the hold's
* output CM (0.9 V) into a 0 V source. python/model_bench.py reads switch.dat (time, vp2, isw)
* and takes t_on, the time from p2's 50 % point to the switch current's 50 % point (of its value
* at 60 ns): the hold's output starts to move t_on after p2 in the model.
.include ../ip/th_core.sp
vsup vdd 0 {vdd}
vp2 p2 0 pwl(0 0 20n 0 20.2n {vdd})
xph vdd 0 0 0 p2 0 p1d p1b p1ed p1eb p2d p2b rstd rstb th_phase
* th_flip: outp, outn on the 0.91 V side, the Cs bottom plates on the measured 0.9 V sources
xfl vdd 0 sa sa2 sb sb2 p2d th_flip
* the rest of p2d's load in th_core: cmfb_sc's p2 gates are not here; the estimated wire of p2d
* (benches/wires.inc, 150 um at 0.1 fF/um)
cw_p2d p2d 0 15f
va sa 0 0.91
vb sb 0 0.9
va2 sa2 0 0.91
vb2 sb2 0 0.9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.005n 60n 0 0.005n
let vp2 = v(p2)
let isw = -i(vb)
wrdata switch.dat vp2 isw
.endc
.end
