* sfdr_2n: the sfdr bench with a longer record, from which the post script (python/sfdr_post.py
* 2n) takes the 64 holds after N = 14 and after 2N = 28 warm-up frames (design review L2):
* the two SFDR figures must agree within 0.5 dB. rtl/th_clkgen.sv runs in ngspice through d_cosim
* (benches/clkgen_cosim.inc) and drives th_core's phases from a 160 MHz clock. Warm-up of
* 14 frames from rst, then a coherent record of 64 holds at fin = 31/64 fs = 2.421875 MHz.
* The input comes through 100 ohm a side (the converter's driver, design review R4); the
* nets carry their estimated wire loads (benches/wires.inc, design review R5). The post
* script (python/sfdr_post.py) takes each held value 1 ns before p2 falls, the spectrum of the
* 64 holds after the warm-up, and the mean supply power over them.
.include ../ip/th_core.sp
.include clkgen_cosim.inc
vsup vdd 0 {vdd}
vvcm vcm 0 0.9
iref vdd iref 10u
* 160 MHz clock (32 x fs), 100 ps edges; rst_n released at 20 ns
vclk clk 0 pulse(0 {vdd} 3.075n 0.1n 0.1n 3.025n 6.25n)
vrstn rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
* full scale: 0.3 V a side around 0.9 V, 1.2 Vpp differential
vinp inp_s 0 sin(0.9 0.3 2.421875meg 0 0 0)
vinn inn_s 0 sin(0.9 -0.3 2.421875meg 0 0 0)
rsrc_p inp_s inp 100
rsrc_n inn_s inn 100
cl_p outp 0 1p
cl_n outn 0 1p
xdut vdd 0 inp inn outp outn vcm iref p1 p1e p2 rst th_core
.include wires.inc
.control
set num_threads=1
shell iverilog -g2012 -o th_clkgen.vvp $ROOT/rtl/th_clkgen.sv
save v(outp) v(outn) v(vcm) v(p2) v(vdd) v(rst) i(vsup)
* a step not commensurate with the clock edges (see clkgen_cosim.inc)
tran 0.097n 18834n 0 0.097n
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
