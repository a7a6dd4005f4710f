* sw_boot: bootstrapped NMOS switch
* Ports: vdd vss in out on. Parameters: w = main switch width (um, l = 0.15), cb = boot
* capacitance (F). sky130 1.8 V devices.
*  on high: switch closed, gate ng = v(in) + VDD*cb/(cb + C_ng + C_nt). on low: ng = 0, the
*  boot capacitor is recharged to VDD (nt = vdd, nb = 0). Edge sequence and stress:
*  docs/design_notes.md, section sw_boot.
.subckt sw_boot vdd vss in out on w=20 cb=400f
.param wsw = {w}
+ wq = {max(1, w/5)}
+ wc = {max(1, w/10)}
+ wdn = {max(2, w/10)}
+ wdp = {max(4, w/5)}
+ lcb = {sqrt(cb/2e-15) - 0.15}

* main switch: Ron ~ 1/(un Cox (w/l) (VDD - Vth(Vsb)))
xmsw  in ng out vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=1 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}

* boot capacitor: metal3 (bottom) plate on the driven node nb, capm (top) on nt. One square
* MIM, w = l = lcb = sqrt(cb / 2 fF/um2) - 0.15 um (the kit's 2 fF/um2 area term and its
* 0.15 um edge growth), so the drawn part holds cb at the nominal corner
xcb   nt nb sky130_fd_pr__cap_mim_m3_1 w={lcb} l={lcb}

* recharge path (off): nt to vdd, nb to vss; tau = (R_chg + R_nb) cb << 12.5 ns; mn_nb at
* l = 0.5 slows the fall of nb so npg (through mp_kp) follows nt down
xmp_chg vdd ng nt nt sky130_fd_pr__pfet_01v8 w={wc} l=0.15 nf=1 ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xmn_nb  nb cben vss vss sky130_fd_pr__nfet_01v8 w={wc} l=0.5 nf=1 ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}

* bootstrap loop (on): nt to ng, nb to in; w/5 moves C_ng (about 1.8 fF/um of w) in ~0.3 ns
xmp_pass nt npg ng nt sky130_fd_pr__pfet_01v8 w={wq} l=0.15 nf=1 ad={0.29*wq} as={0.29*wq} pd={2*(wq+0.29)} ps={2*(wq+0.29)}
xmn_in   nb ng in vss sky130_fd_pr__nfet_01v8 w={wq} l=0.15 nf=1 ad={0.29*wq} as={0.29*wq} pd={2*(wq+0.29)} ps={2*(wq+0.29)}

* mp_pass gate npg, a latch in the boosted domain (nb..nt) toggled through ck (76 fF MIM,
* about 4x the npg node, driven by the 2/4 um onb inverter): the onb edge moves npg by about 0.75 VDD. Turn-on: onb falls, npg
* drops from nt (= vdd) toward 0, mp_pass joins nt to ng, mn_pg2 (gate ng) latches npg at nb
* (Vgs(mp_pass) = -VDD). Turn-off: onb rises, npg jumps from nb toward nt, mp_pass opens,
* mn_gd joins ng to nb and mp_kp (gate ng) latches npg at nt. No device with its gate in the
* vdd domain touches npg (npg reaches v(in) + VDD at turn-off).
xmn_pg2 npg ng nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_kp  nt ng npg nt sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xck     npg onb sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* gate discharge (off): mn_gd (gate npg, in the boosted domain) pulls ng to nb = v(in)
* first, so the switch opens with every pair <= VDD; then cben grounds nb and ng follows
* through mn_gd, which holds ng at 0 through the off phase (npg = nt = vdd).
xmn_gd ng npg nb vss sky130_fd_pr__nfet_01v8 w={2*wq} l=0.15 nf=1 ad={0.58*wq} as={0.58*wq} pd={2*(2*wq+0.29)} ps={2*(2*wq+0.29)}
* off-state clamp of ng to 0 (defines the off state from power-up): enabled by the delayed
* cben, when ng is already at nb; mn_goff1 (gate vdd) keeps each Vds <= VDD, nm is held at
* vdd by mp_m while on (mn_goff1 then sees Vds = v(in), Vgs = 0)
xmn_goff1 ng vdd nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_goff2 nm cben vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_m     vdd cben nm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clock buffering: on -> ona (small input load) -> onx (= on) -> onb (drives ck)
xi1n ona on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p ona on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n onx ona vss vss sky130_fd_pr__nfet_01v8 w={wdn/2} l=0.15 nf=1 ad={0.145*wdn} as={0.145*wdn} pd={wdn+0.58} ps={wdn+0.58}
xi2p onx ona vdd vdd sky130_fd_pr__pfet_01v8 w={wdp/2} l=0.15 nf=1 ad={0.145*wdp} as={0.145*wdp} pd={wdp+0.58} ps={wdp+0.58}
xi3n onb onx vss vss sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 nf=1 ad={0.29*wdn} as={0.29*wdn} pd={2*(wdn+0.29)} ps={2*(wdn+0.29)}
xi3p onb onx vdd vdd sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 nf=1 ad={0.29*wdp} as={0.29*wdp} pd={2*(wdp+0.29)} ps={2*(wdp+0.29)}

* nb pull-down enable: cben = NOR(onx, on_d); on_d = onx through two inverters loaded by 50 fF
* MIMs (about 1 ns each): falls at once at turn-on, rises only after ng has fallen at turn-off,
* so the switch is open before nb leaves v(in): the input is never crowbarred to ground.
* Short-L inverters into a capacitor, not long-L ones: a long-L device in triode couples its
* input edge onto its output through Cgd (0.35 V past the rails, 2.2 V across the next gate)
xd1n ond1 onx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1p ond1 onx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcd1 ond1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xd2n on_d ond1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2p on_d ond1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcd2 on_d vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xnr1n cben onx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnr2n cben on_d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnr1p nrm onx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr2p cben on_d nrm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sw_boot
