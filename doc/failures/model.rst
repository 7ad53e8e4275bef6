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
