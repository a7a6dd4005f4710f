Design review: cases of the second review of the plan
=====================================================

Cases found by reading the plan and the specification (the second review). Each entry says
whether the case held for the plan and where it stands in the project.

1. The model's settling row has only an upper bound
---------------------------------------------------

Held. The model_settle row bounds settle_err_pct from above only; with the error signed as
100 x (model - transistor) / transistor, a model that settles much too fast (a doublet tail
or the booster recovery missing) prints a large negative figure and passes. The rule for the
model bench, when it is built: settle_err_pct = 100 x |model - transistor| / transistor, so
that agreement within 10 % means either side. The model is not built yet; the case stands on
the pending list under the key th_model.

2. G(s) is never compared with the ngspice response
---------------------------------------------------

Held. Nothing in the plan checks the doublet's place against the circuit: a G(s) fed with a
wrong C_La sizes the boosters and C_U for a doublet that the circuit puts elsewhere (near
0.9 f_u instead of 1.8 f_u), and no row limits f_zd/f_u, so the 1.4-3 f_u window of the
systematic method can be missed with every row passing. The rule for G(s), when it is built:
a known-answer test of G(s) itself; the ac bench saves its complex open-loop response, the
doublet is fitted from it and its place and spacing compared with G(s); f_zd/f_u is checked
against 1.4-3 at every corner. G(s) is not built yet; the case stands on the pending list
under the key gs_model. Meanwhile the boost bench prints g_ma1 and C_La at each corner, from
which the hand estimate f_zd = g_ma1 / (2 pi (2 C_U + C_La)) is taken.
