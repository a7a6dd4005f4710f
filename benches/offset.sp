* offset: input-referred offset before any trim: the held differential output for a zero
* input (th_core, the settle bench's timing with amp = 0 and a measured hold of 100 ns, longer than
* the product's 87.5 ns), over the gain of the track-and-hold (Cs/Cs = 1). The sigma over the mismatch samples is the offset row (reported only).
.include ../ip/th_core.sp
.param amp=0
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
* the settle_2n bench runs its 2N record at 0.097 ns and a 500 ns hold, and its agreement row holds this step and this hold to it
save v(outp) v(outn) v(vcm) v(p2) v(vdd)
tran 0.1n 2012.5n 0 0.247n
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2 - v(vcm)
let vp2 = v(p2)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata offset.dat vod voc vp2 vdd
.endc
.end
