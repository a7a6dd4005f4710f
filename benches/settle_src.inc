* Stimulus of the transient benches of th_core (settle, settle_cu0, settle_2n, steps, offset):
* the supply, VCM, the 10 uA reference, the phases in th_clkgen's edge order, and a 0.8 V
* differential input whose sign alternates from frame to frame (design review L1, L2), driven
* through 100 ohm a side with 200 ps edges, the converter's driver (design review R4).
* Frame 200 ns (5 MS/s), tick 6.25 ns: tick 0 p2 falls, tick 1 p1 and p1e rise, tick 16 p1e
* falls (sample), tick 17 p1 falls, tick 18 p2 rises (hold, 14 ticks). rst is high to 150 ns;
* frames start at 200 ns. Frames k = 0..nw-1 are warm-up (nw even, a .param of the deck);
* frame nw is measured: its p2 rises at 312.5 ns + nw x 200 ns and stays high to the end of the
* record (the deck's tran stop: 200 ns for settle, steps, settle_cu0; 100 ns for offset; 500 ns
* for the 2N record of settle_2n); its input sign is +. nw = 8: the measured p2 rises at
* 1912.5 ns. Eight frames: cmfb_sc resamples the output CM in every track, and the CM at the end
* of a hold moves 6-10 times less from frame to frame (22.7, 4.0, 0.45 uV against the hold of the
* same sign before, holds 5-7 at ss_hot; make warmup, the Sweeps record); the warm-up test
* (python/settle_post.py) reads holds 4-7.
* Edges are 200 ps. {amp} is the input amplitude a side (0.4 V: a 0.8 V differential step).
* The decks run tran with a 0.097 ns maximum step, not commensurate with these edges: a 0.1 ns
* step stopped one run with "Timestep too small" (docs/failures.md).
vsup vdd 0 {vdd}
vvcm vcm 0 0.9
iref vdd iref 10u
vrst rst 0 pwl(0 {vdd} 150n {vdd} 150.2n 0)
* repeating phases, then held: p2 high from the measured hold on, p1 and p1e stopped after it
vp2a p2a 0 pulse(0 1 312.5n 0.2n 0.2n 87.3n 200n)
vp2h p2h 0 pwl(0 0 {312.5n + nw * 200n} 0 {312.7n + nw * 200n} 1)
vp1a p1a 0 pulse(0 1 206.25n 0.2n 0.2n 99.8n 200n)
vp1ea p1ea 0 pulse(0 1 206.25n 0.2n 0.2n 93.55n 200n)
ven en 0 pwl(0 1 {350n + nw * 200n} 1 {350.2n + nw * 200n} 0)
bp2 p2 0 v = {vdd} * max(v(p2a), v(p2h))
bp1 p1 0 v = {vdd} * v(p1a) * v(en)
bp1e p1e 0 v = {vdd} * v(p1ea) * v(en)
* input sign: + in even frames, - in odd frames, changed 1 ns after tick 0 (p2 low, before track; apart from the other edges);
* held at + from the measured frame's sample on (en low), so no input edge reaches the hold
vsgn sgn 0 pulse(1 -1 401n 0.2n 0.2n 199.8n 400n)
binp inp_s 0 v = 0.9 + {amp} * (v(sgn) * v(en) + 1 - v(en))
binn inn_s 0 v = 0.9 - {amp} * (v(sgn) * v(en) + 1 - v(en))
rsrc_p inp_s inp 100
rsrc_n inn_s inn 100
* the converter's load, 1 pF a side
cl_p outp 0 1p
cl_n outn 0 1p
