* olatune filter: thd at fc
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
.param vcm_in=1.1 amp=0.1 fin=10meg acin=0 acdd=0
.options klu
.control
set num_threads=1
set wr_singlescale
* at the default reltol the harmonics of a -50 dBc record read about 0.4 dB off
option reltol=1e-5
optran 1 1 1 1u 500u 0
* 7 us to settle: the tail loops' start transient is in the record until then
* (hd2 -75 dBc at 3.4 us, -104 dBc at 7 us, tt); 20 whole periods at 9.4 to 10.6 MHz after it
tran 1n 9.2u 0 1n
wrdata filter_thd.txt v(outp)-v(outn)
.endc
.end
