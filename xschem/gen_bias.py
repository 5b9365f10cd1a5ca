#!/usr/bin/env python3
"""Write xschem/bias.sch."""

from pathlib import Path

from schematic import Schematic

sch = Schematic(__file__)
for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "test_en"), ("opin", "pbias_ota"), ("opin", "pbias_cmp")]:
    sch.port(kind, net)

sch.section("REFERENCE CURRENT", -20, -130)
sch.mos("M1", "nfet_05v0_nvt", 0, 0, "vdd", "nbias", "nbias", "vss", 25, 2, note="replica native, about 4 nA at tt")
sch.mos("M2", "nfet_01v8", 0, 200, "nbias", "nbias", "vss", "vss", 2, 4)

sch.section("BUFFER BIAS", 500, -130)
sch.mos("M3", "pfet_01v8", 500, 0, "pbias_ota", "pbias_ota", "vdd", "vdd", 2, 4, note="bias unit")
sch.mos("M4", "nfet_01v8", 500, 200, "pbias_ota", "nbias", "vss", "vss", 2, 4)

sch.section("COMPARATOR BIAS", 1000, -130)
sch.mos("M5", "pfet_01v8", 1000, 0, "pbias_cmp", "pbias_cmp", "vdd", "vdd", 2, 4, note="bias unit")
sch.mos("M6", "pfet_01v8", 1300, 0, "pbias_cmp", "test_en", "vdd", "vdd", 1, 0.5, note="holds the tail off in normal mode")
sch.mos("M7", "nfet_01v8", 1000, 200, "pbias_cmp", "test_en", "comparator_leg", "vss", 1, 0.5)
sch.mos("M8", "nfet_01v8", 1000, 400, "comparator_leg", "nbias", "vss", "vss", 2, 4)

sch.section("START-UP KICK", 1700, -130)
sch.mim("C1", 1700, 0, "vdd", "kick", 22, 22)
sch.mos("M9", "nfet_01v8", 1700, 200, "kick", "kick", "vss", "vss", 1, 1)
sch.mos("M10", "nfet_01v8", 2000, 200, "pbias_ota", "kick", "vss", "vss", 1, 1)
sch.text("The supply ramp through C1 pulls pbias_ota down and speeds up the buffer at power-up.\n"
         "The native has no zero-current state, so the bias starts without it, only slower.", 1700, 350)

sch.write(Path(__file__).with_name("bias.sch"))
