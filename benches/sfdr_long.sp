* sfdr_long: the sfdr bench's record against a longer record and a finer step (make sfdr-long,
* the datasheet's sweeps; not a sign-off bench): 78 frames at fin = 31/64 fs = 2.421875 MHz,
* one coherent record of 64 holds after 14 warm-up frames, a 0.097 ns maximum step.
* python/sfdr_post.py long prints sfdr_db of that record.
.include ../ip/th_core.sp
.include clkgen_cosim.inc
.param fin=2.421875meg
.include sfdr_src.inc
.control
set num_threads=1
shell iverilog -g2012 -o th_clkgen.vvp $ROOT/rtl/th_clkgen.sv
save v(outp) v(outn) v(vcm) v(p2) v(vdd) v(rst) i(vsup)
* a step not commensurate with the clock edges (see clkgen_cosim.inc)
tran 0.097n 16034n 0 0.097n
* the clkgen must have run: rst falls after the release (a failed measure voids the run)
meas tran t_rst when v(rst)=0.9 fall=1
let t_rst_ns = t_rst * 1e9
echo "t_rst_fall_ns = $&t_rst_ns"
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2 - v(vcm)
let vp2 = v(p2)
let vdd = v(vdd)
let isup = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata sfdr.dat vod voc vp2 vdd isup
.endc
.end
