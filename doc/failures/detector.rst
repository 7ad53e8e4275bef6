..
   ===========================================================================
   detector.rst   Design failures met on the detector
   ===========================================================================

Detector design failures
========================

1. Sweep window too narrow for the sampler zero
-----------------------------------------------

The first bench run at tt swept the tap_i rising edge from 50 ps before to
190 ps after the strobe edge at the pins, and every decision was 1. The
sampler sees the tap about 175 ps after the strobe crosses mid-rail, because
the strobe passes two inverters before it reaches the tail devices (140 ps at
ss) and the reference branch carries only about 84 uA per 4 um of width at
0.6 V of gate drive. The bench now starts with a coarse pass out to 340 ps on
both tap_i edges and narrows the window in two further passes.

2. Wider input pair did not shorten the slow decision
-----------------------------------------------------

The first sizing had 4 um input devices, 2 um latch devices and 1 um
precharge devices. With the tap low the reference branch must pull its side
down alone, and its output took about 340 ps from the strobe edge to cross
mid-rail at tt. Doubling the input pair and tail to 8 um and shrinking the
latch (1.5 um) and precharge (0.5 um) devices left this case at about 420 ps
to the SR latch output, because the drain capacitance grows with the input
width as fast as the current does. The second sizing was kept since it still
resolves within 0.6 ns at ss.

3. Hysteresis from the NAND latch load
--------------------------------------

With the sampler outputs driving a cross-coupled NAND2 latch directly, the
ss run gave different decisions for the same tap offset depending on the
previous decision. At 246.5 ps the decision followed the previous one, and
the fine pass, run after a decision of 1, placed the rising zero above
251 ps while the search pass, run after a 0, placed it below 249 ps. The
input capacitance of a NAND2 input depends on whether the series device on
its other input is on, so the load on out_tap and out_ref changed with the
held state and pushed the next decision toward the previous one. Each output
now drives an inv_1, whose output is always low at the start of evaluation,
and the inverters set a NOR2 latch. The same sequence at ss then gave equal
decisions after a 0 and after a 1 at 246.5 ps and at 251.9 ps.

4. I and Q zeros drift apart with device mismatch
-------------------------------------------------

The nominal runs put the I and Q zeros within 0.1 ps of each other at every
corner, but two seeded samples at tt with the kit's mismatch models
(detector_mismatch.py, seeds 1 and 2) gave differences of 5.7 ps and 0.7 ps,
each to within about 3 ps. The reference branch works near threshold, so a
few millivolts of offset in the input pair or in the small latch devices move
the decision by several picoseconds. This is still open. Larger input and
latch devices (or longer channels on the latch) are the first remedy to try,
and more samples are needed to give a spread.
