* olatune filter: response at every code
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
.param code=0
.param vcm_in=1.1 amp=0 fin=10meg acin=0.5 acdd=0
.options klu
.control
set num_threads=1
set wr_singlescale
optran 1 1 1 1u 500u 0
* code pins at the search's 1.8 V
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let l3 = 1.8*floor($c/8)
  let l2 = 1.8*(floor($c/4)-2*floor($c/8))
  let l1 = 1.8*(floor($c/2)-2*floor($c/4))
  let l0 = 1.8*($c - 2*floor($c/2))
  alter vd3 dc = $&l3
  alter vd2 dc = $&l2
  alter vd1 dc = $&l1
  alter vd0 dc = $&l0
  ac dec 100 3meg 30meg
  let hd = v(outp)-v(outn)
  wrdata filter_code{$c}.txt real(hd) imag(hd)
end
.endc
.end
