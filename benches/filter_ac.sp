* olatune filter: response at a code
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
set wr_singlescale
set ppd = 400
* the tail loops settle in about 300 us
optran 1 1 1 1u 500u 0
ac dec $ppd 3meg 30meg
let hd = v(outp)-v(outn)
wrdata filter_ac.txt real(hd) imag(hd)
.endc
.end
