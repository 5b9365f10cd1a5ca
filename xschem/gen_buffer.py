#!/usr/bin/env python3
"""Write xschem/buffer.sch."""

from pathlib import Path

from schematic import Schematic

sch = Schematic(__file__)
for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "out"), ("ipin", "pbias")]:
    sch.port(kind, net)

sch.section("INPUT STAGE", -20, -230)
sch.mos("M1", "pfet_01v8", 200, -100, "tail", "pbias", "vdd", "vdd", 16, 4, nf=8, note="tail at 8x the bias unit")
sch.mos("M2", "pfet_01v8_lvt", 0, 100, "mirror", "inn", "tail", "tail", 20, 1, note="lvt in its own well for 0.7 V at 1.6 V")
sch.mos("M3", "pfet_01v8_lvt", 400, 100, "first", "inp", "tail", "tail", 20, 1)
sch.mos("M4", "nfet_01v8", 0, 350, "mirror", "mirror", "vss", "vss", 1, 2)
sch.mos("M5", "nfet_01v8", 400, 350, "first", "mirror", "vss", "vss", 1, 2)

sch.section("OUTPUT STAGE", 900, -230)
sch.mos("M6", "pfet_01v8", 900, -100, "out", "pbias", "vdd", "vdd", 80, 4, nf=40, note="40x the bias unit")
sch.mos("M7", "nfet_01v8", 900, 350, "out", "first", "vss", "vss", 10, 2, nf=10, note="current density of M5")
sch.mim("C1", 700, 150, "first", "out", 38, 38, note="Miller, 2.9 pF")

sch.write(Path(__file__).with_name("buffer.sch"))
