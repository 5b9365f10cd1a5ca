Layout notes of the core
========================

The core is drawn by the Magic script layout/core.tcl (``make layout``),
which places the kit's device generators and wires them in a fixed pattern.
The native units sit in four rows between dummy columns, with the metal3
tracks of vss, vcore, vdd and the six trim drain buses running over each
row. Each bit's units are placed in pairs mirrored about the array centre,
and bit 0 shares the centre with one base unit. The load stands beside the
array in its own n-well, with a 4.1 um copy of it above in the same well
that passes a sixteenth of the core current to the timer. The two
pseudo-resistor sections, the bypass switches and the gate on vmid that
returns their charge sit in a row above the array, each section in its own n-well
tied to its source. The trim switches, their inverters, the bypass gate and
its inverter, the re-arm transistors, the limiter, the timer's mirror, its
keeper and the native that empties it into a dip sit in rows below the
array, with a gate channel above each row and a source and drain channel
below it. The capacitors are stacked in one column.
The bypass gate's capacitor of 32 by 32 um is drawn as two plates of 25.6 by
20 um with the same area, since the kit's generator stops at 30 um, and LVS
merges them. Every track ends on a metal2 spine in the bus on the right,
where every net is labelled.

We ran ``signoff run signoff/wander_volt_core.toml`` on the drawn core
(commit c9ca83e), which judges the locked row psr_100k on the extracted
netlist (bench ``psr`` of that configuration, bench/psr_core.sp).

========================================  ==================================
Item                                      Result
========================================  ==================================
DRC, KLayout deck and Magic               no violation
LVS                                       171 devices and 11 ports match
psr_100k at tt, slow, fast (extracted)    66.9, 68.2, 72.1 dB (at least 30)
core.area_um2                             86991
core.wiring_fF                            3650
========================================  ==================================

The figures of the whole circuit with the extracted core are in the README
and come from ``signoff run signoff/wander_volt.toml``. Bench ``tc`` of that
configuration first gave no figure, with the extracted core and with its
schematic alike; the cause lay in the DC sweeps of the circuit, not in the
layout (see the design notes, "DC sweeps settled with the bypass closed").
Magic extracts capacitance only.

Failures met while the layout was drawn follow, each with its cause and
fix. Until the ladder filter reached the schematic, the DRC and LVS results
came from ``signoff run`` with ``--only drc,lvs`` against a scratch netlist
of the drawn part.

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

Gate lengths read as integers
----------------------------

The first run with the new rows gave 15 via1 spacing errors and an LVS
result with 36 nets too many. Tcl's expr divides integers as integers, so a
gate length of 1 um gave a half length of 0, and the source and drain vias
of those devices landed on the gate. Every half length and width is now
divided by 2.0.

Source and drain pads of the 0.15 um bypass switches
----------------------------------------------------

The source and drain strips of a 0.15 um gate are 0.44 um apart, and their
0.4 um via pads came within 0.11 um of each other (met1.2, met2.2). The pads
on a source or drain strip are now 0.26 um wide and run along the strip.

Supply coupling onto vfilt through the bus
------------------------------------------

The first extracted core gave 50.9 dB at tt on bench ``psr`` of
signoff/wander_volt_core.toml, against 82.2 dB on its schematic. vfilt and
vmid had the last spines of the bus, so their tracks crossed about fifty
other spines, picking up about 0.2 fF from each. The code lines and kick
nodes among them follow the supply at this bench's operating point. The
filter's nodes now take the first spines, and the rejection rose to
64.6 dB. What is left on vfilt is 1.2 fF from vcore and 1.1 fF from the
dtrim5 track over the array.

Probes of inner nets under a schematic fault
--------------------------------------------

With the core's layout key in signoff/wander_volt.toml, the fault that
returns the filter's output MIM to vdd was patched into the schematic
alone. LVS then failed, and the benches' probe of the bypass node found no
such net. Every spine now carries its net's label, and the fault's patch
moves the capacitor in the layout as well, so that the extracted core
carries it.

Supply coupling through the ladder nodes' spines, again
-------------------------------------------------------

The gates that first returned the bypass switches' charge to vmid and vfilt
(MC1, MC2) were placed in the NMOS row below the array. Their gate tracks
took the vmid and vfilt spines down past the array's tracks, and the
extraction gave vfilt about 5 fF from nets that follow the supply (dtrim5
1.6 fF, the other trim buses 0.44 fF each, bypass_n 1.1 fF on vmid). Bench
``psr`` of signoff/wander_volt.toml fell to 44.2 dB at tt, the filter's own
attenuation to 18.9 dB at fast, under its 20 dB, and the step when test_en
fell rose to 0.71 mV at slow (``signoff run`` of that layout). The gates
then moved to the filter row beside the switches, with vss between their
gate tracks and the bypass gate's, and bypass_n in a channel of its own
1.2 um above vcore's track; the ladder nodes' spines end at the filter row
as before. The rejection came back to 52.0 dB at tt (``signoff run``), and
the gate on vfilt went (see the design notes).

MIM bottom plate next to the new gate tracks
--------------------------------------------

With four tracks above the filter row, the top one came within 1 um of the
first capacitor's bottom plate (capm.2b_a, capm.11). The capacitor column
now starts 1 um higher.

Metal1 of the load copy's gate contacts
---------------------------------------

The load's copy is drawn by hand beside the load, not by the row procedure,
and its first version failed DRC: its top gate strap, 0.32 um wide, met the
0.4 um via pad to vss with notches under 0.14 um (met1.2), and its bottom
gate contact was below the metal1 minimum area (met1.6). The top strap is
now as wide as the via pad, and the bottom contact has the same metal1
extension as the row devices' gates.

