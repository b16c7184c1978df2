# Olatune

Olatune is an analog IP block on SKY130: a trimmed 10 MHz, Q 4, fully differential gm-C
bandpass filter, the IF channel filter of a narrowband receiver. Its headline is distortion at
large input: every transconductor is a source-coupled nfet_01v8_lvt pair whose tail current
rises with the square of the input, which cancels the cubic term of its output current (after
"Design of Linear CMOS Transconductance Elements for Alpha-Power Law Based MOSFETs and an
Automatic Compensation Technique for Temperature", sections 3 and 4). A 4-bit code on pins
trims the centre frequency; a constant-gm bias with a temperature-corrected reference holds it.

Every block is built as transistors (hand-written SPICE) and the whole filter is judged on the
schematic at five corners (the slow and fast transistors each with low and high R and C), over
-40/85 C and 1.71/1.89 V, and over 30 fixed-seed mismatch samples at typical. The layout of the
unit, the Verilog-A model, the production trim procedure and the datasheet come next
(`signoff/pending`).

## Block diagram

```
          +------------------- Gm2 (4 units, -) --------------------+
          |                                                          |
 inp/inn -+-> Gm4 (1 unit, +) --> [BP node, C] --+--> Gm1 (4 units, +) --> [LP node, C]
 (500 Ohm per leg, CM 1.1 V)       ^    |        |                          |
                                   |    +- Gm3 (1 unit, -) (damping)        |
                                   |    +--> outp/outn --> next stage       |
                              cmfb (BP) -> vcmo                        cmfb (LP)
 bias_cgm -> vbias, iref ; cm_ref -> vcmref ; trim_dac (d3..d0, iref) -> vtn -> each unit's gm_ref
```

w0 = sqrt(Gm1 Gm2)/C, Q = sqrt(Gm1 Gm2)/Gm3, peak gain Gm4/Gm3; one unit (`gm_cell`,
Gm = 47 uS) makes every transconductor, and C is about 3 pF a node.

| file | block |
|---|---|
| `cells/gm_pair.spice` | lvt pair with a cascoded PMOS mirror load and a zero on the mirror pole |
| `cells/gm_tail.spice` | tail: R and R1 to a foot held by a flipped voltage follower of the input CM; the quiescent loop |
| `cells/ota_miller.spice` | two-stage Miller op-amp of the quiescent loop |
| `cells/gm_ref.spice` | the unit's own reference: copies of the sense diode fed from `vtn` |
| `cells/gm_casc.spice` | the unit's cascode level |
| `cells/gm_cell.spice` | the unit: two pairs and two tails, inputs crossed |
| `cells/cmfb.spice` | resistive-sense CMFB with MIM bypass and a slow integrating path |
| `cells/cm_ref.spice` | the 1.1 V common-mode reference |
| `cells/bias_cgm.spice` | constant-gm beta multiplier with start-up; iref |
| `cells/trim_dac.spice` | 4-bit trim: a beta multiplier of the pair's device whose resistor is the code, temperature-corrected |
| `cells/bpf.spice` | the filter (10 units, 2 CMFBs, cm_ref, bias, DAC, integrating MIMs) |

`doc/blocks.md` gives the interfaces and each block's working, `doc/design_review.rst` the
design review's findings and the runs that show them, `doc/design-notes.md` each design failure
met and its fix, `doc/attempts/` the recorded attempts at rows still open.

## Results

Schematic. Each figure comes from the whole sign-off, `signoff run signoff/olatune.toml`
(`make signoff`, 1107 s), at the corner of its column: slow_cold is ss with high R and C at
-40 C and 1.71 V, fast_hot ff with low R and C at 85 C and 1.89 V, slow_lowrc ss with low R and
C at -40 C and 1.71 V, fast_highrc ff with high R and C at 85 C and 1.89 V. A range is the least
and greatest over -40/85 C and 1.71/1.89 V with the code held. A single bench at one corner is
`signoff sim signoff/olatune.toml BENCH --corner C`. The trimmed benches search their own code
at 27 C and 1.8 V: tt 8, slow_cold 14, fast_hot 2, slow_lowrc 2, fast_highrc 14.

| row | limit | tt | slow_cold | fast_hot | slow_lowrc | fast_highrc | bench | state |
|---|---|---|---|---|---|---|---|---|
| fc of the trimmed filter, 27 C, 1.8 V | 9.4 to 10.6 MHz | 10.10 | | | | | trim | met |
| fc after trim, code held | 9.4 to 10.6 MHz | 9.67 to 10.01 | 9.66 to 10.33 | 9.97 to 10.45 | 9.52 to 10.01 | 10.05 to 10.49 | trim | met |
| gain at fc, code held | -1.5 to +1.5 dB | -0.87 to -0.70 | -0.81 to -0.66 | -0.97 to -0.67 | -1.23 to -0.98 | -0.71 to -0.43 | trim | met |
| THD at fc, 100 mV peak | <= -40 dBc | -69.4 | -62.6 | -71.1 | -60.4 | -74.2 | thd | met |
| cell THD improvement (tail held vs built) | >= 6 dB, tt | 10.68 | | | | | cell_thd | met |
| differential PSRR at fc, worst of 30 samples | >= 35 dB, tt | 43.6 | | | | | psrr | met |
| stretch: the same | >= 45 dB, tt | 43.6 (2 of 30 under 45) | | | | | psrr | not met (stretch) |
| output noise 1 to 100 MHz | <= 500 uV rms | 330 | 275 | 382 | 311 | 345 | noise | met |
| power, 1.8 V, 27 C | <= 1.6 mW, tt | 1.011 | | | | | power | met |
| stretch: THD at 250 mV (model) | <= -40 dBc | | | | | | model | model not built |
| model against transistors at 100 mV | <= 3 dB, tt | | | | | | model | **not met**: model not built (pending) |
| trim step at the chosen code | <= 3 % | 5.02 | 4.70 | 4.50 | 4.69 | 4.47 | trim | **not met**, out of reach (pending, three attempts) |
| range margin of codes 0 and 15 around 10 MHz | >= 0 % | 28.6 | 8.1 | 5.5 | 8.3 | 9.0 | trim | met |
| tail loop phase margin | >= 45 deg | 68.7 | 69.7 | 69.5 | 67.4 | 70.2 | tail_loop | met |
| tail loop unity gain | <= 1000 kHz | 62.5 | 66.3 | 54.5 | 65.1 | 59.3 | tail_loop | met |
| CMFB sense loading over Gm3 | <= 0.1 | 0.025 | 0.023 | 0.026 | 0.035 | 0.018 | cmfb | met |
| CM loop phase margin, whole filter | >= 45 deg | 81.4 | 81.6 | 80.6 | 78.8 | 84.1 | cmfb | met |
| bias and DAC start-up, ramped supply, -40 and 85 C | 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | startup | met |
| project: \|R + Z_F\| from 1 to 20 MHz (review case IM3) | <= 4.2 kOhm | 2.55 | 2.72 | 2.87 | 2.12 | 3.07 | tail_loop | met |
| project: unit IM3 improvement, 9.5 and 10.5 MHz | >= 6 dB, tt | 10.42 | | | | | cell_thd | met |
| project: fc drift at the held code | +-3 % | -4.23 to -0.95 | -6.52 to +0.02 | -3.55 to +1.04 | -5.51 to -0.65 | -3.81 to +0.42 | trim | **not met** (pending, three attempts) |
| project: fc over 1.71/1.89 V at the held code | <= 1 % | 1.42 to 2.47 | 2.02 to 3.01 | 1.25 to 2.37 | 1.66 to 2.53 | 1.56 to 2.81 | trim | **not met** (pending, three attempts) |
| project: node CM from 1.1 V | <= 50 mV | 6.1 | 4.8 | 5.9 | 21.2 | 22.4 | cmfb | met |
| project: code against nominal, 30 samples | <= 1 code, tt | 0 to 1 | | | | | psrr | met |
| project: gain at fc against nominal, 30 samples | <= 0.5 dB, tt | 0.63 (4 of 30 over) | | | | | psrr | **not met** (pending, three attempts) |
| project: CM loop phase margin, 30 samples | >= 45 deg, tt | 80.8 | | | | | psrr | met |
| project: least V_DS - V_dsat in the unit | >= 0 V | | 0.063 | | 0.092 | | headroom | met |

Outside CI, the block benches and the filter's THD were run once at two more crossings
(`signoff sim signoff/olatune.toml BENCH --corner fast_hot --at temp=-40 --at vdd=1.71,1.89`
and `--corner slow_cold --at temp=85 --at vdd=1.71`): at ff, -40 C every row of those benches is met (THD at
100 mV -57.2 dBc at 1.71 V); ss at 85 C meets the filter's rows (THD -74.7 dBc) but the unit's
cell rows, judged at tt, read 4.06 and 4.25 dB there, and the headroom stand-in cannot reach
its target current (`signoff/pending`, crossings).

![Trimmed response at tt](doc/plots/response_tt.png)
![Untrimmed fc at every code](doc/plots/fc_codes.png)

## Tools the project needs

- `signoff`, the project's sign-off (`signoff help`). Its verdict is its last line; only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is on the pending
  list, `signoff/pending`, which CI prints.
- ngspice (45), the SKY130 kit under `$PDK_ROOT` (its `libs.tech/combined` models), Python 3.11
  with numpy, scipy, pytest and matplotlib (`requirements.txt`), make.

## Use

Set-up, then the main job (the filter at typical: trim search, trimmed response, THD):

    make setup
    make filter

The test command (pytest, then the whole sign-off, which prints the pending list, the run's
time and the verdict):

    make test

`.ci/run` installs what the project uses and runs `make test`. While designing, one bench at
one corner: `signoff sim signoff/olatune.toml BENCH --corner tt`. `make plots` remakes the PNG
plots in `doc/plots/` from the run folders of `signoff sim signoff/olatune.toml trim --corner
tt,slow_cold,fast_hot,slow_lowrc,fast_highrc` and `signoff sim signoff/olatune.toml thd --corner
tt`.

## Layout of the repository

- `cells/` blocks, one a file; `benches/` plain ngspice decks, and `filter_bench.py`, the
  command bench of the whole filter (trim search in one ngspice session, then the held code).
- `olatune/` Python: `thd.py` (THD and IM3 by an FFT over whole periods), `trim.py` (the trim
  search's pick). `tests/` their pytest cases; inputs the project writes in `tests/cases/`.
- `signoff/` the configuration, the locked limits (a copy of the specification's lock) and
  the pending list. `tests/faults/` deliberate test bugs, each a patch that the sign-off applies
  to a copy and that a row must catch.
