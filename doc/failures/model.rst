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
  rough frequency and the frequency the window was sized for. Note 14 gives
  the narrower spread used once a nearby code has been run.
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
about 40 s of it.

The code search at the other end of the temperature range (note 12) adds
one to four free-running runs a corner. Attempt 3 paid for them as follows:

* The injected periods come 2.19 output cycles apart instead of 2.31, the
  shortest spacing that keeps a golden step of the offsets (0.382 of
  180 deg) and leaves two zero crossings on each side of every period.
  There are 17 of them instead of 10, for the reasons in notes 13 and 17,
  so the phase responses cost more than before. A spacing of 1.81 cycles
  failed with "kick 2 has 2 crossings before it and 1 after it".
* A free-running run whose estimate comes from a code already run is
  stepped for a frequency 1.1 times above it instead of 1.25 (note 14).
* The receiver's .noise runs once for the three sets, because its bias
  does not follow the codes.
* A path run away from the corner's temperature is made only when every
  end of the range has codes that give the top frequency, because otherwise
  it serves no figure. The corner's own run is always made.

The table gives the whole bench after attempt 3 and the changes of notes
13 and 17, in its last sign-off runs on the leaf netlists of 09:37
(schematic, one ngspice thread, this machine shared with other runs).

.. list-table:: Model bench CPU time after attempt 3
   :header-rows: 1

   * - corner
     - block runs, CPU s
     - whole bench, CPU minutes
   * - tt
     - 321 (phase responses 3 x 36 s, free-running 8 x 12.5 s, one path
       run 36 s, ISF 23 s, .noise 15 s, delay_trim 14 s, bias-line noise
       13 s, settling 12 s)
     - 5.92
   * - ss
     - 297
     - 5.67
   * - ff
     - 309
     - 5.86

The planned 4 minutes of block runs are still exceeded by about 1.4
minutes, and the bench stays inside its 7 minutes at every corner. An earlier sign-off
run at tt took 6.81 minutes, with the same free-running run at 15 s instead
of 11 s, so the CPU time of a whole bench moves by up to a fifth with the
load of the machine.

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
both drains of the injector's pair land on the I stage's tail. Its hunk
holds only the labels beside that drain as context and no device line, so
it still applies while the injector's devices are resized. On a patched
copy of the tree (build/fault_f/tree, netlists made in the copy) the model
bench at tt gave the locking ranges in the table, against +3.0 to +4.3 /
-2.7 to -3.6 % on the correct cell in the run of note 8.

.. list-table:: Model locking range with the injector fault, tt, schematic
   :header-rows: 1

   * - forwarded clock
     - above f_ref / 2
     - below f_ref / 2
   * - 0.8 GHz
     - +1.48 %
     - -0.27 %
   * - 1.0 GHz
     - +1.24 %
     - -0.17 %
   * - 1.2 GHz
     - +0.28 %
     - -0.26 %

lock_range_pct came out at 0.17 %, so the model_lock_range row (1.0 % or
more) fails. The other figures of that run were centre_error_pct 0.66 %,
jitter_injection_ps 74.8, jitter_fallback_ps 212, bandwidth_fallback_mhz
0.62, bandwidth_tracking_mhz 0.98, loss_flag_cycles 4.22,
holdover_error_pct 1.11 % and cold_start_us 17.9, in 6.49 CPU-minutes.

With the injector's tail at a third (note 15) the fault was run again on
patched copies made from the tree at 08:08 (build/fault_f/tree2) and 09:08
(build/fault_f/tree3). The table compares them with the clean sign-off runs
on the same cells. The first patched run at tt stopped (note 16), and the
table gives the run after that fix.

.. list-table:: model.lock_range_pct with and without the injector fault
   :header-rows: 1

   * - corner
     - clean
     - patched
   * - tt
     - 1.08 % (cells of 08:08)
     - 0.24 %, sides +1.42 / -0.25, +0.58 / -0.24, +0.26 / -0.32 % at
       0.8, 1.0, 1.2 GHz
   * - ff
     - 1.05 % (cells of 09:08)
     - 0.02 %, sides +2.45 / -0.02, +2.24 / -0.20, +0.62 / -0.25 % at
       0.8, 1.0, 1.2 GHz

At ss the clean copy already misses the row (0.62 %), so the fault has no
passing row to turn there. The patched tt run printed every figure but
drift_error_pct and jitter_injection_ps, whose injection transfer at
1.2 GHz was below 3 dB at 1 MHz, and it took 5.54 CPU-minutes. The patched
ff run printed every figure but drift_error_pct in 5.91 CPU-minutes. Both
patched runs predate note 17 and placed 16 periods 2.06 cycles apart,
keeping the first.

11. Free-running error after the delay drift
--------------------------------------------

This is open. The model bench at tt gave drift_error_pct = 0.99 % (limit
0.5 %), 0.97 to 0.99 % at each of the three frequencies, with the logic
still tracking. The same run with the 125 C delays set equal to the -40 C
ones gave 0.12 % at 1.2 GHz, so the error came from the drift itself. From
-40 to 125 C the tap path slowed by 36 ps and the strobe path by -2 ps.
The tracking loop holds the detector at its zero, so the locked phase must
move by the 38 ps difference, 8.2 output degrees at 0.6 GHz. Near the lock
point the phase response falls by about 0.19 deg per deg, so the
oscillator must be detuned by 2 x 0.19 x 8.2 / 360, about 0.9 %, to hold
the moved phase. The row therefore measures the mismatch in temperature
between the converter's tap delay and the strobe path, which the model
reproduces, and no change was made in the model for it.

Those path runs held the corner's codes at both temperatures, where the
oscillator ran at 0.419 GHz at -40 C and 1.120 GHz at 125 C instead of
0.6 GHz (band 25, fine 128, tt, schematic, build/model_f/explore), so the
36 ps of the tap path mixes its temperature drift with the change of the
oscillator's edges. Since note 12 the row has no figure at any corner,
because at one end of the range no code gives 0.6 GHz.

The path runs listed below give the two paths at each end that could be
run (schematic, 1.2 GHz forwarded clock, leaf netlists as they stood from
07:54 to 08:31). The runs at the corner's own temperature come from
sign-off runs of the model bench, the others from path runs made outside
the bench with the same deck (build/model_f/drift). A run at a code end
holds the oscillator away from 0.6 GHz, so its tap delay is not the
tracked one. delay_trim and quad_converter changed after these runs, and
the last sign-off runs (netlists of 09:08) gave 2.386 ns and 295 ps at tt,
3.063 ns and 400 ps at ss and 1.868 ns and 230 ps at ff at the corner's
own temperature. No run at the far ends was made on those cells.

.. list-table:: Strobe and tap paths at the ends of the temperature range
   :header-rows: 1

   * - corner, temperature
     - codes, oscillator
     - strobe path
     - tap path
   * - tt, -40 C
     - band 31, fine 255 (code end), 0.550 GHz
     - 3.058 ns
     - 297 ps
   * - tt, 27 C
     - band 24, fine 128, 0.599 GHz
     - 3.041 ns
     - 313 ps
   * - tt, 125 C
     - band 0, fine 124, 0.601 GHz
     - 3.058 ns
     - 361 ps
   * - ss, -40 C
     - band 31, fine 255 (code end), 0.316 GHz
     - no figure, the operating point failed at in_p
     - no figure
   * - ss, 125 C
     - band 24, fine 128, 0.606 GHz
     - 3.904 ns
     - 430 ps
   * - ff, -40 C
     - band 19, fine 128, 0.615 GHz
     - 2.376 ns
     - 243 ps
   * - ff, 125 C
     - band 0, fine 0 (code end), 0.912 GHz
     - 2.437 ns
     - 313 ps

At tt, from 27 to 125 C at the tracked frequency, the strobe path moves by
+17 ps and the tap path by +48 ps, so the locked phase must move by 31 ps
(6.7 output degrees). The detuning that holds it is twice the response's
slope at the lock point times that phase, about 0.7 % with the earlier
cells' slope of 0.19 deg per deg. The present phase response is about a
third as large, since the injector's tail was cut to a third, and the
model was not run over this span.

12. Oscillator stopped in the path run at ff and 125 C
------------------------------------------------------

The model bench at ff stopped in its path run at 125 C (ff process,
1.26 V). It ran the oscillator at band 20, fine 128, the codes its survey
found at -40 C for 1.2 GHz, and the differential output fell from 0.96 V
peak-to-peak to below 10 mV within 3 ns of the start, with both outputs at
0.90 V (schematic, build/model/ff).

Cause: at fixed codes the free-running frequency of the ilo with bias_dac
rises about 2.7 times from -40 to 125 C, because the tail current follows
the constant-gm reference (ilo notes 10 and 11). Band 20, fine 128 at
125 C asks for a current far above that of any band at -40 C. The tracking
loop follows that drift with the codes, so the path runs must hold codes
that give the top frequency at their own temperature.

Fix: each path run away from the corner's temperature now runs at codes
from a short search at that temperature. The first run takes a drift of
0.6 % per degree at fixed codes, and each later run takes the ratio just
measured against the corner's own tuning estimate, with the band ratio and
fine step measured at the corner. The search ends within 1 % of the
target, or when the code end nearest the target runs beyond it. The stop
check of the path run is kept, and a free-running run of the search that
does not oscillate stops the bench as well.

Finding: at the code ends the targets lie outside the range. The table
gives the free-running runs (schematic, build/model_f/explore and the
bench runs of note 8).

.. list-table:: Free-running frequency at the far end of the temperature range
   :header-rows: 1

   * - corner, temperature
     - codes tried
     - frequency
   * - ff, 125 C
     - band 20, fine 128
     - stopped (one rising edge)
   * - ff, 125 C
     - band 10, fine 128
     - 1.030 GHz
   * - ff, 125 C
     - band 0, fine 128
     - 0.947 GHz
   * - ff, 125 C
     - band 0, fine 0
     - 0.885 GHz (0.912 GHz with the injector's tail cut to a third)
   * - tt, 125 C
     - band 25, fine 128
     - 1.120 GHz
   * - tt, 125 C
     - band 0, fine 0
     - 0.544 GHz
   * - tt, -40 C
     - band 25, fine 128
     - 0.419 GHz
   * - tt, -40 C
     - band 31, fine 255
     - 0.531 GHz
   * - ss, -40 C
     - band 25, fine 128
     - 0.247 GHz
   * - ss, -40 C
     - band 31, fine 255
     - 0.308 GHz

At ff and 125 C the oscillator therefore does not stop at the codes that
give 0.6 GHz, because no code gives it, and the same holds at -40 C at tt
and ss. This lies in the ilo and bias_dac. The model bench now prints its
other nine figures at every corner and, in place of drift_error_pct, a
line that names the code end and its frequency, so the drift_centring row
has no figure and fails. The line also gives the model's drift error over
the span that was run. At every corner so far that span is the corner's
own temperature alone, because no path run is made away from it once an
end misses, so the figure there is a centre error at fixed delays.

13. Phase response sampled too sparsely
---------------------------------------

The first ff run with the injected periods 1.75 cycles apart kept 10 of
them and gave lock_range_pct = 2.47 % and centre_error_pct = 0.61 % at
1.2 GHz (limit 0.5 %). Two periods had landed 1.5 deg apart, at 40 and
41.5 deg, and the largest gap, from 41.5 to 76 deg, held the advancing
peak. The same run with 12 periods put one at 65 deg with a shift of
5.66 deg, and the low side rose from 2.48 to 3.14 % (ff, 1.2 GHz,
build/model_f/prc, schematic). The model's centring follows the two sides,
so a missed peak moves it by half the difference.

With 12 periods the sampled peaks still varied by 10 to 20 % with the
positions at which the periods landed. At tt, 0.8 GHz the low side came
out at 4.08 % with 10 periods 2 cycles apart and 3.64 % with 12 periods
1.75 cycles apart, and the model's centre error there went from 0.19 to
0.43 %. After the injector's tail was cut to a third, the sign-off run at
tt gave lock_range_pct = 0.97 % with 12 periods, from a high side of
0.97 % at 1.2 GHz. The table gives the same 1.2 GHz phase-response run with
more periods (tt, band 24, fine 128, build/model_f/prc, schematic).

.. list-table:: Locking-range bound at tt, 1.2 GHz, against the number of periods
   :header-rows: 1

   * - injected periods
     - high side
     - low side
   * - 12
     - 0.97 %
     - 1.08 %
   * - 16
     - 1.20 %
     - 1.08 %
   * - 20
     - 1.21 %
     - 1.08 %

The bench now keeps 16 periods, at which the bound has settled within
0.5 %. The model interpolates linearly between the samples, so the locking
range it gives stays a lower bound.

The runs above placed the periods 1.75 + 0.309 output cycles apart, which
moves the offset by 21 deg plus the shift from one period to the next
instead of the golden 111 deg, because the offsets are taken modulo half
an output cycle. The offsets therefore swept round the cycle in small
steps. A step of 0.618 of 180 deg needs 1.81 or 2.31 cycles, and 1.81
leaves too few crossings after a period, so the periods now come 2.19
cycles apart with the other golden step, 0.382 of 180 deg (69 deg).

14. Free-running window one edge short
--------------------------------------

The first tt run with the narrower spread stopped in its survey: "free-
running run at band 11 fine 128: 7 rising edges at about 0.411 GHz in a
window sized for 0.411 GHz". Seven cycles of a frequency 1.1 times below
the guess hold seven or eight rising edges depending on the start phase,
and the fit needs eight. The window now holds eight cycles at that
frequency, and never less than the first runs' seven cycles 1.25 times
below the guess, so the saving is in the step only (build/model/tt).

15. Locking range after the injector's tail was cut
---------------------------------------------------

This is open, and it lies in the ilo. The injector's tail (MINJ_TAIL) was
cut from 24 to 8 um, a third of its current, to bring the larger side of
the locking range under the 2.5 % bound of the injection bench. The model
bench's phase responses scale with it, and the sign-off runs of the model
bench gave the figures in the table (schematic, 16 injected periods).

.. list-table:: Model figures with the injector's tail at a third
   :header-rows: 1

   * - corner
     - lock_range_pct
     - smaller side at
     - jitter_injection_ps
   * - tt
     - 0.96 %
     - 1.2 GHz, -0.96 %
     - 18.8
   * - ss
     - 0.77 %
     - 1.2 GHz, +0.77 %
     - 26.0
   * - ff
     - 1.16 %
     - 1.2 GHz, -1.17 %
     - 26.5

The model_lock_range row (1.0 % or more), met before at tt and ss with
3.0 and 2.3 %, now fails at ss and sits at the limit elsewhere. On the
same cells the placement of the injected periods moved the smaller side at
tt between 0.96 and 1.08 % (notes 13 and 17), so the row is decided by the
sampling. The larger side is at most 1.57 % in these runs (ff, 0.8 GHz).
If the response scales with the injector current, the smaller side at ss
and 1.2 GHz reaches 1.0 % at about 0.43 of the original tail current,
where the larger side at ff and 0.8 GHz would be about 2.0 % in the model,
inside the 2.5 % bound. The injection-locking bandwidth fell with the
range, from 31 to 36 MHz to 10 to 13 MHz at tt and 5 to 10 MHz at ss, so
the jitter_injection row fails at every corner as well. The table comes
from the last sign-off runs (leaf netlists of 09:37). No change was made
in the model.

16. Fault run stopped in the drift scenario
-------------------------------------------

With the injector's tail at a third, the model bench on the patched copy
of note 10 (build/fault_f/tree2, tt) gave locking ranges of +1.42 / -0.25,
+0.58 / -0.24 and +0.26 / -0.32 % at 0.8, 1.0 and 1.2 GHz, and then
stopped with "scenarios drift failed". At 1.2 GHz the injection transfer
was already below 3 dB at its first tone, 1 MHz, so bandwidth_3db raised
a FigureError, the cocotb case failed and the bench printed no figure. A
fault that crashes its bench is not caught.

Fix: each scenario now runs its frequencies one at a time, records every
figure as soon as it is measured, and records a FigureError as the reason
the scenario stopped at that frequency before going on to the next. The
bench forms a worst-of figure only where every frequency gave it, prints
the reason in place of any figure it leaves out, and exits normally, so
the row of a missing figure fails as not measured. A crash of the logic,
the model or ngspice, or a missing result file, still stops the bench
with a non-zero exit.

17. One outlying sample in the ff phase response
------------------------------------------------

A sign-off run at ff gave centre_error_pct = 0.65 % (limit 0.5 %) and
holdover_error_pct = 1.13 % (limit 1 %), both at 1.0 GHz, with a locking
range of +2.44 / -1.31 % there against +1.78 / -1.35 % at 0.8 GHz and
+1.23 / -1.06 % at 1.2 GHz (schematic, build/model_f/final_ff, netlists of
09:08). The high side rested on a single sample: the period that landed
at 179.9 deg retarded the oscillator by 4.39 deg, while those at 175.8
and 8.3 deg gave -0.56 and +0.35 deg. The sequencer's upper edge, and so
the centre, followed that sample, and the held code after the loss of the
reference carried the same offset.

Cause: that sample was the first injected period. The same run with the
periods started 0.4 ns later put the first one at 73.5 deg, where it gave
-0.62 deg between neighbours of +2.28 and +1.52 deg, so the error follows
the first period and not the phase (ff, 1.0 GHz, band 12, fine 128,
build/model_f/prc). The crossings before the first period still carry the
oscillator's start, and the fit of one half period across the period
takes the drift as a step. The next periods of that run still scatter by
up to 0.8 deg between offsets 2 deg apart, for the same reason to a
smaller degree.

Fix: the first period is now a lead-in, and its shift is not kept. The
run above then gave +1.36 / -1.31 % at 1.0 GHz.


18. Tracking bandwidth at ff and 0.8 GHz
----------------------------------------

This is open. The last sign-off run at ff gave bandwidth_tracking_mhz =
5.38 (limit 2 MHz) at 0.8 GHz, against 0.07 MHz at 1.0 and 1.2 GHz, and a
drift error of 0.67 % at fixed delays in the same scenario, where the
nominal case centred within 0.14 % (schematic, leaf netlists of 09:37,
build/model_f/final3_ff_command.log). The rise time of the locked phase
after the 6 deg strobe step came out near 65 ns, which suggests that the
phase jumped rather than followed the tracking loop, for example by a slip
of the injection lock with the centre 0.67 % off. The case was not run
down in the time given.

19. Operating point of the path run at ss and -40 C
---------------------------------------------------

What failed: after the tail bias rework the model bench's path run at
-40 C at ss spent over 13 CPU-minutes in its operating point without
finishing (gmin and source stepping failed, then the transient operating
point ran on). The same deck converged at once without the initial
conditions, and with only osc_ip held (scratch copies of the run's deck).

Fix: the start kick holds only osc_ip at vdd. The latch drives osc_in low
from there, so the I stage still starts unbalanced. Every block run of the
model uses the same kick.
