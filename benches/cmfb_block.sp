* cmfb_block
.include cells/cmfb.spice

* vbias reference device, 1 uA; one ideal copy a block
Vbr  vdd_ref 0 {vdd}
Ibr  vdd_ref vbias 1u
XMbr vbias vbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Eba  vba 0 vbias 0 1
Ebb  vbb 0 vbias 0 1
Ebn  vbn 0 vbias 0 1
Ebc  vbc 0 vbias 0 1
Ebd  vbd 0 vbias 0 1
Vcm11 cm11 0 1.1

* A: the loop; AC current of 1 A into each node
VddA vdda 0 {vdd}
XA  pa na vcma cm11 vba vdda 0 cmfb
CpA pa 0 3p
CnA na 0 3p
GpA pa cm11 pa cm11 1u
GnA na cm11 na cm11 1u
IpA 0 pa dc 0 ac 1
InA 0 na dc 0 ac 1

* B: 4 uA into each node (the block must sink it)
VddB vddb 0 {vdd}
XB  pb nb vcmb cm11 vbb vddb 0 cmfb
CpB pb 0 3p
CnB nb 0 3p
GpB pb cm11 pb cm11 1u
GnB nb cm11 nb cm11 1u
IpB 0 pb 4u
InB 0 nb 4u

* N: 4 uA out of each node (the block must source it)
VddN vddn 0 {vdd}
XN  pn nn vcmn cm11 vbn vddn 0 cmfb
CpN pn 0 3p
CnN nn 0 3p
GpN pn cm11 pn cm11 1u
GnN nn cm11 nn cm11 1u
IpN pn 0 4u
InN nn 0 4u

* C: AC on p only, n and the midpoint held by 1 F: sense and output conductance; the loop
* closed at DC, so the slow path settles as in A
VddC vddc 0 {vdd}
XC  pc nc vcmc cm11 vbc vddc 0 cmfb
GpC pc cm11 pc cm11 1u
GnC nc cm11 nc cm11 1u
VpC  acc 0 dc 0 ac 1
CpC  acc pc 1
CnC  nc 0 1
VmC  vcmc mc 0
CmC  mc 0 1

* D: 0.75 uA differential (about 0.5 V between the nodes): vcm against the true CM
VddD vddd 0 {vdd}
XD  pd nd vcmd cm11 vbd vddd 0 cmfb
CpD pd 0 3p
CnD nd 0 3p
GpD pd cm11 pd cm11 1u
GnD nd cm11 nd cm11 1u
IdD nd pd 0.75u

.control
save vcma pa na pc vcmc xc.vs i(VddA) pb nb pn nn pd nd vcmd i(VpC) i(VmC) xa.vs xa.d1 xa.d2 xa.d3 xa.tl xa.ts xa.da xb.vs xn.vs
op
let i_ua = -i(VddA)*1e6
let cm_a = (v(pa)+v(na))/2
let cm_v = (v(pb)+v(nb))/2
let cm_v_src = (v(pn)+v(nn))/2
let cm_err_snk_mv = (cm_v - 1.1)*1e3
let cm_err_src_mv = (cm_v_src - 1.1)*1e3
let vcm_err_mv = abs(v(vcmd)-(v(pd)+v(nd))/2)*1e3
let vdm_d_mv = (v(pd)-v(nd))*1e3
echo "i_ua = $&i_ua"
echo "cm_a = $&cm_a"
echo "cm_v = $&cm_v"
echo "cm_v_src = $&cm_v_src"
echo "cm_err_snk_mv = $&cm_err_snk_mv"
echo "cm_err_src_mv = $&cm_err_src_mv"
echo "vcm_err_mv = $&vcm_err_mv"
echo "vdm_d_mv = $&vdm_d_mv"
* operating point of A, B and N
echo "vs_a = $&v(xa.vs)"
echo "vs_b = $&v(xb.vs)"
echo "vs_n = $&v(xn.vs)"
echo "vs_c = $&v(xc.vs)"
echo "d1_a = $&v(xa.d1)"
echo "d2_a = $&v(xa.d2)"
echo "d3_a = $&v(xa.d3)"
echo "tl_a = $&v(xa.tl)"
echo "ts_a = $&v(xa.ts)"
echo "da_a = $&v(xa.da)"
ac dec 40 10 1g
* loop gain from the closed-loop node impedance z = v(pa)/1 A: 1 + T = 1/(y z), y the node's
* admittance without the loop: the bench's 3 pF and 1 uS and the block's output devices
* (C, less the sense current); 5 to 6 % low in unity gain and 5 to 6 deg low in phase margin
* against a voltage injection between the midpoint and the gates (tt, slow_cold, fast_hot)
let yo = -i(VpC) - 1e-6 - i(VmC)
let y = 1e-6 + j(2*pi*real(frequency)*3e-12) + yo
let t = 1/(y*v(pa)) - 1
let tmag = mag(t)
let tph = cph(t)*180/pi
meas ac ugf when tmag=1 fall=1
meas ac phu find tph at=ugf
let cm_ugf_mhz = ugf/1e6
let cm_pm_deg = 180 + phu
meas ac t10mhz find tmag at=10meg
let cm_dc_gain_db = db(tmag[0])
let gsense = abs(real(i(VmC)[0]))
let gtot = abs(real(i(VpC)[0])) - 1e-6
let load_ratio = gsense/47e-6
let out_ratio = (gtot-gsense)/47e-6
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_dc_gain_db = $&cm_dc_gain_db"
echo "load_ratio = $&load_ratio"
echo "out_ratio = $&out_ratio"
.endc
.end
