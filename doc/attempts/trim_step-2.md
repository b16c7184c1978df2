# trim_step, attempt 2: ratio DAC with equal fixed parts

Row: trim_step, trim.step_pct at most 3 % of fc.

Tried: a ratio DAC, in which the same bits add unit devices to the output mirror and remove them
from the input diode, I_out / I_in = (A + c) / (A + 15 - c), so that ln fc is nearly linear in the
code c; the fixed parts equal on both sides, A = 18 and then 19 unit devices (nfet_01v8 W = 1 um,
L = 4 um).

Figure: fc steps of 4.66 % at code 0 falling to 3.8 % in the middle of the range, because the lvt
pair's g_d goes as I^0.54 at code 0 and as I^0.46 at code 15 (moderate inversion at the low end).
Fifteen steps cannot all be under 3 % and still span the untrimmed spread of fc: the passives'
corners alone span about x1.67 at 27 C (res_high_po about +14/-15 %, cap_mim_m3_1 about +-11 %),
and 1.03^15 = 1.558.

Run: the trim_dac block bench at tt (`signoff sim signoff/olatune.toml dac --corner tt`) on a
version of cells/trim_dac.spice not kept in the history; figures as kept in doc/design-notes.md
(trim_dac 2).

Outcome: unequal fixed parts (attempt 3).
