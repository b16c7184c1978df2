* gm_cell: the linearised transconductor unit of Olatune.
* Ports: inp inn outp outn vcm vtail vbias vdd vss
* A positive unit pushes g_d (v_inp - v_inn) into outp and the opposite into outn,
* g_d = 23.6 uS at tt (I_SS = 7 uA per cell, V_ov about 0.3 V).
* Two single-ended cells (gm_pair + gm_tail each) with their inputs crossed: the
* transconductor paper's Fig. 4. About 41 uA from vdd at tt, code 9 (power, tt; limit 50 uA).
* Children are included root-relative; signoff inlines them.
.include cells/gm_pair.spice
.include cells/gm_tail.spice
.include cells/ota_miller.spice
.include cells/gm_casc.spice
.subckt gm_cell inp inn outp outn vcm vtail vbias vdd vss
* cell A: inp on its diode side -> +g_d v_id into outp
xpa inp inn outp pa sa vdd vss vcasc gm_pair
xta pa sa vcm vtail vbias vdd vss gm_tail
* cell B: inputs crossed -> -g_d v_id into outn
xpb inn inp outn pb sb vdd vss vcasc gm_pair
xtb pb sb vcm vtail vbias vdd vss gm_tail
* the cascode gate level of both cells' mirror outputs
xcasc vcasc vbias vdd vss gm_casc
.ends gm_cell
