* gm_cell
.include cells/gm_pair.spice
.include cells/gm_tail.spice
.include cells/ota_miller.spice
.include cells/gm_casc.spice
.include cells/gm_ref.spice
.subckt gm_cell inp inn outp outn vcm vtn vbias vdd vss
* cell a: inp on the diode side
xpa inp inn outp pa sa vdd vss vcasc gm_pair
xta pa sa vcm vref vsrc vtn vdd vss gm_tail
* cell b: inputs crossed
xpb inn inp outn pb sb vdd vss vcasc gm_pair
xtb pb sb vcm vref vsrc vtn vdd vss gm_tail
xref vref vsrc vtn vcasc vdd vss gm_ref
xcasc vcasc vbias vdd vss gm_casc
.ends gm_cell
