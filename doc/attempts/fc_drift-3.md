# fc_drift, attempt 3: the trim core four times larger

Row: fc_drift (project row), within +-3 % at the held code over -40 / 85 C and 1.71 / 1.89 V.

Tried: the core of attempt 2 with eight against 64 devices and every resistor a quarter (widths
four times, lengths set from the kit's resistance at each width), iref four times; aimed at the
code's spread under mismatch, and read here for the drift.

Figure: g_d at code 8 drifted -1.99 / -1.86 % (tt), -3.30 / -1.44 % (slow_cold), -0.26 / -2.62 %
(fast_hot), -2.63 / -2.56 % (slow_lowrc), +0.24 / -2.03 % (fast_highrc) at -40 / 85 C (`dac`,
five corners). fc at the held code: -6.52 % worst (slow_cold, -40 C, 1.71 V); every point at
1.89 V within -2.7 to +1.1 %, every point at 1.71 V between -3.0 and -6.5 % (`signoff sim
signoff/olatune.toml trim --corner tt,slow_cold,fast_hot,slow_lowrc,fast_highrc`).

Outcome: kept. The drift at a held code is now set by the unit's supply term (fc_supply); the
row stays pending with it.
