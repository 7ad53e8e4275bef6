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
revisions of both cells, D is C with a later bias_dac, and E has the fine
DAC of bias_dac failure notes 17 and 18 with the reworked ilo injector and
quad_converter.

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
The bench ran 30 steps a cycle until entry 8.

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

On revision D the tuning bench at tt gave a largest fine step of 0.0675 % at
band 15, code 191 to 192, above the 0.06 % of row fine_step_max. The
neighbouring steps in that band were 0.042 to 0.052 %. On revision C the
largest step was 0.0574 % at tt (band 0, code 63 to 64), 0.0538 % at ss
(band 15, 191 to 192) and 0.0597 % at ff (band 31, 254 to 255).

The DAC was not the cause. The code sweep of bias_dac alone at tt put every
fine step of revision D within 0.97 to 1.01 of the mean step, and at the
operating points of the bench v_fine moved by 92 uV from code 191 to 192 at
band 15, as at its other carries. A reference run of the two codes (200
steps a cycle, the usual truncation control, reltol 1e-4) gave 0.0472 %. The
0.0675 % was an error of the bench's time grid, described in entry 8.

7. Time step too small at ff
----------------------------

On revision D the ff run stopped at band 0, fine 191, where the transient
aborted at 1.15 ns with a time step too small at node band4. The code alone,
with the same netlists and the same largest step (87.689 ps), failed in the
same way, and with a largest step of 87.688 ps it ran. With trtol at 1000 the
step never shrinks for truncation error, and at 88 ps the trapezoidal rule
leaves a node whose time constant is a few picoseconds with an error that
changes sign at every step and hardly decays. The band4 pin behind its kit
inverter is such a node, and it alternated between about 1 and 200 nV until
Newton failed at every step size. The table gives the changes tried on the
failing code alone.

.. list-table:: Changes tried on band 0, fine 191 at ff (revision D)
   :header-rows: 1

   * - change
     - result
   * - abstol 1e-11, chgtol 1e-15 or itl4 100
     - aborts at 1.15 ns
   * - abstol 1e-10
     - runs
   * - usual truncation control (trtol 7)
     - runs, but each code takes its own grid
   * - Gear integration
     - runs
   * - xmu 0.49 or 0.45
     - runs

The bench now sets xmu to 0.49, which damps that ringing by about 4 % a step
and keeps the trapezoidal rule for the oscillator. Over the 20 steps of
bands 0 and 15 at tt (45 steps a cycle), xmu 0.49 left every step within
0.003 % of the reference runs, as without it. The whole ff run completes on
revision E.

8. Step error of the 30-step grid
---------------------------------

Reference runs at tt (200 steps a cycle, usual truncation control, reltol
1e-4) were made of all ten step pairs of bands 0 and 15 on revision D. They
give steps that rise smoothly along the code, from 0.0406 to 0.0492 % in
band 0 and from 0.0417 to 0.0505 % in band 15. At 30 steps a cycle the same
pairs read up to 0.020 % away from them. The crossings of two codes one
apart drifted apart by 0.1 to 0.5 ps from a steady progression, and linear,
four-point cubic and Hermite crossings all gave the same drift, so the error
lies in the simulated waveform and not in the crossing fit. A tighter reltol
(1e-4) changed no frequency by more than 1e-7. The table gives the largest
error against the reference runs for the 10 pairs of band 0 and band 15 and
the CPU time a code at tt (xmu 0.49 from 45 steps on).

.. list-table:: Fine step error against the step count (tt, revision D)
   :header-rows: 1

   * - steps a cycle
     - largest step error
     - CPU a code
   * - 30
     - 0.020 %
     - 5.9 s
   * - 45
     - 0.0027 %
     - 5.8 s
   * - 50
     - 0.0013 %
     - 7.8 s
   * - 60
     - 0.0004 %
     - 8.9 s

The bench now runs 60 steps a cycle. The range ends keep their own
truncation control and are not affected. On revision E a whole run takes
5.2 CPU-minutes at tt, 4.4 at ss and 5.1 at ff, against 4.3 at tt with 30
steps. The operating points and the range ends, about a third of the run,
do not grow with the step count.

9. Results on revision E
------------------------

The table gives the figures of the tuning bench on revision E (signoff sim
at each corner, schematic).

=========  ==========  ===========  ===========  ================  ===========
corner     f_low       f_high       overlap      fine steps        fine range
=========  ==========  ===========  ===========  ================  ===========
tt         0.3004 GHz  0.8236 GHz   73.1 %       0.0385 to 0.0537  11.35 %
ss         0.3041 GHz  0.7886 GHz   73.8 %       0.0378 to 0.0493  10.31 %
ff         0.3489 GHz  0.9786 GHz   74.5 %       0.0420 to 0.0579  12.61 %
=========  ==========  ===========  ===========  ================  ===========

The fine steps are in percent. At tt and ff the smallest step is at band 0,
code 0 to 1, and the largest at band 31, code 254 to 255, because the step
grows along the code (bias_dac failure note 18). At ss the oscillator
flattens at the top of band 31, so the smallest step lies there (code 254 to
255) and the largest at band 15, code 254 to 255. The ss fine range (band
31) and the ff top step are both about 3 % inside their limits.

10. Range ends after the tail bias rework
-----------------------------------------

What failed: with the reworked tuning (ilo entry 14) the bench stopped at
two corners. At ss band 0, fine 0 runs near 0.17 GHz, and its 34 ns
window from 6 ns held 6 rising crossings against the 7 that the
extrapolation needs. At ff band 31, fine 255 runs near 1.66 GHz, where the
25 ps step left 24 steps a cycle and the three window frequencies moved by
-0.002 % and then +0.023 %, which the bench rightly refused as a settling
tail.

Fix: the bottom end runs 56 ns and the top end takes at most 15 ps a step
(40 a cycle at 1.7 GHz). The runs of the settled cells then met all six
rows at every corner (`signoff sim signoff/sunquad.toml tuning`,
schematic). The table gives the figures.

.. list-table:: Tuning rows after the rework (schematic)
   :header-rows: 1

   * - corner
     - range
     - band overlap
     - fine steps
     - fine range
   * - tt
     - 0.237 to 1.100 GHz
     - 62.1 %
     - 0.041 to 0.054 %
     - 12.45 %
   * - ss
     - 0.167 to 0.753 GHz
     - 46.3 %
     - 0.042 to 0.053 %
     - 12.68 %
   * - ff
     - 0.366 to 1.656 GHz
     - 60.4 %
     - 0.040 to 0.053 %
     - 12.10 %
