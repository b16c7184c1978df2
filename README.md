# Olatune

Olatune is an analog IP block on SKY130: a trimmed 10 MHz, Q 4, fully differential gm-C
bandpass filter, the IF channel filter of a narrowband receiver. Its headline is distortion at
large input: every transconductor is a source-coupled nfet_01v8_lvt pair whose tail current
rises with the square of the input, which cancels the cubic term of its output current (after
"Design of Linear CMOS Transconductance Elements for Alpha-Power Law Based MOSFETs and an
Automatic Compensation Technique for Temperature", sections 3 and 4). A 4-bit code on pins
trims the centre frequency; a constant-gm bias with a temperature-corrected reference holds it.

This is the first cut: every block as transistors (hand-written SPICE), the whole filter
working at the typical corner and simulated at the three corners. The layout of the unit, the
Verilog-A model, the production trim procedure and the datasheet come next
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
 bias_cgm -> vbias, vcmref, iref ;  trim_dac (d3..d0, iref) -> vtail -> every unit's tail loop
```

w0 = sqrt(Gm1 Gm2)/C, Q = sqrt(Gm1 Gm2)/Gm3, peak gain Gm4/Gm3; one unit (`gm_cell`,
Gm = 47 uS) makes every transconductor, and C is about 3 pF a node.

| file | block |
|---|---|
| `cells/gm_pair.spice` | lvt pair with PMOS mirror load |
| `cells/gm_tail.spice` | tail: R and R1 to a foot held by a flipped voltage follower of the input CM; the quiescent loop |
| `cells/ota_miller.spice` | two-stage Miller op-amp of the quiescent loop |
| `cells/gm_cell.spice` | the unit: two pairs and two tails, inputs crossed |
| `cells/cmfb.spice` | resistive-sense CMFB with MIM bypass |
| `cells/bias_cgm.spice` | constant-gm beta multiplier with start-up, vcmref |
| `cells/trim_dac.spice` | 4-bit ratio DAC of the tail reference, temperature-corrected |
| `cells/bpf.spice` | the filter (10 units, 2 CMFBs, bias, DAC, integrating MIMs) |

`doc/blocks.md` gives the interfaces, `doc/review.md` the design-review findings and the
runs that show them, `doc/design-notes.md` each design failure met and its fix.

## Results

Schematic, first cut. Each figure comes from the whole sign-off, `signoff run
signoff/olatune.toml` (`make signoff`), at the corner of its column; a single bench at one
corner is `signoff sim signoff/olatune.toml BENCH --corner C`. The trimmed benches search their
own code at 27 C and 1.8 V (tt: code 9, slow_cold: 14, fast_hot: 2).

| row | limit | tt | slow_cold | fast_hot | bench | state |
|---|---|---|---|---|---|---|
| fc after trim, code held over -40/85 C and 1.71/1.89 V | 9.4 to 10.6 MHz | 9.99 to 10.41 | 9.90 to 10.36 | 9.46 to 10.22 | trim | met |
| gain at fc | -1.5 to +1.5 dB | +0.25 | -0.20 | +0.80 | trim | met |
| THD at fc, 100 mV peak | <= -40 dBc | -71.0 | -67.6 | -77.1 | thd | met |
| cell THD improvement (tail held vs built) | >= 6 dB, tt | 10.88 | | | cell_thd | met |
| differential PSRR at fc, worst of 30 samples | >= 35 dB (45 stretch), tt | 31.2 (2 of 30 under 35) | | | psrr | **not met** (pending) |
| output noise 1 to 100 MHz | <= 500 uV rms | 342 | 277 | 409 | noise | met |
| power, 1.8 V, 27 C | <= 1.6 mW, tt | 0.823 | | | power | met |
| THD at 250 mV (model) | <= -40 dBc, stretch | | | | model | model not built |
| model against transistors at 100 mV | <= 3 dB, tt | | | | model | model not built (pending) |
| trim step at the chosen code | <= 3 % | 4.02 | 4.44 | 4.22 | trim | **not met** (pending: arithmetic, F6) |
| range margin of codes 0 and 15 around 10 MHz | >= 0 % | 27.5 | 8.4 | 7.3 | trim | met |
| tail loop phase margin | >= 45 deg | 83.6 | 84.5 | 83.9 | tail_loop | met |
| tail loop unity gain | <= 1000 kHz | 35.7 | 37.6 | 28.9 | tail_loop | met |
| CMFB sense loading over Gm3 | <= 0.1 | 0.040 | 0.032 | 0.049 | cmfb | met |
| bias start-up from a ramped supply, -40 and 85 C | started = 1 | 1, 1 | 1, 1 | 1, 1 | startup | met |
| project row: \|R + Z_F\| from 1 to 20 MHz (issue 4, case 1) | <= 4.2 kOhm | 2.61 | 2.80 | 2.69 | tail_loop | met |
| project row: unit IM3 improvement, tones 9.5 and 10.5 MHz | >= 6 dB, tt | 11.07 | | | cell_thd | met |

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
plots in `doc/plots/` from the run folders of `signoff sim` of the trim (three corners) and
thd (tt) benches.

## Layout of the repository

- `cells/` blocks, one a file; `benches/` plain ngspice decks, and `filter_bench.py`, the
  command bench of the whole filter (trim search in one ngspice session, then the held code).
- `olatune/` Python: `thd.py` (THD and IM3 by an FFT over whole periods), `trim.py` (the trim
  search's pick). `tests/` their pytest cases; inputs the project writes in `tests/cases/`.
- `signoff/` the configuration, the locked limits (a copy of the specification's lock) and
  the pending list.
