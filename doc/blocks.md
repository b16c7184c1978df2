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
| `vtail` | trim_dac | PMOS tail reference: a `pfet_01v8` W = 4 um, L = 0.5 um, source at vdd, gate at `vtail`, carries the per-side quiescent current of one gm_pair, I_SS/2 (3.5 uA at tt for a mid code). Its value follows the trim code. | gates only |
| `vcmref` | bias_cgm | 1.1 V at 1.8 V (ratiometric to vdd is allowed: 0.611 vdd), filtered | gates only |
| `vcm` (of a unit) | the CM sense that feeds the unit's inputs | the common mode of the unit's input pair | gates only (F1) |
| `iref` | bias_cgm to trim_dac | the reference current that the DAC scales; the two blocks agree on it in their files | - |

## The unit, gm_cell
Ports `inp inn outp outn vcm vtail vbias vdd vss`. A positive unit: current
g_d (v_inp - v_inn) flows into `outp` and the opposite into `outn`; g_d = 23.6 uS at tt
(Gm_unit = 2 g_d = 47 uS, fully differential). Outputs are high impedance; their common mode is
held by the CMFB of the node they drive. Budget: at most 50 uA a unit (two tails, 25 uA each).

## The code
`d3 d2 d1 d0` are static CMOS levels (vss or vdd), binary, d3 the MSB. The centre frequency
rises at every step of the code, at every corner.
