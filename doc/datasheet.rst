wander-volt datasheet
=====================

wander-volt is a trimmed 0.700 V voltage reference for the always-on domain
of a SKY130 chip. It draws 0.22 uA at typical (see Electrical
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
   short time and opens again, and vref steps by at most 0.15 mV (test_en_step
   below).

Each decision gives vref one whole tclk period to settle. The trimmed vref
lies at most one code step below the forced voltage, plus the comparator
offset. A code written to the trim pins in normal mode at any later time
closes the bypass for a short time too, so vref settles within 0.17 ms
(code_step_settle below) and not through the gigaohm filter.

Electrical characteristics
--------------------------

The figures come from ``.ci/run`` on a clean clone at commit 4b88905
(``signoff run`` on both configurations and the tests, 1210 s in all, with
an empty HOME), whose verdicts were SIGNOFF PASS for wander_volt and for
wander_volt_core. The core is simulated on its extracted
layout (capacitance only), and the bias, buffer, comparator and test mux on
their schematics with estimated wire loads. The corners are tt (1.8 V,
27 C), slow (ss, 1.6 V, 0 C, resistors and capacitors high) and fast (ff,
2.0 V, 70 C, low). Rows at a single corner hold at that corner alone.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - slow
     - fast
     - Limit
   * - vref after the search
     - whole circuit, search in d_cosim, 27 C
     - 0.69901 V
     - 0.69842 V
     - 0.69887 V
     - 0.6895 to 0.7105 V
   * - Box TC after trim
     - 0 to 70 C
     - 32.3 ppm/C
     - 57.9 ppm/C
     - 5.4 ppm/C
     - 200 ppm/C (aim 100)
   * - Line sensitivity
     - 1.6 to 2.0 V, at the picked code
     - 0.448 %/V
     - 0.427 %/V
     - 0.455 %/V
     - 1 %/V
   * - Supply rejection at vfilt
     - 100 kHz
     - 53.2 dB
     - 54.7 dB
     - 59.8 dB
     - 30 dB
   * - vref's least supply rejection
     - 10 Hz to 1 MHz, 10 pF, no DC load
     - 44.2 dB
     - 44.1 dB
     - 43.0 dB
     - 40 dB (aim)
   * - Buffer phase margin
     - 10 pF, mux off and on, 0 and 200 nA load (least of four)
     - 60.9 deg
     - 59.1 deg
     - 61.9 deg
     - 45 deg
   * - Start-up to 1 %
     - 100 us supply ramp, code 13, no DC load
     - 0.10 ms
     - 1.15 ms
     - 0.08 ms
     - 2 ms
   * - vref at the picked code, 30 mismatch samples
     - 27 C, from DC sweeps of vref and of the comparator offset
     - 0.69674 to 0.70106 V
     -
     -
     - 0.6895 to 0.7105 V
   * - Largest code step, 30 mismatch samples
     - 27 C
     - 0.74 to 0.84 %
     -
     -
     - 1.09 %
   * - Rising trip, mean less and plus 3 sigma of 30 mismatch samples
     - code 13
     -
     - 1.337 V, 1.455 V
     -
     - 1.50 V
   * - Supply rejection at vfilt, core alone (wander_volt_core)
     - 100 kHz, loaded by the buffer's input stage
     - 53.2 dB
     - 54.7 dB
     - 59.8 dB
     - 30 dB
   * - Supply current, test mode off
     - code 63
     - 0.2182 uA
     - 0.0225 uA
     - 2.6209 uA
     - 0.5 uA at tt (aim 0.25; 1 uA at every corner, aim)
   * - Rising trip of the supply-good condition
     - at the picked code
     - 1.358 V
     - 1.385 V
     - 1.399 V
     - 1.50 V
   * - Falling trip less vcore
     - 
     - 0.644 V
     - 0.556 V
     - 0.700 V
     - at least 0.25 V
   * - Settling after a dip to 0.4 V
     - 200 us dip, to 1 %, code 0, no DC load, 5 ms after power-up
     - 0.23 ms
     - 0.25 ms
     - 0.22 ms
     - 2 ms
   * - Settling after a code step
     - code 0 to 13 in normal mode, to 1 %
     - 0.022 ms
     - 0.163 ms
     - 0.003 ms
     - 2 ms
   * - Step in vref when test_en falls
     - 
     - 0.013 mV
     - 0.150 mV
     - 0.058 mV
     - 0.5 mV
   * - Buffer settling after the ramp
     - 
     - 92 us
     - 127 us
     - 79 us
     - 500 us
   * - DC load sourced, vref within 1 %
     - whole circuit
     - 61.7 uA
     - 30.8 uA
     - 98.0 uA
     - 200 nA
   * - Back within 1 % after a load step
     - 0 to 200 nA
     - 51.5 us
     - 435.5 us
     - 3.5 us
     - 2 ms
   * - vfilt less vcore at DC
     - junction leakage alone, worse of 0 and 70 C
     - 0.086 mV
     - 0.132 mV
     - 0.056 mV
     - 0.5 mV
   * - Move of that offset, gmin 1e-15 to 1e-16 S
     - 
     - 20.4 uV
     - 36.1 uV
     - 11.5 uV
     - 50 uV
   * - Filter attenuation, vcore to vfilt
     - 100 kHz
     - 35.8 dB
     - 36.8 dB
     - 35.5 dB
     - 20 dB
   * - vref noise, estimate from .noise
     - 0.1 to 10 Hz
     - 25.9 uV rms
     - 20.5 uV rms
     - 20.2 uV rms
     - 20 uV rms (aim)
   * - vref noise, estimate from .noise
     - 10 Hz to 100 kHz, no DC load
     - 97.7 uV rms
     - 77.2 uV rms
     - 99.0 uV rms
     - 150 uV rms (aim)
   * - Comparator output, test mode off
     - 
     - 0.06 uV
     - 0.16 uV
     - 0.22 uV
     - 0.18 V
   * - Model against the whole circuit, trimmed vref
     - 27 C
     - 0.020 %
     - 0.017 %
     - 0.027 %
     - 0.5 %
   * - Model against the whole circuit, every code
     - 0, 27 and 70 C
     - 0.069 %
     - 0.085 %
     - 0.130 %
     - 0.5 %

The supply current is taken at code 63, where the core conducts most; it is
0.218 uA at tt against the specification's 0.5 uA (aim 0.25 uA). It follows
the native's zero-VGS current, so it falls to 22.5 nA at slow and rises to
2.62 uA at fast, over the aim of 1 uA at every corner. The supply-good
condition adds about 18 nA at tt. The trips come from vdd ramped from 2.0 V
to 1.0 V over 20 ms and back (bench ``line``), so a lag of the detector can
only lower the falling trip and raise the rising one. The noise figures are
estimates from ``.noise`` at the operating point, since ngspice's devices
are silent in transient; the 0.1 to 10 Hz band misses its aim of
20 uV rms at every corner. The DC load is specified at 200 nA, and the
whole circuit sources at least 30.8 uA at every corner before vref has
fallen 1 %. The phase margin is the least of four cases at each corner.

Start-up lengthens as the code falls, the slow corner trims below code 13,
and at code 0 start-up at slow fails the 2 ms limit. At slow, at the code
that corner trims to and with DC load, settling after a dip takes longer
than its row gives.

Supply events
-------------

Each event below starts the part, or re-arms it, at code 13. The first
figure is the largest error of vref against its DC value at the same code
and corner from 2 ms after vdd reaches its final value to the end of the
run, at least 5 ms after the bypass opens (limit 1 %); the second is vfilt
less vcore where the bypass gate falls through the switches' threshold, or
at the gate's highest point if it never reaches it (limit 1.4 mV). Benches
``ramp`` and ``dip`` in the same run (clean clone at 4b88905).

.. list-table::
   :header-rows: 1

   * - Event
     - tt: tail (%), opening (mV)
     - slow
     - fast
   * - Ramp 0 to vdd in 10 us
     - 0.0115 %, 0.0043 mV
     - 0.1232 %, 0.0137 mV
     - 0.0005 %, 0.0044 mV
   * - Ramp in 100 us
     - 0.0113 %, 0.0043 mV
     - 0.1232 %, 0.0137 mV
     - 0.0003 %, 0.0047 mV
   * - Ramp in 1 ms
     - 0.2001 %, 0.0316 mV
     - 0.1233 %, 0.0137 mV
     - 0.0003 %, 0.0094 mV
   * - Ramp in 10 ms
     - 0.0527 %, 0.0752 mV
     - 0.4232 %, 0.0008 mV
     - 0.0002 %, 0.0089 mV
   * - Ramp in 100 ms
     - 0.0119 %, 0.1104 mV
     - 0.084 %, 0.0149 mV
     - 0.0001 %, 0.0089 mV
   * - 100 us ramp, 5 ms stall 50 mV below the switches' threshold
     - 0.0037 %, 0.0085 mV
     - 0.1859 %, 0.0417 mV
     - 0.0003 %, 0.0051 mV
   * - 100 us ramp, 5 ms stall 20 mV above the rising trip
     - 0.078 %, 0.0638 mV
     - 0.0602 %, 0.0155 mV
     - 0.0008 %, 0.0075 mV
   * - Dip to 0.4 V, 1 us edges, held 2 us
     - 0.0111 %, 0.0048 mV
     - 0.1232 %, 0.0137 mV
     - 0.0005 %, 0.0023 mV
   * - Dip to 0.4 V, 1 us edges, held 20 us
     - 0.0111 %, 0.0047 mV
     - 0.1232 %, 0.0137 mV
     - 0.0005 %, 0.007 mV
   * - Dip to 0.4 V, 1 us edges, held 200 us
     - 0.0111 %, 0.0048 mV
     - 0.1232 %, 0.0137 mV
     - 0.0005 %, 0.0061 mV
   * - Dip to 0.4 V, 1 us edges, held 1 ms
     - 0.0112 %, 0.0043 mV
     - 0.1232 %, 0.0137 mV
     - 0.0004 %, 0.0044 mV
   * - Dip to 0.4 V, 1 ms edges, held 1 ms
     - 0.1275 %, 0.0447 mV
     - 0.1233 %, 0.0137 mV
     - 0.0004 %, 0.0081 mV
   * - Dip to 1.0 V, 1 us edges, held 200 us
     - 0.0101 %, 0.0025 mV
     - 0.047 %, 0.0138 mV
     - 0.0004 %, 0.0031 mV

The part survives every one of these events at tt, slow and fast. A dip to
1.0 V held 200 us is too fast for the drawn detector at slow; the rising
edge at its end empties the timer through the supply kick (a 16 x 16 um
MIM and two lvt fingers), and the filter re-arms. That kick also holds the
timer after a fast power-up at slow, where the bypass opens about 5 ms
after the supply (design notes, A shallow dip missed by the drawn
detector). The crossings of process, supply and temperature run the same
events (Crossings and mismatch).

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
files that the benches wrote in the CI run on the clean clone at 8446f92
(core extracted); benches tc, psr and startup gave the same figures in the
run at 4b88905.

.. figure:: vref_temperature.png

   vref against temperature at the code that the search picks at 27 C (bench tc).

.. figure:: vref_code.png

   vref against trim code at 27 C in normal mode (bench tc).

.. figure:: rejection.png

   Supply rejection at vref, vfilt and vcore against frequency at tt, slow and fast, normal mode, code 13, 10 pF, no DC load (bench psr).

.. figure:: startup.png

   vref after a 100 us supply ramp, code 13 (bench startup).

Process, mismatch and yield
---------------------------

The kit's process statistics with mismatch (100 samples, 27 C, ``make
crossings`` at 54469a0, core extracted) give a trim yield of 100 of 100,
with vref after the search at 0.69917 V and a sigma of 0.90 mV (0.69713 to
0.70095 V). The 300-sample mismatch record (``make mismatch`` at 8734e70,
tt, 27 C, core extracted) gives 0.69564 to 0.70111 V after the search,
with a mean of 0.69896 V and a sigma of 0.916 mV, every sample within the
window, and a largest code step of 0.7354 to 0.8382 %. The 30 mismatch
samples of the CI run give 0.69674 to 0.70106 V and 0.74 to 0.84 %.
The model sweep (Model sweep, ``make model-sweep`` with its fits at
ded5935 and 1,000 draws from the spreads of these runs) trims 1,000 of
1,000 draws, at 0.69907 V with a sigma of 0.82 mV.

The crossings (Crossings and mismatch, ``make crossings`` at 54469a0, core
extracted, with every supply event at every crossing corner) show what the
three corners do not:

- At sf and fs the 6-bit trim saturates (code 0 and code 63). vref after the
  search is then 0.737 to 0.749 V and 0.648 to 0.658 V, and the box TC 229.5
  and 215.5 ppm/C. A second trim is studied in the design notes.
- At ss, 2.0 V, 0 C the search gives 0.68305 V where the DC sweep gives
  0.6989 V, below the window; with passives low at 1.6 V it gives
  0.69383 V. The specification holds the search at 27 C.
- At fs, 1.8 V, 0 C the bypass opens late: 6 ms after a dip it is still
  closed, after power-up benches idd and startup (code 0) read it closed at
  8 and 12 ms, and the ramps of 10 us to 1 ms end less than 5 ms after it
  opens; at ss, 2.0 V, 0 C bench rearm finds it closed 6 ms after the dip.
  The supply kick's node falls there at only about 0.13 V/ms, and its
  dischargers hold the timer empty for about 9 ms (design notes, The
  bypass opening late at fs, 0 C). The move of the filter offset between
  two gmin values is 61 uV at fs (50 uV allowed).
- Start-up at code 0 leaves vfilt 0.53 mV below vcore at fs, 1.8 V, 70 C and
  0.73 mV below it at ss, 2.0 V, 0 C, over the 0.5 mV that bench startup
  allows. Neither corner trims to code 0.
- A 1 ms supply ramp at sf, 1.8 V, 0 C leaves vref 1.83 % off its DC value
  and vfilt 13.0 mV off vcore where the bypass opens, and a dip to 1.0 V
  held 200 us at ss, 1.6 V, 0 C with passives low leaves the bypass open
  (73 mV between vfilt and vcore at the gate's highest point, vref's tail
  within 0.059 %). Every other supply event met 1 % and 1.4 mV at every
  crossing corner, apart from the ramps at fs, 0 C above.
- ff at 1.6 V and 70 C trims to 0.69936 V with a box TC of 4.1 ppm/C.

Real-number model
-----------------

model/wander_volt.sv is the whole IP as a real-number model around the trim
logic itself. It models the core as vcore = a(T) + b(T) ln(5 + code) with a
and b quadratic in T, the filter by its time constant with the bypass, the
buffer as a follower with its offset, time constant and sourcing limit, the
mux as a selection and the comparator as a sign with its offset. Bench model
fits it at each corner from runs of the core, the buffer and the comparator
and compares it with the whole circuit (figures above). The fits of the CI
run on the clean clone at 4b88905 (the same at 8446f92 and 452ac04):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - a at 27 C
     - 0.61149 V
     - 0.61589 V
     - 0.60660 V
   * - b at 27 C (per e-fold of native width)
     - 30.82 mV
     - 30.56 mV
     - 31.24 mV
   * - Buffer offset at 27 C
     - 0.27 mV
     - 0.13 mV
     - 0.43 mV
   * - Filter time constant, bypass open
     - 3.79 ms
     - 7.14 ms
     - 1.99 ms
   * - Buffer time constant
     - 8.8 us
     - 17.1 us
     - 4.5 us
   * - Comparator offset, through the mux
     - -0.05 mV
     - 0.05 mV
     - -0.15 mV
   * - Largest residual of the core's law, 0 to 70 C
     - 0.72 mV
     - 0.63 mV
     - 0.96 mV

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

   The drawn core (layout/core.tcl), 182.6 by 538.6 um: the native array in
   the middle with the load beside it, the rows of trim switches, bypass
   timer and filter devices below, and the MIM capacitors above.

In the same CI run (wander_volt_core) the core, 98321 um² with 4088 fF of
extracted wiring, is DRC clean and matches its schematic in LVS: 247 devices
and 11 ports. The bias, buffer,
comparator and test mux are not drawn, and their figures are on schematics
with estimated wire loads.

Limitations
-----------

- The trim covers tt, ss, ff and mismatch, not sf and fs, and some supply
  events fail at crossing corners outside the three CI corners (see above).
- The supply current at fast (2.62 uA) misses the aim of 1 uA at every
  corner, and the noise from 0.1 to 10 Hz misses its aim of 20 uV rms at
  every corner (25.9 uV rms at tt).
- At 1.6 V and 70 C the supply-good detector holds the bypass closed from
  about code 50 up at sf and ss, codes that those corners never trim to
  (design notes, The detector at the low supply, hot).
- vref's least supply rejection from 10 Hz to 1 MHz meets its aim of
  40 dB at 10 pF with no DC load, and misses it with the allowed 200 nA DC
  load or with no load capacitor. vref noise from 10 Hz to 100 kHz meets
  its aim of 150 uV rms with no DC load, and misses it at slow with the
  allowed 200 nA DC load.
- Only the core is drawn and extracted.
- signoff/pending lists every item that is open, with its reason.
