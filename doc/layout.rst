.. --------------------------------------------------------------------------
.. layout.rst: drawn pump core of one channel
.. --------------------------------------------------------------------------

=====================
KLOVAN core layout
=====================

klovan_core holds one channel's two-stage pump, its output clamp, the
feedback divider, the reference string and the vref switch. It is drawn by
layout/klovan_core.py, which places the kit's PCells (SG13_dev library) with
klayout.db and draws every wire, tap and ring itself. `make layout` writes
build/gds/klovan_core.gds, and the GDS is never committed. The schematic
design/klovan_core.sp is the LVS reference and carries no estimated wire
loads, since every bench simulates the extracted core.

.. image:: layout_core.png

The picture is made by `make layout-picture` (layout/picture.py) from the
GDS of the same commit.

1. Floorplan
============

The two 30 pF flying capacitors fill the bottom of the cell, and everything
that carries the regulated level sits above them or beside them, away from
their plates and straps. Coordinates are in um, with the origin at C1's
first MIM unit.

The following table gives the regions of the cell.

============================  ======================  =========================================
Region                        Place (x, y)            Contents
============================  ======================  =========================================
Flying capacitors             0 to 290, 0 to 143      C1 and C2, 2 x 2 MIM units of 70.5 um each
Stage 1                       126 to 150, 151 to 169  D1, D2, n-well tap, substrate tie ring
Output stage                  161 to 179, 154 to 167  D3, output clamp, n-well tap
Reference string              150 to 290, 202 to 354  38 units and 2 dummies, tracks above and below
vref switch                   302 to 309, 203 to 211  hv NMOS, substrate tap
Feedback divider              330 to 362, -9 to 298   14 units and 2 dummies, tracks above and below
Tap capacitor                 335 to 349, 310 to 324  0.3 pF MIM from tap to out
============================  ======================  =========================================

Each capacitor is four 70.5 um MIM units at a 71.7 um pitch, because one
MIM may hold at most 5625 um2 (rule MIM.g). The Metal5 bottom plates abut
and form c1 and c2, and one TopMetal1 plate over the four units forms n1 or
n2. LVS merges the four units into the schematic's single 141 um device.
n1 and n2 leave the top edge of their plates on 3 um TopMetal1 straps and
drop to Metal2 beside stage 1.

The wiring uses Metal1 in the devices, Metal2 for the resistor tracks and
short links, Metal3 for vertical runs (vss trunk at x = 300, vref at
x = 322, out at x = 366) and Metal4 for the two horizontal runs from the
devices to the trunks. Every port is labelled on its metal in the top cell.
vdd33 has no device in the core and is a labelled pad alone.

2. Stage 1 and the substrate ring
=================================

n1 rises above the grounded n-wells of D1 and D2 by a diode drop every
clock period, which forward-biases their p+ junctions and injects into the
substrate (KLOVAN design review, DR-7 and DR-24). D1 and D2 therefore sit
in an n-well of their own (18 x 11.5 um) with its own n-well tap, and a
closed ring of 1 um p+ substrate ties surrounds that well 2 um outside its
edge. The ring and the well tap go to vss on Metal3 and Metal4. D3 and the
clamp share a second well 11.5 um to the right of the ring. The string's
lowest track lies 33 um above the ring, and the vref switch and the divider
150 um or more to its right.

Each transistor is the kit's PCell with its fingers joined by three bars:
even diffusions below, odd diffusions above, and a poly bar contacted at
every finger below the source bar. D1, D2 and D3 tie their gate bar to the
source bar.

3. Divider and string
=====================

Both resistor arrays are single rows of identical rhigh units, because the
kit's rhigh mismatch has a non-zero mean that only identical units cancel.
Each array has one dummy unit at each end, with both ends on vss. Units are
joined in series at alternate ends, so each series node is one Metal2 track
above or below the array, and no wire runs along a unit.

The divider has 14 units of 0.5 x 290 um at a 2 um pitch. F1 to F3 lie
above the tap and F4 to F14 below it. The following table gives the column
of each unit, with the dummies in columns 0 and 15.

=========  ===========================================
Units      Columns
=========  ===========================================
F1 to F3   4, 8, 11
F4 to F14  1, 2, 3, 5, 6, 7, 9, 10, 12, 13, 14
=========  ===========================================

Three units cannot share the centre of fourteen columns exactly, so the
upper group's centroid lies 0.17 of a pitch (0.33 um) right of the array's
centre and the lower group's 0.05 of a pitch left of it. A linear gradient
of sheet resistance of 1 % per mm then moves the ratio by less than 1e-5.

The string has 38 units of 2 x 116 um at a 3.5 um pitch: S1 to S18 from
the switch down to thr_hi, S19 from thr_hi to ref06, S20 from ref06 to
thr_lo and S21 to S38 down to vss. The upper and lower groups take mirrored
pairs of columns (p, 39 - p), the upper group the pairs with odd p and the
lower group those with even p, so both groups share the array's centre
exactly. S19 and S20 take the two centre columns, 19 and 20.

The tap, ref06, thr_hi and thr_lo leave on Metal2 tracks of their arrays.
The divider's nearest unit is 41 um from C2's plates and the string's
lowest track 60 um above the capacitors, and no wire of n1, n2, c1 or c2
crosses either array.

4. Checks and extraction
========================

signoff/klovan_core.toml runs the kit's KLayout deck (density and antenna
rules aside), Magic's extraction with netgen's match against
design/klovan_core.sp, and the core's rows at tt, ss_cold, ss_hot and
ff_cold. The following table gives its figures in the CI run of commit
360ceb8, which ended SIGNOFF PASS.

=============================================  ==========================
Figure                                         Value
=============================================  ==========================
DRC errors                                     0
LVS                                            match
Area, bounding box                             133 184 um2
Wiring capacitance (Magic)                     2604.7 fF
Of it on the 56 floating rhigh bodies          1737.7 fF
Pump nodes to divider and string nets          0 aF
core_error, tt / ss_cold / ss_hot / ff_cold    -1.06 / -1.44 / -1.16 / -0.89 mV
=============================================  ==========================

The area is larger than the 70 000 to 80 000 um2 of the first estimate,
because the divider runs beside the capacitors, 41 um from their plates,
instead of over a corner of them, and the string sits above the devices.

Magic gives each transistor finger as a device and each rhigh body as a
floating net held by 1e15 ohm, which carries two thirds of the wiring
capacitance. Bench core and the coupling figure read Magic's netlist as it
is. The macro benches read build/extracted/klovan_core.reduced.spice, which
`make netlist` writes with klovan/reduce.py: the parallel fingers of each
transistor become one device of the same total width, finger count and
junction areas, and the capacitors under 0.1 fF are dropped (388
of 707, 24.1 fF). A steady run at ss_cold cost 45 % more than the
schematic with Magic's netlist and 19 % more with the reduced one (KLOVAN
design failures met, section 29).

5. Planted layout fault
=======================

tests/faults/divider_unit_long.patch draws F4, the divider unit just below
the tap, 300 um long instead of 290 um. The patched layout stayed clean in
DRC, and LVS, which merges F4 to F14 into one resistor, found it 0.3 %
long, inside its 1 % tolerance (signoff run --only drc,lvs on a patched
copy of the working tree before commit 909af2d). The tap rises by about 1.5 mV, and core_error moves from
-1.06 mV to -7.94 mV at tt, outside its 3 mV.
The same slip on F3, above the tap, is 1.1 % of the merged upper three
units and was refused by LVS in a trial on the working tree.
