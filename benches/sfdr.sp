* sfdr: SFDR of the held samples for a 1.2 Vpp differential input near Nyquist, and the
* supply power while converting it. rtl/th_clkgen.sv runs in ngspice through d_cosim
* (benches/clkgen_cosim.inc) and drives th_core's phases from a 160 MHz clock. 48 frames from
* rst at fin = 15/32 fs = 2.34375 MHz: the post script (python/sfdr_post.py) takes two coherent
* records of 32 holds, after N = 8 and after 2N = 16 warm-up frames (design review L2), and
* prints the 2N record's SFDR, the N record's and their difference (sfdr_2n_agree). The input
* comes through 100 ohm a side (the converter's driver, design review R4); the nets carry their
* estimated wire loads (benches/wires.inc, design review R5). Each held value is vod 1 ns
* before p2 falls; the power is the mean over the 2N record. Record length and step against a
* 64-hold record at a 0.097 ns step: make sfdr-long (the datasheet's sweeps).
.include ../ip/th_core.sp
.include clkgen_cosim.inc
.param fin=2.34375meg
.include sfdr_src.inc
.control
set num_threads=1
shell iverilog -g2012 -o th_clkgen.vvp $ROOT/rtl/th_clkgen.sv
save v(outp) v(outn) v(vcm) v(p2) v(vdd) v(rst) i(vsup)
* a step not commensurate with the clock edges (see clkgen_cosim.inc)
tran 0.247n 10034n 0 0.247n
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
