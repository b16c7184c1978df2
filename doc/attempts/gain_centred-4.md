# gain_centred, attempt 4: cascoded pair output and a lead that tracks the mirror

Row: gain_centred (project row), the trimmed gain at fc within 0.5 dB of 0 dB at every corner over
-40 / 85 C and 1.71 / 1.89 V; q_centred (Q 3.8 to 4.2) with it.

Tried, on the schematic of the unit before its follower sources got their own diode (scratch
copy): an lvt cascode on xm2's drain (W=1 L=0.42) with its gate at vcm + 0.4 V from its own
small bias (five devices a unit, the level diode at L=12 so that xm2 keeps its V_DS); the pfet
cascodes at W=10 L=0.4; the mirror's zero from an nfet in inversion between x and vcasc
(W=3.85 L=4) instead of the pfet in accumulation.

Figure: gain -0.42 to +0.16 dB and Q 3.82 to 4.04 over the five corners and four T and V points
(was -1.61 to -0.10 dB, 3.33 to 3.90 on the same cells), the gap between -40 and 85 C at tt
0.17 to 0.20 dB (was about 0.57); the cell's improvement 9.99 dB, lag 0.33 deg (tt); fc rises at
every code; fc_supply 0.96 %, but fc_drift -5.32 % (was -4.67 %); 1.195 mW at tt (was 1.065);
PSRR 43.1 dB worst of samples 1 to 10 (`signoff sim signoff/olatune.toml trim --corner
tt,slow_cold,fast_hot,slow_lowrc,fast_highrc --schematic`, `cell_thd`, `psrr --samples 10`,
scratch copy). A variant whose cascode level copied vref read 22.0 dB of PSRR. The loss it
removes: xm2's drain conductance, 70 % of each unit's 0.36 to 0.55 uS of output conductance,
and the lag's fall with temperature (the mirror pole's gm rises 1.30 times from -40 to 85 C,
the former zero's only 1.17 times).

Outcome: not taken in this state: not drawn, not merged with the follower sources' own diode,
and it worsens fc_drift by 0.65 %. It is the way to centre gain and Q; the rows stay open.
