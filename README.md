# wander-volt

wander-volt is a trimmed nanowatt voltage reference for the always-on domain
of a SKY130 sensor-node chip. A native nfet_05v0_nvt with its gate tied to its
source drives a diode-connected pfet_01v8_hvt, and the pair sits at its own
zero-TC point, 0.700 V. A 6-bit binary-weighted trim of the native's width
sets the value, a pseudo-resistor RC filter cleans it, and a unity-gain
two-stage Miller buffer drives 10 pF. In test mode the tester forces the
target on atest, and a successive-approximation search in SystemVerilog finds
the trim code with the buffer inside the loop. The tester reads the code out
on sdo and writes it to the trim pins.

```
                 code[5:0] (trim pins, or the search in test mode)
                    |
 vdd --[ native array 5+1+2+...+32 units, gate = source ]--+-- vcore --[ pseudo-R ]--+-- vfilt --[ buffer, unity ]--+-- vref (10 pF)
                                                           |    |   [ bypass TG, test_en ]  |  |                      |
                                            [ pfet_01v8_hvt diode ]  MIM                 MIM  |                      |
                                                          vss                                 +------[ test_mux ]-----+
 vdd --[ bias: replica native ]--> buffer, comparator (test mode only)                               |        |
                                                                        atest (tester) --------------+   [ comparator ]-- cmp --[ trim_sar, trim_shift ]-- sdo, done
```

## Results

All figures below are on the schematic (no block is drawn yet) and come from
`signoff run signoff/wander_volt.toml` on 2026-12-25. The corners are tt
(1.8 V, 27 C), slow (ss, 1.6 V, 0 C) and fast (ff, 2.0 V, 70 C). No figure
comes from an extracted layout or from a model yet.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Supply current, test mode off, code 63 | at most 0.5 uA | 0.257 uA | tt only | met |
| Supply current, stretch | at most 0.25 uA | 0.257 uA | tt only | missed (stretch) |
| Box TC, 0 to 70 C, after trim | at most 200 ppm/C | 6.9 ppm/C | 21.8 ppm/C (slow) | met on the schematic, extracted core not drawn |
| vref after the search, whole circuit, at tt | 0.6895 to 0.7105 V | 0.69942 V | tt only | met |
| vref after the search, at 27 C | 0.6895 to 0.7105 V | 0.69942 V | 0.69874 V (fast) | met |
| vref at the picked code, 30 mismatch samples | 0.6895 to 0.7105 V | 0.69723 to 0.70144 V | tt only | met |
| Line sensitivity, 1.6 to 2.0 V | at most 1 %/V | 0.100 %/V | 0.137 %/V (slow) | met |
| Supply rejection at 100 kHz at vfilt | at least 30 dB | 33.3 dB | 33.3 dB (tt) | met on the schematic, extracted core not drawn |
| Buffer phase margin into 10 pF, mux off and on | at least 45 deg | 65.6 deg | 63.3 deg (fast) | met |
| Settling to 1% after a 100 us supply ramp | at most 2 ms | 0.14 ms | 1.32 ms (slow) | met |
| Largest code step, 30 mismatch samples (project row) | at most 1.09 % | 0.76 to 0.85 % | tt only | met |
| Zero-TC point of the core at code 13 (project row) | 0.690 to 0.710 V | 0.6997 V | tt only | met |
| Buffer settling after the ramp (project row) | at most 500 us | 114 us | 211 us (slow) | met |
| Comparator output, test mode off (project row) | at most 0.18 V | 0.07 uV | 0.23 uV (fast) | met |
| Model against transistors | at most 0.5 % | | | not built |
| Logic bench, reset test, flow slack and routing | | | | not built |

signoff/pending lists every row, cell and fault that is not met or not built
yet, with its reason, and CI prints it.

## Tools

The project needs these tools on the machine: ngspice (with d_cosim and its
Icarus library), xschem, Icarus Verilog 13, Python 3 with pytest, GNU make,
the sky130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command that
judges the benches against the specification's limits. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in signoff/pending.

## Use

The search at typical, from the supply ramp to normal mode, printing the code
that the tester read back on sdo and the trimmed vref:

    make search

The project's own tests (the measurement code of the benches and the trim
logic in Icarus):

    make test

The core drawn by Magic, written to build/layout/core.gds:

    make layout

`make signoff` runs every configuration in signoff/ whole, as CI does.

Two longer runs stay outside CI and write doc/crossings.rst, which is
generated from them:

    make crossings    # every bench at sf, fs, and the crossings of process, supply,
                      # temperature and passives, then 100 samples of process and mismatch
    make mismatch     # 300 mismatch samples of trim_dc at typical (after make crossings)

They use bench/crossings.toml, a configuration with its own corners and no
limits, which CI does not run.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (core, bias, buffer, comparator, test_mux), and gen_core.py, which types out the core |
| layout/ | Magic script that draws the core, and the script of its picture |
| spice/ | hand-written top level with wire loads |
| rtl/ | trim_sar.sv, trim_shift.sv, trim_logic.sv |
| bench/ | ngspice benches, their fixtures, the tester program for the search, the measurement code, and the crossing and mismatch runs |
| signoff/ | the signoff configurations (the whole circuit, and the drawn core alone), the locked limits and the pending list |
| tests/ | pytest and Icarus tests, cases/ for their input files, faults/ for planted bugs |
| doc/ | design review, design notes, layout notes and the picture of the core |

bias, buffer, comparator and test_mux are xschem schematics, drawn with
wires and edited in place. The core's regular native array and re-arm cells
are typed out by xschem/gen_core.py (`make schematics`), which is committed
beside its output. bench/core.sp and the rest are written by hand.
