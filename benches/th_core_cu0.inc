* th_core_cu0.inc: th_core with ota_core_cu0 (its C_U instances left out), for the settle_cu0
* row (settling with C_U set to zero, reported beside settle). Bench-only variant parent:
* th_shell of ip/th_core.sp with the variant OTA in place of ota_core.
.include noise_cu0.inc
.subckt th_core_cu0 vdd vss inp inn outp outn vcm iref p1 p1e p2 rst
xsh vdd vss inp inn outp outn vcm iref p1 p1e p2 rst xin_p xin_n vcmfb vref_n vref_p
+ vb_tail vb_p vb_n vb_pc vb_nc th_shell
xota vdd vss xin_p xin_n outp outn vcmfb gn_p gn_n gn_p gn_n gp_p gp_n gp_p gp_n vref_n vref_p
+ vb_tail vb_p vb_n vb_pc vb_nc ota_core_cu0
.ends th_core_cu0
