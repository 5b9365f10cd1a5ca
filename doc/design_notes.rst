Design notes
============

Failures met while the first cut was built, each with its cause and fix.
All figures are on the schematic. Where a note names a bench, the figure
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
