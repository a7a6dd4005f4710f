* th_core_cu0.inc: th_core with ota_core_cu0 (its C_U instances left out), for the settle_cu0
* row (settling with C_U set to zero, reported beside settle). Bench-only variant parent: the
* same instances as th_core in ip/th_core.sp but for the OTA; change both together.
.include noise_cu0.inc
.subckt th_core_cu0 vdd vss inp inn outp outn vcm iref p1 p1e p2 rst
xph vdd vss p1 p1e p2 rst p1d p1b p1ed p2d p2b rstd rstb th_phase
xsw vdd vss inp inn outp outn xin_p xin_n vcmi vcm p1d p1ed p2d rstd rstb th_sw
xbias vdd vss iref vcmi vref_n vref_p vb_tail vb_p vb_n vb_pc vb_nc vb_cmref bias
* booster drives joined to the cascode-gate nodes by net name (bn_p = gn_p ...): design review L4
xota vdd vss xin_p xin_n outp outn vcmfb gn_p gn_n gn_p gn_n gp_p gp_n gp_p gp_n vref_n vref_p
+ vb_tail vb_p vb_n vb_pc vb_nc ota_core_cu0
xcmfb vdd vss outp outn vcm vb_cmref vcmfb p1d p1b p2d p2b rstd cmfb_sc
.ends th_core_cu0
