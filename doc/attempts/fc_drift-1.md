# fc_drift, attempt 1: the first temperature correction

Row: fc_drift (project row), fc at the held code within +-3 % of its value at 27 C and 1.8 V over
-40 / 85 C and 1.71 / 1.89 V.

Tried: the first cut's tail reference, an lvt constant-gm core (L = 2) less a share of iref,
through a ratio DAC.

Figure: at the held code fc moved -4.6 to 0.0 % (tt), -4.7 to -0.2 % (slow_cold) and -6.3 to
+1.2 % (fast_hot) (`signoff sim signoff/olatune.toml trim`, three corners, at commit 7a2c7ee).
The supply term (fast_hot: fc falls with vdd) was as large as the temperature term.

Outcome: replaced by attempt 2.
