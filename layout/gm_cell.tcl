file mkdir build/layout
cd build/layout
foreach f [glob -nocomplain *.mag *.ext] { file delete $f }
drc style drc(full)
drc off
snap internal

proc r {layer x1 y1 x2 y2} {
    set f {format %.3fum}
    box [{*}$f [expr {min($x1,$x2)}]] [{*}$f [expr {min($y1,$y2)}]] \
        [{*}$f [expr {max($x1,$x2)}]] [{*}$f [expr {max($y1,$y2)}]]
    paint $layer
}
proc c {layer x y dx dy} {
    r $layer [expr {$x-$dx/2.0}] [expr {$y-$dy/2.0}] [expr {$x+$dx/2.0}] [expr {$y+$dy/2.0}]
}
proc v1 {x y {h 0}} {
    set a [expr {$h ? 0.32 : 0.26}]; set b [expr {$h ? 0.26 : 0.32}]
    c m1 $x $y $a $b; c m2 $x $y $a $b; c m2c $x $y 0.26 0.26
}
proc v2 {x y} { c m2 $x $y 0.28 0.38; c m3 $x $y 0.34 0.34; c m3c $x $y 0.28 0.28 }
proc v3 {x y} { c m3 $x $y 0.32 0.38; c m4 $x $y 0.34 0.34; c via3 $x $y 0.32 0.32 }
proc v13 {x y} { v1 $x $y; v2 $x $y }
proc v14 {x y} { v1 $x $y; v2 $x $y; v3 $x $y; c m3 $x $y 0.5 0.5 }
proc hw {layer y x1 x2 {w 0}} {
    if {$w == 0} { set w [dict get {m1 0.23 m2 0.2 m3 0.34 m4 0.34} $layer] }
    r $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}]
}
proc vw {layer x y1 y2 {w 0}} {
    if {$w == 0} { set w [dict get {m1 0.23 m2 0.2 m3 0.34 m4 0.34} $layer] }
    r $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2
}

# kit device centred at x y
proc dev {name gen x y args} {
    box 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    set b [box values]
    set s [cif scale out]
    set cx [expr {([lindex $b 0]+[lindex $b 2])*$s/2.0}]
    set cy [expr {([lindex $b 1]+[lindex $b 3])*$s/2.0}]
    move e [expr {$x-$cx}]um
    move n [expr {$y-$cy}]um
    select clear
}

# one-finger fet; s = 1 puts the source strip left, -1 right
proc fet {name gen x y w l s args} {
    dev $name sky130_fd_pr__$gen $x $y w $w l $l nf 1 {*}$args
    set off [expr {$l/2.0+0.145}]
    return [dict create x $x y $y w $w l $l \
        sx [expr {$x-$s*$off}] dx [expr {$x+$s*$off}] gy [expr {$w/2.0+0.275}]]
}
# strip end: via, metal 2 to y2, via to its track
proc strip {d which end y2 {m3 1} {inset 0.16}} {
    set x [dict get $d [expr {$which eq "s" ? "sx" : "dx"}]]
    set y0 [dict get $d y]
    set h [expr {[dict get $d w]/2.0-$inset}]
    set y [expr {$end eq "top" ? $y0+$h : $y0-$h}]
    v1 $x $y
    vw m2 $x $y $y2
    if {$m3} { v2 $x $y2; lappend ::trk($y2) $x }
}
proc gate {d end y2 {m3 1} {dx 0}} {
    set x [expr {[dict get $d x]+$dx}]
    set g [dict get $d gy]
    set y [expr {$end eq "top" ? [dict get $d y]+$g : [dict get $d y]-$g}]
    v1 $x $y
    vw m2 $x $y $y2
    if {$m3} { v2 $x $y2; lappend ::trk($y2) $x }
}
# each track spans the lines landing on it
proc tracks {extra} {
    foreach {y xs} $extra { foreach x $xs { lappend ::trk($y) $x } }
    foreach y [array names ::trk] {
        set xs [lsort -real $::trk($y)]
        hw m3 $y [expr {[lindex $xs 0]-0.17}] [expr {[lindex $xs end]+0.17}]
    }
    array unset ::trk
}
proc ntap {x y} {
    c nsd $x $y 0.41 0.41; c nsc $x $y 0.17 0.17; c li $x $y 0.17 0.33; c mcon $x $y 0.17 0.17; c m1 $x $y 0.23 0.29
}
proc pin {name layer x y {a 0.34}} {
    c $layer $x $y $a $a
    box [expr {$x-0.05}]um [expr {$y-0.05}]um [expr {$x+0.05}]um [expr {$y+0.05}]um
    label $name c $layer
    port make
}

# kit device by its boundary's lower left; returns its centre
proc devll {name gen x y hx hy args} {
    set llx [format %.3fum [expr {$x-$hx}]]
    set lly [format %.3fum [expr {$y-$hy}]]
    box $llx $lly $llx $lly
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    set b [box values]
    select clear
    set s 0.005
    return [list [expr {([lindex $b 0]+[lindex $b 2])*$s/2.0}] [expr {([lindex $b 1]+[lindex $b 3])*$s/2.0}]]
}
proc ota_miller_draw {} {
    load ota_miller -force
    set pf {sky130_fd_pr__pfet_01v8 6.715 3.655 w 6 l 12 nf 1 viagb 100 botc 0}
    set nf {sky130_fd_pr__nfet_01v8 8.715 1.13 w 1 l 16 nf 1 viagb 100 botc 0}

    # caps, plate tops level at 22.4
    lassign [devll xcc sky130_fd_pr__cap_mim_m3_1 10.28 12.85 10.28 9.55 w 18.7 l 18.7] ccx ccy
    lassign [devll xcl sky130_fd_pr__cap_mim_m3_1 33.7 11.2 11.93 11.2 w 22 l 22] clx cly
    set ctop [expr {$cly+11.2}]
    # well clear of capm.11
    set yv [expr {$ctop+1.6}]

    set y5 [expr {$yv+1.8}]
    set y3 [expr {$y5+2.79}]
    set y6 [expr {$y3+5.915}]
    set y1 [expr {$y6+7.84}]
    set xl 8.98; set xr 26.94
    lassign [devll xm5a {*}[linsert $nf 1 $xl $y5]] x5a y5
    lassign [devll xm5b {*}[linsert $nf 1 $xr $y5]] x5b y5
    lassign [devll xm3 {*}[linsert $nf 1 $xl $y3]] x3 y3
    lassign [devll xm4 {*}[linsert $nf 1 $xr $y3]] x4 y3
    set pl 6.98; set pr 20.94
    lassign [devll xm6a {*}[linsert $pf 1 $pl $y6]] x6a y6
    lassign [devll xm6b {*}[linsert $pf 1 $pr $y6]] x6b y6
    lassign [devll xm1 {*}[linsert $pf 1 $pl $y1]] x1 y1
    lassign [devll xm2 {*}[linsert $pf 1 $pr $y1]] x2 y1

    set ytop [expr {$y1+3.92+0.6}]
    set ypin [expr {$ytop-0.2}]
    set xvdd [expr {$x1-5.0}]
    set xinn [expr {$x1-2.5}]
    set xinp [expr {$x2-2.5}]
    set xa 14.0
    set xd 28.6
    set xout 37.5
    set xvss 44.3

    # sources to rings
    foreach x [list $x1 $x2 $x6a $x6b] y [list $y1 $y1 $y6 $y6] {
        r m1 [expr {$x-6.26}] [expr {$y-3.6}] [expr {$x-6.03}] [expr {$y-3.18}]
    }
    foreach x [list $x3 $x4 $x5a $x5b] y [list $y3 $y3 $y5 $y5] {
        r m1 [expr {$x-8.26}] [expr {$y-1.1}] [expr {$x-8.03}] [expr {$y-0.655}]
    }

    # vdd
    foreach y [list $y1 $y6] {
        hw m1 [expr {$y-3.655}] [expr {$x1-6.69}] [expr {$x2+6.69}]
        v1 $xvdd [expr {$y-3.655}]
    }
    vw m2 $xvdd [expr {$y6-3.655}] $ytop 0.4

    # vss
    foreach y [list $y3 $y5] {
        hw m1 [expr {$y-1.13}] [expr {$x3-8.69}] [expr {$xvss+0.2}]
        v1 $xvss [expr {$y-1.13}]
    }
    r m3 [expr {$xvss-0.3}] [expr {$ctop-0.4}] [expr {$xvss+0.3}] $yv
    v2 $xvss [expr {$yv-0.2}]
    vw m2 $xvss [expr {$yv-0.4}] $ytop 0.4

    # inn, inp
    set g6 [expr {$y6+3.14}]
    set g1 [expr {$y1+3.14}]
    hw m1 $g6 [expr {$x6a+5.9}] [expr {$x6b-5.9}]
    v1 $xinn $g6
    v1 $xinn $g1
    vw m2 $xinn $g6 $ytop 0.3
    v1 $xinp $g1
    vw m2 $xinp $g1 $ytop 0.3

    # a
    set dp [expr {$y1-0.18}]
    v1 [expr {$x1+6.145}] $dp
    hw m2 $dp [expr {$x1+6.145}] $xa 0.3
    vw m2 $xa $yv $dp 0.3
    set dn [expr {$y3-0.155}]
    v2 $xa $dn
    v1 [expr {$x4+8.145}] $dn
    v2 [expr {$x4+8.145}] $dn
    hw m3 $dn $xa [expr {$x4+8.145}]
    set g5 [expr {$y5+0.62}]
    hw m1 $g5 [expr {$x5a+7.9}] [expr {$x5b-7.9}]
    v1 $xa $g5
    v2 $xa $yv
    v3 $xa $yv
    c m3 $xa $yv 0.6 0.6
    r m4 [expr {$xa-0.4}] [expr {$ccy+9.155-0.5}] [expr {$xa+0.4}] [expr {$yv+0.2}]

    # d
    set dp2 [expr {$y1-0.18}]
    v1 [expr {$x2+6.145}] $dp2
    hw m2 $dp2 [expr {$x2+6.145}] $xd 0.3
    set g3 [expr {$y3+0.62}]
    vw m2 $xd $g3 $dp2 0.3
    v1 $xd $g3
    hw m1 $g3 [expr {$x3+7.9}] [expr {$x4-7.9}]
    r m1 [expr {$x3+7.9}] [expr {$y3+0.2}] [expr {$x3+8.26}] [expr {$y3+0.735}]

    # out
    set d6 [expr {$y6-0.18}]
    set d5 [expr {$y5-0.155}]
    foreach x [list [expr {$x6a+6.145}] [expr {$x6b+6.145}]] { v1 $x $d6; v2 $x $d6 }
    foreach x [list [expr {$x5a+8.145}] [expr {$x5b+8.145}]] { v1 $x $d5; v2 $x $d5 }
    hw m3 $d6 [expr {$x6a+6.145}] $xout
    hw m3 $d5 [expr {$x5a+8.145}] $xout
    v2 $xout $d6
    v2 $xout $d5
    vw m2 $xout $yv $ytop 0.4
    v2 $xout $yv
    v3 $xout $yv
    c m3 $xout $yv 0.6 0.6
    r m4 [expr {$xout-0.4}] [expr {$cly+10.805-0.5}] [expr {$xout+0.4}] [expr {$yv+0.2}]
    # xcc bottom plate to xcl top plate
    r m4 [expr {$ccx+9.78}] [expr {$ccy-1.0}] [expr {$clx-11.535+0.5}] [expr {$ccy+1.0}]

    foreach p {inp inn out vdd vss} x [list $xinp $xinn $xout $xvdd $xvss] { pin $p m2 $x $ypin 0.4 }
    save ota_miller
}

# row and track heights, um
set y4 0.0
set y3 -6.66
set tsense -9.4
set tout -10.1
set ty -10.8
set tvref -11.5
set y2 -13.2
set tind -15.0
set tino -15.7
set tvcm -16.4
set tp -17.1
set tq -17.8
set ty1 -18.5
set tz -19.2
set tcross -19.9
set yb -30.2
set tg -31.0
set tvtn -31.7
set tvref0 -32.4
set tsf -33.1
set tvdd0 -33.8
set tvss0 -34.5
set xcxy 8.7
set xo 8.0
set yo -81.865

proc draw_half {} {
    global y4 y3 tsense tout ty tvref y2 tind tino tvcm tp tq ty1 tz tcross yb tg tvtn tvref0 tsf tvdd0 tvss0 xcxy xo yo
    load gm_half -force

    # mirror row: sense diode, mirror, three follower sources
    set m3 [fet m3 pfet_01v8 3.42 $y4 6.8 0.85 1 viagt 100 viagb 0]
    set m4 [fet m4 pfet_01v8 5.70 $y4 6.8 0.85 1 viagt 0 viagb 0]
    set mb {}
    foreach k {1 2 3} x {7.98 10.26 12.54} t {100 0 100} {
        lappend mb [fet mb$k pfet_01v8 $x $y4 6.8 0.85 1 viagt $t viagb 0]
    }
    hw m1 [expr {$y4+4.23}] 2.28 14.7
    foreach d [concat [list $m3 $m4] $mb] {
        strip $d s top [expr {$y4+4.23}] 0
        v1 [dict get $d sx] [expr {$y4+4.23}]
    }
    # cascode row, each device 0.7 um out from its mirror so the lines pass
    set m3c [fet m3c pfet_01v8 4.12 $y3 2 0.15 1 viagt 0 viagb 0]
    set m4c [fet m4c pfet_01v8 6.40 $y3 2 0.15 1 viagt 0 viagb 0]
    foreach up [list $m3 $m4] dn [list $m3c $m4c] {
        set xa [expr {[dict get $dn sx]-0.13}]
        set xb [expr {[dict get $up dx]+0.1}]
        r m2 $xa [expr {$y3+0.68}] $xb [expr {$y4-3.08}]
        v1 [dict get $up dx] [expr {$y4-3.24}]
        v1 [dict get $dn sx] [expr {$y3+0.84}]
        c m1 [dict get $dn x] [expr {$y3+1.32}] 0.45 0.23
    }
    r nwell 0 [expr {$y3-2.095}] 15.0 [expr {$y4+4.495}]
    ntap 14.5 3.0
    vw m1 14.5 3.0 [expr {$y4+4.23}]
    # vcascode bar on the lower gate contacts
    hw m1 [expr {$y3-1.32}] 0 6.6
    # sense: both mirror gates and the diode cascode's drain
    gate $m3 bot $tsense
    gate $m4 bot $tsense
    strip $m3c d bot $tsense
    strip $m4c d bot $tout
    foreach d $mb {
        gate $d bot $tvref
        strip $d d bot $ty
    }

    # accumulation capacitor on x, in its own well
    set cx [fet cx pfet_01v8 6.0 $xcxy 3.5 4 1 viagt 0 viagb 100]
    foreach k {s d} {
        strip $cx $k bot [expr {$xcxy-2.58}] 0
        v1 [dict get $cx ${k}x] [expr {$xcxy-2.58}]
    }
    v1 [dict get $m3 dx] [expr {$y4+3.24}]
    vw m2 [dict get $m3 dx] [expr {$y4+3.24}] [expr {$xcxy-2.58}]
    v1 [dict get $m3 dx] [expr {$xcxy-2.58}]
    gate $cx bot [expr {$y4+4.23}] 0
    v1 6.0 [expr {$y4+4.23}]

    # pair row: dummy, follower, pair, follower, dummy
    set xs {1.515 3.945 6.375 8.805 11.235 13.665}
    foreach n {d0 f1 m1 m2 f2 d1} x $xs t {100 0 100 0 100 0} {
        set $n [fet $n nfet_01v8_lvt $x $y2 0.42 1 1 viagb $t viagt 0]
    }
    hw m1 [expr {$y2-0.995}] 0 15.1
    foreach d [list $d0 $d1] {
        set x [dict get $d x]
        r m1 [expr {$x-0.76}] [expr {$y2-0.995}] [expr {$x+0.76}] [expr {$y2+0.21}]
    }
    strip $m1 d top $tsense
    strip $m2 d top $tout
    strip $f1 d top $ty
    strip $f2 d top $ty
    strip $m1 s bot $tp
    strip $m2 s bot $tp
    strip $f1 s bot $tq
    strip $f2 s bot $tq
    gate $m1 bot $tind
    gate $m2 bot $tino
    gate $f1 bot $tvcm
    gate $f2 bot $tvcm

    # tail row, bottoms aligned: R, R1, shunt, steal, steal caps
    dev xr sky130_fd_pr__res_high_po_1p41 2.47 [expr {$yb+4.645}] l 4 viagb 100
    dev xr1 sky130_fd_pr__res_high_po_1p41 5.01 [expr {$yb+4.645}] l 4 viagb 0
    set ry [expr {$yb+4.645}]
    foreach x {2.47 5.01} t [list $tp $tq] {
        v1 $x [expr {$ry+3.8}]; vw m2 $x [expr {$ry+3.8}] $t; v2 $x $t; lappend ::trk($t) $x
    }
    r m1 2.47 [expr {$ry-3.2}] 5.01 [expr {$ry-2.8}]
    set ms [fet ms nfet_01v8 8.415 [expr {$yb+4.785}] 8 0.5 1 viagb 100 viagt 0]
    set mn [fet mn nfet_01v8 11.165 [expr {$yb+1.285}] 1 1 1 viagb 100 viagt 0]
    set ml1 [fet ml1 nfet_01v8 15.665 [expr {$yb+1.785}] 2 4 1 viagb 100 viagt 0]
    set ml2 [fet ml2 nfet_01v8 21.095 [expr {$yb+1.785}] 2 4 1 viagb 0 viagt 0]
    hw m1 $yb 1.2 23.81
    strip $ms d top $tq 1 0.4
    gate $ms top $ty1
    strip $mn d top $ty1
    strip $mn s top $tz
    strip $ml1 d top $tz
    strip $ml2 d top $tz
    foreach d [list $ms $ml1 $ml2] {
        strip $d s bot $yb 0
        v1 [dict get $d sx] $yb
    }
    gate $mn bot $tg
    gate $ml1 bot $tvtn
    gate $ml2 bot $tvtn

    # sense filter resistor beside the mirror rows, its ends down at the sense track
    # (no ring of its own: it sits in the mirror rows' well, body on vdd)
    dev xrf sky130_fd_pr__res_high_po_0p35 28.38 -1.0 l 18 nx 30 snake 1 guard 0
    r nwell 14.8 -11.0 41.6 9.0
    foreach x {16.345 40.415} { c mcon $x -8.6 0.17 0.17; v1 $x -8.6 }
    vw m2 16.345 -8.6 $tsense; v2 16.345 $tsense; lappend ::trk($tsense) 16.345
    vw m2 40.415 -8.6 $tsf; v2 40.415 $tsf; lappend ::trk($tsf) 40.415

    # op-amp of the tail loop, its pins up to the channel
    box 0 0 0 0
    getcell ota_miller child 0 0 parent ${xo}um ${yo}um
    set ytop [expr {$yo+46.865-0.2}]
    foreach {px t} [list 1.98 $tvdd0 4.48 $tvref0 18.44 $tsf 37.5 $tg 44.3 $tvss0] {
        set x [expr {$xo+$px}]
        vw m2 $x $ytop $t; v2 $x $t; lappend ::trk($t) $x
    }
    # vss: op-amp and tail row; pair row over metal 4
    vw m2 23.5 $tvss0 $yb; v2 23.5 $tvss0; v1 23.5 $yb; lappend ::trk($tvss0) 23.5
    v14 14.9 $yb; v14 14.9 [expr {$y2-0.995}]; vw m4 14.9 $yb [expr {$y2-0.995}]
    # vdd: mirror rows' bar down to the op-amp's channel over metal 4
    v14 13.9 [expr {$y4+4.23}]; vw m4 13.9 [expr {$y4+4.23}] $tvdd0; v3 13.9 $tvdd0; lappend ::trk($tvdd0) 13.9

    # channel tracks; the inputs stop short of the axis, where they cross
    tracks [list $tind 1.3 $tino 1.3 $tvcm 0 $tvref 0 $ty 15.6 $ty1 15.6 $tvtn 0 $tvref0 0 $tvdd0 0 $tvss0 0]
    vw m2 15.6 $ty $ty1; v2 15.6 $ty; v2 15.6 $ty1
    save gm_half
}


proc draw_top {} {
    global y4 y3 tsense tout ty tvref y2 tind tino tvcm tp tq ty1 tz tcross yb tg tvtn tvref0 tsf tvdd0 tvss0
    load gm_cell -force
    # cell b on the right, cell a mirrored on the left
    box 0 0 0 0
    getcell gm_half child 0 0 parent 0 0
    getcell gm_half child 0 0 parent 0 0 h

    # the units' reference: two cascoded copies of the sense diode between the two cells
    set r1 [fet r1 pfet_01v8 -1.14 $y4 6.8 0.85 -1 viagt 0 viagb 0]
    set r2 [fet r2 pfet_01v8 1.14 $y4 6.8 0.85 1 viagt 0 viagb 0]
    set r1c [fet r1c pfet_01v8 -1.84 $y3 2 0.15 -1 viagt 0 viagb 0]
    set r2c [fet r2c pfet_01v8 1.84 $y3 2 0.15 1 viagt 0 viagb 0]
    hw m1 [expr {$y4+4.23}] -2.4 2.4
    foreach up [list $r1 $r2] dn [list $r1c $r2c] {
        strip $up s top [expr {$y4+4.23}] 0
        v1 [dict get $up sx] [expr {$y4+4.23}]
        set xs [list [dict get $dn sx] [dict get $up dx]]
        r m2 [expr {[tcl::mathfunc::min {*}$xs]-0.13}] [expr {$y3+0.68}] [expr {[tcl::mathfunc::max {*}$xs]+0.13}] [expr {$y4-3.08}]
        v1 [dict get $up dx] [expr {$y4-3.24}]
        v1 [dict get $dn sx] [expr {$y3+0.84}]
        c m1 [dict get $dn x] [expr {$y3+1.32}] 0.45 0.23
        gate $up bot $tvref
        strip $dn d bot $tvref
    }
    r nwell -2.5 [expr {$y3-2.095}] 2.5 [expr {$y4+4.495}]
    hw m1 [expr {$y3-1.32}] -1 1
    hw m3 $tvref -2.3 2.3
    # vref down to the op-amps' channel, vcascode from its bias up to the cascode gates
    vw m4 1.14 $tvref $tvref0; v3 1.14 $tvref; v3 1.14 $tvref0
    v14 0 [expr {$y3-1.32}]

    # inputs cross: inp to cell a's diode side and cell b's other side
    hw m3 $tind -1.4 -0.3; v2 -0.3 $tind; vw m2 -0.3 $tind $tino; v2 -0.3 $tino; hw m3 $tino -0.3 1.4
    hw m3 $tino -1.4 -1.0; v2 -1.0 $tino; vw m2 -1.0 $tino $tcross; v2 -1.0 $tcross
    hw m3 $tcross -1.0 1.0
    v2 1.0 $tcross; vw m2 1.0 $tcross $tind; v2 1.0 $tind; hw m3 $tind 1.0 1.4
    foreach t [list $tvcm $tvtn $tvref0 $tvdd0 $tvss0] { hw m3 $t -0.5 0.5 }

    # gm_ref's trim-diode copies, gm_casc below them
    set yn -37.6
    set n1 [fet n1 nfet_01v8 -3.0 $yn 2 4 1 viagb 100 viagt 0]
    set n2 [fet n2 nfet_01v8 3.0 $yn 2 4 -1 viagb 100 viagt 0]
    foreach d [list $n1 $n2] {
        strip $d d top $tvref0
        strip $d s top $tvss0
        gate $d top $tvtn
    }
    set yc -42.2
    set cs [fet cs nfet_01v8 -2.5 $yc 1 2 1 viagb 100 viagt 0]
    set cb [fet cb pfet_01v8 3.0 $yc 0.42 2 1 viagb 100 viagt 0]
    set yv -40.4
    strip $cs s top $tvss0
    strip $cs d top $yv
    strip $cb s top $tvdd0
    strip $cb d top $yv
    gate $cb top $yv
    hw m3 $yv [dict get $cs dx] [dict get $cb dx]
    vw m4 0 [expr {$y3-1.32}] -48.0
    v3 0 $yv
    # vcascode bypass: top plate on vcascode, bottom plate on vdd
    dev ccb sky130_fd_pr__cap_mim_m3_1 0.7 -52.0 w 10 l 10
    vw m4 6.37 -47.0 $tvdd0; v3 6.37 $tvdd0
    gate $cs bot -45.0 0
    foreach d [list $n1 $n2 $cs $cb] h {1.785 1.785 1.285 1.04} {
        strip $d s bot [expr {[dict get $d y]-$h}] 0
        v1 [dict get $d sx] [expr {[dict get $d y]-$h}]
    }
    tracks {}

    pin vdd m1 0 [expr {$y4+4.23}]
    pin vss m1 0 [expr {$y2-0.995}]
    pin inp m3 -0.8 $tind
    pin inn m3 0 $tcross
    pin vcm m3 0 $tvcm
    pin vtn m3 0 $tvtn
    pin outp m3 -8.0 $tout
    pin outn m3 8.0 $tout
    pin vbias m2 -2.5 -45.0
    save gm_cell
}

if {![info exists skip_main]} {
    ota_miller_draw
    draw_half
    draw_top
    load gm_cell
    writeall force
    # once, and before any other output: a second write in one session loses the resistors' implant
    gds write gm_cell.gds
    quit -noprompt
}
