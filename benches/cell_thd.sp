* cell_thd: THD of one gm_cell as built against the same pairs with the tail held at the
* measured quiescent current; m/(2 m_q) from the 2 fc tail current; the unit's phase lag at
* 10 MHz; a two-tone IM3 comparison. The post (benches/cell_thd_post.py) takes THD and IM3
* by an FFT over whole periods of the records this deck writes.
* Stand-ins: vtail from a pfet W=4 L=0.5 diode fed an ideal 3.5 uA; vbias from an nfet
* W=1 L=2 diode fed 1 uA; vcm from a resistive sense of the input pins; every output held at
* 1.1 V by an ideal source that measures its current; inputs at 1.1 V CM.
.include cells/gm_cell.spice
vdd vdd 0 {vdd}
vddu vddu 0 {vdd}
xref vtail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref vtail 0 3.5u
ib vdd vbias 1u
xbias vbias vbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the cascode gate level of the copies below, as a unit makes it
xcasc vcasc vbias vdd 0 gm_casc
* Inputs: 1.1 V CM; a 10 MHz tone (100 mV peak differential) and two more sources per side
* for the two-tone run (9.5 and 10.5 MHz, off in the first run). AC: v_id = 1.
vp10 p1 0 dc 1.1 ac 0.5 sin(1.1 0.05 10meg)
vp95 p2 p1 dc 0 sin(0 0 9.5meg)
vp105 inp p2 dc 0 sin(0 0 10.5meg)
vn10 n1 0 dc 1.1 ac 0.5 180 sin(1.1 -0.05 10meg)
vn95 n2 n1 dc 0 sin(0 0 9.5meg)
vn105 inn n2 dc 0 sin(0 0 10.5meg)
rcp inp vcm 500k
rcn inn vcm 500k
* The unit as built, on its own supply source (its quiescent current)
voutp outp 0 1.1
voutn outn 0 1.1
xdut inp inn outp outn vcm vtail vbias vddu 0 gm_cell
* A second copy built from its children, with an ammeter between cell A's pair and tail:
* the tail current (quiescent I_SS and its 2 fc term)
vo2p o2p 0 1.1
vo2n o2n 0 1.1
xpa inp inn o2p pa sa vdd 0 vcasc gm_pair
vma pa pat dc 0
xta pat sa vcm vtail vbias vdd 0 gm_tail
xpb inn inp o2n pb sb vdd 0 vcasc gm_pair
vmb pb pbt dc 0
xtb pbt sb vcm vtail vbias vdd 0 gm_tail
* The held reference: the same two pairs with ideal tail currents (set to the measured
* quiescent I_SS after the operating point)
vohp ohp 0 1.1
vohn ohn 0 1.1
xha inp inn ohp ha sha vdd 0 vcasc gm_pair
iha ha 0 7u
xhb inn inp ohn hb shb vdd 0 vcasc gm_pair
ihb hb 0 7u
.control
op
let issa = i(vma)
let issb = i(vmb)
let iq = -i(vddu)
let iqu = iq*1e6
let issau = issa*1e6
echo "iq_unit_ua = $&iqu"
echo "iss_a_ua = $&issau"
print v(xdut.pa) v(xdut.xta.f) v(xdut.xta.q) v(xdut.sa) v(vtail)
alter iha dc = $&issa
alter ihb dc = $&issb
* AC: g_d (one cell) and the unit's lag at 10 MHz from its short-circuit output current
ac lin 3 1meg 10meg
let iod = i(voutp) - i(voutn)
let ph = 180/pi*ph(iod)
let gd = abs(i(voutp))
meas ac gd1 find gd at=1e6
meas ac ph10 find ph at=10e6
let lag = -ph10
echo "phase_deg = $&lag"
let gdu = gd1*1e6
echo "gd_us = $&gdu"
let par = vector(3)
let par[0] = gd1
let par[1] = op1.issa
let par[2] = op1.iq
wrdata cell_thd_par.txt par
* One tone, 10 MHz, 100 mV peak differential: 22 periods, the last 20 analysed
tran 0.2n 2.2u 0 0.2n
wrdata cell_thd_tone.txt i(voutp) i(voutn) i(vohp) i(vohn) i(vma)
* Two tones, 9.5 and 10.5 MHz, 50 mV peak differential each: 0.5 us, then one whole
* period of 0.5 MHz (2 us) analysed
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
