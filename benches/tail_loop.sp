* tail_loop
.include cells/gm_cell.spice
vdd vdd 0 {vdd}
* vtn and vbias stand-ins; itn is searched below
xtn vtn vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
itn vdd vtn 3.5u
ib vdd vbias 1u
xbias vbias vbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mim probe: the corner's capacitance ratio sets the trimmed g_d
xct ct 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vct ct 0 dc 0 ac 0
vinp inp 0 dc 1.1 ac 0
vinn inn 0 dc 1.1 ac 0
rcp inp vcm 500k
rcn inn vcm 500k
voutp outp 0 1.1
voutn outn 0 1.1
* the unit from its children; the probe breaks cell a's sense net
xcasc vcasc vbias vdd 0 gm_casc
xref vref vsrc vtn vcasc vdd 0 gm_ref
xpa inp inn outp pa sax vdd 0 vcasc gm_pair
vprobe sax say dc 0 ac 0
iprobe 0 sax dc 0 ac 0
vz pt pa dc 0
iz 0 pt dc 0 ac 0
xta pt say vcm vref vsrc vtn vdd 0 gm_tail
xpb inn inp outn pb sb vdd 0 vcasc gm_pair
xtb pb sb vcm vref vsrc vtn vdd 0 gm_tail
.control
* trimmed g_d at 10 MHz: 23.6 uS times the corner's mim ratio (0.206 pF nominal)
alter @vct[acmag] = 1
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac lin 1 10meg 10meg
let cr = abs(i(vct))/(2*pi*10e6)/2.0604e-13
let gt = 23.6e-6*cr
set gts = "$&gt"
set ipv = 3.5e-6
repeat 5
  alter itn dc = $ipv
  ac lin 1 10meg 10meg
  let g = abs(i(voutp)-i(voutn))/2
  let ipn = $ipv*($gts/g)*($gts/g)
  set ipv = "$&ipn"
end
alter itn dc = $ipv
alter @vct[acmag] = 0
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
op
print v(sax) v(vref) v(pa) v(xta.f) v(xta.q) v(xta.y) v(xta.g)
let ipu = $ipv*1e6
echo "ip_ua = $&ipu"
alter @vprobe[acmag] = 1
ac dec 40 100 100meg
let v1 = v(sax)
let i1 = i(vprobe)
set pl = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 100meg
let v2 = v(sax)
let i2 = i(vprobe)
let v1 = {$pl}.v1
let i1 = {$pl}.i1
let tl = -1/(1-1/(2*(i1*v2 - v1*i2) + v1 + i2))
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf when tdb=0 fall=1
meas ac phu find tph at=ugf
meas ac g20 find tdb at=20e6
meas ac gdc find tdb at=100
let pm = 180 + phu
* margin in (-180, 180]: cph runs on past +-180
while pm > 180
  let pm = pm - 360
end
while pm <= -180
  let pm = pm + 360
end
let ugfk = ugf/1000
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugfk"
echo "gain_20mhz_db = $&g20"
echo "gain_dc_db = $&gdc"
wrdata tail_loop_t.txt tdb tph
alter @iprobe[acmag] = 0
alter @iz[acmag] = 1
ac dec 20 10k 100meg
let it = 1 - i(vz)
let zt = abs(v(pt)/it)
let zf = abs(v(xta.f)/it)
meas ac zt100k find zt at=100e3
meas ac zt1m find zt at=1e6
meas ac zt20m find zt at=20e6
meas ac zf1m find zf at=1e6
meas ac ztmax max zt from=1e6 to=20e6
let k = 1e-3
let a1 = zt100k*k
let a2 = zt1m*k
let a3 = zt20m*k
let a5 = zf1m*k
let a7 = ztmax*k
echo "ztail_100khz_kohm = $&a1"
echo "ztail_1mhz_kohm = $&a2"
echo "ztail_20mhz_kohm = $&a3"
echo "ztail_max_1_20mhz_kohm = $&a7"
echo "zfoot_1mhz_kohm = $&a5"
wrdata tail_loop_z.txt zt zf
.endc
.end
