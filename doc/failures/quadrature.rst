..
   ===========================================================================
   quadrature.rst   Design failures met on the quadrature bench
   ===========================================================================

Quadrature bench: design failures
=================================

The quadrature bench (benches/quadrature/quadrature.py) runs the receiver,
bias_dac, ilo, quad_converter, clock_gate and quad_driver schematics at tt,
one mismatch sample a run, with the kit's mismatch sections for MOS devices,
resistors and capacitors. For each output frequency it first finds the band
and fine codes with short free-running runs of the oscillator and converter,
then runs the whole output path with the oscillator locked to a forwarded
clock at twice the output frequency. The I/Q error and duty cycle are taken
over six output cycles after twelve cycles of settling.

Each entry gives what failed, the cause, the fix or its state, and the runs
that showed it. Every figure is from the schematic. The circuits changed
while these runs were made, so each entry names the ilo it ran on.

1. Tuning spread under mismatch
-------------------------------

With the ilo's band and fine tail devices at 4 um and 3 um by 0.13 um, and
MOS mismatch alone, band 16 at fine 128 ran at 0.590, 0.679, 0.693 and
0.745 GHz for seeds 1 to 4. Seed 4 reached only 0.448 GHz at band 0 fine 0,
so a 0.8 GHz forwarded clock could not lock the oscillator (the phase moved
24.9 deg over the measure window and the output ran 1.06 % fast), and the
bench stopped with an error. A small tail device near threshold turns its
threshold mismatch and that of the bias_dac into a large change of the tail
current. The ilo has since been resized by its owner (tail devices 12 um and
9 um by 0.26 um). On that cell, with MOS, resistor and capacitor mismatch,
seeds 1 to 10 put band 16 at 0.490 to 0.650 GHz, and every sample reached
both output frequencies. With 48 um by 0.26 um tail devices band 16 ran
at 0.400 to 0.476 GHz over seeds 1 to 10 of entry 2. Runs of the oscillator
and converter with mismatch kept in one cell (seed 10, first bias_dac
revision after the 48 um ilo) moved band 16 from 0.454 GHz with mismatch
in the receiver alone to 0.498 GHz with mismatch in the bias_dac alone and
to 0.466 GHz in the ilo alone, so the bias_dac now sets most of the spread. The bench's
code search absorbs it, but the band window and the cold-start band search
must allow for it.

2. I/Q error above 4 deg
------------------------

The I/Q error row of the specification (4 deg or less) is missed by two of
ten samples on the present circuits. The bench was run by hand for seeds 1
to 10 with the largest time step at 1/100 of a cycle (entry 3), on the ilo
with 48 um by 0.26 um tail devices. Seeds 1 to 4 ran on one bias_dac
revision and seeds 5 to 10 on the next, because the bias_dac schematic was
changed between them. The table gives the figures that the bench prints,
worst over both pairs and both frequencies, with the oscillator's own
error (both zero crossings of each stage, locked) for comparison.

====  =========  ==========  ========  =========  ===
seed  I/Q error  oscillator  duty low  duty high  CPU
      (deg)      (deg)       (%)       (%)        (s)
====  =========  ==========  ========  =========  ===
1     1.20       0.31        49.45     50.65      216
2     3.05       2.23        49.31     50.05      217
3     3.74       1.84        48.69     50.48      196
4     3.87       2.91        48.83     51.04      208
5     2.38       0.41        48.91     50.35      187
6     4.17       2.18        48.18     51.74      180
7     4.08       1.64        48.90     50.59      181
8     2.21       1.17        49.31     50.20      206
9     2.00       0.74        49.63     50.54      213
10    1.39       1.02        49.26     50.55      226
====  =========  ==========  ========  =========  ===

The duty cycle stays within 47 to 53 % in every sample. On the ilo with
12 um by 0.26 um tail devices and the coarser time step, seeds 1 to 10 gave
1.15 to 7.27 deg, with seeds 6 and 10 above the limit (4.47 and 7.27 deg).

The bench measures the mean I/Q error of each pair at every stage of the
path (oscillator zero crossings, converter outputs, gate outputs, outputs),
so the share of each block in the same sample is the difference between
stages. The oscillator's I-bar/Q-bar pair (n) is its falling zero crossings.
The table gives the shares of the worse pair at 0.6 GHz, in degrees, for
the samples above 4 deg and the worst sample of the earlier ilo.

===============  ====  ==========  =========  =====  ======  =======
sample           pair  oscillator  converter  gate   driver  outputs
===============  ====  ==========  =========  =====  ======  =======
seed 6           n     0.69        2.63       -0.04  0.87    4.15
seed 7           p     -0.77       -2.43      -0.52  -0.36   -4.07
seed 4           n     -2.90       -1.33      0.60   -0.23   -3.86
seed 10, 12 um   n     2.94        3.67       0.02   0.25    6.88
===============  ====  ==========  =========  =====  ======  =======

The quad_converter causes both misses, with the oscillator adding to it,
and in seed 4 the oscillator alone brings the error close to the limit.
The clock gate and the driver add under 1 deg in every sample. In the
converter a small offset of an input pair shifts its output edge by the
offset over the oscillator's slew, which is slow against a CMOS edge. In
the oscillator the share often sits on one pair only (seed 4, and seed 10
of the earlier ilo), so it comes from a crossing offset between the two
halves of one stage rather than from the coupling between the stages. Both
circuits belong to other blocks and were not changed here, so the row
iq_error stands unmet. With mismatch kept in the converter alone
(``--mismatch-in quad_converter``, seeds 6 and 7, other draws than the full
samples) the outputs showed 1.58 and 1.18 deg, with the oscillator at
0.04 deg. The converter alone thus stays inside the limit in those draws,
and the misses come where its share and the oscillator's add.

3. Numerical scatter of the edge times
--------------------------------------

With the largest time step at 1/50 of an output cycle (33 ps at 0.6 GHz)
the I/Q error of single cycles at the outputs scattered by up to 0.65 deg
on nominal devices, while the oscillator's own error stayed within
0.03 deg. The output edges take about 30 ps, and ngspice took 33 ps steps
across them in the cycles that no edge of the forwarded clock forced a
shorter step, so the linear interpolation of the crossing time was off by a
few picoseconds. The same locked run at 0.6 GHz with the largest step at
1/100 of a cycle gave 0.03 deg and a duty cycle of 49.80 % on all four
outputs, and the bench now uses it for the locked runs. It costs about
20 % more CPU time a sample. The
figures of entry 1 and of the earlier ilo in entry 2 were made with the
coarser step. Shown by the bench under signoff at tt without mismatch and
by the same locked run repeated with the finer step.

4. CPU time above the budget
----------------------------

The bench was planned at 15 CPU-minutes for 20 samples, about 45 s a
sample. Seeds 1 to 10 of entry 2 took 180 to 226 s each (one ngspice
thread, on a shared machine), so 20 samples take about 68 CPU-minutes. The
whole path holds about 500 PSP devices at about 12 us a device evaluation,
ngspice takes 4.4 Newton iterations a time point and 85 to 100 time points
an output cycle, so one output cycle of the whole path costs 3 to 4 s. Each
sample simulates 37 such cycles (18.5 at each frequency, about 80 s a run)
and five to seven free-running runs of the oscillator and converter at 6 to
12 s each. Three attempts were made to bring it down.

The table lists the attempts and the time each gave.

====================================================  ====================
attempt                                               time a sample
====================================================  ====================
free-running segment, injection enable, settle and    about 260 s, from one
measure in one run of the whole path, with the        30-cycle run of 129 s
detector and the TSPC dividers as tap loads           at 0.5 GHz
tap loads replaced by the sampler input device and    193 s (seed 1)
kit inverters (the operating point no longer needs
source stepping), injection from the start, free-
running error from the code search
both codes predicted at once from the nearest run,    139 to 193 s
search runs shared between the two frequencies,       (seeds 1 to 10,
shorter free-running runs                             1/50 step)
====================================================  ====================

Relaxing trtol to 20 or reltol to 3e-3 cut the transient time by 20 % and
8 % in a trial, and was not kept because its effect on the edge timing was
not measured. The finer step of entry 3 put back about 20 %. The budget
stays unmet.
