* headroom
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
* inputs and outputs at the node cm's low edge first
vinp inp 0 dc 1.05 ac 0
vinn inn 0 dc 1.05 ac 0
rcp inp vcm 500k
rcn inn vcm 500k
voutp outp 0 1.05
voutn outn 0 1.05
* 3 sigma of the pair device's threshold (one 0.42 x 1 um finger), set below
vdva inpa inp dc 0
vdvb innb inn dc 0
* the unit from its children: device probes need the schematic's names, and the
* capacitance-only extraction of the drawn cell moves no operating point
.subckt unit inp inn outp outn vcm vtn vbias vdd vss inpa innb
xpa inpa inn outp pa sa vdd vss vcasc gm_pair
xta pa sa vcm vref vsrc vtn vdd vss gm_tail
xpb innb inp outn pb sb vdd vss vcasc gm_pair
xtb pb sb vcm vref vsrc vtn vdd vss gm_tail
xref vref vsrc vtn vcasc vdd vss gm_ref
xcasc vcasc vbias vdd vss gm_casc
.ends unit
xu inp inn outp outn vcm vtn vbias vdd 0 inpa innb unit
* the drawn cell beside it, on its own supply and outputs, as a check of that
vddd vddd 0 {vdd}
vdp odp 0 1.05
vdn odn 0 1.05
xdut inp inn odp odn vcm vtn vbias vddd 0 gm_cell
.control
* g_d at 10 mhz: 1.1 x 23.6 us x the corner's mim ratio, the trimmed g_d plus a step and drift
alter @vct[acmag] = 1
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac lin 1 10meg 10meg
let cr = abs(i(vct))/(2*pi*10e6)/2.0604e-13
let gt = 1.1*23.6e-6*cr
set gts = "$&gt"
set ipv = 3.5e-6
repeat 6
  alter itn dc = $ipv
  ac lin 1 10meg 10meg
  let g = abs(i(voutp)-i(voutn))/2
  let ipn = $ipv*($gts/g)*($gts/g)
  set ipv = "$&ipn"
end
alter itn dc = $ipv
ac lin 1 10meg 10meg
let g = abs(i(voutp)-i(voutn))/2
let gdu = g*1e6
let gtu = $gts*1e6
echo "gd_us = $&gdu"
echo "gd_target_us = $&gtu"
alter @vct[acmag] = 0
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
op
let ipu = $ipv*1e6
echo "ip_ua = $&ipu"
let dsa = 1000*abs(v(xdut.sa) - v(xu.sa))
let dpa = 1000*abs(v(xdut.pa) - v(xu.pa))
echo "drawn_sense_diff_mv = $&dsa"
echo "drawn_tail_diff_mv = $&dpa"
* the node cm window's two edges, each with the pair device's threshold 3 sigma low (its
* source rises toward its drain) and high (the tail takes more current)
foreach case 1 2 3 4
  set cmv = 1.05
  set dvt = 0.025
  set tg = lo_vtl
  if $case = 2
    set dvt = -0.025
    set tg = lo_vth
  end
  if $case = 3
    set cmv = 1.15
    set tg = hi_vtl
  end
  if $case = 4
    set cmv = 1.15
    set dvt = -0.025
    set tg = hi_vth
  end
  alter vdva dc = $dvt
  alter vdvb dc = $dvt
  alter vinp dc = $cmv
  alter vinn dc = $cmv
  alter voutp dc = $cmv
  alter voutn dc = $cmv
  op
* every mos device but the steal caps (xml1, xml2), in triode by design below their cap
  let mg = vector(52)
  let mg[0] = abs(@m.xu.xpa.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xu.xpa.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let mg[1] = abs(@m.xu.xpa.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xu.xpa.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let mg[2] = abs(@m.xu.xpa.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xpa.xm3.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[3] = abs(@m.xu.xpa.xm3c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xpa.xm3c.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[4] = abs(@m.xu.xpa.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xpa.xm4.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[5] = abs(@m.xu.xpa.xm4c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xpa.xm4c.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[6] = abs(@m.xu.xpb.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xu.xpb.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let mg[7] = abs(@m.xu.xpb.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xu.xpb.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let mg[8] = abs(@m.xu.xpb.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xpb.xm3.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[9] = abs(@m.xu.xpb.xm3c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xpb.xm3c.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[10] = abs(@m.xu.xpb.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xpb.xm4.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[11] = abs(@m.xu.xpb.xm4c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xpb.xm4c.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[12] = abs(@m.xu.xta.xmf1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xu.xta.xmf1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let mg[13] = abs(@m.xu.xta.xmf2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xu.xta.xmf2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let mg[14] = abs(@m.xu.xta.xmb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xta.xmb1.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[15] = abs(@m.xu.xta.xmb2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xta.xmb2.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[16] = abs(@m.xu.xta.xmb3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xta.xmb3.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[17] = abs(@m.xu.xta.xmn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xu.xta.xmn.msky130_fd_pr__nfet_01v8[vdsat])
  let mg[18] = abs(@m.xu.xta.xms.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xu.xta.xms.msky130_fd_pr__nfet_01v8[vdsat])
  let mg[19] = abs(@m.xu.xta.xota.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xta.xota.xm1.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[20] = abs(@m.xu.xta.xota.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xta.xota.xm2.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[21] = abs(@m.xu.xta.xota.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xu.xta.xota.xm3.msky130_fd_pr__nfet_01v8[vdsat])
  let mg[22] = abs(@m.xu.xta.xota.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xu.xta.xota.xm4.msky130_fd_pr__nfet_01v8[vdsat])
  let mg[23] = abs(@m.xu.xta.xota.xm5a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xu.xta.xota.xm5a.msky130_fd_pr__nfet_01v8[vdsat])
  let mg[24] = abs(@m.xu.xta.xota.xm5b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xu.xta.xota.xm5b.msky130_fd_pr__nfet_01v8[vdsat])
  let mg[25] = abs(@m.xu.xta.xota.xm6a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xta.xota.xm6a.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[26] = abs(@m.xu.xta.xota.xm6b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xta.xota.xm6b.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[27] = abs(@m.xu.xtb.xmf1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xu.xtb.xmf1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let mg[28] = abs(@m.xu.xtb.xmf2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xu.xtb.xmf2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let mg[29] = abs(@m.xu.xtb.xmb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xtb.xmb1.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[30] = abs(@m.xu.xtb.xmb2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xtb.xmb2.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[31] = abs(@m.xu.xtb.xmb3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xtb.xmb3.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[32] = abs(@m.xu.xtb.xmn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xu.xtb.xmn.msky130_fd_pr__nfet_01v8[vdsat])
  let mg[33] = abs(@m.xu.xtb.xms.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xu.xtb.xms.msky130_fd_pr__nfet_01v8[vdsat])
  let mg[34] = abs(@m.xu.xtb.xota.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xtb.xota.xm1.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[35] = abs(@m.xu.xtb.xota.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xtb.xota.xm2.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[36] = abs(@m.xu.xtb.xota.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xu.xtb.xota.xm3.msky130_fd_pr__nfet_01v8[vdsat])
  let mg[37] = abs(@m.xu.xtb.xota.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xu.xtb.xota.xm4.msky130_fd_pr__nfet_01v8[vdsat])
  let mg[38] = abs(@m.xu.xtb.xota.xm5a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xu.xtb.xota.xm5a.msky130_fd_pr__nfet_01v8[vdsat])
  let mg[39] = abs(@m.xu.xtb.xota.xm5b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xu.xtb.xota.xm5b.msky130_fd_pr__nfet_01v8[vdsat])
  let mg[40] = abs(@m.xu.xtb.xota.xm6a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xtb.xota.xm6a.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[41] = abs(@m.xu.xtb.xota.xm6b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xtb.xota.xm6b.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[42] = abs(@m.xu.xref.xr1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xref.xr1.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[43] = abs(@m.xu.xref.xr1c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xref.xr1c.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[44] = abs(@m.xu.xref.xr2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xref.xr2.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[45] = abs(@m.xu.xref.xr2c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xref.xr2c.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[46] = abs(@m.xu.xref.xn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xu.xref.xn1.msky130_fd_pr__nfet_01v8[vdsat])
  let mg[47] = abs(@m.xu.xref.xn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xu.xref.xn2.msky130_fd_pr__nfet_01v8[vdsat])
  let mg[48] = abs(@m.xu.xcasc.xcb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xcasc.xcb.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[49] = abs(@m.xu.xcasc.xcs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xu.xcasc.xcs.msky130_fd_pr__nfet_01v8[vdsat])
  let mg[50] = abs(@m.xu.xref.xr3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xu.xref.xr3.msky130_fd_pr__pfet_01v8[vdsat])
  let mg[51] = abs(@m.xu.xref.xn3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xu.xref.xn3.msky130_fd_pr__nfet_01v8[vdsat])
  let vmin = vecmin(mg)
  let kk = 0
  foreach nm xpa.xm1 xpa.xm2 xpa.xm3 xpa.xm3c xpa.xm4 xpa.xm4c xpb.xm1 xpb.xm2 xpb.xm3 xpb.xm3c xpb.xm4 xpb.xm4c xta.xmf1 xta.xmf2 xta.xmb1 xta.xmb2 xta.xmb3 xta.xmn xta.xms xta.xota.xm1 xta.xota.xm2 xta.xota.xm3 xta.xota.xm4 xta.xota.xm5a xta.xota.xm5b xta.xota.xm6a xta.xota.xm6b xtb.xmf1 xtb.xmf2 xtb.xmb1 xtb.xmb2 xtb.xmb3 xtb.xmn xtb.xms xtb.xota.xm1 xtb.xota.xm2 xtb.xota.xm3 xtb.xota.xm4 xtb.xota.xm5a xtb.xota.xm5b xtb.xota.xm6a xtb.xota.xm6b xref.xr1 xref.xr1c xref.xr2 xref.xr2c xref.xn1 xref.xn2 xcasc.xcb xcasc.xcs xref.xr3 xref.xn3
    let here = mg[kk]
    if here = vmin
      echo "least margin, $tg: $nm"
    end
    let kk = kk + 1
  end
  let ms = mg[18]
  let m1 = mg[0]
  let m2 = mg[1]
  let m4 = mg[4]
  let mc = mg[5]
  let mcs = mg[49]
  let vp = v(xu.pa)
  let vs = v(xu.sa)
  let vq = v(xu.xta.q)
  let vc = v(xu.vcasc)
  let ra = (@m.xu.xpa.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xu.xpa.xm2.msky130_fd_pr__nfet_01v8_lvt[id])/(2*$ipv)
  echo "vds_margin_v_cm$tg = $&vmin"
  echo "pair_diode_side_margin_v_cm$tg = $&m1"
  echo "pair_out_side_margin_v_cm$tg = $&m2"
  echo "sink_margin_v_cm$tg = $&ms"
  echo "mirror_out_margin_v_cm$tg = $&m4"
  echo "cascode_margin_v_cm$tg = $&mc"
  echo "casc_sink_margin_v_cm$tg = $&mcs"
  echo "vp_v_cm$tg = $&vp"
  echo "vsense_v_cm$tg = $&vs"
  echo "vq_v_cm$tg = $&vq"
  echo "vcasc_v_cm$tg = $&vc"
  echo "iss_ratio_cm$tg = $&ra"
  set vm$case = "$&vmin"
end
let ml = vector(4)
let ml[0] = $vm1
let ml[1] = $vm2
let ml[2] = $vm3
let ml[3] = $vm4
let lm = vecmin(ml)
echo "vds_margin_v = $&lm"
.endc
.end
