# gain_centred, attempt 1: the output cascode kept saturated when hot

Row: gain_centred (project row), the trimmed gain at fc within 0.5 dB of 0 dB at every corner over
-40 / 85 C and 1.71 / 1.89 V (so that a corner's worst plus the spread over 30 mismatch samples
stays inside the specification's 1.5 dB with 0.3 dB to spare).

Tried: the cascode level's diode (gm_casc xcb) at L = 1.5 instead of 2, so that the mirror's
output cascode keeps its margin at 85 C and 1.71 V (12 mV at slow_lowrc with L = 2, at the
node's 1.15 V edge; `headroom --corner slow_lowrc --at temp=85 --at vdd=1.71`); the
accumulation zero widened from W = 3.5 to 3.57 um to hold the drawn unit's lag at fast_hot
under 0.6 deg.

Figure: the worst gain rose from -1.64 to -1.32 dB (slow_lowrc, 85 C, 1.71 V); over the five
corners and four points it reads -1.32 to -0.05 dB, 16 of 20 outside +-0.5 dB, and Q 3.45 to 3.92
(`signoff sim signoff/olatune.toml trim --corner tt,slow_cold,fast_hot,slow_lowrc,fast_highrc`,
drawn unit). At every corner the gain is 0.3 to 0.8 dB lower at 85 C than at -40 C.

Outcome: kept (it also brought fc_supply under 1 %). The row stays open.
