* cm_reject
.include cells/gm_cell.spice
vdd vdd 0 {vdd}
* vtn and vbias stand-ins
xtn vtn vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
itn vdd vtn 3.5u
ib vdd vbias 1u
xbias vbias vbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the cascode gate level and the reference of the copies below, as a unit makes them
xcasc vcasc vbias vdd 0 gm_casc
xref vref vsrc vtn vcasc vdd 0 gm_ref
* input CM: 1.1 V, +20 mV step at 2 us (1 ns rise), both input pins
vcmin cm 0 pwl(0 1.1 2u 1.1 2.001u 1.12 100u 1.12)
rcp cm vcm 500k
rcn cm vcm 500k
* unit 1: R1 path working (vcm from the sense)
vo1p o1p 0 1.1
vo1n o1n 0 1.1
xpa cm cm o1p pa sa vdd 0 vcasc gm_pair
vma pa pat dc 0
xta pat sa vcm vref vsrc vtn vdd 0 gm_tail
xpb cm cm o1n pb sb vdd 0 vcasc gm_pair
xtb pb sb vcm vref vsrc vtn vdd 0 gm_tail
* unit 2: R1 path inert (vcm held at a fixed DC)
vcmfix vcmfix 0 1.1
vo2p o2p 0 1.1
xpc cm cm o2p pc sc vdd 0 vcasc gm_pair
vmc pc pct dc 0
xtc pct sc vcmfix vref vsrc vtn vdd 0 gm_tail
vo2n o2n 0 1.1
xpd cm cm o2n pd sd vdd 0 vcasc gm_pair
xtd pd sd vcmfix vref vsrc vtn vdd 0 gm_tail
.control
tran 5n 42u 0 10n
meas tran i1a find i(vma) at=1.9u
meas tran i1b find i(vma) at=3u
meas tran i1c find i(vma) at=42u
meas tran i2a find i(vmc) at=1.9u
meas tran i2b find i(vmc) at=3u
meas tran i2c find i(vmc) at=42u
meas tran i1pk max i(vma) from=2u to=4u
meas tran i2pk max i(vmc) from=2u to=4u
let k = 1e6
let d1 = (i1b - i1a)*k
let d2 = (i2b - i2a)*k
let d3 = (i1c - i1a)*k
let d4 = (i2c - i2a)*k
let d5 = (i1pk - i1a)*k
let d6 = (i2pk - i2a)*k
let i0 = i1a*k
echo "iss_before_ua = $&i0"
echo "dis_r1_1us_ua = $&d1"
echo "dis_nor1_1us_ua = $&d2"
echo "dis_r1_settled_ua = $&d3"
echo "dis_nor1_settled_ua = $&d4"
echo "dis_r1_peak_ua = $&d5"
echo "dis_nor1_peak_ua = $&d6"
.endc
.end
