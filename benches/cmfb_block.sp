* cmfb_block: one cmfb on two 3 pF nodes, each with an ideal 1 uS to 1.1 V standing in for
* the units' mirror outputs. Four copies of the same block, each on its own supply:
*   A  the CM loop as built; AC at vcmref gives the loop gain (see below); A's supply current
*   B  2 uA into each node (CM imbalance the block must sink), and BN, 2 uA out of each
*      node (it must source): the nodes' CM at DC
*   C  p, n and vcm held by sources: the sense conductance (current in vcm's source) and
*      the output devices' conductance (the rest of p's current), at 10 Hz
*   D  0.75 uA differential current (about +-250 mV on the nodes): vcm against the true CM
* CM loop gain from A: vcm and vcmref drive the two gates of one differential pair, so the
* block's output depends on v(vcmref) - v(vcm) and v(vcm)/v(vcmref) = T/(1+T); the loop
* gain broken at M1's gate (with its load kept) is T = H/(1-H), H = v(vcm)/v(vcmref).
* Checked against a voltage injection between the midpoint and M1's gate of a copy of the
* cell (tt): unity gain within 1 %, phase margin within 2 deg. At DC this reading is high by
* the pair's finite CM rejection (about 1.5 dB), so the deck prints the DC CM as cm_v instead.
* Prints: load_ratio (sense conductance / 47 uS), out_ratio (output devices' conductance /
* 47 uS), cm_pm_deg, cm_ugf_mhz, vcm_err_mv, cm_a (CM as built), cm_v (+2 uA a node),
* cm_v_src (-2 uA a node), i_ua (supply current of one block).
.include cells/cmfb.spice

* ---- shared bias: the reference device of vbias (bias_cgm's), 1 uA; one ideal copy a block ----
Vbr  vdd_ref 0 {vdd}
Ibr  vdd_ref vbias 1u
XMbr vbias vbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Eba  vba 0 vbias 0 1
Ebb  vbb 0 vbias 0 1
Ebn  vbn 0 vbias 0 1
Ebc  vbc 0 vbias 0 1
Ebd  vbd 0 vbias 0 1
Vcm11 cm11 0 1.1

* ---- A: the loop, AC at vcmref ----
VddA vdda 0 {vdd}
VrefA refa 0 dc 1.1 ac 1
XA  pa na vcma refa vba vdda 0 cmfb
CpA pa 0 3p
CnA na 0 3p
GpA pa cm11 pa cm11 1u
GnA na cm11 na cm11 1u

* ---- B: +2 uA into each node; BN: -2 uA ----
VddB vddb 0 {vdd}
XB  pb nb vcmb cm11 vbb vddb 0 cmfb
CpB pb 0 3p
CnB nb 0 3p
GpB pb cm11 pb cm11 1u
GnB nb cm11 nb cm11 1u
IpB 0 pb 2u
InB 0 nb 2u
VddN vddn 0 {vdd}
XN  pn nn vcmn cm11 vbn vddn 0 cmfb
CpN pn 0 3p
CnN nn 0 3p
GpN pn cm11 pn cm11 1u
GnN nn cm11 nn cm11 1u
IpN pn 0 2u
InN nn 0 2u

* ---- C: nodes and midpoint held; AC 1 V on p only ----
VddC vddc 0 {vdd}
VpC  pc 0 dc 1.1 ac 1
VnC  nc 0 dc 1.1
VmC  vcmc 0 dc 1.1
XC  pc nc vcmc cm11 vbc vddc 0 cmfb

* ---- D: differential current, vcm against the true CM ----
VddD vddd 0 {vdd}
XD  pd nd vcmd cm11 vbd vddd 0 cmfb
CpD pd 0 3p
CnD nd 0 3p
GpD pd cm11 pd cm11 1u
GnD nd cm11 nd cm11 1u
IdD nd pd 0.75u

.control
save vcma pa na i(VddA) pb nb pn nn pd nd vcmd i(VpC) i(VmC)
op
let i_ua = -i(VddA)*1e6
let cm_v = (v(pb)+v(nb))/2
let cm_v_src = (v(pn)+v(nn))/2
let vcm_err_mv = abs(v(vcmd)-(v(pd)+v(nd))/2)*1e3
let vdm_d_mv = (v(pd)-v(nd))*1e3
let cm_a = (v(pa)+v(na))/2
echo "i_ua = $&i_ua"
echo "cm_a = $&cm_a"
echo "cm_v = $&cm_v"
echo "cm_v_src = $&cm_v_src"
echo "vcm_err_mv = $&vcm_err_mv"
echo "vdm_d_mv = $&vdm_d_mv"
ac dec 40 10 1g
let h = v(vcma)
let t = h/(1-h)
let tmag = mag(t)
let tph = cph(t)*180/pi
meas ac ugf when tmag=1 fall=1
meas ac phu find tph at=ugf
let cm_ugf_mhz = ugf/1e6
let cm_pm_deg = 180 + phu
let gsense = abs(real(i(VmC)[0]))
let gtot = abs(real(i(VpC)[0]))
let load_ratio = gsense/47e-6
let out_ratio = (gtot-gsense)/47e-6
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
echo "load_ratio = $&load_ratio"
echo "out_ratio = $&out_ratio"
.endc
.end
