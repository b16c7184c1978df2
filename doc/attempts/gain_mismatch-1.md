# gain_mismatch, attempt 1: a reference inside each unit

Row: gain_mismatch (project row), over 30 fixed-seed samples at tt the trimmed gain at fc within
0.5 dB of the same filter's without mismatch.

Tried: each unit's tail loops compare their sense diodes with gm_ref, two copies of the cascoded
sense diode inside the unit fed by copies of the trim diode, instead of one device in trim_dac;
the mirror devices grew from 2 to 5.8 um2.

Figure: gain deviation 0.05 to 0.81 dB, 5 of 30 outside 0.5 dB; the chosen code 6 to 11 against
8 (`signoff sim signoff/olatune.toml psrr --corner tt --samples 30`, at commit dca97a3). One
unit's g_d spreads 2.06 % (one sigma, `unit_gd`, 30 samples).

Outcome: kept. The code's spread came from the trim core (attempt 2); the gain's from the units.
