# fc_supply, attempt 1: a cascode on the trim core

Row: fc_supply (project row), fc at the held code moves at most 1 % from 1.8 V to 1.71 or 1.89 V.

Tried: in trim_dac, an lvt cascode on the core's M2 side, its gate from weak lvt diodes on R's top,
so that M2's V_DS follows R's drop and not vdd.

Figure: the DAC's own supply term fell from 1.3 % over 90 mV to 0.13 to 0.28 % over 1.71 / 1.89 V
at the five corners (`signoff sim signoff/olatune.toml dac --corner tt,slow_cold,fast_hot,slow_lowrc,fast_highrc`).
The filter's fc at the held code still moved 1.25 to 3.01 % (slow_cold, -40 C) over the supply
(`signoff sim signoff/olatune.toml trim --corner tt,slow_cold,fast_hot,slow_lowrc,fast_highrc`):
the rest is in the unit. unit_gd at tt with I_p held (`signoff sim signoff/olatune.toml unit_gd
--corner tt --at vdd=1.71,1.8,1.89`): g_d -1.63 % / +0.53 %, while the sensed current moves
only -0.34 / +0.32 %. The sense diode's V_sg is fixed by its current, so xm1's drain is vdd less
that V_sg; at fast_hot, -40 C, 1.71 V its drain sits at 0.56 V and its source at 0.36 V (V_DS
0.21 V), near the edge of saturation, and g_d falls faster below 1.8 V than it rises above.

Outcome: kept (the DAC is flat over supply); the row stays pending.
