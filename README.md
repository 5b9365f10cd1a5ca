# wander-volt

wander-volt is a trimmed nanowatt voltage reference for the always-on domain
of a SKY130 sensor-node chip. A native nfet_05v0_nvt with its gate tied to its
source drives a diode-connected pfet_01v8_hvt, and the pair sits at its own
zero-TC point, 0.700 V. A 6-bit binary-weighted trim of the native's width
sets the value. Two long, narrow pfet_01v8_hvt pseudo-resistors with 1 pF of
MIM at each node filter the core voltage, and a unity-gain two-stage Miller
buffer with a class-AB output drives 10 pF. In test mode the tester forces the
target on atest, and a successive-approximation search in SystemVerilog finds
the trim code with the buffer inside the loop. The tester reads the code out
on sdo and writes it to the trim pins.

```
                 code[5:0] (trim pins, or the search in test mode)
                    |
 vdd --[ native array 5+1+2+...+32 units, gate = source ]--+-- vcore --[ pseudo-R ]--+--[ pseudo-R ]--+-- vfilt --[ buffer, unity ]--+-- vref (10 pF)
                                                           |                         |  MIM           |  MIM      |                  |
                                            [ pfet_01v8_hvt diode ]          [ NMOS bypass across the ladder ]    |                  |
                                                          vss                   closed by the start-up timer      +---[ test_mux ]---+
                                                                                 or by test_en                          |        |
 vdd --[ bias: replica native ]--> buffer, comparator (test mode only)    atest (tester) -----------------------------+   [ comparator ]-- cmp --[ trim_sar, trim_shift ]-- sdo, done
```

## Filter bypass

The ladder is gigaohms, so an NMOS bypass ties each of its nodes to vcore
while the core settles. A timer in the core holds the bypass until it trips.
It charges 0.5 pF with a copy of the core's own current: a sixteenth of the
diode load, mirrored eight times, so its time follows the core's settling at
every code and corner. The bypass gate then falls through a current-limited
pull-down, its inverter ends the fall, and a small gate on vmid puts back the
charge that the switches take.

The timer counts only while the supply is good. A stack of 64 bypass
switches in series, gates on vdd and source on vcore, takes twice the load
copy's current; while it can pass that, each bypass switch passes some 16
times the timer's current and fills its ladder node faster than the timer
fills itself. Below that level the timer is held empty and the bypass gate
at vdd, so a supply that ramps slowly, stalls or dips restarts the count
from empty; a rising supply edge kicks the timer empty too, through a
16 x 16 um MIM, which also catches a fast dip that the detector has had no
time to see (a dip to 1.0 V held 200 us at slow). That kick holds the timer
for a few milliseconds after a fast power-up at slow, so the bypass opens
there about 5 ms after the supply, while vref has settled. The rising trip
has no hysteresis and lies near 1.4 V (see the datasheet). The bypass also
closes after any edge of a code bit and at the end of test mode (each of
these discharges the timer through a small MIM and an NMOS), and it stays
closed while test_en is high. Once open it draws no current. Every
normal-mode bench checks that the bypass is open.

## Supply events

A chip's supply does not always rise in 100 us. Benches ramp and dip start
the part, or re-arm it, under every event of the plan's supply-event budget
and judge vref against its DC value at the same code and corner over the
whole tail of the run, from 2 ms after vdd reaches its final value to the
end, which lies at least 5 ms past the bypass opening. They also take vfilt
less vcore where the bypass gate falls through the switches' threshold. The
events are supply ramps of 10 us, 100 us, 1 ms, 10 ms and 100 ms; a 100 us
ramp that stalls for 5 ms either 50 mV below the switches' threshold or
20 mV above the supply-good trip; dips to 0.4 V with 1 us edges held 2 us,
20 us, 200 us and 1 ms; a dip with 1 ms edges held 1 ms; and a dip to
1.0 V held 200 us. The datasheet lists every event with its figures.

## Buffer

The specification asks for a buffer of gain two with a feedback divider of
two diode-connected pfet_01v8_hvt. wander-volt runs its core at the
0.700 V target and closes the buffer at unity gain instead. A study bench
simulated the divider at 0.4 and 0.7 V targets (0.2 and 0.35 V a device):
at 0 C its tap takes 62 to 430 ms to settle to 1 % at 0.7 V and seconds at
0.4 V, against the 2 ms start-up budget, and at a 0.4 V target the lower
device's well leaks 308 fA at 70 C, which raises vref by 6 to 27 mV
(`make studies` at ba33ae3; doc/design_notes.rst, Divider of the specified
gain-of-two buffer).

## Results

The figures below come from `.ci/run` on a clean clone at commit 4b88905,
with an empty HOME, which ended SIGNOFF PASS on both configurations and
passed the tests, in 1210 s on 8 cores with nothing else running. The core
is simulated on its extracted layout (capacitance only); the bias, buffer, comparator and
test_mux are schematics with estimated wire loads. The corners are tt
(1.8 V, 27 C), slow (ss, 1.6 V, 0 C, passives high) and fast (ff, 2.0 V,
70 C, passives low). The model rows compare the real-number model with the
whole circuit, and the logic rows come from Icarus and the OpenROAD flow.
doc/datasheet.rst gives every corner and every supply event.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Supply current, test mode off, code 63 | at most 0.5 uA (stretch 0.25) | 0.218 uA | tt only | met, stretch met |
| Box TC, 0 to 70 C, after trim | at most 200 ppm/C (stretch 100) | 32.3 ppm/C | 57.9 ppm/C (slow) | met, stretch met |
| vref after the search, whole circuit, at tt | 0.6895 to 0.7105 V | 0.69901 V | tt only | met |
| vref after the search, at 27 C | 0.6895 to 0.7105 V | 0.69901 V | 0.69842 V (slow) | met |
| vref at the picked code, 30 mismatch samples | 0.6895 to 0.7105 V | 0.69674 to 0.70106 V | tt only | met |
| Line sensitivity, 1.6 to 2.0 V | at most 1 %/V | 0.448 %/V | 0.455 %/V (fast) | met |
| Supply rejection at 100 kHz at vfilt | at least 30 dB | 53.2 dB | 53.2 dB (tt) | met |
| Buffer phase margin into 10 pF, mux off and on, 0 and 200 nA load | at least 45 deg | 60.9 deg | 59.1 deg (slow) | met |
| Settling to 1% after a 100 us supply ramp, code 13, no DC load | at most 2 ms | 0.10 ms | 1.15 ms (slow) | met |
| Model's trimmed vref against the whole circuit | at most 0.5 % | 0.020 % | 0.027 % (fast) | met |
| Logic bench around the model, failures | 0 | 0 of 240 checks | tt only | met |
| Outputs unknown after reset in Icarus | 0 | 0 | tt only | met |
| Worst setup slack, slow and fast libraries, 5% derate | at least 0 ns | 124896 ns | | met |
| Worst hold slack, slow and fast libraries, 5% derate | at least 0 ns | 0.121 ns | | met |
| Violations after detailed routing | 0 | 0 | | met |
| Supply rejection at vfilt, core alone loaded by the buffer's input (wander_volt_core) | at least 30 dB | 53.2 dB | 53.2 dB (tt) | met; DRC clean, LVS match |
| Model against the whole circuit at every code, 0, 27 and 70 C (project row) | at most 0.5 % | 0.069 % | 0.130 % (fast) | met |
| Filter's own attenuation at 100 kHz (project row) | at least 20 dB | 35.8 dB | 35.5 dB (fast) | met |
| vfilt less vcore at DC, junction leakage alone, 0 and 70 C (project row) | at most 0.5 mV | 0.086 mV | 0.132 mV (slow) | met |
| Move of that offset between gmin 1e-15 and 1e-16 S (project row) | at most 50 uV | 20.4 uV | 36.1 uV (slow) | met |
| Settling after a dip to 0.4 V for 200 us, code 0, no DC load, 5 ms after power-up (project row) | at most 2 ms | 0.23 ms | 0.25 ms (slow) | met |
| Settling after a code step from 0 to 13 (project row) | at most 2 ms | 0.02 ms | 0.16 ms (slow) | met |
| Step in vref when test_en falls (project row) | at most 0.5 mV | 0.013 mV | 0.150 mV (slow) | met |
| DC load sourced with vref within 1%, whole circuit (project row) | at least 200 nA | 61.7 uA | 30.8 uA (slow) | met |
| Back within 1% after a 0 to 200 nA load step (project row) | at most 2 ms | 51 us | 435 us (slow) | met |
| Largest code step, 30 mismatch samples (project row) | at most 1.09 % | 0.74 to 0.84 % | tt only | met |
| Zero-TC point of the core at code 13 (project row) | 0.690 to 0.710 V | 0.7042 V | tt only | met |
| Buffer settling after the ramp (project row) | at most 500 us | 92 us | 127 us (slow) | met |
| Comparator output, test mode off (project row) | at most 0.18 V | 0.06 uV | 0.22 uV (fast) | met |
| Rising trip of the supply-good condition (project row) | at most 1.50 V | 1.358 V | 1.399 V (fast) | met |
| Rising trip, 3 sigma of 30 mismatch samples at slow (project row) | at most 1.50 V | | 1.455 V (slow) | met |
| Falling trip less vcore (project row) | at least 0.25 V | 0.644 V | 0.556 V (slow) | met |
| Supply events: vref within 1% of its DC value over the tail, 13 events (project rows) | at most 1 % | 0.20 % | 0.42 % (slow, 10 ms ramp) | met |
| Supply events: vfilt less vcore as the bypass opens, 13 events (project rows) | at most 1.4 mV | 0.11 mV | 0.11 mV (tt, 100 ms ramp) | met |
| vref's least supply rejection, 10 Hz to 1 MHz, 10 pF, no DC load (aim) | at least 40 dB | 44.2 dB | 43.0 dB (fast) | met (aim) at 10 pF with no DC load; missed with the allowed 200 nA DC load or with no load capacitor |
| Supply current at every corner (stretch aim) | at most 1 uA | 0.218 uA | 2.62 uA (fast) | missed (stretch) |
| vref noise 0.1 to 10 Hz, estimate from .noise (stretch) | at most 20 uV rms | 25.9 uV rms | 25.9 uV rms (tt) | missed (stretch) |
| vref noise 10 Hz to 100 kHz, estimate from .noise, no DC load (stretch) | at most 150 uV rms | 97.7 uV rms | 99.0 uV rms (fast) | met (stretch) with no DC load; missed at slow with the allowed 200 nA DC load |

The same run caught every planted fault: the filter's MIM returned to vdd
(by the supply rejection), the trim switches of bits 3 and 4 crossed (by the
model's match at every code), the search's decision inverted on bit 3 (by
the logic bench), the supply-good condition taken out of the timer (by the
1 ms ramp, 13.32 % at tt), and a native unit on the wrong trim bus (by LVS of
the core).

signoff/pending lists every row, cell and fault that is not met or not built
yet, with its reason, and CI prints it. The crossings of process, supply and
temperature outside the three corners, with every supply event, and the
kit's process statistics and 300 mismatch samples are in doc/crossings.rst
(make crossings at 54469a0, make mismatch at 8734e70, same circuit, core
extracted); some
events fail there, at sf and fs, 0 C, and at ss with passives low, and each
is listed in signoff/pending.

## Tools

The project needs these tools on the machine: ngspice (with d_cosim and its
Icarus library), xschem, Magic, Netgen, KLayout, Icarus Verilog 13, Python 3
with pytest and matplotlib (which make installs into .venv), GNU make, OpenROAD and Yosys with the OpenROAD flow scripts
under `FLOW_HOME`, the sky130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command that
judges the benches against the specification's limits. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in signoff/pending.

## Use

The search at typical, from the supply ramp to normal mode, printing the code
that the tester read back on sdo and the trimmed vref:

    make search

The project's own tests (the measurement code of the benches, the plot
scripts and the trim logic in Icarus):

    make test

The core drawn by Magic, written to build/layout/core.gds:

    make layout

The trim logic through the stock OpenROAD flow (ORFS, platform sky130hd) to
a routed GDS in build/flow, then timed on its extracted layout at the slow
and fast corners, each in a session of its own, with a 5% derate:

    make flow

It prints the worst setup and hold slack of the two corners in ns
(`setup_slack_ns`, `hold_slack_ns`) and the violations that the detailed
router left (`route_violations`), and stops with an error when a step, a
report or a number is missing. The slow corner is ss at 1.60 V and -40 C
and the fast one ff at 1.95 V and 100 C, the kit's libraries nearest the
specification's corners. signoff runs the same script as bench flow, which
took 1 minute 18 seconds in `signoff sim signoff/wander_volt.toml flow
--corner tt` at commit f974308.

The real-number model (model/wander_volt.sv) holds the trim logic itself and
models the core as vcore = a(T) + b(T) ln(5 + code), the filter by its time
constant, the buffer as a follower with its offset and sourcing limit, the
test mux and the comparator with its offset. Bench model fits it at a corner
from runs of the core, the buffer and the comparator, runs the search on it
in Icarus and compares it with the whole circuit on transistors:

    signoff sim signoff/wander_volt.toml model --corner tt

The self-checking bench of the trim logic around the model, and the reset
test, both in Icarus (bench logic):

    make logic

`make model-sweep` fits the model at tt, slow and fast, trims it at each
corner and on 1,000 samples drawn with the spreads of the process and
mismatch runs (bench/model_spreads.csv, written by `make model-spreads` from the
sample folders of `make crossings` and `make mismatch`), and writes
doc/model_sweep.rst. It takes JOBS=N like the crossings below.

`make signoff` runs every configuration in signoff/ whole, as CI does.

The datasheet plots (vref against temperature and against code, supply
rejection, start-up) are drawn into doc/ from the files that the benches
write in a sign-off run folder. matplotlib is installed into .venv first:

    make plots RUN=build/signoff/wander_volt

The PNGs are committed beside their scripts. Those in doc/ were drawn from
the CI run on the clean clone at 8446f92; the benches they draw (tc, psr and
startup) gave the same figures in the run of the table above.

`make studies` runs, outside CI, the divider of the specified gain-of-two
buffer at tt, slow and fast and the candidates for a second trim at tt,
ss, ff, sf and fs (bench/study/), and prints their tables; the design notes
record them.

Two longer runs stay outside CI and write doc/crossings.rst, which is
generated from them:

    make crossings    # every bench at sf, fs, and the crossings of process, supply,
                      # temperature and passives, then 100 samples of process and mismatch
    make mismatch     # 300 mismatch samples of trim_dc at typical (after make crossings)

Both take JOBS=N, the number of simulator runs at once (two unless given).
They use bench/crossings.toml, a configuration with its own corners and no
limits, which CI does not run. With eight runs at a time and nothing else
on the machine, the last crossings took 28.7 minutes of wall time, the
process statistics 2.8 minutes and the 300 mismatch samples 29.2 minutes.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (core, bias, buffer, comparator, test_mux), and gen_core.py, which types out the core and the start values of its replica stack (core_nodeset.spice) |
| layout/ | Magic script that draws the core, and the script of its picture |
| spice/ | hand-written top level with wire loads |
| rtl/ | trim_sar.sv, trim_shift.sv, trim_logic.sv |
| model/ | the real-number model |
| flow/ | ORFS design configuration, SDC and the script that runs the flow and times the result |
| bench/ | ngspice benches, their fixtures, the tester program for the search, the measurement code, the model's fit and its testbenches, the logic bench, the crossing and mismatch runs, and the spreads that the model sweep draws with (model_spreads.csv, from model_spreads.py) |
| signoff/ | the signoff configurations (the whole circuit, and the drawn core alone), the locked limits and the pending list |
| tests/ | pytest and Icarus tests, cases/ for their input files, faults/ for planted bugs |
| doc/ | design review, design notes, layout notes, the picture of the core, the datasheet plots and their scripts (plots/) |

bias, buffer, comparator and test_mux are xschem schematics, drawn with
wires and edited in place. The core's regular native array and re-arm cells
are typed out by xschem/gen_core.py (`make schematics`), which is committed
beside its output. bench/core.sp and the rest are written by hand.
