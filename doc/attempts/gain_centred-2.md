# gain_centred, attempt 2: more lag in the unit

Row: gain_centred (project row), the trimmed gain at fc within 0.5 dB of 0 dB at every corner over
-40 / 85 C and 1.71 / 1.89 V.

Tried: in a scratch copy, the accumulation zero narrower (gm_pair xcx W = 3.35 um against 3.57),
so that each unit lags about 0.2 deg more at 10 MHz and raises Q and the gain at fc.

Figure: on the schematic the gain rose 0.18 to 0.22 dB at every point (tt -0.65 dB, -0.34 dB at
-40 C, -0.85 dB at 85 C, 1.71 V; fast_hot +0.09 / +0.10 dB at -40 C; slow_lowrc -1.12 dB at 85 C,
1.71 V) and Q by 0.07 to 0.10 (`signoff sim signoff/olatune.toml trim --corner
tt,fast_hot,slow_lowrc --schematic`); the lag became 0.50 (tt), 0.71 (fast_hot) and 0.67 deg
(slow_lowrc) on the schematic (`cell_thd`), about 0.77 deg on the drawn unit at fast_hot.

Outcome: not kept: the drawn unit's lag row (0.6 deg) fails, and the 0.3 to 0.8 dB between -40
and 85 C at each corner stays, so no lag centres all 20 points inside +-0.5 dB.
