# gain_mismatch, attempt 4: the short, wide mirror

Row: gain_mismatch (project row), over 30 fixed-seed samples at tt the trimmed gain at fc within
0.5 dB of the same filter's without mismatch.

Tried: the mirror made for headroom (W = 20 um, L = 0.4 um, 8 um2 against 5.8 um2), read for its
matching.

Figure: gain deviation 0.00 to 0.72 dB, 4 of 30 outside 0.5 dB; code within one step (`signoff sim
signoff/olatune.toml psrr --corner tt --samples 30 --schematic`). One unit's g_d spreads 2.10 %
(one sigma), the mirror ratio 4.1 to 4.3 %, the sense against the reference 1.2 to 1.3 mV
(`unit_gd`, 30 samples, schematic): the mirror runs in weak inversion, where its larger area buys
no ratio, because its gm / I_D is higher.

Outcome: kept for headroom; the row stays open.
