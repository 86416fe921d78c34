# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/phase_gen.tcl
# writes build/phase_gen/phase_gen.mag (with its device cells), phase_gen.gds and phase_gen.lef

source layout/cell.tcl
begin phase_gen

proc via1 {x y} { via via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }
# via2 with 0.085 um of both metals on every side, so that it may end a line
proc via2 {x y} {
    rect m2 [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
    rect m3 [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# via1 on a source or drain strip, inside the strip's width
proc tap {x y} {
    rect m1 [expr {$x-0.13}] [expr {$y-0.17}] [expr {$x+0.13}] [expr {$y+0.17}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# ring tie: contact from the tap ring's li up to m2
proc tie {x y} {
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    tap $x $y
}

# devices, w is one finger
set pdef [device sky130_fd_pr__pfet_01v8 w 3 l 0.15 nf 2]
set ndef [device sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1]
set pedef [device sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1]
set nedef [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1]

# floorplan
set pitch 2.1
set origin 3.8
set yn 10.3
set yp 15.1
set top [expr {$yp + 3.0}]
set xe [expr {$origin - 2.6}]
set left 0
set right [expr {$origin + 27.6}]
set busleft [expr {$origin - 0.75*$pitch}]
set busright [expr {$origin + 12.75*$pitch}]

# input channel, rows from the top; a VSS shield above and below every bus
set rows 11
proc row {i} { global rows; return [expr {1.0 + ($rows - 1 - $i)*0.7}] }
set enbrow 1
array set busrow {IB 3 Q 5 QB 7 I 9}
set lowest 9

# one NOR3 gate: columns ENB, ending input, starting input, with the PMOS stack in that order from VDD;
# every input column comes down from its NMOS to the channel in the same way
proc nor3 {k x ending starting} {
    global pdef ndef yn yp pitch busrow enbrow lowest top
    set rowlist [list $enbrow $busrow($ending) $busrow($starting)]
    for {set c 0} {$c < 3} {incr c} {
        set xn [expr {$x + $c*$pitch}]
        set xp [expr {$xn + 0.24}]
        place $ndef MN$k$c $xn $yn
        place $pdef MP$k$c $xp $yp

        # join the two PMOS fingers under the diffusion; the unused upper pad is widened to the m1 minimum area
        rect poly [expr {$xn-0.165}] [expr {$yp-1.985}] [expr {$xn+0.555}] [expr {$yp-1.6}]
        rect m1 [expr {$xp-0.25}] [expr {$yp+1.705}] [expr {$xp+0.385}] [expr {$yp+1.935}]

        # gate spine, NMOS pads to the PMOS pad and down to the channel
        set r [lindex $rowlist $c]
        set bottom [expr {$c == 0 ? [row $enbrow] - 0.19 : [row $lowest] - 0.19}]
        rect m1 [expr {$xn-0.145}] [expr {$yn+1.16}] [expr {$xn+0.145}] [expr {$yp-1.705}]
        rect m1 [expr {$xn-0.145}] $bottom [expr {$xn+0.145}] [expr {$yn-1.16}]
        via1 $xn [row $r]

        # sources to the VSS rail, drains to the output strap
        tap [expr {$xn-0.22}] [expr {$yn-0.5}]
        tap [expr {$xn+0.22}] [expr {$yn+0.43}]
        tie [expr {$xn-0.79}] [expr {$yn-0.5}]
        tie $xp [expr {$yp+2.33}]
    }

    # PMOS stack: VDD, A on the middle strips of MP0 and MP1, B on the outer strips of MP1 and MP2
    set x0 [expr {$x + 0.24}]
    set x1 [expr {$x0 + $pitch}]
    set x2 [expr {$x1 + $pitch}]
    foreach s {-0.48 0.48} { tap [expr {$x0+$s}] [expr {$yp+1.0}] }
    foreach xs [list $x0 $x1] { tap $xs [expr {$yp-0.33}] }
    rect m2 [expr {$x0-0.2}] [expr {$yp-0.56}] [expr {$x1+0.2}] [expr {$yp-0.1}]
    foreach xs [list $x1 $x2] {
        foreach s {-0.48 0.48} { tap [expr {$xs+$s}] [expr {$yp+0.33}] }
    }
    rect m2 [expr {$x1-0.68}] [expr {$yp+0.1}] [expr {$x2+0.68}] [expr {$yp+0.56}]

    # output: MP2's middle strip and the NMOS drains, one riser to the top edge
    tap $x2 [expr {$yp-0.99}]
    rect m2 [expr {$x2-0.23}] [expr {$yp-1.22}] [expr {$x2+0.23}] [expr {$yp-0.76}]
    via2 $x2 [expr {$yp-0.99}]
    rect m2 [expr {$x+0.02}] [expr {$yn+0.2}] [expr {$x2+0.23}] [expr {$yn+0.66}]
    via2 $x2 [expr {$yn+0.43}]
    rect m3 [expr {$x2-0.17}] [expr {$yn+0.26}] [expr {$x2+0.17}] $top
    pin P$k m3 [expr {$x2-0.17}] [expr {$top-0.5}] [expr {$x2+0.17}] $top [expr {6+$k}]
}

# gates in the order P0 P1 P3 P2, so that the two gates of every input are at most two places apart
# and the four inputs' symmetry axes fall at different places
set slot {0 1 3 2}
array set inputs {0 {Q IB} 1 {IB QB} 2 {QB I} 3 {I Q}}
foreach k {0 1 2 3} {
    set x [expr {$origin + [lsearch $slot $k]*3*$pitch}]
    nor3 $k $x {*}$inputs($k)
}

# VSS shields on m3 beside every output riser; without them a rising phase couples into the falling phase
# beside it, which slowed the two middle gates by 1.5 ps against the outer two
for {set s 0} {$s <= 4} {incr s} {
    set xs [expr {$origin + $s*3*$pitch - 0.9}]
    rect m3 [expr {$xs-0.15}] [expr {$yn-0.685}] [expr {$xs+0.15}] $top
    via2 $xs [expr {$yn-0.5}]
}

# EN inverter, left of the gates
place $nedef MNE $xe [expr {$yn+0.1}]
place $pedef MPE $xe $yp
rect m1 [expr {$xe-0.4}] [expr {$yp+1.205}] [expr {$xe+0.4}] [expr {$yp+1.435}]
rect nwell [expr {$xe-1.055}] [expr {$yp-2.095}] [expr {$origin+0.5}] [expr {$yp+2.095}]

# gate spine and the EN pin at the bottom edge
rect m1 [expr {$xe-0.145}] [expr {$yn+0.76}] [expr {$xe+0.145}] [expr {$yp-1.205}]
rect m1 [expr {$xe-0.145}] 0.37 [expr {$xe+0.145}] [expr {$yn-0.56}]
via1 $xe 0.5
via2 $xe 0.5
rect m3 [expr {$xe-0.17}] 0 [expr {$xe+0.17}] 0.8
pin EN m3 [expr {$xe-0.17}] 0 [expr {$xe+0.17}] 0.5 5

# sources to the rails, drains to the ENB riser
tap [expr {$xe-0.22}] [expr {$yn-0.2}]
rect m2 [expr {$xe-0.35}] [expr {$yn-0.5}] [expr {$xe-0.09}] [expr {$yn-0.03}]
tap [expr {$xe+0.22}] [expr {$yn+0.4}]
via2 [expr {$xe+0.22}] [expr {$yn+0.4}]
tap [expr {$xe-0.22}] [expr {$yp+0.8}]
rect m2 [expr {$xe-0.35}] [expr {$yp+0.63}] [expr {$xe-0.09}] [expr {$yp+1.0}]
tap [expr {$xe+0.22}] [expr {$yp+0.2}]
via2 [expr {$xe+0.22}] [expr {$yp+0.2}]
tie [expr {$xe-0.79}] [expr {$yn-0.5}]
tie $xe [expr {$yp+1.83}]

# ENB riser down to its row, which runs the width of the channel
set xenb [expr {$xe+0.22}]
rect m3 [expr {$xenb-0.17}] [expr {[row $enbrow]-0.17}] [expr {$xenb+0.17}] [expr {$yp+0.37}]
via2 $xenb [row $enbrow]
rect m2 [expr {$xenb-0.17}] [expr {[row $enbrow]-0.17}] $busright [expr {[row $enbrow]+0.17}]

# input buses: every port sits on the axis of its two taps, and every bus runs the full width of the
# channel, so that each divider output carries the same wire and crosses every other input equally often
array set axis {IB 3 Q 4.5 QB 7.5 I 9}
array set index {I 1 IB 2 Q 3 QB 4}
set ytop [expr {[row $busrow(IB)]+0.17}]
foreach net {IB Q QB I} {
    set xa [expr {$origin + $axis($net)*$pitch}]
    set y [row $busrow($net)]
    rect m2 $busleft [expr {$y-0.17}] $busright [expr {$y+0.17}]
    rect m3 [expr {$xa-0.17}] 0 [expr {$xa+0.17}] $ytop
    via2 $xa $y
    pin $net m3 [expr {$xa-0.17}] 0 [expr {$xa+0.17}] 0.5 $index($net)
}

# shields, joined at the right end to the VSS rail
for {set i 0} {$i < $rows} {incr i 2} {
    rect m2 [expr {$origin-1.9}] [expr {[row $i]-0.17}] $right [expr {[row $i]+0.17}]
}
rect m2 [expr {$right-0.4}] [expr {[row [expr {$rows-1}]]-0.17}] $right [expr {$yn-0.2}]

# supply rails
rect m2 $left [expr {$yn-0.8}] $right [expr {$yn-0.2}]
rect m2 $left [expr {$yp+0.76}] $right [expr {$yp+2.6}]
pin VDD m2 $left [expr {$yp+0.76}] $right [expr {$yp+2.6}] 10
pin VSS m2 $left [expr {$yn-0.8}] $right [expr {$yn-0.2}] 11

finish phase_gen
