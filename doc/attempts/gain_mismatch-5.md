# gain_mismatch, attempt 5: the mirror twice as wide again

Row: gain_mismatch (project row), within 0.5 dB over 30 samples at tt.

Tried: in scratch copies, every mirror and reference pfet at W = 30 and W = 40 um, L = 0.4 um
(12 and 16 um2), the accumulation zero unchanged.

Figure: at W = 40 the mirror ratio spreads 3.0 % (one sigma, from 4.2 %) and one unit's g_d 1.85 %
(from 2.10 %) (`unit_gd`, tt, 30 samples, schematic): the gain at fc, a ratio of two units, would
spread about 0.64 dB at the worst of 30, still over 0.5 dB. The unit's lag rose to 1.36 (W = 30)
and 2.33 deg (W = 40), and its THD improvement fell to 9.5 and 9.1 dB (`cell_thd`, tt, schematic).

Outcome: not kept: the lag must come back under 0.6 deg drawn with a zero four times as large,
for 0.25 of the 0.9 % of spread a unit must lose (about 1.2 % a unit for 0.5 dB). Beside the
mirror stay the sensed current against the reference (sense to reference 1.4 to 1.5 mV, one
sigma, at W = 40) and the pair.
