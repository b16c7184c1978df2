# Olatune blocks and their interfaces

The conventions every block of `cells/` keeps, so that blocks designed apart fit together in
`bpf`. Sizes and the reasons for them stand beside the devices in each block's file.

## Supplies, levels, kit devices
- `vdd` 1.71 to 1.89 V (1.8 V nominal), `vss` = 0 V. Temperature -40 to 85 C.
- Devices: `sky130_fd_pr__nfet_01v8_lvt`, `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8`,
  `sky130_fd_pr__cap_mim_m3_1`, `sky130_fd_pr__res_high_po` only (L of an lvt device >= 0.42 um).
  Matched devices are separate instances or scaled W, never `m` (copies made with `m` share one
  mismatch draw). Give MOS junction areas (ad, as, pd, ps).
- Signal common mode: 1.1 V at every integrating node and at the input pins (`vcmref`).

## Shared bias nets
| net | made by | meaning | load allowed |
|---|---|---|---|
| `vbias` | bias_cgm | NMOS bias: an `nfet_01v8` W = 1 um, L = 2 um, source at vss, gate at `vbias`, carries I_B = 1 uA at tt, 27 C (constant-gm: I_B scales as 1/R^2, so gm scales as 1/R). Mirror it with L = 2 um and W scaled. | gates only |
| `vtn` | trim_dac | tail reference: an `nfet_01v8` W = 2 um, L = 4 um diode, source at vss, gate at `vtn`, carries I_p, the quiescent current of one device of a unit's pair (`nfet_01v8_lvt` W = 0.42 um, L = 1 um) at the trimmed g_d, about 3.4 uA at tt for a mid code. Its value follows the trim code. Each unit copies it into its own reference (gm_ref). | gates only |
| `vcmref` | cm_ref | 1.1 V, held over supply, temperature and process, filtered | gates only |
| `vcm` (of a unit) | the CM sense that feeds the unit's inputs | the common mode of the unit's input pair | gates only (F1) |
| `iref` | bias_cgm to trim_dac | the reference current that the DAC scales; the two blocks agree on it in their files | - |

## The unit, gm_cell
Ports `inp inn outp outn vcm vtn vbias vdd vss`. A positive unit: current
g_d (v_inp - v_inn) flows into `outp` and the opposite into `outn`; g_d = 23.6 uS at tt
(Gm_unit = 2 g_d = 47 uS, fully differential). Outputs are high impedance; their common mode is
held by the CMFB of the node they drive. Budget: at most 50 uA a unit (two tails, 25 uA each).

Two single-ended cells (gm_pair and gm_tail each), inputs crossed, share one reference (gm_ref)
and one cascode level (gm_casc). In gm_pair the lvt pair (W=0.42 L=1, the trim core's own
device) drives a cascoded PMOS mirror, short and wide (W=20 L=0.4) so that its V_sg, which is
the pair's drain level on the diode side, leaves the pair device at least 50 mV of V_DS - V_dsat
at 1.71 V, slow and cold, with the node anywhere in 1.1 V +- 50 mV; the diode side is the
cell's sense node. In gm_tail the
pair's common source p carries R to a foot F held by a flipped voltage follower of the input CM
(vcm on the follower's gates, R1 from F to its source), so the tail current rises with the
square of the input and cancels the pair's cubic term (the transconductor paper, sections 3
and 4); a slow loop (ota_miller, unity gain 52 to 73 kHz at three corners on the schematic)
steals current from the follower until the sense diode's V_sg equals the reference's. gm_ref
holds two copies of the cascoded sense diode, fed by copies of the trim diode on `vtn`: each
cell is matched to a reference inside its own unit, common-centroid with its two sense diodes.
gm_ref also holds the follower sources' own diode (xr3, W=6.8 L=0.85, in moderate inversion, on
net `vsrc`): copies of the weak-inversion mirror there turned vref's supply ripple into tail
current (design notes, gm_cell 20). A pfet in accumulation on the mirror's internal node puts a
zero on the mirror pole, so the unit lags 0.21 to 0.52 deg at 10 MHz over the five corners on
the schematic, and 0.21 to 0.58 deg drawn (its wiring adds the rest).

## trim_dac and bias_cgm
bias_cgm is a constant-gm nfet beta multiplier (K = 4, 1 uA) that makes `vbias` and sources
`iref` (about 21 uA at tt). trim_dac is a second beta multiplier built from the pair's own
device (eight copies against 64, K = 8) whose resistor is the trim code: g_d = c / R(code) for
that device at the pair's current density, so g_d follows 1/R over process, and the trim moves
R, not a current ratio. R(code) is a binary series chain (shorted bit by bit) and a parallel
group (added bit by bit), for near-equal steps in ln g_d. `iref` lands on a code-switched
resistor at R's foot: its drop against R's is the temperature correction. An lvt cascode, biased
from diodes on R's top, keeps M2's V_DS off vdd. `vtn` is one copy's current into the
nfet W=2 L=4 diode, bypassed to vss by 3.2 pF. 98 uA for both blocks at tt.

## The code
`d3 d2 d1 d0` are static CMOS levels (vss or vdd), binary, d3 the MSB. The centre frequency
rises at every step of the code, at every corner.

## cmfb
Ports `p n vcm vcmref vbias vdd vss`. A resistive sense (2 x 1.3 MOhm of 0.35 um strips, a
0.39 pF MIM across each half) feeds a 4 uA pair whose two halves drive equal CM currents into both nodes (the fast
path: CM unity gain 3 to 4.2 MHz, 81 to 84 deg of margin in the block bench). A slow 0.3 uA
integrator of vcmref - vcm drives the pair's other gate and adds 44 dB of DC gain, so a 4 uA CM
imbalance leaves the node within a few mV of vcmref; its 2 pF MIM to vss keeps its doublet near
0.2 MHz, far below the crossover. The sense loads a node by 0.018 to 0.035 of Gm3 in the whole filter. 14 uA.

## cm_ref
Ports `vcmref vbias vdd vss`. A weak-inversion nfet PTAT core (M2 = 8 x M1, R0 two resistor
units, an lvt cascode on vbias) and a long PMOS mirror give 2 I_P into R2 (7 units) over a pfet
diode, in parallel with Rd (26 units): x = 0.79 V_sg + 0.21 (2 I_P Rd). R2 sets the temperature
slope and Rd the level. A 140 kHz RC filter feeds gates only. A start-up pfet feeds the core
until a mirror copy pulls its gate high. 2.7 to 5.2 uA; 1.1 V within -20.4 / +20.1 mV over the
five corners, -40/85 C and 1.71/1.89 V, the rest being the resistor corner acting through the
diode's current.

## Layout of gm_cell
`layout/gm_cell.tcl` (`make layout`, batch Magic) draws the unit from the kit's generated
devices into `build/layout/gm_cell.gds`, 107.26 x 107.42 um. Cell b is drawn once (`gm_half`)
and placed twice, mirrored about the vertical axis for cell a; what the two cells share
(gm_ref, gm_casc) sits on the axis. Every device is one finger in its own guard ring but the
cascodes (in the mirrors' well, no ring), the shunt (two fingers of W=8) and the op-amp's input
devices (four fingers of W=6); rows of like devices abut, so neighbouring rings coincide. From
the top:

- the accumulation capacitor of each cell (own n-well, on node x) above the mirror row;
- gm_ref's follower-source diode (xr3) on the axis above the reference pair;
- the mirror row, pfet W=20 L=0.4: from the axis out, gm_ref's two devices, then each cell's
  sense diode and mirror, strips in local interconnect; beside them each cell's three follower
  sources (W=6.8 L=0.85, two low and one above). The sense diodes of both cells and the
  reference pair are common-centroid about the axis. The cascode row sits under it, each
  cascode 1 um out from its mirror device; the cascode gates share one metal-1 bar (vcascode);
- a channel of tracks (sense on metal 4, then vref, y, out, so that out does not run beside
  sense), metal-2 lines down to it;
- the pair row, lvt W=0.42 L=1: dummy, follower, pair (diode side, out side), follower,
  dummy. Each side of the pair is a single 0.42 um finger, one copy of the trim core's
  device, so the pair cannot be split common-centroid (ABBA) without changing the unit: it is
  laid mirror-symmetric with the follower's two copies on either side, which are
  common-centroid about the pair;
- a channel (inputs, vcm, p, q, y, z), where the two cells' inputs cross on the axis;
- the tail row: R and R1 side by side, the shunt, the steal and its two caps, bottoms aligned;
- a channel to the op-amp (g, vtn, vref, sf, vdd, vss), and the op-amp (ota_miller, a
  45.6 x 46.9 um subcell: its two MIMs at the bottom, the pairs above them).

The sense filter resistor (0.35 um x 540 um, a 30-finger snake) sits beside the mirror rows in
their n-well (its body on vdd) with both ends at the sense track's level. Between the op-amps,
gm_ref's three trim-diode copies, gm_casc and its 10 x 10 um bypass MIM; vsrc runs on metal 4
along the axis. Ports are labelled on
metal in the top cell; vss is the only substrate tie (every p-tap ring and the dummies), every
n-well is tied by metal (vdd, or node x for the accumulation capacitor).

## The model

`model/gm_unit.va` (OpenVAF, `make model`) is one unit as its equations. The input difference
passes a delay-free pole, v_f = v_d / (1 + s tau), which gives the unit's lag at fc; its
differential short-circuit output current is i = (g1 + b2 v_e) v_f - a3 v_f^3 - a5 v_f^5, half
into `outp` and half out of `outn`, where v_e is v_f^2 through a 1.5 us low-pass: the tail
loops settle to a gain that rises with the mean square of the input, while a plain polynomial
only compresses it. Each output has g_o and c_out, each input c_in, all to the `ref` pin, and a
conductance on the output common mode alone stands in for the CMFB that holds each node pair.

`benches/model_bench.py` fits it at each corner from gm_cell itself (the drawn unit's
extraction), biased as in the filter by bias_cgm and trim_dac at the code that the production
trim finds for the transistor filter, each unit kind at its own input and output common mode
(gm4 from the source, gm3 and gm1 from the BP pair, gm2 from the LP pair; kinds whose common
modes agree within 1 mV share one fit). The unit's short-circuit current is recorded at the
transistor filter's fc for 25 to 350 mV peak after 5 us of settling; g1 and b2 come from the
fundamental, a3 and a5 from the third and fifth lines by least squares (their signs from the
line itself), tau, g_o, c_out and c_in from an AC run at fc. A DC sweep is never used: below
the tail loop's unity gain (tens of kHz) the loop holds each sensed device at its reference and
linearises the unit (design review F10). `model/bpf_model.spice` is bpf's topology of ten
model units with the kit's MIMs, the input CM sense and, on each node pair, its CMFB's load a
side (a conductance and a capacitance) measured at fc in the trimmed transistor filter through
ammeters on the CMFB's pins; the bench drives it from the same 1 kOhm source into a model replica and 50 fF, finds its own
fc, and prints THD against amplitude, a two-tone IM3 record and the 100 mV error against the
trimmed transistor filter at the same corner.
