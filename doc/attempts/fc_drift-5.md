# fc_drift, attempt 5: the share of iref in the trim core

Row: fc_drift (project row), within +-3 % at the held code over -40 / 85 C and 1.71 / 1.89 V.

Tried: bias_cgm's XRX (the resistor that sets iref, whose drop on trim_dac's landing resistor
is the temperature term) at l = 80, 107.84 (as built), 140 and 200 um, reading g_d of the
stand-in pair device at code 8 at -40 and 85 C against 27 C (`signoff sim signoff/olatune.toml
dac --corner tt,slow_cold,fast_hot,slow_lowrc,fast_highrc`, scratch copies).

Figure: the ten drifts (five corners, two temperatures) span -3.01 to +1.72 % (l = 80), -3.30
to +0.24 % (107.84), -3.47 to -0.31 % (140) and -4.44 to +1.35 % (200). A larger share tilts
every corner alike, but the slow process droops at -40 C and the fast one at 85 C, and 27 C
stays the top at each: no share brings all ten within 3 % less the unit's supply term (up to
0.93 %).

Outcome: not kept (l = 107.84 stays). The curvature and its process dependence are the trim
core's: g_d of the core goes from ln K / R in weak inversion to 2 (1 - 1/sqrt K) / R in strong
inversion, and the level of inversion moves with process and temperature.
