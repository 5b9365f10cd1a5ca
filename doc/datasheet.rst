wander-volt datasheet
=====================

wander-volt is a trimmed 0.700 V voltage reference for the always-on domain
of a SKY130 chip. It draws 0.17 uA at typical (see Electrical
characteristics) and needs no bandgap. A native
nfet_05v0_nvt with its gate tied to its source feeds a diode-connected
pfet_01v8_hvt, and the pair sits at its zero-TC point. A 6-bit binary
trim of the native's width sets the value, a gigaohm pseudo-resistor filter
with MIM capacitors cleans it, and a unity-gain Miller buffer drives up to
10 pF. The production tester forces 0.700 V on atest, the on-chip search
finds the trim code with the buffer inside the loop, and the tester reads the
code out and writes it to the trim pins.

The IP contains the analog blocks (core with filter and bypass timer, bias,
buffer, comparator, test mux) and the trim logic (trim_sar, trim_shift,
trim_logic), with one supply for both.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.6 to 2.0 V
     - supply of the analog blocks and the trim logic
   * - vref
     - output
     - 0.700 V
     - buffered reference, 10 pF at most, DC load 200 nA at most
   * - atest
     - analog
     - 0 to vdd
     - forced voltage from the tester in test mode, isolated otherwise
   * - test_en
     - input
     - digital
     - test mode: powers the comparator and the mux, closes the filter bypass, selects the search's code
   * - test_sel
     - input
     - digital
     - the comparator compares vref (0) or vfilt (1) with atest
   * - tclk
     - input
     - 2 kHz
     - search and readout clock from the tester
   * - rst_n
     - input
     - digital
     - asynchronous reset of the search and the readout, active low
   * - shift_en
     - input
     - digital
     - shifts the found code out on sdo
   * - trim[5:0]
     - input
     - digital
     - trim code in normal mode
   * - sdo
     - output
     - digital
     - found code, MSB first
   * - done
     - output
     - digital
     - the search has finished

Every digital pin swings between vss and vdd.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply vdd
     - 1.6 to 2.0 V
   * - Junction temperature
     - 0 to 70 C
   * - Load on vref
     - up to 10 pF, and up to 200 nA of DC load to vss
   * - tclk in test mode
     - 2 kHz (at 20 kHz the logic bench checks only that the code it leaves is defined)
   * - Process
     - tt, ss and ff, with the kit's resistor and capacitor corners (sf and fs saturate the trim, see Process, mismatch and yield)

Trim procedure
--------------

The tester trims each die once, at 27 C:

1. Power the chip with test_en high and test_sel low, and force 0.700 V on
   atest. The filter bypass is closed, so vref follows the core within
   microseconds.
2. Pulse rst_n low and release it. The search waits 4 tclk cycles (2 ms at
   2 kHz, longer than the slowest start-up), then decides one bit on each
   rising tclk edge, MSB first. A bit is cleared when the comparator sees
   vref above atest. done rises on the 10th rising edge after the release.
3. Raise shift_en after a falling tclk edge. sdo already shows the MSB.
   Sample sdo just before each of the next 6 rising edges (MSB first), then
   lower shift_en.
4. Write the code to trim[5:0] and lower test_en. The bypass closes for a
   short time and opens again, and vref steps by at most 0.35 mV (test_en_step
   below).

Each decision gives vref one whole tclk period to settle. The trimmed vref
lies at most one code step below the forced voltage, plus the comparator
offset. A code written to the trim pins in normal mode at any later time
closes the bypass for a short time too, so vref settles within 0.07 ms
(code_step_settle below) and not through the gigaohm filter.

Electrical characteristics
--------------------------

The figures come from ``make signoff`` (``signoff run`` on both
configurations) at commit a8e3679, whose verdicts were SIGNOFF PASS for
wander_volt and for wander_volt_core. The core is simulated on its extracted
layout (capacitance only), and the bias, buffer, comparator and test mux on
their schematics with estimated wire loads. The corners are tt (1.8 V,
27 C), slow (ss, 1.6 V, 0 C, resistors and capacitors high) and fast (ff,
2.0 V, 70 C, low). The source column says extracted where the core is
extracted and the rest are schematics, core alone where the extracted core
is simulated by itself, and model where the real-number model gives it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - slow
     - fast
     - Limit
     - Source
   * - vref after the search
     - whole circuit, search in d_cosim, 27 C
     - 0.69944 V
     - 0.69841 V
     - 0.69844 V
     - 0.6895 to 0.7105 V
     - extracted
   * - vref at the picked code, 30 mismatch samples
     - 27 C, from DC sweeps of vref and of the comparator offset
     - 0.69741 to 0.70126 V
     -
     -
     - 0.6895 to 0.7105 V
     - extracted
   * - Box TC after trim
     - 0 to 70 C
     - 13.0 ppm/C
     - 53.4 ppm/C
     - 30.7 ppm/C
     - 200 ppm/C
     - extracted
   * - Line sensitivity
     - 1.6 to 2.0 V
     - 0.193 %/V
     - 0.173 %/V
     - 0.228 %/V
     - 1 %/V
     - extracted
   * - Supply rejection at vfilt
     - 100 kHz
     - 53.0 dB
     - 54.9 dB
     - 58.6 dB
     - 30 dB
     - extracted
   * - Supply rejection at vfilt
     - 100 kHz, core alone
     - 66.9 dB
     - 68.2 dB
     - 72.1 dB
     - 30 dB
     - core alone
   * - Buffer phase margin
     - 10 pF, mux off and on, 0 and 200 nA load (least of four)
     - 57.1 deg
     - 58.0 deg
     - 56.2 deg
     - 45 deg
     - extracted
   * - Start-up to 1 %
     - 100 us supply ramp, code 13
     - 0.099 ms
     - 0.99 ms
     - 0.077 ms
     - 2 ms
     - extracted
   * - Supply current, test mode off
     - code 63
     - 0.166 uA
     - 0.0175 uA
     - 1.995 uA
     - 0.5 uA at tt
     - extracted
   * - Largest code step, 30 mismatch samples
     - 27 C
     - 0.75 to 0.83 %
     -
     -
     - 1.09 %
     - extracted
   * - Settling after a dip to 0.4 V
     - 200 us dip, to 1 %
     - 0.34 ms
     - 1.87 ms
     - 0.22 ms
     - 2 ms
     - extracted
   * - Settling after a code step
     - code 0 to 13 in normal mode, to 1 %
     - 0.029 ms
     - 0.070 ms
     - 0.004 ms
     - 2 ms
     - extracted
   * - Step in vref when test_en falls
     -
     - 0.002 mV
     - 0.35 mV
     - 0.062 mV
     - 0.5 mV
     - extracted
   * - DC load sourced, vref within 1 %
     -
     - 41.3 uA
     - 20.5 uA
     - 66.1 uA
     - 200 nA
     - extracted
   * - vfilt less vcore at DC
     - junction leakage at 70 C
     - 0.094 mV
     - 0.173 mV
     - 0.062 mV
     - 0.5 mV
     - extracted
   * - Filter attenuation, vcore to vfilt
     - 100 kHz
     - 34.4 dB
     - 35.6 dB
     - 30.9 dB
     - 20 dB
     - extracted
   * - vref noise, estimate from .noise
     - 0.1 to 10 Hz
     - 19.3 uV rms
     - 15.0 uV rms
     - 12.0 uV rms
     - 20 uV rms (aim)
     - extracted
   * - vref noise, estimate from .noise
     - 10 Hz to 100 kHz
     - 195 uV rms
     - 186 uV rms
     - 99 uV rms
     - 150 uV rms (aim, missed)
     - extracted
   * - Comparator output, test mode off
     -
     - 0.06 uV
     - 0.16 uV
     - 0.22 uV
     - 0.18 V
     - extracted
   * - Model against the whole circuit, trimmed vref
     - 27 C
     - 0.023 %
     - 0.018 %
     - 0.177 %
     - 0.5 %
     - model and extracted
   * - Model against the whole circuit, every code
     - 0, 27 and 70 C
     - 0.094 %
     - 0.052 %
     - 0.151 %
     - 0.5 %
     - model and extracted

The supply current is taken at code 63, where the core conducts most. It
follows the native's zero-VGS current, so it falls to 17 nA at slow and rises
to 2.0 uA at fast. The specification holds it at tt only. The noise figures
are estimates from ``.noise`` at the operating point, since ngspice's devices
are silent in transient. The 10 Hz to 100 kHz band misses its aim of
150 uV rms at tt and slow. The class-AB control of the buffer adds noise near
its crossover. The DC load is specified at 200 nA, and the buffer sources at least 20.5 uA
at every corner before vref has fallen 1 %.

Figures of the supply-good core
-------------------------------

The table above was taken before the start-up timer gained its
supply-good condition and the buffer its 3.5 pF on gp. The figures below
come from ``signoff run`` on a clean clone at 9d3ce7d (core extracted, the
other blocks on their schematics), whose solver settings (itl2 of 10, KLU)
have since been reverted, where that run measured them; that run did not
end SIGNOFF PASS (signoff/pending, ci_time). The load figures come from the
second sign-off run of the design notes (Sign-off runs slowed by the
detector), with itl2 of 200.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Limit
   * - Supply current, test mode off, code 63
     - 0.218 uA
     - 0.0225 uA
     - 2.62 uA
     - 0.5 uA at tt (aim 0.25)
   * - Box TC after trim, 0 to 70 C
     - 32.4 ppm/C
     - 57.9 ppm/C
     - 5.4 ppm/C
     - 200 ppm/C (aim 100)
   * - vref after the search, 27 C
     - 0.69901 V
     - 0.69843 V
     - 0.69887 V
     - 0.6895 to 0.7105 V
   * - Line sensitivity, 1.6 to 2.0 V, at the picked code
     - 0.447 %/V
     - 0.425 %/V
     - 0.455 %/V
     - 1 %/V
   * - Supply rejection at vfilt, 100 kHz
     - 53.2 dB
     - 54.7 dB
     - 59.8 dB
     - 30 dB
   * - vref's least supply rejection, 10 Hz to 1 MHz
     - 44.2 dB
     - 44.1 dB
     - 43.0 dB
     - 40 dB (aim)
   * - Start-up to 1 %, 100 us ramp, code 13
     - 0.10 ms
     - 1.15 ms
     - 0.08 ms
     - 2 ms
   * - Rising trip of the supply-good condition, at the picked code (10 to 14)
     - 1.358 V
     - 1.385 V
     - 1.399 V
     - 1.50 V
   * - Rising trip, mean less and plus 3 sigma of 30 mismatch samples, code 13
     -
     - 1.345 V, 1.453 V
     -
     - 1.50 V
   * - Falling trip less vcore
     - 0.644 V
     - 0.556 V
     - 0.700 V
     - at least 0.25 V
   * - DC load sourced with vref within 1 %, whole circuit
     - 61.7 uA
     - 30.9 uA
     - 98.0 uA
     - 200 nA
   * - Back within 1 % after a 0 to 200 nA load step
     - 51 us
     - 435 us
     - 3.5 us
     - 2 ms
   * - vref noise, 0.1 to 10 Hz, estimate from .noise
     - 25.9 uV rms
     - 20.5 uV rms
     - 20.2 uV rms
     - 20 uV rms (aim, missed)
   * - vref noise, 10 Hz to 100 kHz, estimate from .noise
     - 97.7 uV rms
     - 77.2 uV rms
     - 99.0 uV rms
     - 150 uV rms (aim)
   * - Settling after a dip to 0.4 V for 200 us
     - 0.23 ms
     - 0.25 ms
     - 0.23 ms
     - 2 ms
   * - vfilt less vcore at DC, junction leakage alone, worse of 0 and 70 C
     - 0.086 mV
     - 0.132 mV
     - 0.056 mV
     - 0.5 mV

The trips come from vdd ramped from 2.0 V to 1.0 V over 20 ms and back
(bench ``line``), so a lag of the detector can only lower the falling trip
and raise the rising one. The supply-good condition adds about 18 nA at tt:
the same bench gave 0.200 uA with the earlier core and this buffer
(design notes of the buffer).

Supply events
-------------

Each event below starts the part, or re-arms it, at code 13. The first
figure is the largest error of vref against its DC value at the same code
and corner from 2 ms after vdd reaches its final value to the end of the
run, at least 5 ms after the bypass opens (limit 1 %); the second is vfilt
less vcore where the bypass gate falls through the switches' threshold, or
at the gate's highest point if it never reaches it (limit 1.4 mV). Benches
``ramp`` and ``dip`` in the same run on the clean clone at 9d3ce7d.

.. list-table::
   :header-rows: 1

   * - Event
     - tt: tail (%), opening (mV)
     - slow
     - fast
   * - Ramp 0 to vdd in 10 us
     - 0.0098 %, 0.0044 mV
     - 0.0751 %, 0.0125 mV
     - 0.0004 %, 0.0044 mV
   * - Ramp in 100 us
     - 0.0091 %, 0.0045 mV
     - 0.0433 %, 0.0123 mV
     - 0.0003 %, 0.0046 mV
   * - Ramp in 1 ms
     - 0.2003 %, 0.0309 mV
     - 0.0338 %, 0.012 mV
     - 0.0003 %, 0.0096 mV
   * - Ramp in 10 ms
     - 0.0532 %, 0.0804 mV
     - 0.4233 %, 0.0016 mV
     - 0.0002 %, 0.2021 mV
   * - Ramp in 100 ms
     - 0.0119 %, 0.214 mV
     - 0.0842 %, 0.0149 mV
     - 0.0001 %, 0.2254 mV
   * - 100 us ramp, 5 ms stall 50 mV below the switches' threshold
     - 0.0043 %, 0.0062 mV
     - 0.1919 %, 0.0427 mV
     - 0.0003 %, 0.0051 mV
   * - 100 us ramp, 5 ms stall 20 mV above the rising trip
     - 0.0795 %, 0.052 mV
     - 0.0284 %, 0.021 mV
     - 0.0008 %, 0.0049 mV
   * - Dip to 0.4 V, 1 us edges, held 2 us
     - 0.0092 %, 0.0048 mV
     - 0.0422 %, 0.0136 mV
     - 0.0004 %, 0.006 mV
   * - Dip to 0.4 V, 1 us edges, held 20 us
     - 0.0093 %, 0.0043 mV
     - 0.0432 %, 0.0137 mV
     - 0.0004 %, 0.0034 mV
   * - Dip to 0.4 V, 1 us edges, held 200 us
     - 0.0093 %, 0.0056 mV
     - 0.0434 %, 0.0138 mV
     - 0.0004 %, 0.0034 mV
   * - Dip to 0.4 V, 1 us edges, held 1 ms
     - 0.0094 %, 0.0043 mV
     - 0.0431 %, 0.0137 mV
     - 0.0004 %, 0.0037 mV
   * - Dip to 0.4 V, 1 ms edges, held 1 ms
     - 0.1277 %, 0.0451 mV
     - 0.6495 %, 0.1314 mV
     - 0.0004 %, 0.0082 mV
   * - Dip to 1.0 V, 1 us edges, held 200 us
     - 0.0087 %, 0.0085 mV
     - 0.0382 %, 7.5175 mV
     - 0.0004 %, 0.0061 mV

At slow the shallow dip left the bypass open in this run and the second
figure was taken in the dip; with itl2 of 200 (clean clone at 1e52faa) it
read 0.282 mV. The design notes (A shallow dip at slow read by two solvers)
give what is open.

Buffer
------

The buffer departs from the specified one: the specification asks for a
gain of two with a feedback divider of two diode-connected
pfet_01v8_hvt, and wander-volt runs its core at the 0.700 V target and
closes the buffer at unity gain. Simulated on its own, that divider takes
62 to 430 ms at 0 C to settle to 1 % at a 0.7 V target and seconds at
0.4 V, against 2 ms, and at a 0.4 V target the lower device's well leaks
308 fA at 70 C, which raises vref by 6 to 27 mV (``make studies`` at
ba33ae3; design notes, Divider of the specified gain-of-two buffer).

Curves
------

The curves are drawn by the scripts in doc/plots/ (``make plots``) from the
files that the benches wrote in the sign-off run on the clean clone at
9d3ce7d (supply-good core extracted, solver settings itl2 of 10 and KLU,
since reverted; the run did not end SIGNOFF PASS).

.. figure:: vref_temperature.png

   vref against temperature at the code that the search picks at 27 C (bench tc).

.. figure:: vref_code.png

   vref against trim code at 27 C in normal mode (bench tc).

.. figure:: rejection.png

   Supply rejection at vref, vfilt and vcore against frequency at tt, slow and fast, normal mode, code 13 (bench psr).

.. figure:: startup.png

   vref after a 100 us supply ramp, code 13 (bench startup).

Process, mismatch and yield
---------------------------

The kit's process statistics with mismatch (100 samples, 27 C, ``make
crossings`` at c9ca83e, core extracted) give a trim yield of 100 of 100, with vref after the
search at 0.69932 V and a sigma of 0.79 mV. 300 mismatch samples at tt
(``make mismatch`` at c9ca83e, core extracted) give 300 of 300 inside the window, from
0.69658 to 0.70129 V, and a largest code step of 0.84 %. The model, fitted at
tt and drawn 1,000 times with the spread of those process samples (``make
model-sweep`` at b48d3b6), trims 1,000 of 1,000 into the window, with a worst
error of 0.51 % at 27 C and 0.73 % over 0 to 70 C. These three runs used the
same cells as the sign-off run, since no circuit changed after c9ca83e.

The crossings (Crossings and mismatch, ``make crossings`` at c9ca83e, core
extracted) show what the three corners do not:

- At sf and fs the 6-bit trim saturates (code 0 and code 63). vref after the
  search is then 0.734 to 0.747 V and 0.645 to 0.655 V, and the box TC 234
  and 222 ppm/C. A coarse trim is the planned fix. No code saturated in the
  100 samples of the kit's process statistics.
- At ss, 0 C (2.0 V, and 1.6 V with passives low) the search picks code 7
  where the DC sweep picks 11, so vref after the search is 0.6917 V. It is
  inside the window, 8 mV low. The specification holds the search at 27 C.
- ff at 1.6 V and 70 C trims to 0.69856 V with a box TC of 28.4 ppm/C, and
  ff with passives high to 0.6992 V.
- Start-up at code 0 leaves vfilt 0.56 mV below vcore at fs, 1.8 V, 70 C and
  0.62 mV below it at ss, 2.0 V, 0 C, over the 0.5 mV that bench startup
  allows. Neither corner trims to code 0.
- At fs, 1.8 V, 0 C a supply dip at code 0 leaves the bypass closed 6 ms
  after the dip, the move of the filter offset between two gmin values is
  68 uV (50 uV allowed), and bench core finds no zero-TC point between codes
  9 and 18.

Real-number model
-----------------

model/wander_volt.sv is the whole IP as a real-number model around the trim
logic itself. It models the core as vcore = a(T) + b(T) ln(5 + code) with a
and b quadratic in T, the filter by its time constant with the bypass, the
buffer as a follower with its offset, time constant and sourcing limit, the
mux as a selection and the comparator as a sign with its offset. Bench model
fits it at each corner from runs of the core, the buffer and the comparator
and compares it with the whole circuit (figures above). The fits of that
sign-off run:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - a at 27 C
     - 0.60852 V
     - 0.61388 V
     - 0.60264 V
   * - b at 27 C (per e-fold of native width)
     - 30.81 mV
     - 30.44 mV
     - 31.37 mV
   * - Buffer offset at 27 C
     - 0.31 mV
     - 0.16 mV
     - 0.47 mV
   * - Filter time constant, bypass open
     - 1.29 ms
     - 2.86 ms
     - 0.58 ms
   * - Buffer time constant
     - 4.0 us
     - 8.0 us
     - 2.1 us
   * - Comparator offset, through the mux
     - -0.05 mV
     - 0.05 mV
     - -0.15 mV
   * - Largest residual of the core's law, 0 to 70 C
     - 0.86 mV
     - 0.65 mV
     - 1.10 mV

The model's bypass hold follows the supply-good condition: the supply is
good while vdd exceeds vcore by GOOD_HEADROOM (0.66 V, an estimate from the
trips near 1.36 to 1.40 V, not fitted), the filter is bypassed while it is
not, and the hold starts again when it turns good.

The trimmed vref of the model at every 5 C from 0 to 70 C, and the sample
figures, are in Model sweep (doc/model_sweep.rst).

Trim logic
----------

The trim logic went through the kit's stock OpenROAD flow for
sky130_fd_sc_hd (``flow/run.sh``, bench flow in the same sign-off run). It
has 72 cells and 916 um² after synthesis, on a 70 by 70 um die. The routed
layout was timed at the slow library (ss, 1.60 V, -40 C) and the fast one
(ff, 1.95 V, 100 C), each on its own, with a 5 % derate. These are the kit's
libraries nearest the slow and fast corners. The kit has no ff library at
2.0 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Worst setup slack
     - 124896 ns
     - at least 0
   * - Worst hold slack (fast)
     - 0.121 ns
     - at least 0
   * - Violations after detailed routing
     - 0
     - 0
   * - Failures of the logic bench around the model (240 checks)
     - 0
     - 0
   * - Outputs unknown after reset in Icarus
     - 0
     - 0

The logic bench runs the search against the model for targets across the
whole trim range and past both ends, with a reset in the middle of a search,
with tclk at 20 kHz, with test_en falling during a readout, and with the trim
pins changed in normal mode. The GDS of the trim logic was not checked by
DRC, antenna rules or LVS here, and its RC extraction is the flow's nominal
one at both corners.

Layout
------

.. figure:: core_layout.png

   The drawn core (layout/core.tcl), 177.8 by 489.4 um: the native array in
   the middle with the load beside it, the rows of trim switches, bypass
   timer and filter devices below, and the MIM capacitors above.

In the same sign-off run (wander_volt_core) the core is DRC clean and
matches its schematic in LVS: 171 devices in the schematic, which netgen
compares as 114 after merging parallel ones, on 57 nets. The bias, buffer,
comparator and test mux are not drawn, and their figures are on schematics
with estimated wire loads.

Limitations
-----------

- The trim covers tt, ss, ff and mismatch, not sf and fs (see above).
- The supply current at fast (2.0 uA) misses the aim of 1 uA at every corner,
  and the noise from 10 Hz to 100 kHz misses its aim of 150 uV rms at tt and
  slow.
- Only the core is drawn and extracted.
- signoff/pending lists every item that is open, with its reason.
