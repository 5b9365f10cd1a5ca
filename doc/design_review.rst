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
     - First fixed with a single scaled copy of the load, which did not
       filter (finding 10). The filter is now two long, narrow
       pfet_01v8_hvt sections with 1 pF each, and a self-timed bypass
       closes it at start-up, after dips, after code changes and in test
       mode (findings 11, 19, 20, 21).
     - rows ``psr_100k``, ``filter_atten_100k`` and ``startup_settle`` at
       every corner; bench ``rearm``
   * - 3
     - Nothing holds the search off after power-up, so the first decisions
       fall while vref is still low and the code ends high.
     - high
     - The search waits 4 tclk cycles after reset before its first decision.
     - bench ``search`` (rst_n released at the end of the supply ramp);
       Icarus test ``tests/rtl/tb_trim_logic.sv`` (immediate start, reset in
       the middle of a search); bench ``logic`` around the model (done on
       the 10th edge, reset during a decision), row ``logic_bench``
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
     - The crossings run outside CI (``make crossings`` at 54469a0, core
       extracted). The search saturates at sf (code 0, vref 0.737 to
       0.749 V) and at fs (code 63, 0.648 to 0.658 V), and tc_box is 229.5
       and 215.5 ppm/C there. With the kit's process statistics and
       mismatch, 100 samples at 27 C, all trim into the window (0.69713 to
       0.70095 V, sigma 0.90 mV) and none saturates, so the process draw is
       far narrower than sf and fs. A coarse trim is the first mode beyond
       the specification.
     - ``make crossings`` (doc/crossings.rst); listed in signoff/pending as
       ``crossings_trim_saturation``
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
       start-up budget. At the slow corner vref settles in 0.99 ms and at
       ss with passives low in 0.90 ms (``signoff run``, ``make
       crossings``). At ss, 2.0 V, 0 C bench startup stops at code 0, where
       vfilt ends 0.62 mV off vcore (listed as
       ``crossings_startup_code0``); the bypass now reopens in time after a
       dip there.
     - row ``startup_settle`` at the slow corner; ``make crossings``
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
     - The ladder no longer charges through its pseudo-resistors at
       start-up: the bypass ties every ladder node to vcore until the
       timer has run out.
     - row ``startup_settle`` at every corner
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
       code back; bench ``logic`` reads each search's code on sdo, row
       ``logic_bench``

Review of the first circuit
---------------------------

The first circuit was rerun with decks kept out of the project. The
figures in the failing cases are that review's. Where the covering bench
is named, its figures come from ``signoff run signoff/wander_volt.toml``
at commit c9ca83e, with the core extracted and the other blocks on their
schematics, and those of ``make crossings`` and ``make mismatch`` from
doc/crossings.rst, at the same commit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 10
     - The single-section filter added 1.4 dB at 100 kHz at tt and none at
       fast; the 33.3 dB at vfilt came from the vcore MIM alone, and vfilt
       was noisier than vcore.
     - high
     - Two sections of pfet_01v8_hvt, W 0.6 um, L 8 um, gate at vss and
       well on the source side, with 1 pF of cap_mim_m3_1 at each node. The
       vcore MIM is gone. The filter's own share at 100 kHz is 30.9 to
       35.6 dB and the rejection at vfilt 53.0 to 58.6 dB, core extracted.
     - rows ``filter_atten_100k`` and ``psr_100k`` at every corner; the
       planted fault that returns the output MIM to vdd
   * - 11
     - A gigaohm filter needs a bypass that opens only after vcore has
       settled, re-arms on a supply dip, and leaves no injection or leakage
       offset.
     - high
     - A timer in the core holds the NMOS bypass switches on until it
       trips. It charges 0.5 pF with a copy of the core's own current (a
       sixteenth of the load, mirrored eight times), so its time follows the
       core's settling at every code and corner; a keeper holds it at vdd
       once tripped. The bypass gate falls through a current-limited
       pull-down, an inverter ends the fall, and a gate on vmid returns the
       switches' charge. Core extracted: leakage offset at 70 C at most
       0.17 mV, the step when the bypass opens at most 0.35 mV (slow),
       and vfilt within 0.25 mV of vcore after start-up at codes 0 and 63.
     - rows ``startup_settle``, ``dip_settle``, ``filter_offset`` and
       ``test_en_step``
   * - 12
     - sf and fs push vcore +84 and -90 mV, past the trim range.
     - high
     - No coarse trim in this circuit. The trim saturates at sf and fs as
       in finding 5. The process statistics with mismatch give a trim yield
       of 100 of 100 samples, and 300 mismatch samples at typical all trim
       into the window (0.69564 to 0.70111 V, sigma 0.92 mV, largest code
       step 0.84 %; ``make mismatch`` at 8734e70, core extracted;
       doc/crossings.rst).
     - ``make crossings`` (doc/crossings.rst); signoff/pending
       ``crossings_trim_saturation``
   * - 13
     - The class-A buffer sourced only 21 nA with vref within 1% at slow,
       and its pull-up took 172 of 229 nA at tt.
     - high
     - Class-AB output: the NMOS common-source output stays, and the
       pull-up is driven by the loop through a floating pair. It sources
       20 uA at slow; the supply current at tt is 0.166 uA.
     - rows ``buffer_source`` and ``buffer_pm`` (also with 200 nA of load)
       at every corner; row ``idd_off_stretch``
   * - 14
     - The buffer's NMOS mirror made 88 to 98% of vref's noise.
     - medium
     - The mirror is 8 um by 20 um per device. The 0.1 to 10 Hz noise fell
       to 12 to 19 uV rms; the 10 Hz to 100 kHz noise is 99 to 195 uV rms,
       above the first circuit's 146 uV at tt, because the class-AB control
       adds noise near the loop's crossover.
     - bench ``noise`` (estimate from .noise) at every corner; stretch rows
       ``noise_lf`` and ``noise_hf``, the latter missed and listed
   * - 15
     - The supply current spreads from 28 nA at slow to 2.26 uA at fast,
       since every bias follows the native.
     - medium
     - None in the specification, which holds typical only. The supply
       current is printed at every corner: 0.017, 0.166 and 1.99 uA.
     - stretch row ``idd_corners`` (aim 1 uA at fast, missed and listed)
   * - 16
     - The schematics were typed out by a shared writer and joined by
       labels only.
     - medium
     - bias, buffer, comparator and test_mux are xschem schematics edited
       in place. The core's array is typed out by its own script,
       xschem/gen_core.py, committed beside its output. bench/core.sp is a
       plain deck.
     - read at the next review
   * - 17
     - A PMOS common-source output cannot be driven from the PMOS pair's
       NMOS mirror.
     - critical
     - Not used. The class-AB control drives the pull-up (finding 13). The
       buffer bench prints the first stage's headroom at every corner.
     - bench ``buffer`` (``tail_vsd_v``, ``first_margin_v``)
   * - 18
     - ngspice's default gmin across the junctions on vfilt would put
       millivolts on a gigaohm ladder.
     - high
     - Every deck runs with gmin of 1e-15 S (the configuration's spice
       options). The offset moves at most 39 uV between 1e-15 and 1e-16 S.
     - row ``filter_gmin`` at every corner
   * - 19
     - A code written after start-up would reach vfilt only through the
       ladder, in 30 ms at tt and 0.2 s at slow.
     - high
     - Each edge of each code bit kicks its own node through an 8 by 8 um
       MIM (about 130 fF against about 100 fF of extracted wiring), and an
       nfet_01v8_lvt on that node discharges the timer. The kick nodes rest
       at vss through native pull-downs, so nothing draws current at rest.
       The first 5 by 5 um kick did not close the bypass at ss, 1.6 V, 0 C
       with passives low (``make crossings``).
     - row ``code_step_settle`` (code 0 to 13 in normal mode); bench
       ``search``, where the pins take over from the search
   * - 20
     - While bypassed, vcore charges the ladder too, and a gate that snaps
       off injects charge onto vfilt.
     - high
     - The vcore MIM is gone and the ladder holds 2 pF. The bypass gate
       falls through a pull-down of twelve 10 um nfet_01v8 with their gates
       on vcore until its inverter ends the fall, and its 2 pF to vdd holds
       it up through the supply ramp. At code 0 the core carries about a
       third of its code-13 current; a timer fed by one native unit opened
       the bypass with vfilt 13 mV below vcore at slow (probed run), so the
       timer now takes its current from the load.
     - rows ``startup_settle`` and ``test_en_step``; bench ``startup`` runs
       codes 0 and 63 too and fails when vfilt ends more than 0.5 mV off
       vcore
   * - 21
     - A latch in the timer can keep its state through a dip, settle closed
       in an operating point, and a complementary bypass half turns on in
       a dip.
     - high
     - The timer's state is the charge on its capacitor; a dip discharges
       it through a small native into vdd, and test_en_n's rise with the
       supply kicks it to vss. The bypass is NMOS only and its gate falls
       with vdd. The end of test mode re-arms the timer too.
     - row ``dip_settle``; every normal-mode bench prints
       ``bypass_gate_v`` from its operating point or run and fails if the
       bypass conducts

Review of the drawn core
------------------------

The circuit that met the whole specification was rerun with decks kept out
of the project: supply ramps and dips, DC and transient loads on vref,
rejection against frequency at vcore, vfilt and vref, and .noise at vref
(core extracted, the other blocks on their schematics). A second reading of
the changed plan added findings 31 to 35. The failing cases quote those
reviews. The figures in the last two columns name their runs where they
appear; a row named in the last column is one of
signoff/wander_volt.toml.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 22
     - The start-up timer raced the supply. The NMOS bypass switches, with
       their sources on vcore, conduct only once vdd is a threshold above
       vcore, but the timer kept pace with any ramp slower than about
       0.3 ms and opened the bypass before vfilt had followed vcore: vref
       at 0.257 V 16 ms into a 10 ms ramp at tt, and a slow dip never
       re-armed.
     - critical
     - The timer counts only while the supply is good, and good is a
       ratio (finding 31). Below it an nfet_01v8_lvt holds the timer empty
       and a PMOS holds the bypass gate at vdd; a kick from vdd empties the
       timer at a rising supply edge. The model's bypass hold follows the
       same condition.
     - bench ``ramp`` (rows ``ramp_1ms_vref``, ``ramp_vref``,
       ``ramp_open``, ``stall_vref``, ``stall_open``) and bench ``dip``
       (rows ``dip_vref``, ``dip_open``, ``dip_slow_vref``,
       ``dip_slow_open``, ``dip_shallow_vref``, ``dip_shallow_open``) at
       every corner; the planted fault
       tests/faults/supply_good_removed.patch, caught by
       ``ramp_1ms_vref``
   * - 23
     - Benches startup and rearm judged settling against their own last
       sample, so a stranded vfilt read as settled.
     - high
     - Every settling figure is judged against the DC value at the same
       code and corner, which each deck finds at its operating point
       first; bench ``startup`` also fails when vref still moves over the
       last tenth of its run.
     - rows ``startup_settle``, ``dip_settle``, ``code_step_settle`` and
       every row of benches ``ramp`` and ``dip``; tests/test_measure.py
       (a stranded vref never settles)
   * - 24
     - filter_offset measured the solver's rshunt of 1e15 ohm on every
       node, not junction leakage.
     - medium
     - Bench ``filter`` runs with no shunt (``.option rshunt=1e30`` in the
       deck) and takes the larger offset at 0 and 70 C; the deck says so.
     - row ``filter_offset`` at every corner
   * - 25
     - The core-alone bench loaded vfilt with a grounded 48 fF, though the
       buffer's input device couples vfilt to its tail, which follows vdd.
     - medium
     - bench/psr_core.sp includes the buffer's netlist and its bias as
       transistors, as a load on vfilt and not as a listed cell.
     - row ``psr_100k`` of wander_volt_core
   * - 26
     - vref's own rejection was not published; it dipped to about 31 dB
       near 4 kHz at slow.
     - medium
     - Bench ``psr`` prints vref's least rejection from 10 Hz to 1 MHz and
       its frequency; the datasheet draws it beside vfilt's. The buffer's
       gp node has 3.5 pF to vdd (design notes of the buffer).
     - stretch row ``psr_vref`` (aim 40 dB) at every corner
   * - 27
     - The sourcing figure came from a buffer-only bench.
     - medium
     - Bench ``load`` sweeps a DC load out of vref on the whole circuit
       and steps and ramps it; the README and the datasheet take their
       load figures from it.
     - rows ``buffer_source`` and ``load_step_settle`` at every corner
   * - 28
     - The specified gain-of-two buffer with its divider of two
       diode-connected pfet_01v8_hvt was not built, on a hand estimate.
     - medium
     - Bench ``divider`` of the studies simulates the divider at 0.4 and
       0.7 V targets at tt, slow and fast: it settles in 62 to 430 ms at
       0 C at 0.7 V and in seconds at 0.4 V, against 2 ms. The unity-gain
       buffer stays; the README and the datasheet say so.
     - ``make studies``, recorded in the design notes (Divider of the
       specified gain-of-two buffer)
   * - 29
     - Each kick capacitor had its kick node on the bottom plate, whose
       substrate capacitance took most of the kick.
     - low
     - The kick nodes are on the top plates; the bottom plates sit on the
       code lines and their inverses, on test_en_n and on vdd.
     - row ``code_step_settle``; bench ``rearm``; ``make crossings`` at
       ss, 1.6 V, 0 C with passives low
   * - 30
     - Every current follows the native's zero-VGS current (2.96 uA at sf,
       70 C), and above 10 Hz vref's noise came from the buffer's class-AB
       bias chain.
     - low
     - The bias is unchanged (next in line). The 3.5 pF on gp takes the
       class-AB chain's noise out of the band near the crossover.
     - stretch rows ``idd_corners`` and ``noise_hf``; supply current at
       every crossing (doc/crossings.rst)
   * - 31
     - A supply-good level alone moves finding 22's race into the band
       where the switches are weakly on, since a switch turns on
       exponentially.
     - critical
     - A stack of 64 bypass switches in series, gates on vdd, takes twice
       the load copy's current; good reads high only while the stack can
       pass it, when one switch passes 66 to 92 times as much (a scratch
       device sweep over the corners at 0 C), about 16 times the timer's
       current.
     - rows ``stall_vref`` and ``stall_open`` (a stall 50 mV below the
       switches' threshold and one 20 mV above the trip, 5 ms each)
   * - 32
     - The rising trip could lie above 1.6 V at ss and sf, 0 C, leaving
       the bypass closed, and hysteresis could give two DC solutions.
     - high
     - No hysteresis; an lvt PMOS of L 2 um over half the load copy's
       current reads the stack, and the rising trip sits near 1.4 V at tt,
       slow and fast.
     - rows ``good_rise`` and ``good_fall_margin`` at every corner (bench
       ``line``, vdd ramped down to 1.0 V and back up), and
       ``good_rise_mc`` on 30 mismatch samples at slow (bench ``good``);
       bench ``line`` also sweeps vdd at DC from 2.0 V to 1.6 V and back
       and fails if vref differs between the two ways
   * - 33
     - A timer emptied by a nanoamp sink is left part-full by a dip of
       10 to 100 us.
     - high
     - Below the good level an nfet_01v8_lvt empties the timer as fast as
       vcore collapses, and the base units reach vdd through an always-on
       switch, so vcore holds through a short dip. A dip too fast for the
       drawn detector (to 1.0 V for 200 us at slow) is caught by the rising
       edge at its end, which empties the timer through a 16 x 16 um MIM
       and two lvt fingers (design notes, A shallow dip missed by the drawn
       detector).
     - row ``dip_vref`` with holds of 2, 20 and 200 us and 1 ms; rows
       ``dip_shallow_vref`` and ``dip_shallow_open`` (a dip to 1.0 V)
   * - 34
     - A second knob whose tilt ratio lies between 0 and the width trim's
       forces the width trim to move against it.
     - high
     - No circuit change here. The study solves both knobs together with
       15 mV of mismatch, for a length select, pfet_01v8 segments and a
       gain trim, at tt, ss, ff, sf and fs.
     - ``make studies``, recorded in the design notes (Second trim for the
       temperature coefficient)
   * - 35
     - One sample 2 ms after the event can pass a weak remnant of
       finding 22.
     - medium
     - Each supply-event row judges vref over the whole tail, from 2 ms
       after vdd reaches its final value to the end, and the run lasts at
       least 5 ms past the bypass opening; vfilt less vcore is taken where
       the bypass gate falls through the switches' threshold. The time-step
       check is in the design notes.
     - rows ``*_vref`` (tail) and ``*_open`` of benches ``ramp`` and
       ``dip``; design notes (Time step of the supply events)
