# Olatune

Olatune is an analog IP block on SKY130: a trimmed 10 MHz, Q 4, fully differential gm-C
bandpass filter, the IF channel filter of a narrowband receiver. Its headline is distortion at
large input: every transconductor is a source-coupled nfet_01v8_lvt pair whose tail current
rises with the square of the input, which cancels the cubic term of its output current (after
"Design of Linear CMOS Transconductance Elements for Alpha-Power Law Based MOSFETs and an
Automatic Compensation Technique for Temperature", sections 3 and 4). A 4-bit code on pins
trims the centre frequency; a constant-gm bias with a temperature-corrected reference holds it.

Every block is built as transistors (hand-written SPICE). The unit transconductor, `gm_cell`,
is drawn in Magic from the kit's device generators (`layout/gm_cell.tcl`); it passes the kit's
KLayout DRC deck, Magic's full rules and LVS, and its capacitance-only extraction stands in
every instance of every filter bench. The whole filter is judged at five corners (the slow and
fast transistors each with low and high R and C), over -40/85 C and 1.71/1.89 V, and over 30
fixed-seed mismatch samples at typical. A Verilog-A model of the unit (`model/gm_unit.va`),
fitted at each corner from the drawn unit's current at fc, builds a model filter that agrees
with the transistors' THD at 100 mV within 0.9 dB at the five corners. The production trim procedure
(`olatune/procedure.py`) finds each die's code by successive approximation and verifies it
against a window guard-banded by the held code's drift; the window is wider than every step of
the code, so a die anywhere between the corners finds a code in it. The datasheet is `doc/datasheet.md`;
what is not met stands in `signoff/pending`.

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
| `cells/gm_pair.spice` | lvt pair with a short, wide cascoded PMOS mirror load and a zero on the mirror pole |
| `cells/gm_tail.spice` | tail: R and R1 to a foot held by a flipped voltage follower of the input CM; the quiescent loop |
| `cells/ota_miller.spice` | two-stage Miller op-amp of the quiescent loop |
| `cells/gm_ref.spice` | the unit's own reference: copies of the sense diode fed from `vtn`, and the follower sources' diode |
| `cells/gm_casc.spice` | the unit's cascode level |
| `cells/gm_cell.spice` | the unit: two pairs and two tails, inputs crossed |
| `cells/cmfb.spice` | resistive-sense CMFB with MIM bypass and a slow integrating path |
| `cells/cm_ref.spice` | the 1.1 V common-mode reference |
| `cells/bias_cgm.spice` | constant-gm beta multiplier with start-up; iref |
| `cells/trim_dac.spice` | 4-bit trim: a beta multiplier of the pair's device whose resistor is the code, temperature-corrected |
| `cells/bpf.spice` | the filter (10 units, 2 CMFBs, cm_ref, bias, DAC, integrating MIMs) |
| `layout/gm_cell.tcl` | the unit's layout: kit devices placed and wired in batch Magic (`make layout`) |

`doc/blocks.md` gives the interfaces and each block's working, `doc/design_review.rst` the
design review's findings and the runs that show them, `doc/design-notes.md` each design failure
met and its fix, `doc/attempts/` the recorded attempts at rows still open.

## Results

The datasheet, `doc/datasheet.md`, holds the table of every row at the five corners, the
untrimmed fc at every code, the trim, THD against amplitude, the model and what is not met,
each from one whole run of `make signoff` (`signoff run signoff/olatune.toml`) and written by
`scripts/datasheet.py`. Every filter bench runs the drawn unit's capacitance-only extraction in
all of its instances (the other blocks are schematic). In short, from that run: the trimmed
fc holds 9.60 to 10.36 MHz over the five corners, -40/85 C and 1.71/1.89 V with the code held,
and moves at most 0.93 % over the supply; the verify window (9.87 to 10.53 MHz) is 1.20 to
1.49 % wider than the largest step between codes, so a die anywhere between the corners finds a
code (none of 2001 positions a corner rejected), and all 30 mismatch samples are verified
within one code of nominal; the gain at fc -1.29 to -0.05 dB, Q 3.46 to 3.92; THD at 100 mV
-63.0 to -79.7 dBc at each corner's own temperature and supply (the model's at 250 mV -45.2 to
-62.4 dBc, against -43.5 to -62.4 dBc on the transistors, at each corner's own temperature and
supply); the model agrees with the transistors at 100 mV within 0.46 dB at tt; PSRR 40.6
dB, worst of 30 samples; noise 268 to 375 uV rms; 1.067 mW at tt. Every device of the unit
keeps at least 68 mV of V_DS - V_dsat at the slow and cold corners over the node CM's window
and 3 sigma of the pair's threshold. Not met (`signoff/pending`): the trim step (4.54 to 5.07
%), the drift of the held code (-4.68 % at worst, limit +-3 %), the gain against the die without
mismatch (0.82 dB), the gain and Q centred over T and V, the model's two-tone IM3 at slow_lowrc
(4.20 dB), and the stretch PSRR (45 dB).

The filter's sign-off took 2150 s in `.ci/run` on a clean clone on 8 cores (over the 30-minute
aim; the whole `.ci/run` about 36 minutes, on a machine shared with other simulations); its
longest benches, in wall time among the others running beside them: the trim (25 runs, the
five corners with the code held at four T and V points each, about 1660 s), the 30 mismatch
samples of psrr (about 890 s), thd (about 640 s), the model (about 470 s) and the CM loops
(about 430 s); the planted faults add 204 s.

The drawn unit alone (`signoff run signoff/gm_cell.toml`): zero errors in the kit's KLayout deck
and Magic's full rules, LVS 69 devices and 9 ports matched, 11521 um2 (107.26 x 107.42 um),
858.3 fF of wiring, lag 0.21 to 0.58 deg at 10 MHz. Outside CI, each block's shortest bench ran
once with the drawn unit at ss 85 C and ff -40 C, 1.71 V, with high and low R and C (`signoff
sim signoff/olatune.toml BENCH --corner C --at temp=T --at vdd=1.71`): every row of cell_thd,
tail_loop, startup and the block benches is met there (the unit's THD improvement 9.1 to 10.7
dB), the unit lags 1.11 deg at ff, -40 C, low R C, and the headroom stand-in cannot reach its
current at ss 85 C, high R C nor at ff -40 C, high R C; the trim bench at slow_cold, -40 C,
1.68 V (below the range) holds 9.782 MHz (`signoff/pending`, crossings).

## Layout of the unit

![gm_cell, drawn](doc/plots/gm_cell_layout.png)

(generated by `scripts/layout_png.py` from `build/layout/gm_cell.gds`, `make layout`)

`layout/gm_cell.tcl` places each device from the kit's generators and wires it by hand:
mirror and cascode rows at the top, the lvt pair row, the tail row, the op-amps at the bottom,
cell a the mirror image of cell b about the vertical axis, the shared reference on the axis
(`doc/blocks.md`, Layout of gm_cell). The drawn unit against its schematic (`signoff sim
signoff/olatune.toml cell_thd` and `trim`, five corners, with and without `--schematic`):

| corner | unit lag at 10 MHz, deg | trimmed gain at fc, dB | Q | chosen code | untrimmed fc, all codes |
|---|---|---|---|---|---|
| tt | 0.34 -> 0.37 | -0.82 -> -0.81 | 3.63 -> 3.64 | 8 -> 8 | -1.51 to -1.58 % |
| slow_cold | 0.21 -> 0.21 | -0.79 -> -0.83 | 3.65 -> 3.64 | 13 -> 14 | -1.34 to -1.41 % |
| fast_hot | 0.52 -> 0.58 | -0.79 -> -0.74 | 3.63 -> 3.65 | 2 -> 2 | -1.69 to -1.79 % |
| slow_lowrc | 0.48 -> 0.51 | -0.74 -> -0.71 | 3.65 -> 3.66 | 2 -> 2 | -1.72 to -1.78 % |
| fast_highrc | 0.28 -> 0.30 | -0.86 -> -0.89 | 3.63 -> 3.62 | 13 -> 14 | -1.34 to -1.41 % |

Gain and Q at each corner's own temperature and supply. The sense net carries 5.75 fF of
wiring (budget 10 fF, design review F11); the unit's inputs and outputs add a few fF to the
integrating nodes, which lowers fc at every code.

![Trimmed response](doc/plots/response.png)
![Untrimmed fc at every code](doc/plots/fc_codes.png)

## Tools the project needs

- `signoff`, the project's sign-off (`signoff help`). Its verdict is its last line; only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is on the pending
  list, `signoff/pending`, which CI prints.
- ngspice (45) with OSDI, OpenVAF (the model), Magic (with the kit's `sky130A.magicrc`), the SKY130 kit under `$PDK_ROOT` (its
  `libs.tech/combined` models and device generators), Python 3.11 with numpy, scipy, pytest and
  matplotlib (`requirements.txt`), make; KLayout's Python module for the layout's PNG.

## Use

Set-up, then the main job (the filter at typical: the trim procedure, the trimmed response,
THD):

    make setup
    make filter

The layout (batch Magic; GDS, .mag files and the log go to `build/` only) and the model
(OpenVAF; `build/model/gm_unit.osdi`):

    make layout
    make model

The test command (pytest, the layout, the model, then the whole sign-off of the filter and of
the drawn unit alone, which prints the pending list, each run's time and verdict):

    make test

`.ci/run` installs what the project uses and runs `make test`. While designing, one bench at
one corner: `signoff sim signoff/olatune.toml BENCH --corner tt`.

Every filter bench is a plain ngspice deck, `benches/filter_*.sp`, that runs by hand from the
project's root on the schematic at tt, 27 C and 1.8 V, with the code in its `.param code`
line (another process corner: the `.lib` line's section; another temperature or supply: `.temp`
and `.param vdd`):

    ngspice benches/filter_ac.sp        response at one code (filter_ac.txt)
    ngspice benches/filter_codes.sp     response at every code (filter_code0.txt ...)
    ngspice benches/filter_thd.sp       9.2 us at fc, .param amp and fin (filter_thd.txt)
    ngspice benches/filter_psrr.sp      differential and supply gain at fc (set fhz)
    ngspice benches/filter_noise.sp     output noise, 1 to 100 MHz
    ngspice benches/filter_power.sp     supply currents from a transient
    ngspice benches/filter_loading.sp   CMFB loading of a node over Gm3
    ngspice benches/filter_cmloop.sp    CM loop gains (first: python3 benches/filter_bench.py probe)

They share one fixture, `benches/filter_fixture.spice`: the code pins from `.param code`, the
1 kOhm differential source at 1.1 V, the next stage's replica unit and 50 fF a side. The
command benches (`benches/filter_bench.py`, run by signoff) put the run's corner, mismatch
sample and netlists in place of the deck's own models and cells, run the production trim
procedure for the code, and keep only the search, the FFT and the figures.

The production trim procedure is `olatune/procedure.py`: it reads fc from an AC response,
finds the code at 27 C and 1.8 V by successive approximation (four measurements, five at the
low end), verifies it against 9.4 to 10.6 MHz narrowed by the held code's worst drift and a
10 mV tester error (design review F12), and reports the drift of the held code at -40/85 C and
1.71/1.89 V; it refuses a missing, garbled or non-monotonic measurement. Alone:
`python3 -m olatune.procedure fc filter_ac.txt`, `python3 -m olatune.procedure window --lo 9.4
--hi 10.6 --drift-lo -4.68 --drift-hi 0.56 --supply-err-mv 10 --supply-pct-per-mv 0.0103`.
`window_fit_pct` and `rejected_share` judge that window against a corner's sixteen-code table
(the window's width less the largest step; the share of die positions, the table scaled across
its range, that the procedure rejects).

`python3 scripts/datasheet.py` rewrites the tables and plots of `doc/datasheet.md` from the
folder of a whole run (`build/signoff/olatune`); `python3 scripts/layout_png.py` the layout's
PNG from `build/layout/gm_cell.gds`.

## Layout of the repository

- `cells/` blocks, one a file; `benches/` plain ngspice decks (block benches, the filter's
  decks and their fixture), `filter_bench.py`, the command bench of the whole filter, and
  `model_bench.py`, the model's.
- `model/` the Verilog-A unit (`gm_unit.va`) and the model filter (`bpf_model.spice`).
- `olatune/` Python: `thd.py` (THD and IM3 by an FFT over whole periods), `trim.py` (the pick
  over all sixteen codes, for the step and range rows), `procedure.py` (the production trim and
  the window's fit to the code grid), `fit.py` (the model's fit from the unit's records),
  `records.py` (the text records' data lines). `benches/benchlib.py` is what the two command
  benches share (the run's settings, ngspice sessions, printed figures). `tests/` their pytest
  cases; inputs the project writes in `tests/cases/`, with the scripts that generate them.
- `layout/gm_cell.tcl` the unit's layout script. `signoff/` the filter's configuration
  (`olatune.toml`), the drawn unit's (`gm_cell.toml`), the locked limits (a copy of the
  specification's lock) and the pending list. `tests/faults/` deliberate test bugs, each a patch that the sign-off applies
  to a copy and that a row must catch.
