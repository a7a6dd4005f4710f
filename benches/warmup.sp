* warmup: how many frames the settle benches' warm-up needs (make warmup; signoff/sweeps.toml)
* The settle bench's timing and stimulus (benches/settle_src.inc, 0.8 V steps of alternating
* sign) with 12 warm-up frames; python/settle_post.py warmup prints, for each hold from the
* third, the change of the held value and of the output CM at its end against the hold of the
* same sign before it (dvod_uv_K, dcm_uv_K) and first_quiet_hold: the first hold from which
* both stay under 10 uV (the settle benches' warm-up test reads holds nw-4 .. nw-1).
.include ../ip/th_core.sp
.param amp=0.4
.param nw=12
.include settle_src.inc
.include wires.inc
xdut vdd 0 inp inn outp outn vcm iref p1 p1e p2 rst th_core
.control
set num_threads=1
* reltol 1e-5 and the step of the settle bench (benches/settle.sp)
option reltol=1e-5
save v(outp) v(outn) v(vcm) v(p2) v(vdd)
tran 0.1n 2912.5n 0 0.247n
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2 - v(vcm)
let vp2 = v(p2)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata warmup.dat vod voc vp2 vdd
.endc
.end
