* th_core: fully differential flip-around track-and-hold (architecture: block diagram, timing)
*
* Track (p1, p1e high): each Cs bottom plate follows its input through a bootstrapped sampling
* switch, its top plate (an OTA input) sits at vcmi, and the outputs are shorted (reset) and
* held at VCM by cmfb_sc. p1e falls first (the sampling instant: bottom-plate sampling), then
* p1; p2 then flips each Cs onto the output that closes negative feedback, and the output
* settles from 0 V differential to the held input. Cs_p's top plate is the OTA's inverting
* input xin_n and it flips onto outp: outp - outn = the sampled inp - inn (gain +1).
* rst high (p1 = p1e = p2 = 0): small rst switches hold the OTA inputs at vcmi, cmfb_sc joins
* its sensing node to the outputs (its loop holds them at VCM), every bootstrap capacitor charges.
*
* The leaf cells (ota_core, cmfb_sc, bias, sw_boot) are supplied by the netlist that includes
* this file; this file defines the levels above them: th_inv, th_phase, th_sw, th_flip, th_shell, th_core.

* ---- phase drivers ----------------------------------------------------------------------
.subckt th_inv vdd vss a y
* fan-out of about 4 sw_boot clock inputs and one cmfb_sc switch bank; 30-40 ps edges at tt
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends th_inv

.subckt th_phase vdd vss p1 p1e p2 rst p1d p1b p1ed p1eb p2d p2b rstd rstb
* two inverters a phase: the buffered phase and its complement one gate apart (about 30 ps)
xi1a vdd vss p1 p1b th_inv
xi1b vdd vss p1b p1d th_inv
xiea vdd vss p1e p1eb th_inv
xieb vdd vss p1eb p1ed th_inv
xi2a vdd vss p2 p2b th_inv
xi2b vdd vss p2b p2d th_inv
xira vdd vss rst rstb th_inv
xirb vdd vss rstb rstd th_inv
.ends th_phase

* ---- switches and sampling capacitors ---------------------------------------------------
* th_sw: every switch that is off in the hold, and Cs. Ports: inputs, outputs, the OTA inputs
* (Cs top plates), the Cs bottom plates, vcmi, buffered phases. The benches that hold the hold
* state as DC use it as it is (benches/hold_dc.inc).
.subckt th_sw vdd vss inp inn outp outn xin_p xin_n bpl_p bpl_n vcmi p1 p1e rstd rstb
* sampling (inp -> Cs_p bottom plate, on p1): Ron 101-118 ohm over 0.4-1.4 V at tt and ss_cold
* (benches/switches.sp), tau 0.12 ns into 1 pF against the 0.5 ns budget; Ron spread 8 % over
* the 0.6-1.2 V signal band keeps its distortion far under 78 dB at 2.4 MHz
xs_p vdd vss inp bpl_p p1 sw_boot w=8 cb=250f
xs_n vdd vss inn bpl_n p1 sw_boot w=8 cb=250f
* Cs, 1 pF a side: cap_mim_m3_1 22.21 x 22.21 um ((22.21 + 0.15)^2 um2 x 2 fF/um2 = 1.000 pF);
* top plate (c0) on the OTA input, bottom plate on the switched side
xcs_p xin_n bpl_p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs_n xin_p bpl_n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* top plate (OTA input -> vcmi, on p1e): opens first, so the sampled charge is set here;
* Ron 670 ohm (1e-5 of a step in 8 ns of the 94 ns phase), 1.6 mV injection, common mode
xt_p vdd vss vcmi xin_p p1e sw_boot w=1.5 cb=100f
xt_n vdd vss vcmi xin_n p1e sw_boot w=1.5 cb=100f
* reset (outp <-> outn, on p1): the output starts each hold from 0 V differential; Ron 670 ohm
xr_o vdd vss outp outn p1 sw_boot w=1.5 cb=100f
* rst switches: low-Vt transmission gates, minimum size (they only need to settle within the
* reset, and each adds < 2 fF to the OTA input): hold the OTA inputs at vcmi. cmfb_sc's own
* rst gates join its sensing node to the outputs, so its loop holds them at VCM.
xrin_pn xin_p rstd vcmi vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrin_pp xin_p rstb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrin_nn xin_n rstd vcmi vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrin_np xin_n rstb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends th_sw

* th_flip: the flip switches, on in the hold
.subckt th_flip vdd vss outp outn bpl_p bpl_n p2
* flip (Cs bottom plate -> output, on p2): Ron 320 ohm at tt and ss_cold against the 3 kohm
* budget (a pole at >= 5 beta f_u), so the flip network adds no pole below 500 MHz
xf_p vdd vss outp bpl_p p2 sw_boot w=3 cb=150f
xf_n vdd vss outn bpl_n p2 sw_boot w=3 cb=150f
.ends th_flip

* ---- the track-and-hold -----------------------------------------------------------------
* th_shell: all of th_core but the OTA (phase drivers, switches, Cs, bias, cmfb_sc); its ports
* after the track-and-hold's own are the OTA's nets. th_core = th_shell + ota_core; the C_U = 0
* variant of the settle_cu0 bench is th_shell + ota_core_cu0 (benches/th_core_cu0.inc).
.subckt th_shell vdd vss inp inn outp outn vcm iref p1 p1e p2 rst xin_p xin_n vcmfb vref_n vref_p
+ vb_tail vb_p vb_n vb_pc vb_nc
xph vdd vss p1 p1e p2 rst p1d p1b p1ed p1eb p2d p2b rstd rstb th_phase
xsw vdd vss inp inn outp outn xin_p xin_n bpl_p bpl_n vcmi p1d p1ed rstd rstb th_sw
xfl vdd vss outp outn bpl_p bpl_n p2d th_flip
* vb_cmref is a test point here (the DC benches' CM servos start from it); cmfb_sc's error
* amplifier takes its tail bias from vb_n and its phases in pairs from th_phase: p1d/p1b,
* p1ed/p1eb, p2d/p2b, rstd/rstb
xbias vdd vss iref vcmi vref_n vref_p vb_tail vb_p vb_n vb_pc vb_nc vb_cmref bias
xcmfb vdd vss outp outn vcm vb_n vcmfb p1d p1b p1ed p1eb p2d p2b rstd rstb cmfb_sc
.ends th_shell

.subckt th_core vdd vss inp inn outp outn vcm iref p1 p1e p2 rst
xsh vdd vss inp inn outp outn vcm iref p1 p1e p2 rst xin_p xin_n vcmfb vref_n vref_p
+ vb_tail vb_p vb_n vb_pc vb_nc th_shell
* booster drives joined to the cascode-gate nodes by net name (bn_p = gn_p ...)
xota vdd vss xin_p xin_n outp outn vcmfb gn_p gn_n gn_p gn_n gp_p gp_n gp_p gp_n vref_n vref_p
+ vb_tail vb_p vb_n vb_pc vb_nc ota_core
.ends th_core
