* olatune filter: differential psrr at fc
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
.param vcm_in=1.1 amp=0 fin=10meg acin=0.5 acdd=0
.options klu
.control
set num_threads=1
set fhz = 10meg
optran 1 1 1 1u 500u 0
ac lin 1 $fhz $fhz
let adm = mag(v(outp)-v(outn))
echo "adm = $&adm"
alter vsp acmag=0
alter vsn acmag=0
alter vdd acmag=1
ac lin 1 $fhz $fhz
let aps = mag(v(outp)-v(outn))
echo "aps = $&aps"
.endc
.end
