* settle: 0.01 % hold-mode settling of a 0.8 V differential output step (th_core)
* Warm-up of 8 frames with the input sign alternating, then one hold of 200 ns. The post
* script (python/settle_post.py settle) finds p2's 50 % point at th_core's pin, takes the
* final value as the mean of the last 50 ns and prints settle_ns, the last exit from +/- 80 uV,
* only once the warm-up has converged (held value and output CM), and cm_mv; from xn_p, gn_p,
* xp_p, gp_p it prints their peak swings and recovery against the slewing time (design review R6),
* and xn_p, xp_p and the OTA's input CM at the end of the hold, beside the DC benches' (O2).
.include ../ip/th_core.sp
.param amp=0.4
.param nw=8
.include settle_src.inc
.include wires.inc
xdut vdd 0 inp inn outp outn vcm iref p1 p1e p2 rst th_core
.control
set num_threads=1
* reltol 1e-5: the warm-up's 10 uV test on the output CM (about 0.9 V) needs node errors
* well under 10 uV; at the sign-off's 1e-4 the CM moved 8 uV from hold to hold by numerics alone
option reltol=1e-5
* tran: 0.247 ns maximum step (not commensurate with the 6.25 ns tick, as 0.1 ns was not: docs/failures.md);
* settle_2n runs its 2N record at 0.097 ns and a 500 ns hold, and its agreement row holds this step and this hold to it
save v(outp) v(outn) v(vcm) v(p2) v(vdd) v(xdut.xota.xn_p) v(xdut.gn_p) v(xdut.xota.xp_p) v(xdut.gp_p)
+ v(xdut.xin_p) v(xdut.xin_n)
tran 0.1n 2112.5n 0 0.247n
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2 - v(vcm)
let vp2 = v(p2)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
let vxn = v(xdut.xota.xn_p)
let vgn = v(xdut.gn_p)
let vxp = v(xdut.xota.xp_p)
let vgp = v(xdut.gp_p)
let vicm = (v(xdut.xin_p) + v(xdut.xin_n)) / 2
wrdata settle.dat vod voc vp2 vdd vxn vgn vxp vgp vicm
.endc
.end
