# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/switch_core.tcl
# writes build/switch_core.mag (with its device cells) and build/switch_core.gds

source layout/cell.tcl
begin switch_core build

# devices, w is one finger
# switch 48/0.15: 16 ohm at tt, 26 ohm at slow_hot (model bench, extracted)
set swdef [device sky130_fd_pr__nfet_01v8 w 3 l 0.15 nf 16]
# last driver stage 18/0.15 and 12/0.15: gate edges of about 50 ps into the switch
set mndef [device sky130_fd_pr__nfet_01v8 w 3 l 0.15 nf 4]
set mpdef [device sky130_fd_pr__pfet_01v8 w 3 l 0.15 nf 6]
# 1.70 pF unit, 36 a path for 61 pF
set capdef [device sky130_fd_pr__cap_mim_m3_1 w 29 l 29]
# RF bleed 19.5 kohm at one of the kit's drawn widths
set rdef [device sky130_fd_pr__res_high_po_1p41 w 1.41 l 83.6]

# capacitor array
# path of every unit, top row first: each 2x2 block holds all four paths with the I pair (0, 2) and
# the Q pair (1, 3) on its diagonals, and each of the four rotations of the block is used nine times,
# so every path's centroid is the array's centre; every path has 11 of the 44 edge units
set plan {
    {3 0 0 1 1 2 0 1 2 3 1 2}
    {2 1 3 2 0 3 3 2 1 0 0 3}
    {1 2 3 0 0 1 3 0 2 3 2 3}
    {0 3 2 1 3 2 2 1 1 0 1 0}
    {1 2 1 2 3 0 1 2 0 1 2 3}
    {0 3 0 3 2 1 0 3 3 2 1 0}
    {3 0 3 0 0 1 2 3 3 0 3 0}
    {2 1 2 1 3 2 1 0 2 1 2 1}
    {2 3 2 3 0 1 3 0 1 2 1 2}
    {1 0 1 0 3 2 2 1 0 3 0 3}
    {2 3 0 1 1 2 2 3 0 1 0 1}
    {1 0 3 2 0 3 1 0 3 2 3 2}
}
set n 12
set pitchx 32.5
set pitchy 31.5
# capm sits 0.73 um left of the unit cell's origin
set capoff -0.73
set x0 16.5
set y0 82.0
set xc [expr {$x0 + 5.5*$pitchx + $capoff}]
set yc [expr {$y0 + 5.5*$pitchy}]

# column lines on m5, one a path over every column; the order of the four lines turns by one place
# from column to column, so that every pair of paths lies side by side equally often
set lineoff {-10.5 -3.5 3.5 10.5}
proc line {c p} {
    global lineoff
    return [lindex $lineoff [expr {($p + $c) % 4}]]
}
set collector {61.0 55.0 49.0 43.0}
set arrayx1 [expr {$x0 - 16.4}]
set arrayx2 [expr {$x0 + 11*$pitchx + 16.4}]
set arrayy1 [expr {$y0 - 15.4}]
set arrayy2 [expr {$y0 + 11*$pitchy + 15.4}]

foreach p {0 1 2 3} { set sumx($p) 0.0; set sumy($p) 0.0; set edge($p) 0; set count($p) 0 }
for {set r 0} {$r < $n} {incr r} {
    set row [lindex $plan [expr {$n - 1 - $r}]]
    for {set c 0} {$c < $n} {incr c} {
        set p [lindex $row $c]
        set x [expr {$x0 + $c*$pitchx}]
        set y [expr {$y0 + $r*$pitchy}]
        place $capdef C${p}_${c}_${r} $x $y
        set lx [expr {$x + $capoff + [line $c $p]}]
        via via4 [expr {$lx-0.88}] [expr {$y-2.5}] [expr {$lx+0.88}] [expr {$y+2.5}]
        set cx [expr {$x + $capoff}]
        set sumx($p) [expr {$sumx($p) + $cx}]
        set sumy($p) [expr {$sumy($p) + $y}]
        incr count($p)
        if {$r == 0 || $c == 0 || $r == $n-1 || $c == $n-1} { incr edge($p) }
    }
}
foreach p {0 1 2 3} {
    puts [format "path %d: %d units, centroid %+.3f um %+.3f um from the array centre, %d on the edge" \
        $p $count($p) [expr {$sumx($p)/$count($p) - $xc}] [expr {$sumy($p)/$count($p) - $yc}] $edge($p)]
}

# bottom plates: one m3 sheet, tied to VSS
rect m3 $arrayx1 $arrayy1 $arrayx2 $arrayy2

for {set c 0} {$c < $n} {incr c} {
    foreach p {0 1 2 3} {
        set lx [expr {$x0 + $c*$pitchx + $capoff + [line $c $p]}]
        set yb [lindex $collector $p]
        rect m5 [expr {$lx-1.0}] [expr {$yb-1.5}] [expr {$lx+1.0}] [expr {$arrayy2-0.4}]
        via via4 [expr {$lx-0.88}] [expr {$yb-1.38}] [expr {$lx+0.88}] [expr {$yb+1.38}]
    }
}
foreach p {0 1 2 3} {
    set yb [lindex $collector $p]
    rect m4 $arrayx1 [expr {$yb-1.5}] $arrayx2 [expr {$yb+1.5}]
    pin B$p m4 [expr {$arrayx2-3}] [expr {$yb-1.5}] $arrayx2 [expr {$yb+1.5}] [expr {6+$p}]
}

# four identical slices: last inverter, switch, gate line, B riser
# the switch's eight inner strips carry RF, so RF sees the smaller junction
set slice 18.0
set yn 4.0
set yp 10.5
set ys 17.5
set branch 24.0
set trunk 28.0
set feed 32.0

# gate and strip geometry of the generated devices (um from the device centre)
proc strips {x y nf} {
    set out {}
    for {set i 0} {$i <= $nf} {incr i} { lappend out [expr {$x + ($i - $nf/2.0)*0.48}] }
    return $out
}

# a strap on m2 across the strips of one terminal, every second strip from the first
proc strap {x y nf first y1 y2 xl xr} {
    set ym [expr {($y1+$y2)/2}]
    set i 0
    foreach sx [strips $x $y $nf] {
        if {$i % 2 == $first} {
            rect m1 [expr {$sx-0.13}] [expr {$ym-0.16}] [expr {$sx+0.13}] [expr {$ym+0.16}]
            rect via1 [expr {$sx-0.13}] [expr {$ym-0.13}] [expr {$sx+0.13}] [expr {$ym+0.13}]
            set xl [expr {min($xl, $sx-0.2)}]
            set xr [expr {max($xr, $sx+0.2)}]
        }
        incr i
    }
    rect m2 $xl $y1 $xr $y2
}

# poly bars join every finger at both ends; m1 bars join the contacts, and the lower one leaves the ring
proc gates {x y nf pad xl xr} {
    set half [expr {($nf-1)*0.24 + 0.165}]
    set p2 [expr {$pad + 0.28}]
    rect poly [expr {$x-$half}] [expr {$y+1.6}] [expr {$x+$half}] [expr {$y+$p2}]
    rect poly [expr {$x-$half}] [expr {$y-$p2}] [expr {$x+$half}] [expr {$y-1.6}]
    rect m1 [expr {$x-$half+0.02}] [expr {$y+$pad}] [expr {$x+$half-0.02}] [expr {$y+$pad+0.23}]
    rect m1 $xl [expr {$y-$pad-0.23}] $xr [expr {$y-$pad}]
}

# ring tie: contact from the tap ring's li up to m2
proc tie {x y} {
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

for {set k 0} {$k < 4} {incr k} {
    set xs [expr {$xc + ($k - 1.5)*$slice}]
    set xi [expr {$xs - 1.0}]
    place $mndef MN$k $xi $yn
    place $mpdef MP$k $xi $yp
    place $swdef MS$k $xs $ys

    # inverter: sources left to the rails, drains right to the gate line
    strap $xi $yn 4 0 [expr {$yn+0.4}] [expr {$yn+1.0}] [expr {$xs-5.2}] [expr {$xi+1.1}]
    strap $xi $yn 4 1 [expr {$yn-1.0}] [expr {$yn-0.4}] [expr {$xi-0.6}] [expr {$xs+5.75}]
    strap $xi $yp 6 0 [expr {$yp+0.4}] [expr {$yp+1.0}] [expr {$xs-5.2}] [expr {$xi+1.6}]
    strap $xi $yp 6 1 [expr {$yp-1.0}] [expr {$yp-0.4}] [expr {$xi-1.1}] [expr {$xs+5.75}]
    tie [expr {$xi-1.53}] [expr {$yn+0.7}]
    tie [expr {$xi-2.01}] [expr {$yp+0.7}]
    via via2 [expr {$xs-5.1}] [expr {$yn+0.5}] [expr {$xs-4.5}] [expr {$yn+0.9}]
    via via2 [expr {$xs-5.1}] [expr {$yp+0.5}] [expr {$xs-4.5}] [expr {$yp+0.9}]

    # input spine on m1, from the pin at the bottom edge to both gate bars
    gates $xi $yn 4 1.66 [expr {$xs-4.2}] [expr {$xi+0.9}]
    gates $xi $yp 6 1.705 [expr {$xs-4.2}] [expr {$xi+1.4}]
    rect m1 [expr {$xs-4.2}] 0.0 [expr {$xs-3.9}] [expr {$yp-1.705}]
    pin L${k}B m1 [expr {$xs-4.2}] 0.0 [expr {$xs-3.9}] 0.5 [expr {2+$k}]

    # gate line on m2 up the right side, with a VSS shield beside it
    rect m2 [expr {$xs+5.25}] [expr {$yn-1.0}] [expr {$xs+5.75}] [expr {$ys-2.4}]
    rect m2 [expr {$xs+6.4}] [expr {$yn-1.0}] [expr {$xs+6.9}] [expr {$ys-2.4}]
    via via2 [expr {$xs+6.45}] [expr {$yn-0.8}] [expr {$xs+6.85}] [expr {$yn+0.8}]
    gates $xs $ys 16 1.66 [expr {$xs-3.75}] [expr {$xs+5.75}]
    rect m1 [expr {$xs+5.25}] [expr {$ys-2.9}] [expr {$xs+5.75}] [expr {$ys-1.66}]
    via via1 [expr {$xs+5.3}] [expr {$ys-2.85}] [expr {$xs+5.7}] [expr {$ys-2.45}]

    # switch: B strips left to the riser, RF strips right to the RF line
    foreach {y1 y2} {-1.35 -0.89 0.13 0.59} {
        strap $xs $ys 16 1 [expr {$ys+$y1}] [expr {$ys+$y2}] [expr {$xs-3.5}] [expr {$xs+7.7}]
        via via2 [expr {$xs+6.6}] [expr {$ys+$y1+0.05}] [expr {$xs+7.6}] [expr {$ys+$y2-0.05}]
    }
    foreach {y1 y2} {-0.61 -0.15 0.87 1.33} {
        strap $xs $ys 16 0 [expr {$ys+$y1}] [expr {$ys+$y2}] [expr {$xs-6.8}] [expr {$xs+3.97}]
        via via2 [expr {$xs-6.7}] [expr {$ys+$y1+0.05}] [expr {$xs-5.7}] [expr {$ys+$y2-0.05}]
    }
    tie [expr {$xs-4.41}] [expr {$ys+1.85}]
    rect m2 [expr {$xs-8.4}] [expr {$ys+1.65}] [expr {$xs-4.28}] [expr {$ys+2.05}]
    via via2 [expr {$xs-8.3}] [expr {$ys+1.65}] [expr {$xs-7.5}] [expr {$ys+2.05}]

    # B riser to its collector, as long as every other riser, between VSS shields
    set yb [lindex $collector $k]
    rect m3 [expr {$xs-6.8}] [expr {$ys-0.6}] [expr {$xs-5.6}] [expr {[lindex $collector 0]+1.5}]
    via via3 [expr {$xs-6.74}] [expr {$yb-1.0}] [expr {$xs-5.66}] [expr {$yb+1.0}]
    rect m3 [expr {$xs-8.4}] [expr {$ys+1.5}] [expr {$xs-7.4}] [expr {$arrayy1+1.0}]

    # RF line up to the branch of the tree
    set xr [expr {$xs+7.1}]
    rect m3 [expr {$xr-0.6}] [expr {$ys-1.4}] [expr {$xr+0.6}] [expr {$branch+0.75}]
    via via3 [expr {$xr-0.54}] [expr {$branch-0.69}] [expr {$xr+0.54}] [expr {$branch+0.69}]
}

# RF tree: branch pairs, trunk, feed; every switch is the same distance from the feed point
set r0 [expr {$xc - 1.5*$slice + 7.1}]
foreach k {0 2} {
    set xa [expr {$r0 + $k*$slice}]
    set xb [expr {$xa + $slice}]
    set xm [expr {$xa + $slice/2}]
    rect m4 [expr {$xa-0.6}] [expr {$branch-0.75}] [expr {$xb+0.6}] [expr {$branch+0.75}]
    rect m3 [expr {$xm-0.6}] [expr {$branch-0.75}] [expr {$xm+0.6}] [expr {$trunk+0.75}]
    via via3 [expr {$xm-0.54}] [expr {$branch-0.69}] [expr {$xm+0.54}] [expr {$branch+0.69}]
    via via3 [expr {$xm-0.54}] [expr {$trunk-0.69}] [expr {$xm+0.54}] [expr {$trunk+0.69}]
}
set xa [expr {$r0 + $slice/2}]
set xf [expr {$xa + $slice}]
rect m4 [expr {$xa-0.6}] [expr {$trunk-0.75}] [expr {$xa+2*$slice+0.6}] [expr {$trunk+0.75}]
rect m3 [expr {$xf-0.6}] [expr {$trunk-0.75}] [expr {$xf+0.6}] [expr {$feed+0.75}]
via via3 [expr {$xf-0.54}] [expr {$trunk-0.69}] [expr {$xf+0.54}] [expr {$trunk+0.69}]
via via3 [expr {$xf-0.54}] [expr {$feed-0.69}] [expr {$xf+0.54}] [expr {$feed+0.69}]
rect m4 $arrayx1 [expr {$feed-0.75}] [expr {$xf+0.6}] [expr {$feed+0.75}]
pin RF m4 $arrayx1 [expr {$feed-0.75}] [expr {$arrayx1+3}] [expr {$feed+0.75}] 1

# bleed resistor 1.41/83.6 (19.5 kohm), along the feed, RF at its right end
set xbleed [expr {$xc - 1.5*$slice - 12 - 44.7}]
place $rdef RBLEED $xbleed $feed 90
set xt [expr {$xbleed + 42.8}]
rect m1 [expr {$xt-0.9}] [expr {$feed-0.4}] [expr {$xt+0.9}] [expr {$feed+0.4}]
via via1 [expr {$xt-0.8}] [expr {$feed-0.3}] [expr {$xt+0.8}] [expr {$feed+0.3}]
via via2 [expr {$xt-0.8}] [expr {$feed-0.3}] [expr {$xt+0.8}] [expr {$feed+0.3}]
via via3 [expr {$xt-0.8}] [expr {$feed-0.3}] [expr {$xt+0.8}] [expr {$feed+0.3}]
set xv [expr {$xbleed - 42.8}]
rect m1 [expr {$xv-0.9}] [expr {$feed-0.4}] [expr {$xv+0.9}] [expr {$feed+0.4}]
via via1 [expr {$xv-0.8}] [expr {$feed-0.3}] [expr {$xv+0.8}] [expr {$feed+0.3}]
via via2 [expr {$xv-0.8}] [expr {$feed-0.3}] [expr {$xv+0.8}] [expr {$feed+0.3}]

# supplies: rails on m3 under the inverters, VSS straps up to the array's bottom plates
set xl [expr {$xc - 2*$slice - 1.0}]
set xrr [expr {$xc + 2*$slice + 1.0}]
rect m3 [expr {$xv-1.5}] [expr {$yn-2.2}] [expr {$xrr+4}] [expr {$yn+2.2}]
rect m3 $xl [expr {$yp-2.2}] $xrr [expr {$yp+2.2}]
rect m3 [expr {$xv-1.5}] [expr {$yn-2.2}] [expr {$xv+1.5}] [expr {$arrayy1+1.0}]
rect m3 [expr {$xrr+1}] [expr {$yn-2.2}] [expr {$xrr+4}] [expr {$arrayy1+1.0}]
pin VDD m3 $xl [expr {$yp-2.2}] [expr {$xl+2}] [expr {$yp+2.2}] 10
pin VSS m3 [expr {$xv-1.5}] [expr {$yn-2.2}] [expr {$xv+1.5}] [expr {$yn+2.2}] 11

finish switch_core
