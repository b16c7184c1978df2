# trim_step, attempt 3: ratio DAC with unequal fixed parts, 21 out and 14 in

Row: trim_step, trim.step_pct at most 3 % of fc.

Tried: the ratio DAC of attempt 2 with unequal fixed parts, 21 unit devices on the output side and
14 on the input side (I_out / I_in = (21 + c) / (29 - c)), so that the current steps grow with the
code where the lvt pair's g_d follows the current less steeply; 22 out and 15 in had left the
fast_hot span at x1.726.

Figure: step_pct 4.02 % at tt, 4.44 % at slow_cold and 4.22 % at fast_hot at the chosen code
(`signoff run signoff/olatune.toml`, commit 544fc7f, the filter's `trim` bench at each corner;
tt re-run at commit 7a2c7ee, `signoff sim signoff/olatune.toml trim --corner tt`: 4.017 %).
fc rose at every code at those three corners, and the untrimmed spread from fast transistors with
high R and C to slow transistors with low R and C was x1.92, because that DAC's current tracked
the transistors' process (design review F14).

Spread after the tracking fix: with the trim core built from the pair's own device (g_d at a fixed
code within 1.2 to 2.3 % from ss to ff with the same passives, `dac`), fc at code 8, 27 C and
1.8 V is 13.322 MHz (fast_hot), 13.156 (slow_lowrc), 10.101 (tt), 8.146 (fast_highrc) and
7.940 MHz (slow_cold): x1.678 over the five corners, nearly all of it from R and C (the
crossings sit within 1.3 and 2.6 % of the corners with the same passives)
(`signoff sim signoff/olatune.toml trim --corner tt,slow_cold,fast_hot,slow_lowrc,fast_highrc`,
the search at 27 C and 1.8 V).

Outcome: fifteen steps of 3 % span 1.03^15 = 1.558, under the x1.678 to be covered
before any margin for mismatch and for the drift at a held code, so sixteen codes cannot step
under 3 % while the range holds. The DAC spans x1.88 to x1.93 at each corner with steps of 4.47
to 5.02 % at the chosen code (same run). trim_step stays out of reach and pending.
