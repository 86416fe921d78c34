# drawing primitives of the layout scripts, sourced from the project's root before any cell is drawn

# start from an empty cell in its own folder: load would otherwise read the last run's layout and paint over it
proc begin {cell {folder ""}} {
    if {$folder eq ""} { set folder build/$cell }
    file mkdir $folder
    cd $folder
    file delete -force $cell.mag $cell.gds {*}[glob -nocomplain sky130_fd_pr__*.mag]
    drc off
    load $cell -silent
}

# save with the device cells; the abstract hides everything but the pins
proc finish {cell} {
    select top cell
    save $cell
    writeall force
    gds write $cell
    lef write $cell -hide
    quit -noprompt
}

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# a contact with its two metals; the margins cover the enclosure that the drawn contact leaves out
array set below {via1 m1 via2 m2 via3 m3 via4 m4}
array set above {via1 m2 via2 m3 via3 m4 via4 m5}
array set margin {via1 0.06 via2 0.03 via3 0.01 via4 0.13}
proc via {cut x1 y1 x2 y2} {
    global below above margin
    set m $margin($cut)
    rect $below($cut) [expr {$x1-$m}] [expr {$y1-$m}] [expr {$x2+$m}] [expr {$y2+$m}]
    rect $above($cut) [expr {$x1-$m}] [expr {$y1-$m}] [expr {$x2+$m}] [expr {$y2+$m}]
    rect $cut $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# one of the kit's devices, drawn once and returned as a cell to place
proc device {gen args} {
    box 0 0 0 0
    magic::gencell sky130::$gen scratch {*}$args
    select cell scratch
    set def [instance list celldef scratch]
    delete
    return $def
}

proc place {def name x y {orient 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orient == 0} { getcell $def child 0 0 } else { getcell $def $orient child 0 0 }
    identify $name
}
