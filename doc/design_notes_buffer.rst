Buffer output stage and noise
=============================

The buffer keeps its PMOS lvt input pair and NMOS common-source output
(M7), and its pull-up (M6) is now driven by the loop through a class-AB
control. The first stage drives M7's gate (first) directly. Two bias units
(M8, M18) flow into M6's gate (gp), through the floating pair M10 and M11
into first, and out again through M9. The gate drives of M6 and M11 add up
to the two diode drops of M15 and M16, and those of M7 and M10 to those of
M14 and M13, so the quiescent current is a fixed multiple of the bias unit
at every corner. When vref must source, first and gp fall together, M6
takes the load and M7 keeps about half its idle current. The NMOS mirror
(M4, M5) is 8 um by 20 um per device, so that its flicker noise is no
longer the largest source.

All figures below are on the schematic, from ``signoff sim`` runs of the
named benches at tt, slow and fast.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - slow
     - fast
   * - Load sourced with vref within 1% (``buffer``, source_na)
     - 41 uA
     - 20 uA
     - 66 uA
   * - Buffer standing current (``buffer``, standing_na)
     - 116 nA
     - 13.4 nA
     - 1.21 uA
   * - Supply current, test off, code 63 (``idd``)
     - 0.167 uA
     - 0.018 uA
     - 2.00 uA
   * - Phase margin, worst of mux off and on, 0 and 200 nA (``stab``)
     - 57.4 deg
     - 58.0 deg
     - 56.2 deg
   * - Buffer settling after the ramp (``buffer``)
     - 90 us
     - 112 us
     - 81 us
   * - vref noise 0.1 to 10 Hz (``noise``, estimate from .noise)
     - 9.9 uV rms
     - 10.0 uV rms
     - 10.0 uV rms
   * - vref noise 10 Hz to 100 kHz (``noise``, estimate from .noise)
     - 198 uV rms
     - 196 uV rms
     - 82 uV rms

The supply current at the fast corner stays above the 1 uA aim, because
every bias current follows the native's zero-VGS current. The noise from
10 Hz to 100 kHz is higher than the first circuit's 146 uV rms at tt (a
figure from the review decks, not from bench ``noise``), see the last note.

Unit ratios by width were wrong
-------------------------------

The first class-AB try took its pull-up current (one bias unit) from
pbias_ota and its matching sink from the NMOS mirror at a quarter of its
width. The buffer came out 7.4 mV low at tt (scratch deck). A scratch
sweep showed that a pfet_01v8 of 16 um by 4 um carries 3.4 times the
current of a 2 um device at the same gate drive, and 5.3 times with eight
fingers, because the kit's models bin narrow devices apart. The source and
the sink are now copies of the same 2 um unit (M8, M18 against M12, M19),
and M9 has the geometry of its reference M14. The offset is 0.2 to 0.5 mV
at every corner (bench ``buffer``).

vbp stack out of headroom at the slow corner
--------------------------------------------

With pfet_01v8 for M11 and M16, vbp sat at 0.06 V at ss, 1.6 V, 0 C
(scratch deck), so its sink M17 left saturation. M11 and M16 are
pfet_01v8_lvt, each in its own well on its source, which puts vbp at
0.49 V there.

Phase margin of 32 degrees with a small idle current
----------------------------------------------------

At 23 nA of idle current in the output stage at tt, the second pole sat
too close to the crossover and the margin was 32 degrees (scratch
loop-gain deck). A wider M6 made it worse, because its gate capacitance
slows gp. The idle current was raised to about 60 nA and M6 kept at
moderate width, which gives 57 degrees at tt in bench ``stab``.

Buffer settling of 3 ms at the slow corner
------------------------------------------

A 2 pF MIM from vdd to vbp, tried in order to filter vbp's noise, followed
the supply ramp and then had to discharge through M17 at half a nanoamp.
Settling took 3.03 ms at slow (bench ``buffer``). A 4.2 pF Miller capacitor
tried at the same time cost another 150 us. The vbp capacitor is gone and
the Miller capacitor is back to 2.9 pF (112 us at slow).

Noise from 10 Hz to 100 kHz
---------------------------

The flicker noise fell from 41 uV rms (the first circuit) to about 10 uV
rms. Above a few kilohertz, though, the class-AB control adds noise. The
bias units into gp see about 1/gm of M10 and M11, so their noise becomes
a gate voltage on M6, which the loop no longer suppresses near its
crossover. With one bias unit the figure was 237 uV rms at tt (scratch
deck of buffer and bias alone). Two units brought it to 185 uV rms there
and 198 uV rms in bench ``noise``. A capacitor from gp to first gave 145
uV rms but took the margin to 54 degrees (scratch deck), and was not kept.

Box TC after the change
-----------------------

Bench ``tc`` gives 19.0 ppm/C at tt, 59.3 ppm/C at slow and 13.0 ppm/C at
fast, against 6.9 and 21.8 ppm/C (tt, slow) with the first circuit's
buffer. Both stay within the specification's 200 ppm/C and the 100 ppm/C
stretch. The buffer's offset moves from 0.16 mV to 0.48 mV between the
corners (bench ``buffer``), and its drift over temperature is the likely
cause. Its split between the mirror and the class-AB sink has not been
measured yet.
