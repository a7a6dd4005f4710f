* noise_cu0.inc: ota_core_cu0, ota_core with its two cu_pair instances left out (the C_U = 0
* variant of design review B2 and of the settle_cu0 row). Bench-only. Same ports and sub-blocks
* as ip/ota_core.sp; change both together. Where ota_core is in the netlist too, its copies of
* the sub-blocks come first and these includes are ignored as redefinitions.
.include ../ip/ota_main.sp
.include ../ip/boost_n.sp
.include ../ip/boost_p.sp
.subckt ota_core_cu0 vdd vss inp inn outp outn vcmfb bn_p bn_n gn_p gn_n bp_p bp_n gp_p gp_n
+ vref_n vref_p vb_tail vb_p vb_n vb_pc vb_nc
xmain vdd vss inp inn outp outn xn_p xn_n gn_p gn_n xp_p xp_n gp_p gp_n vcmfb vb_tail vb_p
+ ota_main
xbn vdd vss xn_p xn_n bn_p bn_n vref_n vb_p vb_n vb_pc vb_nc boost_n
xbp vdd vss xp_p xp_n bp_p bp_n vref_p vb_p vb_n vb_pc vb_nc boost_p
.ends ota_core_cu0
