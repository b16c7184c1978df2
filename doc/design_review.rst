Design review findings
======================

Each finding of the design review (F1 to F9, and F10 to F15 of its second round on the
schematic), the two-tone case IM3, and the findings of the unit's layout (L1 to L6), with the
run that covers it and its figure. Unless another command is named, a figure comes from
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
       0.0070 uA settled (``cm_reject``, tt); node CM within 0.17 to 22.4 mV of 1.1 V; vcm
       against the true CM 0.0 mV. Open: the supply ramp from 0 V of the whole filter not run
   * - F2 mirror pole raises Q
     - about 4 deg of lag a unit at 10 MHz: +7 dB at fc, or oscillation
     - serious
     - a gate-oxide capacitor in accumulation on the mirror node puts a zero on the mirror
       pole (gm_pair xcx); short output cascodes; R_z removed
     - ``cell_thd`` five corners (phase_deg); ``trim`` five corners (gain_db, q)
     - drawn unit: lag 0.48 deg at tt, 0.41 to 0.56 deg over the five corners (schematic 0.23
       to 0.40), over the plan's 0.3 deg; gain at fc -1.04 to -0.22 dB, Q 3.56 to 3.89 over
       -40/85 C and 1.71/1.89 V. The gain row, which the 0.3 deg served, holds; the drawn
       unit's budget is 0.6 deg (L3)
   * - F3 tail DC point over the power row
     - R from P to ground costs over 3 mW
     - serious
     - R ends on a foot held by a flipped voltage follower; 25 uA a tail budget
     - ``power`` (tt); ``cell_thd`` five corners (iq_unit_ua)
     - 1.084 mW at code 9 (limit 1.6, budget 1.2): 46.6 uA a unit, 8.1 uA a CMFB, 107 uA bias,
       DAC and cm_ref (schematic, code 8: 1.011 mW). A unit draws 64.2 uA at fast_highrc (``cell_thd``), over the plan's 50 uA a
       unit; the power row is judged at tt only
   * - F4 too little cancellation
     - m/2m_q of 0.67, about 7 dB against a 10 dB budget
     - serious
     - \|R + Z_F\| at 2 fc under 0.1/g_d (4.2 kOhm); R swept (design notes, gm_cell 6)
     - ``cell_thd`` (tt); ``tail_loop`` five corners (row foot_impedance)
     - improvement_db 10.40 (tt, drawn unit; 10.68 schematic); \|R + Z_F\| 2.12 to 3.07 kOhm
       (schematic children). Closed at tt; the drawn unit's improvement is 4.10 (slow_cold),
       6.97 (fast_hot), 4.95 (slow_lowrc), 10.49 dB (fast_highrc) (``cell_thd``; the row asks tt)
   * - F5 CM loop pole of the resistive sense
     - 10 to 20 deg of margin in the CM loop
     - serious
     - 0.39 pF across each sense resistor; slow integrating path beside the fast pair
     - ``cmfb`` five corners and over T and V; ``psrr`` 30 samples (cm_pm_deg)
     - cm_loop_pm 78.8 to 84.1 deg; 80.8 to 81.9 deg over 30 samples (tt). Open: the CM gain
       at 10 MHz and a CM step response of the whole filter are not printed
   * - F6 the fc budget cannot close
     - x1.67 of passive spread, 5.8 % steps, +6.6 % at fast_hot held at -40 C
     - serious
     - trim core of the pair's device with the code as its resistor; search aimed at 10.25 MHz,
       the middle of the drift; trim_step pending with three attempts
     - ``trim`` five corners, code held over -40/85 C and 1.71/1.89 V
     - fc rises at every code at all five corners; fc_trimmed 9.52 to 10.34 MHz; trim_range
       6.5 to 29.7 %; trim_step 4.37 to 5.08 % (open, out of reach:
       doc/attempts/trim_step-1.md to -3.md)
   * - F7 next stage and CI
     - the replica needed vcm, vtail and vbias that bpf did not export; CI near 30 min
     - minor
     - bpf exports vcmo, vcmref, vtn and vbias; one ngspice session per trim search
     - every filter bench biases its replica from bpf's ports; ``make signoff`` prints its time
     - the whole sign-off took 1107 s on the schematic; the drawn unit's filter runs take about
       1.3 times as long (``psrr --samples 0``, tt: 104 s against 80 s with ``--schematic``).
       Closed
   * - F8 the tail stack at slow corners
     - gm_casc's sink in triode at slow_cold (-24 mV)
     - serious
     - gm_casc's diode at L = 2 and short cascodes; each unit at its own reference
     - ``headroom`` at slow_cold and slow_lowrc (row headroom)
     - least V_DS - V_dsat 0.063 V (slow_cold), 0.092 V (slow_lowrc), on the schematic's
       devices; the drawn cell beside them reads the same sense and tail nodes. Closed at those corners;
       at ss, 85 C, 1.71 V the stand-in cannot reach 1.1 x the trimmed g_d (pending crossings)
   * - F9 250 mV at slow_cold
     - the pair nears triode at the peak, which a cubic model cannot see
     - serious
     - mirror at low overdrive; the model fitted at fc from 25 to 350 mV (F10), with a fifth
       order and a gain that follows the mean square
     - ``thd`` five corners at 250 mV beside ``model`` (row thd_250mv_model, stretch)
     - transistors / model at 250 mV: -56.6 / -56.3 (tt), -51.9 / -51.5 (slow_cold), -53.7 /
       -54.0 (fast_hot), -47.9 / -47.7 (slow_lowrc), -62.5 / -62.0 dBc (fast_highrc). Closed
   * - F10 the model's sweep fits the quiescent loop
     - a static sweep shows no cubic term inside about +-90 mV
     - serious
     - g1, b2, a3, a5 fitted from the drawn unit's short-circuit current at fc over 25 to 350
       mV, each unit kind at its own input CM, after 5 us of settling; never a DC sweep
     - ``model`` five corners (rows model_agreement, model_im3, model_gain)
     - fitted unit / drawn unit HD3 at 100 mV: -61.5 / -61.3 dBc (tt), from -49.7 / -49.3
       (slow_lowrc) to -66.1 / -65.9 dBc (fast_highrc); at 250 mV -43.7 / -43.9 dBc (tt), from
       -33.8 / -34.0 (slow_lowrc) to -49.4 / -49.6 dBc (fast_highrc); the model filter's THD at
       100 mV within 0.07 (tt) to 0.37 dB of the transistors'. Closed
   * - F11 gain at fast process has no room for the drawn cell
     - +1.51 dB and Q 4.87 at ff, -40 C
     - serious
     - lag toward 0.3 deg with the accumulation zero (F2), R_z removed, the CMFB sense narrowed;
       the sense net's drawn capacitance within 10 fF
     - ``trim`` five corners over T and V and ``cell_thd`` five corners, drawn unit;
       ``signoff/gm_cell.toml`` (row unit_lag)
     - drawn unit: gain -1.04 to -0.22 dB at all 20 points, Q 3.56 to 3.89; lag 0.41 to
       0.56 deg; sense net 8.0 fF. Closed
   * - F12 the trimmed fc over supply and temperature
     - fc moves 2.7 to 4.4 % over 0.18 V; -6.3 % at ff, -40 C, 1.71 V
     - serious
     - DAC cascoded (its supply term 0.16 to 0.28 %, ``dac`` five corners); the unit's term
       not mended after three attempts; the production procedure verifies the code against
       9.4 to 10.6 MHz narrowed by the held code's worst drift and a 10 mV tester error
     - ``trim`` five corners with the code held (rows fc_supply, fc_drift, trim_verify)
     - fc_supply 1.31 to 3.02 % (limit 1), fc_drift -6.50 to +1.08 % (limit +-3): open, with
       doc/attempts/fc_supply-1.md to -3.md and fc_drift-1.md to -3.md. Verify window 10.09
       to 10.45 MHz: every corner's code inside, 0.71 to 1.52 % of margin. The search at 1.79
       and 1.81 V is not run; the tester's 10 mV is counted in the window instead
   * - F13 each cell matched to a device outside it
     - chosen code 7 to 12, gain -0.51 to +0.85 dB over 30 samples
     - serious
     - gm_ref, a reference in each unit; the trim core eight against 64 devices
     - ``psrr`` 30 samples at tt (rows code_mismatch, gain_mismatch); ``unit_gd`` 30 samples
     - drawn unit: code 7 to 10 against 9, one sample 2 codes off (open, L4); gain within
       0.72 dB of nominal, 2 of 30 outside 0.5 dB (open, doc/attempts/gain_mismatch-1.md to
       -3.md; schematic: code 7 to 9 against 8, 0.63 dB, 4 outside); one unit's g_d 2.06 % (one sigma) and
       each cell's sensed current against I_p per sample (``unit_gd``; the filter bench does
       not print each cell's I_SS)
   * - F14 crossings of passives and transistors
     - 10.12 MHz at code 0 and fc flat from code 12 at slow_lowrc; g_d 9 to 12 % from ss to ff
     - serious
     - the trim core is the pair's own device with the code as its resistor (g_d = c / R)
     - ``dac`` five corners (gd_code8_27_us); ``trim`` five corners
     - g_d at code 8, 27 C, ss against ff with the same passives: -1.2 % (low R C), -2.3 %
       (high R C), schematic; fc at code 8, 27 C spans x1.678 (schematic); drawn unit: code 0
       at most 9.29 MHz and code 15 at least 10.66 MHz. Closed
   * - F15 node CM out of its window
     - 0.997 to 1.02 V at the slow and cold ends
     - serious
     - vcmref from cm_ref; a slow integrating path in the CMFB (44 dB more DC gain)
     - ``cmfb`` five corners, -40/85 C, 1.71/1.89 V (row node_cm); ``cm_ref`` (vcmref)
     - node CM within 22.4 mV of 1.1 V (limit 50); vcmref 1.080 to 1.120 V over five corners,
       T and V (``signoff sim ... cm_ref --at temp=-40,85 --at vdd=1.71,1.89``). Closed
   * - IM3 C_F alone does not linearise in-band IM3
     - the 1 MHz difference tone of two in-band tones does not reach the tail
     - serious
     - the foot held by a flipped voltage follower, low impedance from the loop's crossover
       to 20 MHz
     - ``tail_loop`` (row foot_impedance); ``cell_thd`` two tones at 9.5 and 10.5 MHz (row
       im3_linearised)
     - IM3 improvement 10.44 dB against HD3's 10.40 dB (tt, drawn unit); \|R + Z_F\| at most
       3.07 kOhm. Model unit / drawn unit two-tone IM3: -64.1 / -61.2 dBc (tt), within 0.54 to
       2.87 dB at the five corners (``model``, row model_im3). The model filter's two-tone IM3
       (-48.7 dBc at tt) reads about 4 dB better than one transistor two-tone run (scratch
       deck): the tail's current at the beat frequency is not in the model (design notes,
       Model 7). Closed on the transistors and the unit; the filter's IM3 on the model is not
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
     - sense net 8.0 fF; lag 0.48 (tt), 0.45 (slow_cold), 0.54 deg (fast_hot), at most
       0.56 deg (fast_highrc). Closed
   * - L4 drawn capacitance lowers fc
     - fc 1.4 to 1.8 % lower at every code; tt's nominal code moves from 8 to 9 (10.32 MHz, on
       the high side of its window)
     - moderate
     - none for fc (the search absorbs it); the code row against nominal not mended yet
     - ``trim`` five corners with and without ``--schematic``; ``psrr`` 30 samples
     - fc_trimmed 9.52 to 10.34 MHz (met); code against nominal 2 codes at one sample of 30,
       whose fc lies 6.3 % above nominal at every code. Open (pending code_mismatch)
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
     - caught by LVS: the cascode gates' net splits from vcascode (36 nets against 35)
