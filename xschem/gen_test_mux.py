#!/usr/bin/env python3
"""Write xschem/test_mux.sch."""

from pathlib import Path

from schematic import Schematic

P, N = "pfet_01v8", "nfet_01v8"

sch = Schematic(__file__)
for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "test_en"), ("ipin", "test_sel"), ("iopin", "vref"),
                  ("iopin", "vfilt"), ("iopin", "atest"), ("iopin", "sig"), ("iopin", "ref")]:
    sch.port(kind, net)

sch.section("INVERTERS", 0, -500)
sch.mos("M1", P, 100, -200, "test_en_b", "test_en", "vdd", "vdd", 0.84, 0.5)
sch.mos("M2", N, 100, 0, "test_en_b", "test_en", "vss", "vss", 0.42, 0.5)
sch.mos("M3", P, 300, -200, "test_sel_b", "test_sel", "vdd", "vdd", 0.84, 0.5)
sch.mos("M4", N, 300, 0, "test_sel_b", "test_sel", "vss", "vss", 0.42, 0.5)

for title, x, select, name, first in [("VREF SELECT", 500, "test_sel_b", "vref", 5),
                                      ("VFILT SELECT", 1200, "test_sel", "vfilt", 11)]:
    sch.section(title, x, -500)
    sch.mos(f"M{first}", P, x + 100, -200, f"{name}_off", "test_en", "vdd", "vdd", 0.84, 0.5)
    sch.mos(f"M{first + 1}", P, x + 300, -200, f"{name}_off", select, "vdd", "vdd", 0.84, 0.5)
    sch.mos(f"M{first + 2}", N, x + 100, 0, f"{name}_off", "test_en", f"{name}_stack", "vss", 0.84, 0.5)
    sch.mos(f"M{first + 3}", N, x + 100, 200, f"{name}_stack", select, "vss", "vss", 0.84, 0.5)
    sch.mos(f"M{first + 4}", P, x + 500, -200, f"{name}_on", f"{name}_off", "vdd", "vdd", 0.84, 0.5)
    sch.mos(f"M{first + 5}", N, x + 500, 0, f"{name}_on", f"{name}_off", "vss", "vss", 0.42, 0.5)

sch.section("SWITCHES", 1900, -500)
sch.mos("M17", N, 2000, 0, "atest", "test_en", "ref", "vss", 1, 0.15)
sch.mos("M18", P, 2000, -200, "atest", "test_en_b", "ref", "vdd", 1, 0.15)
sch.mos("M19", N, 2200, 0, "vref", "vref_on", "sig", "vss", 1, 0.15)
sch.mos("M20", P, 2200, -200, "vref", "vref_off", "sig", "vdd", 1, 0.15)
sch.mos("M21", N, 2400, 0, "guard", "vfilt_on", "sig", "vss", 0.42, 0.15)
sch.mos("M22", P, 2400, -200, "guard", "vfilt_off", "sig", "vdd", 0.42, 0.15)
sch.mos("M23", N, 2600, 0, "vfilt", "vfilt_on", "guard", "vss", 0.42, 0.15, note="NMOS only on the GOhm node")
sch.mos("M24", N, 2600, 200, "vref", "vfilt_off", "guard", "vss", 0.42, 0.15, note="holds guard at vref when off")

sch.write(Path(__file__).with_name("test_mux.sch"))
