* noise: SNR estimate of th_core at its corner's temperature (the snr row holds it at 125 C),
* from .noise of the hold plus the sampled kT/C. An estimate, and labelled one.
* Hold state as DC (benches/hold_dc.inc, th_hold_env) around one ota_core; the C_U = 0 variant
* is the same deck with ota_core_cu0 (benches/noise_cu0.sp, design review B2).
*   P_hold  = differential output noise of the hold, integrated 1 kHz - 10 GHz (.noise, with a
*             per-device summary for the contributor groups)
*   P_samp  = 2 kT/Cs (1 + Cp/Cs), the charge sampled on both sides (Cs = 1 pF)
*   SNR     = (0.6 V)^2 / 2 / (P_hold + P_samp), full scale 1.2 Vpp differential
* Cp, the OTA's input capacitance a side, is measured in the deck and read from no device:
* an AC run at 1 MHz (parameter cpm = 1) drives the two OTA inputs in antiphase through the
* series sources vcp_p, vcp_n (0 V at DC) with both outputs held to AC ground by 1 F, and
* Cp = Im(I_pin / V_pin) / (2 pi f) on each side (the pin's current into the gates, V_pin its
* voltage). With the outputs held the drains of the input pair barely move: Cp is the gate
* capacitance the pins present, and on the extracted core it also holds the input routing.
* It reads about 18 % over the gm/ID tables' Cgg at the same Vgs (noise_post.py prints both:
* 209 against 178 fF, `signoff sim signoff/th.toml noise --corner ss_hot --schematic`); not
* traced: overlap capacitance, which BSIM's Cgg may leave out, is a candidate. The higher Cp
* gives the higher P_samp.
* kT comes from a noisy 1 kohm || 1 pF in the same deck (its integrated noise is kT/C at the
* simulated temperature), so the estimate follows the corner's temperature and the units of
* the noise analysis.
* Written in the run folder for python/noise_post.py: noise_nodes.dat (node voltages of the
* operating point, the nets that `python3 python/opcheck.py nodes benches/noise.sp` lists plus
* the CM levels), noise_op.txt (CM errors, xn and xp against their references), noise_int.txt
* (integrated noise with per-device entries), noise_kt.txt (the kT reference) and noise_cp.txt
* (Cp of each side from the Cp run); ngspice's log is run.log.
* the leaf cells ota_core, bias, cmfb_sc and sw_boot come from the sign-off's netlist
.include hold_dc.inc
.param cpm=0
* rshunt: 1e11 ohm from every node to ground, a conductance in the matrix and no noise source
* (a 1 pF node held only by it shows no noise). Without it the operating point converged only
* by source stepping, and at ss_hot the noise analysis's own operating point then failed
* (failure log, the noise deck's operating point); with 1e9, 1e10 or 1e11 gmin stepping
* converges (with 1e12 it did not; the cause is not traced). At 1e11 no node sits more than
* 12 uV (ss_hot) from the source-stepped point without it.
.option rshunt=1e11
vsup vdd 0 {vdd}
vvcm vcm 0 0.9
iref vdd iref 10u
vdum din 0 dc 0 ac 1
xenv vdd 0 vcm iref outp outn xin_p xin_n vcmfb vref_n vref_p vb_tail vb_p vb_n vb_pc vb_nc
+ th_hold_env
* Cp probe: 0 V in every run but the Cp run (cpm = 1)
vcp_p xin_p oin_p dc 0 ac {-0.5*cpm}
vcp_n xin_n oin_n dc 0 ac {0.5*cpm}
cac_p outp 0 {1e-21 + cpm}
cac_n outn 0 {1e-21 + cpm}
xota vdd 0 oin_p oin_n outp outn vcmfb gn_p gn_n gn_p gn_n gp_p gp_n gp_p gp_n vref_n vref_p
+ vb_tail vb_p vb_n vb_pc vb_nc ota_core
* kT reference
rkt nkt 0 1k
ckt nkt 0 1p
.nodeset v(outp)=0.9 v(outn)=0.9
.control
set num_threads=1
* ten digits in the printed records: the post checks the groups against the total to 1e-6
set numdgt=10
set wr_singlescale
set wr_vecnames
op
wrdata noise_nodes.dat v(gn_n) v(gn_p) v(gp_n) v(gp_p) v(oin_n) v(oin_p) v(outn) v(outp)
+ v(vb_n) v(vb_nc) v(vb_p) v(vb_pc) v(vb_tail) v(vcm) v(vcmfb) v(vdd) v(vref_n) v(vref_p)
+ v(xota.xbn.cmc) v(xota.xbn.cmd) v(xota.xbn.fn) v(xota.xbn.fp) v(xota.xbn.tc)
+ v(xota.xbn.tn) v(xota.xbn.tq) v(xota.xbn.un) v(xota.xbn.up) v(xota.xbp.cmc)
+ v(xota.xbp.cmd) v(xota.xbp.fn) v(xota.xbp.fp) v(xota.xbp.tc) v(xota.xbp.tn)
+ v(xota.xbp.tq) v(xota.xbp.wn) v(xota.xbp.wp) v(xota.xmain.tail) v(xota.xn_n)
+ v(xota.xn_p) v(xota.xp_n) v(xota.xp_p) v(xenv.vcmi) v(xenv.vb_cmref)
let cm_out_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let cm_in_mv = 1000 * ((v(oin_p) + v(oin_n)) / 2 - v(xenv.vcmi))
let dxn_mv = 1000 * ((v(xota.xn_p) + v(xota.xn_n)) / 2 - v(vref_n))
let dxp_mv = 1000 * ((v(xota.xp_p) + v(xota.xp_n)) / 2 - v(vref_p))
let vod_mv = 1000 * (v(outp) - v(outn))
print cm_out_mv cm_in_mv dxn_mv dxp_mv vod_mv > noise_op.txt
noise v(outp, outn) vdum dec 20 1k 10g 1
print all > noise_int.txt
noise v(nkt) vdum dec 20 1k 100g
print onoise_total > noise_kt.txt
alterparam cpm=1
reset
ac lin 1 1meg 1meg
let vpin_p = v(oin_p)
let vpin_n = v(oin_n)
let ipin_p = i(vcp_p)
let ipin_n = i(vcp_n)
let cp_p = imag(ipin_p / vpin_p) / (2 * pi * frequency)
let cp_n = imag(ipin_n / vpin_n) / (2 * pi * frequency)
let cp_p_re = real(cp_p)
let cp_n_re = real(cp_n)
print cp_p_re cp_n_re > noise_cp.txt
.endc
.end
