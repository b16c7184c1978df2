* tail_loop: loop gain of a unit's quiescent-current loop (Tian probe), unit in its working bias
* The unit is built from its children (as gm_cell builds it) so that the probe can sit in
* cell A's sense net, between the mirror diode (driver) and the tail's op-amp input (load).
* Stand-ins: vtail from a pfet W=4 L=0.5 diode fed 3.5 uA, vbias from an nfet W=1 L=2 diode
* fed 1 uA, vcm from a resistive sense of the input pins, outputs held at 1.1 V.
.include cells/gm_cell.spice
vdd vdd 0 {vdd}
xref vtail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref vtail 0 3.5u
ib vdd vbias 1u
xbias vbias vbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the cascode gate level of the copies below, as a unit makes it
xcasc vcasc vbias vdd 0 gm_casc
vinp inp 0 1.1
vinn inn 0 1.1
rcp inp vcm 500k
rcn inn vcm 500k
voutp outp 0 1.1
voutn outn 0 1.1
* unit = two cells with inputs crossed; the probe breaks cell A's loop at sense
xpa inp inn outp pa sax vdd 0 vcasc gm_pair
vprobe sax say dc 0 ac 1
iprobe 0 sax dc 0 ac 0
* ammeter between cell A's pair and its tail, and an AC current into the tail's P, for the
* tail impedance seen by the pair: Z = v(pt) / (i injected - i to the pair side)
vz pt pa dc 0
iz 0 pt dc 0 ac 0
xta pt say vcm vtail vbias vdd 0 gm_tail
xpb inn inp outn pb sb vdd 0 vcasc gm_pair
xtb pb sb vcm vtail vbias vdd 0 gm_tail
.control
op
print v(sax) v(vtail) v(pa) v(xta.f)
ac dec 40 100 100meg
let v1 = v(sax)
let i1 = i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 100meg
let v2 = v(sax)
let i2 = i(vprobe)
let tl = -1/(1-1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf when tdb=0 fall=1
meas ac phu find tph at=ugf
meas ac g20 find tdb at=20e6
meas ac gdc find tdb at=100
let pm = 180 + phu
let ugfk = ugf/1000
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugfk"
echo "gain_20mhz_db = $&g20"
echo "gain_dc_db = $&gdc"
wrdata tail_loop_t.txt tdb tph
* tail impedance seen by the pair (R + Z_F) and the foot's share Z_F
alter @iprobe[acmag] = 0
alter @iz[acmag] = 1
ac dec 20 10k 100meg
let it = 1 - i(vz)
let zt = abs(v(pt)/it)
let zf = abs(v(xta.f)/it)
meas ac zt100k find zt at=100e3
meas ac zt1m find zt at=1e6
meas ac zt20m find zt at=20e6
meas ac zf100k find zf at=100e3
meas ac zf1m find zf at=1e6
meas ac zf20m find zf at=20e6
meas ac ztmax max zt from=1e6 to=20e6
let k = 1e-3
let a1 = zt100k*k
let a2 = zt1m*k
let a3 = zt20m*k
let a4 = zf100k*k
let a5 = zf1m*k
let a6 = zf20m*k
let a7 = ztmax*k
echo "ztail_100khz_kohm = $&a1"
echo "ztail_1mhz_kohm = $&a2"
echo "ztail_20mhz_kohm = $&a3"
echo "ztail_max_1_20mhz_kohm = $&a7"
echo "zfoot_100khz_kohm = $&a4"
echo "zfoot_1mhz_kohm = $&a5"
echo "zfoot_20mhz_kohm = $&a6"
wrdata tail_loop_z.txt zt zf
.endc
.end
