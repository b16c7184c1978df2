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
proc v24 {x y} { v2 $x $y; v3 $x $y; c m3 $x $y 0.5 0.5 }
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
proc strip {d which end y2 {m3 1} {inset 0.16} {off 0}} {
    set x [dict get $d [expr {$which eq "s" ? "sx" : "dx"}]]
    set y0 [dict get $d y]
    set h [expr {[dict get $d w]/2.0-$inset}]
    set y [expr {$end eq "top" ? $y0+$h : $y0-$h}]
    v1 $x $y
    set x [expr {$x+$off}]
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
# mirror drain over to its cascode's source
proc casc {up dn} {
    global y3
    set dx [dict get $up dx]
    set sx [dict get $dn sx]
    set s [expr {$sx > $dx ? 1 : -1}]
    set yd [expr {[dict get $up y]-[dict get $up w]/2.0+0.26}]
    v1 $dx $yd
    v1 $sx [expr {$y3+0.84}]
    r m2 [expr {$dx-$s*0.13}] [expr {$yd-0.16}] [expr {$sx+$s*0.13}] [expr {$yd+0.16}]
    vw m2 $sx [expr {$y3+0.68}] $yd 0.26
    c m1 [dict get $dn x] [expr {$y3+1.32}] 0.45 0.23
}
# mirror row device, gate contact below only: its diffusion sits 0.18 um above the cell's centre
proc mfet {name x s args} {
    global y4 wm lm mstrip
    set d [fet $name pfet_01v8 $x [expr {$y4-0.18}] $wm $lm $s topc 0 {*}[dict get $mstrip $s] {*}$args]
    dict set d y $y4
    return $d
}
# follower-source device by its diffusion centre, gate contact below only
proc sfet {name x yd s args} {
    global mstrip
    set d [fet $name pfet_01v8 $x [expr {$yd-0.18}] 6.8 0.85 $s topc 0 {*}[dict get $mstrip $s] viagt 0 viagb 0 {*}$args]
    dict set d y $yd
    return $d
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
    set pf {sky130_fd_pr__pfet_01v8 7.15 3.655 w 6 l 3 nf 4 viagb 100 botc 0}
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
    set pl 7.415; set pr 22.245
    lassign [devll xm6a {*}[linsert $pf 1 $pl $y6]] x6a y6
    lassign [devll xm6b {*}[linsert $pf 1 $pr $y6]] x6b y6
    lassign [devll xm1 {*}[linsert $pf 1 $pl $y1]] x1 y1
    lassign [devll xm2 {*}[linsert $pf 1 $pr $y1]] x2 y1

    set ytop [expr {$y1+3.92+0.6}]
    set ypin [expr {$ytop-0.2}]
    set xvdd [expr {$x1-5.0}]
    set xinn [expr {$x1-2.5}]
    set xinp [expr {$x2-2.5}]
    set xa 14.83
    set xd 29.9
    set xout 37.5
    set xvss 44.3

    # four fingers a device: outer and middle strips vdd, the other two the drain
    foreach x [list $x1 $x2 $x6a $x6b] y [list $y1 $y1 $y6 $y6] {
        foreach k {-1 0 1} {
            set xs [expr {$x+$k*6.58}]
            r m1 [expr {$xs-0.115}] [expr {$y-3.6}] [expr {$xs+0.115}] [expr {$y-3.18}]
        }
    }
    foreach x [list $x3 $x4 $x5a $x5b] y [list $y3 $y3 $y5 $y5] {
        r m1 [expr {$x-8.26}] [expr {$y-1.1}] [expr {$x-8.03}] [expr {$y-0.655}]
    }

    # vdd
    foreach y [list $y1 $y6] {
        hw m1 [expr {$y-3.655}] [expr {$x1-7.0}] [expr {$x2+7.0}]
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

    # inn, inp: each gate bar joins its fingers
    set g6 [expr {$y6+3.14}]
    set g1 [expr {$y1+3.14}]
    hw m1 $g6 [expr {$x6a-6.3}] [expr {$x6b+6.3}]
    hw m1 $g1 [expr {$x1-6.3}] [expr {$x1+6.3}]
    hw m1 $g1 [expr {$x2-6.3}] [expr {$x2+6.3}]
    v1 $xinn $g6
    v1 $xinn $g1
    vw m2 $xinn $g6 $ytop 0.3
    v1 $xinp $g1
    vw m2 $xinp $g1 $ytop 0.3

    # a
    set dp [expr {$y1-0.18}]
    foreach k {-1 1} { v13 [expr {$x1+$k*3.29}] $dp }
    hw m3 $dp [expr {$x1-3.29}] $xa
    v2 $xa $dp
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
    foreach k {-1 1} { v13 [expr {$x2+$k*3.29}] $dp }
    hw m3 $dp [expr {$x2-3.29}] $xd
    v2 $xd $dp
    set g3 [expr {$y3+0.62}]
    vw m2 $xd $g3 $dp 0.3
    v1 $xd $g3
    hw m1 $g3 [expr {$x3+7.9}] [expr {$x4-7.9}]
    r m1 [expr {$x3+7.9}] [expr {$y3+0.2}] [expr {$x3+8.26}] [expr {$y3+0.735}]

    # out
    set d6 [expr {$y6-0.18}]
    set d5 [expr {$y5-0.155}]
    foreach x [list $x6a $x6b] { foreach k {-1 1} { v13 [expr {$x+$k*3.29}] $d6 } }
    foreach x [list [expr {$x5a+8.145}] [expr {$x5b+8.145}]] { v1 $x $d5; v2 $x $d5 }
    hw m3 $d6 [expr {$x6a-3.29}] $xout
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
    set ::ota_pins [list $xvdd $xinn $xinp $xout $xvss]
    save ota_miller
}

# row and track heights, um
set y4 6.0
set y3 -6.66
set tsense -8.4
set tvref -9.0
set tvsrc -10.1
set ty -10.8
set tout -11.5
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
set xo 8.0
set yo -81.865
# mirror device; the vdd bar on the mirror rings' top
set wm 20
set lm 0.4
set yvdd [expr {$y4+$wm/2.0+0.475}]
# strips in local interconnect, metal 1 only where they leave: sources up, drains down
# (the generator's drain strip is the left one)
set mstrip {1 {viadrn -3 viasrc +3} -1 {viasrc -3 viadrn +3}}
set xcxy [expr {$yvdd+4.47}]

proc draw_half {} {
    global y4 y3 tsense tout ty tvsrc y2 tind tino tvcm tp tq ty1 tz tcross yb tg tvtn tvref0 tsf tvdd0 tvss0 xcxy xo yo wm yvdd mstrip
    load gm_half -force

    # mirror row: sense diode, mirror
    set m3 [mfet m3 2.745 1 viagt 100 viagb 0]
    set m4 [mfet m4 4.575 1 viagt 0 viagb 0]
    # follower sources 0.57 um off the taller rings: two low, one above
    set mb [list [sfet mb1 7.2 -0.6 -1] [sfet mb2 9.48 -0.6 -1] [sfet mb3 9.48 7.51 -1]]
    hw m1 $yvdd 1.83 13.2
    foreach d [concat [list $m3 $m4] $mb] {
        strip $d s top $yvdd 0
        v1 [dict get $d sx] $yvdd
    }
    # cascode row in the mirrors' well, no rings; each 1 um out from its mirror
    set m3c [fet m3c pfet_01v8 3.745 $y3 2 0.15 1 guard 0 {*}[dict get $mstrip 1]]
    set m4c [fet m4c pfet_01v8 5.575 $y3 2 0.15 1 guard 0 {*}[dict get $mstrip 1]]
    casc $m3 $m3c
    casc $m4 $m4c
    r nwell 0 [expr {$y3-2.095}] 12.3 [expr {$yvdd+0.265}]
    # vcascode bar on the lower gate contacts
    hw m1 [expr {$y3-1.32}] 0 5.9
    # sense: one bar under both mirror gates, one line down through the diode cascode's drain
    set yg [expr {$y4-$wm/2.0-0.32}]
    hw m1 $yg [expr {[dict get $m3 x]-0.18}] [expr {[dict get $m4 x]+0.18}]
    set xn [dict get $m3c dx]
    v1 $xn $yg
    v1 $xn [expr {$y3-0.84}]
    vw m2 $xn $yg $tsense; v24 $xn $tsense; lappend ::snk $xn
    strip $m4c d bot $tout
    # vsrc: one bar under the low gates, one line down through both outer gates
    hw m1 -4.32 7.02 9.66
    v1 9.48 -4.32; v1 9.48 3.79
    vw m2 9.48 3.79 $tvsrc; v2 9.48 $tvsrc; lappend ::trk($tvsrc) 9.48
    foreach d $mb m {1 1 0} { strip $d d bot $ty $m 0.26 }

    # accumulation capacitor on x, in its own well, 1.27 um clear of r3's
    set xcx [expr {[dict get $m3 dx]+2.645}]
    set cx [fet cx pfet_01v8 $xcx $xcxy 3.57 4 1 viagt 0 viagb 100]
    foreach k {s d} {
        strip $cx $k bot [expr {$xcxy-2.58}] 0
        v1 [dict get $cx ${k}x] [expr {$xcxy-2.58}]
    }
    set ytd [expr {$y4+$wm/2.0-0.16}]
    c mcon [dict get $m3 dx] $ytd 0.17 0.17
    v1 [dict get $m3 dx] $ytd
    vw m2 [dict get $m3 dx] $ytd [expr {$xcxy-2.58}]
    v1 [dict get $m3 dx] [expr {$xcxy-2.58}]
    hw m1 [expr {$xcxy-2.58}] [dict get $m3 dx] [dict get $cx sx]
    gate $cx bot $yvdd 0
    v1 $xcx $yvdd

    # pair row: dummy, follower, pair, follower, dummy
    set xs {2.015 4.445 6.875 9.305 11.735 14.165}
    foreach n {d0 f1 m1 m2 f2 d1} x $xs t {100 0 100 0 100 0} {
        set $n [fet $n nfet_01v8_lvt $x $y2 0.42 1 1 viagb $t viagt 0]
    }
    hw m1 [expr {$y2-0.995}] 0 15.4
    foreach d [list $d0 $d1] {
        set x [dict get $d x]
        r m1 [expr {$x-0.76}] [expr {$y2-0.995}] [expr {$x+0.76}] [expr {$y2+0.21}]
    }
    strip $m1 d top $tsense 0
    v24 [dict get $m1 dx] $tsense; lappend ::snk [dict get $m1 dx]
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
    # shunt in two fingers: drain strip in the middle, gates joined over it
    set ms [fet ms nfet_01v8 8.81 [expr {$yb+4.785}] 8 0.5 1 viagb 100 viagt 0 nf 2]
    set xms [dict get $ms x]
    set mn [fet mn nfet_01v8 11.955 [expr {$yb+1.285}] 1 1 1 viagb 100 viagt 0]
    set ml1 [fet ml1 nfet_01v8 16.455 [expr {$yb+1.785}] 2 4 1 viagb 100 viagt 0]
    set ml2 [fet ml2 nfet_01v8 21.885 [expr {$yb+1.785}] 2 4 1 viagb 0 viagt 0]
    hw m1 $yb 1.2 24.6
    dict set ms dx $xms
    strip $ms d top $tq 1 0.4
    set gy [expr {$yb+4.785+4.275}]
    hw m1 $gy [expr {$xms-0.625}] [expr {$xms+0.625}]
    v1 [expr {$xms-0.395}] $gy
    vw m2 [expr {$xms-0.395}] $gy $ty1; v2 [expr {$xms-0.395}] $ty1; lappend ::trk($ty1) [expr {$xms-0.395}]
    strip $mn d top $ty1
    strip $mn s top $tz
    strip $ml1 d top $tz
    strip $ml2 d top $tz
    foreach k {-1 1} {
        dict set ms sx [expr {$xms+$k*0.79}]
        strip $ms s bot $yb 0
        v1 [dict get $ms sx] $yb
    }
    foreach d [list $ml1 $ml2] {
        strip $d s bot $yb 0
        v1 [dict get $d sx] $yb
    }
    gate $mn bot $tg
    gate $ml1 bot $tvtn
    gate $ml2 bot $tvtn

    # sense filter resistor beside the mirror rows, its ends down at the sense track
    # (no ring of its own: it sits in the mirror rows' well, body on vdd)
    dev xrf sky130_fd_pr__res_high_po_0p35 24.23 -1.0 l 18 nx 30 snake 1 guard 0
    r nwell 10.8 -11.0 37.5 9.0
    foreach x {12.195 36.265} { c mcon $x -8.6 0.17 0.17; v1 $x -8.6 }
    vw m2 12.195 -8.6 $tsense; v24 12.195 $tsense; lappend ::snk 12.195
    # sense track on metal 4, away from the substrate and the lines it crosses
    set xn [lsort -real $::snk]
    hw m4 $tsense [expr {[lindex $xn 0]-0.17}] [expr {[lindex $xn end]+0.17}]
    unset ::snk
    vw m2 36.265 -8.6 $tsf; v2 36.265 $tsf; lappend ::trk($tsf) 36.265

    # op-amp of the tail loop, its pins up to the channel
    box 0 0 0 0
    getcell ota_miller child 0 0 parent ${xo}um ${yo}um
    set ytop [expr {$yo+46.865-0.2}]
    foreach px $::ota_pins t [list $tvdd0 $tvref0 $tsf $tg $tvss0] {
        set x [expr {$xo+$px}]
        vw m2 $x $ytop $t; v2 $x $t; lappend ::trk($t) $x
    }
    # vss: op-amp and tail row; pair row over metal 4
    vw m2 24.29 $tvss0 $yb; v2 24.29 $tvss0; v1 24.29 $yb; lappend ::trk($tvss0) 24.29
    v14 14.9 $yb; v14 14.9 [expr {$y2-0.995}]; vw m4 14.9 $yb [expr {$y2-0.995}]
    # vdd: mirror rows' bar down to the op-amp's channel over metal 4
    v14 13.0 $yvdd; vw m4 13.0 $yvdd $tvdd0; v3 13.0 $tvdd0; lappend ::trk($tvdd0) 13.0

    # channel tracks; the inputs stop short of the axis, where they cross
    tracks [list $tind 1.3 $tino 1.3 $tvcm 0 $tvsrc 0 $ty 15.6 $ty1 15.6 $tvtn 0 $tvref0 0 $tvdd0 0 $tvss0 0]
    vw m2 15.6 $ty $ty1; v2 15.6 $ty; v2 15.6 $ty1
    save gm_half
}


proc draw_top {} {
    global y4 y3 tsense tout ty tvref tvsrc y2 tind tino tvcm tp tq ty1 tz tcross yb tg tvtn tvref0 tsf tvdd0 tvss0 yvdd mstrip
    load gm_cell -force
    # cell b on the right, cell a mirrored on the left
    box 0 0 0 0
    getcell gm_half child 0 0 parent 0 0
    getcell gm_half child 0 0 parent 0 0 h

    # the units' reference: two cascoded copies of the sense diode between the two cells
    set r1 [mfet r1 -0.915 -1 viagt 0 viagb 0]
    set r2 [mfet r2 0.915 1 viagt 0 viagb 0]
    set r1c [fet r1c pfet_01v8 -1.915 $y3 2 0.15 -1 guard 0 {*}[dict get $mstrip -1]]
    set r2c [fet r2c pfet_01v8 1.915 $y3 2 0.15 1 guard 0 {*}[dict get $mstrip 1]]
    hw m1 $yvdd -1.83 1.83
    foreach up [list $r1 $r2] dn [list $r1c $r2c] {
        strip $up s top $yvdd 0
        v1 [dict get $up sx] $yvdd
        casc $up $dn
        gate $up bot $tvref
        strip $dn d bot $tvref
    }
    r nwell -1.9 [expr {$y3-2.095}] 1.9 [expr {$yvdd+0.265}]
    hw m1 [expr {$y3-1.32}] -1 1
    hw m3 $tvref -2.3 2.3
    # vref down to the op-amps' channel, vcascode from its bias up to the cascode gates
    vw m4 0.915 $tvref $tvref0; v3 0.915 $tvref; v3 0.915 $tvref0
    v14 0 [expr {$y3-1.32}]

    # follower sources' diode over the reference pair, wells joined
    set y5 21.41
    set r3 [fet r3 pfet_01v8 0 [expr {$y5-0.18}] 6.8 0.85 -1 topc 0 viasrc -3 viadrn +3 viagt 0 viagb 0]
    r nwell -1.405 16.5 1.405 17.2
    strip $r3 s top $yvdd 0
    v1 [dict get $r3 sx] $yvdd
    set yr [expr {$y5-3.14}]
    v1 0 [expr {$y5-3.72}]; v1 -0.57 $yr
    r m2 -1.06 17.53 0.13 [expr {$yr+0.16}]
    # vsrc on metal 4 from the diode past the cells' track down to its sink
    v24 -0.915 $yr
    vw m4 -0.915 $yr -45.42; v3 -0.915 $tvsrc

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
    set cb [fet cb pfet_01v8 3.0 $yc 0.42 1.5 1 viagb 100 viagt 0]
    set yv -40.4
    strip $cs s top $tvss0
    strip $cs d top $yv
    strip $cb s top $tvdd0
    strip $cb d top $yv
    gate $cb top $yv
    hw m3 $yv [dict get $cs dx] [dict get $cb dx]
    vw m4 0 [expr {$y3-1.32}] -51.0
    v3 0 $yv
    # the diode's sink under gm_casc, its ring tied to cs's
    set n3 [fet n3 nfet_01v8 0 -46.26 2 4 1 viagb 100 viagt 0]
    gate $n3 top $tvtn
    v13 2.145 -45.42; hw m3 -45.42 -0.915 2.145; v3 -0.915 -45.42
    r m1 -3.015 -48.16 -2.785 -43.37
    hw m1 -48.045 -2.9 -2.0
    # vcascode bypass: top plate on vcascode, bottom plate on vdd
    dev ccb sky130_fd_pr__cap_mim_m3_1 0.7 -55.0 w 10 l 10
    vw m4 6.37 -50.0 $tvdd0; v3 6.37 $tvdd0
    gate $cs bot -43.9 0
    foreach d [list $n1 $n2 $cs $cb $n3] h {1.785 1.785 1.285 1.04 1.785} {
        strip $d s bot [expr {[dict get $d y]-$h}] 0
        v1 [dict get $d sx] [expr {[dict get $d y]-$h}]
    }
    tracks {}

    pin vdd m1 0 $yvdd
    pin vss m1 0 [expr {$y2-0.995}]
    pin inp m3 -0.8 $tind
    pin inn m3 0 $tcross
    pin vcm m3 0 $tvcm
    pin vtn m3 0 $tvtn
    pin outp m3 -8.0 $tout
    pin outn m3 8.0 $tout
    pin vbias m2 -2.5 -43.9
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
