* cm_ref
.include cells/cm_ref.spice
.param tr=1u v0={vdd} i0=1u
* v0 = vdd and i0 = 1 uA for the operating point; both from 0 for the ramps
Vdd vdd 0 dc {vdd} ac 1 pwl(0 {v0} {tr} {vdd})
* vbias stand-in: the reference device fed 1 uA, rising with the supply
Ibr 0 vbias dc 1u pwl(0 {i0} {tr} 1u)
XMbr vbias vbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vm vdd vddr 0
X1 vcmref vbias vddr 0 cm_ref
* two gate loads, as in the filter
XG1 0 vcmref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XG2 0 vcmref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.control
set noaskquit
op
let vcmref_v = v(vcmref)
let i_ua = i(Vm)*1e6
echo "vcmref_v = $&vcmref_v"
echo "i_ua = $&i_ua"
echo "v_x = $&v(x1.x)"
echo "v_y = $&v(x1.y)"
echo "v_s = $&v(x1.s)"
echo "v_na = $&v(x1.na)"
echo "v_nb = $&v(x1.nb)"
echo "v_d2 = $&v(x1.d2)"
echo "v_su = $&v(x1.su)"
echo "v_bias = $&v(vbias)"
let lo0 = 0.99*v(vcmref)
let hi0 = 1.01*v(vcmref)
set lo = "$&lo0"
set hi = "$&hi0"
dc Vdd 1.71 1.89 0.01
let n = length(v(vcmref)) - 1
let vcmref_171_v = v(vcmref)[0]
let vcmref_189_v = v(vcmref)[n]
let sens_mv_per_v = (vcmref_189_v - vcmref_171_v)/0.18*1e3
echo "vcmref_171_v = $&vcmref_171_v"
echo "vcmref_189_v = $&vcmref_189_v"
echo "sens_mv_per_v = $&sens_mv_per_v"
ac dec 20 100 100meg
let psrr = db(v(vcmref))
meas ac psrr_dc_db find psrr at=1k
meas ac psrr_10mhz_db find psrr at=10meg
noise v(vcmref) Vdd lin 1 10meg 10meg
let noise_10mhz_nv = onoise_spectrum*1e9
echo "noise_10mhz_nv = $&noise_10mhz_nv"
noise v(vcmref) Vdd dec 20 1meg 100meg
let noise_rms_uv = onoise_total*1e6
echo "noise_rms_uv = $&noise_rms_uv"
* ramps: 1 us, 10 us and 100 us from 0 V, all nodes from 0 V; vcmref within 1 % of its
* operating point 20 us after vdd reaches 1.71 V and at the end
set started = 1
set tworst = 0
set k = 1
foreach trv 1e-6 1e-5 1e-4
  alterparam tr=$trv
  alterparam v0=0
  alterparam i0=0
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
  let vr = v(vcmref)
  let outb = (vr lt $lo) | (vr gt $hi)
  meas tran t171 when v(vdd)=1.709 cross=1
  meas tran tlast when outb=0.5 cross=last
  let tchk = t171 + 20e-6
  meas tran vchk find vr at=$&tchk
  meas tran vend find vr at=$tend
  let ok = (vchk ge $lo) & (vchk le $hi) & (vend ge $lo) & (vend le $hi)
  if ok = 0
    set started = 0
  end
  let ts = (tlast - t171)*1e6
  if ts < 0
    let ts = 0
  end
  echo "t_settle_us_$k = $&ts"
  let kk = $k + 1
  set k = "$&kk"

  let tw = $tworst
  if ts > tw
    set tworst = "$&ts"
  end
end
echo "started = $started"
echo "t_start_us = $tworst"
.endc
.end
