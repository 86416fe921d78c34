# Switch core layout

The switch core is drawn by layout/switch_core.tcl, a Magic script that places the kit's device generators
(nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po_1p41) and draws the wiring between them. `make layout` writes
build/switch_core.mag with its device cells, build/switch_core.gds and the abstract build/switch_core.lef, and prints
each path's unit count, centroid and edge count. The core is 390.3 µm by 443.9 µm. The picture below is drawn from
the GDS by doc/plots/layout.py, which traces each capacitor unit's top plate to its B label.

![switch core](plots/switch_core_layout.png)

## Floorplan

| Region | Content |
|---|---|
| top, 390 µm by 378 µm | 12 by 12 array of 30 µm by 30 µm MIM units at 32.5 µm by 31.5 µm pitch, one met3 bottom-plate sheet on VSS |
| under the array | four met4 collectors, B0 nearest the array, each 3 µm wide and labelled at the right edge |
| below the collectors | RF feed, trunk and branches on met4, the bleed resistor along the feed |
| bottom, centred under the array | four identical slices of last inverter, switch, gate line and B riser, 18 µm apart |
| bottom edge | L0B to L3B on met1, one at the foot of each slice; VDD and VSS rails on met3 |

## Capacitor array

Each 2 by 2 block of the array holds one unit of every path, with the I pair (B0, B2) and the Q pair (B1, B3) on its
diagonals, so the two capacitors of a differential pair are diagonal neighbours in every block. The block comes in
four rotations and each is used nine times, which puts the centroid of every path at the array's centre, exactly
on the drawn grid. The rotations are arranged so that every path has 11 of the 44 units on the array's edge and
second moments within 2% of each other, so no dummy ring is needed. `make layout` prints, for every path, 36 units,
a centroid offset of 0.000 µm in x and y, and 11 units on the edge.

Every unit's top plate (met4) rises through via4 to a 2 µm met5 column line of its own path. Each column carries
four lines, one a path, and the order of the four turns by one place from column to column, so every pair of paths
lies side by side equally often. Each line drops onto its path's collector at the foot of the array.

## Slices

Each slice is the last driver stage (MP 18/0.15 in 6 fingers, MN 12/0.15 in 4 fingers) under its switch (MS
48/0.15 in 16 fingers of 3 µm). Every gate finger is joined to the others by poly bars at both ends, and met1 bars
join the gate contacts. The switch's eight inner strips carry RF and its nine outer and alternate strips carry B,
so the RF node sees the smaller junction. Four met2 straps (two RF, two B) cross the switch, with B leaving on the
left to the B riser and RF on the right to the RF tree. The inverters' guard rings are tied to their supplies
where the source straps cross them, and the switch's ring to the VSS shield beside its B riser.

The gate line runs on met2 up the right side of the slice, from the inverter's drain straps to the switch's gate
bar, with a VSS shield beside it. Every gate line is the same shape and has its own inverter on one side and its
own shield on the other. Each B riser runs on met3 from the switch to the collector nearest the array, so all four
are the same length, and drops through via3 onto its own collector. A VSS shield on met3 runs beside each riser up
to the bottom-plate sheet. The RF tree reaches each switch through one branch, one trunk arm and one feed, the same
length for all four.

## Extraction

`make extracted` runs `signoff extract` on the core, which extracts the flattened GDS with Magic (capacitance
only), matches it against the schematic and writes build/extracted/switch_core.spice. Magic writes every gate
finger as its own device, 104 in all. layout/merge_fingers.py joins the parallel fingers of each transistor into
one device (W summed, nf the finger count, junction areas and perimeters summed on their own terminals) and keeps
every capacitor, which gives build/switch_core.extracted.spice. Both configurations simulate that netlist. It
halves the whole-mixer transient time and reads the same figures (see the design notes, Extracted netlist).

The extraction removes the schematic's wire estimates of the core (30 fF on each L input, 50 fF on RF). The
estimates for the routes between the core and the blocks that are not drawn (30 fF from each driver, 20 fF to each
buffer input) are in spice/mixer.spice. The extraction in the CI run of commit 8f72972 adds the following
capacitance.

| Node | Extracted wiring capacitance | Made up of |
|---|---|---|
| RF | 86.2 fF | 31.7 fF to VSS, 47.3 fF to the four B nodes, 6.8 fF to the gate lines |
| B0 to B3 | 5.31 pF to 5.33 pF | 3.12 pF to 3.14 pF to VSS, 0.76 pF to 0.78 pF to each neighbouring path, 0.64 pF to the opposite path, 11 fF to 12 fF to RF |
| G0 to G3 (gate lines) | 18.7 fF each | 9.4 fF to VSS, 5.2 fF to VDD, 1.7 fF to RF, 1.5 fF to B |
| L0B to L3B, inside the core | 6.0 fF each | 3.1 fF to VSS, 2.0 fF to VDD, 0.9 fF to the gate line |

Of the 3.12 pF from each B node to VSS, 2.84 pF (79 fF a unit) is the met4 of the top-plate contact over the met3
bottom plate. Magic's extraction rules leave capm out of the layer stack between met3 and met4, so that area is
counted at the met4-to-met3 value (84 aF/µm² over 854 µm² a unit) on top of the kit's MIM model, which already
holds the plate capacitance. In silicon the top plate lies between the two metals and shields them. The figures on
the extracted core therefore carry about 4.3% more baseband capacitance than the drawn units give, which costs
bandwidth, and they are kept that way rather than corrected.

The coupling between the B nodes is the met5 column lines crossing the top plates of the other paths. Its effect is
a larger capacitance for the differential baseband modes. Because the line order turns from column to column, the
coupling between every pair of neighbouring paths is the same within 2%, so it adds no I/Q gain or phase error of note.

The switch core alone (core_response bench on the extracted core) reads a -3 dB bandwidth of 5.62 MHz at slow_hot
in the CI run of commit 8f72972, against 5.87 MHz on the schematic in the CI run of commit e569d2c. The whole-mixer
figures on the extracted core are in the README.

## Design history

**Layout drawn over the last run.** The second build of the script shorted B0 to B3 to VSS. Magic's `load` read the
build/switch_core.mag of the previous run and the script painted the new geometry over it. The script now deletes
the last run's cells before it loads the top cell.

**Unequal coupling between the B nodes.** The first array ran 3 µm met5 lines in the same order (B0, B1, B2, B3) in
every column. Its extraction (`signoff extract` of that first script) gave 0.98 pF between neighbouring lines' paths (B0-B1, B1-B2, B2-B3) but 0.81 pF
between B3 and B0, so an I signal coupled 0.17 pF into one Q node. Lines of 2 µm whose order turns from column to
column give equal coupling between all four neighbouring pairs.
