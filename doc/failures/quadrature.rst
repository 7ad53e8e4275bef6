..
   ===========================================================================
   quadrature.rst   Design failures met on the quadrature bench
   ===========================================================================

Quadrature bench: design failures
=================================

The quadrature bench (benches/quadrature/quadrature.py) runs the receiver,
bias_dac, ilo, quad_converter, clock_gate and quad_driver schematics at tt,
one mismatch sample a run, with the kit's mismatch sections for MOS devices,
resistors and capacitors. For each output frequency short free-running runs
of the oscillator and converter, 2.6 output cycles each, find the band and
fine codes. The first starts on a typical cycle at fixed codes, and each
later one starts on the cycle of the run before at the codes that it
predicts, until one lies within 0.5 % of the target. The fine step measured
between two runs in one band then moves the fine code once more. The whole
output path is run at those codes from the last run's state, taken 80 deg
after a rising zero crossing of I, with injection on from the start and the
forwarded clock placed at the lock point. The I/Q error and duty cycle are
taken over one whole cycle of every output and pair, between 0.4 and 2.45
output cycles.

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
to 0.466 GHz in the ilo alone, so the bias_dac now sets most of the spread.
The code search absorbs it, but the band window and the cold-start band
search must allow for it.

2. I/Q error above 4 deg
------------------------

The I/Q error row of the specification (4 deg or less) was missed by two of
ten samples on the ilo with 48 um by 0.26 um tail devices and its 24 um
injector tail. That version of the bench settled for twelve cycles, measured
six, and took the largest time step at 1/100 of a cycle (entry 3). Seeds 1
to 4 ran on one bias_dac revision and seeds 5 to 10 on the next. The table
gives the figures that the bench printed, worst over both pairs and both
frequencies, with the oscillator's own error (both zero crossings of each
stage, locked) for comparison.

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

On the ilo with 12 um by 0.26 um tail devices and the coarser time step,
seeds 1 to 10 gave 1.15 to 7.27 deg, with seeds 6 and 10 above the limit
(4.47 and 7.27 deg).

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
halves of one stage rather than from the coupling between the stages. With
mismatch kept in the converter alone (``--mismatch-in quad_converter``,
seeds 6 and 7, other draws than the full samples) the outputs showed 1.58
and 1.18 deg, with the oscillator at 0.04 deg. The converter alone thus
stays inside the limit in those draws, and the misses come where its share
and the oscillator's add. Both circuits belong to other blocks and were not
changed here. Entry 6 gives the figures on the present circuits.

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
outputs.

A step set as a fraction of the cycle is 25 ps at 0.4 GHz, which is again
as long as an output edge. In a 14-cycle locked run at seed 1 (ilo with the
8 um injector tail) the I/Q error of single cycles at 0.4 GHz wandered by
0.16 deg on the p pair and 0.29 deg on the n pair in a five-cycle pattern,
while the oscillator's own error stayed within 0.01 deg. With the largest
step at 16.7 ps at both frequencies the same run held both pairs within
0.10 and 0.07 deg, and the bench now uses that step. A 20 ps step moved
single cycles by up to 0.13 deg at 0.4 GHz and 0.08 deg at 0.6 GHz against
the 16.7 ps run, so it was not taken. A step of 1/75 of a cycle at 0.6 GHz
took more time points than 1/100, because ngspice rejected more steps at
the edges, and scattered by 0.19 deg.

4. CPU time above the budget
----------------------------

The bench was planned at 15 CPU-minutes for 20 samples, about 45 s a
sample on one ngspice thread. The version of entry 2 took 180 to 226 s a
sample, about 68 CPU-minutes for 20. The whole path holds about 500 PSP
devices, ngspice takes 4.4 Newton iterations a time point and about 100
time points an output cycle, so one cycle of the whole path costs 3 to 5 s.
That version ran 37 such cycles a sample and five to seven free-running
runs of the oscillator and converter.

The table lists every attempt with the CPU time of one sample. Times from
seed 1 are single runs on the shared machine, where the same run varied by
about 15 % with the load of other runs.

===================================================  =====================
attempt                                              time a sample
===================================================  =====================
free-running segment, injection enable, settle and   about 260 s, from one
measure in one run of the whole path, with the       30-cycle run of 129 s
detector and the TSPC dividers as tap loads          at 0.5 GHz
tap loads replaced by the sampler input device and   193 s (seed 1)
kit inverters, injection from the start,
free-running error from the code search
both codes predicted at once from the nearest run,   139 to 193 s
search runs shared between the two frequencies,      (seeds 1 to 10,
shorter free-running runs                            1/50 step)
one free-running run for each frequency, codes by    59.6 s (seed 1)
the typical fine step, start on the free-running
cycle, clock starting at its common mode, 3.5
locked cycles
operating-point guess at every node from the         44.3 s (seed 1)
free-running state and a run of the output path
alone, 2.95 locked cycles, 1/100 step
a second free-running run at the predicted codes,    56.4 s (seed 1)
fine step measured between the two runs
one free-running run again, 16.7 ps step at both     45.2 to 47.3 s, but
frequencies (entry 3)                                6 of 11 samples failed
free-running runs until one lies within 0.5 %,       see entry 6
output path clocked open before the start (started
from zero volts), 2.45 locked cycles
===================================================  =====================

The operating point was the largest single cost once the runs were short.
The locked run's operating point fell back to gmin stepping and took 4 to
7 s whenever its start state disagreed with a stable DC solution. Three
causes were found with runs that swapped one group of guesses at a time.
The converter outputs lag the oscillator's zero crossings by about 240 ps,
so a state taken near a crossing holds them on the wrong side. The output
path lags by 430 ps at 0.6 GHz and is never quiet. The bias_dac's inverted
code bits differ between the free-running codes and the locked codes. The
bench therefore takes the state 80 deg after a rising crossing of I, drops
the inverted code bits from the guess, and takes the guess for the clock
gate, driver and loads from a short run of that path alone, clocked as
described below. The locked operating point then takes under 1 s. The
free-running runs at the first codes still need gmin stepping (about 2.3 s
each), because they start from the typical cycle alone.

Codes from one free-running run and a typical fine step of 0.030 % failed
on seeds 7, 9 and 10 of the present circuits. The predicted codes left the
oscillator 0.95 to 2.26 % off, where injection did not pull it in, because
the fine step over 50 to 90 codes ranged from about 0.021 to 0.066 % and a
band change came with an unknown band step. A second run at the predicted
codes, with the fine step measured between the two, still failed on seed 7,
whose first codes ran 12.4 % slow, because the last prediction changed the
band. The search now runs until a run lies within 0.5 % and moves only the
fine code after that, and it takes a measured fine step only within half
and twice the typical one (seed 4 measured 0.067 % over 11 codes and seed 7
0.013 % over 26 codes near the top of the fine range). Most samples need two
runs at about 4 s each, and seed 7 needed four at each frequency.

On seeds 4, 5 and 6 the window held no whole cycle of one output, because
the clock gate stayed closed for one or two cycles. Its enable is retimed by
the clock, and the output path's operating point had left the retiming
latches closed. The output path alone is now clocked by four-phase edges for
two cycles before its state is read, so the gate is open from the start and
every output toggles from the first quarter cycle. The short run of the
path alone starts from zero volts (uic), which saves the gmin stepping of
its operating point, and no figure is read from it.

5. Start transients and settling
--------------------------------

The first short runs started the forwarded clock at one level of a pulse
source. The operating point then charged the injector's coupling
capacitors to that level, and once the clock ran, the injector gates sat
95 mV above their mean and crept back with a time constant of about two
cycles (seed 1, 24 um injector tail, gates probed). The injection changed
over the first five cycles and so did the tail current, which kicked
v_band by 0.5 mV through the band devices' gate-drain capacitance, and
the I/Q error moved by about 1 deg over those cycles. The clock now starts
at its common mode halfway up an edge, and the free-running run starts on
a typical cycle, whose tail voltages avoid the same kick on v_band (a start
from two oscillator nodes alone moved v_band by 1.7 mV and the frequency by
1.4 % over 40 ns).

The locking range fell to about 2.3 % when the injector tail went from
24 um to 8 um, and the lock now settles with a time constant of about ten
output cycles. A start away from the lock point therefore decays slowly,
and the start phase (LOCK_PHASE) was set from the settled phase of a
14-cycle run at seed 1. It must be set again when the injector changes.
The bench prints the phase in the window (lock_phase_deg) for that check.

The settling was checked with the bench at seed 1 run for 14 locked cycles
(``--cycles 14``) on the circuits of entry 6. The table compares the
figures of the bench's window with those of the last two cycles of the same
run. The window's figures equal those of seed 1 in entry 6.

=========  ======  =================  =============  ==============
frequency  cycles  I/Q error (deg)    duty low (%)   duty high (%)
=========  ======  =================  =============  ==============
0.6 GHz    window  1.244              49.53          50.64
0.6 GHz    last    1.283              49.57          50.61
0.4 GHz    window  1.146              49.46          50.45
0.4 GHz    last    1.259              49.46          50.47
=========  ======  =================  =============  ==============

The duty cycles agree within 0.04 %, and the I/Q error at 0.6 GHz within
0.04 deg. At 0.4 GHz the I/Q error of the p pair wanders between 1.19 and
1.26 deg from the second cycle on, with a period of about five cycles,
while the oscillator's own error stays within 0.01 deg. The window's cycle
is the first and reads 1.15 deg, 0.08 deg below the mean of the later
cycles and 0.11 deg below the last two. The n pair's first cycle at
0.4 GHz reads 0.16 deg larger than its later cycles (-0.56 against -0.37 to
-0.45 deg). The figure is therefore settled to about 0.1 deg at 0.6 GHz
and to about 0.15 deg at 0.4 GHz, where it tends to read low. A window one
cycle later at 0.4 GHz would cost about 3 s a sample. It was not taken,
because the budget is already exceeded (entry 6) and the worst figure of
every sample near the limit came from 0.6 GHz.

6. Twenty samples on the present circuits
-----------------------------------------

Seeds 1 to 20 were run one at a time with the bench as it now stands
(``quadrature.py --seed N``, the seed that signoff gives sample N), on the
ilo with the 8 um injector tail and the bias_dac with the 59-unit sink
reference. The table gives the figures that the bench prints, worst over
both pairs and both frequencies, the oscillator's own locked error, the
free-running runs of the code search at both frequencies, and the CPU time
of the sample on one ngspice thread.

====  =========  ==========  ========  =========  ====  ===
seed  I/Q error  oscillator  duty low  duty high  runs  CPU
      (deg)      (deg)       (%)       (%)              (s)
====  =========  ==========  ========  =========  ====  ===
1     1.24       0.33        49.46     50.64      4     44
2     3.10       2.15        49.26     50.02      4     49
3     3.70       1.76        48.64     50.43      4     46
4     3.73       2.77        48.77     50.99      5     54
5     2.27       0.45        48.83     50.31      3     45
6     4.10       2.21        48.10     51.72      4     46
7     4.25       1.55        48.84     50.57      8     68
8     2.13       1.07        49.26     50.16      4     46
9     1.92       0.63        49.57     50.47      4     43
10    1.48       1.07        49.21     50.51      8     61
11    1.20       0.80        49.18     50.16      4     46
12    1.36       0.82        49.30     50.75      6     58
13    2.41       1.15        48.68     51.02      4     48
14    0.74       1.41        49.59     49.92      5     46
15    1.16       0.63        49.37     50.10      6     58
16    1.49       0.91        49.24     50.25      4     45
17    3.97       1.58        48.35     50.73      4     41
18    0.42       0.40        49.50     49.68      3     36
19    1.09       0.80        48.85     50.59      6     52
20    3.91       1.74        48.87     51.09      5     53
====  =========  ==========  ========  =========  ====  ===

The I/Q error row is missed by seed 6 (4.10 deg) and seed 7 (4.25 deg),
which stay in as listed misses, and seeds 17 and 20 lie within 0.1 deg of
the limit. The same two seeds missed it in entry 2 on earlier circuits
(4.17 and 4.08 deg). The table gives the shares of the worse pair at
0.6 GHz, in degrees, as entry 2 does.

======  ====  ==========  =========  =====  ======  =======
sample  pair  oscillator  converter  gate   driver  outputs
======  ====  ==========  =========  =====  ======  =======
seed 6  n     0.68        2.63       -0.14  0.94    4.10
seed 7  p     -0.84       -2.53      -0.39  -0.49   -4.25
======  ====  ==========  =========  =====  ======  =======

The shares are close to those of entry 2, so the cause found there, the
converter's input offset added to the oscillator's crossing offset, still
holds. The duty cycle stays
within 48.10 and 51.72 %, so both duty rows are met. Samples 1 and 2 of
``signoff sim signoff/sunquad.toml quadrature --corner tt --samples 2`` gave
the same figures as seeds 1 and 2 (41.6 CPU-s a sample in that run).

Seed 16 first stopped with an error, because the lock check then also read
the output frequency from one period, which showed +1.15 % while injection
pulled the phase in. The check now judges lock by the phase alone (at most
3 deg over the window, against at most 2.1 deg in these samples, and about
4 deg for an oscillator 0.5 % off), and seed 16 was run again. The figures
do not depend on the check.

The CPU time is 36 to 68 s a sample, 49 s on average, and 16.4 CPU-minutes
for the 20 samples, against the 15 planned. At the first codes the
free-running frequency ran from 12.4 % below to 5.3 % above the target over
the 20 seeds. Samples 3.5 % or more off need a band change and six to eight
free-running runs in all (seeds 7, 10, 12 and 15), and they take the
longest. The budget is thus missed by about 10 %, and the attempts of
entry 4 found no further cut that keeps the figures within 0.1 deg.

7. I/Q error after the tail bias rework
---------------------------------------

What failed: the 20 mismatch samples at tt on the reworked ilo and bias_dac
(`signoff sim signoff/sunquad.toml quadrature --corner tt`, schematic) gave
an I/Q error of up to 5.81 deg (sample 4), with 3 of 20 samples above the
4 deg of row iq_error, against 1 of 20 (4.025 deg) before. Duty stayed
within 47.24 to 50.47 %.

Cause: the oscillator's own share grew. At 0.6 GHz its sigma is 1.7 to 2.0
deg against 0.9 to 1.1 deg for the converter (the bench's share by stage).
The rework cut the timing capacitor from 84 to 45 fF and doubled the
crossed pull-ups, which switch the stage, and the likely reason is that a
device mismatch of the same size now moves the stage's crossing further;
this was not checked device by device. Fix: not found in this work. The
row stays open with these figures.

8. Share of each device group
-----------------------------

The bench was extended for runs outside signoff (``--frequency``,
``--devices`` and ``--shift``, commit 5fa367a). ``--devices GROUP`` keeps the
kit's mismatch in one group of devices and sets ``mm_ok=0`` on every other
device, and ``--shift CELL.INSTANCE[:KIND]=SIGMAS`` runs nominal devices but
one, whose threshold (a gate source), length (2 nm a sigma) or mobility
(a wider device) is moved by the kit's own sigma for its size. Every run
below is at 0.6 GHz and tt on the schematic of commit a14e688 (the ilo with
3u by 0.13u pull-ups and the converter of quad_converter entry 2), about
9 CPU-seconds each. The table gives the rms over seeds 1 to 10 of the
oscillator's and the converter's shares (bench stage split, p and n pair),
and the largest share of a one-sigma threshold shift on one device of the
group. Seeds 1 to 20 with all mismatch give the first line.

===================  =================  =================  =======================
group                oscillator p / n   converter p / n    one-sigma threshold
                     rms (deg)          rms (deg)          shift, one device (deg)
===================  =================  =================  =======================
all devices          1.70 / 1.32        0.90 / 1.13
ilo pull-ups         0.77 / 0.81        0.08 / 0.11        0.33 (MPULL_QP)
ilo band and fine    0.59 / 0.60        0.26 / 0.28        0.41 (MBAND_I),
tails                                                      0.23 (MFINE_I)
ilo steering pairs   0.51 / 0.36        0.03 / 0.05        0.11
ilo relaxation       0.26 / 0.37        0.09 / 0.06        0.04
pairs
ilo diode loads      0.10 / 0.13        0.05 / 0.03        0.03
ilo latch            0.03 / 0.04        0.00 / 0.01        0.03
ilo timing           0.02 / 0.02        0.00 / 0.00        0.02 (area)
capacitors
ilo injector pair    0.01 / 0.01        0.00 / 0.01        0.00
ilo injector bias    0.01 / 0.01        0.00 / 0.01
receiver             0.01 / 0.01        0.00 / 0.01
bias_dac             0.01 / 0.01        0.04 / 0.02
converter input      0.04 / 0.03        0.71 / 0.73        no figure, operating
pairs                                                      point failed
converter mirror     0.01 / 0.01        0.47 / 0.48        0.25 (MLB_ip)
loads
converter second     0.00 / 0.00        0.42 / 0.44        0.00, with 0.2 more
inverters                                                  in the gate
converter first      0.00 / 0.00        0.37 / 0.46        0.29 (MN1_ip)
inverters
converter tails      0.01 / 0.01        0.18 / 0.21        0.08
converter cross      0.00 / 0.00        0.19 / 0.17        0.06
coupling
===================  =================  =================  =======================

The pull-ups lead, and their length matters as much as their threshold. A
2 nm longer MPULL_IP moved the n pair by 0.17 deg a sigma against 0.12 for
its threshold, so width alone does not help a 0.13u device, whose length
sigma is 1.5 %. The shift of one device differs by stage (0.33 deg on
MPULL_QP against 0.12 on MPULL_IP), and the sum of the group shares (about
1.1 deg a pair) is below the 1.3 to 1.7 deg of all devices together, which
ten seeds a group do not resolve. The tails act through the current of one
stage against the other, so a threshold shift on MBAND_I moves both pairs
alike and also moves the converter's share by the change of slope. Latch,
loads, capacitors, injector, receiver and bias_dac add under 0.15 deg each.

9. Lengths of the noise plan
----------------------------

Loads 64u, relaxation pairs 24u and steering pairs 40u, all at 0.26u (the
lengths planned against flicker noise, widths doubled), took the top
frequency of the ilo alone at ss from 1.48 to 0.48 GHz (signoff/ilo.toml,
ilo_alone, schematic), under the 0.6 GHz of row ilo_top_frequency. One
group at a time gave 1.15 GHz for the loads, 1.45 GHz for the relaxation
pairs and 0.67 GHz for the steering pairs, whose gates load the other
stage's outputs. The trial was dropped before any mismatch run, and the
steering pairs cannot take this length without a faster stage.

10. Relaxation and steering pairs enlarged
------------------------------------------

With 6u by 0.26u pull-ups and 4u by 0.26u latch devices, relaxation pairs of
24u by 0.26u cut the oscillator's share from 1.18 / 0.83 to 0.94 / 0.70 deg
rms (20 seeds at 0.6 GHz, worst 3.88 deg), but the tuning bench at ss then
stopped at band 0 fine 0 with too few crossings in its window, and its top
end (band 31 fine 255) ran at 0.545 GHz against 0.6. On 6u by 0.26u
pull-ups, the top end at ss from the tuning bench's end deck (about 11
CPU-seconds) was 0.574 GHz with 28u by 0.18u steering pairs, 0.615 GHz with
40u by 0.13u, 0.632 GHz with 17u by 0.18u relaxation pairs and 0.630 GHz
with 24u by 0.13u. Each costs most of the room at ss for a small share, so
none was kept.

11. Stronger pull-ups
---------------------

Pull-ups of 9u and 12u by 0.26u run faster at ss (top end 0.763 and
0.817 GHz against 0.707 for 6u), but the oscillator's share did not fall
(1.19 / 0.90 and 1.24 / 0.97 deg rms) and the converter's rose (1.00 / 1.31
and 1.30 / 1.74 deg). The cause was not traced. The lowest duty cycle fell to 46.93 and 46.44 %, past the
47 % of row duty_low, and 12u gave three of 20 seeds above 4 deg at
0.6 GHz. Lengths of 0.39u (6u, 9u, 13.5u and 18u wide) ran at 0.637 to
0.702 GHz at ss and were not run under mismatch. Latch devices of 4u by
0.26u with the 6u pull-ups changed the worst figure by 0.02 deg and cost
0.09 GHz of ilo_alone at ss, as the latch's share of entry 8 predicts, so
the latch stays at 2u by 0.13u.

12. Twenty samples on the resized cells
---------------------------------------

The trials were run with ``quadrature.py --frequency 0.6e9`` on seeds 1 to
20 (the seeds of signoff's samples 1 to 20), all mismatch, schematic, with
longer free-running runs (``--free-cycles 8``) where the changed cell missed
the typical start state. Each size keeps the kit's draws of the same seed,
so the rows compare sample by sample. Range_high at ss comes from the
tuning bench (T1 and the kept cells) or its end deck (the rest). CPU
minutes are those of the 20 runs.

====================================  =====  ===  ===========  ===========  ============  ==========  ===
trial                                 worst  >4   oscillator   converter    duty (%)      range_high  CPU
                                      (deg)  deg  p / n (deg)  p / n (deg)                ss (GHz)    min
====================================  =====  ===  ===========  ===========  ============  ==========  ===
cells of a14e688                      5.31   2    1.70 / 1.32  0.90 / 1.13  47.24..50.47  0.754       3.6
T1 pull-ups 6u/0.26u, latch 4u/0.26u  4.51   1    1.18 / 0.83  0.85 / 1.09  47.43..50.23  0.677       4.4
T2 T1 and relaxation 24u/0.26u        3.88   0    0.94 / 0.70  0.88 / 1.03  48.25..50.65  0.545       6.6
T3 pull-ups 6u/0.26u                  4.53   1    1.16 / 0.83  0.84 / 1.08  47.41..50.23  0.707       5.9
T4 pull-ups 9u/0.26u                  4.77   1    1.19 / 0.90  1.00 / 1.31  46.93..49.76  0.763       6.0
T5 pull-ups 12u/0.26u                 5.72   3    1.24 / 0.97  1.30 / 1.74  46.44..49.63  0.817       7.6
C1 T3, converter first stage doubled  4.59   1    1.21 / 0.85  0.79 / 1.01  47.07..49.72  0.676       6.0
C2 C1, converter inverters doubled    3.97   0    1.21 / 0.86  0.78 / 0.94  47.15..49.68  0.679       5.8
====================================  =====  ===  ===========  ===========  ============  ==========  ===

The kept cells are C2 with the converter's last pull-down at 2u
(quad_converter entry 4). The bench's first codes and typical start cycle
were set again for them (band 21 fine 180 and band 12 fine 150, nominal
devices). ``signoff sim signoff/sunquad.toml quadrature --corner tt``
(20 samples, schematic, commit 5fa367a, 7.0 CPU-minutes) gave the figures
below.

=============  ============================  ==========================
row            figure                        limit
=============  ============================  ==========================
iq_error       0.59 to 4.81 deg, 2 of 20     at most 4 deg (missed)
               above the limit
duty_low       47.57 to 48.59 %              at least 47 %
duty_high      48.76 to 50.09 %              at most 53 %
=============  ============================  ==========================

The misses are samples 19 (4.81 deg) and 4 (4.46 deg), both at 0.4 GHz on
the p pair, where the oscillator gives -3.05 and +3.47 deg and the
converter -1.80 and +1.44 deg. At 0.6 GHz the worst sample is 12 with
3.97 deg. On nominal devices the error at 0.6 GHz rose from 0.07 to
0.33 deg with the resized cells (n pair), a cause not traced. The oscillator's share now has a sigma of 1.24 / 0.88 deg at
0.6 GHz, and its leading groups are the tails, the steering pairs and the
relaxation pairs. The last two cost speed at ss (entry 10). The tails lie
outside this change. A run with band and fine tails of 96u and 72u by 0.52u
(same W/L, four times the area, netlist edited for the run only) gave
0.96 / 0.83 deg for the oscillator and 0.63 / 0.80 deg for the converter at
0.6 GHz, worst 3.99 deg, but it moved band 0 fine 0 above 0.48 GHz, so no
codes reached 0.4 GHz. Tails degenerated by rppd, which the noise budget
plans, would cut their threshold share by about one plus gm Rs. Row
iq_error stays open.
