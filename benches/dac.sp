* dac
.include cells/bias_cgm.spice
.include cells/trim_dac.spice
.param b3=0 b2=0 b1=0 b0=0
Vdd vdd 0 {vdd}
V3 d3 0 {b3*vdd}
V2 d2 0 {b2*vdd}
V1 d1 0 {b1*vdd}
V0 d0 0 {b0*vdd}
X1 vbias iref vdd 0 bias_cgm
X2 d3 d2 d1 d0 iref vtn vdd 0 trim_dac
* unit copy of vtn, drain at the reference's 0.75 V, own supply
Vd75 d75 0 0.75
Vcp d75 dcp 0
XNC dcp vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stand-in: the pair device at the pair's 0.30 V source and 0.9 V drain, gate servoed to
* carry the copy's current
Vs30 s30 0 0.30
Vd90 d90 0 0.9
Vdl d90 dl 0
XSI dl gsi s30 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Fsi nsv 0 Vdl 1
Fcp 0 nsv Vcp 1
Rsv nsv 0 1e12
Esi gsi 0 nsv 0 1e4
.nodeset v(gsi)=1.1
* the run's temperature, read back
Bts tsense 0 v = temper
.control
set noaskquit
save all @m.xsi.msky130_fd_pr__nfet_01v8_lvt[gm]
op
let trun = v(tsense)
set trun = "$&trun"
let vrun = v(vdd)
set vrun = "$&vrun"
set tlist = ( $trun 27 )
if abs(trun - 27) < 0.5
  set tlist = ( 27 )
end
set mono = 1
foreach tt $tlist
set temp = $tt
set worst = -100
set least = 100
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let kk = $k
  let bb3 = floor(kk/8)
  let bb2 = floor(kk/4) - 2*floor(kk/8)
  let bb1 = floor(kk/2) - 2*floor(kk/4)
  let bb0 = kk - 2*floor(kk/2)
  alter V3 dc = bb3*$vrun
  alter V2 dc = bb2*$vrun
  alter V1 dc = bb1*$vrun
  alter V0 dc = bb0*$vrun
  op
  let iv = i(Vcp)*1e6
  let gd = @m.xsi.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
  if $tt = $trun
    echo "i_code{$k}_ua = $&iv"
    echo "gd_code{$k}_us = $&gd"
  end
  if $k = 0
    set g0 = "$&gd"
  else
    let st = (gd/$gprev - 1)*100
    let w = $worst
    let l = $least
    if st > w
      set worst = "$&st"
    end
    if st < l
      set least = "$&st"
    end
    if st le 0
      set mono = 0
    end
  end
  if $k = 8
    let itot = -i(Vdd)*1e6
    set itot = "$&itot"
  end
  set gprev = "$&gd"
end
if $tt = $trun
  let span = $gprev/$g0
  echo "fc_ratio_span = $&span"
  echo "worst_step_pct = $worst"
  echo "least_step_pct = $least"
  echo "i_total_ua = $itot"
else
  echo "worst_step_27_pct = $worst"
  echo "least_step_27_pct = $least"
end
end
echo "monotonic = $mono"
* held code: temperature at codes 8, 0, 15
foreach c 8 0 15
  if $c = 8
    set cv = ( $vrun 0 0 0 )
    set sfx = ""
  end
  if $c = 0
    set cv = ( 0 0 0 0 )
    set sfx = "_c0"
  end
  if $c = 15
    set cv = ( $vrun $vrun $vrun $vrun )
    set sfx = "_c15"
  end
  alter V3 dc = $cv[1]
  alter V2 dc = $cv[2]
  alter V1 dc = $cv[3]
  alter V0 dc = $cv[4]
  foreach t 27 -40 85
    set temp = $t
    op
    let gd = @m.xsi.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
    if $t = 27
      set g27 = "$&gd"
      if $c = 8
        echo "gd_code8_27_us = $&gd"
      end
    else
      let dr = (gd/$g27 - 1)*100
      if $t = -40
        echo "drift_m40{$sfx}_pct = $&dr"
      else
        echo "drift_85{$sfx}_pct = $&dr"
      end
    end
  end
end
* code 8: supply
alter V3 dc = $vrun
alter V2 dc = 0
alter V1 dc = 0
alter V0 dc = 0
set temp = $trun
set sw = 0
foreach vs 1.8 1.71 1.89
  alter Vdd dc = $vs
  alter V3 dc = $vs
  op
  let gd = @m.xsi.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
  if $vs = 1.8
    set gnom = "$&gd"
  else
    let dv = (gd/$gnom - 1)*100
    let adv = abs(dv)
    let wsw = $sw
    if adv > wsw
      set sw = "$&adv"
    end
    if $vs = 1.71
      echo "supply_m_pct = $&dv"
    else
      echo "supply_p_pct = $&dv"
    end
  end
end
echo "supply_pct = $sw"
.endc
.end
