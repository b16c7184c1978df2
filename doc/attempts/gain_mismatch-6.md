# gain_mismatch, attempt 6: the tail op-amp's offset halved

Row: gain_mismatch (project row), within 0.5 dB over 30 samples at tt.

Tried: in a scratch copy of the unit as built, the tail op-amp's input pair and second-stage
copies twice as wide (W = 48 um, L = 3 um, 144 um2 each) and its nfet loads twice as wide, so
that the sense diode is held to its reference with less offset.

Figure: sense against reference 1.35 to 0.92 mV (one sigma), the sensed current against I_p
4.57 to 4.28 %, one unit's g_d 1.93 to 1.90 % (`signoff sim signoff/olatune.toml unit_gd --corner
tt --samples 30 --schematic`, before and after). The mirror ratio spreads 5.15 % (one sigma)
either way: xm3 and xm4 run in weak inversion, where a threshold offset of about 2 mV moves the
current by gm / I_D times as much; half of that ratio's error reaches each cell's g_d (about
2.6 %), most of the unit's 1.9 % over its two cells.

Outcome: not kept. Three attempts since the headroom change (-4 to -6) leave the row open: the
short mirror that gives the pair its headroom matches by area alone, and a mirror area that
halves its spread lowers the mirror pole that the cell's THD improvement rests on (-5).
