# gain_centred, attempt 3: a longer CMFB sense

Row: gain_centred (project row), the trimmed gain at fc within 0.5 dB of 0 dB at every corner over
-40 / 85 C and 1.71 / 1.89 V.

Tried: in a scratch copy, each side of the CMFB's resistive sense six strips of 0.35 x 350 um
instead of four (1.95 MOhm against 1.3 MOhm), the bypass MIMs unchanged, so that the sense takes
less real conductance from each node (about 1.4 uS a side at fc, design notes cmfb 8).

Figure: the gain moved by -0.03 to +0.03 dB: tt -0.84 dB (-0.82 before), -0.56 dB at -40 C,
1.71 V (-0.54), -1.03 dB at 85 C, 1.71 V (-1.01); slow_lowrc -0.71 dB (-0.74), -1.28 dB at 85 C,
1.71 V (-1.29) (`signoff sim signoff/olatune.toml trim --corner tt,slow_lowrc --schematic`,
against the same run of the unit as built). The longer strips' distributed capacitance to the
substrate takes back what the larger resistance gives.

Outcome: not kept. Three attempts (-1 to -3) leave the row open: the loss that grows from -40 to
85 C is not the CMFB's sense, and the lag that would offset it is bounded by unit_lag.
