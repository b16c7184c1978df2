* dac: trim_dac fed by bias_cgm. Figures (op points):
*   i_codeK_ua      vtail diode current (per-side I_SS/2) at code K, run's temperature
*   gd_codeK_us     gm of the lvt stand-in fed that current
*   fc_ratio_span   gd(15)/gd(0) (fc estimate; fc goes as g_d at fixed R and C)
*   fc_sqrt_span    sqrt(I15/I0)
*   worst_step_pct, least_step_pct   largest / smallest code step of gd, %
*   monotonic       1 if gd rises at every step
*   drift_m40_pct, drift_85_pct      gd at code 8 at -40 C and 85 C against 27 C, same corner;
*                   temperatures set by "set temp" in the .control loop (not .temp)
*   i_total_ua      supply current of bias_cgm + trim_dac at code 8 (stand-in excluded)
.include cells/bias_cgm.spice
.include cells/trim_dac.spice
.param b3=0 b2=0 b1=0 b0=0
Vdd vdd 0 {vdd}
V3 d3 0 {b3*vdd}
V2 d2 0 {b2*vdd}
V1 d1 0 {b1*vdd}
V0 d0 0 {b0*vdd}
X1 vbias iref vcmref vdd 0 bias_cgm
X2 d3 d2 d1 d0 iref vtail vdd 0 trim_dac
* --- stand-in: nfet_01v8_lvt W=0.42 L=1, source 0.35 V, drain 1.15 V, gate servoed so that
* its current equals that of a pfet W=4 L=0.5 copy of the vtail diode (own supply, drain
* held at v(vtail) by the servo so the copy matches the diode) ---
Vdds vdds 0 {vdd}
XMPC nc vtail vdds vdds sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vs35 s35 0 0.35
Vd115 d115 0 1.15
Vdl d115 dl 0
XSI dl gsi s35 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Fsi nc 0 Vdl 1
Rnc nc vtail 1e12
Esi gsi 0 nc vtail 1e4
.control
set noaskquit
save all @m.x2.xmo.msky130_fd_pr__pfet_01v8[id] @m.xsi.msky130_fd_pr__nfet_01v8_lvt[gm]
set worst = -100
set least = 100
set mono = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let kk = $k
  let bb3 = floor(kk/8)
  let bb2 = floor(kk/4) - 2*floor(kk/8)
  let bb1 = floor(kk/2) - 2*floor(kk/4)
  let bb0 = kk - 2*floor(kk/2)
  alterparam b3 = $&bb3
  alterparam b2 = $&bb2
  alterparam b1 = $&bb1
  alterparam b0 = $&bb0
  reset
  op
  let iv = abs(@m.x2.xmo.msky130_fd_pr__pfet_01v8[id])*1e6
  let gd = @m.xsi.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
  echo "i_code{$k}_ua = $&iv"
  echo "gd_code{$k}_us = $&gd"
  if kk = 0
    set i0 = "$&iv"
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
  if kk = 8
    let itot = -i(Vdd)*1e6
    set itot = "$&itot"
  end
  set gprev = "$&gd"
  set iprev = "$&iv"
end
let span = $gprev/$g0
let sspan = sqrt($iprev/$i0)
echo "fc_ratio_span = $&span"
echo "fc_sqrt_span = $&sspan"
echo "worst_step_pct = $worst"
echo "least_step_pct = $least"
echo "monotonic = $mono"
echo "i_total_ua = $itot"
* --- temperature drift at code 8 ---
alterparam b3 = 1
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
reset
foreach t 27 -40 85
  set temp = $t
  op
  let gd = @m.xsi.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
  let iv = abs(@m.x2.xmo.msky130_fd_pr__pfet_01v8[id])*1e6
  echo "T $t: gd $&gd iv $&iv"
  if $t = 27
    set g27 = "$&gd"
  else
    let dr = (gd/$g27 - 1)*100
    if $t = -40
      echo "drift_m40_pct = $&dr"
    else
      echo "drift_85_pct = $&dr"
    end
  end
end
.endc
.end
