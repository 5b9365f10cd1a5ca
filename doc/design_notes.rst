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
