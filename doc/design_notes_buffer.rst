Buffer output stage and noise
=============================

The buffer keeps its PMOS lvt input pair and NMOS common-source output
(M7), and its pull-up (M6) is driven by the loop through a class-AB
control. The first stage drives M7's gate (first) directly. Two bias units
(M8, M18) flow into M6's gate (gp), through the floating pair M10 and M11
into first, and out again through M9. The gate drives of M6 and M11 add up
to the two diode drops of M15 and M16, and those of M7 and M10 to those of
M14 and M13, so the quiescent current is a fixed multiple of the bias unit
at every corner. When vref must source, first and gp fall together, M6
takes the load and M7 keeps about half its idle current. The NMOS mirror
(M4, M5) is 8 um by 20 um per device, so that its flicker noise is no
longer the largest source.

A 3.5 pF MIM from gp to vdd (C2, 42 um by 42 um, gp on the top plate) holds
M6's gate drive still above a few kilohertz. The class-AB control then
sets M6's current only where the loop gain is large, and neither the
supply nor the noise of the bias chain reaches vref through M6 near the
crossover. Above that pole M7 alone drives the output, so the output
devices are 1.5 times wider than before (M6 12 um, M7 6 um, 89 nA idle at
tt) and the Miller capacitor is 6.7 pF (58 um by 58 um), which puts the
crossover at half its old frequency and keeps the margin near 60 degrees.

All figures below are on the schematic of the buffer with the core
extracted, from ``signoff sim`` runs of the named benches at tt, slow and
fast, at commit d9f4e33. The notes compare them with the same runs at
commit e8e33db, whose buffer is the one before C2.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - slow
     - fast
   * - vref's least supply rejection, 10 Hz to 1 MHz (``psr``, vref_worst_db)
     - 44.2 dB at 55 kHz
     - 44.1 dB at 9.5 kHz
     - 43.0 dB at 288 kHz
   * - Supply rejection at vfilt, 100 kHz (``psr``, psr_100k_db)
     - 53.4 dB
     - 54.9 dB
     - 60.3 dB
   * - vref noise 10 Hz to 100 kHz (``noise``, estimate from .noise)
     - 96.1 uV rms
     - 77.1 uV rms
     - 97.1 uV rms
   * - vref noise 0.1 to 10 Hz (``noise``, estimate from .noise)
     - 19.3 uV rms
     - 15.0 uV rms
     - 12.0 uV rms
   * - Phase margin, worst of mux off and on, 0 and 200 nA (``stab``)
     - 60.9 deg
     - 59.1 deg
     - 61.9 deg
   * - Crossover, lowest of the four (``stab``)
     - 9.1 kHz
     - 1.21 kHz
     - 75 kHz
   * - Buffer settling after the ramp (``buffer``)
     - 92 us
     - 127 us
     - 79 us
   * - Buffer standing current (``buffer``, standing_na)
     - 150 nA
     - 17.0 nA
     - 1.58 uA
   * - Supply current, test off, code 63 (``idd``)
     - 0.200 uA
     - 0.021 uA
     - 2.36 uA
   * - DC load with vref within 1%, whole circuit (``load``, source_na)
     - 61.4 uA
     - 30.7 uA
     - 97.6 uA
   * - Fall of vref, load 0 to 200 nA in 1 us (``load``)
     - 74 mV
     - 194 mV
     - 7.9 mV
   * - vref back within 1% after that step (``load``)
     - 51 us
     - 433 us
     - 3.5 us

The load figures are judged against vref's DC value at the same load,
from the bench's own DC sweep. The supply current at the fast corner stays
above the 1 uA aim, because every bias current follows the native's
zero-VGS current, and the wider output stage adds 34 nA at tt and
0.37 uA at fast.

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
C2 later brought the figure under the aim (see the last notes).

Box TC after the change
-----------------------

Bench ``tc`` gives 19.0 ppm/C at tt, 59.3 ppm/C at slow and 13.0 ppm/C at
fast, against 6.9 and 21.8 ppm/C (tt, slow) with the first circuit's
buffer. Both stay within the specification's 200 ppm/C and the 100 ppm/C
stretch. The buffer's offset moves from 0.16 mV to 0.48 mV between the
corners (bench ``buffer``), and its drift over temperature is the likely
cause. Its split between the mirror and the class-AB sink has not been
measured yet.

vref's supply rejection fell to 30 dB at the crossover
------------------------------------------------------

Bench ``psr`` gave vref's least rejection as 33.9 dB at 29 kHz at tt and
30.5 dB at 4.6 kHz at slow, both at the loop's crossover. There M6's gate
drive followed the supply only through vbp and the source of M11, and vbp
lagged the supply by 6% at 3 kHz at slow (scratch AC deck). The bias
currents from pbias_ota and the sink M9 move with the supply as well, and
their paths partly cancel. Holding one bias node ideal at a time in
scratch decks moved the slow figure by -7 to +8 dB, so no single path
could be filtered on its own. C2 holds gp to vdd above a few kilohertz,
and the rejection is now 43.0 to 44.2 dB at every corner.

C2 took the margin to 30 degrees
--------------------------------

A capacitor of 1 to 4 pF from gp to vdd with the old Miller capacitor and
output gave 22 to 38 degrees (scratch loop-gain decks). Above the gp pole
M7 alone drives the output, so the second pole falls to half. A Miller
capacitor of 4.2 to 5.8 pF with the old output recovered 37 to 51 degrees,
and 9.8 pF pushed the buffer's settling at slow to 506 us (scratch decks).
The 6.7 pF Miller capacitor with 1.5 times the output width gives 59.1 to
61.9 degrees (bench ``stab``) and 127 us of settling at slow (bench
``buffer``).

Noise from the class-AB chain
-----------------------------

The per-device contributions of ``.noise`` (scratch copy of bench
``noise`` at tt) put 43% of the 195 uV rms on M14, M10 and M13. Their noise
moves M10's current, which reaches M6's gate through the 20 Mohm that gp
sees. C2 shunts gp above its pole, and the figure is 96.1 uV rms at tt,
77.1 at slow and 97.1 at fast (bench ``noise``). A larger Miller capacitor
alone left it at 187 uV rms, and a wider M11 at 192 uV rms (scratch decks).

Oscillation after a load step at slow
-------------------------------------

With the buffer before C2, a load step from 0 to 200 nA in 1 us at slow
left vref oscillating between 0.677 and 0.726 V at about 4 kHz, still
outside 1% at 2.5 ms (bench ``load``), and at tt the ramp to 40 uA rang
between 0.654 and 0.782 V while the load passed 5 to 10 uA. The loop gain
at 1 to 10 uA of DC load showed 72 to 79 degrees at tt and fast, and 81
degrees at 1 uA at slow (scratch loop-gain deck, whose operating point
failed at 5 and 10 uA at slow), so this is a large-signal cycle, whose
mechanism we have not isolated.
With C2 the step settles in 433 us at slow and the ramp overshoots by
0.1 mV at most (bench ``load``). Row ``load_step_settle`` now holds the
step to the 2 ms of the other recoveries.

Load steps fall further with C2
-------------------------------

When vref must source more, gp now has to discharge C2 through M10, whose
current grows only as first falls. After a 0 to 200 nA step in 1 us at
slow, the Miller capacitor pulled first down with vref at once, but gp
took 20 us to fall the 180 mV that M6 needed (about 30 nA into C2), and
vref went down to 0.51 V meanwhile (scratch copy of bench ``load``). The
fall of vref for that step rose from 24 to 74 mV at tt and from 3.4 to
7.9 mV at fast, and is 194 mV at slow (bench ``load``). Even the ramp to
40 uA over 10 ms (4 nA/us) falls by 168 mV at slow within its first 45 us,
once the load passes M7's idle current of 9.3 nA, and takes about 0.6 ms
to come back (bench ``load``). At slow the gp pole lies near 260 Hz (M11
gives gp 5.8 nS), so M6 takes over from M7 at that pace whatever the edge.
We kept C2 for the rejection and the noise. The old buffer fell 63 mV for
the same step at slow before it began to oscillate (the record of bench
``load`` at e8e33db, whose post stopped on the oscillation), so neither
buffer holds 1% there, and a load that switches beside the reference
should bring its own capacitance.

DC load sweep of the whole circuit left its branch
--------------------------------------------------

A DC sweep with a current sink on vref jumped at 13.9 uA at tt to a
solution with vref at -0.21 V and vfilt at -0.04 V (scratch deck, also
with steps of 20 nA), and at 6.1 and 31.1 uA at slow and fast, each time
from a point still within 0.4% of the no-load value. A transient with
16 uA held for 100 ms at tt stayed at 0.6963 V with vfilt at its no-load
value (scratch deck), so the jump was the solver's, and the figures of
13.5, 4.2 and 31.1 uA from the first whole-circuit sweep came from such
jumps. Bench ``load`` loads vref with a
conductance in its DC sweep, which cannot hold vref below ground, and
finds 41.1, 20.6 and 65.4 uA with the buffer before C2, close to the
buffer alone.

Scratch decks need the kit's compatibility mode
-----------------------------------------------

A copy of a bench deck run with plain ngspice gave 65.4 degrees where
bench ``stab`` gave 58.9, because the kit's spinit (ngbehavior=hsa) was
not read. Scratch decks carry a .spiceinit with the kit's settings, as
bench ``model`` writes for its own decks.

Recoveries of the whole circuit with C2
---------------------------------------

Bench ``rearm`` gives 1.94 ms at slow for the dip, within its 2 ms but
with little margin, and 0.165 ms for the code step. Bench ``startup``
gives 1.07 ms at slow, and bench ``tc`` 13.1, 53.6 and 30.6 ppm/C at tt,
slow and fast. These runs are at commit d9f4e33 with the core extracted.
The sign-off run at a8e3679, with the buffer before C2, gave 1.87 ms,
0.070 ms and 0.99 ms for the same three recoveries at slow.
