.. ===========================================================================
.. tuning.rst   Failure notes of the tuning and settling benches
.. ===========================================================================

tuning: failure notes
=====================

The tuning bench (benches/tuning/tuning.py) drives bias_dac through kit
inverters on its code pins, with the receiver at rest, the ilo with
injection off and quad_converter as its load. Each code runs from its own
operating point, and its frequency is the mean over rising crossings 2 to 5
of the differential I output. The range ends run longer and the tail of
their settling is extrapolated. The settling bench
(benches/tuning/settling.py) writes codes through the same inverters inside
one transient. Every run below is on the schematic. The ilo and bias_dac
schematics were reworked while the benches were built, so the runs name the
revision they used: A is the revision first committed, B and C are later
revisions of both cells, and D is C with a later bias_dac.

1. Code steps inside one transient
----------------------------------

The first bench stepped the fine code with PWL sources after one operating
point at band 15 and measured each code over a 12 ns window. The 127 to 128
step read about 0.08 %, while the same two codes run from their own
operating points read 0.043 % (scratch decks, tt, revision A).

Each code write kicks v_band by about 0.1 mV through the floor node, and
v_band returns with a time constant near 15 ns. At band 15 that is 0.35 ps
of period, a third of one fine step. The operating point also leaves v_band
1.2 mV from where it sits with the oscillator running, so the frequency
drifts by 0.3 % over the first 60 ns.

Each code now runs from its own operating point over the same crossings, so
the drift is common to the two codes of a step and drops out of their
ratio. On the same netlists the 127 to 128 step read 0.0445 % over
crossings 1 to 5 and 0.0422 to 0.0430 % over later windows up to 60 ns.

2. Time grid and crossing interpolation
---------------------------------------

With ngspice's usual truncation-error control, 30 and 20 steps a cycle gave
0.025 % and 0.008 to 0.041 % for the 127 to 128 step at band 15, where a
reference run (reltol 1e-4, 200 steps a cycle) gave 0.0529 % (scratch decks,
tt, revision B). Where the truncation error limits the step, the two
codes take different time grids, and a straight line between samples puts a
crossing up to 0.1 ps off, differently in each cycle.

trtol is now 1000, so every step is the largest step and all codes of a band
share one grid, and each crossing is refined on the cubic through four
samples (sunquad.tuning.cubic_crossings). The same step then read 0.0522 %
at 35 steps a cycle and 0.0526 % at 50, within 0.001 % of the reference.
The bench runs 30 steps a cycle.

3. Range ends still settling
----------------------------

The range ends first ran 45 ns and required the two halves of the last 12 ns
to agree within 0.05 %. At ss (revision C) band 0 fine 0 was still falling
by 0.14 % across that window, with a time constant near 15 ns, and the bench
stopped. The window from 6 ns to the end of the run is now cut into three
parts of equal cycle count, and when the frequency steps between them shrink
by a steady ratio the geometric tail is added (Aitken extrapolation). On the
45 ns runs of tt and ss the values extrapolated from 6 to 30 ns and from 10
to 40 ns agree within 0.04 %. The top end runs 30 ns. The bottom end runs 40
ns, because at 0.29 GHz (tt, revision C) a 30 ns run left exactly the 7
crossings that the extrapolation needs.

4. Operating point time
-----------------------

Every operating point takes about 2 s of CPU, because Newton from the start
fails and ngspice goes through gmin stepping each time. Node sets taken
from an earlier operating point of the same deck saved only 0.3 s an
operating point (six points, revision C), and the initial direct
iteration is skipped (``noopiter``). With 38 codes the operating points take
about a third of the bench's time.

5. Band writes settle slowly
----------------------------

The settling bench measures the time from a code write until every later
cycle is within 0.1 % of the final frequency. At tt on revision B the 15 to
16 band carry first drove the oscillator from 0.571 GHz to 0.731 GHz, 28 %
high, and came within 0.1 % of its final 0.590 GHz after 295 ns. The single
band step from 16 to 17 started to move the frequency only about 65 ns after
the write and settled after 238 ns. A fine write settled within 4.1 ns. A
carry sets band4, which acts at the last stage of the band chain, at once,
while the cleared low bits reach v_band only after rippling through the slow
chain stages. The sequencer must wait out this time after each band write,
or the chain must be made faster.

On revision D the band writes settled faster, as the table shows, but the
bench keeps windows of over 300 ns for each band write, so it takes about 6
CPU-minutes a corner, three times the 2 minutes it was planned for.

The table gives the settling times of the settling bench on revision D.

=========  ===============  ==============  ===============  ===========
corner     band carry (ns)  band step (ns)  fine carry (ns)  CPU (min)
=========  ===============  ==============  ===============  ===========
tt         114.0            105.9           6.2              6.1
ss         129.9            125.6           3.9              5.6
=========  ===============  ==============  ===============  ===========

6. Fine step at the 191 to 192 carry
------------------------------------

Open. On revision D the tuning bench at tt gave a largest fine step of
0.0675 % at band 15, code 191 to 192, above the 0.06 % of row fine_step_max.
The neighbouring steps in that band were 0.042 to 0.052 %. On revision C the
largest step was 0.0574 % at tt (band 0, code 63 to 64), 0.0538 % at ss
(band 15, 191 to 192) and 0.0597 % at ff (band 31, 254 to 255), so the major
carries and the top of the fine range sit close to the limit. The step at a
carry comes from the match of the fine DAC's bit weights, which belongs to
bias_dac.
