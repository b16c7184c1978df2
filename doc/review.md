# Review table

Each finding of the design review (`design-review.md` in the project's shared material, F1 to F9)
and of the second review of the plan (issue 4), the bench or run that shows it, and its figure.
Every figure names its run: `signoff sim signoff/olatune.toml BENCH --corner C` from the
project's root, or the whole `signoff run signoff/olatune.toml` (`make signoff`), on the
schematic of this first cut (gm_cell not drawn yet). "Open" means the
finding's test does not pass yet; those items stand in `signoff/pending` or below with a reason.

| finding | what shows it | figure | state |
|---|---|---|---|
| F1 R1 on the CMFB sense midpoint | `cm_reject`, tt: dI_SS for a 20 mV input-CM step, with R1's path working / inert (vcm held) | 0.011 / 0.763 uA at 1 us; 0.0045 / 0.0048 uA settled (the quiescent loop takes the rest) | closed at tt: `vcm` is gate-only in every block (gm_tail: follower gates; cmfb: pair gate) |
| F1, CM of each node pair | `cmfb`, three corners (whole filter, every tail attached) | BP / LP node CM: tt 1.070 / 1.080 V, slow_cold 0.999 / 1.016 V, fast_hot 1.140 / 1.144 V; vcm against the true CM 0.0 mV (no mismatch run) | open: slow_cold is 100 mV under 1.1 V (vcmref is 0.611 vdd = 1.045 V there, and the CMFB's 24 dB of DC gain leaves 30 to 45 mV); mismatch samples, 1.71/1.89 V and a supply ramp are not run yet |
| F2 excess phase of the mirror pole | `cell_thd` tt: phase_deg; `trim` three corners: gain_db, q | unit lag 2.13 deg at 10 MHz (mirror pole and output cascode); gain at fc +0.25 (tt), -0.20 (slow_cold), +0.80 dB (fast_hot); q 4.18, 4.00, 4.48 | gain closed at the three corners; the 0.3 deg budget is not met: R_z (74 Ohm) leads about 0.4 deg and the rest of the lag offsets the nodes' loss (design-notes, bpf 2) |
| F3 tail DC point and power | `power`, tt | p_mw 0.823 (1.6 limit, 1.2 budget); 40.9 uA a unit, 13.5 uA a CMFB, 18.8 uA bias and DAC, 457.5 uA in all | closed |
| F4 cancellation for the cell row | `cell_thd` tt; `tail_loop` three corners | improvement_db 10.88, m_ratio 0.890 (tt); \|R + Z_F\| 2.61 / 2.80 / 2.69 kOhm at most from 1 to 20 MHz (tt / slow_cold / fast_hot; limit 4.2); R sweep in design-notes (gm_cell 6) | closed at tt |
| F5 CM loop pole | `cmfb`, three corners: Middlebrook injection at the CMFB pair's gate in the whole filter | cm_pm_deg 82.8 (tt), 83.8 (slow_cold), 81.6 (fast_hot); BP CM unity gain 2.9 to 4.5 MHz | closed at the three corners; the 30 mismatch samples and the CM step response of the whole filter are not run yet |
| F6 centre-frequency budget | `trim`, three corners, with -40/85 C and 1.71/1.89 V at the held code | fc at every code at 27 C rises at every step at the three corners; range_margin_pct 27.5 (tt), 8.4 (slow_cold), 7.3 (fast_hot); fc_trimmed 9.46 to 10.41 MHz over all 12 runs (search aimed at 10.25 MHz, the middle of the drift); step_pct 4.02 to 4.44 | fc and range closed; trim_step open (pending, the plan's arithmetic); the temperature correction holds g_d to -1.9 / -1.7% at -40 / 85 C (`dac`, tt) against the +-1.5% asked; fast_hot has 0.6% of margin at -40 C, 1.71 V (supply sensitivity) |
| F7 next stage and CI | every filter bench (`benches/filter_bench.py`): the replica is biased from bpf's vcmo, vtail, vbias; `make signoff` prints the run's time | see the CI log | closed |
| F8 tail stack headroom at slow | `headroom`, tt and slow_cold (CM 1.05 V, 6.0 uA per side, the least V_DS - V_dsat over the unit's 50 devices in saturation); `trim` slow_cold | slow_cold: V_F 0.119 V; least margin -24 mV, gm_casc's sink (xcs) in triode because vcasc sits at 0.084 V (tt: +37 mV, vcasc 0.167 V); the follower's shunt 8.4 mV; mirror output 0.234 V and its cascode 0.198 V; iss_ratio 1.033; fc rises at every code at slow_cold | open: iss_ratio misses 2%, and gm_casc's sink leaves saturation at slow_cold (the cascode stack itself stays saturated) |
| F9 250 mV at slow_cold | planned: one transistor THD run at 250 mV at slow_cold beside the model's figure | `cell_thd` slow_cold at 100 mV: improvement 6.46 dB, m_ratio 0.750, IM3 improvement 6.37 dB (against 10.88 / 0.890 / 11.07 at tt): at -40 C, 1.71 V the diode side of the pair nears triode at the signal's peak | open: the model is not built (pending `model`) |
| Issue 4, case 1: C_F alone does not linearise in-band IM3 | `tail_loop` (\|R + Z_F\| from 100 kHz to 20 MHz), `cell_thd` tt (two tones, 9.5 and 10.5 MHz) | foot held by a flipped voltage follower, no C_F: \|R + Z_F\| at most 2.80 kOhm from 1 to 20 MHz at the three corners; IM3 improvement 11.07 dB against HD3's 10.88 dB (tt) | fixed in the cell; kept as two rows of `signoff/olatune.toml` (foot_impedance, im3_linearised); the model's IM3 check waits for the model (pending `model`) |

## Second review of the plan (issue 4)

Case 1 held for the plan: a MIM C_F alone at the foot is a high impedance at the 1 MHz
difference term of two in-band tones, so the tail current does not follow it and in-band IM3
is hardly linearised while HD3 is. The cell holds its foot with a flipped voltage follower
(gm_tail), which keeps |R + Z_F| under 4.2 kOhm from above the quiescent loop (tens of kHz) to
20 MHz; the two-tone figure of `cell_thd` shows IM3 improved as much as HD3. The project's
review table is this file (doc/review.md), as the developers' brief names it.
