# fc_drift, attempt 2: the pair's own device as the trim core

Row: fc_drift (project row), within +-3 % at the held code over -40 / 85 C and 1.71 / 1.89 V.

Tried: a beta multiplier of the pair's own device (two against sixteen, K = 8) whose resistor is
the code, iref on a code-switched landing resistor as the temperature term, and the core
cascoded against vdd.

Figure: g_d at code 8 drifted -1.85 / -1.89 % (tt), -2.95 / -1.48 % (slow_cold),
-0.39 / -2.60 % (fast_hot) at -40 / 85 C (`dac`, five corners); the filter's fc at the held
code reached -6.37 % at slow_cold, -40 C, 1.71 V, 9 of 20 points outside +-3 % (`signoff sim
signoff/olatune.toml trim --corner tt,slow_cold,fast_hot,slow_lowrc,fast_highrc`, at commit
dca97a3). The rest is the unit's supply term (fc_supply-1.md).

Outcome: kept; led to attempt 3 for the code's spread under mismatch.
