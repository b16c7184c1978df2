* olatune filter: common-mode loops
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/gm_cell.spice
.include cells/cmfb.spice
.include cells/bias_cgm.spice
.include cells/trim_dac.spice
.include cells/cm_ref.spice
* bpf with a probe in each cmfb's sense node (python3 benches/filter_bench.py probe)
.include build/bpf_cmprobe.spice
.include benches/filter_fixture.spice
.temp 27
.param vdd=1.8
.param code=8
.param vcm_in=1.1 amp=0 fin=10meg acin=0.5 acdd=0
.options klu
.control
set num_threads=1
set wr_singlescale
optran 1 1 1 1u 500u 0
op
let vcmo_op = v(vcmo)
let cmbp = (v(outp)+v(outn))/2
let cmlp = (v(xdut.lpp)+v(xdut.lpn))/2
let vcmlp_op = v(xdut.vcm_lp)
echo "vcmo = $&vcmo_op"
echo "cmbp = $&cmbp"
echo "cmlp = $&cmlp"
echo "vcmlp = $&vcmlp_op"
* each cmfb's load a side at fc under the differential drive, through its pin ammeters
set fhz = 10meg
ac lin 1 $fhz $fhz
let ybp = i(v.xdut.xcmbp.vyp)/v(outp)
let ylp = i(v.xdut.xcmlp.vyp)/v(xdut.lpp)
let gl_bp = real(ybp)
let cl_bp = imag(ybp)/(2*pi*real(frequency))
let gl_lp = real(ylp)
let cl_lp = imag(ylp)/(2*pi*real(frequency))
echo "gl_bp = $&gl_bp"
echo "cl_bp = $&cl_bp"
echo "gl_lp = $&gl_lp"
echo "cl_lp = $&cl_lp"
* middlebrook's double injection at each probe: t = (tv ti - 1)/(tv + ti + 2)
alter @v.xdut.xcmbp.vzcm[acmag]=1
alter @i.xdut.xcmbp.izcm[acmag]=0
ac dec 20 10k 1g
let tv_bp = -v(vcmo)/v(xdut.xcmbp.vcm_k)
alter @v.xdut.xcmbp.vzcm[acmag]=0
alter @i.xdut.xcmbp.izcm[acmag]=1
ac dec 20 10k 1g
let ik = -i(v.xdut.xcmbp.vzcm)
let ti = (1 - ik)/ik
let tt = (ac2.tv_bp*ti - 1)/(ac2.tv_bp + ti + 2)
alter @i.xdut.xcmbp.izcm[acmag]=0
let tm_bp = mag(tt)
let tp_bp = 180*cph(tt)/pi
wrdata filter_cmloop_bp.txt tm_bp tp_bp
alter @v.xdut.xcmlp.vzcm[acmag]=1
alter @i.xdut.xcmlp.izcm[acmag]=0
ac dec 20 10k 1g
let tv_lp = -v(xdut.vcm_lp)/v(xdut.xcmlp.vcm_k)
alter @v.xdut.xcmlp.vzcm[acmag]=0
alter @i.xdut.xcmlp.izcm[acmag]=1
ac dec 20 10k 1g
let ik = -i(v.xdut.xcmlp.vzcm)
let ti = (1 - ik)/ik
let tt = (ac4.tv_lp*ti - 1)/(ac4.tv_lp + ti + 2)
alter @i.xdut.xcmlp.izcm[acmag]=0
let tm_lp = mag(tt)
let tp_lp = 180*cph(tt)/pi
wrdata filter_cmloop_lp.txt tm_lp tp_lp
.endc
.end
