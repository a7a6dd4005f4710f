* cm_loop_track: phase margin of th_core's CM loop in the track, broken at vcmfb (design review X4)
* Track state as DC (benches/hold_dc.inc, th_track_env): sampling, top-plate and output-short
* switches on, flip switches off, cmfb_sc in its track state (Cp from the outputs to vcmfb, s on
* the outputs, sr and the plates on vcm), a DC-only servo on vcmfb; probe and runs in
* benches/cm_loop.inc. python/boost_post.py (mode cm_track) prints cm_pm_track_deg,
* cm_fc_track_mhz and cm_t0_track_db.
* the leaf cells ota_core, bias, cmfb_sc and sw_boot come from the sign-off's netlist
.include hold_dc.inc
xenv vdd 0 vcm iref outp outn xin_p xin_n vcmfb vref_n vref_p vb_tail vb_p vb_n vb_pc vb_nc
+ th_track_env
.include cm_loop.inc
.end
