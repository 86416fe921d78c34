# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lo_driver.tcl
# writes build/lo_driver/lo_driver.mag (with its device cells), lo_driver.gds and lo_driver.lef

source layout/cell.tcl
begin lo_driver

# a via1 with its two metals, 0.06 um of each around the cut
proc via1 {x y} {
    rect m1 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect m2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# via1 along a source or drain strip; the strip is too narrow for the metal around the cut
proc strap {x y1 y2 half} {
    rect m1 [expr {$x-0.13}] [expr {$y1-0.03}] [expr {$x+0.13}] [expr {$y2+0.03}]
    rect m2 [expr {$x-$half}] [expr {$y1-0.03}] [expr {$x+$half}] [expr {$y2+0.03}]
    rect via1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
}

# devices, w is one finger
# single-finger devices keep only the gate contact toward the cell's middle, so their sources
# run straight to the rails. The two-finger ones get alternate contacts whatever is asked.
set mn1 [device sky130_fd_pr__nfet_01v8 w 2.5 l 0.15 nf 1 botc 0]
set mn2 [device sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 botc 0]
set mn3 [device sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 2]
set mp1 [device sky130_fd_pr__pfet_01v8 w 1.5 l 0.15 nf 1 topc 0]
set mp2 [device sky130_fd_pr__pfet_01v8 w 1.6 l 0.15 nf 1 topc 0]
set mp3 [device sky130_fd_pr__pfet_01v8 w 5 l 0.15 nf 2]

# one row, MP3 MN3 MP2 MN2 MP1 MN1 from the left with the wells abutted
# Y rises over MP3 at 4.95 um, in line with the core's L input when copies sit on its 18 um slices
set width 18.0
set height 7.6
set xa 4.95
set xb [expr {$xa + 2.63}]
set xc [expr {$xb + 2.37}]
set xd [expr {$xc + 2.11}]
set xe [expr {$xd + 2.11}]
set xf [expr {$xe + 2.11}]

# device centres from the ring heights (3.415, 1.87, 1.54, 1.715, 1.49, 1.965 um)
set ya [expr {$height - 0.215 - 3.415}]
set yb [expr {0.215 + 1.87}]
set yc [expr {$height - 0.215 - 1.54}]
set yd [expr {0.215 + 1.715}]
set ye [expr {$height - 0.215 - 1.49}]
set yf [expr {0.215 + 1.965}]

place $mp3 MP3 $xa $ya
place $mn3 MN3 $xb $yb
place $mp2 MP2 $xc $yc
place $mn2 MN2 $xd $yd
place $mp1 MP1 $xe $ye
place $mn1 MN1 $xf $yf

# rails and ring ties
rect m1 0 0 $width 0.55
rect m1 0 [expr {$height-0.55}] $width $height
foreach {x half} [list $xb 0.95 $xd 0.7 $xf 0.7] {
    rect mcon [expr {$x-$half}] 0.215 [expr {$x+$half}] 0.385
}
foreach {x half} [list $xa 0.95 $xc 0.7 $xe 0.7] {
    rect mcon [expr {$x-$half}] [expr {$height-0.385}] [expr {$x+$half}] [expr {$height-0.215}]
}

# sources
rect m1 [expr {$xa-0.595}] [expr {$ya+2.3}] [expr {$xa-0.365}] $height
rect m1 [expr {$xa+0.53}] [expr {$ya+2.1}] [expr {$xa+0.81}] $height
rect m1 [expr {$xb-0.81}] 0 [expr {$xb-0.53}] [expr {$yb-0.6}]
rect m1 [expr {$xb+0.365}] 0 [expr {$xb+0.595}] [expr {$yb-0.8}]
foreach {x y} [list $xc [expr {$yc+0.8}] $xe [expr {$ye+0.75}]] {
    rect m1 [expr {$x-0.335}] $y [expr {$x-0.105}] $height
}
foreach {x y} [list $xd [expr {$yd-1.0}] $xf [expr {$yf-1.25}]] {
    rect m1 [expr {$x+0.105}] 0 [expr {$x+0.335}] $y
}

# stage 3: poly bars join the two fingers at the inner ends
rect poly [expr {$xa-0.405}] [expr {$ya-2.985}] [expr {$xa+0.315}] [expr {$ya-2.63}]
rect poly [expr {$xb-0.315}] [expr {$yb+1.13}] [expr {$xb+0.405}] [expr {$yb+1.44}]
rect m1 [expr {$xa-0.385}] [expr {$ya-2.935}] [expr {$xa+1.5}] [expr {$ya-2.705}]
rect m1 [expr {$xa+1.2}] [expr {$ya-2.935}] [expr {$xa+1.5}] [expr {$yb+1.39}]
rect m1 [expr {$xa+1.2}] [expr {$yb+1.16}] [expr {$xb+1.0}] [expr {$yb+1.39}]
via1 [expr {$xb+1.0}] [expr {$yb+1.275}]

# the outer gate contacts are left unwired and are too small alone for the m1 minimum area
rect m1 [expr {$xa-0.225}] [expr {$ya+2.705}] [expr {$xa+0.385}] [expr {$ya+2.935}]
rect m1 [expr {$xb-0.385}] [expr {$yb-1.39}] [expr {$xb+0.225}] [expr {$yb-1.16}]

# Y: both middle strips, joined low and taken up over MP3 to the top edge
strap $xa [expr {$ya-2.4}] [expr {$ya+2.35}] 0.3
strap $xb [expr {$yb-0.85}] [expr {$yb+0.9}] 0.3
rect m2 [expr {$xa-0.3}] 1.55 [expr {$xb+0.3}] 2.25
rect m2 [expr {$xa-0.3}] 1.55 [expr {$xa+0.3}] $height

# stages 2 and 1: gate across and down to the nmos contact and out to the driving net's via,
# drains joined on m2 and taken left to the next gate
foreach {xp yp pgate ptop xn yn ngate nstrip xnext bar net} [list \
        $xc $yc -0.94 0.98 $xd $yd 1.12 0.845 [expr {$xb+1.0}] [expr {$yb+1.275}] X2 \
        $xe $ye -0.89 0.93 $xf $yf 1.37 1.095 [expr {$xd+1.0}] [expr {$yd+1.12}] X1] {
    set gp [expr {$yp+$pgate}]
    set gn [expr {$yn+$ngate}]
    rect m1 [expr {$xp-0.145}] [expr {$gp-0.115}] [expr {$xn+0.145}] [expr {$gp+0.115}]
    rect m1 [expr {$xn-0.145}] [expr {$gn-0.115}] [expr {$xn+0.145}] [expr {$gp+0.115}]
    rect m1 [expr {$xn-0.145}] [expr {$gn-0.115}] [expr {$xn+1.0}] [expr {$gn+0.115}]

    strap [expr {$xp+0.22}] [expr {$yp+$ptop-1.35}] [expr {$yp+$ptop-0.15}] 0.2
    strap [expr {$xn-0.22}] 1.2 [expr {$yn+$nstrip-0.15}] 0.13
    rect m2 [expr {$xp+0.02}] [expr {$bar-0.19}] [expr {$xp+0.42}] [expr {$yp+$ptop-0.15}]
    rect m2 [expr {$xn-0.35}] 1.17 [expr {$xn-0.09}] [expr {$bar+0.19}]
    rect m2 [expr {$xnext}] [expr {$bar-0.19}] [expr {$xn-0.09}] [expr {$bar+0.19}]
    box [um [expr {$xp+0.02}]] [um [expr {$bar-0.19}]] [um [expr {$xp+0.42}]] [um [expr {$bar+0.19}]]
    label $net c m2
}
via1 [expr {$xd+1.0}] [expr {$yd+1.12}]

# A lands right of MN1 and runs down to the bottom edge
via1 [expr {$xf+1.0}] [expr {$yf+1.37}]
rect m2 [expr {$xf+0.85}] 0 [expr {$xf+1.15}] [expr {$yf+1.37}]

pin A m2 [expr {$xf+0.85}] 0 [expr {$xf+1.15}] 0.5 1
pin Y m2 [expr {$xa-0.3}] [expr {$height-0.5}] [expr {$xa+0.3}] $height 2
pin VDD m1 0 [expr {$height-0.55}] $width $height 3
pin VSS m1 0 0 $width 0.55 4

finish lo_driver
