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
   block bench: the loop gain is read from the closed-loop node impedance (1 + T = 1/(y z)),
   checked against a gate injection in a scratch copy (tt: 82.7 against 87.9 deg, the bench's
   reading 5 to 6 deg low). In the whole filter (`cmfb` bench) a bench-local copy moves the
   pair's gates on `vcm` to a probe node and uses Middlebrook's double injection there.
5. **Node CM out of its window at the slow and cold ends (F15).** vcmref was 0.611 vdd and the
   CMFB's DC gain 24 to 37 dB: the BP node sat at 1.00 V at slow_cold and 0.997 V at ss, 85 C,
   1.71 V. Fix: a slow integrator of vcmref - vcm (0.3 uA pair, 2 pF MIM to vss) drives the
   fast pair's other gate: 44 dB more DC gain, so 4 uA of CM imbalance leaves the node CM within
   3.2 mV of vcmref (`cmfb_block`, five corners, -40/85 C, 1.71/1.89 V); and vcmref from its
   own reference, cm_ref. With the integrating MIM to vcmref instead of vss the loop closed a
   positive path through the reference.
6. **Block bench at the wrong operating point.** With the nodes and vcm held by sources, the slow
   path integrated its own offset and the block sat 7.9 uA off balance, so out_ratio read
   another point. Fix: n and vcm held at AC only (1 F), the loop closed at DC.
7. **Probe copies coupled through a shared vbias.** A scratch loop probe read about 188 deg of
   margin: the 1 A AC drive of one copy reached the others through their common vbias node.
   Fix: one vbias copy per block in the bench.

8. **Sense resistors loaded the nodes at fc.** The 2 x 650 kOhm sense of 0.69 um strips took
   2.4 uS of real conductance from each BP node at 10 MHz through their distributed body
   capacitance: 0.31 dB of the gain at fc (bpf 4). Fix: 0.35 um strips of twice the
   resistance, four legs a side (1.3 MOhm): load_ratio 0.015 (tt), 0.019 (slow_lowrc),
   0.0125 (fast_highrc) of Gm3 (`cmfb_block`), the CM loop's margin unchanged (82 to 84 deg).

## cm_ref

1. **vcmref follows the resistor corner.** All its currents scale as 1/R and the pfet diode's
   V_sg rises 46 to 57 mV per e-fold of current, so vcmref moved +17 mV at res low and -17 mV at
   res high. A 4x wider diode left the split unchanged. Fix: a larger core (M1, M2 W=40 L=4:
   less current dependence of its V_gs difference) and Rd re-centred (26 units): -20.4 to
   +20.1 mV over five corners, -40/85 C and 1.71/1.89 V (`cm_ref`, scratch runs on the
   cmfb_block headers); the resistor corner sets what is left.
2. **Supply sensitivity 22 mV/V.** P1 and P3 see a drain that follows vdd while the diode P2 does
   not. A cascode on them cut it to 6 mV/V but did not narrow the whole spread, which the
   resistor corners set, so it was not kept; the node_cm row has the room (4 mV over 0.18 V).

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

4. **g_d did not follow the process (F14).** The ratio DAC scaled a current from an lvt
   beta multiplier whose device (L=2, twice the pair's density) stood in for the pair: at code 0
   it gave 3.33 uA at ss and 2.21 uA at ff with low R and C, half again as much at ss where the
   pair asks for about a tenth more, so g_d at a fixed code moved 9 to 12 % from ss to ff, and
   at slow_lowrc the tail stack left saturation from code 12 (fc 16.03 MHz at codes 13 and 14).
   Fix: the beta multiplier is built from the pair's own device (lvt W=0.42 L=1, two copies
   against sixteen, K=8) and its resistor is the code, so g_d = c / R(code) for the pair's
   device at the pair's density; the trim moves R, not a current ratio. g_d at code 8, 27 C,
   same passives: ss against ff +0.7 %, slow_lowrc against fast_hot +1.2 %, slow_cold against
   fast_highrc +0.2 % (`dac`, 27 C). With K=4 and one copy a side, a few mV of mismatch
   between the sides tilted g_d by up to 47 % at -40 C (`dac`, mismatch samples): hence K=8
   and two copies.
5. **The core's current rode on vdd.** M2's drain sat on the pmos mirror, so g_d moved 1.3 % over
   90 mV of supply (`dac`, tt, --at vdd). Fix: an lvt cascode on M2, its gate from two weak lvt
   diodes on R's top so that M2's V_DS follows R's drop at every code: 0.13 to 0.26 % over
   1.71 / 1.89 V at the five corners (`dac`).
6. **fc still moves with the supply (F12).** With the DAC flat over supply, fc at a held code
   still moves 1.22 to 3.04 % over 1.71 / 1.89 V (`trim`, five corners): the sense diode's
   V_sg is fixed by the current, so xm1's V_DS is vdd less V_sg and follows the supply, while
   xm2's drain sits on the node at 1.1 V; the pair's output conductance turns that into g_d.
   The DAC cascode (5), a doubled mirror (gm_cell 13) and an out-side cascode (gm_cell 14) are
   the three attempts (doc/attempts/fc_supply-1.md to -3.md); fc_supply stays pending.
7. **Drift at a held code over temperature and supply.** iref lands on a code-switched resistor
   (1.2 kOhm at code 0 to 1.5 kOhm at 15) so that its share of R's drop, the temperature term,
   stays alike over the codes. g_d at code 8, -40 / 85 C: -1.85 / -1.89 % (tt), -2.95 / -1.48 %
   (slow_cold), -0.39 / -2.60 % (fast_hot), -2.48 / -2.64 % (slow_lowrc), +0.09 / -1.98 %
   (fast_highrc) (`dac`). The curvature (g_d peaks near 27 C) is left; with the supply term of 6
   the filter's drift at a held code reaches -6.37 % (slow_cold, -40 C, 1.71 V; `trim`, five
   corners), over the +-3 % of fc_drift, which stays pending with its three attempts
   (doc/attempts/fc_drift-1.md to -3.md).

8. **The code spread under mismatch (F13).** With two core devices against sixteen, I_p spread
   10.5 % (one sigma, `dac`, tt, 30 samples), and the filter's chosen code ran from 6 to 11
   against 8 (`psrr`, tt, 30 samples): an offset between M1 and M2 adds to R's drop, and the
   core's own V_ov(1 - 1/sqrt K) is under 0.1 V. Fix: eight against 64, every resistor a quarter
   and iref four times (bias_cgm's copy and its weak diode with it): I_p spreads 4.8 % and the
   code runs from 7 to 9 (`psrr`, tt, 30 samples); 98 uA for bias and DAC at tt instead of 29.
   The first scaled version gave 1.9 times the current: the cascode diodes' feed (XP4) also
   flows through R and had stayed at its old share, and resistors four times as wide are not a
   quarter of the resistance (the kit's end resistance and width offset), so each length was
   set from the kit's resistance at the new width, and the short landing segments are two
   resistors in parallel at the old lengths.

## gm_cell (gm_pair, gm_tail, ota_miller)

1. **Op-amp input headroom.** An NMOS-input tail op-amp had its tail node at 11 mV at
   slow_cold: its inputs (PMOS-diode levels) sit near 0.5 V there. Fix: a pseudo-differential
   first stage (two PMOS with sources at vdd, NMOS mirror).
2. **Op-amp offset.** A PMOS second stage put the first stage's output 0.23 V away from the
   mirror diode: 3.8% error in I_SS. Fix: a second stage density-matched to the first.
3. **Model bins.** A single wide device does not copy a narrow one (a PMOS of W=12 gave 8.9 uA
   instead of 3 x 3.5 uA; the same for lvt and W=6 devices). Fix: every copy is a separate
   instance of the same geometry.
4. **Follower switched off under mismatch.** A variant with a separate sink at F and V_Q pinned
   to V_P moved the follower's current by dV/R1 for each mV of offset; it switched off in about
   a quarter of 12 mismatch samples, and could not absorb a 20 mV CM step with R1 inert. Fix:
   the loop sets the follower's current, and the follower's shunt device is the tail's sink.
5. **Sense filter too small.** 93 kOhm into the op-amp's input raised the unit's lag at 10 MHz
   from 1.7 to 2.9 deg. Fix: about 0.5 MOhm (W=0.35 L=540).
6. **A sweep of R (F4).** cell_thd, tt: R about 1.0 / 1.2 (chosen) / 1.7 kOhm gives
   improvement_db 11.7 / 11.2 / 10.1 and m_ratio 0.89 / 0.87 / 0.83.
7. **Supply ripple through the follower's source (PSRR).** The op-amp drove the gate of the
   follower's PMOS source, a level held to vss at 10 MHz by the op-amp's output capacitor, so
   vdd ripple moved the follower's current, Q and the tail current of every cell; mismatch
   turned that into a differential output: psrr_db 16.5 dB worst of 30 (`psrr`, tt, 30
   samples). Splitting the supplies of one sample (a scratch copy of bpf with the units, the
   CMFBs and bias+DAC on separate sources) put 97% of it in the units. Fix: the source is three
   copies of the vtail device with their gates on vtail (vtail bypassed to vdd in trim_dac),
   and the op-amp steals part of it with an NMOS whose gate, like the op-amp's output
   capacitor, is referenced to vss: 31.5 dB worst of 30, 7 samples under 35 dB (`psrr`, tt).
   Third attempt: a look on the worst sample (17) and on one unit without mismatch (scratch
   copies, 10 MHz): the unit's outputs carried 1.27 uA/V of common-mode supply current and
   its tail 1.4 uA/V, which the cells' current mismatch (the sense diode against vtail) turns
   differential; giving the mirror devices of all units a clean supply (a scratch copy with
   each device class on its own source) halved the filter's supply gain, so the mirror is the
   largest part. Fix: a PMOS cascode on each mirror output (gate vcasc from gm_casc, a
   W=0.42 diode at 1 uA bypassed to vdd by 0.2 pF) and the sense resistor's body on vdd:
   on sample 17, 0.0253 to 0.0059 V/V of supply gain (31.5 to 44.1 dB). Over the 30 samples:
   worst 31.2 dB (sample 1), 2 under 35 dB, best 51.2 dB (`psrr`, tt), against 31.5 dB worst,
   7 under 35 dB before. The row stays pending with these three attempts.
   With the first cascode bias (W=0.42 L=4 diode, cascode W=4) the mirror output had 0.18 to
   0.3 V of V_SD; at codes 14 and 15 the cascode's V_sg grew with the current and three
   samples' fc fell with the code (`psrr`, tt: fc(13) 11.95, fc(14) 10.99 MHz). Fix: the diode
   L=8 (more V_sg) and the cascode W=8 (less), after which fc rises at every code in all 30.
   The headroom bench listed the first cut's 42 devices only and so missed the cascode, its
   bias, the third source device and the steal: regenerated over the unit's 50 devices in
   saturation (`headroom`), it finds gm_casc's sink in triode at slow_cold (-24 mV of margin,
   vcasc 0.084 V; +37 mV at tt): the diode's 1.66 V of V_sg leaves it too little room at
   1.71 V and -40 C. The mirror output (0.234 V) and the cascode (0.198 V) stay saturated, so
   the cell works; re-centring the cascode level was left open with F8 (see gm_cell 10).
8. **Latched operating point of the steal.** With the steal NMOS alone, the operating point
   found Y at 0.1 V, the follower conducting backwards into the steal and the op-amp at the
   rail, with I_SS 10.6 uA instead of 7 uA (cell_thd, tt). Fix: five vbias units in series with
   the steal cap it near 5 uA, below the source's 10.5 uA, so Y cannot be pulled down.
9. **Tail loop too slow after the change.** Through the steal NMOS the loop lost about four
   fifths of its gain: unity gain 12 kHz (tail_loop, tt), under the plan's 20 kHz. Fix: Cc
   1.5 pF to 0.5 pF: 36 kHz at tt, 38 kHz at slow_cold, phase margin 84 deg.

10. **gm_casc's sink in triode at slow_cold (F8).** The cascode level came from a W=0.42 L=8
   diode (V_sg 1.66 V at tt): at 1.71 V and -40 C vcasc sat at 0.084 V and its nfet sink had
   -24 mV of margin (`headroom`, slow_cold). Fix: the diode at L=2 (V_sg 1.27 V at tt) and
   short cascodes (W=2 L=0.15, their node near 2 GHz) that need less V_sg; every one of the
   unit's devices in saturation is then saturated at the highest code used, least margin
   0.063 V at slow_cold and 0.092 V at slow_lowrc (`headroom`, five corners; project row
   `headroom`).
11. **Each cell matched to a device outside it (F13).** The tail loop compared its sense diode
   with trim_dac's one vtail diode, far away and as small; over 30 samples at tt the chosen code
   ran from 7 to 12 and the gain at fc from -0.51 to +0.85 dB (`psrr`, tt, 30 samples). Fix:
   gm_ref, one reference per unit (two copies of the cascoded sense diode, fed by copies of
   the trim diode on vtn), laid out common-centroid with the four sense diodes; the mirror
   devices grew from W=4 L=0.5 (2 um2) to W=6.8 L=0.85 (5.8 um2) for the same V_sg. g_d of one
   unit spreads 2.06 % (one sigma, `unit_gd`, tt, 30 samples); the filter's figures are the
   rows code_mismatch and gain_mismatch.
12. **Lag of the unit at fast process (F11).** The mirror pole and the output cascode lagged the
   unit 2.1 deg at 10 MHz; R_z's fixed lead in bpf cancelled it at one R C only: +1.51 dB and
   Q 4.87 at ff, -40 C. A MIM lead inside gm_pair was tried first and is not kept. Fix: a pfet
   in accumulation on node x, whose gate-oxide capacitance follows the mirror's own gate
   capacitance over the process corners, puts a zero on the mirror pole; the short output
   cascode (W=2 L=0.15) moves its node near 2 GHz. W=3.5 L=4 leaves 0.23 to 0.40 deg at
   10 MHz over the five corners (`cell_thd`, phase_deg), and R_z is gone (bpf 4).
13. **A wider mirror for supply (F12), not kept.** Doubling the mirror (W=13.6 L=0.85) cut fc's
   supply sensitivity to -0.87 / +0.35 % over 1.71 / 1.89 V, but the unit's improvement_db fell
   to 5.7 dB at tt, under the cell row's 6 dB (`cell_thd`, tt, scratch copy).
14. **A cascode on the pair's out side (F12), not kept.** An nfet cascode on xm2's drain with its
   gate on vcm, so that xm1 and xm2 see alike V_DS whatever vdd, made fc fall with the code at
   codes 11 to 12 at tt (`trim`, tt, scratch copy). The cause was not pursued.

15. **xm1 on the edge of saturation at 1.71 V (F17).** xm1's drain is the mirror's gate, vdd
   less the mirror's V_sg (1.23 V at 4.7 uA, slow and cold, for W=6.8 L=0.85), its source the
   node CM less its V_gs, so its margin is about vdd - V_sg - V_cm + V_th whatever the pair's
   overdrive. With the node at 1.15 V and the pair device's threshold 25 mV low it read -36 mV
   at slow_cold and -18 mV at slow_lowrc (`headroom`, the former unit), and fc at a held code
   fell 1.3 to 3.0 % over 90 mV of supply (`trim`, five corners). The former headroom bench
   held the nodes at 1.05 V, the edge that favours xm1, and read 63 mV.
   Fix: the mirror and gm_ref's copies short and wide, W=20 L=0.4 (V_sg 1.10 V there; L=0.85 to
   0.35 at one current: 1.23, 1.17 at L=0.5, 1.13 at L=0.35, a scratch sweep of the kit's
   pfet at ss, -40 C): xm1's least margin 0.085 V at slow_cold and 0.095 V at slow_lowrc over
   both CM edges and both threshold signs (`headroom`), fc_supply 0.44 to 0.93 % (`trim`,
   five corners, drawn unit).
16. **Why the wider mirror cost the improvement (gm_cell 13).** With the accumulation zero
   fixed, a larger mirror gate lowered the mirror pole and the improvement with it (`cell_thd`,
   tt, schematic, scratch copies, xcx W=3.5): W/L 13.6/0.35 lag -0.43 deg, 14.0 dB; 13.6/0.5
   0.02 deg, 13.0 dB; 20/0.4 0.36 deg, 11.6 dB; 20/0.5 0.76 deg, 10.7 dB; 27.2/0.5 1.59 deg,
   9.5 dB; 40/0.4 2.33 deg, 9.1 dB. Moving the zero alone at W/L 20/0.4 (xcx W 3.5, 3.8, 4.0:
   lag 0.37, 0.16, 0.02 deg) moved it only from 11.5 to 10.6 dB: the loss follows the mirror
   pole, which delays the mirrored half of each cell's current against the direct half, more
   than the net lag. The doubled mirror at L=0.85 had twice today's gate area at a lower
   gm / C. Short devices give the low V_sg at a small gate.
17. **The tail op-amp starved by the short mirror.** Its pseudo-differential inputs (W=6 L=12)
   sit at the mirror's V_sg, which fell 0.13 V: they carried 9.4 nA instead of 131 nA, and the
   tail loop's unity gain fell from 54 to 66 kHz to 4.0 to 5.7 kHz (`tail_loop`, schematic).
   Fix: W=24 L=3, the same 72 um2: 126 nA, unity gain 34 to 77 kHz, 68.5 to 77.4 deg
   (`tail_loop`, three corners, schematic).
18. **The tail sink short of 50 mV with the pair's threshold high.** A pair device 25 mV high
   at the node's 1.05 V edge lowers P and Q and the tail takes 10 % more: xms (W=8) kept 47 mV
   at slow_cold (`headroom`). Fix: W=16: 68 mV. The follower's loop stays inside the foot
   impedance row (2.75 to 3.67 kOhm, `tail_loop`, three corners, schematic).
19. **The output cascode in triode at 85 C, 1.71 V.** With the node at 1.15 V and the stand-in
   current at slow_lowrc, 85 C, 1.71 V, xm4c kept 12 mV (`headroom --at temp=85 --at
   vdd=1.71`): the gain at fc read -1.64 dB there and fc moved 1.27 % over the supply (`trim`,
   five corners, drawn unit). Fix: gm_casc's diode at L=1.5 (from 2), which lifts vcasc: 68 mV,
   -1.32 dB and 0.76 % there, fc_supply 0.93 % at worst. It raised the drawn unit's lag at
   fast_hot from 0.584 to 0.639 deg, so the accumulation zero grew from W=3.5 to 3.57: 0.577
   deg (`signoff sim signoff/gm_cell.toml cell_thd`, three corners).

20. **Supply ripple through the follower's source (PSRR), again.** With the follower sources
   as copies of the short mirror (W=20 L=0.4, weak inversion, gate on vref) the drawn filter's
   PSRR read 34.8 dB at its worst sample, 19 of 30 under 45 dB (`psrr`, tt, 30 samples), under
   the specification's 35 dB. On one unit with vdd carrying 1 V at 10 MHz (a scratch deck,
   tt, 20 fixed seeds) the differential output current was 0.123 uA rms drawn and 0.078
   schematic, against 0.028 for the former unit: vref follows vdd within 1.7 % at 10 MHz
   drawn (0.7 % schematic), the six follower sources turn that into current at the gm / I_D
   of weak inversion, and Q and P carry it into the tail (P's ripple 0.114 against 0.062 V/V).
   A 2 pF MIM from vref to vdd gave 0.094; a larger vcascode bypass nothing. Fix: the follower
   sources back in moderate inversion (W=6.8 L=0.85) on their own diode in gm_ref (xr3, fed
   by a copy of the trim diode, 3.5 uA more a unit): 0.028 uA rms, and the schematic filter's
   PSRR 44.7 dB worst of 30 (`psrr`, tt, 30 samples, schematic).

## gm_cell layout

1. **Every resistor extracted as res_generic_po.** LVS found four res_generic_po in the
   layout against four res_high_po in the schematic. The GDS lacked the precision-resistor
   implant (86/20): Magic writes it only in the first GDS output of a session; the script had
   run DRC and a first write before. Fix: the script writes the GDS once, last (`make layout`).
2. **Contacts of abutted rings too close.** With a row of abutted devices each putting
   contacts on its own ring side, the two rings' contacts at a shared corner broke the
   contact spacing (42 errors in Magic's full rules). Fix: contacts on every other device's
   ring; the rings coincide and carry the metal bar.
3. **Devices of unlike height abutted.** Their rings overlap partly, which Magic refuses
   between subcells. Fix: 0.57 um between the tail row's devices of unlike height.
4. **A short cascode's gate contact under minimum metal-1 area.** The generator's 0.29 x 0.23 um
   strip of a W=2 L=0.15 device is below 0.083 um2. Fix: the lower strip joins the vcascode
   bar, the upper one gets a metal-1 patch.
5. **The sense resistor's own ring too close to its body.** The generator's n-type ring (body on
   vdd) stood under 0.525 um from the snake's ends. Fix: no ring of its own; the resistor sits in
   the mirror rows' n-well, which an n-tap and the mirror rings tie to vdd.
6. **Bench probes on the extracted cell.** `cell_thd` printed the foot node `xta.f`, which the
   extraction names by position (an unlabelled net); `headroom` reads each device's V_DS and
   V_dsat, and the extraction renumbers devices. Fix: `cell_thd` no longer prints the foot;
   `headroom` builds the unit from its children for the device probes and runs the drawn cell
   beside it, which reads the same sense and tail nodes (drawn_sense_diff_mv, about 0).
7. **The drawn unit lags more.** Extracted, the unit lags 0.41 to 0.56 deg at 10 MHz over the
   five corners against 0.23 to 0.40 on the schematic (`cell_thd`, five corners, with and
   without `--schematic`). The sense net carries 8.0 fF of wiring (the extracted netlist);
   10 fF more on each sense net adds 0.36 deg (a scratch copy of the `cell_thd` tt deck), so
   the sense wiring costs about 0.29 deg. The trimmed gain rose by 0.13 to 0.26 dB and Q by
   0.06 to 0.11 at the five corners (`trim`, five corners, with and without `--schematic`),
   toward 0 dB and 4: the lag now offsets part of the nodes' loss. Kept.
8. **Untrimmed fc 1.4 to 1.8 % lower.** The drawn unit adds 2.5 fF on each output and 5 to 6 fF
   on each input to the integrating nodes; fc falls by that much at every code and corner, and
   tt's search chose code 9 (10.32 MHz) where the schematic chose 8 (`trim`, five corners).
9. **Sense track moved, not kept.** A vref track between the sense and out tracks, and the
   mirror gates' vias moved 0.275 um off centre, left the sense net at 8.19 fF (8.03 before) and
   failed DRC (the errors were not looked into): reverted.

10. **Cascode rings could not abut at L=0.4.** The mirror pitch is 1.83 um and a cascode's
   ring 1.58 um wide, 0.25 um between rings. Fix: the cascodes have no rings and sit in the
   mirrors' well, each 1 um out from its mirror.
11. **Lag 0.78 deg at fast_hot on the first redrawing.** Metal 1 ran the full 20 um of each
   mirror strip and the out track ran beside sense (sense 8.7 fF, oc 6.4 fF, x 14.1 fF).
   Removing capacitors group by group from the extracted netlist at fast_hot gave the cost
   a fF: sense to oc 0.16 deg, sense to out 0.08, sense to vdd or vss 0.04, oc to ground
   0.04, x to ground -0.03 (a lead). Fix: the strips in local interconnect with metal 1 at
   their ends only, no upper gate contact on the mirror row, one metal-1 bar under both
   mirror gates and a single sense line down through the diode cascode's drain, tracks in the
   order sense, vref, y, out, the sense track on metal 4, the mirror row 0.6 um nearer the
   cascodes: sense 5.75 fF, lag 0.584 deg (`signoff run signoff/gm_cell.toml`).
12. **Sense shorted to y.** The narrower pitch put a follower source's drain line 0.015 um from
   the pair's sense drain line (LVS). Fix: the pair row 0.5 um further out.
13. **Gate and drain vias 0.085 um apart at L=0.4.** Fix: drain vias 0.1 um further into the
   strip, follower drain lines 0.05 um over.
14. **Minimum area at L=0.4.** The unused upper gate contacts (0.36 x 0.23 um of metal 1; 12
   KLayout, 36 Magic errors) and the metal-3 landings of the via stacks to the metal-4 sense
   track (6 / 30). Fix: no upper gate contact; 0.5 x 0.5 um metal-3 pads.
15. **The precision resistor's implant under 0.525 um from the followers' N+ ring** once the
   resistor moved in (rpm.3, rpm.6, nsd.5a). Fix: the resistor's centre at 24.23 um.

16. **The follower sources on their own diode.** xmb1 to xmb3 at W=6.8 L=0.85 again, with a
   new net vsrc from gm_ref's xr3 (on the axis above the reference pair) to their gates; vref
   fell from 94.5 to 80.2 fF of wiring, vsrc took 22.9 fF (64 um of metal 4 on the axis down to
   xn3 under gm_casc). xr3's source via beside its gate contact broke metal-1 spacing (2 and 2
   errors): the via moved to the strip's top. 69 devices, 107.26 x 107.42 um, sense 5.75 fF,
   lag 0.369 (tt), 0.213 (slow_cold), 0.577 deg (fast_hot) (`signoff run signoff/gm_cell.toml`).

## bpf

1. **Centre frequency 13% low at mid-code.** With 2.9 pF MIMs per node, tt landed at code 11
   (`trim`, tt): the CMFB's 0.39 pF sense MIM (to vcm, an AC ground for the differential
   signal), the units' drains and gates and the replica add about 0.45 pF a node. Fix: 35 x 35 um
   MIMs (2.45 pF): code 7 gives 9.85 MHz and code 8 10.25 MHz at tt.
2. **R_z made the gain worse (F2).** With R_z (about 150 Ohm) in series with each integrating
   MIM the trimmed gain at tt was -1.51 dB and Q 3.42; without it -0.32 dB and Q 3.91
   (`trim`, tt, two copies of the project). Cause: the nodes' conductance (CMFB sense, CMFB and
   unit outputs, about 0.27 Gm3 over both nodes against the plan's 0.08) lowers Q by more than
   the units' 1.5 deg lag raises it; R_z's lead only adds to the loss. Fix for this cut: no R_z.
   The lag is over the plan's 0.3 deg budget and the node conductance over its 8%.
   Later the mirror cascode (gm_cell 7) halved the units' output conductance and added lag:
   the gain at fc rose to +0.67 (tt) and +1.40 dB (fast_hot). R_z came back at 74 Ohm
   (res_high_po W=10 L=1, a lead of about 0.4 deg): +0.25 (tt), -0.20 (slow_cold),
   +0.80 dB (fast_hot) (`trim`, three corners).
3. **fc out of the row at fast_hot, -40 C, 1.71 V.** With the search aimed at 10 MHz, fast_hot
   chose code 1 (9.88 MHz at 27 C, 1.8 V), which fell to 9.27 MHz at -40 C, 1.71 V (`trim`,
   fast_hot). Cause: fc falls with the supply (tt, -40 C: the DAC's current -4.7% and the
   unit's g_d -3.1% from 1.89 to 1.71 V, `dac` and `cell_thd` with --at), so the drift at a held
   code is not centred on the search's point. Fix (F6): the search aims at the middle of that
   drift, 10.2 MHz (filter_bench.py): fc 9.71 to 10.44 MHz over all corners, temperatures and
   supplies. After the mirror cascode the drift grew (-4.6..0.0% tt, -4.7..-0.2% slow_cold,
   -6.3..+1.2% fast_hot) and the aim moved to 10.25 MHz: fc 9.46 to 10.41 MHz. The supply
   sensitivity itself (fast_hot: 7.5% of drift at a held code, against 12% of window) was left
   open (F12; see trim_dac 6).

4. **Loss at fc once the lag was fixed (F2, F11).** With the units' lag near 0.3 deg, the nodes'
   real conductance showed: at tt the BP node's damping read 48.8 uS of Gm3, 7.6 uS from the LP
   path's phase, 2.44 uS of CMFB sense and 1.95 uS equivalent of R_z's lead, and the trimmed
   gain was -2.03 dB (scratch copies of bpf at tt, the admittance of each part at 10 MHz).
   Fix: R_z removed (-1.46 dB), the CMFB sense narrowed (cmfb 8; -1.15 dB), and the
   accumulation zero sized to leave 0.3 deg of lag (gm_cell 12; -0.69 / -0.77 dB at 1.71 /
   1.89 V). The gain row then holds at the five corners over -40/85 C and 1.71/1.89 V
   (`trim`, five corners).

5. **Gain and Q below centre, and lower when hot (F18).** With the drawn unit the trimmed gain
   reads -1.29 to -0.05 dB and Q 3.46 to 3.92 over the five corners, -40/85 C and 1.71/1.89 V,
   0.3 to 0.8 dB lower at 85 C than at -40 C at every corner (`trim`, five corners). Keeping
   the output cascode saturated when hot (gm_cell 19) lifted the worst point by 0.32 dB; 0.2 deg
   more lag lifts every point about 0.2 dB but breaks the drawn unit's 0.6 deg (gain_centred-2).
   Not mended: gain_centred and q_centred stand in `signoff/pending`.

6. **Where the gain at fc goes, and why it falls when hot (F18).** A scratch bench of the whole
   trimmed filter with ammeters on every pin of both node pairs (schematic, before the follower
   sources got their own diode) gave, in % of Gm3 at tt 27 C / tt 85 C / slow_lowrc 85 C
   1.71 V: the units' outputs on BP 5.2 / 5.9 / 8.0 and on LP 3.7 / 4.0 / 5.4, the CMFBs
   (sense and output devices, both nodes) 6.0 / 5.9 / 7.8, the units' lag a credit of -5.1 /
   -3.4 / -1.2: net 9.8 / 12.4 / 20.2 %, -0.81 / -1.02 / -1.61 dB. The trim holds g_d, so I_p
   rises with temperature; the weak-inversion mirror's pole rises faster than the accumulation
   zero's cascode gm, so the lag falls from 0.57 to 0.24 deg (tt, -40 to 85 C), and xm2's drain
   conductance (70 % of a unit's output conductance) and the output cascode's narrowing V_SD
   raise the loss. A cascoded pair output and an inversion-capacitor zero centre gain and Q on
   the schematic (doc/attempts/gain_centred-4.md); not drawn yet.

## Filter benches

1. **No CM loop through the CMFB's ports.** A Middlebrook probe on the wires from the node pair
   to the CMFB's p and n measured a loop gain near zero: the sense and the CM output share
   those pins, so the whole loop closes inside the block. Fix: the `cmfb` bench probes a
   bench-local copy of cmfb whose pair gates on `vcm` are moved to a probe node (validated on
   a toy loop of known gain: 50 at DC, 159 MHz unity gain, 91 deg, as computed by hand).
2. **load_ratio read 0.073 against 0.033 in the block bench.** The magnitude of the node's
   admittance at 1 MHz counted the sense MIM's susceptance. Fix: the real part.
3. **tail_loop read 267.6 deg of margin on a broken loop.** With the op-amp's Miller cap
   misconnected, the phase at unity gain wrapped past 180 deg and the bench printed it as met.
   Fix: the margin is wrapped into (-180, 180] deg; the same fault, planted on a copy
   (`tests/faults/miller_cap_on_diode.patch`), now reads -92.4 deg against 68.7 deg clean
   (`tail_loop`, tt).
4. **A railed operating point at ff, -40 C, 1.71 V.** With the larger trim core, ngspice's
   operating point there failed gmin and source stepping and its 10 us transient op left every
   tail loop railed (op-amp output at 3 mV): fc read 11.64 MHz against 10.40 at 1.8 V (`trim`,
   fast_hot). A power-up from 0 V in 10 us and a ramp from 1.8 to 1.71 V (scratch transients,
   400 us) both settle with the loops regulating; neither reaches the railed point. Fix: the
   filter benches run the transient op for 500 us (`optran`), long enough for the 50 kHz
   loops: 9.97 MHz there (`trim`, fast_hot).
5. **THD read 5 dB high from a record that had not settled.** The THD bench recorded 20
   periods after 15 (3.39 us of transient): 100 mV at tt read -69.5 dBc with HD2 at -75 dBc.
   One 24 us run read the same 20-period window sliding to its end: HD3 -71.5 dBc ending at
   3.39 us, -77.2 at 3.65, -74.6 at 7 and -74.48 from 10 us on, with HD2 falling to -104 dBc
   by 7 us (scratch copy of the `thd` deck, tt). The start transient of the slow loops is in
   the record until then. Fix: `filter_thd.sp` runs 9.2 us and analyses its last 20 periods;
   100 mV at tt reads -74.5 dBc. The unit alone settles at once: `cell_thd` with 10 us
   records gave improvement_db 10.47 and im3_improvement_db 10.51 against 10.40 and 10.44
   at 2.2 and 2.5 us (tt), so it keeps its short records.
6. **The all-codes deck cost two minutes.** A loop of `alterparam code` and `reset` re-reads
   the kit's models at every code (125 s for 16 codes by hand at tt, against 38 s). Fix:
   `filter_codes.sp` alters the four code sources at the search's 1.8 V levels.

## Model

1. **A cubic fitted to every line missed THD by 20.7 dB.** Least squares over the
   fundamental and the harmonics together gave a3 ten times too small (tt, schematic): the
   settled unit's fundamental does not compress as a cubic would, it grows, because the tail
   loops settle to a gain that rises with the input's mean square. Fix: a3 and a5 come from
   the third and fifth lines alone; the fundamental gives g1 and b2, the model's gain against
   the mean square through a 1.5 us low-pass.
2. **Equal weights in dB left 7.6 dB.** The unit's fifth line grows faster than any polynomial
   that also fits its third. Fix: each line weighted by its share of that amplitude's
   distortion.
3. **5.2 dB against a reference that had not settled.** The transistor filter's record still
   held the start transient (Filter benches, 5). Fix: the settled 9.2 us record; the fit
   settles 5 us and the model decks 10 us.
4. **a3 with the wrong sign.** Its sign was read from the fundamental's compression. Fix: the
   sign of each line is read from the line itself (the record with a small known v^3 added
   and subtracted): 0.14 dB at tt.
5. **250 mV 1 to 4.4 dB optimistic without b2.** With the mean-square term the model reads
   0.26 to 0.87 dB pessimistic against settled transistor runs at the five corners (scratch
   runs of the model bench).
6. **The model's Q high by 0.06 to 0.09.** With the CMFB's sense resistors and MIMs alone on
   each node, the model's gain at fc read 0.11 to 0.25 dB above the transistors' at the five
   corners. The CMFB's output devices load the node too: its load a side, measured through
   ammeters on its pins in the trimmed transistor filter at fc, is 1.44 uS and 422 fF at tt
   against 0.77 uS for the sense resistors alone. Fix: the model filter takes that measured
   load: gain -0.565 dB against the transistors' -0.557 at tt (`model`, tt).
7. **The filter's two-tone IM3 is optimistic.** The model filter read -48.2 dBc at tt against
   -44.4 dBc from one transistor two-tone run (scratch deck, tones at fc +- 0.2 MHz); the
   unit's IM3 agrees within 2.9 dB (row model_im3). The tail's square-law current at the
   beat frequency, 0.4 MHz, is not in the model. Not fixed.
8. **Odd lines only.** A slip that makes even lines (cell b's tail sensing cell a: HD2 -59.8
   dBc in the unit at 100 mV) is not carried by the fit. Not fixed: the drawn unit's HD2 at
   100 mV is below -97 dBc in the filter at the five corners.
9. **No slip inside gm_cell fails a model row, and none could be planted there.** Eight
   slips in the unit's schematic (R wired to q, the op-amp's inputs swapped, a follower or
   its source copy left out, the pair doubled, among them) moved the model's THD at 250 mV
   to -45 dBc at worst, and the filter benches run the drawn unit's extraction, which a
   patch of the schematic does not reach. Slips of cm_ref and bias_cgm that move the node
   CM to 0.81 or 1.27 V, or bias_cgm's resistor drawn 47 um for 74, left the model's gain
   within 0.15 dB of the clean run (then with the CMFB's passives alone; scratch copies,
   `model`, tt). The planted
   fault is in cmfb: its eight sense strips a tenth as long, 7.47 uS a side, model gain
   -2.40 dB at tt (`tests/faults/cmfb_sense_short.patch`, scratch copy, `model`, tt).

10. **The model's two-tone IM3 4.2 dB off at slow_lowrc.** With the short mirror the unit's
   in-band IM3 gains 14.1 dB from its tail at slow_lowrc against 7.2 dB for its HD3 (`cell_thd`,
   drawn unit): the tail's square-law current at the 1 MHz beat of the two tones does more
   there. The model's gain term follows the mean square through a 1.5 us low-pass and misses
   the beat, so its unit reads -53.5 dBc against the cell's -57.9 dBc (`model`, slow_lowrc;
   0.58 to 2.44 dB at the other corners). Not mended: model_im3 stands in `signoff/pending`.

## Trim procedure

1. **The guard band leaves 3.6 % of window for 4.4 to 5.1 % steps.** With the held code's
   worst drift (-6.50 %, +1.08 %) and a 10 mV tester error the verify window is 10.09 to
   10.45 MHz. At the five corners the code nearest 10.25 MHz lay inside it, with 0.71 to
   1.52 % of margin (`trim`, five corners), but a die whose nearest code lands outside has
   only the other code of its bracket, and one that misses both is rejected: the fc_drift
   and trim_step rows stand in `signoff/pending`.
2. **A whole sign-off took 27 minutes.** With a fresh ngspice session for every measurement of
   the search, 16 codes at every point of the trim bench and the model bench's steps in line,
   `signoff run signoff/olatune.toml` took 1612 s (spec 1329 s, faults 281 s). Fix: the search
   runs in one ngspice session held open in pipe mode (`Live` in `benches/filter_bench.py`;
   13 s against 28 s a search at tt), the psrr bench measures each die in that session, the
   sixteen-code sweep runs only at each corner's own point, the trim bench's three supply
   sweeps share one session, the CM loop sweeps take 20 points a decade (phase margin 81.52
   against 81.54 deg at tt), and the model bench records the transistor filter's THD beside
   its fit: 193 s against 344 s for `model` at tt.
3. **The window wider than the step (F16, F23).** With the short mirror the held code's
   worst drift is -4.68 / +0.56 % and fc moves 0.93 % over 90 mV at worst (`signoff sim
   signoff/olatune.toml trim`, five corners, drawn unit): with a tester 10 mV off the window
   is 9.87 to 10.53 MHz, 6.66 % against steps of 4.46 to 5.16 %. The search aims at the
   window's geometric middle (10.20 MHz) instead of a fixed 10.25 MHz, so that it follows the
   window when the drift is re-measured.
