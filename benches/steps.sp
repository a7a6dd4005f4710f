* steps: 0.01 % settling of 0.05, 0.2 and 0.6 V differential steps (th_core; the 0.8 V step is
* the settle bench's), with the peak swings of the booster nodes (xn_p, gn_p, xp_p, gp_p) and
* their recovery (design review L1, L3, R6). Each step is one run of the settle bench's timing (benches/settle_src.inc:
* warm-up of 8 frames with the input sign alternating, then a 200 ns hold), written to steps_<amp>.dat
* (amp = input a side); the post script (python/settle_post.py steps) prints the figures.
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
* tran: 0.247 ns maximum step (not commensurate with the 6.25 ns tick, as 0.1 ns was not: docs/failures.md);
* settle_2n runs its 2N record at 0.097 ns and a 500 ns hold, and its agreement row holds this step and this hold to it
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vcm) v(p2) v(vdd) v(xdut.xota.xn_p) v(xdut.gn_p) v(xdut.xota.xp_p) v(xdut.gp_p)
foreach a 0.025 0.1 0.3
  alterparam amp = $a
  reset
  option reltol=1e-5
* tran: 0.247 ns maximum step (not commensurate with the 6.25 ns tick, as 0.1 ns was not: docs/failures.md);
* settle_2n runs its 2N record at 0.097 ns and a 500 ns hold, and its agreement row holds this step and this hold to it
  tran 0.1n 2112.5n 0 0.247n
  let vod = v(outp) - v(outn)
  let voc = (v(outp) + v(outn)) / 2 - v(vcm)
  let vp2 = v(p2)
  let vdd = v(vdd)
  let vxn = v(xdut.xota.xn_p)
  let vgn = v(xdut.gn_p)
  let vxp = v(xdut.xota.xp_p)
  let vgp = v(xdut.gp_p)
  wrdata steps_{$a}.dat vod voc vp2 vdd vxn vgn vxp vgp
end
.endc
.end
