* headroom (design review F8): the unit's operating point at input and output CM 1.05 V with
* the tail reference at 6.0 uA per side (1.7x tt's mid code; above the DAC's top code at
* slow_cold, 4.26 uA, dac bench).
* Prints V_F of cell A, the least V_DS - V_dsat over the unit's 50 MOS devices in saturation
* (and which; the list is written out below and must follow the cells: pairs with their
* cascodes, tails with the follower's source, steal and shunt, op-amps, gm_casc's diode and
* sink). The five steal-limit devices (gm_tail xml1..5) are left out: they sit in triode by
* design (about 0.05 V) until the steal reaches its cap. Also prints
* the margins of the FVF shunt (the tail's sink), of the pair's devices and of the mirror
* output and its cascode, I_SS / (2 I_ref)
* of each cell, and I_1 / I_ref (the sensed side, which the loop regulates).
* The unit is built from its children (as gm_cell builds it) with ammeters at each P.
* Run at tt and at slow_cold (ss, -40 C, 1.71 V), where V_P is least.
.include cells/gm_cell.spice
vdd vdd 0 {vdd}
xref vtail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref vtail 0 6.0u
ib vdd vbias 1u
xbias vbias vbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the cascode gate level of the copies below, as a unit makes it
xcasc vcasc vbias vdd 0 gm_casc
vinp inp 0 1.05
vinn inn 0 1.05
rcp inp vcm 500k
rcn inn vcm 500k
voutp outp 0 1.05
voutn outn 0 1.05
xpa inp inn outp pa sa vdd 0 vcasc gm_pair
vma pa pat dc 0
xta pat sa vcm vtail vbias vdd 0 gm_tail
xpb inn inp outn pb sb vdd 0 vcasc gm_pair
vmb pb pbt dc 0
xtb pbt sb vcm vtail vbias vdd 0 gm_tail
.control
op
let mg = vector(50)
let mg[0] = abs(@m.xpa.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpa.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mg[1] = abs(@m.xpa.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpa.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mg[2] = abs(@m.xpa.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpa.xm3.msky130_fd_pr__pfet_01v8[vdsat])
let mg[3] = abs(@m.xpa.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpa.xm4.msky130_fd_pr__pfet_01v8[vdsat])
let mg[4] = abs(@m.xpa.xm4c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpa.xm4c.msky130_fd_pr__pfet_01v8[vdsat])
let mg[5] = abs(@m.xpb.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpb.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mg[6] = abs(@m.xpb.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpb.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mg[7] = abs(@m.xpb.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpb.xm3.msky130_fd_pr__pfet_01v8[vdsat])
let mg[8] = abs(@m.xpb.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpb.xm4.msky130_fd_pr__pfet_01v8[vdsat])
let mg[9] = abs(@m.xpb.xm4c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpb.xm4c.msky130_fd_pr__pfet_01v8[vdsat])
let mg[10] = abs(@m.xta.xmf1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xta.xmf1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mg[11] = abs(@m.xta.xmf2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xta.xmf2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mg[12] = abs(@m.xta.xmb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xta.xmb1.msky130_fd_pr__pfet_01v8[vdsat])
let mg[13] = abs(@m.xta.xmb2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xta.xmb2.msky130_fd_pr__pfet_01v8[vdsat])
let mg[14] = abs(@m.xta.xmb3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xta.xmb3.msky130_fd_pr__pfet_01v8[vdsat])
let mg[15] = abs(@m.xta.xmn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xta.xmn.msky130_fd_pr__nfet_01v8[vdsat])
let mg[16] = abs(@m.xta.xms.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xta.xms.msky130_fd_pr__nfet_01v8[vdsat])
let mg[17] = abs(@m.xta.xota.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xta.xota.xm1.msky130_fd_pr__pfet_01v8[vdsat])
let mg[18] = abs(@m.xta.xota.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xta.xota.xm2.msky130_fd_pr__pfet_01v8[vdsat])
let mg[19] = abs(@m.xta.xota.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xta.xota.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let mg[20] = abs(@m.xta.xota.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xta.xota.xm4.msky130_fd_pr__nfet_01v8[vdsat])
let mg[21] = abs(@m.xta.xota.xm5a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xta.xota.xm5a.msky130_fd_pr__nfet_01v8[vdsat])
let mg[22] = abs(@m.xta.xota.xm5b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xta.xota.xm5b.msky130_fd_pr__nfet_01v8[vdsat])
let mg[23] = abs(@m.xta.xota.xm5c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xta.xota.xm5c.msky130_fd_pr__nfet_01v8[vdsat])
let mg[24] = abs(@m.xta.xota.xm5d.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xta.xota.xm5d.msky130_fd_pr__nfet_01v8[vdsat])
let mg[25] = abs(@m.xta.xota.xm6a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xta.xota.xm6a.msky130_fd_pr__pfet_01v8[vdsat])
let mg[26] = abs(@m.xta.xota.xm6b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xta.xota.xm6b.msky130_fd_pr__pfet_01v8[vdsat])
let mg[27] = abs(@m.xta.xota.xm6c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xta.xota.xm6c.msky130_fd_pr__pfet_01v8[vdsat])
let mg[28] = abs(@m.xta.xota.xm6d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xta.xota.xm6d.msky130_fd_pr__pfet_01v8[vdsat])
let mg[29] = abs(@m.xtb.xmf1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xtb.xmf1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mg[30] = abs(@m.xtb.xmf2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xtb.xmf2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mg[31] = abs(@m.xtb.xmb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtb.xmb1.msky130_fd_pr__pfet_01v8[vdsat])
let mg[32] = abs(@m.xtb.xmb2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtb.xmb2.msky130_fd_pr__pfet_01v8[vdsat])
let mg[33] = abs(@m.xtb.xmb3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtb.xmb3.msky130_fd_pr__pfet_01v8[vdsat])
let mg[34] = abs(@m.xtb.xmn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xtb.xmn.msky130_fd_pr__nfet_01v8[vdsat])
let mg[35] = abs(@m.xtb.xms.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xtb.xms.msky130_fd_pr__nfet_01v8[vdsat])
let mg[36] = abs(@m.xtb.xota.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtb.xota.xm1.msky130_fd_pr__pfet_01v8[vdsat])
let mg[37] = abs(@m.xtb.xota.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtb.xota.xm2.msky130_fd_pr__pfet_01v8[vdsat])
let mg[38] = abs(@m.xtb.xota.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xtb.xota.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let mg[39] = abs(@m.xtb.xota.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xtb.xota.xm4.msky130_fd_pr__nfet_01v8[vdsat])
let mg[40] = abs(@m.xtb.xota.xm5a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xtb.xota.xm5a.msky130_fd_pr__nfet_01v8[vdsat])
let mg[41] = abs(@m.xtb.xota.xm5b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xtb.xota.xm5b.msky130_fd_pr__nfet_01v8[vdsat])
let mg[42] = abs(@m.xtb.xota.xm5c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xtb.xota.xm5c.msky130_fd_pr__nfet_01v8[vdsat])
let mg[43] = abs(@m.xtb.xota.xm5d.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xtb.xota.xm5d.msky130_fd_pr__nfet_01v8[vdsat])
let mg[44] = abs(@m.xtb.xota.xm6a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtb.xota.xm6a.msky130_fd_pr__pfet_01v8[vdsat])
let mg[45] = abs(@m.xtb.xota.xm6b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtb.xota.xm6b.msky130_fd_pr__pfet_01v8[vdsat])
let mg[46] = abs(@m.xtb.xota.xm6c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtb.xota.xm6c.msky130_fd_pr__pfet_01v8[vdsat])
let mg[47] = abs(@m.xtb.xota.xm6d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtb.xota.xm6d.msky130_fd_pr__pfet_01v8[vdsat])
let mg[48] = abs(@m.xcasc.xcb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcasc.xcb.msky130_fd_pr__pfet_01v8[vdsat])
let mg[49] = abs(@m.xcasc.xcs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcasc.xcs.msky130_fd_pr__nfet_01v8[vdsat])
let vmin = vecmin(mg)
let kk = 0
foreach nm xpa.xm1 xpa.xm2 xpa.xm3 xpa.xm4 xpa.xm4c xpb.xm1 xpb.xm2 xpb.xm3 xpb.xm4 xpb.xm4c xta.xmf1 xta.xmf2 xta.xmb1 xta.xmb2 xta.xmb3 xta.xmn xta.xms xta.xota.xm1 xta.xota.xm2 xta.xota.xm3 xta.xota.xm4 xta.xota.xm5a xta.xota.xm5b xta.xota.xm5c xta.xota.xm5d xta.xota.xm6a xta.xota.xm6b xta.xota.xm6c xta.xota.xm6d xtb.xmf1 xtb.xmf2 xtb.xmb1 xtb.xmb2 xtb.xmb3 xtb.xmn xtb.xms xtb.xota.xm1 xtb.xota.xm2 xtb.xota.xm3 xtb.xota.xm4 xtb.xota.xm5a xtb.xota.xm5b xtb.xota.xm5c xtb.xota.xm5d xtb.xota.xm6a xtb.xota.xm6b xtb.xota.xm6c xtb.xota.xm6d xcasc.xcb xcasc.xcs
  let here = mg[kk]
  if here = vmin
    echo "least margin: $nm"
  end
  let kk = kk + 1
end
let vf = v(xta.f)
let vp = v(pa)
let vq = v(xta.q)
let ra = i(vma)/(2*6.0e-6)
let rb = i(vmb)/(2*6.0e-6)
let r1 = @m.xpa.xm1.msky130_fd_pr__nfet_01v8_lvt[id]/6.0e-6
let ms = abs(@m.xta.xms.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xta.xms.msky130_fd_pr__nfet_01v8[vdsat])
let m2 = abs(@m.xpa.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpa.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m1 = abs(@m.xpa.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpa.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mc = abs(@m.xpa.xm4c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpa.xm4c.msky130_fd_pr__pfet_01v8[vdsat])
let m4 = abs(@m.xpa.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpa.xm4.msky130_fd_pr__pfet_01v8[vdsat])
let vc = v(vcasc)
let iu = -i(vdd)*1e6
echo "vf_v = $&vf"
echo "vp_v = $&vp"
echo "vq_v = $&vq"
echo "vds_margin_v = $&vmin"
echo "sink_margin_v = $&ms"
echo "pair_diode_side_margin_v = $&m1"
echo "pair_out_side_margin_v = $&m2"
echo "mirror_out_margin_v = $&m4"
echo "cascode_margin_v = $&mc"
echo "vcasc_v = $&vc"
echo "iss_ratio = $&ra"
echo "iss_ratio_b = $&rb"
echo "sensed_ratio = $&r1"
print v(sa) v(vtail) v(xta.g) v(xta.y)
.endc
.end
