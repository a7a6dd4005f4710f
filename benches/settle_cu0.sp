* settle_cu0: settle (benches/settle.sp) with C_U set to zero: th_core_cu0, reported only
* Warm-up of 8 frames with the input sign alternating, then one hold of 200 ns. The post
* script (python/settle_post.py settle_cu0) finds p2's 50 % point at th_core's pin, takes the
* final value as the mean of the last 50 ns and prints settle_ns, the last exit from +/- 80 uV,
* only once the warm-up has converged (held value and output CM), and cm_mv.
.include ../ip/th_core.sp
.include th_core_cu0.inc
.param amp=0.4
.param nw=8
.include settle_src.inc
.include wires.inc
xdut vdd 0 inp inn outp outn vcm iref p1 p1e p2 rst th_core_cu0
.control
set num_threads=1
* reltol 1e-5: the warm-up's 10 uV test on the output CM (about 0.9 V) needs node errors
* well under 10 uV; at the sign-off's 1e-4 the CM moved 8 uV from hold to hold by numerics alone
option reltol=1e-5
* tran: 0.247 ns maximum step (not commensurate with the 6.25 ns tick, as 0.1 ns was not: docs/failures.md);
* settle_2n runs its 2N record at 0.097 ns and a 500 ns hold, and its agreement row holds this step and this hold to it
save v(outp) v(outn) v(vcm) v(p2) v(vdd)
tran 0.1n 2112.5n 0 0.247n
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2 - v(vcm)
let vp2 = v(p2)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata settle_cu0.dat vod voc vp2 vdd
.endc
.end
