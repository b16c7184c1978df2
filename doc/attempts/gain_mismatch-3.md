# gain_mismatch, attempt 3: a mirror four times larger

Row: gain_mismatch (project row), within 0.5 dB over 30 samples at tt.

Tried: in a scratch copy, every mirror and reference pfet of the unit at W = 13.6, L = 1.7 (four
times the area, the same W/L), with the accumulation capacitor four times wider to keep the zero
on the mirror pole.

Figure: one unit's g_d spread fell from 2.06 to 1.45 % (`unit_gd`, 30 samples; mirror ratio 4.0 to
2.0 %, lag 0.23 to 0.42 deg); a pair four times larger alone gave 1.82 %. But the unit's THD
improvement fell to 6.05 dB and its THD as built to -32 dBc at 100 mV (`cell_thd`, tt, scratch copy);
the cause was not separated.

Outcome: not kept. The gain at fc is the ratio of two units (Gm4 / Gm3), so it needs about 1.2 %
a unit; this takes a unit with more matching area and the headroom to carry it, with the drawn
cell. The row stays pending.
