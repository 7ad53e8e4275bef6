..
   ===========================================================================
   model.rst   Failures met on the edge-by-edge model and its benches
   ===========================================================================

Model and logic bench failures
==============================

The model steps the oscillator phase from one forwarded-clock edge to the
next at the free-running frequency of its lagged codes, and shifts it on each
injected edge by the phase response of the block runs, as the phase-transfer
model of the thesis on injection-locked RC oscillators (section 3.3.2) does.
The runs below are the logic bench (benches/logic_bench/run.py) and the model
bench (model/bench.py) on the synthetic typical parameter set, with
sunquad_ctrl in Icarus under cocotb, unless a note says otherwise.

1. Second bench loop started in the ReadOnly phase
--------------------------------------------------

The first full logic bench run crashed in the band-gap sweep, the first case
that starts a new model around the logic inside one cocotb test. The previous
loop had stopped on a clk_logic rising edge, where it reads the logic's
outputs in the ReadOnly phase, and the next loop drove rst_n in that same
phase. Every loop now advances the simulation by 1 ps before it drives the
reset.

2. Loss checks read in the flag's own cycle
-------------------------------------------

The first loss-and-return case read inj_en in the clk_logic cycle in which
ref_lost rose and found it still high, because the sequencer drops it on the
next edge. It also took gate_en and inj_en both high as the return to
tracking, which happened at the injection step with the gate still open from
holdover, so it measured a centre error of -2.05 % before the edge search
had run. The case now reads inj_en 0.1 us after the flag, and every case
takes the sequencer state from STATUS, which the bench reads on every cycle.

3. Offset convention of the phase response
------------------------------------------

The model first took the offset of an injected period as the output degrees
from the reference edge to the next I rising crossing. The block runs give
the oscillator's own phase after its rising crossing at the reference edge,
which is the same quantity with the opposite sign. With the first convention
a measured response would lock the model at its other zero, half a lock
spacing away from the transistors. The model now uses the block runs'
convention, and a test checks that a centred oscillator locks where the
response falls through zero, for a response shifted by 35 deg as well.

4. Holdover figure taken after the tracking-step run
----------------------------------------------------

The first model bench run gave holdover_error_pct = 0.44 at 0.8 GHz. The
reference was removed right after the run that steps the strobe delay by
6 deg to time the tracking loop, so the tracked code sat about 10 LSB off
centre. A later run, with the injection tones placed before the loss, gave
8.9e-14 % at 1.0 GHz, because a 10 deg tone at 100 MHz had sent the
sequencer back to acquisition and the loss froze the start codes, which the
synthetic tuning puts exactly at 0.5 GHz. Both runs now follow the drift
run, and the loss comes straight after the dither run in tracking. The
synthetic model bench then gave 0.13 %.

5. Cold start at 0.8 GHz beyond 20 us
-------------------------------------

The logic of the first sequencer reached tracking 24.18 us after reset
release in the logic bench case cold_start_0g8, and the model bench gave
cold_start_us = 24.52 at 0.8 GHz. The sequencer counts every step in
strobes, which last 20 ns at 0.8 GHz. With the shorter sequence of the
later logic the same case gives 19.91 us and the model bench 19.63 us, so
the row holds with less than 2 % to spare at 0.8 GHz.

6. Fallback loop slow to hold lock after a cold start
-----------------------------------------------------

This is open. The case holdover_fallback runs a cold start in fallback mode
at 1.0 GHz, lets the free-running frequency drift by 1.5 % over 150 us and
then removes the reference. The sequencer enters its FALLBACK state with the
fine code one or two LSB off, and the output then slips against the
reference at 0.2 to 0.4 output cycles a microsecond for about 30 us, with or
without the model's noise, until the integrator reaches the right code. The
tracking gains at reset (Kp 0.125 LSB, Ki 1/256 LSB a detection) pull in
less than 0.01 %, and a bang-bang detector gives no mean decision while the
phase rotates. The integral path slews at most 0.24 LSB/us at 62.5 MHz, and
the drift of the case needs 0.22 LSB/us, so the loop falls behind and the
held code is that of the start (holdover error 1.59 %). A slower drift was
not run, since it would exceed the bench's CPU budget. With the codes preset
through the start entry, as in the model bench, the fallback loop locks at
once.

7. Block runs after the band range moved
----------------------------------------

The first model bench run through sign-off at tt stopped in its first
free-running run: "free-running run at band 16 fine 128: rising_edges has 7
edges, at least 8 needed". The oscillator's band range had moved down (band
16, fine 128 from 0.59 to 0.458 GHz at tt), and the run's window was sized
for 0.65 GHz. The block runs now size every window from the frequency:

* A free-running run holds seven cycles of a frequency 1.25 times below its
  estimate after 4 ns, at 50 steps a cycle of one 1.25 times above it. A run
  whose edges fall outside that spread is sized again from its own edges and
  run once more, and a second miss stops the bench with the edge count, the
  rough frequency and the frequency the window was sized for.
* The code search estimates the band of a target from the measured bands at
  fine 128, interpolating log frequency between the two that bracket it, so
  the band ratio follows the one measured where the target lies (2.5 % a
  band near band 11 and 3.1 % near band 25 at tt).
* The strobe-and-tap run halts at a strobe edge only once clk_logic has had
  eight oscillator cycles to follow a tap edge, and fails if the strobe it
  measured is the first pulse through delay_trim after power-up.

8. CPU time of the block runs
-----------------------------

The block runs took 502 to 537 CPU-seconds a corner against about 240
planned. The table lists the attempts, each a whole model bench run at tt on
the leaf netlists of the time (one ngspice thread, this machine shared with
other runs). The CPU time of each deck is printed by the bench.

.. list-table:: Attempts on the block runs' CPU time at tt
   :header-rows: 1

   * - attempt
     - change
     - block runs, CPU s
   * - 0
     - as the runs stood (separate strobe, tap and delay_trim runs at
       three temperatures, 12 kicks a node for the ISF)
     - 502
   * - 1
     - strobe and tap paths in one run of the top per temperature, one code
       survey for all three frequencies with the model taking its codes from
       its own tuning table, 8 injected periods, delay_trim as five
       instances in one run
     - 473
   * - 2
     - the clock starts from the common mode, the corner's own delays
       interpolated between the -40 and 125 C runs, 10 injected periods
       again, delay_trim at four codes with a 100 ps step, 8 points along
       the cycle for .noise, 10 kicks a node for the ISF
     - 377

Attempt 1 showed why combining decks saves little: the cost of a run is its
Newton iterations times its device count (the PSP model load is 90 % of the
time), so one run of the whole top lasts as long as the longer of the two it
replaces with the devices of both (55 s a temperature). Eight injected
periods left a 41 deg gap in the 0.8 GHz response and gave a high side of
3.14 % where ten give 4.30 %, so ten were kept. Starting the clock at the
common mode lets ref_cmos toggle from the first cycle instead of after 8 to
17 ns, but the run still needs a full div_ref period after the first one.
The delay_trim step of 100 ps moves the delays by up to 24 ps (2 % of the
slope from code 0 to 255) against a 25 ps step.

In attempt 2 the runs split as follows: free-running runs 6 x 15 s, phase
responses 3 x 30 s, strobe and tap paths 2 x 45 s, ISF 31 s, delay_trim
23 s, .noise 22 s and bias-line noise 18 s over the three sets, settling
14 s. The whole bench took 7.04 CPU-minutes at tt, with the model runs
about 40 s of it. The block runs therefore still exceed the planned 4
minutes by about 2.3 minutes, and the bench exceeds its 7 minutes by a few
seconds.

9. Fallback dither window inside the PLL stages
-----------------------------------------------

The fallback run opened its dither window 3 us after the start entry. In
fallback both entries run the PLL stages from the loaded code (192
detections with acquisition gains, then 64), which end about 5 us after the
entry at 0.8 GHz, so the window held part of the pull-in. The window now
opens once the logic is in its FALLBACK state and reports lock, and the run
fails if that has not happened within 15 us. The fallback run also loads the
codes nearest f_ref / 2 in the model's own tuning table, because the block
runs' codes now come from a survey at fine 128.

10. Deliberate test bug: injector drains on one stage
-----------------------------------------------------

tests/faults/injector_drains.patch wires the drain of MINJ_N to tail_i, so
both drains of the injector's pair land on the I stage's tail. On a patched
copy of the tree (netlists made in the copy) the model bench at tt gave the
locking ranges in the table, against +3.1 to +4.3 / -3.0 to -4.1 % on the
correct cell.

.. list-table:: Model locking range with the injector fault, tt, schematic
   :header-rows: 1

   * - forwarded clock
     - above f_ref / 2
     - below f_ref / 2
   * - 0.8 GHz
     - +1.55 %
     - -0.40 %
   * - 1.0 GHz
     - +1.31 %
     - -0.28 %
   * - 1.2 GHz
     - +0.38 %
     - -0.24 %

lock_range_pct came out at 0.24 %, so the model_lock_range row (1.0 % or
more) fails.

11. Free-running error after the delay drift
--------------------------------------------

This is open. The model bench at tt gave drift_error_pct = 0.99 % (limit
0.5 %), 0.97 to 0.99 % at each of the three frequencies, with the logic
still tracking. The same run with the 125 C delays set equal to the -40 C
ones gave 0.12 % at 1.2 GHz, so the error comes from the drift itself. From
-40 to 125 C the tap path slows by 36 ps and the strobe path by -2 ps
(path runs at tt, schematic). The tracking loop holds the detector at its
zero, so the locked phase must move by the 38 ps difference, 8.2 output
degrees at 0.6 GHz. Near the lock point the phase response falls by about
0.19 deg per deg, so the oscillator must be detuned by 2 x 0.19 x 8.2 / 360,
about 0.9 %, to hold the moved phase. The row therefore measures the
mismatch in temperature between the converter's tap delay and the strobe
path, which the model reproduces, and no change was made in the model.

12. Oscillator stops at ff and 125 C
------------------------------------

This is open, and it lies in the ilo and bias_dac, not in the model. The
model bench at ff stopped in its path run at 125 C (ff process, 1.26 V):
at band 20, fine 128, the codes its survey found at -40 C for 1.2 GHz, the
differential output fell from 0.96 V peak-to-peak to below 10 mV within
3 ns of the start and both outputs settled at 0.90 V (schematic, build/model/ff).
The bench now reports a stopped oscillator in so many words. The bench
therefore printed no figures at ff.
