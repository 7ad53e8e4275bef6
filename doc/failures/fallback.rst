.. ===========================================================================
.. fallback.rst   Failure notes of the fallback loop bench
.. ===========================================================================

fallback: failure notes
=======================

The fallback bench (benches/fallback/fallback.py) shows the loop without
injection in three runs at one corner. A free-running run of the oscillator
block finds the band and the fine-code gain and leaves a snapshot of its
nodes. A detection run on transistors starts from that snapshot and makes ten
detections early and ten late at the same time, which give the count and the
sign of the correction. A settling run with a behavioural oscillator and
dividers, fitted in the same bench at the same corner, closes the loop
through sunquad_ctrl in d_cosim. The runs below are this bench on the
schematic unless a note says otherwise.

1 Bench
-------

1.1 Free-running run
~~~~~~~~~~~~~~~~~~~~

The receiver (inputs held at 0.6 V), bias_dac, ilo and quad_converter run
with injection off at fine 128, starting at band 23. The run stops at 30 ns
and writes every node voltage, then measures the frequency from 30 to 40 ns,
steps the fine code to 160 and measures again from 46 to 56 ns. A band whose
frequency at fine 128 lies outside 0.57 to 0.60 GHz is replaced by a Newton
step on log frequency and run again. The window keeps the forwarded clock at
or below 1.2 GHz, so the detection period stays near its shortest.

1.2 Detection run
~~~~~~~~~~~~~~~~~

The same four blocks start from the snapshot through ``.ic`` on every node,
so the oscillator is on its cycle from the first step. The forwarded clock
reaches the receiver through 2 x 50 ohm and the pad load. div16 drives two
delay_trim cells at codes 128 and 176, each followed by a detector, and the
taps of the one oscillator feed both detectors and div8. The later strobe
stands 57 to 89 deg of the output after the earlier one (section 16), so the
two detectors make the early and the late detections at the same time.
div_ref and the taps therefore carry twice the load that they carry in the
analog top. The phase is read where the samplers see it, so each decision is
judged against the edges that its detector receives. div16 and div8 take a
supply that ramps up over the first nanosecond, because their dynamic nodes
have no DC path. Each detector output and clk_logic is loaded by a kit buffer
that stands for the logic's input cell. The clock gate, the output drivers
and their loads play no part in a detection and are left out, so the
converter's CMOS outputs are unloaded as in the free-running run.

The run pauses at each strobe of the late detector. From the period of the
last four oscillator cycles and the phase of both strobes at the samplers'
own clock (clk_sa), it sets the forwarded clock to half the oscillator's
period and moves its edges so that the next pair stands at 90 deg minus and
plus half their spread. The first two pairs are placed only. The next ten
pairs are the detections that count. Each decision (bb_i XOR bb_q) is read
0.6 detection after its strobe and compared with the sign that the phase at
that strobe demands, and a phase within 15 deg of a decision boundary stops
the bench. The count of clk_logic and div_ref rising edges is taken over ten
detection periods from half a detection before the first counted strobe.

1.3 Settling run
~~~~~~~~~~~~~~~~

The settling run uses an XSPICE digital oscillator whose frequency follows a
line through the detection run's frequency at fine 128 with the free-running
run's gain. The forwarded clock is 1.2 GHz, the logic is preset to the fine
code nearest the lock on that line and started through CTRL in fallback mode
with entry 2, and the oscillator is placed 60 deg of the output from the
detector's zero. The delays of div16, of div_ref to clk_sa and of div8 come
from the earlier detection path of the detection run. The logic wrapper logs
the rising edges of the forwarded clock, the I tap and the strobe, so the
analog step can be 1 ns.

The table lists the figures that the bench prints besides the three rows.

=========================  ===================================================
Figure                     Meaning
=========================  ===================================================
f_free_ghz                 free-running frequency at fine 128
fine_gain_pct              free-running gain from fine 128 to 160, per code
f_ref_ghz                  forwarded clock of the counted detections
spread_deg                 late strobe after the early one, output deg
early_phase_deg            mean phase at the early detector's strobes, mod 180
early_phase_walk_deg       range of those phases over the ten detections
late_phase_deg             the same for the late detector
div16_delay_ps and others  fitted delays of the behavioural blocks
settle_fine                preset fine code of the settling run
start_error_deg            phase at the loop's start against its locked phase
locked_strobe_phase_deg    locked phase against the strobe, 0 is the I crossing
settled_ns                 start of the held tail in the settling run
cpu_minutes                CPU time of every ngspice run of the bench
=========================  ===================================================

2 Operating point of the whole top
----------------------------------

The first detection deck set ``optran 1 1 1 100p 4n 0`` and held the bias at
the block run's operating point with ``.ic``. The first three fields of
optran switch on the initial iteration, gmin stepping and source stepping, so
the run spent over 12 CPU-minutes in gmin and source stepping and was stopped.

With ``optran 0 0 0 100p 4n 0`` the pseudo-transient starts at once, but from
near zero. The receiver's ref_cmos then first toggled at 88 ns, no strobe came
before the first placement, and the oscillator ran between 0.23 and 1.1 GHz
over the 337 ns run (tt, earlier ilo and bias_dac schematics). The run cost
about 16 CPU-minutes and gave nothing.

The loop bench's method, an operating-point run with the codes held and its
node voltages as ``.nodeset`` before ``optran 1 0 0 100p 4n 0``, ran at ss.
At tt, with the reworked ilo and bias_dac, the transient operating point
stopped with time step too small at xilo.si_n, and at ibias_inj once the bias
``.ic`` was removed. The deck then kept only the ``.ic`` that unbalances the
I stage and let ngspice run its own operating-point sequence, which cost
about 80 CPU-seconds. The snapshot start of section 1.2 replaced it.

3 Start phase moved by the reset codes
--------------------------------------

After reset the sequencer holds the reset codes (band 16, fine 128) until
the CTRL write starts the loop, and the preset fine code reaches the
oscillator two clk_logic cycles after that write, about 120 ns from the
start. A start phase set at time zero therefore arrived elsewhere. The bench
makes a 240 ns probe run, takes the loop's start at the first change of the
fine code, and sets the oscillator's initial phase from the phase it finds
there.

4 Equal time stamps in the settling waveforms
---------------------------------------------

With ``numdgt=12`` the last rows of the settling run's wrdata file carried
equal times, because ngspice takes steps below a femtosecond as it lands on
the stop time. The reader rightly refused the file. The deck writes 15 digits.

5 Fallback start with acquisition gains
---------------------------------------

With entry 1 in fallback mode (24 detections at the acquisition gains, then
the tracking gains) and the oscillator 60 deg early, the acquisition integral
took the fine code 2.5 LSB below the lock code before the tracking gains took
over, and the loop slipped cycles for the rest of an 8 us run. The same start
with entry 2 settled within 5.7 us (model, an earlier sequencer). The bench
uses entry 2. Entry 1 is a path of the logic's own sequence, so this case is
passed to the logic.

6 Phase read at the strobe pin
------------------------------

The first ss run read the oscillator's phase at the detector's strobe pin.
All twenty decisions came out against the sign that phase demanded, which
agrees with a sampling instant 0.2 to 0.6 ns after the pin at ss, made up by
the two clock inverters inside the detector and the samplers' aperture. The
fallback loop locks wherever the samplers see the I crossing, so that is the
zero against which a correction has a sign. The bench places and reads the
phase at clk_sa, which follows the strobe pin by 142 ps at ss. The decisions
of the next ss run turned from late to early at about 19 deg before the I
crossing at clk_sa, which puts the samplers' aperture about 90 ps after their
clock. The settling run's strobe delay therefore runs to clk_sa.

7 Phase drift over ten detections
---------------------------------

In the whole analog top at ss the oscillator ran at 0.6002 to 0.6009 GHz
against 0.60011 GHz in the code search's block run at the same codes, so the
phase moved by up to 4 deg a detection. The late half, placed at 138 deg at
clk_sa, reached 166 deg by its tenth detection and passed the samplers' zero
at about 161 deg (note 6). This walk gave the 4 wrong signs of 10 in that
run's late half. Placing the mean of the ten detections at 45 deg from the
crossing did not hold either, as note 11 shows.

8 Count window at the end of the run
------------------------------------

The count of the late half ran to half a detection after its tenth strobe,
and the run ended 0.7 of a detection after that strobe. An ss run left no
clk_logic edge after the window, and the count refused the window, as it
must when a clock may have stopped. The detection run now computes its end
from the last clk_logic and div_ref edges, so both clocks have an edge after
the window.

9 CPU time of the whole-top run
-------------------------------

No corner ran the whole-top bench of notes 2 to 8 from start to end. Its
detection transient (the whole analog top, early and late halves one after
the other, about 340 ns) took 21 to 24 CPU-minutes a corner, and the tt run
with the strobe read at clk_sa had used 35 CPU-minutes without finishing when
it was stopped, on a machine loaded to about 8 runs on 8 cores. The bench of
section 1 replaced it. The CPU budget is 5 minutes a corner.

10 Cutting the CPU time
-----------------------

A 30 ns transient of the detection blocks alone (one trim and one detector,
535 PSP instances) cost 59 CPU-seconds at tt from an operating point at low
machine load, about 1.9 s a simulated ns. Neither solver nor step options
helped, as the table shows, because the time goes into the PSP instances
(about 5 Newton iterations at each of about 50 steps a ns).

=====================================  ===========  ===========================================
Attempt on the 30 ns test run           CPU-s        Result
=====================================  ===========  ===========================================
sparse solver, 30 ps largest step       59.3         reference
KLU                                     59.0         no gain
100 ps largest step                     58.4         no gain, oscillator edges moved by 45 ps
reltol 3e-3                             58.1         no gain
=====================================  ===========  ===========================================

The cost therefore had to come out of the simulated time. The early and late
detections run at the same time on two trims (section 1.2), the oscillator block
starts from the free-running run's snapshot instead of a 45 ns start, and
the placements begin at div16's first strobe. The table lists the whole
bench's attempts in order. The CPU time grows with the machine's load, which
was 5 to 6 runs on 8 cores for every attempt but the first.

=======  =====================================================  =========  ==========================================
Attempt  Change                                                 CPU-min    Result
=======  =====================================================  =========  ==========================================
tt1      two detectors, snapshot start, one placement           5.6        stopped, phase walk (note 11)
tt2      placement at every detection                           9.5        stopped, first strobe at 3.7 ns (note 12)
tt3      nominal period at the first placement                  7.3        stopped, first counted pair 26 deg off
tt4      two placements before the ten counted pairs            9.4        completed, count 0, signs 0, lock 799
ss1      clk_det delay and fine line mended (notes 13, 14)      7.9        completed, two free-running runs
ff1      the same                                               10.6       completed, two free-running runs
tt5      the same, new bias_dac netlist                         23.9       stopped, operating point (note 15)
tt6      ramped divider supply (first band 24)                  6.6        completed, two free-running runs
ss2      the same, first band 23                                5.9        completed, one free-running run
ff2      the same                                               7.6        completed, two free-running runs
so1      the same through ``signoff sim`` at tt                 6.8        completed, one free-running run
=======  =====================================================  =========  ==========================================

The run ss2 spent 5.8 CPU-minutes in the free-running and detection runs
(56 and 171 ns) and 0.05 in the settling runs. A free-running run costs about
0.6 CPU-minutes, so a corner whose first band misses the window (tt6, ff2)
costs that much more. The detection run alone uses the 5-minute budget at
this load. The run ends at the first clk_logic edge after the count window,
which can fall up to one detection after the last decision is read, so a
window placed against the clk_logic edges would save half a detection on
average. Any further cut would drop a detection or a block that the
detection needs.

11 Phase walk with the codes held
---------------------------------

With the forwarded clock set once to twice the free-running frequency, the
oscillator of run tt1 (tt, snapshot start) slowed from 1716.3 to 1722.8 ps
over 130 ns, most of it after 85 ns. The early detector's phase fell from 53
to 3 deg and the late one's from 130 to 80 deg over the ten detections, so
the bench stopped before a sign could be judged. The oscillator free-runs
with its codes held, so its phase walks against the strobe whatever the start.
The bench now holds the offset, as the loop would, by setting the forwarded
clock at every detection to half the period just measured and moving it by
the shift that centres the next pair (section 1.2). In run tt4 the phases of
the ten counted detections stayed within 2.9 deg.

12 First strobe pair after div16's start
----------------------------------------

From the operating point div16 gave its first div_ref edge at 0.6 ns, and the
first strobe pair came at 3.7 ns (tt). The first placement measured the
oscillator's period over eight cycles before that strobe, which did not
exist, so every later expression of the run failed (run tt2). The first
placement now takes the free-running run's period. In run tt3 the pair after
it stood 26 deg from where it was placed, because delay_trim's first pulse
after div16's start runt is up to 180 ps off its settled delay. Two pairs are
now placed before the count starts. The second placement was 3 deg off in
run tt4.

13 Settling run against the detection run's frequency
-----------------------------------------------------

Run tt4 took the fine line through both free-running points and the
forwarded clock of the detection run. The oscillator with its detection loads
ran 0.12 % slower than in the free-running run (0.59892 against 0.59961
GHz), so the loop started 2.6 LSB from its lock code, slipped cycles until
9.3 us and held its phase for only the last 799 cycles of 10 us. The line now
takes its frequency at fine 128 from the detection run and the gain from the
free-running run, the forwarded clock is 1.2 GHz and the preset is the code
nearest the lock (132 at tt). The same delays then gave a held tail of 8775
cycles from 2.7 us (model with tt4's fit, settling run alone).

14 clk_det delay of the settling run
------------------------------------

clk_det leaves the detector 31 ps before clk_sa rises (tt4), so the delay
from the latest clk_sa edge to clk_det came out as a whole detection period
(13333 ps). The settling run then clocked the logic's detector front end one
strobe late, which the periodic strobe hides but which is wrong. The bench now
pairs each clk_det edge with the nearest clk_sa edge and gives the behavioural
clk_det the least delay (1 ps) when it leads.

15 Operating point of the detection run
---------------------------------------

In run tt5 (tt, the bias_dac netlist of the same day's later rework, band 23)
the operating point of the detection run failed in dynamic gmin, true gmin
and source stepping, and the run had used 23.9 CPU-minutes when it was
stopped. The runs before had converged from the same kind of snapshot. div16
and div8 now take a supply that ramps up over the first nanosecond, as in the
loop bench, because their dynamic nodes have no DC path. The same deck then
passed dynamic gmin stepping at once. The runt that div16 gives as it starts
falls on the placed pairs, which are not counted.

16 Results
----------

The table lists the rows at each corner from runs tt6, ss2 and ff2, with the
leaf netlists of the time of each run. lock_cycles comes from the settling
run (model fitted at the corner on the schematic), and count_error and
sign_errors from the detection run (transistors, schematic). The limits are
the specification's: at least 200 cycles, and no count or sign error.

======  ===========  ===========  ===========  ===========  =========
Corner  lock_cycles  count_error  sign_errors  spread_deg   CPU-min
======  ===========  ===========  ===========  ===========  =========
tt      8767         0            0            71.9         6.6
ss      8904         0            0            89.3         5.9
ff      9113         0            0            57.2         7.6
======  ===========  ===========  ===========  ===========  =========

The settling run's preset (192 at tt, 155 at ss, 181 at ff) lies above the
two fitted points at fine 128 and 160, because its forwarded clock is 1.2 GHz
while the free-running window reaches down to 0.57 GHz. The line is taken as
straight there.

The sign-off command's own run of this bench at tt (so1 in note 10) met the
three rows with 8882 cycles, 0 and 0, a spread of 71.5 deg and one
free-running run.
