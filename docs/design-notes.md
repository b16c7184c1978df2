# Design notes

Each design failure met on the way: what failed, its cause, its fix. Figures name the run that
made them (`signoff sim signoff/olatune.toml BENCH --corner C` from the project's root).

## cmfb

1. **Too little CM gain.** First version: only the pair's M2 current reached the outputs; the
   sinks were fixed from vbias. A 2 uA CM imbalance moved the CM by +48/-54 mV at tt and
   -60 mV at fast_hot (budget +-50 mV). Cause: half the pair's signal current was thrown away.
   Fix: M1's current is turned round to drive the sinks, doubling the CM transconductance:
   about +-23 mV for the same imbalance (`cmfb_block`, tt: 1.1211 V / 1.0748 V).
2. **Mirror ratio 21% off.** One wide device (W=4 L=2) mirroring the W=1 vbias unit carried
   4.83 uA instead of 4 uA (narrow-width threshold shift), a -22 mV CM offset. Fix: mirrors
   built as fingers of the unit width: 4.13 uA.
3. **No headroom for the pair at slow_cold.** PMOS loads of W/L 2/2 needed V_sg 1.23 V (tt) and
   1.26 V (slow_cold), leaving the pair's drain near its tail node. Fix: PMOS fingers of 2/1,
   leaving 0.15 V at slow_cold.
4. **No Tian break point at the ports.** At p or n the sense input and the CM output share one
   node, so a probe there sees no loop; the midpoint and the pair's gate are one net. Fix in the
   block bench: the loop gain is read from the reference input (T = H/(1-H), H = vcm/vcmref),
   checked against an injection between midpoint and gate in a scratch copy (UGF within 2%, PM
   within 1.5 deg). In the whole filter (`cmfb` bench) a bench-local copy moves the pair's gates
   on `vcm` to a probe node and uses Middlebrook's double injection there.

## bias_cgm

1. **Kick-only start-up had a dead operating point.** With only a MIM kick, `op` found the
   zero-current state. Fix: an nfet diode from the PMOS gate node to vbias, so the zero state
   cannot hold.
2. **Diode-only start-up too slow at slow_cold.** ss, -40 C, 1 us ramp: started 26 to 40 us after
   vdd reached 1.71 V (limit 20 us). Cause: 0.7 pF of PMOS gate couples the PMOS gate node up with
   vdd, vbias parks near 0.45 V with the diode below threshold, and the loop regenerates from nA.
   Fix: keep the capacitive kick beside the diode (`startup`: t_start_us = 0 at all corners).
3. **Narrow bias PMOS mirror.** W=2 L=2 pfet_01v8 (|V_th| about 1 V) needed V_sg 1.3 V and pushed
   MN2 toward triode. Fix: two W=4 L=2 units a side; a single W=28 iref device gave a ratio of
   3.25 instead of 3.5 (another model bin), so identical units throughout.

## trim_dac

1. **Scaled-W segments mis-ratioed.** Segments of W = 1, 2, 4, 8 at L=4 (moderate inversion) gave a
   7.8% fc step at code 7 to 8; `nf` fingers made it non-monotonic (-1.6%). Fix: identical W=1 L=4
   unit devices.
2. **Equal fixed parts gave uneven steps.** 18 or 19 fixed units on each side: fc steps from 4.66%
   at code 0 to 3.8% mid-range, because g_d goes as I^0.54 at code 0 and I^0.46 at code 15. Fix:
   unequal fixed parts (21 out / 14 in); 22/15 had left the fast_hot span at x1.726.
3. **Temperature correction: not met yet.** g_d drift at a fixed code, stand-in pair (`dac`, tt):
   plain nfet constant-gm +13.8% / -9.5% (-40 / 85 C); strong-inversion nfet core +9.5% / -7.7%;
   strong-inversion lvt core (L=8) +4.8% / -5.5%; lvt core (L=2) less a share of iref -1.9% /
   -1.7%. What remains is curvature (g_d peaks near 27 C; the two ends sum to about -3.5% whatever
   the share). A PTAT/R share rises about +0.28 %/K where g_d needs about +0.45 %/K, so a PTAT
   share alone cannot close it: a lower-TC current is subtracted instead. The filter's own
   figure is fc_trimmed over temperature (`trim`).
