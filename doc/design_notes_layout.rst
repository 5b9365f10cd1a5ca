Layout notes of the core
========================

The core is drawn by the Magic script layout/core.tcl (``make layout``),
which places the kit's device generators and wires them in a fixed pattern.
The native units sit in four rows between dummy columns, with the metal3
tracks of vss, vcore, vdd and the six trim drain buses running over each row.
The load stands beside the array in its own n-well. The trim switches, their
inverters and the rest of the small devices sit in rows with a gate channel
above and a source and drain channel below. Every track ends on a metal2
spine in the bus on the right, where the ports are labelled.

Failures met while the layout was drawn, each with its cause and fix. The
DRC and LVS results come from ``signoff run`` with ``--only drc,lvs`` on the
drawn part, against a scratch netlist of the same devices.

Native units too far from a substrate tap
-----------------------------------------

The first array drew every native unit as one finger of 30 um, with
substrate taps between the rows. Magic's full rules reported 152 LU.2
errors, since the middle of each diffusion lay 15.4 um from the nearest tap
(the limit is 15 um). A unit is now drawn as two fingers of 15 um with the
sources outside. LVS merges the fingers, and the array became shorter.

Metal spacing at the tap strap
------------------------------

The vss strap of the substrate taps ran 0.4 um left of the first dummy
column, and its via pads came within 0.11 um of the dummy's own via pads
(met1.2 and met2.2). The strap moved 1.5 um further out.

Small gate contacts of the load
-------------------------------

The generator's poly contact pads of a 0.4 um gate are below the minimum
metal1 area (met1.6). The load's gate contacts are strapped to its drains at
both ends, which was needed anyway, and the straps give the area.

MIM top plate exit too close to the bottom plate
------------------------------------------------

The via3 that takes the top plate's metal4 down to its metal3 track sat
1 um above the plate, where its metal3 came within 1.2 um of the bottom
plate (capm.2b_a) and within 1.34 um of the capacitor (capm.11). The exit
now sits 2 um above the plate. The capacitors are stacked in one column
next to the spines, so that no track crosses another capacitor's bottom
plate.
