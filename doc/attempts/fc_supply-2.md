# fc_supply, attempt 2: a wider mirror

Row: fc_supply (project row), at most 1 % over 1.71 / 1.89 V at the held code.

Tried: the unit's PMOS mirror and its copies doubled in width (W = 13.6 um, L = 0.85 um), for
less V_sg and so more V_DS for xm1 at the low supply.

Figure: fc at the held code moved -0.87 / +0.35 % over 1.71 / 1.89 V at tt, inside the row, but
the unit's THD improvement fell to 5.7 dB, under the cell row's 6 dB (scratch copy of the project;
`signoff sim signoff/olatune.toml trim --corner tt` and `cell_thd --corner tt`). The other
corners were not run once the cell row failed.

Outcome: not kept; a design is not traded against another row of the specification.
