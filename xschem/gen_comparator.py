#!/usr/bin/env python3
"""Write xschem/comparator.sch."""

from pathlib import Path

from schematic import Schematic

P, N, LVT = "pfet_01v8", "nfet_01v8", "pfet_01v8_lvt"

sch = Schematic(__file__)
for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"), ("ipin", "test_en"),
                  ("ipin", "pbias"), ("opin", "out")]:
    sch.port(kind, net)

sch.section("INPUT STAGE", 0, -700)
tail = [(200, -400), (300, -400), (400, -400), (500, -400), (200, -600), (300, -600), (400, -600), (500, -600)]
for unit, (x, y) in enumerate(tail):
    sch.mos(f"MT{unit}", P, x, y, "tail", "pbias", "vdd", "vdd", 2, 4,
            note="tail of eight bias units" if unit == 0 else None)
sch.mos("M1", LVT, 100, -200, "first", "inp", "tail", "vdd", 40, 16, note="pair area set by offset")
sch.mos("M2", LVT, 300, -200, "stage1", "inn", "tail", "vdd", 40, 16)
sch.mos("M3", N, 100, 0, "first", "first", "vss", "vss", 12, 20, note="load area set by offset")
sch.mos("M4", N, 300, 0, "stage1", "first", "vss", "vss", 12, 20)

sch.section("SECOND STAGE", 600, -700)
sch.mos("M7", P, 700, -400, "stage2", "pbias", "vdd", "vdd", 2, 4)
sch.mos("M6", N, 700, 0, "stage2", "stage1", "vss", "vss", 0.5, 1, note="trip point at the mirror level")

sch.section("OUTPUT INVERTER", 800, -700)
sch.mos("M8", P, 900, -200, "out", "stage2", "vdd", "vdd", 0.84, 0.5)
sch.mos("M9", N, 900, 0, "out", "stage2", "vss", "vss", 0.42, 0.5)

sch.section("ENABLE", 1100, -700)
sch.mos("M10", P, 1200, -200, "test_en_b", "test_en", "vdd", "vdd", 0.84, 0.5)
sch.mos("M11", N, 1200, 0, "test_en_b", "test_en", "vss", "vss", 0.42, 0.5)
sch.mos("M12", N, 1400, 0, "stage1", "test_en_b", "vss", "vss", 0.42, 0.5, note="clamps stage1 low when off")
sch.mos("M13", P, 1400, -200, "stage2", "test_en", "vdd", "vdd", 0.42, 0.5, note="holds stage2 high when off")

sch.write(Path(__file__).with_name("comparator.sch"))
