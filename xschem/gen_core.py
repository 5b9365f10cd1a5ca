#!/usr/bin/env python3
"""Write xschem/core.sch: the native array is regular, so it is typed out here."""

from pathlib import Path

from schematic import Schematic

# SIZES
NATIVE_W, NATIVE_L = 30, 1.8        # 1 nA at ss, 0 C for start-up; W clear of the 10 um bin edge
LOAD_W, LOAD_L = 65.5, 0.4          # zero-TC point at 0.700 V for code 13 (bench/core.sp)
FILTER_W, FILTER_L = 32.75, 0.4     # half the load: saturated charge of the filter at the slow corner
BASE_UNITS = 5
TRIM_BITS = 6
SWITCH_W, SWITCH_L = 1.5, 0.6
LOGIC_W, LOGIC_L = 0.42, 0.5
CORE_CAP = (40, 40)                 # MIM on vcore against the natives' drain overlap
FILTER_CAP = (10, 10)

sch = Schematic(__file__)

# PORTS
sch.port("iopin", "vdd")
sch.port("iopin", "vss")
for bit in range(TRIM_BITS):
    sch.port("ipin", f"code{bit}")
sch.port("ipin", "test_en")
sch.port("opin", "vcore")
sch.port("opin", "vfilt")

# NATIVE ARRAY
sch.section("NATIVE ARRAY", 0, -150)
unit = 0
groups = [("vdd", BASE_UNITS)] + [(f"dtrim{bit}", 1 << bit) for bit in range(TRIM_BITS)]
for drain, count in groups:
    for _ in range(count):
        x, y = 200 * (unit % 17), 200 * (unit // 17)
        note = "one instance a unit: own mismatch draw" if unit == 0 else None
        sch.mos(f"MN{unit}", "nfet_05v0_nvt", x, y, drain, "vcore", "vcore", "vss", NATIVE_W, NATIVE_L, note=note)
        unit += 1

# TRIM SWITCHES
sch.section("TRIM SWITCHES", 0, 850)
for bit in range(TRIM_BITS):
    x, y = 200 * bit, 1000
    sch.mos(f"MI{bit}P", "pfet_01v8", x, y - 100, f"code{bit}_n", f"code{bit}", "vdd", "vdd", LOGIC_W, LOGIC_L,
            note="long L: leakage" if bit == 0 else None)
    sch.mos(f"MI{bit}N", "nfet_01v8", x, y, f"code{bit}_n", f"code{bit}", "vss", "vss", LOGIC_W, LOGIC_L)
    sch.mos(f"MS{bit}", "pfet_01v8_hvt", x, y + 150, f"dtrim{bit}", f"code{bit}_n", "vdd", "vdd", SWITCH_W, SWITCH_L,
            note="drain side: nothing but natives on vcore" if bit == 0 else None)

# LOAD
sch.section("LOAD", 1400, 850)
sch.mos("MP0", "pfet_01v8_hvt", 1400, 1000, "vss", "vss", "vcore", "vcore", LOAD_W, LOAD_L, note="own well, body at vcore")
sch.mim("C0", 1600, 1000, "vcore", "vss", *CORE_CAP, note="PSR at 100 kHz")

# FILTER
sch.section("FILTER", 1800, 850)
sch.mos("MR1", "pfet_01v8_hvt", 1800, 1000, "vfilt", "vss", "vcore", "vcore", FILTER_W, FILTER_L,
        note="scaled copy of the load: R tracks the core")
sch.mim("C1", 2000, 1000, "vfilt", "vss", *FILTER_CAP)

# BYPASS
sch.section("BYPASS", 1400, 1250)
sch.mos("MT0P", "pfet_01v8", 1400, 1300, "test_en_n", "test_en", "vdd", "vdd", LOGIC_W, LOGIC_L)
sch.mos("MT0N", "nfet_01v8", 1400, 1400, "test_en_n", "test_en", "vss", "vss", LOGIC_W, LOGIC_L)
sch.mos("MB0N", "nfet_01v8", 1800, 1300, "vfilt", "test_en", "vcore", "vss", LOGIC_W, LOGIC_L,
        note="closed in test mode: vref tracks vcore")
sch.mos("MB0P", "pfet_01v8", 1800, 1450, "vfilt", "test_en_n", "vcore", "vdd", LOGIC_W, LOGIC_L)

sch.write(Path(__file__).with_name("core.sch"))
