* olatune filter: supply power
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
* copies on their own supplies, biased from the filter's nets: one unit, one cmfb, the bias
* with its dac at the same code, the cm reference
vcmh cmh 0 dc 1.1
vddu vddu 0 dc {vdd}
xpu cmh cmh cmh cmh cmh vtn vbias vddu 0 gm_cell
vddc vddc 0 dc {vdd}
xpc cmh cmh pcv vcmref vbias vddc 0 cmfb
vddb vddb 0 dc {vdd}
xpb pvb piref vddb 0 bias_cgm
xpd d3 d2 d1 d0 piref pvt vddb 0 trim_dac
xpr pvcmr pvb vddb 0 cm_ref
.control
set num_threads=1
optran 1 1 1 1u 500u 0
* idle current from a transient: a failed operating point would silently become one
tran 5n 3u 0 5n
meas tran iavg avg i(vdd) from=2u to=3u
meas tran iu avg i(vddu) from=2u to=3u
meas tran ic avg i(vddc) from=2u to=3u
meas tran ib avg i(vddb) from=2u to=3u
.endc
.end
