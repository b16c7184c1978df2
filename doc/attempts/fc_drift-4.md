# fc_drift, attempt 4: headroom for the sense-side pair device

Row: fc_drift (project row), fc at the held code within +-3 % of its value at 27 C and 1.8 V over
-40 / 85 C and 1.71 / 1.89 V.

Tried: the unit's mirror and every copy of it (gm_pair xm3, xm4; gm_ref xr1, xr2; gm_tail xmb1 to
xmb3) short and wide, W = 20 um, L = 0.4 um (V_sg 1.10 V at 4.7 uA, slow and cold, against
1.23 V at W = 6.8, L = 0.85), so that xm1's drain sits 0.13 V higher; the tail op-amp's inputs
at L = 3, the tail sink twice as wide, and the cascode level's diode at L = 1.5.

Figure: fc_supply fell from 1.31 to 3.02 % to 0.44 to 0.93 % (met); the held code's drift from
-6.50 / +1.08 % to -4.68 / +0.56 %, 3 of 20 points still outside +-3 %: slow_cold -4.68 % (-40 C,
1.71 V) and -3.28 % (-40 C, 1.89 V), slow_lowrc -4.15 % (-40 C, 1.71 V) (`signoff sim
signoff/olatune.toml trim --corner tt,slow_cold,fast_hot,slow_lowrc,fast_highrc`, drawn unit).

Outcome: kept. What is left is the trim core's own drift at a fixed code: 27 C is the top of fc
against temperature at every corner, and the slow process droops most at -40 C.
