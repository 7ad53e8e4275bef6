.. ===========================================================================
.. loop.rst   Failure notes of the whole transistor loop
.. ===========================================================================

loop: failure notes
===================

The runs below are the loop bench (benches/loop/loop.py) at tt on the
schematic, while the whole loop was first brought up and then restarted from
its preset codes through the start entry.

1. Frequency measure on two nodes
---------------------------------

The first code search measured the free-running period with ngspice's
``meas ... when v(osc_ip)=v(osc_in)``, which failed on every run and left no
value. The bench now writes the two outputs and takes the frequency from the
interpolated zero crossings of their difference with sunquad.measure.

2. Start from zero with uic
---------------------------

The first whole-loop run started every node at zero with ``uic``. The bias
reference took about 250 ns to start, the oscillator ran only after that, and
the logic wrote its first register at 459 ns, so 500 ns of simulation held
no gate release or injection at all. It cost 31 CPU-minutes.

3. Initial conditions from the block run
----------------------------------------

Node voltages from the free-running block run's operating point were then
given as ``.ic`` with ``uic``. The PSP devices' internal nodes cannot be named
in ``.ic`` and still start at zero, so the first time step kicked v_fine to
1.85 V and the constant-gm reference into its off state; rx_p and rx_n sat at
1.19 V with no tail current, ref_cmos never toggled and no strobe came. The
same happened in the smaller free-running deck, which showed the cause.

4. Operating point of the whole loop
------------------------------------

Without ``uic`` the operating point of the whole deck failed gmin and source
stepping, because the TSPC dividers' dynamic nodes have no DC path, and the
fallback transient ramp ran for over five minutes. A short pseudo-transient
operating point (``.options optran 1 1 1 100p 4n 0``) converges, with the
receiver, bias and oscillator at their operating points and ref_cmos
toggling from the first cycle. The loop deck uses it, with an ``.ic`` on one
oscillator output to start the oscillator at once.

5. Run length
-------------

With gate release at the tenth clk_logic cycle, 130 ns of settling and 220
cycles of hold, the run was 500 ns, about 30 CPU-minutes. The register
writes now start two cycles after reset release, the gate opens at the fourth
cycle and injection at the sixth, and the hold is 210 forwarded-clock cycles.

6. Band write lost in the reset synchroniser
--------------------------------------------

The bench wrapper wrote the band register on the second falling edge of
clk_logic after reset release. In ngspice the clock's phase put the capturing
rising edge on the edge where the logic's reset synchroniser released, so the
write was lost and the band stayed at its reset value 16 while the fine and
trim writes took effect. At ss the oscillator then ran 7.7 % above half the
forwarded clock, beyond the locking range, and the loop never locked; at tt
it ran 5 % low and injection still pulled it in. A plain Icarus run with the
other clock phase had not shown it. The first write now waits for the third
falling edge, and an Icarus run with either starting phase shows all codes
written.

7. Sign-off time-out at tt
--------------------------

In CI the loop bench at tt had not finished after its 90-minute time-out,
while ss and ff had; run by hand the bench took about 40 CPU-minutes a corner.
Most of that went into the operating point, not the transient. With the
logic in d_cosim, ngspice solves the analog operating point, lets the logic
react, and solves again until no event output changes. The clocks and the
logic's cycle counter changed on every pass, and each pass that failed its
Newton step ran gmin stepping, source stepping and the pseudo-transient again.
A 1 ns test run of the old deck spent over 25 minutes there. XSPICE also
lowers trtol to 1, which costs a quarter more time points than the default.

The deck now solves the operating point once (``.options noopalter``). A
first run of the same analog top, with the logic's outputs held at their
reset values by sources, gives every node voltage in about 35 s; these
go to the loop as ``.nodeset``, and the loop's own operating point is one
Newton step and a 4 ns pseudo-transient (``optran 1 0 0``), about 10 s. A
``.nodeset`` alone is needed: without it the pseudo-transient starts from a
failed Newton step and stops with time step too small. ``set xtrtol=7``
restores the usual trtol, and the largest step is 25 ps (67 steps an output
cycle). The whole-loop transient costs about 2.3 CPU-seconds a nanosecond.

8. Free-running frequency measured too early
--------------------------------------------

The code search measured the free-running frequency from 12 to 30 ns after
the operating point. At tt, band 11, fine 117 this gave 0.6003 GHz, while
an 80 ns run showed the frequency falling from 0.6016 GHz in the first cycles
to 0.5993 GHz with a time constant of about 15 ns, as the bias and tail
filters move from the stopped oscillator's operating point to the running
one. The search now measures from 35 to 55 ns, within 0.02 % of the settled
value. The step size also moves the frequency by about 0.02 % between 20 and
25 ps, so the block runs use the loop run's largest step.

9. Start phase
--------------

The oscillator free-runs until injection enable, so its phase there was set
by the free-running error and came out at -46 to -6 deg of the output from
the lock point. The run now pauses when inj_en rises, measures the
oscillator's phase against the forwarded clock, and delays the forwarded
clock so that the oscillator stands 90 deg of the output from the lock point
of a block run with injection at the same codes. 90 deg is the largest error
a second-harmonic lock can start from, because the lock points are 180 deg
apart. The tracking loop then moves the locked phase towards the detector's
zero, because trim stays at its reset value, so the error measured against the
final phase differs from 90 deg (-82, -90 and 75 deg at tt, ss and ff). With a
40 ns settle the ff run held lock for only 167 cycles: injection pulled the
phase in within 15 ns, but the tracking loop's tail took another 60 ns to come
within 5 deg. The settle before the hold is now 100 ns, and ff holds 234
cycles.
d_cosim reports a time reversal once in the ss run, where ngspice rejected a
step after the logic had moved on; the logic's writes all landed as listed.

10. Start on the unstable point
-------------------------------

With second-harmonic injection the lock points lie 180 deg of the output
apart, so a start 90 deg from one of them sits on the unstable point between
them. The first loop also left trim at its reset value, and tracking walked
the locked phase to the detector's zero, so the start error measured against
the final phase came out at -82, -90 and 75 deg at tt, ss and ff. The bench
now presets trim from its own locked run, so that the strobe samples tap_i at
the locked zero crossing of I, and places the phase step 60 deg from the lock
point of that run. It fails when the start error against the final phase
lies outside 60 +-15 deg.

11. Band step at the start entry
--------------------------------

Start entry 2 loads BAND, FINE and TRIM onto the outputs in the same cycle in
which it raises inj_en and gate_en. A band step needs well over 100 ns to
settle (bias_dac note 10), so a start from the reset band would inject into
an oscillator several percent off. The bench wrapper therefore presets the
registers in manual mode on a 50 GHz bench clock in the first 0.3 ns, while
the analog top starts from its operating point at the preset codes. Entry 2
then reloads the same codes and only inj_en and gate_en change.

12. Bridge outputs at the operating point
-----------------------------------------

With ``noopalter`` every dac_bridge output is 0 V while the operating point
is solved, before the logic has run. The first run with the preset therefore
started the bias at band 0: v_band sat at 1.03 V, the oscillator ran at
1.55 GHz, the logic saw clk_logic at 194 MHz, flagged ref_lost and went to
HOLD 5 ns after injection enable. An inverted bridge and a transparent latch
with an initial state were tried and gave the same 0 V. Each code bit preset
to 1 now stands at vdd through a behavioural source until 0.3 ns and follows
its bridge from then on. This source sits in the bench's model of the logic,
ahead of the kit buffers that stand for the logic's output cells.

13. Operating point of the preset loop
--------------------------------------

The pseudo-transient operating point of note 7 (``optran 1 0 0``) converged
at band 16 but left v_band 50 mV low, and the oscillator was still 0.24 %
slow when injection was enabled at 61 ns. At band 25 it failed with time step
too small. Newton's method first (``optran 0 0 0``) converged to a second
state of the bias with v_band at 1.03 V. Source stepping from the held run's
``.nodeset`` values gives exactly the held run's operating point (v_band
0.39154 V against 0.39154 V) in about 1.4 CPU-minutes. The deck now skips gmin
stepping, which always failed, and uses source stepping.

14. Code search after the band range moved
------------------------------------------

The oscillator's band range moved down, and band 16, fine 128 fell from
0.591 to 0.451 GHz at tt. The model's code search sizes its first
free-running run for 0.65 GHz, so that run held 7 rising edges where 8 are
needed and the bench stopped. The bench now starts the same search from a
guess of 0.45 GHz.

15. Strobe path
---------------

The strobe-path run of the model's block runs lasts 18 ns, and in it div16
gives one runt div_ref pulse of 0.9 ns while its supply ramps up, which
delay_trim does not pass, so no strobe edge came. The bench measures the
strobe path in its own locked run instead, with trim stepped through 128, 0
and 255, and builds its trim table from bit 7's step and the mean step of
the lower seven bits, because bit 7 loads other stages than the lower bits.

The first whole div_ref pulse after a trim change or after the divider's
start comes out up to 220 ps off the settled delay: 1721 against 1564 ps at
code 0 and 2693 against 2512 ps at code 128 at tt, and 3.43 against 3.21 ns
at code 128 at ss. 180 ps is 39 deg of the output. Taken from such pulses,
the table showed a false gap of 370 ps at the major carry, and a run with
20 ns a code preset trim from it. Each code now holds for two whole div_ref
pulses and the second is taken, which makes the locked run 102 ns. The
settled delays are 1564, 2512 and 3447 ps at tt, so bit 7 adds 948 ps and the
lower seven bits together 935 ps.

16. Start error read at the outputs
-----------------------------------

At tt injection moves the phase by up to 8 deg a forwarded-clock period, and
the outputs start only as the gate opens. For a step of 60.8 deg the phase
of out_i_p two periods after injection enable was only 19 deg from the final
phase. The start error is now the phase placed by the step, against the
final phase of the oscillator in the same frame (osc_ip - osc_in against the
pins), which is also the frame of the block runs and the model.

17. Reference loss at an early start
------------------------------------

With the start entry written on the first clk_logic cycle after the preset,
injection came at 40 ns at tt, and one cycle later the reference monitor
raised ref_lost and the sequencer went to HOLD, dropped inj_en and restored
fine code 128. The detector's clock domain leaves reset only after two
clk_det edges, and the first whole strobe came at 21 ns, so the monitor had
counted three clk_logic cycles without a strobe. The start entry is now
written one cycle later (injection at about 60 ns), and the bench fails when
the sequencer leaves TRACK after injection enable.

18. Tracking decimation
-----------------------

At the reset value of DECIM[3:0] the tracking loop moves the fine code once
in 64 detections (0.85 us at 1.2 GHz), longer than the whole run. At two
detections a step the code did not move in the first 60 ns after injection
enable, because a block of one early and one late decision is a tie. The
bench writes DECIM[3:0] = 0, so every detection steps the fine code by one
LSB and the run shows the tracking loop acting around the detector's zero.

19. Model run under cocotb
--------------------------

The model's cocotb runner hands the simulator its own ``sys.path`` as
PYTHONPATH and drops the one that the model's helper passes, so the case
module in benches/loop was not found. The bench puts its own folder on
``sys.path`` before it starts the run.

20. Runt reference edge in the comparison
-----------------------------------------

The phase step restarts the forwarded clock's pulse sources, which leaves a
runt reference pulse 0.04 ns after injection enable. The first ss run read
its edge as a phase 72 deg off the next sample, and that one sample set the
model error to 23.6 %. Reference pulses high for less than 0.3 of a period
are now dropped from the transistor record, which gives 4.5 % for the same
ss run.

21. CPU time
------------

The ss run took 17.1 CPU-minutes on one ngspice thread, with the machine
shared: 0.9 minutes for the three free-running runs, 3.6 for the locked run
with the strobe path (102 ns), 0.4 for the phase response, 0.2 for the held
operating point, 12.9 for the whole loop (about 1.4 of them for its
operating point by source stepping and the rest for 215 ns of transient)
and under 0.1 for the model. The ff run took 23.1 CPU-minutes, 16 of them in the whole loop. The tt
run with the same code did not finish: its whole-loop ngspice process had
used 47 CPU-minutes when it was stopped, against 13 to 16 at ss and ff, and
it wrote nothing, so where the time went is not known. A tt run of the same
deck to 120 ns at band 16, before the circuits changed, had taken 6.5 minutes.
The planned 15 minutes a corner are not met.
The locked run is the next to cut: the strobe path needs neither the
oscillator nor injection and can run on the receiver, div16, delay_trim and
detector alone.

22. Operating point at tt
-------------------------

The tt run of note 21 never finished because its operating point failed.
With gmin stepping skipped (``gminsteps=0``) source stepping failed at tt,
and the pseudo-transient operating point that ngspice then tries made no
progress (a copy of the tt deck stopped at 20 ns showed it; the same copy at
ss finished in 62 CPU-seconds). Source stepping after the failed gmin
stepping converged at tt, so the deck now lets both run.

23. Start through the start entry alone
---------------------------------------

Notes 11 and 17 came from the logic, which injected at the start entry before
the loaded band had settled and flagged a loss before the first strobe after
reset (logic notes 17 and 18). With both mended the manual preset is gone.
The bench wrapper resets the logic and writes BAND, FINE, TRIM, DECIM, WAIT
and then CTRL with start entry 2 on a 50 GHz bench clock in the first
0.3 ns, which stands for a host that writes its stored calibration and costs
no transistor time. The logic's outputs drive the analog top from the start,
so the operating point is solved at the reset codes (band 16, fine 128, trim
128) and the band step to the loaded band settles in the transistor run. The
bench writes WAIT[7:0] = 10, 133 ns at 1.2 GHz, against the 98 to 129 ns
that the band chain takes to 0.1 % at tt, ss and ff. The model run takes the
same writes and starts its comparison from settled codes at injection enable.

The tt run (signoff sim, schematic) loaded band 25, fine 120 and trim 148 at
0.25 ns and enabled injection and the gate at 217.9 ns. The detector's clock
domain leaves reset only after two strobes and the counts cross two
synchronisers, so 85 ns pass before the wait starts counting. Just before
injection enable the oscillator ran 0.028 % from the code search's
free-running frequency at the loaded codes (figure band_settle_error_pct).

24. Locked run without the trim steps
-------------------------------------

The locked run of note 15 stepped the trim through 128, 0 and 255 and lasted
102 ns (3.6 CPU-minutes at ss). It now holds trim at 128, which leaves two
whole div_ref pulses after div16's start for the delay at that code, and the
trim curve comes from delay_trim alone at codes 0, 127, 128 and 255 (the
model's own trim run), moved onto the locked run's delay at code 128. A first
tt run of 52 ns gave 1592, 2510 and 3421 ps at codes 0, 128 and 255, against
1564, 2512 and 3447 ps from the stepped run of note 15, and the two runs took
1.5 and 0.3 CPU-minutes.

The same 52 ns run failed at ss: the locked phase moved 15.6 deg between 25
and 52 ns, from 115 to 100 deg, and was still moving 0.3 deg a nanosecond at
the end. A run of 75 ns taken from 45 ns failed again with 5.5 deg (101.3
to 96.0 deg). The injection pulls the phase most of the way within 30 ns, but
the rest falls off slowly, 0.1 deg a nanosecond at 70 ns, as the bias and
tail filters settle from the stopped oscillator's operating point (note 8)
and the detuning with them. The locked phase is now the mean from 55 to 75
ns, where it moves about 2.5 deg at ss, and lies within about 2 deg of its
final value, far inside the 15 deg that the start error may miss by.

25. Trim curve across the major carry at ss
-------------------------------------------

With the locked run of note 24 passing, the ss run stopped at the trim curve.
delay_trim alone gave 3207 ps at code 127 and 3199 ps at code 128 (second
pulse after the start, 2050 ps at code 0 and 4343 ps at code 255), so the
curve interpolated from the four codes fell across the major carry and the
trim preset, which needs a rising curve, could not use it. The curve is now
built as in note 15, from bit 7's own step (codes 0 and 128) and the mean
step of the lower seven bits in the upper half (codes 128 and 255), which
rises as long as bit 7 outweighs 127 lower steps (by 5 ps at ss). Near code
127 the preset can then miss by the 8 ps that the carry falls back, 1.7 deg
of the output.

26. Lock at ss with the tracking walk
-------------------------------------

The first complete ss run through the start entry (signoff sim, schematic)
held lock for 165 forwarded-clock cycles, against 200. Two things added up.
Injection pulled the oscillator's phase to within 5 deg of its lock point
only 62 ns after injection enable, against 12 ns at tt, so half of the 30 ns
settle and more went into the hold. And with a tracking step on every
detection (note 18) the fine code walked down by 10 LSB in the run, as at
tt, which moved the locked phase by 8 deg at ss against about 3 deg at tt,
because the weaker injection at ss turns the same detuning into a larger
phase. The settle is now 70 ns, and DECIM[3:0] = 2 makes a tracking step
every four detections (53 ns at 1.2 GHz), which still shows the tracking
loop moving the code within the run. The ss run with both changes held lock
for 227 cycles, with the phase within 5 deg 56 ns after injection enable and
the fine code moved by 3 LSB.

27. CPU time through the start entry
------------------------------------

The planned 15 CPU-minutes a corner are not met. The table gives the CPU
time of each run of the bench on one ngspice thread, with the machine shared
by other runs, for the first tt run (notes 23 and 24, trim curve
interpolated, 30 ns settle) and the ss run of note 26 before its settle was
lengthened.

=============================================  ============  ============
Run                                            tt            ss
=============================================  ============  ============
code search, free-running                      1.0 (4)       0.7 (3)
locked run with the strobe path                1.5 (52 ns)   1.8 (75 ns)
delay_trim at four codes                       0.2           0.3
phase response                                 0.3           0.6
operating point with the outputs held          0.8           0.6
whole loop, 410 to 422 ns                      22.1          19.4
model under cocotb                             under 0.1     under 0.1
total                                          25.6          23.3
=============================================  ============  ============

The whole loop reaches injection enable at 217 ns. The first 85 ns pass
before the band wait starts counting, because the detector's clock domain
leaves reset two strobes after the first and the counts cross two
synchronisers, and WAIT[7:0] then takes 133 ns. At 2.7 to 3.1 CPU-seconds a
nanosecond the way to injection enable alone costs 10 to 11 minutes, and the
settle and the 200 cycles that the lock row needs cost 9 to 13 more. Three
attempts at the rate were measured, each on a copy of a deck at tt:

1. Solver and step settings on the first 20 ns of the locked run (39.1 and
   42.2 CPU-seconds for two runs of the unchanged deck): KLU 41.0 s, a
   largest step of 50 ps 42.0 s (831 time points instead of 987, with more
   Newton iterations each), reltol 2e-3 41.0 s, vntol 1e-5 with abstol
   1e-10 34.7 s with 4363 against 4443 Newton iterations. None is beyond the
   spread of the unchanged deck.
2. The whole loop with the logic's outputs held by sources instead of
   d_cosim: 2.25 CPU-seconds a nanosecond with injection and gate off (40 ns
   against 20 ns of the same deck), against 2.7 to 3.1 for the whole run, so
   the logic, its bridges and the open gate add a quarter to a third, and the
   logic cannot be dropped in any case.
3. The whole loop's operating point from ``.ic`` on every node of the held
   run instead of ``.nodeset``: 11 CPU-seconds instead of 45 to 85, but
   v_band jumped by 6 mV within 1 ns of the start and was still 2.6 mV off
   after 20 ns, so it was not kept.

The one cut kept is the locked run of note 24. With the settle of note 26
the bench took 23.3 CPU-minutes at ss and 32.0 at ff (27.7 of them in the
whole loop of 448 ns, 3.7 CPU-seconds a nanosecond, and 2.9 in the locked
run). The tt run of note 23 (25.6) was made before notes 25 and 26 and was
not repeated. A loop that passes the start entry's band wait on transistors
and holds lock for 200 cycles needs 23 to 32 CPU-minutes a corner on this
machine with the cells of this session, and at ff it passes the 30 minutes
beyond which the specification lets two shorter runs stand in for it.

28. Operating point of the whole loop after the tail bias rework
----------------------------------------------------------------

What failed: on the reworked ilo and bias_dac the loop bench at tt ran its
whole-loop transient for over 44 CPU-minutes without finishing. A copy of
its deck cut to 2 ns showed why: gmin and source stepping both failed on
the operating point, and ngspice fell back to its pseudo-transient
operating point, which ran for the full 10 minutes that the copy was
given.

Fix: the start holds only osc_ip at vdd, as the model's block runs now do
(model entry 19), because with both plates of the I stage held gmin and
source stepping failed. The cut copy then solved
its operating point by source stepping and ran, and the CI run of commit
74f9314 locked at every corner in 20 to 24 CPU-minutes a corner.

29. Start at the loaded codes
-----------------------------

What failed: the loop bench took 22.0, 19.9 and 24.4 CPU-minutes at tt, ss
and ff in the CI run of commit 74f9314, against the 15 planned, and about
half of each whole-loop run went by before injection enable at 217 ns.

Cause: the whole loop was solved at the reset codes (band 16, fine 128, trim
128), so the start entry's band step settled on transistors under WAIT[7:0]
= 10 strobes (133 ns). That wait began counting only after the clk_det
domain had left reset two strobes after the first and the counts had crossed
the synchronisers (85 ns).

Fix: the held run, the bias's ``.ic`` values and the holds on the logic's
outputs now take the codes that the start entry loads, so the loop starts at
its operating point there and the bench writes WAIT[7:0] = 0. With a zero
wait, state ENTRY counts no strobe. After the load it passes its 3 flush
cycles, the wait and an empty dwell in 5 clk_logic cycles, and the logic is
unchanged. The wrapper runs these cycles on its 50 GHz bench clock after the
register writes and hands clk_logic over to div8 at 10 ns, and inj_en and
gate_en rise on its first rising edge. The clk_det domain's reset and the
synchronisers now pass during the settle. A copy of the deck without
injection ran within 0.04 % of the code search's frequency from the fourth
cycle (8 ns) to its end at 60 ns. With osc_ip held at vdd as before, the
operating point failed at the loaded codes and the pseudo-transient one had
not finished after 11 CPU-minutes, so a charge of 24 fC into osc_ip at 0 ns
now starts the oscillator, and the operating point converges from the held
run's values.

The runs under ``signoff sim`` on the schematic (band 19, fine 147, trim 129
at tt and band 10, fine 99, trim 74 at ff) enabled injection at 13.6 and
13.5 ns. They held lock for 267 and 266 cycles, with a shortest half period
of 48.5 and 48.6 %, 4.64 and 5.25 mW, a model error of 4.17 and 2.15 % and a
start error of 60.3 and 60.1 deg. The oscillator ran 0.026 % from the code
search's frequency just before injection enable at both corners, and the
tracking loop moved the fine code by one LSB at about 134, 187 and 240 ns in
both runs. d_cosim reports a time reversal at each change of the logic's
outputs in the tt run, and every change landed as logged. The ss corner was
not run. The table gives the CPU time of each run of the bench on one ngspice
thread, with the machine shared, taken from the times of the files in the run
folders.

=============================================  ============  ============
Run                                            tt            ff
=============================================  ============  ============
code search, free-running                      0.4 (3)       0.8 (4)
locked run with the strobe path                1.2           1.4
delay_trim at four codes                       0.2           0.1
phase response                                 0.5           0.4
operating point with the outputs held          0.9           0.4
whole loop, 258.6 and 258.5 ns                 9.7           9.8
model under cocotb                             under 0.1     under 0.1
total                                          12.8          13.0
=============================================  ============  ============

30. Operating point behind the feed filter
------------------------------------------

What failed: with bias_dac's feed filter (about 3 MOhm and 4 pF, a 12 us
time constant, bias_dac failure note 22) the loop bench failed at tt. The
whole loop's oscillator ran 1.69 % slow from the start, the lock slipped
and the logic went back to acquisition (state 4) 96 ns after injection
enable; with that state change allowed it rotated through 740 deg and the
model settled 568 deg away. ss and ff passed (lock 258 and 265 cycles).

Cause: gmin and source stepping fail on this deck at tt, and the
pseudo-transient operating point then starts from where they stopped. That
left feed_gate at 0.588 V against 0.583 V on vsg_pgate, and the default
pseudo-transient of 10 us in 100 ns steps removed only part of the 5 mV
before the run began, so v_band sat 1.7 mV low for the whole run. The
``.ic`` lines from the block run's operating point did not hold it.

Fix: the pseudo-transient runs 100 us in 1 us steps (``optran 1 1 1 1u
100u 0``). At tt the band error at injection enable is then -0.044 % and
the lock holds 266 cycles, with a model error of 1.7 % (make loop on a copy
of the cells of this commit, 9.0 CPU-minutes). Two other settings were
run at tt: skipping the stepping (``optran 1 0 0``) passed at ss and ff but
failed the pseudo-transient at tt with a time step too small, and 30 us in
100 ns steps left a band error of -0.40 % and a model error of 8.9 %. ss
and ff reach their operating point by stepping, as before.

31. Direct proportional path at the first tail weight
-----------------------------------------------------

What failed: with prop driven from the clk_det front end and Kp at zero,
the proportional tails as first built (MPNREF at 100 fingers, a step of
0.0221 to 0.0250 % at tt) gave a fallback bandwidth of 0.49 to 0.66 MHz at
tt and 0.8 GHz for tracking Ki of 2, 4 and 8, with 6.6 to 11.5 ps of
dither. These runs are the model with the logic (fallback scenario alone)
on the parameter sets of the block runs of the cells before this change,
with prop_step scaled.

Cause: the model bench measures the transfer with tones of 10 deg of the
output, far beyond the linear range of a bang-bang detector whose loop
holds the phase within a degree or two. The loop then slews at the
proportional step, half of prop_step times the output frequency either
side of the mean, so the bandwidth grows with prop_step times the output
frequency: about 0.5 MHz for each 0.025 % at 0.8 GHz. Scaling the step by
2, 3 and 4 gave 0.89 to 0.97, 1.47 to 1.53 and 1.85 to 2.07 MHz there.

Fix: MPNREF at 36 fingers of 0.3 um, a division of 36 instead of 100. The
step rose by 2.5 to 2.6 times rather than 2.8, to 0.0623, 0.0601 and
0.0582 % at tt (model bench block runs at 0.8, 1.0 and 1.2 GHz) and 0.0674,
0.0617 and 0.0494 % in bands 0, 15 and 31 (tuning bench at tt, settled to
0.965 of the step in the first cycle after the edge). Worked out first, a
step of 0.0623 % moves the output by 1.79 deg in a 50 MHz detection. Against
the gain 2/(pi A) of a bang-bang detector on a tone error of A = 7 deg (the
10 deg tone at the 3 dB point) that is 0.16 a detection and 1.3 MHz, and
against 1/(sqrt(2 pi) sigma) for a Gaussian error of 30 ps (4.3 deg) it is
1.3 MHz too. The model bench gave 1.26 MHz, and the tone estimate lies
within 10 % of every one of the nine figures of note 34.

32. Bandwidth spread over corners and clocks
--------------------------------------------

What failed: at 2.8 times the first step the fallback bandwidth ran from
1.32 MHz at ss and 0.8 GHz to 1.96 MHz at ff and 1.2 GHz with Ki 2, and
1.32 to 1.85 MHz with Ki 4 (same runs as note 31), so no single weight holds
1.5 to 2 MHz everywhere.

Cause: the slew of note 31 goes as prop_step times the output frequency.
The proportional tail copies a fine-tail finger, so its step falls only by
about 1.4 from band 0 to band 31 while the frequency rises by 4.3, and the
product spreads by 1.5 over the three corners and clocks against the 1.33
that 1.5 to 2 MHz allows.

Fix: none kept. The weight was set so that the fastest case stays under
the 2 MHz limit with a little margin (1.91 MHz at ff and 1.2 GHz), which
leaves the slow corner at 0.8 GHz near 1.14 MHz. A proportional tail fed
from a fixed current instead of the fine branch would step by a fixed
frequency and flatten the spread, but it changes the ilo's topology and
was not tried.

33. Weak proportional step against the acquisition Ki
-----------------------------------------------------

What failed: the logic bench's new case of prop in fallback, on the
synthetic set with its old proportional step of 0.02 %, slipped within
0.1 us of reaching FALLBACK: the fine code stood at 130 against 128,
and the phase ran 0.43 of an output cycle in 1 us before the slip.

Cause: with Kp at zero the proportional step is all that damps the
integral. At 0.02 % the step is close to what acquisition's Ki of 8/256 LSB
a detection adds over the five detections of the integral's latency, so
the loop rings and leaves the middle stage with the integral two codes off.

Fix: the synthetic set's proportional step follows the schematic at
0.06 %, and the case passes (36 toggles in 2 us, high 51 % of cycles). The
acquisition gains stay at their reset values, since the schematic's step is
about three times that of the failing run.

34. Jitter in fallback with the direct path
-------------------------------------------

What failed: jitter_fallback is 30.9, 35.5 and 27.4 ps at tt, ss and ff
against 25 (model bench by make model-bench on the cells of this change,
schematic block runs), with bandwidths of 1.26 to 1.66, 1.14 to 1.54 and
1.47 to 1.91 MHz. The oscillator's part is 23.0 to 35.0 ps and the dither
4.5 to 6.8 ps.

Cause: the free-running noise, 120 to 144 ps integrated, falls only about
as the square root of the bandwidth in this range, because the bias lines
keep it flicker-shaped to about 10 MHz. On the parameter sets of the cells
before this change the oscillator's part alone would be 22.0 to 27.3 ps at
2 MHz, so no bandwidth within the limit brings ss to 25 ps.

Fix: none within this change. Ki of 4/256 LSB a detection is kept for
tracking (twice the drift it follows at Ki 2). At 2.8 times the first
weight Ki of 2 and 4 differed by 0.11 MHz in bandwidth and 0.7 ps in dither
at most (note 32), and at 4 times it Ki of 8 lowered the bandwidth (1.85
against 2.07 MHz at Ki 2). The row waits for the free-running phase
noise (planned at -86 dBc/Hz at 1 MHz and 0.6 GHz, now -81.1 to -83.2).

35. Fallback bench's check that prop ran
----------------------------------------

What failed: the fallback bench drives prop in its transistor detections
from the late detector's decision, retimed on that detector's clk_det by a
kit XNOR and a kit flip-flop, as the front end does. Its first check asked
for prop high over the whole count window and stopped at ss, with prop high
for 85 % of it (signoff sim at ss on the cells of this change). The
detections themselves were right: count 0 and no sign error.

Cause: the late detector decided early on both placements before the count
at ss (at 18.9 and 33.0 ns), so prop rose only on the clk_det edge after the
first counted late decision, as the logic's would.

Fix: the check starts just after the second counted late strobe, from
which prop must stay high. On the same waveform prop was then high over
the whole span, and the tails switched on inside the count window.

36. Fallback bench's settling run losing tap edges
--------------------------------------------------

What failed: with prop from the logic, the fallback bench's settling run
at ss gave fallback_lock of 263 cycles (against 8819 before), with the
output phase against the forwarded clock jumping by 360 deg about once a
microsecond, while the logic stayed locked in FALLBACK and the strobe saw
the tap within 2.6 deg from 1.4 us on (signoff sim at ss on the cells of
this change, and the same deck rerun by hand).

Cause: the logic wrapper logs the edges, and 31 of about 6000 tap edges
were missing from its log, each 3 ps after a strobe edge. In lock the tap
edge lies at the detector's zero, so within a few ps of clk_det, where prop
now changes, and d_cosim dropped the wrapper's input edge there.

Fix: the logged tap passes a 100 ps digital delay, which is taken off the
logged times. The rerun deck then held every tap edge and locked in 1.27 us
at ss (10469 cycles) and 1.70 us at tt.

37. Trim preset away from 1.2 GHz
---------------------------------

What failed: two starts of the loop bench at forwarded clocks of 0.8 and
1.0 GHz stopped in the trim preset with "no trim code puts the strobe on a
zero crossing of I", although the trim spanned 1741 and 1406 ps against the
1250 and 1000 ps of half an output period.

Cause: the trim table of note 25 put the lower seven bits on the mean step of
the upper half everywhere. delay_trim alone gives 881, 1851, 1861 and 2622 ps
at codes 0, 127, 128 and 255 at tt, so the lower half steps 7.6 ps and the
upper half 6.0 ps. The table placed code 127 208 ps early and opened a false
step of 218 ps between codes 127 and 128. The preset refuses a code beside a
step wider than the typical one, so a crossing that fell in that step gave no
code. At 1.2 GHz the crossings lie 833 ps apart and a second one always fell
inside the 1741 ps span, but at 0.8 and 1.0 GHz the crossing near mid-range
is often the only one: with the old table, 33 of 200 crossing positions at
0.8 GHz gave no code. Codes in the lower half were also preset off, by up to
208 ps at tt; the ff run of note 29 preset trim 74 there.

Fix: the table now takes each half of the code range on its own step, from
the four codes of the trim run, so the step at the major carry is the
measured one (10 ps at tt, 8 ps back at ss). The preset still prefers a code
within half the typical step. Where none is, because the only crossing falls
beside a wide step, it takes the nearer code on either side of that step, so
a trim that spans half a period always gives a code, and it accepts a carry
that falls back by less than a typical step. On the tt trim run the worst
miss is then 3.8 ps at every crossing position at 0.8, 1.0 and 1.2 GHz. The
runs at 0.8 and 1.0 GHz at tt preset trim 98 (miss -3.3 ps) and 193 (2.7 ps);
the old table would have put trim 125 in place of 98, 207 ps late.

38. Pin amplitude on the corner's termination
---------------------------------------------

What failed: the loop bench's source was set for a 100 ohm termination, so
the pins saw 202.3 mV at tt, 218.8 mV at ss and 193.3 mV at ff against
200 mV, and the model's block runs, which share the source, did the same.

Cause: the receiver's rppd termination runs about 5 % high at ss and 3 % low
at ff.

Fix: a short run of the oscillator block at the reset codes with injection
off reads the pins' swing at the run's forwarded clock (and at the path
runs' temperatures), and every later deck scales its source to 200 mV, as
the injection bench does. The loop bench prints the scale and the pins'
swing over the locked tail of the loop run (pin_amplitude_mv). Read from
gate release instead, the figure took in the phase step, whose restart of
the pulse sources left one edge 2.1 mV high at 1.0 GHz (202.1 mV against
199.95 mV over the rest of the run).

39. Loop at 0.8 and 1.0 GHz
---------------------------

The loop bench ran at forwarded clocks of 0.8 and 1.0 GHz (``make loop
FREF=...``) and, to confirm notes 37 and 38 at the clock of the sign-off,
at 1.2 GHz, on the schematic with the logic as it stood before the mend of
the false slip after an entry at tracking. Every run entered tracking
(state 10) at its first clk_logic edge after the handover and stayed there,
no slip was flagged, and the model agreed. The table gives each run's
codes, trim preset, lock, model error and CPU time on one ngspice thread.

======  =====  =========  ===========  ======  =============  ======  ====
corner  GHz    band/fine  trim (miss)  source  lock (cycles)  model   CPU
                                       scale                  error   min
======  =====  =========  ===========  ======  =============  ======  ====
tt      0.8    13/71      98 (-3.3)    0.9921  238            2.37 %  9.9
tt      1.0    17/184     193 (2.7)    0.9922  252            2.66 %  9.9
tt      1.2    22/107     122 (-3.8)   0.9924  266            1.95 %  9.1
ss      0.8    20/151     183 (3.1)    0.9533  235            1.94 %  7.4
ss      1.0    26/92      100 (0.0)    0.9534  248            1.69 %  7.0
ss      1.2    30/105     151 (-1.2)   0.9535  258            1.95 %  7.5
ff      0.8    3/118      180 (-1.2)   1.0343  236            3.70 %  10.1
ff      1.0    8/152      105 (1.5)    1.0343  250            3.57 %  10.1
ff      1.2    13/76      60 (1.3)     1.0346  265            3.55 %  9.6
======  =====  =========  ===========  ======  =============  ======  ====

A source set for 100 ohm gave 201.5 to 201.6 mV at the pins at tt,
209.8 mV at ss and 193.3 to 193.4 mV at ff at every clock, and the scaled
source 199.9 to 200.0 mV over each run's locked tail. The start error was
59.9 to 61.4 deg and the shortest output half period 48.0 % or more. The
detector's quadrant held one value from the second detection after the
handover on in every run (17 to 19 detections). The first detection read the
same quadrant at tt at 0.8 and 1.0 GHz, at ss at 0.8 GHz and at ff at
1.2 GHz, one quadrant off at ss at 1.0 and 1.2 GHz (3, then 0), and two off
at tt at 1.2 GHz (2, then 0) and at ff at 0.8 and 1.0 GHz (0, then 2). The
front end counts a step of two as a skip, which the lock detector does not
count towards a slip.
