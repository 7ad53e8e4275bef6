..
   ===========================================================================
   divider.rst   Design failures met on the TSPC dividers
   ===========================================================================

Divider design failures
=======================

All runs are schematic transients of tspc_div2, div16 and div8.

1. Ripple too long to retime with the buffered output
-----------------------------------------------------

The first cut of tspc_div2 clocked each stage from ``out``, two inverters
after the stage's dynamic output node. At ss the clock-to-``out`` delay was
230 ps with the next stage as load, so four stages add up to about 0.9 ns.
That is longer than one 1.2 GHz period (833 ps), and the retiming flop would
take the data one ``in`` period late at ss but on time at ff, which moves
div_ref by a whole reference period between corners. The chain is now
clocked from ``outb``, one inverter after the dynamic node, and the inverter
and output stage are sized for the falling edge of that node, which is the
single-transistor path. The divider bench at ss then gave a ripple of 439 ps
(rising) and 553 ps (falling) and 280 ps of setup slack at 1.2 GHz. Shown
by the prototype toggle run at 1.6 GHz, ss, and by ``divider_bench.py ss``.

2. Operating point of the dynamic stages
----------------------------------------

The div16 bench stopped with "timestep too small" in the transient operating
point at tt and -40 C. The output node of a TSPC stage floats while the
clock is low, so the DC solution is not unique. A 1 Tohm shunt on every node
cleared that case, but the same deck then failed at tt and 27 C. The benches
now start from zero with the supplies ramped over 1 ns (``uic``), which ran
at every corner and temperature tried.

3. Period check misread a correct divider
-----------------------------------------

The toggle check first compared median periods, and at 2.0 GHz, ss, it
reported a ratio of 1.987 on ``out`` although the stage divided correctly.
The clock load of the following stage depends on its state, so alternate
output periods differ by about 6 ps and the median picks one of the two.
The check now uses the mean period over a whole number of output cycles.
