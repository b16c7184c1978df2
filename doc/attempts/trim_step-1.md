# trim_step, attempt 1: binary current DAC with scaled-width segments

Row: trim_step, trim.step_pct at most 3 % of fc (the larger step to the codes either side of the
chosen one, at 27 C and 1.8 V).

Tried: a plain binary-weighted current DAC on the tail reference, its bit segments nfet_01v8 of
W = 1, 2, 4 and 8 um at L = 4 um (one device a bit), the segments in moderate inversion.

Figure: a 7.8 % step in fc from code 7 to code 8, the worst step; with the segments drawn as `nf`
fingers of one device instead, fc fell by 1.6 % at that step (not monotonic). Even with exact
ratios a plain binary current DAC steps fc by 6.9 % at code 0 and 2.4 % at code 15, because fc goes
as the square root of the current.

Run: the trim_dac block bench at tt (`signoff sim signoff/olatune.toml dac --corner tt`, stand-in
lvt pair's g_d at each code) on a version of cells/trim_dac.spice that was replaced before the first
commit of the block, so this run cannot be repeated from the history; the figures are those kept
in doc/design-notes.md (trim_dac 1).

Outcome: segments became identical unit devices (W = 1 um, L = 4 um); the uneven square-root steps
led to attempt 2.
