* settle_2n: the settle bench's record against a longer and finer one (design review L2): N = 8
* warm-up frames, a 200 ns measured hold and a 0.247 ns maximum step (the settle bench's), then
* 2N = 16 frames, a 500 ns hold and a 0.097 ns step. The two settle_ns must agree within 0.5 ns
* (settle_2n_agree): one row holds the warm-up, the hold's length and the step. The post script
* (python/settle_post.py settle_2n) prints settle_ns and cm_mv of the 2N record, settle_n_ns and
* cm_n_mv of the N record, dsettle_ns and dcm_mv (their differences), each only from a
* converged warm-up.
.include ../ip/th_core.sp
.param amp=0.4
.param nw=8
.include settle_src.inc
.include wires.inc
xdut vdd 0 inp inn outp outn vcm iref p1 p1e p2 rst th_core
.control
set num_threads=1
* reltol 1e-5 (set again after each reset, so that every run has it): the warm-up's
* 10 uV test on the output CM (about 0.9 V) needs node errors
* well under 10 uV; at the sign-off's 1e-4 the CM moved 8 uV from hold to hold by numerics alone
option reltol=1e-5
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vcm) v(p2) v(vdd)
tran 0.1n 2112.5n 0 0.247n
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2 - v(vcm)
let vp2 = v(p2)
let vdd = v(vdd)
wrdata settle_n.dat vod voc vp2 vdd
alterparam nw = 16
reset
option reltol=1e-5
tran 0.1n 4012.5n 0 0.097n
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2 - v(vcm)
let vp2 = v(p2)
let vdd = v(vdd)
wrdata settle_2n.dat vod voc vp2 vdd
.endc
.end
