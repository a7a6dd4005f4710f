* wires.inc: estimated wire loads of th_core's nets and of the cells not drawn (cmfb_sc, bias,
* sw_boot), for the transient benches that instance th_core as xdut (design review R5). Bench
* only: the cells' own files carry no ideal element (LVS refuses them). ota_core's inner nets
* are not here: its drawn and extracted netlist carries its own wiring.
*
* Each net gets one capacitor to ground, cw x its estimated length. cw = 0.1 fF/um: a met2 wire
* of 0.14 um over field is 2.45 aF/um (area, 17.5 aF/um2) + 2 x 37.8 aF/um (fringe) = 78 aF/um
* by the kit's Magic tech file, plus about 25 % for coupling to neighbouring wires at AC ground.
* Lengths are estimates from a floorplan of th_core: ota_core about 150 x 150 um in the middle,
* the Cs MIMs (22 x 22 um) beside its inputs, the switches between the Cs and the pins, cmfb_sc
* and bias along one side. They are estimates, not a drawn route: each is stated beside its net.
* Hierarchical names reach the inner nets of the instance xdut (ngspice joins a top-level
* element to a flattened subcircuit node of the same name).
.param cw = 0.1f

* ---- th_core's top-level nets (ports, on the bench's side)
cw_inp    inp                 0 {50 * cw}
cw_inn    inn                 0 {50 * cw}
cw_outp   outp                0 {150 * cw}
cw_outn   outn                0 {150 * cw}
cw_vcm    vcm                 0 {150 * cw}
cw_iref   iref                0 {100 * cw}
cw_p1     p1                  0 {50 * cw}
cw_p1e    p1e                 0 {50 * cw}
cw_p2     p2                  0 {50 * cw}
cw_rst    rst                 0 {50 * cw}
* ---- th_core's inner nets: OTA inputs (Cs top plate to the pair, top-plate and rst switches)
cw_xinp   xdut.xin_p          0 {80 * cw}
cw_xinn   xdut.xin_n          0 {80 * cw}
cw_vcmfb  xdut.vcmfb          0 {100 * cw}
cw_gnp    xdut.gn_p           0 {10 * cw}
cw_gnn    xdut.gn_n           0 {10 * cw}
cw_gpp    xdut.gp_p           0 {10 * cw}
cw_gpn    xdut.gp_n           0 {10 * cw}
cw_vrn    xdut.vref_n         0 {100 * cw}
cw_vrp    xdut.vref_p         0 {100 * cw}
cw_vbt    xdut.vb_tail        0 {100 * cw}
cw_vbp    xdut.vb_p           0 {200 * cw}
cw_vbn    xdut.vb_n           0 {200 * cw}
cw_vbpc   xdut.vb_pc          0 {200 * cw}
cw_vbnc   xdut.vb_nc          0 {200 * cw}
* ---- th_shell: Cs bottom plates (sampling switch, Cs, flip switch), vcmi, buffered phases
cw_bplp   xdut.xsh.bpl_p      0 {60 * cw}
cw_bpln   xdut.xsh.bpl_n      0 {60 * cw}
cw_vcmi   xdut.xsh.vcmi       0 {150 * cw}
cw_vbcm   xdut.xsh.vb_cmref   0 {100 * cw}
cw_p1d    xdut.xsh.p1d        0 {200 * cw}
cw_p1b    xdut.xsh.p1b        0 {100 * cw}
cw_p1ed   xdut.xsh.p1ed       0 {150 * cw}
cw_p1eb   xdut.xsh.p1eb       0 {100 * cw}
cw_p2d    xdut.xsh.p2d        0 {150 * cw}
cw_p2b    xdut.xsh.p2b        0 {100 * cw}
cw_rstd   xdut.xsh.rstd       0 {200 * cw}
cw_rstb   xdut.xsh.rstb       0 {200 * cw}
* ---- cmfb_sc: the sensing node s and its twin sr, Cc's switched plates and sr's twin plates,
* the amplifier's nodes
cw_cs     xdut.xsh.xcmfb.s    0 {20 * cw}
cw_csr    xdut.xsh.xcmfb.sr   0 {20 * cw}
cw_cap    xdut.xsh.xcmfb.ap   0 {20 * cw}
cw_can    xdut.xsh.xcmfb.an   0 {20 * cw}
cw_cda    xdut.xsh.xcmfb.da   0 {10 * cw}
cw_cta    xdut.xsh.xcmfb.ta   0 {10 * cw}
cw_carp   xdut.xsh.xcmfb.arp  0 {20 * cw}
cw_carn   xdut.xsh.xcmfb.arn  0 {20 * cw}
* ---- bias: the mirror's inner nodes (DC, short local wires)
cw_br1    xdut.xsh.xbias.r1   0 {10 * cw}
cw_bra    xdut.xsh.xbias.ra   0 {10 * cw}
cw_brb    xdut.xsh.xbias.rb   0 {10 * cw}
cw_bqp    xdut.xsh.xbias.qp   0 {10 * cw}
cw_bqn    xdut.xsh.xbias.qn   0 {10 * cw}
cw_btr    xdut.xsh.xbias.tr   0 {10 * cw}
cw_bst    xdut.xsh.xbias.st   0 {10 * cw}
cw_bsc    xdut.xsh.xbias.sc   0 {10 * cw}
* ---- sw_boot, each instance: the boosted gate ng (main switch gate, bootstrap loop), the boot
* capacitor's plates nt and nb, the latch node npg, the clock buffer nets (local, 5-20 um)
.subckt sw_boot_wires ng nt nb npg ona onx onb cben
cw_ng   ng   0 {20 * cw}
cw_nt   nt   0 {10 * cw}
cw_nb   nb   0 {10 * cw}
cw_npg  npg  0 {5 * cw}
cw_ona  ona  0 {5 * cw}
cw_onx  onx  0 {10 * cw}
cw_onb  onb  0 {10 * cw}
cw_cben cben 0 {5 * cw}
.ends sw_boot_wires
xw_sp xdut.xsh.xsw.xs_p.ng xdut.xsh.xsw.xs_p.nt xdut.xsh.xsw.xs_p.nb xdut.xsh.xsw.xs_p.npg
+ xdut.xsh.xsw.xs_p.ona xdut.xsh.xsw.xs_p.onx xdut.xsh.xsw.xs_p.onb xdut.xsh.xsw.xs_p.cben sw_boot_wires
xw_sn xdut.xsh.xsw.xs_n.ng xdut.xsh.xsw.xs_n.nt xdut.xsh.xsw.xs_n.nb xdut.xsh.xsw.xs_n.npg
+ xdut.xsh.xsw.xs_n.ona xdut.xsh.xsw.xs_n.onx xdut.xsh.xsw.xs_n.onb xdut.xsh.xsw.xs_n.cben sw_boot_wires
xw_tp xdut.xsh.xsw.xt_p.ng xdut.xsh.xsw.xt_p.nt xdut.xsh.xsw.xt_p.nb xdut.xsh.xsw.xt_p.npg
+ xdut.xsh.xsw.xt_p.ona xdut.xsh.xsw.xt_p.onx xdut.xsh.xsw.xt_p.onb xdut.xsh.xsw.xt_p.cben sw_boot_wires
xw_tn xdut.xsh.xsw.xt_n.ng xdut.xsh.xsw.xt_n.nt xdut.xsh.xsw.xt_n.nb xdut.xsh.xsw.xt_n.npg
+ xdut.xsh.xsw.xt_n.ona xdut.xsh.xsw.xt_n.onx xdut.xsh.xsw.xt_n.onb xdut.xsh.xsw.xt_n.cben sw_boot_wires
xw_ro xdut.xsh.xsw.xr_o.ng xdut.xsh.xsw.xr_o.nt xdut.xsh.xsw.xr_o.nb xdut.xsh.xsw.xr_o.npg
+ xdut.xsh.xsw.xr_o.ona xdut.xsh.xsw.xr_o.onx xdut.xsh.xsw.xr_o.onb xdut.xsh.xsw.xr_o.cben sw_boot_wires
xw_fp xdut.xsh.xfl.xf_p.ng xdut.xsh.xfl.xf_p.nt xdut.xsh.xfl.xf_p.nb xdut.xsh.xfl.xf_p.npg
+ xdut.xsh.xfl.xf_p.ona xdut.xsh.xfl.xf_p.onx xdut.xsh.xfl.xf_p.onb xdut.xsh.xfl.xf_p.cben sw_boot_wires
xw_fn xdut.xsh.xfl.xf_n.ng xdut.xsh.xfl.xf_n.nt xdut.xsh.xfl.xf_n.nb xdut.xsh.xfl.xf_n.npg
+ xdut.xsh.xfl.xf_n.ona xdut.xsh.xfl.xf_n.onx xdut.xsh.xfl.xf_n.onb xdut.xsh.xfl.xf_n.cben sw_boot_wires
