* olatune filter: cmfb loading of a node
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/gm_cell.spice
.include cells/cmfb.spice
.include cells/bias_cgm.spice
.include cells/trim_dac.spice
.include cells/cm_ref.spice
.include cells/bpf.spice
.include benches/filter_fixture.spice
.temp 27
.param vdd=1.8
.param code=8
.param vcm_in=1.1 amp=0 fin=10meg acin=0 acdd=0
.options klu
* one cmfb on a driven node pair, and one unit's output on a held pair, from the filter's bias
vlp lp 0 dc 1.1 ac 0.5
vln ln 0 dc 1.1 ac 0.5 180
xcml lp ln vcml vcmref vbias vdd 0 cmfb
vup up 0 dc 1.1 ac 0.5
vun un 0 dc 1.1 ac 0.5 180
vuop uop 0 dc 1.1
vuon uon 0 dc 1.1
xunit up un uop uon vcmo vtn vbias vdd 0 gm_cell
.control
set num_threads=1
optran 1 1 1 1u 500u 0
ac lin 1 1meg 1meg
* real part of the cmfb's admittance over gm3 (one unit, 2 g_d)
let gnode = abs(real(i(vlp)))/0.5
let gm3 = 2*mag(i(vuop))
let lr = gnode/gm3
echo "load_ratio = $&lr"
echo "gm3 = $&gm3"
.endc
.end
