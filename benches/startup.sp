* startup
.include cells/bias_cgm.spice
.param tr=1u v0={vdd}
* v0 = vdd for the operating point (running current); v0 = 0 for the ramps
Vdd vdd 0 pwl(0 {v0} {tr} {vdd})
X1 vbias iref vdd 0 bias_cgm
* replica of the vbias convention device (nfet_01v8 W=1 L=2) through an ammeter
Vm vdd dm 0
XMR dm vbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* iref load: trim_dac itself, code 8 (d3 = vdd)
.include cells/trim_dac.spice
X2 vdd 0 0 0 iref vtn vdd 0 trim_dac
* I_p: a unit's nfet W=2 L=4 copy of vtn through an ammeter
Vmc vdd nc 0
XMNC nc vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
* long transient op, as in the filter benches
optran 1 1 1 1u 500u 0
set noaskquit
save i(Vm) i(Vmc) v(vdd) @m.x1.xmsu.msky130_fd_pr__nfet_01v8[id] @m.x1.xmsk.msky130_fd_pr__nfet_01v8[id] @m.x1.xmpd.msky130_fd_pr__nfet_01v8[id]
op
let irun_ua = i(Vm)*1e6
let ileg_na = (@m.x1.xmsu.msky130_fd_pr__nfet_01v8[id] + @m.x1.xmsk.msky130_fd_pr__nfet_01v8[id] + @m.x1.xmpd.msky130_fd_pr__nfet_01v8[id])*1e9
let thr0 = 0.9*i(Vm)
let hi0 = 1.1*i(Vm)
echo "i_run_ua = $&irun_ua"
echo "i_leg_na = $&ileg_na"
let legpct = ileg_na/irun_ua/10
echo "leg_pct = $&legpct"
set thr = "$&thr0"
let thrd0 = 0.9*i(Vmc)
let hid0 = 1.1*i(Vmc)
set thrd = "$&thrd0"
set hid = "$&hid0"
set dstarted = 1
set hi = "$&hi0"
set started = 1
set tworst = 0
* ramps 1 us to 1 ms, from 0 V (uic)
foreach trv 1e-6 1e-5 1e-4 1e-3
  alterparam tr=$trv
  alterparam v0=0
  reset
  let tstop0 = $trv + 40e-6
  let tend0 = $trv + 39.9e-6
  let tmx0 = $trv/400
  if tmx0 > 0.1e-6
    let tmx0 = 0.1e-6
  end
  set tstop = "$&tstop0"
  set tend = "$&tend0"
  set tmx = "$&tmx0"
  tran 5n $tstop 0 $tmx uic
  let ib = i(Vm)
  meas tran t171 when v(vdd)=1.709 cross=1
  meas tran tlast when ib=$thr cross=last
  let tchk = t171 + 20e-6
  meas tran ichk find ib at=$&tchk
  meas tran iend find ib at=$tend
  let ok = (ichk ge $thr) & (ichk le $hi) & (iend ge $thr)
  if ok = 0
    set started = 0
  end
  let ts = (tlast - t171)*1e6
  let tw = $tworst
  if ts > tw
    set tworst = "$&ts"
  end
  let iv = i(Vmc)
  meas tran ivchk find iv at=$&tchk
  meas tran ivend find iv at=$tend
  let okd = (ivchk ge $thrd) & (ivchk le $hid) & (ivend ge $thrd)
  if okd = 0
    set dstarted = 0
  end
  let ichk_ua = ichk*1e6
  echo "ramp $trv: t171 = $&t171 tlast = $&tlast ichk_ua = $&ichk_ua ok = $&ok"
end
echo "started = $started"
echo "dac_started = $dstarted"
echo "t_start_us = $tworst"
.endc
.end
