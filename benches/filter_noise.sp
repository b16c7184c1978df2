* olatune filter: output noise 1 to 100 MHz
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
* no klu: it breaks .noise
.control
set num_threads=1
optran 1 1 1 1u 500u 0
noise v(outp,outn) vsp dec 40 1meg 100meg
setplot noise2
echo "onoise = $&onoise_total"
.endc
.end
