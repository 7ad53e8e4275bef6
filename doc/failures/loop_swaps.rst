.. ===========================================================================
.. loop_swaps.rst   Failure notes of the block-by-block loop swap
.. ===========================================================================

Loop swaps: failure notes
=========================

The hybrid loops are built and run by benches/loop/swap.py at tt on the
schematic, in build/loop/swaps/. Every step uses the loop bench's schedule
(reset release at 2 ns, gate release at the fourth clk_logic cycle, injection
at the sixth, 80 ns of settling and 210 forwarded-clock cycles of hold, 364 ns
in all) at band 16, fine 128 and trim 128. The oscillator stays an Adler phase
equation (benches/loop/swap_blocks.spice) whose injection is referenced to the
forwarded-clock source, and the logic runs in d_cosim.

1. Swaps that worked first time
-------------------------------

The swaps below ran and locked at the first attempt. Lock is counted on the
I output of the oscillator against v(in_p) - v(in_n) with a 5 deg window.

============  ==========================================  ===========  ============
Step          Blocks on transistors                       Lock cycles  Phase (deg)
============  ==========================================  ===========  ============
0             none (behavioural loop)                     322          199.0
1             receiver, div16                             322          200.2
3             receiver, div16, delay_trim, detector,      322          200.2
              quad_converter, div8
============  ==========================================  ===========  ============

The transistor reference path moves the strobe about 79 deg of the output
later against the behavioural one (the strobe crosses mid-rail 48.9 deg
after the I rising edge in step 1 and 149.6 deg after it in step 0), so the
decision bb_i XOR bb_q changes sign at trim 128. Most of the shift comes from
the receiver, whose ref_cmos falls 42 ps after v(in_p) - v(in_n) rises, so
div16 counts the falling edges of the forwarded clock, half a cycle (90 deg
of the output) away from the stand-in. The fine code stays at 128 in every
step, because the decimated tracking path moves it far more slowly than
these runs last, so the lock figures show the injection and the detector's
decisions but not the tracking loop.

2. Operating point with kit inverters on the oscillator
-------------------------------------------------------

Step 2 (delay_trim and detector added, the behavioural I and Q made CMOS-like
through a kit inv_2 and inv_4 each) did not run. Gmin stepping, source
stepping and the pseudo-transient operating point all failed, and every
transistor node was NaN at the first time point (the first run of
``swap.py --step 2``). The phase node of the Adler oscillator has no DC
solution, because its phase current flows into 1 F with only 1e12 ohm
across it, and the failed solution had left it at -45 rad. With the
oscillator's edges softened to the ilo's slope the operating point did not
fail but was still in the pseudo-transient after 10 CPU-minutes of a 3 ns
run, and was stopped (dbgA.sp).

The phase current is now held at zero until the transient starts, so the
phase sits at its ``.ic`` value and the oscillator outputs are static during
the operating point. The pseudo-transient operating point of step 2 then
finishes and step 2 locks. Steps 0, 1 and 3 were run again after the fix
and gave the same figures as before it.

The figures of step 2 after the fix are in the table.

==================================  =======
Figure                              Step 2
==================================  =======
Lock cycles                         319
Locked phase (deg)                  200.2
Phase spread in lock (deg)          5.2
Strobe after tap_i rising (deg)     108.5
bb_i XOR bb_q in the hold           0
==================================  =======

3. Schedule after the start-entry change
----------------------------------------

The swap runs above were made with the earlier wrapper of the loop bench.
The wrapper now starts the logic through start entry 2 from the reset codes
and waits WAIT[7:0] strobes before injection enable (loop note 23), and
swap.py compiles it for band 16, fine 128 and trim 128, so injection comes
about 0.2 us later in every step. The swaps were not run again with it.
