# gain_mismatch, attempt 2: the trim core four times larger, and a larger op-amp

Row: gain_mismatch (project row), within 0.5 dB over 30 samples at tt.

Tried: the trim core with eight against 64 devices (its I_p spread from 10.5 to 4.8 %, one sigma,
`dac`, 30 samples); in a scratch copy, the tail op-amp's input devices 2.8 times larger in area
(W = 10, L = 20).

Figure: with the larger core the chosen code is 7 to 9 (within one step: code_mismatch met) and
the gain deviation 0.00 to 0.63 dB, 4 of 30 outside (`signoff sim signoff/olatune.toml psrr
--corner tt --samples 30`). The op-amp change left one unit's g_d spread at 2.06 % (`unit_gd`,
30 samples; the sense-to-reference offset from 1.35 to 1.22 mV).

Outcome: the core kept, the op-amp change not kept.
