Design review
=============

The plan was reviewed twice before transistor work. The first review
worked normal operation, limits and mode changes, and the budgets; the
second worked the supply current, the start-up of the filter, the trim
error budget and the readout. Neither review simulated anything. Each case
below is now covered by a bench, a row or a test, named in the last column.

Severity: critical stops the function, high breaks a limit, medium breaks a
budget or a mode.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - pfet_01v8_hvt carries femtoamps per square at 0.35 V, so a core at
       half the target, or a divider of two diode-connected devices, is
       leakage-bound, slow and drifts with junction leakage.
     - critical
     - The core is sized to sit at its own zero-TC point at 0.700 V and the
       buffer closes at unity gain. There is no divider.
     - bench ``core`` (length sweep and code sweep, prints ``ztc_v``); rows
       ``tc_box``, ``vref_trimmed_tt`` and ``vref_trimmed``
   * - 2
     - A pseudo-resistor with a fixed gate spreads 150 to 250 times over
       the corners, so a filter sized for the fast corner cannot start in
       2 ms at the slow one.
     - critical
     - The pseudo-resistor is a scaled copy of the load, so its resistance
       tracks the core current. The 30 dB at 100 kHz comes from the MIM on
       vcore against the natives' drain overlap. A transmission gate
       bypasses the filter in test mode.
     - bench ``psr`` at every corner, with a second run that shorts the
       filter through the bypass (``psr_bypass_100k_db``); rows ``psr_100k``
       and ``startup_settle``
   * - 3
     - Nothing holds the search off after power-up, so the first decisions
       fall while vref is still low and the code ends high.
     - high
     - The search waits 4 tclk cycles after reset before its first decision.
     - bench ``search`` (rst_n released at the end of the supply ramp);
       Icarus test ``tests/rtl/tb_trim_logic.sv`` (immediate start, reset in
       the middle of a search)
   * - 4
     - The native's body effect cuts the trim gain to about 30 mV per
       e-fold, so the plan's range fell short of its own spread.
     - high
     - 5 base units, nominal code 13, range about -38 to +40 mV.
     - row ``vref_trimmed_mc`` on 30 samples; ``trim_dc`` prints the code
       and reports 0 or 63 as saturated
   * - 5
     - Between sf and fs vcore moves by about +70 and -75 mV, beyond the
       trim range, and CI at tt, ss and ff shows none of it.
     - high
     - Not run yet. The sf, fs and process-statistics runs of ``tc`` and
       ``trim_dc`` are made once the corners close, and are listed in
       signoff/pending until then.
     - crossing runs, not made yet
   * - 6
     - Core DC rejection of 46 dB plus an OTA PSRR of 50 dB exceeds 1 %/V.
     - medium
     - Native L of 1.5 um or more (1.8 um is used), OTA PSRR over 60 dB.
     - row ``line_sens`` at every corner
   * - 7
     - vref on the atest pad hangs 50 to 100 pF on the buffer and takes its
       phase margin to about 15 degrees.
     - medium
     - No path from vref to the pad. The mux gives the comparator vref or
       vfilt instead.
     - bench ``stab`` with test_en low and high (mux off and on); bench
       ``search`` with the tester's pad load on atest
   * - 8
     - The replica native's current falls about 7 times at the slow corner
       at 0 C, and the buffer's crossover and slew with it.
     - medium
     - The buffer is sized at the slow corner and gets 0.5 ms of the
       start-up budget. The crossing runs are made when the corners close.
     - row ``startup_settle`` at the slow corner; crossing runs, not made
       yet
   * - 9
     - Trimming by dV also tilts the core by about 0.23 dV over 0 to 70 C,
       so the zero-TC point must land within about 10 mV of the target.
     - medium
     - The load and native lengths put the zero-TC point within 10 mV of
       0.700 V at code 13.
     - bench ``core`` (``ztc_v``, ``ztc_code``); row ``tc_box`` at every
       corner

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With test mode off the comparator is unbiased, and a floating
       second-stage node can leave cmp near mid-rail, so the gate that
       takes cmp conducts from vdd to vss.
     - medium
     - The comparator clamps its first stage low and pulls its second stage
       high while test_en is low, so cmp sits at 0 V. The gate that takes
       cmp is in the DC and supply-current benches as transistors.
     - row ``cmp_idle_level`` (bench ``comparator``); row ``idd_off`` with
       the receiving gate in the fixture
   * - 2
     - The pseudo-resistor saturates at start-up, so the filter needs about
       31 time constants rather than 5, which breaks 2 ms at the slow
       corner.
     - high
     - One filter section whose pseudo-resistor is half the load, so its
       saturated current is half the core current, into 0.2 pF plus the
       buffer's gate. A second section was dropped, since its source sits
       on the first section's output and it barely conducts while that
       node is low.
     - row ``startup_settle`` at the slow corner
   * - 3
     - The trim budget takes the nominal largest step, but unit mismatch at
       the major transitions can double a step on some dies.
     - high
     - ``trim_dc`` prints each sample's largest rise from one code to the
       next, held to the trim window less the comparator offset and
       settling budgets (1.09 %).
     - row ``trim_step`` on 30 samples
   * - 4
     - The timing of the first sdo bit was undefined, so a tester that
       samples after the first shift edge reads 13 as 26.
     - high
     - sdo shows the MSB before the first shift edge, and the tester
       samples before each rising tclk edge.
     - bench ``search`` reads the code through sdo and writes it back to
       the trim pins; Icarus test ``tests/rtl/tb_trim_logic.sv`` reads every
       code back
