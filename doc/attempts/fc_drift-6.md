# fc_drift, attempt 6: the temperature term's diode

Row: fc_drift (project row), within +-3 % at the held code over -40 / 85 C and 1.71 / 1.89 V.

Tried: bias_cgm's XMX, the weak-inversion nfet diode whose V_gs falls with temperature and sets
iref (the trim core's temperature term), at W = 6, 12 (as built) and 48 um, L = 2, each with
XRX at l = 80, 107.84 and 140 um; g_d of the stand-in pair device at code 8 at -40 and 85 C
against 27 C (`signoff sim signoff/olatune.toml dac --corner
tt,slow_cold,fast_hot,slow_lowrc,fast_highrc`, scratch copies, nine pairs).

Figure: the ten drifts span -3.38 to +1.82 % (W = 6, l = 80), -2.89 to +0.80 % (6, 107.84),
-3.35 to -0.21 % (6, 140), -3.01 to +1.72 % (12, 80), -3.30 to +0.24 % (12, 107.84, as built),
-3.47 to -0.31 % (12, 140), -3.14 to +1.24 % (48, 80), -3.65 to -0.92 % (48, 107.84), -3.69 to
-0.30 % (48, 140). The best, W = 6 with l = 107.84, lifts the worst point (slow_cold, -40 C) by
0.41 %; the filter's worst held point, which reads 1.38 % below the DAC's own figure there
(slow_cold, -40 C, 1.71 V: -4.68 % in `trim` against -3.30 % in `dac`), would then still read
about -4.3 % (an estimate from the two runs, not a filter run).

Outcome: not kept. Three attempts since the unit's headroom was mended (-4 to -6) leave the
row open: the remaining drift is the trim core's curvature against temperature, largest at the
slow process and -40 C, which neither the share nor the diode of the temperature term removes.
