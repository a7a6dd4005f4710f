* ota_core: gain-boosted telescopic OTA with cross-coupled C_U
* Ports: vdd vss inp inn outp outn vcmfb bn_p bn_n gn_p gn_n bp_p bp_n gp_p gp_n vref_n vref_p
*        vb_tail vb_p vb_n vb_pc vb_nc
*  ota_main + boost_n + boost_p + two cu_pair (reference paper, sections 2 to 4); sky130A 1.8 V
*  devices. bn = boost_n outputs, gn = NMOS cascode gates (and C_U); bp = boost_p outputs,
*  gp = PMOS cascode gates (and C_U). Doublet placement: docs/design_notes.md, section ota_core.
.include ota_main.sp
.include boost_n.sp
.include boost_p.sp
.include cu_pair.sp
.subckt ota_core vdd vss inp inn outp outn vcmfb bn_p bn_n gn_p gn_n bp_p bp_n gp_p gp_n
+ vref_n vref_p vb_tail vb_p vb_n vb_pc vb_nc
xmain vdd vss inp inn outp outn xn_p xn_n gn_p gn_n xp_p xp_n gp_p gp_n vcmfb vb_tail vb_p
+ ota_main
* boosters; outputs on bn, bp: the level above joins bn_p to gn_p etc. by net name; the boost
* bench joins them through its probe
xbn vdd vss xn_p xn_n bn_p bn_n vref_n vb_p vb_n vb_pc vb_nc boost_n
xbp vdd vss xp_p xp_n bp_p bp_n vref_p vb_p vb_n vb_pc vb_nc boost_p
* C_U = n C_La, cross-coupled: gn_p to xn_n and gn_n to xn_p; gp_p to xp_n and gp_n to xp_p.
* boost_n n = 1.0, 231 fF (10.6 x 10.6 um); boost_p n = 1.8, 400 fF (14 x 14 um)
xcun gn_p gn_n xn_p xn_n cu_pair w=10.6 l=10.6
xcup gp_p gp_n xp_p xp_n cu_pair w=14 l=14
.ends ota_core
