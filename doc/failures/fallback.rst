.. ===========================================================================
.. fallback.rst   Failure notes of the fallback loop bench
.. ===========================================================================

fallback: failure notes
=======================

The fallback bench (benches/fallback/fallback.py) shows the loop without
injection in two parts. Ten detections on transistors, with the codes held at
the rails, give the count and the sign of the correction. A settling run with
a behavioural oscillator and dividers, fitted in the same bench at the same
corner, closes the loop through sunquad_ctrl in d_cosim. The runs below are
this bench at tt on the schematic unless a note says otherwise.

1 Bench
-------

The code search of the loop bench finds the band and fine codes for half of a
1.2 GHz forwarded clock, and its free-running runs at that band give the
fine-code line (frequency and gain). One transient of the whole analog top
follows, with injection off, the gate closed and the codes held by sources
through kit buffers. After 45 ns the run pauses at a strobe, reads the
oscillator's phase there, and delays the forwarded clock so that the
oscillator stands 45 deg of the output after an I crossing (early). Ten
detections later it pauses again and moves the oscillator to 45 deg before
the crossing (late) for ten more. The phase is read at the samplers' own
clock (clk_sa inside the detector), because that is where the detector's zero
lies. Each detection's bb_i XOR bb_q is read after the retiming edge and
compared with the sign that the phase at its strobe demands. The divided
counts are taken over the ten detection periods of each half, and the worse
half is reported.

The same run gives the delays of the behavioural blocks: forwarded clock to
div_ref, div_ref to the samplers' clock at trim code 128, tap_i to clk_logic,
and strobe to clk_det. The settling run uses an XSPICE digital oscillator whose frequency
follows the fine code along the fitted line, so its edges carry no slicer
jitter. The logic is loaded with the found codes and started through CTRL in
fallback mode with entry 2 (straight into PLL tracking), with the oscillator
placed 60 deg of the output from the detector's zero.

The table lists the figures that the bench prints besides the three rows.

=========================  ===================================================
Figure                     Meaning
=========================  ===================================================
early_phase_deg            mean oscillator phase at the early strobes, mod 180
late_phase_deg             the same for the late strobes
div16_delay_ps and others  fitted delays of the behavioural blocks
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
``.ic`` was removed.

The deck now keeps only the ``.ic`` that unbalances the I stage and lets
ngspice run its own operating-point sequence, which ends in source stepping.
The oscillator runs at its period from the first cycle, ref_cmos toggles from
8 ns and the first strobe comes at 21 ns (tt). A 30 ns test run cost 156
CPU-seconds with the machine loaded, of which the operating point is about
half. The first placement waits until 45 ns, so that the bias and tail filters
have settled as in the code search.

3 Start phase moved by the reset codes
--------------------------------------

After reset the sequencer holds the reset codes (band 16, fine 128) until
the CTRL write starts the loop, and the preset fine code reaches the
oscillator two clk_logic cycles after that write, about 120 ns from the
start. At fine 128 the oscillator runs 0.45 % fast, so a start phase set at
time zero arrived 24 deg further on. The bench now makes a 240 ns probe run,
takes the loop's start at the first change of the fine code, and sets the
oscillator's initial phase from the phase it finds there.

4 Equal time stamps in the settling waveforms
---------------------------------------------

With ``numdgt=12`` the last rows of the settling run's wrdata file carried
equal times, because ngspice takes steps below a femtosecond as it lands on
the stop time. The reader rightly refused the file. The deck writes 15 digits.

5 Fallback start with acquisition gains
---------------------------------------

With entry 1 in fallback mode (24 detections at the acquisition gains, then
the tracking gains) and the oscillator 60 deg early, the acquisition integral
took the fine code 2.5 LSB below the lock code (116.5 against 119.0) before
the tracking gains took over. The tracking Kp of 0.125 LSB is far below that
error, so the loop slipped cycles at a steady rate for the rest of an 8 us run
and held its phase for 49 cycles at the end. The same start with entry 2
settles within 5.7 us. The bench uses entry 2. Entry 1 is a path of the
logic's own sequence, so this case is passed to the logic.

6 Phase read at the strobe pin
------------------------------

The first ss run read the oscillator's phase at the detector's strobe pin.
All twenty decisions came out against the sign that phase demanded: with the
oscillator 50 to 89 deg after a falling I crossing at the pin, bb_i and bb_q
were both 0, and at 313 to 317 deg they were 1 and 0. Both agree with a
sampling instant 44 to 133 deg of the output (0.2 to 0.6 ns) after the pin,
which the two clock inverters inside the detector and the samplers' own
aperture make up at ss. The fallback loop locks wherever the samplers see the
I crossing, so that is the zero against which a correction has a sign. The
bench now places and reads the phase at clk_sa, which follows the strobe pin
by 142 ps at ss. The decisions of the next ss run still turned from late to
early at about 19 deg before the I crossing at clk_sa, which puts the
samplers' aperture about 90 ps after their clock. The delay is what the trim
search removes with injection, and the model needs it as part of the strobe
path.

7 Phase drift over ten detections
---------------------------------

In the whole analog top at ss the oscillator ran at 0.6002 to 0.6009 GHz
against 0.60011 GHz in the code search's block run at the same codes, so the
phase moved by up to 4 deg a detection. The late half, placed at 138 deg at
clk_sa, reached 166 deg by its tenth detection and passed the samplers' zero,
and the bench stopped because the phase came within 15 deg of the crossing.
The placement now measures the period over eight output cycles and sets the
phase so that the mean over the ten detections lies at 45 deg from the
crossing.

8 Count window at the end of the run
------------------------------------

The count of the late half runs to half a detection after its tenth strobe,
and the run ended 0.7 of a detection after that strobe. An ss run left no
clk_logic edge after the window, and the count refused the window, as it
must when a clock may have stopped. The late half now runs one detection
longer.

9 Runs not completed
--------------------

No corner ran the final bench from start to end in the time available. The
tt run with the strobe read at clk_sa had used 35 CPU-minutes in the
detection transient without finishing when it was stopped, on a machine
loaded to about 8 runs on 8 cores. The figures in the table below come from
the parts that ran.

=====================================  ===========  ======================================
Figure                                 Value        Run
=====================================  ===========  ======================================
count_error, early half                0            ss, detection run before note 7, schematic
sign_errors, early half at clk_sa      0 of 10      ss, the same run, schematic
sign_errors, late half at clk_sa       4 of 10      ss, the same run, phase drifted (note 7)
lock_cycles                            8495         ss line of an earlier ilo, estimated delays, model
start_error_deg                        62.2         the same settling run, model
settled_ns                             2920         the same settling run, model
=====================================  ===========  ======================================
