# fc_supply, attempt 3: a cascode on the pair's output side

Row: fc_supply (project row), at most 1 % over 1.71 / 1.89 V at the held code.

Tried: an nfet cascode on xm2's drain with its gate on vcm, so that xm1 and xm2 both see a
V_DS that does not follow the node and vdd alike.

Figure: fc no longer rose at every code: at tt it fell from code 11 to code 12 (scratch copy;
`signoff sim signoff/olatune.toml trim --corner tt`). The supply figure was not read once the
trim failed.

Outcome: not kept. What is left to try, with the unit redrawn: headroom for xm1 at 1.71 V
without a larger mirror (a lower mirror V_sg at the same gate area, or a pair whose source sits
lower), measured against the cell row at every corner.
