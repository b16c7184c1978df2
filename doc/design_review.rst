Design review findings
======================

Each finding of the design review (F1 to F9; F10 to F15 of its second round on the
schematic; F16 to F19 of its third round on the built filter; F20 to F24 of its fourth round,
on the plan beyond the specification), the two-tone case IM3, and the findings of the unit's
layout (L1 to L7), with the run that covers it and its figure. Unless another command is named, a figure comes from
``signoff sim signoff/olatune.toml BENCH --corner C`` at the corners named, with the drawn
unit's capacitance-only extraction in every instance (the run that the whole sign-off,
``make signoff``, repeats); "schematic" marks a figure of the schematic cut. "Open" means the
test does not pass yet, or was not run; each open row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 10 22 7 22 17 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
     - Figure and state
   * - F1 R1 on the CMFB sense midpoint
     - twelve R1 on a 500 kOhm midpoint collapse the CM sense and draw mW
     - serious
     - ``vcm`` is gate-only in every block; R1 in the follower branch of gm_tail
     - ``cm_reject`` (tt); ``cmfb`` five corners, -40/85 C, 1.71/1.89 V (row node_cm)
     - dI_SS for a 20 mV CM step, R1 working / inert: 0.011 / 0.80 uA at 1 us, 0.0069 /
       0.0070 uA settled (``cm_reject``, tt, the unit before its headroom change); node CM within
       0.15 to 22.3 mV of 1.1 V; vcm
       against the true CM 0.0 mV. Open: the supply ramp from 0 V of the whole filter not run
   * - F2 mirror pole raises Q
     - about 4 deg of lag a unit at 10 MHz: +7 dB at fc, or oscillation
     - serious
     - a gate-oxide capacitor in accumulation on the mirror node puts a zero on the mirror
       pole (gm_pair xcx); short output cascodes; R_z removed
     - ``cell_thd`` five corners (phase_deg); ``trim`` five corners (gain_db, q)
     - drawn unit: lag 0.37 deg at tt, 0.21 to 0.58 deg over the five corners (schematic 0.21
       to 0.52), over the plan's 0.3 deg; gain at fc -1.29 to -0.05 dB, Q 3.46 to 3.92 over
       -40/85 C and 1.71/1.89 V. The gain row, which the 0.3 deg served, holds; the drawn
       unit's budget is 0.6 deg (L3); gain and Q are not centred (F18)
   * - F3 tail DC point over the power row
     - R from P to ground costs over 3 mW
     - serious
     - R ends on a foot held by a flipped voltage follower; 25 uA a tail budget
     - ``power`` (tt); ``cell_thd`` five corners (iq_unit_ua)
     - 1.067 mW at code 8 (limit 1.6, budget 1.2): 46.3 uA a unit, 8.1 uA a CMFB, 101 uA bias,
       DAC and cm_ref. The power row is judged at tt only; a unit draws more at the fast
       corners with high R C (64.2 uA at fast_highrc before the headroom change, ``cell_thd``)
   * - F4 too little cancellation
     - m/2m_q of 0.67, about 7 dB against a 10 dB budget
     - serious
     - \|R + Z_F\| at 2 fc under 0.1/g_d (4.2 kOhm); R swept (design notes, gm_cell 6)
     - ``cell_thd`` (tt); ``tail_loop`` five corners (row foot_impedance)
     - improvement_db 10.09 (tt, drawn unit; 11.72 schematic); \|R + Z_F\| 2.60 to 3.45 kOhm
       at three corners (schematic children). Closed at tt; the drawn unit's improvement is
       10.49 (slow_cold), 5.40 (fast_hot), 7.16 (slow_lowrc), 11.00 dB (fast_highrc)
       (``cell_thd``; the row asks tt)
   * - F5 CM loop pole of the resistive sense
     - 10 to 20 deg of margin in the CM loop
     - serious
     - 0.39 pF across each sense resistor; slow integrating path beside the fast pair
     - ``cmfb`` five corners and over T and V; ``psrr`` 30 samples (cm_pm_deg)
     - cm_loop_pm 79.0 to 84.9 deg; 81.2 to 82.6 deg over 30 samples (tt). Open: the CM gain
       at 10 MHz and a CM step response of the whole filter are not printed
   * - F6 the fc budget cannot close
     - x1.67 of passive spread, 5.8 % steps, +6.6 % at fast_hot held at -40 C
     - serious
     - trim core of the pair's device with the code as its resistor; search aimed at the
       verify window's middle (10.20 MHz); trim_step pending with three attempts
     - ``trim`` five corners, code held over -40/85 C and 1.71/1.89 V
     - fc rises at every code at all five corners; fc_trimmed 9.60 to 10.36 MHz; trim_range
       6.66 to 29.37 %; trim_step 4.54 to 5.07 % (open, out of reach:
       doc/attempts/trim_step-1.md to -3.md)
   * - F7 next stage and CI
     - the replica needed vcm, vtail and vbias that bpf did not export; CI near 30 min
     - minor
     - bpf exports vcmo, vcmref, vtn and vbias; one ngspice session per trim search
     - every filter bench biases its replica from bpf's ports; ``make signoff`` prints its time
     - the whole sign-off of the filter took 2150 s with the drawn unit on a shared machine
       (``.ci/run``, over the 30-minute aim; README names the longest benches). Closed
   * - F8 the tail stack at slow corners
     - gm_casc's sink in triode at slow_cold (-24 mV)
     - serious
     - gm_casc's diode at L = 2 and short cascodes; each unit at its own reference
     - ``headroom`` at slow_cold and slow_lowrc (row headroom)
     - least V_DS - V_dsat over both node CM edges and both signs of the pair's threshold
       0.068 V (slow_cold), 0.095 V (slow_lowrc), on the schematic's devices (row headroom,
       50 mV, F17). Closed at those corners; at ss, 85 C, 1.71 V, high R C the stand-in cannot
       reach 1.1 x the trimmed g_d (pending crossings)
   * - F9 250 mV at slow_cold
     - the pair nears triode at the peak, which a cubic model cannot see
     - serious
     - mirror at low overdrive; the model fitted at fc from 25 to 350 mV (F10), with a fifth
       order and a gain that follows the mean square
     - ``thd`` five corners at 250 mV beside ``model`` (row thd_250mv_model, stretch)
     - transistors / model at 250 mV: -54.6 / -54.8 (tt), -52.7 / -52.9 (slow_cold), -50.8 /
       -51.5 (fast_hot), -43.5 / -45.2 (slow_lowrc), -62.4 / -62.4 dBc (fast_highrc). Closed
   * - F10 the model's sweep fits the quiescent loop
     - a static sweep shows no cubic term inside about +-90 mV
     - serious
     - g1, b2, a3, a5 fitted from the drawn unit's short-circuit current at fc over 25 to 350
       mV, each unit kind at its own input CM, after 5 us of settling; never a DC sweep
     - ``model`` five corners (rows model_agreement, model_im3, model_gain)
     - fitted unit / drawn unit HD3 at 100 mV: -61.6 / -61.2 dBc (tt), from -51.0 / -50.9
       (slow_lowrc) to -66.8 / -66.5 dBc (fast_highrc); at 250 mV -43.9 / -44.0 dBc (tt), from
       -35.3 / -35.0 (slow_lowrc) to -50.0 / -50.2 dBc (fast_highrc); the model filter's THD at
       100 mV within 0.46 (tt) to 0.84 dB of the transistors'. Closed
   * - F11 gain at fast process has no room for the drawn cell
     - +1.51 dB and Q 4.87 at ff, -40 C
     - serious
     - lag toward 0.3 deg with the accumulation zero (F2), R_z removed, the CMFB sense narrowed;
       the sense net's drawn capacitance within 10 fF
     - ``trim`` five corners over T and V and ``cell_thd`` five corners, drawn unit;
       ``signoff/gm_cell.toml`` (row unit_lag)
     - drawn unit: gain -1.29 to -0.05 dB at all 20 points, Q 3.46 to 3.92; lag 0.21 to
       0.58 deg; sense net 5.75 fF. Closed
   * - F12 the trimmed fc over supply and temperature
     - fc moves 2.7 to 4.4 % over 0.18 V; -6.3 % at ff, -40 C, 1.71 V
     - serious
     - DAC cascoded (its supply term 0.16 to 0.28 %, ``dac`` five corners); the unit's term
       not mended after three attempts; the production procedure verifies the code against
       9.4 to 10.6 MHz narrowed by the held code's worst drift and a 10 mV tester error
     - ``trim`` five corners with the code held (rows fc_supply, fc_drift, trim_verify)
     - fc_supply 0.45 to 0.93 % (met, after the unit's headroom, F17); fc_drift -4.68 to
       +0.56 % (limit +-3): open, with doc/attempts/fc_drift-1.md to -6.md. Verify window 9.87
       to 10.53 MHz: every corner's code inside, 1.22 to 3.01 % of margin. The search at 1.79
       and 1.81 V is not run; the tester's 10 mV is counted in the window instead
   * - F13 each cell matched to a device outside it
     - chosen code 7 to 12, gain -0.51 to +0.85 dB over 30 samples
     - serious
     - gm_ref, a reference in each unit; the trim core eight against 64 devices
     - ``psrr`` 30 samples at tt (rows code_mismatch, gain_mismatch); ``unit_gd`` 30 samples
     - drawn unit: code 7 to 9 against 8, within one code (met); gain within 0.82 dB of
       nominal, 1 of 30 outside 0.5 dB (open, doc/attempts/gain_mismatch-1.md to -6.md);
       one unit's g_d about 2.1 % (one sigma, schematic) and each cell's sensed current
       against I_p per sample (``unit_gd``; the filter bench does not print each cell's I_SS)
   * - F14 crossings of passives and transistors
     - 10.12 MHz at code 0 and fc flat from code 12 at slow_lowrc; g_d 9 to 12 % from ss to ff
     - serious
     - the trim core is the pair's own device with the code as its resistor (g_d = c / R)
     - ``dac`` five corners (gd_code8_27_us); ``trim`` five corners
     - g_d at code 8, 27 C, ss against ff with the same passives: -1.2 % (low R C), -2.3 %
       (high R C), schematic; fc at code 8, 27 C spans x1.678 (schematic); drawn unit: code 0
       at most 9.33 MHz and code 15 at least 10.80 MHz. Closed
   * - F15 node CM out of its window
     - 0.997 to 1.02 V at the slow and cold ends
     - serious
     - vcmref from cm_ref; a slow integrating path in the CMFB (44 dB more DC gain)
     - ``cmfb`` five corners, -40/85 C, 1.71/1.89 V (row node_cm); ``cm_ref`` (vcmref)
     - node CM within 22.3 mV of 1.1 V (limit 50); vcmref 1.080 to 1.120 V over five corners,
       T and V (``signoff sim ... cm_ref --at temp=-40,85 --at vdd=1.71,1.89``). Closed
   * - F16 the verify window narrower than the code step
     - window 10.09 to 10.45 MHz (3.6 %) against steps of 4.4 to 5.1 %: 11 to 33 % of die
       positions between corners rejected
     - serious
     - the drift cut (F17), the guard band re-measured, the search aimed at the window's middle;
       the procedure's window_fit_pct and rejected_share
     - ``trim`` five corners (row window_fit); ``tests/test_window.py``
     - window 9.87 to 10.53 MHz (6.66 %); window_fit_pct 1.20 (slow_cold) to 1.49 %
       (fast_hot), rejected_pct 0 at every corner. Closed
   * - F17 the sense-side pair device on a cliff at low supply
     - slow_cold, code 14 held: 9.521 MHz at 1.71 V, 9.338 MHz at 1.685 V; headroom bench at
       the CM edge that favours xm1
     - serious
     - the mirror and gm_ref's copies short and wide (W 20, L 0.4), the tail op-amp's inputs at
       L 3, the tail sink twice as wide, the cascode level at L 1.5; headroom at both CM edges
       and both threshold signs, row at 50 mV
     - ``headroom`` (row headroom); ``trim`` five corners (rows fc_supply, fc_drift); the trim
       bench once at slow_cold, 1.68 V, outside CI
     - least margin 0.068 V (slow_cold), 0.095 V (slow_lowrc), the former unit -0.036 and
       -0.018 V on the same bench; fc_supply 0.45 to 0.93 % (met); fc_drift -4.68 to +0.56 %
       (open, the trim core's curvature); at 1.68 V slow_cold's held code gives 9.782 MHz
       (-5.11 %). Closed but fc_drift
   * - F18 the gain has no low-side room for mismatch
     - gain -1.04 dB at slow_lowrc, 85 C, 1.71 V plus 0.72 dB of mismatch: -1.76 dB
     - serious
     - the output cascode kept saturated when hot (cascode level at L 1.5); more lag tried
       and not kept (the lag row); rows gain_centred and q_centred
     - ``trim`` five corners over T and V (rows gain_centred, q_centred, gain_fc)
     - gain -1.29 to -0.05 dB (16 of 20 outside +-0.5 dB), Q 3.46 to 3.92; worst corner
       plus the samples' 0.82 dB: -2.1 dB in the worst case, over the locked 1.5 dB if both
       meet on one die. Open (doc/attempts/gain_centred-1.md to -4.md; -4 centres both on the schematic)
   * - F19 mismatch dies trimmed but never verified
     - sample 4 runs 6.3 % fast; its codes 7 and 8 both outside the window
     - serious
     - the psrr bench trims and verifies each sample as a production die and prints
       ``verified``
     - ``psrr`` 30 samples at tt (row sample_verified)
     - 30 of 30 verified, code within one of nominal. Closed
   * - F20 the sixth-order budgets did not close together
     - input node peaks 1.58 and its LP node 1.79 times the output; noise 531 uV at fast_hot
     - serious
     - in the plan: no swing rule, noise row 600 uV, 32 units, 3.2 mW
     - the sixth-order filter's benches, not built
     - not built (pending bpf6)
   * - F21 the sixth-order loses twice the biquad's gain; ripple means nothing on a flat top
     - -1.30 dB at tt, -2.2 to -0.4 dB over T and V
     - serious
     - in the plan: the nodes' losses cut or compensated; a -1 dB bandwidth row instead of
       ripple
     - the sixth-order filter's trim bench, not built
     - not built (pending bpf6)
   * - F22 CI has no room for the sixth-order as planned
     - 13 to 31 minutes more on 8 cores
     - moderate
     - in the plan: fc and gain at two T and V points; CI prints each configuration's time
     - ``.ci/run``'s printed times
     - not built (pending bpf6); ``make signoff`` prints each configuration's time today
   * - F23 the window arithmetic missed the plan's budget
     - +-3 % drift and +-1 % over supply leave 5.96 % of window against 5.08 % plus 1 %
     - moderate
     - the window-fit row asks 0.5 % over the largest step
     - ``trim`` five corners (row window_fit)
     - the measured drift (-4.68, +0.56 %) and supply term (0.93 %) leave 6.66 %, 1.20 % over
       the largest step at its corner. Closed
   * - F24 MIMs over the generator's size; the DAC's route resistance unseen
     - cmfb's and cm_ref's 32 um, trim_dac's 40 um MIMs; 10 um of metal 1 is 5 % of a code step
     - serious
     - in the plan: split the MIMs in the schematics, draw the DAC's routes wide and count them
     - LVS of each drawn block, not drawn
     - not built (pending drawn_blocks)
   * - IM3 C_F alone does not linearise in-band IM3
     - the 1 MHz difference tone of two in-band tones does not reach the tail
     - serious
     - the foot held by a flipped voltage follower, low impedance from the loop's crossover
       to 20 MHz
     - ``tail_loop`` (row foot_impedance); ``cell_thd`` two tones at 9.5 and 10.5 MHz (row
       im3_linearised)
     - IM3 improvement 13.0 dB against HD3's 10.1 dB (tt, drawn unit); \|R + Z_F\| at most
       3.45 kOhm. Model unit / drawn unit two-tone IM3: -63.9 / -63.3 dBc (tt), within 0.58 to
       2.44 dB at four corners and 4.20 dB at slow_lowrc (``model``, row model_im3, open): the
       tail's current at the beat frequency is not in the model (design notes, Model 7), and
       the unit now gains more from it (14.1 dB of IM3 improvement there against 7.2 of HD3).
       Closed on the transistors and the unit; the model's IM3 is not
   * - L1 resistors drawn but extracted as generic poly
     - all four res_high_po of the unit read res_generic_po in LVS
     - serious
     - Magic writes the precision-resistor implant (86/20) only in a session's first GDS
       output; the script writes the GDS once, last
     - ``signoff run signoff/gm_cell.toml`` (lvs); every filter bench's extraction
     - 67 devices and 9 ports matched; the sense filter resistor extracted at 539.6 um of
       540. Closed
   * - L2 the pair is not common-centroid
     - each side of the pair is one 0.42 um finger, one copy of the trim core's device
     - minor
     - none: splitting it changes the unit and the trim core. The row is mirror-symmetric
       (dummy, follower, pair, follower, dummy); the follower's two copies, the sense diodes
       and the reference are common-centroid about the axis
     - not simulated: the mismatch samples carry random mismatch, no gradient
     - open as a matter of layout only; random mismatch is covered by ``psrr``, 30 samples
   * - L3 wiring on the sense net adds lag
     - 10 fF more on each sense net adds 0.36 deg at 10 MHz (scratch copy of the ``cell_thd``
       deck, tt)
     - serious
     - sense track short between the pair, the mirror's gates and the filter resistor; budget
       10 fF a sense net, and 0.6 deg of lag for the drawn unit
     - ``signoff run signoff/gm_cell.toml`` (row unit_lag, three corners); ``cell_thd`` five
       corners
     - sense net 5.75 fF; lag 0.37 (tt), 0.21 (slow_cold), 0.58 deg (fast_hot), 0.51
       (slow_lowrc), 0.30 deg (fast_highrc). Closed
   * - L4 drawn capacitance lowers fc
     - fc 1.4 to 1.8 % lower at every code; tt's nominal code moves from 8 to 9 (10.32 MHz, on
       the high side of its window)
     - moderate
     - none for fc (the search absorbs it); the search aims at the middle of a window wider
       than the step (F16)
     - ``trim`` five corners with and without ``--schematic``; ``psrr`` 30 samples
     - fc_trimmed 9.60 to 10.36 MHz (met); code against nominal within one code over 30
       samples, every sample verified (rows code_mismatch, sample_verified). Closed
   * - L5 benches that probe the unit's inside
     - the extraction names unlabelled nets by position and renumbers devices
     - minor
     - ``cell_thd`` no longer prints the foot node; ``headroom`` reads device margins on a copy
       built from the schematic children, with the drawn cell beside it
     - ``headroom`` at slow_cold (drawn_sense_diff_mv, drawn_tail_diff_mv)
     - the drawn cell's sense and tail nodes within 1e-9 mV of the copy's (slow_cold). Closed
   * - L6 a slip in the layout script
     - one contact of the vcascode via stack left out: the cascode gates float
     - planted
     - ``tests/faults/vcasc_contact_missing.patch``, applied to a copy and rebuilt
     - ``signoff run signoff/gm_cell.toml`` (faults)
     - caught by LVS: the cascode gates' net splits from vcascode (37 nets against 36)
   * - L7 the redrawn unit's sense and follower nets
     - first redrawing lagged 0.78 deg at fast_hot; the follower sources on vref coupled supply
       ripple into the tail
     - serious
     - strips in local interconnect, sense on metal 4 away from out, the mirror nearer its
       cascodes; the follower sources on their own net vsrc from gm_ref's xr3 (design notes,
       gm_cell layout 10 to 16)
     - ``signoff run signoff/gm_cell.toml`` (row unit_lag); ``psrr`` 30 samples
     - 69 devices and 9 ports matched, 107.26 x 107.42 um; sense 5.75 fF; lag 0.21 to 0.58
       deg; PSRR 40.6 dB worst of 30 (34.8 dB with the follower sources on vref). Closed
