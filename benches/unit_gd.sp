* unit_gd
.include cells/gm_cell.spice
vdd vdd 0 {vdd}
* vtn stand-in: eight copies at 8 I_p, so its own mismatch is small against the unit's
xtn1 vtn vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn2 vtn vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn3 vtn vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn4 vtn vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn5 vtn vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn6 vtn vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn7 vtn vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn8 vtn vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* i_p held at the trimmed tt value (cell_thd's search), so that samples differ by mismatch only
.param ip=3.449u
itn vdd vtn {8*ip}
ib vdd vbias 1u
xbias vbias vbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vinp inp 0 dc 1.1 ac 0.5
vinn inn 0 dc 1.1 ac 0.5 180
rcp inp vcm 500k
rcn inn vcm 500k
voutp outp 0 1.1
voutn outn 0 1.1
* the unit from its children, ammeters between pairs and tails
xcasc vcasc vbias vdd 0 gm_casc
xref vref vsrc vtn vcasc vdd 0 gm_ref
xpa inp inn outp pa sa vdd 0 vcasc gm_pair
vma pa pat dc 0
xta pat sa vcm vref vsrc vtn vdd 0 gm_tail
xpb inn inp outn pb sb vdd 0 vcasc gm_pair
vmb pb pbt dc 0
xtb pbt sb vcm vref vsrc vtn vdd 0 gm_tail
.control
op
let ra = i(vma)/(2*3.449e-6)
let rb = i(vmb)/(2*3.449e-6)
let sra = @m.xpa.xm1.msky130_fd_pr__nfet_01v8_lvt[id]/3.449e-6
let srb = @m.xpb.xm1.msky130_fd_pr__nfet_01v8_lvt[id]/3.449e-6
let osa = (v(sa) - v(vref))*1000
let osb = (v(sb) - v(vref))*1000
let ioff = (i(voutp) - i(voutn))*1e9
echo "iss_ratio_a = $&ra"
echo "iss_ratio_b = $&rb"
echo "sensed_ratio_a = $&sra"
echo "sensed_ratio_b = $&srb"
echo "sense_ref_a_mv = $&osa"
echo "sense_ref_b_mv = $&osb"
echo "iout_diff_na = $&ioff"
* mirror ratio, output over diode, at dc
let ka = @m.xpa.xm4.msky130_fd_pr__pfet_01v8[id]/@m.xpa.xm3.msky130_fd_pr__pfet_01v8[id]
let kb = @m.xpb.xm4.msky130_fd_pr__pfet_01v8[id]/@m.xpb.xm3.msky130_fd_pr__pfet_01v8[id]
let gmi = @m.xpa.xm3.msky130_fd_pr__pfet_01v8[gm]/@m.xpa.xm3.msky130_fd_pr__pfet_01v8[id]
echo "mirror_ratio_a = $&ka"
echo "mirror_ratio_b = $&kb"
echo "sense_gm_id = $&gmi"
ac lin 10 1meg 10meg
let iod = (i(voutp) - i(voutn))/2
let gd = abs(iod)
let ph = 180/pi*ph(iod)
meas ac gd1 find gd at=1e6
meas ac gd10 find gd at=10e6
meas ac ph10 find ph at=10e6
let gdu = gd10*1e6
let gdu1 = gd1*1e6
let lag = -ph10
echo "gd_us = $&gdu"
echo "gd1_us = $&gdu1"
echo "phase_deg = $&lag"
* each cell's share
let ga = abs(i(voutp))
let gb = abs(i(voutn))
meas ac gda find ga at=10e6
meas ac gdb find gb at=10e6
let gau = gda*1e6
let gbu = gdb*1e6
echo "gd_a_us = $&gau"
echo "gd_b_us = $&gbu"
.endc
.end
