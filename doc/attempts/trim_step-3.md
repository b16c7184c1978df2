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

Spread after the tracking fix: SPREAD_TEXT

Outcome: OUTCOME_TEXT
