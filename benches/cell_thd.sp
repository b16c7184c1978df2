* cell_thd
.include cells/gm_cell.spice
vdd vdd 0 {vdd}
vddu vddu 0 {vdd}
* vtn and vbias stand-ins; itn is searched below
xtn vtn vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
itn vdd vtn 3.5u
ib vdd vbias 1u
xbias vbias vbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mim probe: the corner's capacitance ratio sets the trimmed g_d
xct ct 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vct ct 0 dc 0 ac 0
* inputs at 1.1 V: a 10 MHz tone (100 mV peak differential) and the two-tone sources
vp10 p1 0 dc 1.1 ac 0.5 sin(1.1 0.05 10meg)
vp95 p2 p1 dc 0 sin(0 0 9.5meg)
vp105 inp p2 dc 0 sin(0 0 10.5meg)
vn10 n1 0 dc 1.1 ac 0.5 180 sin(1.1 -0.05 10meg)
vn95 n2 n1 dc 0 sin(0 0 9.5meg)
vn105 inn n2 dc 0 sin(0 0 10.5meg)
rcp inp vcm 500k
rcn inn vcm 500k
* the unit as built, on its own supply
voutp outp 0 1.1
voutn outn 0 1.1
xdut inp inn outp outn vcm vtn vbias vddu 0 gm_cell
* a copy from its children, ammeter between cell a's pair and tail
xcasc vcasc vbias vdd 0 gm_casc
xref vref vsrc vtn vcasc vdd 0 gm_ref
vo2p o2p 0 1.1
vo2n o2n 0 1.1
xpa inp inn o2p pa sa vdd 0 vcasc gm_pair
vma pa pat dc 0
xta pat sa vcm vref vsrc vtn vdd 0 gm_tail
xpb inn inp o2n pb sb vdd 0 vcasc gm_pair
vmb pb pbt dc 0
xtb pbt sb vcm vref vsrc vtn vdd 0 gm_tail
* the same pairs on ideal tails, set to the measured quiescent I_SS
vohp ohp 0 1.1
vohn ohn 0 1.1
xha inp inn ohp ha sha vdd 0 vcasc gm_pair
iha ha 0 7u
xhb inn inp ohn hb shb vdd 0 vcasc gm_pair
ihb hb 0 7u
.control
* trimmed g_d at 10 MHz: 23.6 uS times the corner's mim ratio (0.206 pF nominal)
alter @vct[acmag] = 1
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
op
set pop = $curplot
let issa = i(vma)
let issb = i(vmb)
let iq = -i(vddu)
let iqu = iq*1e6
let issau = issa*1e6
let ipu = $ipv*1e6
let iopn = i(voutp)*1e9
let ionn = i(voutn)*1e9
echo "ip_ua = $&ipu"
echo "iq_unit_ua = $&iqu"
echo "iss_a_ua = $&issau"
echo "iout_p_na = $&iopn"
echo "iout_n_na = $&ionn"
print v(xdut.sa) v(xdut.pa) v(xdut.xta.q) v(xdut.vref) v(xdut.vcasc) v(xdut.xta.g)
alter iha dc = $&issa
alter ihb dc = $&issb
* g_d and the unit's lag at 10 MHz from its short-circuit output current
ac lin 10 1meg 10meg
let iod = i(voutp) - i(voutn)
let ph = 180/pi*ph(iod)
let gd = abs(i(voutp))
meas ac gd1 find gd at=1e6
meas ac gd10 find gd at=10e6
meas ac ph10 find ph at=10e6
let lag = -ph10
echo "phase_deg = $&lag"
let gdu = gd1*1e6
let gdu10 = gd10*1e6
echo "gd_us = $&gdu"
echo "gd10_us = $&gdu10"
let par = vector(3)
let par[0] = gd1
let par[1] = {$pop}.issa
let par[2] = {$pop}.iq
wrdata cell_thd_par.txt par
* one tone: 22 periods, the last 20 analysed
tran 0.2n 2.2u 0 0.2n
wrdata cell_thd_tone.txt i(voutp) i(voutn) i(vohp) i(vohn) i(vma)
* two tones, 50 mV peak differential each: 0.5 us, then one period of 0.5 MHz
alter @vp10[sin] = [ 1.1 0 10meg ]
alter @vn10[sin] = [ 1.1 0 10meg ]
alter @vp95[sin] = [ 0 0.025 9.5meg ]
alter @vn95[sin] = [ 0 -0.025 9.5meg ]
alter @vp105[sin] = [ 0 0.025 10.5meg ]
alter @vn105[sin] = [ 0 -0.025 10.5meg ]
tran 0.2n 2.5u 0 0.2n
wrdata cell_thd_2tone.txt i(voutp) i(voutn) i(vohp) i(vohn) i(vma)
.endc
.end
