# Layout

Four cells are drawn: the switch core and the three cells of the LO chain (divider, phase_gen and lo_driver). Each is
one Magic script in layout/ that places the kit's device generators and draws the wiring between them, with the
drawing primitives (rectangles, contacts, pins, device placement, saving) in layout/cell.tcl, and `make layout` runs
all four. The bias cell and the two IF buffers are not drawn yet, and neither is the top level, so
the routes between the cells are estimates in spice/mixer.spice.

## Switch core

The switch core is drawn by layout/switch_core.tcl from nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po_1p41.
`make layout` writes build/switch_core.mag with its device cells, build/switch_core.gds and the abstract
build/switch_core.lef, and prints each path's unit count, centroid and edge count. The core is 390.3 µm by 443.9 µm. The picture below is drawn from
the GDS by doc/plots/layout.py, which traces each capacitor unit's top plate to its B label.

![switch core](plots/switch_core_layout.png)

### Floorplan

| Region | Content |
|---|---|
| top, 390 µm by 378 µm | 12 by 12 array of 30 µm by 30 µm MIM units at 32.5 µm by 31.5 µm pitch, one met3 bottom-plate sheet on VSS |
| under the array | four met4 collectors, B0 nearest the array, each 3 µm wide and labelled at the right edge |
| below the collectors | RF feed, trunk and branches on met4, the bleed resistor along the feed |
| bottom, centred under the array | four identical slices of last inverter, switch, gate line and B riser, 18 µm apart |
| bottom edge | L0B to L3B on met1, one at the foot of each slice; VDD and VSS rails on met3 |

### Capacitor array

Each 2 by 2 block of the array holds one unit of every path, with the I pair (B0, B2) and the Q pair (B1, B3) on its
diagonals, so the two capacitors of a differential pair are diagonal neighbours in every block. The block comes in
four rotations and each is used nine times, which puts the centroid of every path at the array's centre, exactly
on the drawn grid. The rotations are arranged so that every path has 11 of the 44 units on the array's edge and
second moments within 2% of each other, so no dummy ring is needed. `make layout` prints, for every path, 36 units,
a centroid offset of 0.000 µm in x and y, and 11 units on the edge.

Every unit's top plate (met4) rises through via4 to a 2 µm met5 column line of its own path. Each column carries
four lines, one a path, and the order of the four turns by one place from column to column, so every pair of paths
lies side by side equally often. Each line drops onto its path's collector at the foot of the array.

### Slices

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

### Extraction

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

## LO chain

The three cells of the LO chain are drawn by layout/divider.tcl, layout/phase_gen.tcl and layout/lo_driver.tcl from
nfet_01v8 and pfet_01v8, each into its own folder (build/divider/divider.gds, with its .mag and .lef). Every port is
labelled on metal 2 or metal 3 at the cell's edge, and VDD and VSS run as rails across each cell. Each cell has its own
configuration (signoff/divider.toml, signoff/phase_gen.toml and signoff/lo_driver.toml) with DRC, LVS, extraction,
the abstract and one row on the cell alone. The picture is drawn from the three GDS files by doc/plots/lo_layout.py.

![LO chain cells](plots/lo_chain_layout.png)

| Cell | Size (µm) | Transistors (fingers) | Ports |
|---|---|---|---|
| divider | 34.0 × 45.0 | 34 (54) | CK_P, CK_N, EN on the left edge; I, IB, Q, QB on the right edge; rails on metal 2 |
| phase_gen | 31.4 × 18.1 | 26 (38) | EN, I, IB, Q, QB on the bottom edge; P0 to P3 on the top edge; rails on metal 2 |
| lo_driver | 18.0 × 7.6 | 6 (8) | A on the bottom edge, Y on the top edge; rails on metal 1 |

### Divider

One procedure draws a latch, and the slave is the master mirrored about the cell's vertical centre line, with the EN
inverter on that line. From the bottom, the rows are the enable and clock tails, the NMOS of the data, keeper and reset
pairs, a channel of horizontal tracks, the PMOS of those pairs, and the clock and enable heads. Each latch is itself
symmetric, with its I or Q side outside and its IB or QB side inside, so every output has one drain line, one keeper
gate line and one data gate line of the same shape, and each crosses the channel to the output's own track.

The channel holds, from the bottom, ENB, QB, Q, IB, I, EN, CK_P, CK_N and ENB, with a VSS shield between every pair of
tracks, and every track runs the full width of the cell. Every output and both clocks therefore have exactly one
signal track two places away on each side. The static EN and ENB tracks take the edges. CK_P and CK_N each reach one
head and one tail by wires of the same shape. In each latch the head's and the tail's clock stubs on metal 3 change
sides halfway up the channel, the tail's crossing the head's on a metal 4 bridge, so every output's data gate line
runs beside both clocks for the same length. Each output couples 0.52 fF to 0.55 fF to each clock, equal for the
two clocks within 0.012 fF. Because of the bridge the abstract carries a metal 4 obstruction over the divider.

### Phase generator

The four NOR3 gates are one procedure placed four times in the same orientation, in the order P0, P1, P3, P2 at a
6.3 µm pitch. Each gate has three columns, ENB, the ending input and the starting input, and its PMOS stack runs in that
order from VDD. The order of the gates puts each input's two gates at most two places apart, and the symmetry axes of
the four inputs at different places. Each input's port rises on metal 3 at the axis of its two taps, so the wire from
the port to either gate is the same length. Below the gates, a channel on metal 2 holds ENB and the four input buses,
with VSS shields between them. Every bus runs the full width of the channel, so each divider output carries the same
wire and crosses every other input equally often. Each output leaves by the same metal 3 riser from its gate to the
top edge, and a VSS shield on metal 3 runs between neighbouring risers and at both ends of the row. The EN inverter sits
left of the gates, and one riser feeds the ENB row.

### Driver

The driver is one row of its six devices, MP3, MN3, MP2, MN2, MP1, MN1 from the left, so each inverter is a PMOS beside
its NMOS. Its 18 µm width is the switch core's slice pitch, and Y leaves on metal 2 at 4.95 µm from the left edge, in
line with the core's L input in each slice, so the four drivers can abut in a row under the core. X1 and X2 are each
about 3 µm long.

### Extraction of the LO chain

signoff/mixer.toml has a layout entry for each of the three cells, so every bench of the mixer simulates Magic's
extraction of the LO chain (capacitance only, every finger a device) with the extracted switch core. The wire
estimates inside the divider and phase_gen schematics were removed. The routes between the cells are not drawn, so their estimates
are in spice/mixer.spice: 10 fF from each divider output to phase_gen, 20 fF from each phase to its driver and 30 fF
from each driver to the core. The extraction of the cells adds the following wiring capacitance.

| Cell | Net | Extracted wiring capacitance | To VDD and VSS |
|---|---|---|---|
| divider | I, IB, Q, QB (outputs) | 21.50 fF to 21.63 fF | 14.2 fF to 14.9 fF |
| divider | CK_P, CK_N | 17.44 fF, 17.45 fF | 10.6 fF each |
| divider | ENB (internal) | 31.0 fF | 22.1 fF |
| phase_gen | I, IB, Q, QB (inputs) | 11.41 fF to 11.55 fF | 8.6 fF to 8.9 fF |
| phase_gen | P0 to P3 (outputs) | 5.36 fF to 5.37 fF | 3.7 fF to 3.8 fF |
| phase_gen | ENB (internal) | 14.5 fF | 12.0 fF |
| lo_driver | A, X1, X2, Y | 1.60 fF, 3.39 fF, 4.88 fF, 4.41 fF | 1.3 fF, 2.8 fF, 3.9 fF, 3.7 fF |

Each divider output therefore carries 33 fF of wire from its drains to the NOR gates (21.5 fF in the divider, 10 fF of
route and 11.5 fF in phase_gen), against the 10 fF that the schematic estimated. About 8 fF of the divider's share is
its shielded track across the cell. In the divider the two complementary outputs of a latch couple 1.27 fF to each
other and 0.86 fF to each output of the other latch. Each phase line carries 5.4 fF inside phase_gen and its 20 fF
route to the driver, and each driver output 4.4 fF inside the driver and its 30 fF route to the core, where the gate
line of the switch adds 18.7 fF (above).

## Design history

**Layout drawn over the last run.** The second build of the script shorted B0 to B3 to VSS. Magic's `load` read the
build/switch_core.mag of the previous run and the script painted the new geometry over it. The script now deletes
the last run's cells before it loads the top cell.

**Unequal coupling between the B nodes.** The first array ran 3 µm met5 lines in the same order (B0, B1, B2, B3) in
every column. Its extraction (`signoff extract` of that first script) gave 0.98 pF between neighbouring lines' paths (B0-B1, B1-B2, B2-B3) but 0.81 pF
between B3 and B0, so an I signal coupled 0.17 pF into one Q node. Lines of 2 µm whose order turns from column to
column give equal coupling between all four neighbouring pairs.

**Device cells not saved.** `writeall force CELL` writes only the named cell, so build/switch_core.mag referred to
device cells that were never written, and the .mag could not be opened again (the GDS was complete). Every script now
ends with `writeall force`, which writes the device cells beside the top cell.

**Unused gate contacts under the metal 1 area rule.** The kit's generator gives a two-finger device at L = 0.15 µm one
gate contact at each end, whichever the topc and botc options say, and each contact's metal 1 pad (0.29 µm by 0.23 µm)
is under the minimum area of met1.6 when nothing connects to it. All three LO cells failed DRC on these pads at first.
The unused pads are widened into the free space beside them, and the two fingers are joined by a poly bar.

**Contacts that block the strips.** The generated gate contacts lie within 0.03 µm of the neighbouring source and
drain strips, so no strip can continue past them on metal 1. The drains of the driver and of the NOR gates go up to
metal 2, and a source strip that a contact blocks reaches its rail by a metal 1 jog beside the contact.

**Via pads too close.** In phase_gen a metal 1 pad of the via helper (0.38 µm) on the EN inverter's narrow source
came 0.135 µm from its drain strip (met1.2), and a via2 at the end of a line had only 0.07 µm of metal around it
(via2.4a, via2.5). In the divider two via pads on neighbouring VSS shields at 0.5 µm pitch left 0.12 µm (met2.2).
Strip contacts now use a 0.26 µm by 0.34 µm metal 1 patch, via2 at a line end gets a 0.37 µm square of both metals,
and no two shields of the divider's channel are neighbours.

**Unequal divider outputs.** In the first divider the QB track lay at the edge of the channel and came out 7% heavier
than the other outputs, and I, two tracks from CK_P, coupled 1.75 fF to it through a VSS shield. Magic's extraction
couples a wire to the nearest wire of every other net within several micrometres, past a shield in between. The
tracks were reordered so that every output and both clocks have exactly one signal track two places away on each side,
with the static EN and ENB at the edges. The outputs now agree within 0.4% and the clocks within 0.1%.

**Outputs coupled to one clock.** In the first divider each clock stub ran beside one side of its latch, the head's
beside the outer lines and the tail's beside the inner ones. Each output has one data gate line, in the other latch,
and it lay beside one clock only, so I and Q coupled 0.75 fF to CK_N and 0.29 fF to CK_P, and IB and QB the other way
round. The clocks switch with the outputs, so each output's rise and fall were pushed apart, and in the whole mixer at
tt the gate pulse of P2, which starts on I falling and ends on QB rising, came out 4.6 ps wider than that of P3 (local
`signoff run` of the mixer after commit 7e394c5). Setting each output's two clock couplings to their mean in the
extracted netlist cut the spread of the four widths from 4.7 ps to 2.2 ps in a scratch run. The stubs now change
sides halfway up the channel. Bridging the head's stub instead of the tail's left a 0.10 fF offset between I and Q,
because the outer and inner lines then needed crossings about 1 µm apart.

**Unequal phase generator inputs.** The first phase_gen ran each input bus 7.5 gate pitches long, centred on its port.
The middle buses Q and QB passed more of the other inputs' taps, and the four inputs carried 8.76 fF to 9.11 fF (3.8%).
Buses across the full width bring them within 1.3%, for about 2.5 fF more on each.

**Coupling between neighbouring phases.** In the first phase_gen each output riser coupled 0.11 fF to the riser of the
gate beside it. P1 and P3 each rise while the phase beside them falls (P0 and P2, on the same divider edge), so the
coupling counts twice on them, and they started 1.8 ps later than P0 and P2 at slow_cold (phase_delay bench on the
extracted cell). Removing only those couplings from the extracted netlist took the difference to 0.24 ps. A VSS shield
on metal 3 between neighbouring risers cuts the coupling to 0.016 fF, and the worst difference is now 1.02 ps, at
slow_cold. What remains comes from the input buses, where Q and QB couple 0.54 fF to each other and I and IB 0.35 fF,
so the Q pair switches a slightly heavier load.
