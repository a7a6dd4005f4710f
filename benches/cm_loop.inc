* cm_loop.inc: the body of the CM-loop benches (cm_loop in the hold, cm_loop_track in the
* track): supply, VCM, reference, ota_core as xota with its vcmfb gate on vt, the probe between
* cmfb_sc's vcmfb (x, the driver, with the DC servo) and vt (y), the starting guesses, and the
* runs. The deck that includes it places its environment, xenv (benches/hold_dc.inc), on
* vdd 0 vcm iref outp outn xin_p xin_n vcmfb and the bias nets. Double injection (Tian): two AC
* runs (u = 1 voltage, u = 0 current) give T = -1/(1 - 1/(2 (Ix1 Vx2 - Vx1 Ix2) + Vx1 + Ix2)).
* The operating point goes to cm_op.dat and the two runs' probe quantities to cm_tian.dat (re,
* im of vx1 ix1 vx2 ix2), read by python/boost_post.py (mode cm or cm_track).
.param u=1
vsup vdd 0 {vdd}
vvcm vcm 0 0.9
iref vdd iref 10u
xota vdd 0 xin_p xin_n outp outn vt gn_p gn_n gn_p gn_n gp_p gp_n gp_p gp_n vref_n vref_p
+ vb_tail vb_p vb_n vb_pc vb_nc ota_core
* the probe: x = cmfb_sc's vcmfb (with the DC servo), y = the OTA's vcmfb gate
vi vcmfb vt dc 0 ac {u}
ii 0 vcmfb dc 0 ac {1-u}
.nodeset v(outp)=0.9 v(outn)=0.9 v(vt)=0.69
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
wrdata cm_op.dat v(outp) v(outn) v(vcm) v(xenv.vcmi) v(gn_n) v(gn_p) v(gp_n) v(gp_p)
+ v(vb_n) v(vb_nc) v(vb_p) v(vb_pc) v(vb_tail) v(vcmfb) v(vt) v(vdd) v(vref_n) v(vref_p)
+ v(xin_n) v(xin_p) v(xota.xbn.cmc) v(xota.xbn.cmd) v(xota.xbn.fn) v(xota.xbn.fp)
+ v(xota.xbn.tc) v(xota.xbn.tn) v(xota.xbn.tq) v(xota.xbn.un) v(xota.xbn.up) v(xota.xbp.cmc)
+ v(xota.xbp.cmd) v(xota.xbp.fn) v(xota.xbp.fp) v(xota.xbp.tc) v(xota.xbp.tn) v(xota.xbp.tq)
+ v(xota.xbp.wn) v(xota.xbp.wp) v(xota.xmain.tail) v(xota.xn_n) v(xota.xn_p) v(xota.xp_n)
+ v(xota.xp_p)
let cm_out_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
echo "op: vcmfb $&v(vcmfb) V, output CM $&cm_out_mv mV off VCM"
alterparam u=1
reset
ac dec 40 1k 10g
alterparam u=0
reset
ac dec 40 1k 10g
let vx1 = ac1.v(vcmfb)
let ix1 = ac1.i(vi)
let vx2 = v(vcmfb)
let ix2 = i(vi)
wrdata cm_tian.dat vx1 ix1 vx2 ix2
.endc
