* loop: main-loop phase margin of th_core in the hold, at the flip-around feedback factor.
* Hold state as DC (benches/hold_dc.inc, th_hold_env): flip switches on, every other switch
* off, cmfb_sc static, 1 GH DC paths to the OTA inputs, a DC-only servo on vcmfb. The loop is broken at the OTA outputs
* by double injection (Tian), differential: a voltage source from each OTA output (x) to the
* network (y) and a current into x, +1 on the p side and -1 on the n side; two AC runs
* (u = 1 voltage, u = 0 current) give T = -1/(1 - 1/(2 (Ix1 Vx2 - Vx1 Ix2) + Vx1 + Ix2)).
* The operating point's node voltages (every node of the main stack and of both boosters, and
* the CM levels) go to loop_op.dat and the two runs' probe quantities to loop.dat (re, im of
* vx1 ix1 vx2 ix2); python/boost_post.py (mode loop) prints pm_deg and f_c_mhz only from an
* operating point whose devices are all in saturation (python/opcheck.py margins, printed as
* figures), with the OTA input CM at vcmi and the output CM at VCM.
* the leaf cells ota_core, bias, cmfb_sc and sw_boot come from the sign-off's netlist
.include hold_dc.inc
.param u=1
vsup vdd 0 {vdd}
vvcm vcm 0 0.9
iref vdd iref 10u
xenv vdd 0 vcm iref outp outn xin_p xin_n vcmfb vref_n vref_p vb_tail vb_p vb_n vb_pc vb_nc
+ th_hold_env
xota vdd 0 xin_p xin_n oo_p oo_n vcmfb gn_p gn_n gn_p gn_n gp_p gp_n gp_p gp_n vref_n vref_p
+ vb_tail vb_p vb_n vb_pc vb_nc ota_core
* the probe: x = OTA output, y = network
vi_p oo_p outp dc 0 ac {u}
vi_n oo_n outn dc 0 ac {-u}
ii_p 0 oo_p dc 0 ac {1-u}
ii_n 0 oo_n dc 0 ac {u-1}
.nodeset v(outp)=0.9 v(outn)=0.9 v(oo_p)=0.9 v(oo_n)=0.9
* starting guesses at the tt levels of the ac bench's operating point: with the DC loops of
* the hold closed, gmin and source stepping found no operating point from zero bias
.nodeset v(xin_p)=0.868 v(xin_n)=0.868 v(vcmfb)=0.69 v(gn_p)=1.081 v(gn_n)=1.081 v(gp_p)=1.148
+ v(gp_n)=1.148 v(xota.xn_p)=0.327 v(xota.xn_n)=0.327 v(xota.xp_p)=1.582 v(xota.xp_n)=1.582
+ v(xota.xmain.tail)=0.138 v(xota.xbn.cmc)=0.602 v(xota.xbn.cmd)=0.608 v(xota.xbn.fn)=0.316
+ v(xota.xbn.fp)=0.316 v(xota.xbn.tc)=0.846 v(xota.xbn.tn)=0.789 v(xota.xbn.tq)=1.586
+ v(xota.xbn.un)=1.588 v(xota.xbn.up)=1.588 v(xota.xbp.cmc)=1.253 v(xota.xbp.cmd)=1.271
+ v(xota.xbp.fn)=1.565 v(xota.xbp.fp)=1.565 v(xota.xbp.tc)=0.768 v(xota.xbp.tn)=0.647
+ v(xota.xbp.tq)=0.312 v(xota.xbp.wn)=0.316 v(xota.xbp.wp)=0.316
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata loop_op.dat v(outp) v(outn) v(vcm) v(xenv.vcmi) v(gn_n) v(gn_p) v(gp_n) v(gp_p) v(oo_n)
+ v(oo_p) v(vb_n) v(vb_nc) v(vb_p) v(vb_pc) v(vb_tail) v(vcmfb) v(vdd) v(vref_n) v(vref_p)
+ v(xin_n) v(xin_p) v(xota.xbn.cmc) v(xota.xbn.cmd) v(xota.xbn.fn) v(xota.xbn.fp)
+ v(xota.xbn.tc) v(xota.xbn.tn) v(xota.xbn.tq) v(xota.xbn.un) v(xota.xbn.up) v(xota.xbp.cmc)
+ v(xota.xbp.cmd) v(xota.xbp.fn) v(xota.xbp.fp) v(xota.xbp.tc) v(xota.xbp.tn) v(xota.xbp.tq)
+ v(xota.xbp.wn) v(xota.xbp.wp) v(xota.xmain.tail) v(xota.xn_n) v(xota.xn_p) v(xota.xp_n)
+ v(xota.xp_p)
let cm_in_mv = 1000 * ((v(xin_p) + v(xin_n)) / 2 - v(xenv.vcmi))
let cm_out_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
echo "op: vcmi $&v(xenv.vcmi) V, tail $&v(xota.xmain.tail) V, xn $&v(xota.xn_p) V, xp $&v(xota.xp_p) V, input CM $&cm_in_mv mV off vcmi, output CM $&cm_out_mv mV off VCM"
alterparam u=1
reset
ac dec 40 1k 10g
alterparam u=0
reset
ac dec 40 1k 10g
let vx1 = (ac1.v(oo_p) - ac1.v(oo_n)) / 2
let ix1 = (ac1.i(vi_p) - ac1.i(vi_n)) / 2
let vx2 = (v(oo_p) - v(oo_n)) / 2
let ix2 = (i(vi_p) - i(vi_n)) / 2
wrdata loop.dat vx1 ix1 vx2 ix2
.endc
.end
