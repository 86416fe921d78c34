# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/divider.tcl
# writes build/divider/divider.mag (with its device cells), divider.gds and divider.lef

source layout/cell.tcl
begin divider

# local frame: d is measured from the frame's origin along its direction (+1 right, -1 left)
proc frame {origin direction} {
    global ox dir
    set ox $origin
    set dir $direction
}
proc lx {d} { global ox dir; return [expr {$ox + $dir*$d}] }
proc lrect {layer d1 y1 d2 y2} { rect $layer [lx $d1] $y1 [lx $d2] $y2 }
proc lplace {def name d y {flip 1}} {
    global dir
    place $def $name [lx $d] $y [expr {$dir*$flip < 0 ? "h" : 0}]
}

# via1, via2 and via3 with the metal that their directional enclosures ask for
proc v1 {d y} {
    lrect m1 [expr {$d-0.19}] [expr {$y-0.19}] [expr {$d+0.19}] [expr {$y+0.19}]
    lrect m2 [expr {$d-0.19}] [expr {$y-0.19}] [expr {$d+0.19}] [expr {$y+0.19}]
    lrect via1 [expr {$d-0.13}] [expr {$y-0.13}] [expr {$d+0.13}] [expr {$y+0.13}]
}
proc v2 {d y} {
    lrect m2 [expr {$d-0.19}] [expr {$y-0.19}] [expr {$d+0.19}] [expr {$y+0.19}]
    lrect m3 [expr {$d-0.17}] [expr {$y-0.17}] [expr {$d+0.17}] [expr {$y+0.17}]
    lrect via2 [expr {$d-0.14}] [expr {$y-0.14}] [expr {$d+0.14}] [expr {$y+0.14}]
}
proc v3 {d y} {
    lrect m3 [expr {$d-0.19}] [expr {$y-0.19}] [expr {$d+0.19}] [expr {$y+0.19}]
    lrect m4 [expr {$d-0.165}] [expr {$y-0.165}] [expr {$d+0.165}] [expr {$y+0.165}]
    lrect via3 [expr {$d-0.16}] [expr {$y-0.16}] [expr {$d+0.16}] [expr {$y+0.16}]
}
proc stack {d y} { v1 $d $y; v2 $d $y }

# via1 on source and drain strips, under an m2 strap
proc pads {y args} {
    foreach d $args {
        lrect m1 [expr {$d-0.13}] [expr {$y-0.16}] [expr {$d+0.13}] [expr {$y+0.16}]
        lrect via1 [expr {$d-0.13}] [expr {$y-0.13}] [expr {$d+0.13}] [expr {$y+0.13}]
    }
}
proc strap {y d1 d2} { lrect m2 $d1 [expr {$y-0.16}] $d2 [expr {$y+0.16}] }

# vertical wires
proc wire {layer d y1 y2 {width 0.3}} {
    set h [expr {$width/2}]
    lrect $layer [expr {$d-$h}] $y1 [expr {$d+$h}] $y2
}

# tap ring tie from li up to m2
proc tie {d y} {
    lrect mcon [expr {$d-0.085}] [expr {$y-0.085}] [expr {$d+0.085}] [expr {$y+0.085}]
    lrect m1 [expr {$d-0.13}] [expr {$y-0.16}] [expr {$d+0.13}] [expr {$y+0.16}]
    lrect via1 [expr {$d-0.13}] [expr {$y-0.13}] [expr {$d+0.13}] [expr {$y+0.13}]
}

# poly and m1 bars that join every finger at one end (end -1 bottom, +1 top)
proc bar {d y nf w type end} {
    set ph [expr {($nf-1)*0.24 + 0.165}]
    set mh [expr {($nf-1)*0.24 + 0.145}]
    if {$type eq "p"} { set ma 0.205; set mb 0.435; set pb 0.485 } else { set ma 0.16; set mb 0.39; set pb 0.44 }
    set h [expr {$w/2.0}]
    lrect poly [expr {$d-$ph}] [expr {$y+$end*($h+0.1)}] [expr {$d+$ph}] [expr {$y+$end*($h+$pb)}]
    lrect m1 [expr {$d-$mh}] [expr {$y+$end*($h+$ma)}] [expr {$d+$mh}] [expr {$y+$end*($h+$mb)}]
}

# an unused gate contact of a single finger, grown to the m1 minimum area
proc cap {d y w type end} {
    set h [expr {$w/2.0 + ($type eq "p" ? 0.205 : 0.16)}]
    lrect m1 [expr {$d-0.145}] [expr {$y+$end*$h}] [expr {$d+0.145}] [expr {$y+$end*($h+0.3)}]
}

# devices, w is one finger
set ntail [device sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 2]
set ndata [device sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1]
set nsmall [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1]
set phead [device sky130_fd_pr__pfet_01v8 w 4 l 0.15 nf 4]
set pdata [device sky130_fd_pr__pfet_01v8 w 3 l 0.15 nf 2]
set pkeep [device sky130_fd_pr__pfet_01v8 w 1.5 l 0.15 nf 1]
set psmall [device sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1]

# floorplan
set width 34.0
set xc [expr {$width/2}]
# latch centres, and data, keeper and reset columns from a latch centre
set lc 8.71
set u1 1.7
set u2 4.21
set u3 6.46
set yn1 3.6
set yn2 7.74
set yn3 13.2
set yen 1.25
set yenb 10.05
set yvss 10.7
set ygn 15.5
set rail 0.4

# shielded channel between the p and n rows. Magic sees through the shields to the next track of
# another net, so every output and clock has one two pitches away on either side (EN and ENB are static)
set order {ENB S QB S Q S IB S I S EN S CK_P S CK_N S ENB}
set ch0 16.0
set pitch 0.5
proc track {net} {
    global order ch0 pitch
    return [expr {$ch0 + $pitch*[lsearch $order $net] + 0.15}]
}
set chtop [expr {$ch0 + $pitch*([llength $order]-1) + 0.3}]

# clock stub twist, set from the extracted couplings
set ytwist 20.38
set ytail 25.2
set yturn 25.7

set ygp [expr {$chtop + 0.45}]
set yp3 [expr {$ygp + 2.7}]
set yp2 [expr {$yp3 + 6.7}]
set yp1 [expr {$yp2 + 6.7}]
set yvdd [expr {$yp3 + 3.2}]
set yen2 [expr {$yp3 + 2.9}]
set yenb2 [expr {$yp2 + 3.4}]
set height [expr {$yp1 + 4.15}]
set rail2 [expr {$height - 0.4}]

proc latch {side name gate keep drain head tail} {
    global xc lc u1 u2 u3 yn1 yn2 yn3 yp1 yp2 yp3 yen yenb yvss yvdd yen2 yenb2 ygn ygp rail rail2 ch0 chtop
    global ytwist ytail yturn
    global ntail ndata nsmall phead pdata pkeep psmall
    frame [expr {$xc + $side*$lc}] $side

    lplace $ntail MN${name}0 0 $yn1
    lplace $ntail MN${name}1 0 $yn2
    lplace $ndata MN${name}2 $u1 $yn3
    lplace $ndata MN${name}3 -$u1 $yn3 -1
    lplace $nsmall MN${name}4 $u2 $yn3
    lplace $nsmall MN${name}5 -$u2 $yn3 -1
    lplace $nsmall MN${name}6 $u3 $yn3
    lplace $nsmall MN${name}7 -$u3 $yn3 -1
    lplace $pdata MP${name}2 $u1 $yp3
    lplace $pdata MP${name}3 -$u1 $yp3 -1
    lplace $pkeep MP${name}4 $u2 $yp3
    lplace $pkeep MP${name}5 -$u2 $yp3 -1
    lplace $psmall MP${name}7 $u3 $yp3
    lplace $psmall MP${name}6 -$u3 $yp3 -1
    lplace $phead MP${name}1 0 $yp2
    lplace $phead MP${name}0 0 $yp1

    # enable tail
    bar 0 $yn1 2 2 n -1
    bar 0 $yn1 2 2 n 1
    wire m1 0 [expr {$yen-0.15}] [expr {$yn1-1.16}] 0.4
    pads [expr {$yn1-0.3}] -0.48 0.48
    strap [expr {$yn1-0.3}] -0.96 0.96
    foreach d {-0.8 0.8} {
        wire m2 $d 0 [expr {$yn1-0.3}] 0.32
        tie $d [expr {$yn1-1.785}]
    }
    pads [expr {$yn1+0.3}] 0
    wire m2 0 [expr {$yn1+0.14}] [expr {$yn2-0.3}] 0.4

    # clock tail
    pads [expr {$yn2-0.3}] -0.48 0.48
    strap [expr {$yn2-0.3}] -0.68 0.68
    pads [expr {$yn2+0.3}] 0
    strap [expr {$yn2+0.3}] -0.2 0.58
    v2 0.35 [expr {$yn2+0.3}]
    wire m3 0.35 [expr {$yn2+0.3}] [expr {$yn3-0.3}]
    v2 0.35 [expr {$yn3-0.3}]
    bar 0 $yn2 2 2 n 1
    bar 0 $yn2 2 2 n -1
    wire m1 -0.35 [expr {$yn2+1.16}] [expr {$yn3+0.3}]
    stack -0.35 [expr {$yn3+0.3}]
    foreach s {-1 1} {
        tie [expr {$s*1.05}] $yn2
        lrect m2 [expr {$s*0.89}] [expr {$yn2-0.19}] [expr {$s*($u2+0.19)}] [expr {$yn2+0.19}]
        v2 [expr {$s*$u2}] $yn2
        wire m3 [expr {$s*$u2}] [expr {$rail-0.17}] [expr {$yvss+0.17}] 0.34
        v2 [expr {$s*$u2}] $rail
        v2 [expr {$s*$u2}] $yvss
    }

    # n data row
    pads [expr {$yn3-0.3}] [expr {-$u1+0.22}] [expr {$u1-0.22}]
    strap [expr {$yn3-0.3}] [expr {-$u1+0.02}] [expr {$u1-0.02}]
    foreach s {-1 1} {
        pads [expr {$yn3+0.3}] [expr {$s*($u1+0.22)}] [expr {$s*($u2+0.22)}] [expr {$s*($u3+0.22)}]
        strap [expr {$yn3+0.3}] [expr {$s*($u1+0.02)}] [expr {$s*($u3+0.42)}]
        pads [expr {$yn3-0.3}] [expr {$s*($u2-0.22)}] [expr {$s*($u3-0.22)}]
        strap [expr {$yn3-0.3}] [expr {$s*($u2-0.71)}] [expr {$s*($u3-0.02)}]
        foreach u [list $u2 $u3] {
            set d [expr {$s*($u-0.55)}]
            wire m2 $d [expr {$yvss-0.25}] [expr {$yn3-0.3}] 0.32
            tie $d [expr {$yn3-1.285}]
        }
        tie [expr {$s*$u1}] [expr {$yn3-1.785}]
        wire m2 [expr {$s*$u1}] [expr {$yvss-0.25}] [expr {$yn3-1.625}] 0.32
        foreach u [list $u1 $u2] top {1.16 0.66} {
            wire m1 [expr {$s*$u}] [expr {$yn3+$top}] $ygn
            stack [expr {$s*$u}] $ygn
        }
    }
    # reset gate to ENB, dummy gate onto its ring tie
    wire m1 $u3 [expr {$yenb-0.19}] [expr {$yn3-0.66}]
    v1 $u3 $yenb
    lrect m1 [expr {-$u3-0.145}] [expr {$yn3-1.445}] [expr {-$u3+0.68}] [expr {$yn3-0.66}]

    # p data row
    pads [expr {$yp3+0.3}] [expr {-$u1-0.48}] [expr {-$u1+0.48}] [expr {$u1-0.48}] [expr {$u1+0.48}]
    strap [expr {$yp3+0.3}] [expr {-$u1-0.68}] [expr {$u1+0.68}]
    foreach s {-1 1} {
        pads [expr {$yp3-0.3}] [expr {$s*$u1}] [expr {$s*($u2+0.22)}] [expr {$s*($u3+0.22)}]
        strap [expr {$yp3-0.3}] [expr {$s*($u1-0.2)}] [expr {$s*($u3+0.42)}]
        pads [expr {$yp3+0.3}] [expr {$s*($u2-0.22)}] [expr {$s*($u3-0.22)}]
        strap [expr {$yp3+0.3}] [expr {$s*($u2-0.71)}] [expr {$s*($u3-0.02)}]
        foreach u [list $u2 $u3] ring {1.58 1.83} {
            set d [expr {$s*($u-0.55)}]
            wire m2 $d [expr {$yp3+0.3}] [expr {$yvdd+0.25}] 0.32
            tie $d [expr {$yp3+$ring}]
        }
        tie [expr {$s*$u1}] [expr {$yp3+2.33}]
        wire m2 [expr {$s*$u1}] [expr {$yp3+2.17}] [expr {$yvdd+0.25}] 0.32
        bar [expr {$s*$u1}] $yp3 2 3 p -1
        bar [expr {$s*$u1}] $yp3 2 3 p 1
        cap [expr {$s*$u1}] $yn3 2 n -1
        cap [expr {$s*$u2}] $yn3 1 n -1
        cap [expr {$s*$u3}] $yn3 1 n 1
        cap [expr {$s*$u2}] $yp3 1.5 p 1
        cap [expr {$s*$u3}] $yp3 2 p -1
        foreach u [list $u1 $u2] bottom {1.705 0.955} {
            wire m1 [expr {$s*$u}] $ygp [expr {$yp3-$bottom}]
            stack [expr {$s*$u}] $ygp
        }
        # every output owns one drain, one keeper gate and one data gate line, each across the whole channel
        wire m3 [expr {$s*$u3}] [expr {$yn3+0.3}] [expr {$yp3-0.3}]
        v2 [expr {$s*$u3}] [expr {$yn3+0.3}]
        v2 [expr {$s*$u3}] [expr {$yp3-0.3}]
        foreach u [list $u1 $u2] {
            wire m3 [expr {$s*$u}] $ygn $ygp
        }
    }
    lrect m1 [expr {$u3-0.68}] [expr {$yp3+1.205}] [expr {$u3+0.145}] [expr {$yp3+1.99}]
    wire m1 -$u3 [expr {$yp3+1.205}] [expr {$yen2+0.15}]

    # clock and enable heads
    pads [expr {$yp2+0.3}] -0.96 0 0.96
    strap [expr {$yp2+0.3}] -1.16 1.16
    pads [expr {$yp2-0.3}] -0.48 0.48
    strap [expr {$yp2-0.3}] -0.68 0.68
    v2 -0.35 [expr {$yp2-0.3}]
    wire m3 -0.35 [expr {$yp3+0.3}] [expr {$yp2-0.3}]
    v2 -0.35 [expr {$yp3+0.3}]
    bar 0 $yp2 4 4 p -1
    bar 0 $yp2 4 4 p 1
    wire m1 0.35 [expr {$yp3-0.3}] [expr {$yp2-2.205}]
    stack 0.35 [expr {$yp3-0.3}]
    wire m2 0 [expr {$yp2+0.3}] [expr {$yp1-0.3}] 1.2
    pads [expr {$yp1-0.3}] -0.48 0.48
    strap [expr {$yp1-0.3}] -0.68 0.68
    pads [expr {$yp1+0.3}] -0.96 0 0.96
    strap [expr {$yp1+0.3}] -1.16 1.16
    wire m2 0 [expr {$yp1+0.3}] $rail2 2.32
    foreach d {-0.6 0.6} { tie $d [expr {$yp1+2.83}] }
    bar 0 $yp1 4 4 p -1
    bar 0 $yp1 4 4 p 1
    wire m1 0 [expr {$yenb2-0.15}] [expr {$yp1-2.205}] 0.4
    foreach s {-1 1} {
        tie [expr {$s*1.53}] $yp2
        lrect m2 [expr {$s*1.37}] [expr {$yp2-0.19}] [expr {$s*($u2+0.19)}] [expr {$yp2+0.19}]
        v2 [expr {$s*$u2}] $yp2
        wire m3 [expr {$s*$u2}] [expr {$yvdd-0.17}] [expr {$rail2+0.17}] 0.34
        v2 [expr {$s*$u2}] $yvdd
        v2 [expr {$s*$u2}] $rail2
    }

    # both clock stubs span the whole channel, so each clock sees the same crossings. They swap sides
    # at ytwist, the tail over an m4 bridge, because a stub that stays on one side couples to the u1
    # line on that side only and each output has one u1 line
    wire m3 0.35 $ch0 $ytwist
    lrect m3 -0.5 [expr {$ytwist-0.15}] 0.5 [expr {$ytwist+0.15}]
    wire m3 -0.35 $ytwist $yturn
    lrect m3 -0.5 [expr {$yturn-0.15}] 0.5 [expr {$yturn+0.15}]
    wire m3 0.35 $yturn [expr {$yp3-0.3}]
    v2 -0.35 [track $head]

    wire m3 -0.35 [expr {$yn3+0.3}] [expr {$ytwist-0.65}]
    v3 -0.35 [expr {$ytwist-0.65}]
    lrect m4 -0.515 [expr {$ytwist-0.815}] 0.15 [expr {$ytwist-0.485}]
    lrect m4 -0.15 [expr {$ytwist-0.815}] 0.15 [expr {$ytwist+0.815}]
    lrect m4 -0.15 [expr {$ytwist+0.485}] 0.515 [expr {$ytwist+0.815}]
    v3 0.35 [expr {$ytwist+0.65}]
    wire m3 0.35 [expr {$ytwist+0.65}] $ytail
    v2 0.35 [track $tail]

    # channel vias
    foreach s {1 -1} i {0 1} {
        v2 [expr {$s*$u1}] [track [lindex $gate $i]]
        v2 [expr {$s*$u2}] [track [lindex $keep $i]]
        v2 [expr {$s*$u3}] [track [lindex $drain $i]]
    }
}

# master on the left, slave mirrored on the right; nets are given for the outer side, then the inner
latch -1 M {Q QB} {IB I} {I IB} CK_N CK_P
latch 1 S {IB I} {QB Q} {Q QB} CK_P CK_N

# EN inverter on the centre line
frame $xc 1
place $psmall MPE $xc $yp3
place $ndata MNE $xc $yn3
pads [expr {$yp3+0.3}] -0.22
strap [expr {$yp3+0.3}] -0.71 -0.02
wire m2 -0.55 [expr {$yp3+0.3}] [expr {$yvdd+0.25}] 0.32
tie -0.55 [expr {$yp3+1.83}]
pads [expr {$yp3-0.3}] 0.22
strap [expr {$yp3-0.3}] 0.02 0.59
v2 0.4 [expr {$yp3-0.3}]
wire m1 0 [expr {$yp3+1.205}] [expr {$yen2+0.15}]
wire m1 0 [expr {$ygp-0.19}] [expr {$yp3-1.205}]
lrect m1 -0.59 [expr {$ygp-0.19}] 0.15 [expr {$ygp+0.19}]
stack -0.4 $ygp
pads [expr {$yn3-0.3}] -0.22
strap [expr {$yn3-0.3}] -0.71 -0.02
wire m2 -0.55 [expr {$yvss-0.25}] [expr {$yn3-0.3}] 0.32
tie -0.55 [expr {$yn3-1.785}]
pads [expr {$yn3+0.3}] 0.22
strap [expr {$yn3+0.3}] 0.02 0.59
v2 0.4 [expr {$yn3+0.3}]
wire m1 0 [expr {$yn3+1.16}] [expr {$ygn+0.19}]
lrect m1 -0.59 [expr {$ygn-0.19}] 0.15 [expr {$ygn+0.19}]
stack -0.4 $ygn
wire m1 0 [expr {$yen-0.15}] [expr {$yn3-1.16}]
# EN and ENB run side by side over the same height, so the inner outputs beside them match
wire m3 -0.4 $yenb $yenb2
wire m3 0.4 $yenb $yenb2
v2 0.4 $yenb
stack 0.4 $yenb2

# horizontal lines
set outer [expr {$lc + $u3 + 0.3}]
set edge 16.5
rect m2 0 0 $width 0.8
rect m2 0 [expr {$height-0.8}] $width $height
rect m1 0 [expr {$yen-0.15}] [expr {$xc+$lc+0.3}] [expr {$yen+0.15}]
rect m2 [expr {$xc-$outer}] [expr {$yenb-0.15}] [expr {$xc+$outer}] [expr {$yenb+0.15}]
rect m2 [expr {$xc-$edge-0.25}] [expr {$yvss-0.25}] [expr {$xc+$edge+0.25}] [expr {$yvss+0.25}]
rect m2 [expr {$xc-$edge-0.25}] [expr {$yvdd-0.25}] [expr {$xc+$edge+0.25}] [expr {$yvdd+0.25}]
rect m1 [expr {$xc-$lc+$u3-0.2}] [expr {$yen2-0.15}] [expr {$xc+$lc-$u3+0.2}] [expr {$yen2+0.15}]
rect m1 [expr {$xc-$lc-0.3}] [expr {$yenb2-0.15}] [expr {$xc+$lc+0.3}] [expr {$yenb2+0.15}]

# channel tracks, all over the same width; outputs reach the right edge, clocks the left
set k 0
foreach net $order {
    set y [expr {$ch0 + $pitch*$k + 0.15}]
    set x1 0.3
    set x2 [expr {$width-0.3}]
    switch $net {
        CK_P - CK_N { set x1 0 }
        I - IB - Q - QB { set x2 $width }
        EN { frame $xc 1; v2 -0.4 $y }
        ENB { frame $xc 1; v2 0.4 $y }
    }
    rect m2 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
    incr k
}
foreach s {-1 1} {
    frame [expr {$xc + $s*$edge}] 1
    wire m3 0 [expr {$yvss-0.17}] [expr {$chtop}] 0.4
    v2 0 $yvss
    for {set k 0} {$k < [llength $order]} {incr k} {
        if {[lindex $order $k] eq "S"} { v2 0 [expr {$ch0 + $pitch*$k + 0.15}] }
    }
}

# one n-well over the three p rows
rect nwell [expr {$xc-16.225}] [expr {$yp3-2.595}] [expr {$xc+16.225}] [expr {$yp1+3.095}]

# ports
pin CK_P m2 0 [expr {[track CK_P]-0.15}] 0.5 [expr {[track CK_P]+0.15}] 1
pin CK_N m2 0 [expr {[track CK_N]-0.15}] 0.5 [expr {[track CK_N]+0.15}] 2
pin EN m1 0 [expr {$yen-0.15}] 0.5 [expr {$yen+0.15}] 3
foreach net {I IB Q QB} index {4 5 6 7} {
    set y [track $net]
    pin $net m2 [expr {$width-0.5}] [expr {$y-0.15}] $width [expr {$y+0.15}] $index
}
pin VDD m2 0 [expr {$height-0.8}] $width $height 8
pin VSS m2 0 0 $width 0.8 9

finish divider
