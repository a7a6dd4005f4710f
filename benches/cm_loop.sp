* cm_loop: phase margin of th_core's CM loop in the hold, broken at vcmfb (design review W5, X4)
* Hold state as DC (benches/hold_dc.inc, th_hold_env): flip switches on, every other switch
* off, cmfb_sc in its hold state (Cp from the outputs to vcmfb, Cc from the outputs to s, the CM
* amplifier from s and sr to vcmfb; s and sr have 1 GH DC paths), 1 GH DC paths to the OTA
* inputs, a DC-only servo on vcmfb. The loop holds both of cmfb_sc's paths, the proportional one
* (Cp) and the integral one (Cc, the CM amplifier); probe and runs in benches/cm_loop.inc.
* python/boost_post.py (mode cm) prints cm_pm_deg, cm_fc_mhz and the loop gain at 1 kHz, cm_t0_db.
* the leaf cells ota_core, bias, cmfb_sc and sw_boot come from the sign-off's netlist
.include hold_dc.inc
xenv vdd 0 vcm iref outp outn xin_p xin_n vcmfb vref_n vref_p vb_tail vb_p vb_n vb_pc vb_nc
+ th_hold_env
.include cm_loop.inc
.end
