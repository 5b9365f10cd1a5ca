Design notes
============

Failures met while the circuit was built, each with its cause and fix.
Figures are on the schematic unless a note says that the core was
extracted. Where a note names a bench, the figure
comes from a ``signoff sim`` run of it; the others come from scratch decks
made from such a run, as each note says. The buffer and comparator figures
were measured while those blocks were designed, on scratch decks and on the
benches ``buffer`` and ``comparator``, and were not rerun for these notes.

Core zero-TC point moved by the unused trim units
-------------------------------------------------

A two-device sweep in bench ``core`` put the zero-TC point at 0.701 V, but
the core cell at code 13 sat 2.4 mV lower at 0 C (scratch deck) and had its
zero-TC point near code 8 (bench ``core``).
The 50 native units that are off at code 13 keep their sources on vcore.
A scratch sweep with all 68 units on matched the cell at code 63, so the
off units load vcore and take a share of the core current, which was only
0.8 nA at 0 C with the sizes of then.
The length sweep in bench ``core`` now carries the 50 off units on the
same node, and the load was resized from it.

Core start-up over 6 ms at the slow corner
------------------------------------------

At ss, 1.6 V, 0 C vref was still at 0.12 V after 6 ms (bench ``startup``).
The probed waveforms (scratch rerun of that deck) showed vcore taking 2 ms
to reach 0.66 V and the filter's middle node lagging far behind it. The
core current there was estimated at a few tenths of a nanoamp from vcore's
slope, and the filter's second section had its source on the first
section's output, so it barely conducted while that node was low. We went to a single filter section whose pseudo-resistor
is half the load, and raised the core current about four times (native
units of 30 um by 1.8 um instead of 14 um by 3.5 um). A scratch operating
point now gives 1.04 nA in the load at the slow corner, and settling there
is 1.32 ms (bench ``startup``).

Buffer settling 1.84 ms at the slow corner
------------------------------------------

About 3 pF of mirror gates on pbias_ota were charged by a 0.5 nA unit at
ss, 0 C (scratch deck). A 1 pF MIM from vdd into a diode, mirrored onto
pbias_ota, now kicks the bias during the supply ramp. The first try put
the kick capacitor from pbias_ota to vss, which coupled supply ripple onto
the PMOS gates and took vref's rejection at 100 kHz from -43 dB to -11 dB.

Buffer systematic offset of -0.9 mV
-----------------------------------

The second-stage NMOS ran at half the current density of the mirror. Its
width went from 20 um to 10 um, and the offset to -0.05 mV.

Comparator without headroom at the slow corner
----------------------------------------------

A pfet_01v8 input pair needed 0.88 V source-gate at 10 nA, which left the
tail 17 mV at 1.6 V, 0 C. The pair is pfet_01v8_lvt, which leaves 0.27 V.

Comparator offset and speed
---------------------------

An lvt pair of 10/4 um gave an offset sigma of 2.54 mV on 30 samples. The
pair is now 40/16 um with a 12/20 um load (sigma 0.58 mV). The larger
devices slowed a 1 mV decision to 80 to 90 us, so the tail went to eight
bias units and the second stage was resized to null its built-in offset
(15 to 18 us).

Comparator leakage and kick with test mode off
----------------------------------------------

Minimum-length logic leaked 65 nA at the fast corner with test mode off,
so every logic device in the comparator and the mux uses L = 0.5 um
(0.075 nA). With the pair's body on the tail, the collapsing tail dragged
the floating signal input to -0.2 V when test_en fell, which kicked vfilt
by up to -1.5 mV. The pair's body is on vdd now (+20 uV).

Search logic in ngspice
-----------------------

d_cosim sets every Icarus input to 0 before the design starts, so a reset
already low at time zero gives the registers no falling edge and sdo
stays unknown. The tester program drives rst_n high and pulls it low 1 ns
later. ngspice also runs one Icarus design per process, so the tester's
program and the trim logic share one top (``bench/search_top.sv``).

Readback off by one
-------------------

A first tester program sampled sdo after the first shift edge and read 13
as 26. The rule is now that sdo shows the MSB before the first shift edge
and the tester samples before each rising tclk edge.

Comparisons in ngspice control lines
------------------------------------

In a ``let`` line ngspice takes ``>`` as an output redirection, so a first
search bench failed to build the code from its bits. The benches compare
with ``gt`` and ``lt``.

Bypass timer latched closed at power-up
---------------------------------------

The first timer had a keeper, a PMOS from vdd to the timer node with its
gate on the bypass gate. In the first ``startup`` run at tt the timer sat
at vdd 0.1 ms into the ramp and vfilt stayed at 27 mV (probed rerun of
that deck). The bypass gate starts at 0 V, so the keeper was on from the
start of the ramp and charged the timer before the bypass gate could rise.
The keeper went at first. It came back once the bypass gate had its
capacitor to vdd (see the next notes), since the gate now rises with the
ramp and holds the keeper off until the timer trips.

Bypass opened during the ramp at the fast corner
------------------------------------------------

The timer trips when its node passes about vdd less the threshold of an
hvt PMOS, and at ff, 70 C its native copy reached that point while vdd was
still ramping. The bypass gate never rose far enough above vcore to
conduct, and vfilt came up through the ladder alone (vref settled in
5.7 ms, bench ``startup`` at fast with a 0.3 pF timer). A native's
current spreads about 50 times between the slow and fast corners, so no
timer capacitor suits both a 100 us ramp at fast and 2 ms at slow. The
bypass gate now has 1.2 pF to vdd, whose ramp current outruns its pull-down
at ff, and the pull-down is a stack of eight long nfet_01v8 with their
gates on vcore, whose current spreads only about 2.5 times. The bypass
opens at about 0.2 ms at fast, 0.5 ms at tt and 1.8 ms at slow (probed
reruns of ``startup``).

vfilt pushed up by the test mux after start-up
----------------------------------------------

After the bypass opened, vfilt crept 2.7 mV above vcore over 5 ms at tt
(probed ``startup`` rerun), although the operating point gave only -5 uV.
The comparator's input node comes out of the ramp near vdd, and the mux's
PMOS switch on vfilt then sat at a source-gate voltage near zero and leaked
picoamps into the gigaohm node. The vfilt switch is now an NMOS alone
followed by the transmission gate, and the node between them is held at
vref while the switch is off, so the device on vfilt sees almost no
voltage.

Step in vref when test_en fell at the slow corner
-------------------------------------------------

The first ``rearm`` run gave a 1.8 mV step at slow. When test_en fell, the
bypass gate's pull-down started to conduct at once, and the inversion
charge of its eight long devices, whose gates are on vcore, moved vcore by
1.1 mV while the bypass was still closed; the bypass then opened before
the core had recovered. The falling edge of test_en now re-arms the timer
like a code change, so the pull-down starts slowly with the timer and the
bypass opens about one timer period later. The step is now 0.04 to
0.06 mV (bench ``rearm``).

gmin moved the filter's offset
------------------------------

With the ladder's devices at L = 15 um, vfilt less vcore moved by 67 uV at
the slow corner between gmin of 1e-15 and 1e-16 S (bench ``filter``). The
bypass switches and the mux switch put three reverse-biased junctions on
the ladder, each carrying gmin times 0.7 V, and the ladder is 23 Gohm per
section there. The sections are now 8 um long, which halves the
resistance and leaves the filter's own attenuation at 100 kHz where it
was, since that is set by the capacitive feedthrough, not by the
resistance. The shift is now 36 uV at slow.

Box TC with gmin of 1e-15
-------------------------

tc_box at tt was 19.1 ppm/C on the first circuit once every deck ran with
gmin of 1e-15 S (bench ``tc`` before the filter changed), against 6.9 ppm/C
with ngspice's default in the last signoff run of that circuit. We have
not traced which junctions carried the difference. The row stays met.

Bypass never opened at ss, 2.0 V, 0 C
-------------------------------------

A scratch crossing run of ``startup`` at ss, 2.0 V, 0 C failed its bypass
check at 12 ms. The timer trips about an hvt threshold below vdd, 1.05 V
there, but the native copy charging it stalls near 0.9 V, where its body
effect has cut its current to the leakage of the re-arm devices. A mirror
of a small native (MT2 to MT5) now charges the timer to vdd while the
bypass is closed, and a keeper (MT6) holds it there once the bypass has
fallen. Both act through the bypass gate, so with the bypass closed the
timer always trips, and the operating point keeps one solution. The same
run showed the bypass gate's ramp current only 1.3 times the limiter's at
ff, 1.6 V, 70 C, where vref took 1.5 ms to settle; the gate capacitor went
to 2 pF and the limiter to twelve devices, and it now settles in 0.10 ms
(scratch crossing runs of ``startup`` and ``rearm``).

DC sweeps settled with the bypass closed
----------------------------------------

Once the timer had its mirror and keeper, bench ``tc`` failed its bypass
check: at one point of its temperature and code sweep (code 8, 30 C, tt,
schematic) ngspice returned the bypass gate at 1.8 V, the timer at 0.3 mV
and one kick node at 1.45 V, where that node's native pull-down would sink
about a nanoamp with nothing to feed it. A fresh operating point at the same
code and temperature gave the bypass open. The timer and the kick nodes are
held at DC by nanoamp devices alone, and the sweep leaned on gmin stepping
at almost every point. Every node now has 1e15 ohm to ground (rshunt), 1 fA
at 1 V, and a DC point may take 200 iterations (itl2). The sweep from 0 to
70 C then ran only at the picked code, which cut the bench from 5.5 min to
44 s at tt on the extracted core, with the same tc_box of 19.9 ppm/C.

Bypass left closed at fs and at ss, 2.0 V
-----------------------------------------

``make crossings`` (core extracted) found the bypass still closed at the
end of several benches. At fs, 1.8 V, 0 C the timer passed 1 V only after
8 ms and the bypass gate was still at 0.64 V at 12 ms; at fs and at ss,
2.0 V, 0 C, bench rearm found the bypass closed 6 ms after the dip, and
some DC benches stopped on their bypass check.

Cause, from probed reruns of the crossing decks: the timer's current did
not follow the core's. Its mirror was fed by a small native with its source
at vss, while the core's natives sit with their sources on vcore, and the
body effect of the native differs between the kit's corners. At fs, 0 C
that reference gave 41 pA where one core unit carried 25 pA; at sf, 0 C it
gave 651 pA against 191 pA. The native unit that charged the timer from
0 V was worse: 1.3 nA at 0.5 V at sf, 0 C and 55 pA at fs, 0 C. So the
timer took 11 ms at fs, 0 C, while at sf, 0 C it tripped as the supply
ramp ended, before vcore had settled. The core's own settling (vcore
within 0.2 %, bypass held closed), times its unit current, came out near
33 pA ms at fs, ss, tt and slow, so a copy of the core's current is the
right clock. A probe at code 0 then
showed that a copy of one native unit is not enough either: at code 0 the
core carries about a third of its code-13 current and settles three times
slower (3.1 ms at slow), and the bypass opened with vfilt 13 mV below vcore
at slow (the circuit as it was, startup deck at code 0).

Fix: the timer's current is now a copy of the load's. A 4.1 um slice of the
load (MP1, one sixteenth, in the same well) has its drain on a diode (MT7),
mirrored 1:1 (MT2) and then 1:8 (MT4, eight fingers MT5a to MT5h, as narrow
as MT4: a 2.52 um pfet passed 6 pA where six 0.42 um fingers passed
210 pA, in a probe at fs, 0 C). This current is the core's own at every code and corner. MT1 is
now a 1 by 8 um native that only empties the timer into a dip. Two more
faults came out of the same runs and were mended with it:

- A code step at ss, 1.6 V, 0 C with passives low did not close the
  bypass. The extracted kick nodes carry about 95 fF of wiring against a
  50 fF kick capacitor, so a kick was 0.6 V at 1.6 V, below the threshold
  of its nfet at ss, 0 C. The kick capacitors are now 8 by 8 um and the
  kick devices nfet_01v8_lvt.
- The limiter, twelve 15 um nfets with their gates on vcore (0.58 V at fs,
  code 0), took up to 4 ms to pull the gate down. Once the bypass is off an
  inverter (MG3P, MG3N) now turns on MG4N, which ends the fall at full
  speed. The limiter's devices were first shortened to 5 um as well; see
  the next note for why they are 10 um.

The faster fall left more charge on the ladder: 0.7 to 0.9 mV at ss,
2.0 V, 0 C. The inverter's output now also drives a gate capacitor on vmid
(MC1, its gate on the ladder node, so no junction is added there), which
puts the charge back once the bypass is off. The circuit was first tried
with a second such gate on vfilt: in probed startup runs of that circuit,
before the layout was drawn, the bypass opened after vcore was within
0.2 % at codes 0 and 13 at every corner tried (tt, slow, fast, fs and ss at
0 C, ss at 2.0 V, sf), and vfilt was within 0.75 mV of vcore at 14 ms. On
the drawn core, whose bypass_n wiring runs beside the ladder, the two gates
over-corrected: the step when test_en fell was +0.52 mV at slow (``signoff
run``). Without the gate on vfilt, and with the limiter then at 5 um, it was
0.12 mV at slow, 0.01 mV at tt and 0.06 mV at fast (``signoff sim`` of bench
``rearm``, core extracted); with the limiter at 10 um it is 0.35, 0.002 and
0.06 mV (``signoff run`` at c9ca83e). The
drawn core's crossing figures are in doc/crossings.rst.

Bypass opened during the ramp at sf and ff, 70 C
------------------------------------------------

With the limiter's devices at 5 um, ``make crossings`` (commit 1700743)
found vref settling in 2.67 ms at sf, 1.8 V, 70 C and in 1.27 ms at ff,
1.6 V, 70 C, where the earlier circuit took 0.09 and 0.10 ms. At 70 C the
timer trips within the 100 us ramp, and the shorter limiter now outran the
2 pF gate capacitor's ramp current, so the bypass opened with vfilt at
0.55 V and vfilt then charged through the ladder. Removing MG4N changed
nothing (2.70 ms), so the limiter alone was at fault. At 15 um the ramp was
held again, but the slow corner's dip at code 0 then took 2.01 ms to settle,
over its 2 ms, since the bypass had not opened before the dip. The limiter
is now 10 um long and the timer's mirror has eight fingers instead of six.
In probed reruns of the crossing and CI decks with the extracted netlist
edited so, before it was drawn, vref settled in 0.32 ms at sf, 70 C and
0.10 ms at ff, 1.6 V, 70 C, the dip at slow in 1.90 ms, and the step when
test_en fell was 0.34 mV at slow. The drawn figures are in the README and
doc/crossings.rst.

Supply current still moving at 4 ms
-----------------------------------

Bench ``idd`` averaged the supply current over 3 to 4 ms and 4 to 5 ms and
failed when the two differed by more than 2 %. With the timer fed by the
load's copy, the bypass at fs, 0 C was still falling in that time, and a
probed rerun of the crossing deck of ``idd`` there failed the check. The bench now runs
10 ms and compares 6 to 8 ms with 8 to 10 ms; ``make crossings`` at
c9ca83e passed it at every crossing, and the figures did not move by more
than 0.4 % between the two windows there.


Trimmed match of the model blind to crossed trim switches
---------------------------------------------------------

With the drains of the trim switches of bits 3 and 4 crossed in a copy of
the core (the planted fault in tests/faults), bench model at tt gave a
trimmed match of 0.093 %, well inside its 0.5 %, while the model missed the
whole circuit by 2.72 % at some codes (``signoff sim`` on the patched copy
at commit 308e57a). Both searches still land within a code step of 0.700 V,
the model's on its smooth logarithmic law and the circuit's on its scrambled
one, so the trimmed outputs agree whatever the core's weighting. Bench model
now also prints the largest difference over the 64 codes at 0, 27 and 70 C,
and the project row model_sweep holds it to 0.5 %. The sign-off run at
a8e3679 caught the fault there at every corner (2.66 to 2.81 %).


Start-up timer raced the supply
-------------------------------

With the timer of the drawn core, a 1 ms supply ramp at tt left vref at
0.426 V after 12 ms (scratch deck on the schematic). The timer's mirror
charged its node along with vdd, so it reached its trip level at 0.5 ms,
with vdd at 0.9 V, while the bypass switches, NMOS with their sources on
vcore, were barely on and vfilt stood at 0.42 V. Any ramp slower than
about the timer's own period, and any slow dip, repeated it.

The timer now counts only while the supply is good, and good is a ratio.
A stack of 64 bypass switches in series, gates on vdd and source on vcore,
takes twice the load copy's current from the timer's mirror. While it can
pass that current, each switch passes at least 130 times the load copy's
current, 16 times the timer's. Below that, an nfet_01v8_lvt holds the timer
empty and a PMOS holds the bypass gate at vdd. A dip too fast for the
detector is caught by a kick from vdd on the timer, like the code kicks, at
the rising edge. The trips are 1.36, 1.37 and 1.40 V at tt, slow and fast
(bench ``line``), and every supply event of benches ``ramp`` and ``dip``
now ends within 1% of the DC value (see the datasheet).

A long replica carried more than a short switch
-----------------------------------------------

The first replica was one nfet_01v8_lvt of W 0.42 um and L 9.6 um, 1/64 of
a switch by W/L. A scratch device sweep with the source at 0.7 V found it
passing 1/3 to 1/65 of a switch's current, and one of L 1.2 um passed more
than the switch at the slow corner: the halo implant raises the threshold
of the shortest devices. A stack of identical switches has no such error,
and its body effect only weakens it. 64 in series pass 1/66 to 1/92 of one
switch at tt, slow, fast, sf and fs, 0 C (the same sweep).

The detector's comparator leaked at fs, 0 C
-------------------------------------------

An lvt PMOS of L 0.5 um, with its gate on the detector node and the load
copy's current below it, held good high from 0.6 to 1.2 V at fs, 0 C
(scratch DC sweep, schematic): its leakage at a source-gate voltage of a
few millivolts beat the load copy's picoamps. A standard PMOS instead
moved the rising trip at sf, 0 C from 1.33 to 1.57 V, since its own
threshold then set the trip. The comparator is an lvt PMOS of L 2 um over
half the load copy's current, which reads bad from 0.7 V up at fs, 0 C.

Detector mirrors and the line sensitivity
-----------------------------------------

The detector's current flows into vcore, so its mirror's output
conductance became line sensitivity: 0.347 %/V at fast against 0.228 %/V
before (bench ``line``, schematic). Mirrors of L 4 um brought it to
0.290 %/V, but their 0.6 pF of gates, charged by 29 pA at slow and code 0,
held the timer's mirror back for several milliseconds after a dip, and
bench ``rearm`` found the bypass still closed 6 ms after it. A long
reference beside the short diode passed only 1/6 to 1/20 of its current,
so the mirrors are back to one size, W 0.42 um and L 1 um.

A native emptying the timer leaked half its current
---------------------------------------------------

The timer's first emptying device was a native of W 1 um and L 4 um, like
the kicks' pull-downs. At slow, code 0 it carried 169 pA with its gate at
0 V, against 320 pA from the timer's eight fingers (scratch transient,
schematic), so the timer ran at half speed. It is an nfet_01v8_lvt of the
kicks' size now, which leaks femtoamps.

A 128-switch stack slowed every DC sweep
----------------------------------------

The first stack had 128 switches against one load copy's current. A DC
sweep of code at two supplies took 214 s at tt against 66 s with the
earlier core (scratch deck, schematic), and bench ``trim_dc`` runs 30
samples of such sweeps. 64 switches against two load copies give the same
ratio, and the sweep took 59 s.

The detector's current moved the trim
-------------------------------------

Two load copies' current into vcore act like 2/16 less load width, and the
trimmed code at tt went from 13 to 9, with tc_box at 40 ppm/C (bench
``tc``, schematic). The load is 8.2 um wider, two copies' worth.

vref slow after a dip at slow, code 0
-------------------------------------

Judged against its DC value, vref took 2.04 ms from the start of the
200 us dip at slow, code 0 (bench ``rearm``, core extracted), over the
2 ms of row ``dip_settle``. In the dip the base units conducted backwards
into the collapsed vdd and vcore fell to 0.4 V. When the bypass closed
again the ladder shared its charge with vcore, and 0.39 nA had to recharge
about 3 pF. The base units now reach vdd through an always-on hvt switch,
as the trim units do through theirs, so vcore holds through a short dip.
vref is back in 0.25 ms (the same bench).

Bypass opened early with a 5 us time step
-----------------------------------------

Bench ``dip`` with a maximum step of 5 us found the bypass open 19 us after
a 2 us dip at fast with vfilt 8.9 mV off vcore. The same run with a 1 us
step opened it 0.13 ms later with 2.4 uV. The kick and the timer act within
microseconds at fast, so benches ``ramp``, ``dip``, ``startup`` and
``rearm`` run with a 1 us maximum step.

A DC sweep through the supply-good trip stalled
-----------------------------------------------

The stall just above the trip first found the trip with a DC sweep from
the operating point down to 0.8 V. At tt it was still in gmin stepping
after several minutes. It now reads the trip from a 20 ms ramp. Bench
``line`` sweeps from 2.0 V down to 1.0 V and back, which converges.

New rows ran into the spine bus
-------------------------------

The first layout of the detector put its devices in the existing rows out
to x = 133 um, across the metal2 spines that start at 105 um. LVS found
vdd shorted to code2 and DRC metal2 spacing errors. The mirrors and the
detector now have a PMOS and an NMOS row of their own below the others.

Sign-off runs slowed by the detector
------------------------------------

The first sign-off run with the supply-good detector was stopped after 60
minutes, short of the supply-event benches. Every DC point of the whole
circuit ends in gmin stepping under the configuration's solver settings
(ngspice in its HSPICE compatibility mode), as before the detector, and the
64 switches of the stack made each point slower: a mismatch sample of bench
``trim_dc`` took 265 to 278 s against 148 to 154 s at commit 9a977b4
(``signoff sim`` with two samples at tt, on the same machine). In scratch
decks the core alone converged at every point with an ideal supply, and
failed with the benches' 10 ohm supply resistor. With the core stubbed by
ideal sources, taking out the test mux, the buffer or the bias each cured
it, and so did swapping drain and source of the mux's vfilt switch. With
the real core, an ideal supply and ideal bias lines, the buffer alone made
every point fail. No setting of reltol (1e-4 to 1e-2), abstol,
vntol, pivtol or itl2 (up to 1000) changed it. The cause was not found.
Bench ``line`` had grown to 586 points and its 30 mismatch samples for
``good_rise_mc`` to hours. The benches now do the same checks with fewer
points:

- ``line`` sweeps vdd only at the code that the search picks (found in the
  deck, and checked by the post against its own pick). A DC sweep from
  2.0 V down to 1.0 V and back in 20 mV steps took 10 minutes at fast and
  more than 17 at tt and slow, and below the falling trip, where the bypass
  is closed, ngspice fell back on its transient operating point at 10 to
  28 points of each corner: vref read 0.31 V and 0.41 V at 1.32 and 1.30 V
  at fast, and the falling trip was read at 1.236 V, where the trip lies
  near 1.39 V (``signoff sim`` of bench ``line``, stopped at tt and slow).
  The DC sweeps now run from 2.0 V to 1.6 V and back, for the line
  sensitivity and the check that vref comes out the same both ways, and
  both trips come from vdd ramped from 2.0 V to 1.0 V over 20 ms and back.
  A lag of the detector can only lower the falling trip and raise the
  rising one.
- ``good_rise_mc`` takes its samples from a new bench ``good``, which reads
  the rising trip from vdd ramped from 1.0 V to the corner's supply in
  20 ms: 25 to 51 s a run. It read 1.3615, 1.3885 and 1.3935 V at tt,
  slow and fast (``signoff sim``, no samples).
- ``trim_dc`` finds the comparator's trip in 1 mV steps and then resolves
  it in 0.1 mV steps over 1.5 mV either side, 56 points in place of 241,
  with the same offsets and codes on two samples at tt.
- ``load`` sweeps its DC load in 1 uA steps in place of 400 nA.
- A DC point that gave up direct iteration after 10 tries (itl2) in place
  of 200, with the KLU solver, took half the time: twenty points of a code
  sweep at tt in 29 s against 59 s, with the same vref to 1 uV (scratch
  deck from bench ``trim_dc``, four runs side by side). On the clean clone
  at 9d3ce7d, though, 9 of the 30 mismatch samples of ``trim_dc`` fell back
  on the transient operating point, bench ``model`` failed at slow, bench
  ``load`` at slow returned a DC sweep whose load currents did not ascend,
  and ``dip_shallow_open`` read 7.52 mV at slow (see the next note). The
  configuration is back on itl2 of 200 and the Sparse solver, with which
  the second sign-off run lost 2 of the 30 samples (22 and 26, at 12 and
  19 codes) and no other run to the solver. Bench ``trim_dc`` now sweeps normal mode a
  second time, from code 63 down, when a point of the first sweep reads
  the bypass closed, and takes such codes from it; it fails if a code
  reads closed both ways.
- Bench ``model``, whose reference is the whole circuit's code sweep at 0,
  27 and 70 C, ran past its 10 minutes in that run; it now has 20.
- Ramps of 10 ms and 100 ms take a 10 us step. At tt the 100 ms ramp read
  0.0119 % and 0.214 mV against 0.0119 % and 0.112 mV with 1 us, and the
  10 ms ramp 0.053 % and 0.073 mV against 0.053 % and 0.073 mV, in 59 and
  15 s against 621 and 125 s.

Cause of the slow DC points
---------------------------

ngspice in its HSPICE compatibility mode, in which sign-off runs it, does
not carry one point of a DC sweep over to the next: every point is an
operating point from scratch (a sweep of five identical points needed gmin
stepping five times, and none after the first without that mode). Newton's
method from its default start then failed within its 100 iterations
(itl1, which no earlier trial had changed) on two parts, found by taking
parts out of scratch decks of bench ``trim_dc`` one at a time: the replica
stack of the supply-good detector (64 switches in series: the core alone
converged directly with 16 or fewer, and with 32 or more it did not), and
the test mux's guard and sig nodes with the buffer in the circuit (taking
out the vfilt switch, the guard switches or the vref switches each cured
it). The whole circuit now carries start values for those 65 nodes (a
nodeset of 0.7 V: the mux's in ``spice/wander_volt.spice``, the replica
stack's in ``xschem/core_nodeset.spice``, which ``xschem/gen_core.py``
types out and which the whole circuit and the core-alone decks include),
and the configuration allows 500
iterations from scratch (itl1). In a scratch deck of ``trim_dc`` at tt,
sample 1, the 64 codes in normal mode then converged without gmin
stepping in 31.5 s against 91 s, and vref moved by at most 0.41 uV against
the sweep that ended every point in gmin stepping. ``signoff sim`` of bench
``trim_dc`` at tt with two samples took 81 s, where one sample had taken
265 to 278 s; ``line`` at tt took 71 s; and ``tc`` at slow read
57.926 ppm/C against 57.914 on the clean clone at 9d3ce7d. The whole of
CI on a clean clone then took 2039 s at 114c3b3 and 2052 s at 8446f92
(the wander_volt spec checks 1492 and 1542 s, against 2917 s at 1e52faa),
with no sample or corner lost to the solver.

Direct iteration stops sooner than gmin stepping's last step did, and bench
``core``, which reads a slope of about 15 uV/C from vcore at 0 and 70 C,
then put the zero-TC point at 0.70387 V at tt against 0.70422 V before
(CI run on a clean clone at 114c3b3). Its deck, run by hand with reltol of
1e-6 and of 1e-5 in place of the default 1e-3, read 0.704217 and
0.70422 V, so bench ``core`` now runs with reltol of 1e-5. In the same CI
run the benches that read larger differences moved little: tc_box 32.334,
57.926 and 5.404 ppm/C against 32.359, 57.914 and 5.408, filter_offset
0.0861 mV and gmin_shift 20.39 uV at tt against 0.0861 mV and 20.37 uV.

The detector at the low supply, hot
-----------------------------------

Bench ``model`` failed at slow on the clean clone at 1e52faa because its
core-alone sweep (0 to 70 C, every code, at the corner's 1.6 V) read the
bypass gate at 1.6 V. With the start values above, the sweep converged at
every point (7 of 512 after gmin stepping, none on ngspice's transient
fallback), and the closed points are the circuit's own: at 70 C the
detector's reference, twice the load copy's current, grows with code, and
from code 54 up the replica stack no longer carries it, so detect rises
past the inverter's trip (0.98 V at code 53, 1.16 V at code 54), good
falls, and the timer is held empty. vcore moves by about 0.05 mV at that
step. The whole circuit's sweep in the same bench (slow, 70 C, every code)
found the bypass open at every code, so at those codes 1.6 V lies within
the detector's hysteresis, where the DC operating point has two solutions
(``signoff sim`` of bench ``model`` at slow, tt and fast, with this change:
10 points closed in the core's fit at slow, none at tt and fast, none in
the whole circuit's; model_match 0.0167, 0.0200 and 0.0267 %, model_sweep
0.0854, 0.0691 and 0.1299 %). The core's deck with the other process corners, at 1.6 V and 70 C
over codes 40 to 63, found the bypass closed from code 49 up at sf and
from code 55 up at ss, and open at every code at tt, ff and fs. ss trims
to about code 10 and sf to code 0, so no part that trims at those
corners runs there, and fs, which trims to code 63, keeps the bypass
open. The fit benches now fail only where the bypass conducts while the
supply reads good, and print how many points the detector held closed.
The detector's rising trip as the design review sets it (at most 1.50 V at
ss and sf, 0 C) does not cover these points; they stay listed until the
detector holds at every code (signoff/pending, detector_hot_high_codes).

A shallow dip at slow read by two solvers
----------------------------------------

Row ``dip_shallow_open`` (a dip from 1.6 V to 1.0 V with 1 us edges, held
200 us, at slow) read 0.282 mV in the second sign-off run and 7.52 mV on
the clean clone at 9d3ce7d, whose only change for this bench was itl2 of
10 and the KLU solver. In the second run the detector read the dip and the
bypass closed and opened again; on the clean clone the bypass gate never
rose, vfilt held 0.702 to 0.705 V on the ladder through the dip while
vcore fell to 0.632 V, and the post, which takes vfilt less vcore at the
gate's highest point when the gate never reaches the switches' threshold,
took it in the dip. vref was within 0.038 % of its DC value over the whole
tail in both runs. The falling trip at slow lies near 1.25 V (bench
``line``, ramp of 50 mV per ms), so a 200 us dip to 1.0 V at 1.6 V
lies close to what the detector sees in time; which way it goes moved with
the solver. Not yet resolved: whether the detector must see every dip
below its trip, and how the row judges a dip that leaves the bypass open,
are open; the row met its limit at 0.282 mV on the clean clone at 1e52faa,
with itl2 of 200.

A shallow dip missed by the drawn detector
------------------------------------------

With the start values of 'Cause of the slow DC points', the CI run on a
clean clone at 114c3b3 read 8.42 mV for ``dip_shallow_open`` at slow, the
only row that failed there. A scratch run of that deck with the detector's
nodes written out showed the cause. When vdd falls to 1.0 V in 1 us, the
64 gates of the replica stack, all at vdd, pull detect down to 0.41 V, and
with the stack off at 1.0 V only the detector's two mirror fingers pull it
back up. On the extracted core detect carries 61.5 fF of wiring (15 fF of
it to good, whose fall feeds back onto it), so it reached only 0.46 V
within the 200 us, and good stayed high. On the schematic core the same
deck took detect to vdd within the dip, and the timer emptied. The rising
edge at the end of the dip is meant to empty the timer when the detector
has had no time, but its kick reached only 0.467 V at slow, since the kick
node carries 103 fF of wiring against the 8 x 8 um MIM, and a single
0.42 x 1 um lvt NMOS passes too little at that gate.

Scratch runs of the extracted netlist at slow (the deck of that CI run,
timer and detector written out), changing one part at a time:

- the detect-to-good wiring capacitance moved to ground: detect 0.50 V at
  the end of the dip, good high;
- four detector mirror fingers in place of two: detect 0.47 V, good high;
- the kick NMOS ten times wider: kick 0.449 V, timer full;
- the supply kick's MIM 16 x 16 um: kick 0.551 V, bypass gate up to
  0.93 V, timer not emptied;
- MIM 12 x 12 um and four fingers: kick 0.518 V, timer full;
- MIM 16 x 16 um and two fingers: kick 0.543 V, the timer emptied, the
  bypass closed and re-armed; with four fingers, the same.

More mirror current also raises the rising trip, whose 3-sigma figure at
slow is 1.453 V against 1.50 V. The core now has the supply kick's MIM at
16 x 16 um and two fingers on its discharger (``xschem/gen_core.py``,
SUPPLY_KICK_CAP and SUPPLY_KICK_FINGERS, and the layout script); the
detector's own reach is unchanged. wander_volt_core ended SIGNOFF PASS
with it (DRC clean, LVS match), and ``signoff sim`` of benches ``dip`` and
``ramp`` at tt, slow and fast read 0.0139 mV for ``dip_shallow_open`` at
slow.

The larger kick also holds the timer empty longer after a full power-up
ramp: at slow the bypass opened 5.02 ms after a 100 us ramp against
1.91 ms before, and after a 10 us ramp so late that the run, which ended
10 ms after the supply's final value, held less than 5 ms past the
opening. A faster pull-down on the kick node restores the timing and loses
the dip (scratch runs of the extracted netlist at slow with two and four
pull-down natives: the bypass opened at 2.87 and 1.90 ms after the 100 us
ramp, and ``dip_shallow_open`` read 5.89 and 1.89 mV). The pull-down stays
one native, vref settles as before (the bypass closed leaves vfilt on
vcore), and benches ``ramp`` and ``dip`` now run 15 ms past the supply's
final value.

Crossings on the supply-good core
---------------------------------

``make crossings`` first ran on the changed core (bench inputs as at
8446f92) beside the CI run of 452ac04, at the lowest priority, and took
105 minutes; bench ``core`` at sf_cold, which runs at reltol 1e-5, did not
finish within signoff's 30 minutes there and ran again alone. The 300
mismatch samples of ``make mismatch`` were started three times in that
period and stopped unfinished for want of time.

The record in doc/crossings.rst now comes from runs with nothing else on
the machine: ``make mismatch`` at 8734e70 (300 samples, 29.2 minutes with
eight at a time; vref after the search 0.69564 to 0.70111 V, sigma
0.916 mV, every sample within the window, largest code step 0.7354 to
0.8382 %), and ``make crossings`` at 54469a0 (28.7 minutes with eight at a
time, and 2.8 minutes for the process statistics: 100 of 100 trimmed,
0.69917 V, sigma 0.90 mV). Between the two only benches changed (``stab``
and ``ramp``, below) and the circuit did not. The crossings at 609b993,
between them, gave the same failures and found the 10 ms ramp's
time-step error (Time step of the supply events).

A 1 ms ramp at sf, 0 C (open)
-----------------------------

In the crossings at ee9632a, and again at 54469a0, the 1 ms ramp at sf,
1.8 V, 0 C left vref 1.83 % low over the tail and read vfilt 12.99 mV off
vcore at 0.547 ms. The
deck of that run, run again with the detector's nodes written out, shows
why. From 0.3 to 0.6 ms, with vdd at 0.54 to 1.08 V, detect sits near vcore
(then below 0.1 V), so good follows vdd, bad stays low and the timer is not
held: it charges to 0.32 V by 0.6 ms. good first dips (0.985 V at 0.7 ms,
vdd 1.26 V) but bad never rises, the timer reaches vdd and the bypass gate
falls between 0.7 and 0.8 ms (0.547 ms is where vcore, rising to 0.718 V,
lifted the switches' threshold past the gate). At 0.8 ms vfilt was
16.6 mV below vcore and then climbed through the ladder, still 1.8 mV
short at 15 ms. So before the core's current flows the detector reads the
supply good; it needs a power-up default of bad. None is built, and
signoff/pending lists the case (crossings_ramp_1m_sf_cold).

The bypass opening late at fs, 0 C (open)
-----------------------------------------

In the crossings at fs, 1.8 V, 0 C the bypass opens so late after power-up
that the ramps of 10 us, 100 us and 1 ms end less than 5 ms after it, and
benches ``idd`` and ``startup`` (code 0) read it closed. The deck of the
10 us ramp there (crossings at 54469a0, core extracted), run again with
the timer, the supply kick's node and the detector written out, shows why.
The detector reads good from 5 us on and bad stays low, so the timer is
not held by the supply condition. The supply kick's node rises to 1.61 V
with the supply and then falls almost in a straight line, about 0.13 V per
ms (1.45 V at 1 ms, 0.86 V at 5 ms, 0.34 V at 9 ms): its only pull-down is
the native with its gate on vss, whose zero-VGS current there, about 80 pA
on the 16 x 16 um MIM (near 0.5 pF) and its wiring, sets that slope. While
the node stays above about 0.35 V the two lvt fingers hold the timer empty
against its mirror; the timer leaves zero near 9 ms and nears vdd by 11
ms, and the bypass gate falls through the switches' threshold at 11.25 ms,
11.24 ms after the supply reached 1.8 V. The test-mode kick, on an 8 x 8
um MIM with the same native, is empty by 3.5 ms. vfilt sat on vcore
throughout, and vref is right; what fails is the time the filter stays
bypassed. A pull-down that scales with the core's current and still holds
the kick through the end of a shallow dip at slow (see A shallow dip
missed by the drawn detector) is not built; signoff/pending lists the case
(crossings_rearm_fs_cold).

Loop gain probed too high at fs, 0 C
------------------------------------

In the crossings at ee9632a and again at 8734e70 (run with a test file
edited and not yet committed; core extracted), bench ``stab`` stopped at
fs, 1.8 V, 0 C with 200 nA of load: "loop gain measure failed". The deck
of the second run, run again with the kit's spinit and the phase at the
sweep's first point printed, gave a DC gain of 122 dB, a unity-gain
frequency of 647 Hz and a phase of -94.9 degrees there (85.1 degrees of
margin), but a phase of -11.6 degrees at 100 uHz, where the bench's sign
check allows 10. The loop's gain put its dominant pole below the sweep's
start, so the check read the pole's phase as a probe of the wrong sign.
The sweep now starts at 10 uHz (phase -1.2 degrees there); its points
above 100 uHz fall where they did, so every figure at the other corners
stays the same (the two runs without load at fs, 0 C read 63.4 and 61.7
degrees both ways).

Time step of the supply events
------------------------------

Benches ``ramp`` and ``dip`` run with a largest time step of 1 us, and
ramps of 10 ms and longer with 2.5 us. The decks of ``signoff sim`` at
609b993 (the 1 ms ramp and both stalls at slow and fast, and the crossing
runs at sf, 1.8 V, 27 C; core extracted, other blocks on schematics) ran
again with ngspice and the kit's spinit, the largest step changed and
nothing else, and bench ``ramp``'s post read each. With the step quartered
the verdict of every row is the same:

.. list-table::
   :header-rows: 1

   * - Event
     - Corner
     - vfilt less vcore at the opening, step / quartered (mV)
     - Largest error of the tail, step / quartered (%)
   * - 1 ms ramp
     - slow
     - 0.0137 / 0.0138
     - 0.1233 / 0.1234
   * - 1 ms ramp
     - fast
     - 0.0094 / 0.0098
     - 0.0003 / 0.0003
   * - stall 1 (50 mV below the switches' threshold)
     - slow
     - 0.0417 / 0.0419
     - 0.1859 / 0.1871
   * - stall 1
     - fast
     - 0.0051 / 0.0051
     - 0.0003 / 0.0003
   * - stall 2 (20 mV above the rising trip)
     - slow
     - 0.0155 / 0.0155
     - 0.0602 / 0.0608
   * - stall 2
     - fast
     - 0.0075 / 0.0058
     - 0.0008 / 0.0008

Ramps of 10 ms and longer ran with a 10 us step until the crossings at
609b993, where the 10 ms ramp at sf, 1.8 V, 27 C read 1.4749 mV at the
opening (0.0348 mV at ee9632a, same circuit). The bypass gate falls in
about 50 us and kicks vcore by a few mV as it does; at 10 us that fall
took five steps, and the opening was read on the kick. The same deck gave
0.2307 mV with 2.5 us, 0.2527 mV with 1 us and 0.2522 mV with 0.625 us
(the tail 0.0123, 0.0109, 0.0108 and 0.0108 %), and the 100 ms ramp there
0.4226 mV with 10 us, 0.2855 mV with 2.5 us and 0.2647 mV with 0.625 us.
The bench now takes 2.5 us for them, and the crossings ran again with it.

Model sweep stopped on a relative folder
----------------------------------------

``make model-sweep`` at 734e4c2 stopped at its first model run: iverilog
could not write build/model-sweep/runs/nominal_tt.vvp. The model runner
(bench/model.py) runs iverilog and vvp inside the run folder but named
their files by the folder's path as given, and ``make`` gives a relative
one, so the path was taken twice. Bench ``model`` under signoff had not
met it, since signoff gives an absolute folder. The runner and the deck
runner now take the folder's absolute path, and a test runs the model in a
relative folder (tests/test_model.py).

Divider of the specified gain-of-two buffer
-------------------------------------------

The specification asks for a non-inverting buffer of gain two whose
feedback divider is two identical diode-connected pfet_01v8_hvt, each in
its own well. We run the core at the target and close the buffer at unity
gain instead (the design review, findings 1 and 28). The divider was
simulated on its own to put numbers on that choice.

Bench ``divider`` (bench/study/divider.sp, configuration
bench/study/study.toml) was run by ``make studies`` at commit ba33ae3 at
tt, slow and fast; it took 11 s with two runs at a time. The deck sweeps
0, 27 and 70 C itself at each corner. Every device is on the kit's models
(schematic level), with the bias and buffer cells on their schematics.

- Each divider device is a pfet_01v8_hvt of the load's geometry (65.5 um by
  0.4 um, two fingers), body on its own source, with its own junction
  areas. Its well is drawn as the load's (5 um across, the fingers plus
  1.2 um at each end), 5 um by 35.2 um (176 um2, 80 um of perimeter), and
  its junction to the substrate is the kit's n-well diode
  (sky130_fd_pr__model__parasitic__diode_pd2nw) with that area and
  perimeter.
- The top is driven through 1 kohm with the 10 pF load on it. The tap is
  loaded by the buffer's own non-inverting input (the buffer at unity gain
  with its bias cell) and 10 fF of wiring.
- The top steps from 0 V to the target with a 10 us edge. The settling
  time is counted from the step to the last crossing of a band of 1 % or
  0.05 % about the tap's own final value. The ratio error is that final
  value less half the top.
- The configuration's floor (gmin 1e-15 S, and 1e15 ohm from every node to
  ground) was lowered to gmin 1e-16 S and 1e17 ohm in a second run, since
  at 0 C the divider's own conductance is only tens of femtosiemens.

Current per square of the diode-connected device (fA per W/L):

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - L 0.4 um at 0.2 V (fA)
     - L 0.4 um at 0.35 V (fA)
     - L 0.15 um at 0.35 V (fA)
     - L 1 um at 0.35 V (fA)
   * - tt
     - 0
     - 0.0056
     - 0.407
     - 110
     - 0.022
   * - tt
     - 27
     - 0.108
     - 6.5
     - 1.47e+03
     - 0.398
   * - tt
     - 70
     - 6.31
     - 222
     - 3.71e+04
     - 22.2
   * - slow
     - 0
     - 0.00306
     - 0.166
     - 12.6
     - 0.0127
   * - slow
     - 27
     - 0.0501
     - 2.84
     - 194
     - 0.193
   * - slow
     - 70
     - 3.25
     - 107
     - 6.14e+03
     - 11.9
   * - fast
     - 0
     - 0.0118
     - 1.01
     - 1e+03
     - 0.0434
   * - fast
     - 27
     - 0.24
     - 15
     - 1.1e+04
     - 0.834
   * - fast
     - 70
     - 12.7
     - 466
     - 2.07e+05
     - 42.1

The divider at targets of 0.4 and 0.7 V (0.2 and 0.35 V a device). At
vref the error is twice the tap's, with the opposite sign.

.. list-table::
   :header-rows: 1

   * - Target (V)
     - Corner
     - Temperature (C)
     - Divider current (fA)
     - Well leakage (fA)
     - Tap less half the top (mV)
     - Same, floor lowered (mV)
     - Settling to 1%
     - Settling to 0.05%
   * - 0.4
     - tt
     - 0
     - 0.516
     - 0.181
     - -25.1
     - -0.5
     - 12.1 s
     - 20.5 s
   * - 0.4
     - tt
     - 27
     - 16.7
     - 0.902
     - -2.22
     - -0.796
     - 1 s
     - 1.87 s
   * - 0.4
     - tt
     - 70
     - 890
     - 308
     - -6.54
     - -6.51
     - 19.3 ms
     - 51.6 ms
   * - 0.4
     - slow
     - 0
     - 0.245
     - 0.163
     - -43.4
     - -1.72
     - 16.8 s
     - 39.2 s
   * - 0.4
     - slow
     - 27
     - 7.24
     - 0.899
     - -5.03
     - -1.84
     - 2.14 s
     - 3.81 s
   * - 0.4
     - slow
     - 70
     - 402
     - 308
     - -13.3
     - -13.3
     - 35.9 ms
     - 54.9 ms
   * - 0.4
     - fast
     - 0
     - 1.4
     - 0.194
     - -12
     - -0.0889
     - 6.07 s
     - 12.5 s
   * - 0.4
     - fast
     - 27
     - 38.3
     - 0.903
     - -0.992
     - -0.35
     - 444 ms
     - 829 ms
   * - 0.4
     - fast
     - 70
     - 1.93e+03
     - 308
     - -3.15
     - -3.14
     - 9.65 ms
     - 26.7 ms
   * - 0.7
     - tt
     - 0
     - 65.5
     - 0.356
     - -0.608
     - -0.0118
     - 166 ms
     - 339 ms
   * - 0.7
     - tt
     - 27
     - 1.06e+03
     - 1.06
     - -0.0536
     - -0.0133
     - 11.4 ms
     - 19.1 ms
   * - 0.7
     - tt
     - 70
     - 3.62e+04
     - 310
     - -0.179
     - -0.177
     - 0.412 ms
     - 0.647 ms
   * - 0.7
     - slow
     - 0
     - 26.1
     - 0.355
     - -1.5
     - -0.0352
     - 430 ms
     - 877 ms
   * - 0.7
     - slow
     - 27
     - 463
     - 1.06
     - -0.124
     - -0.0316
     - 26.9 ms
     - 47.1 ms
   * - 0.7
     - slow
     - 70
     - 1.73e+04
     - 310
     - -0.374
     - -0.371
     - 0.857 ms
     - 1.43 ms
   * - 0.7
     - fast
     - 0
     - 165
     - 0.356
     - -0.242
     - -0.00534
     - 61.9 ms
     - 122 ms
   * - 0.7
     - fast
     - 27
     - 2.46e+03
     - 1.06
     - -0.0235
     - -0.00527
     - 4.81 ms
     - 8.08 ms
   * - 0.7
     - fast
     - 70
     - 7.61e+04
     - 310
     - -0.0847
     - -0.0841
     - 0.208 ms
     - 0.541 ms

What the figures mean for the buffer:

- At a 0.7 V target the tap takes 62 to 430 ms to settle to 1 % at 0 C
  and 5 to 27 ms at 27 C, against the 2 ms that the specification allows
  from the supply ramp to vref within 1 %. At a 0.4 V target it takes
  seconds.
- At 70 C the bottom device's well leaks 308 fA into the substrate. At a
  0.4 V target that pulls the tap down by 3.2 to 13.3 mV, so vref rises by
  6 to 27 mV, and between 0 and 70 C the error changes by 12 mV at tt and
  23 mV at slow (430 and 830 ppm/C of 0.4 V). At a 0.7 V target the
  divider is good to 0.4 mV at the tap with the floor lowered, and drifts by at most 0.7 mV at vref
  (14 ppm/C at slow), but each device then sits at 0.35 V, which is where
  the core itself would have to run.
- At 0 C the configuration's floor, not the circuit, sets most of the
  error (-25 mV against -0.5 mV at tt, 0.4 V). The operating point and the
  transient's final value differ by up to 95 uV there, about the width of
  the 0.05 % band at 0.2 V, so the 0.05 % times at 0.4 V and 0 or 27 C are
  resolved only to that band.

The divider misses the 2 ms start-up time at 0 and 27 C at every corner
and target, by up to two orders at 0.7 V and up to four at 0.4 V, and at
the low end of the range it breaks the TC box by its well leakage alone. We keep the unity-gain buffer with the core at 0.700 V. The
core at half the target, the diodes' mismatch and the stability of a
gain-of-two loop with this feedback network were not simulated here.

Notes from the runs:

- The ammeters of the first deck sat on nodes held at the divider's
  voltage, and the simulator's 1 fS from each node to ground added up to
  a femtoamp to every reading. They now sit on grounded nodes.
- With the trapezoidal rule the tap rang by picoamps once the time steps
  grew to seconds, and the run ended 0.3 mV away from the operating point.
  The deck integrates with Gear.
- With the floor at gmin 1e-17 S the operating point at 0 C did not
  converge and a transient ran for over 12 minutes; 1e-16 S runs in
  seconds.

Second trim for the temperature coefficient
-------------------------------------------

The width trim tilts vcore as it shifts it, so where process moves the
zero-TC point away from 0.700 V a value trim alone cannot hold the TC
(the architecture, section Beyond the specification, and the design
review, finding 34). We simulated two second knobs on transistors and set
a gain trim against them.

Benches ``trim_codes``, ``trim_length`` and ``trim_flavour``
(bench/study/trim_*.sp with bench/study/core_array.spice) sweep code 0
to 63 and every knob setting at 27 C and from 0 to 70 C in 10 C steps, at
tt, ss, ff, sf and fs with 1.8 V. bench/study/trim_solve.py solves both
knobs together from those sweeps. All were run by ``make studies`` at
commit ba33ae3 (56 s with two runs at a time). The decks hold the core's
DC path only, on schematic devices without wiring: the 5 base units and
the binary groups of natives (one kit device with the instance multiplier
a group, so without mismatch), the trim switches and their inverters, and
the load with its copy and the timer's diode. At tt this replica gives
0.6987 V at code 13 and a zero-TC point of 0.7024 V, against 0.6975 V and
0.7013 V for the extracted cell (bench ``core``, ``signoff sim`` at tt,
commit 9a977b4). At sf it gives 0.7828 V at code 13 against a zero-TC
point of 0.7821 V.

The candidates:

- Length select (``trim_length``): eight pfet_01v8_hvt loads of 164
  squares at L of 0.25, 0.3, 0.35, 0.4, 0.45, 0.55, 0.7 and 1.0 um, one of
  them switched to vss at its drain by an nfet_01v8. Knob 3 is the cell's
  load. The number of squares is held, so the knob moves the threshold by
  roll-off and leaves the log W/L term alone.
- pfet_01v8 segments (``trim_flavour``): four standard-threshold segments
  of 2, 4, 8 and 16 um at L 0.4 um beside the hvt load, each switched at
  its drain. Knob 0 is the cell. They can only lower vcore.
- Gain trim: the core of ``trim_codes`` followed by a gain of 0.85 to 1.20
  in 64 steps. The gain is applied by the solver, not simulated. Since vfilt
  takes no DC load and a follower cannot attenuate, it needs an xhigh_po
  divider behind a second amplifier. The divider is costed at 10 nA from
  the highest vref that a corner gives, at 2 kohm a square, 0.35 um wide
  on a 1.25 um pitch.

The mismatch is 15 mV (3 sigma) on vcore, as a shift without tilt, which
is how a threshold offset of the load acts. The solver runs the search at
27 C as the trim logic does (a bit is kept while vcore stays at or below
0.700 V). With one tester temperature it picks the knob from vcore at
code 13: the die is taken to be tt with its zero-TC point moved by as much
as vcore at code 13 moved. With two temperatures the tester sees the TC
after the search at every knob setting and keeps the best one in the
window.

The r of the width trim is 0.30 at code 13 at tt (tilt over 0 to 70 C per
shift at 27 C), above the plan's hand estimate of 0.23.

Untrimmed vcore at 27 C against the zero-TC point, knob at the cell's
setting (bench ``trim_codes``):

.. list-table::
   :header-rows: 1

   * - Corner
     - vcore at code 13, 27 C (V)
     - Zero-TC point (V)
     - Difference (mV)
   * - tt
     - 0.6987
     - 0.7024
     - +3.7
   * - ss
     - 0.7032
     - 0.7086
     - +5.3
   * - ff
     - 0.6943
     - 0.6958
     - +1.5
   * - sf
     - 0.7828
     - 0.7821
     - -0.6
   * - fs
     - 0.6092
     - 0.6165
     - +7.3

Knob and code with one tester temperature, the vref at 27 C that the
search leaves and the box TC over 0 to 70 C in ppm/C. Entries outside the
window or over 100 ppm/C are marked.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mismatch (mV)
     - Length select (knob / code: vref, ppm/C)
     - pfet_01v8 segments
     - Gain trim (step / code)
   * - tt
     - -15
     - 5 / 11: 0.6998 V, 26.6
     - 0 / 25: 0.6995 V, 75.8
     - 30 / 15: 0.6984 V, 5.0
   * - tt
     - +0
     - 3 / 13: 0.6996 V, 19.4
     - 0 / 13: 0.6987 V, 22.7
     - 26 / 15: 0.6981 V, 4.9
   * - tt
     - +15
     - 1 / 22: 0.6990 V, 7.9
     - 0 / 6: 0.6987 V, 114.0 (over 100)
     - 22 / 15: 0.6971 V, 4.8
   * - ss
     - -15
     - 4 / 16: 0.6994 V, 25.2
     - 0 / 21: 0.6994 V, 34.8
     - 29 / 15: 0.6991 V, 12.8
   * - ss
     - +0
     - 2 / 16: 0.7000 V, 27.9
     - 0 / 11: 0.6997 V, 52.4
     - 25 / 15: 0.6986 V, 12.5
   * - ss
     - +15
     - 1 / 15: 0.7000 V, 71.4
     - 4 / 29: 0.6995 V, 197.4 (over 100)
     - 21 / 15: 0.6974 V, 12.3
   * - ff
     - -15
     - 5 / 11: 0.6985 V, 7.8
     - 0 / 29: 0.6992 V, 122.1 (over 100)
     - 31 / 15: 0.6977 V, 12.3
   * - ff
     - +0
     - 3 / 15: 0.6986 V, 12.0
     - 0 / 16: 0.6991 V, 21.4
     - 27 / 15: 0.6976 V, 12.0
   * - ff
     - +15
     - 1 / 33: 0.6997 V, 102.2 (over 100)
     - 0 / 8: 0.6992 V, 74.7
     - 23 / 15: 0.6967 V, 11.8
   * - sf
     - -15
     - 0 / 5: 0.6989 V, 203.6 (over 200)
     - 3 / 0: 0.6946 V, 88.4
     - 10 / 15: 0.6983 V, 23.6
   * - sf
     - +0
     - 0 / 1: 0.6985 V, 308.9 (over 200)
     - 3 / 0: 0.7096 V, 86.5
     - 7 / 15: 0.6988 V, 23.1
   * - sf
     - +15
     - 0 / 0: 0.7081 V, 340.4 (over 200)
     - 3 / 0: 0.7246 V, 84.7 (out of window)
     - 4 / 15: 0.6987 V, 22.7
   * - fs
     - -15
     - 7 / 63: 0.6872 V, 119.3 (out of window)
     - 0 / 63: 0.6345 V, 222.0 (out of window)
     - 57 / 15: 0.6969 V, 28.8
   * - fs
     - +0
     - 7 / 57: 0.6996 V, 99.2
     - 0 / 63: 0.6495 V, 216.9 (out of window)
     - 52 / 15: 0.6974 V, 28.1
   * - fs
     - +15
     - 7 / 31: 0.6993 V, 11.6
     - 0 / 63: 0.6645 V, 212.0 (out of window)
     - 47 / 15: 0.6970 V, 27.4

With two tester temperatures the length select does better at ss and ff
(at most 46 ppm/C) and no better at sf or fs. The pfet_01v8 segments then
hold sf at 49, 87 and 177 ppm/C. The gain trim stays within 5.5 ppm/C at
every corner, against 29 ppm/C with one temperature. With the width trim
alone and the knob left at the cell's setting, a shift of +15 mV at tt
already gives 110 to 114 ppm/C.

.. list-table::
   :header-rows: 1

   * - Candidate
     - r of one step (tt, code 13)
     - Added area
     - Divider
     - Supply
     - Corners held, one temperature, +-15 mV
   * - Length select
     - 0.058 (median), -0.20 to 0.16
     - 380 um2 of gate (seven loads, eight switches)
     - none
     - core only, 7 to 66 nA at the trimmed point
     - tt, ss, ff (one entry over 100 ppm/C); fs at 0 and +15 mV; not sf
   * - pfet_01v8 segments
     - -0.23 (median), -1.2 to 2.0
     - 16 um2 of gate
     - none
     - core only, 6 to 49 nA at the trimmed point
     - tt, ss, ff (three entries over 100 ppm/C); sf at -15 and 0 mV; not fs
   * - Gain trim
     - near 0 (a gain scales a flat curve)
     - about 18,400 um2 of xhigh_po (estimate) and a second amplifier
     - 42,000 squares at 10 nA
     - core, plus 10 nA and about 116 nA for the amplifier
     - every corner and shift, at most 29 ppm/C

What the study gives the next step:

- Only the gain trim holds all five corners with the 100 ppm/C aim and
  the 15 mV shift, and it does so with one tester temperature. It costs
  about as much area in xhigh_po as a large block, a second amplifier and
  about 126 nA, some 75 % on top of the supply current at tt.
- Neither load knob as drawn covers both sf and fs. The length select
  reaches fs (except at -15 mV, where the longest load leaves 0.687 V) but
  its shortest load does not bring sf's zero-TC point down to 0.700 V. The
  pfet_01v8 segments hold sf up to a shift of 0 mV and cannot raise vcore
  for fs. A load knob re-centred at tt, with shorter lengths or
  standard-threshold segments towards sf and the longer lengths towards fs,
  is the candidate for the next round. Its steps must be drawn as wide
  devices, since narrow segments carry far more current per square than
  wide ones in the kit's models (the median r of the segments hides steps
  from -1.2 to 2.0).
- Untrimmed vcore at 27 C predicts the zero-TC point: the difference
  between them stays within 4.3 mV of tt's over the five corners, which
  leaves about 1.3 mV of tilt after the width trim (26 ppm/C). For process
  and for a mismatch that shifts vcore without tilt, one tester
  temperature is enough. A mismatch in the natives' current acts like a
  width code instead and moves the zero-TC point not at all, so the
  one-temperature flow would misplace the knob by up to 15 mV and leave
  about 4.5 mV of tilt (90 ppm/C), an estimate from the width trim's r that
  was not simulated. Two temperatures remove that.
- sf and fs stay out of the locked corners until a knob holds both.

Not run: mismatch samples (the shift above stands in for them), the
extracted core, supplies other than 1.8 V, and the gain trim's divider and
amplifier on transistors.
