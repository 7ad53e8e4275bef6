..
   ===========================================================================
   delay_trim.rst   Design failures met on the strobe delay trim
   ===========================================================================

Delay trim design failures
==========================

All runs are schematic transients of delay_trim with a 75 MHz input from kit
inverters and the detector's input inverter plus 30 fF as load.

1. Plain inverter chain
-----------------------

A chain of inverters with switched loads was the first plan. The step at ss
must stay at 12 ps or less while 255 steps at ff must reach 1.4 ns, which
allows a ratio of 2.18 between the ss and ff step. A CMOS gate delay changes
by more than that between ss at 1.14 V and 125 C and ff at 1.26 V and -40 C,
so this plan was not simulated. Each stage now charges its load through an
rppd resistor, and the step is mostly the product of an rppd resistance and
a MIM capacitance, whose corners differ by about 1.5 in all.

2. Delay per unit load fell with the load
-----------------------------------------

The first RC version (20 um rppd, one inverter after each node, all nodes
rising together) gave 15.4 ps for the first unit and 10.9 ps per unit near
full load at tt, with a range of 3.0 ns. Two effects bend the curve. At
light load the node follows the driver's ramp, and the step tends to R*C
instead of 0.69*R*C. The inverter after the node also adds a delay that
grows as the square root of the node's time constant. A run of one stage at
ss with ideal capacitors showed the second effect on its own, with the step
per 20 fF falling from 98.7 ps to 84.2 ps. The fix was a buffer that restores
a fast edge into every driver, a threshold inverter of 8u/4u so that its
slope term is small, and a fixed 97 fF MIM load on every node. The step per
unit now varies by about 25 % between the ends of one node at ss.

3. Steps of -66 ps at the major carries
---------------------------------------

With bit 7 on two nodes, bit 6 alone on a third and bits 5 to 0 on the last,
the steps 63 to 64, 127 to 128 and 191 to 192 were -66 ps at ss. The last
node's threshold inverter drove the output driver, not a buffer like the
others, so its slope term was larger, and the single-finger switches of the
small bits had relatively more junction capacitance than the multi-finger
switches of the large ones. Every threshold inverter now drives the same
buffer, every switch has one 0.15u finger for each unit capacitor, and every
bit is split evenly between a node that rises and a node that falls on a
rising input. The carries became monotonic (16.7 ps at 127 to 128 at ss).

4. Bit 7 heavier than the bits below it
---------------------------------------

After the split, the 127 to 128 step was 16.7 ps at ss and 8.6 ps at ff
against a mean step of 9.4 ps and 5.8 ps. The two bit-7 capacitors were
reduced from 13.435 um to 13.40 um square, which gives 10.6 ps at ss and
4.6 ps at ff.

5. Drift over temperature
-------------------------

At trim 128 the delay at ss falls by 131 ps from -40 C to 125 C with every
node rising together and the fixed loads in place. Splitting each bit
between rising and falling nodes was expected to cancel the shift of the
inverter threshold, but the drift grew to 170 ps. Most of it comes from the
MOS delays around each node, which at 1.14 V on slow devices are shorter
when hot. The wider threshold inverter brought it to 121 ps at ss, against
53 ps the other way at ff. It is not fixed.

6. Drift against the tap path
-----------------------------

Tracking holds the detector at its zero, so the strobe path must drift as
the tap path does (row drift_centring, quad_converter failures, entry 1).
Crossing times of every node at code 128, from -40 to 125 C, showed where the
trim's drift sits. Each RC node drifted by +4 to +5 % (+36 ps on stage a at
ss, +29 ps at tt), and each threshold inverter by -70 to -64 ps at ss on
stages a and b and -38 ps on stages c and d, against -28 to -14 ps at tt. On
its slow input the threshold inverter switches with both devices near
threshold, and at 1.14 V on slow devices their current at vdd/2 rises from
20 to 67 uA (4u NMOS) from -40 to 125 C, against 67 to 145 uA at tt. That
part grows with the number of nodes, so stages a and b were merged into c
and d, and bit 7 now sits with the other bits on the two remaining nodes.
The input buffer drives the stage c driver. The drift at code 128 went from
+12, -121 and +53 ps (tt, ss, ff) to +15, -76 and +40 ps. The dummy unit
that evened the off load with stages a and b went with them.

7. Attempts on the comparator drift
-----------------------------------

The table lists what was tried on the two-node trim, with the drift at code
128 from -40 to 125 C (delay_trim bench deck at each temperature).

==============================================  ======================
attempt                                         drift tt / ss / ff (ps)
==============================================  ======================
two nodes, comparators 8u/4u                    +15 / -76 / +40
20 fF MIM from each buffer output back to its   +21 / -72 / no figure
node, for regeneration
comparator c 16u/2u, d 4u/8u (skewed)           +148 / +10 / +169
comparator c 6u/6u, d 12u/3u (skewed the        -44 / -131 / no edge
other way)                                      at code 0
comparator c 10u/3.5u, d 6u/5u                  +56 / -41 / +76
comparator c 9u/3.8u, d 7u/4.5u (kept)          +35 / -58 / +57
==============================================  ======================

Feedback through a capacitor only loaded the node. A skewed comparator
moves its threshold with temperature and shifts the drift by about as much
at every corner, so it sets the level and not the spread between ss and tt.
The kept skew brings tt in line with the tap path. At ss the strobe path
still falls by 109 ps from -40 to 125 C while the tap path rises by 11 ps
(paths runs of the model's block runs), so drift_centring stays unmet at ss.

With the bit-7 capacitors at 13.42 um (0.2 % under 128 units, since bit 7
now shares its nodes) the delay_trim bench gives the figures below.

======  ==========  =============  =============  ===========
corner  range (ps)  step min (ps)  step max (ps)  power (uW)
======  ==========  =============  =============  ===========
tt      1854        6.42           8.59           95
ss      2285        7.23           11.67          89
ff      1477        4.44           6.30           105
======  ==========  =============  =============  ===========

With 13.40 um capacitors the smallest step fell at 127 to 128 (6.05 ps at
ss, 2.16 ps at ff). The ss step of 11.67 ps at code 64 is within the 12 ps
limit by a small margin.

8. Schematic that netlists with an error code
---------------------------------------------

What failed: after the stage merge, xschem wrote a correct netlist of
delay_trim but exited with code 10, so `make netlists` stopped on a fresh
clone. Cause: two net labels (xc and xd at the bit-7 capacitors) were
placed twice at the same point, which xschem reports as overlapped
instances. Fix: the second copy of each label was removed; the netlist is
unchanged line for line (xschem run on every schematic, exit code 0).

9. Strobe drift at ss against the new tap path
----------------------------------------------

What failed: once the converter's mirror loads were widened (quad_converter
failures, entry 3), the tap path drifts by +29, -5 and +60 ps from -40 to
125 C at tt, ss and ff. The strobe path drifts by +21, -109 and +69 ps, so
the difference is within 20 ps at tt and ff and +104 ps at ss
(benches/outpath/path_drift.py, schematic). Cause: at 1.14 V on slow devices
the receiver (-46 ps) and the trim comparators (-64 ps) get faster when hot,
because they switch with both devices near threshold (entry 6). The tap path
has no such stage, since every converter stage after the pair is driven by
a fast edge.

One change on the trim was tried. The buffers after the comparators were
halved to 1.5u/0.75u, to take load off the comparator outputs, whose slow
swing near threshold is the part that speeds up when hot. The drift at code
128 was taken with the bench deck at -40 and 125 C (build/full_G/trim, about
26 CPU-seconds a corner).

==================================  ========  ========  ========
delay_trim drift at code 128        tt (ps)   ss (ps)   ff (ps)
==================================  ========  ========  ========
kept trim (entry 7)                 +35.2     -58.3     +57.2
buffers 1.5u/0.75u                  +50.0     -34.9     +66.6
==================================  ========  ========  ========

The smaller buffers shifted the drift by +15, +23 and +9 ps, nearly alike at
every corner. They would take about 23 ps off the ss difference and push the
ff difference to about -18 ps, so they were not kept. The trim is unchanged
and the row drift_centring stays unmet at ss.

10. Trim writes on a running strobe
------------------------------------

What failed: every bit was split between xc, which rises with in, and xd,
which falls with it, so in either half of the strobe one of the two nodes
was high. A switch that turns on while its node is high shares the charge
of up to 275 fF, its plate floating near 1.13 V, with about 142 fF on the
node, which gives a runt on strobe and clk_det, and a bit that turns off
while its node is high leaves its plate charged, so the next edge comes
late (Sunquad design review, finding V7).

The logic changes trim on the rising edge of clk_det. The detector's
clk_det is in phase with strobe (two kit inverters), so a write lands a few
hundred picoseconds after strobe rises, when every node that rises with in
is high and every node that falls with it is still decaying from its
threshold. The trim-write bench (benches/delay_trim/trim_write.py, make
trim-write) drives delay_trim and the detector from a kit buffer at 75 MHz,
retimes the requested code through kit flip-flops on clk_det as the logic
does, writes each bit from 0 to 1 and back with the request in both halves
of the strobe (32 writes), and counts the rising edges of div_ref, strobe
and clk_det in every period. Three cells were run through it at tt
(schematic, about 360 CPU-seconds each, 567 with the latches).

=====================================  ==============  ============  ===========
cell                                   edges div_ref   latest edge   earliest
                                       / strobe /      after a       edge (ps)
                                       clk_det         write (ps)
=====================================  ==============  ============  ===========
both nodes rise with in, switches on   97 / 97 / 97    +2.2          -5.3
trim directly
both nodes fall when in rises          97 / 97 / 97    +2.2          -2.1
both nodes rise with in, bits held     97 / 97 / 97    +3.3          -1.7
by latches
as above, nodes emptied while the      97 / 97 / 97    +1.6          -1.5
latches are open (kept)
=====================================  ==============  ============  ===========

The first cell passed, most likely because the kit flip-flop turns the large
switches on slowly while the driver refills the node through its rppd, but
it writes while both nodes are high, so a faster driver of the trim lines
could bring the runt back. The second is safe by timing, but its drivers discharge
the nodes through NMOS devices whose on-resistance drifts more, which cost
15 to 20 ps of trimmed drift at tt and ff (entry 11).

Fix: both switched nodes rise with in, and each trim bit reaches its two
switches through a kit latch (sg13g2_dlhq_1) that is open only while in and
yd are both low (sg13g2_nor2_2 on in and yd). Then both nodes have passed
their comparators and decay toward vss, so a switch can change only on a low
node that moves away from its threshold, whenever the logic writes. An
inverter after stage c's buffer (MPB, MNB) drives stage d's driver, and an
inverter before the output driver (MPO1, MNO1) restores the polarity of out.
The write reaches the switches half a strobe period after clk_det, before
the next rise of in.

The latched cell then failed at ss: the first strobe edge after bit 7 was
set came 11.0 ps after the settled edge of its code (97 edges of each kind,
run build/benches/delay_trim/trim_write_ss, 575 CPU-seconds). At 75 MHz a
heavily loaded node does not empty in the low half (about 4.9 ns at 1.05 ns
time constant on node d at ss), so the settled edge starts from a few
millivolts above vss while the first edge after a heavier write starts from
the lighter code's lower level. An NMOS across each node (MBY_C, MBY_D, 4u),
gated by the latch enable, now empties both nodes while the latches are
open, so every rise starts from vss whatever the code before. Bit 7 alone at
ss then gave 0.6 ps late and 0.5 ps early (75 CPU-seconds), and the whole
bench gives the figures below (runs build/benches/delay_trim/twD_CORNER, on
the kept cell before the bit-6 capacitors were trimmed by 0.3 %).

======  ================  ============  ============  ===========
corner  edges div_ref /   latest edge   earliest      CPU (s)
        strobe / clk_det  (ps)          edge (ps)
======  ================  ============  ============  ===========
tt      97 / 97 / 97      +1.6          -1.5          521
ss      97 / 97 / 97      +0.8          -0.8          573
ff      97 / 97 / 97      +1.7          -1.8          476
======  ================  ============  ============  ===========

11. Trimmed delay over temperature
----------------------------------

What failed: centring can leave any part of the trim range in the strobe
path, so the trimmed delay must hold from -40 to 125 C at every code
(about 10 ps). The cell of entry 7 drifted by +50, -29 and +61 ps in its
trimmed part at code 255 (tt, ss, ff), and by +10, -37 and +27 ps in all at
code 0.

Cause: the crossing time of each RC node drifts by +4 % at every corner,
nearly all of it from the rppd resistor (tc1 170 ppm/K with its second-order
term). The comparator after each node adds a lag, the time its output takes
to swing once the node has passed its threshold, which grows as the square
root of the node's time constant. That lag shortens when hot, by 40 % at ss
against 13 % at ff, because at 1.14 V on slow devices both comparator devices
sit near threshold at the trip point. A DC sweep put the trip point itself
within 5 mV over temperature at every corner, so the lag, not the threshold,
moves. In the subthreshold region gm times a source resistor is fixed by the
supply headroom (Vdd minus both thresholds over 2 n Ut, about 2.5 at ss and
-40 C), so degeneration flattens the lag only in part.

The table lists the variants of the two-node cell of entry 10 (design deck
of three instances at codes 0, 128 and 255, each driven through two kit
inverters from 50 ohm and loaded with a kit inverter and 30 fF, at -40 and
125 C, schematic, 11 to 17 CPU-seconds a corner). Figures are the drift of
the trimmed part (delay at 255 minus delay at 0) and of the whole delay at
code 0.

=========================================  =================  =================
variant                                    trimmed 255 (ps)   code 0 (ps)
                                           tt / ss / ff       tt / ss / ff
=========================================  =================  =================
comparators 8u/4u, buffers 3u/1.5u         +7 / -63 / +30     +5 / -39 / +25
comparators 8u/4u, buffers 1u/0.5u         +15 / -31 / +31    +13 / -30 / +29
comparators 8u/4u on 0.5u by 4u rppd       +28 / -9 / +25     -4 / -61 / +20
sources, buffers 1u/0.5u
as above, sources on 0.5u by 10u rppd      +39 / -18 / +28    -29 / -95 / +10
as above (4u sources), 2u by 0.4u rhigh    -67 / -112 / -47   -39 / -112 / -6
in series with each node resistor
comparators 16u/8u on 0.5u by 4u rppd      +25 / -10 / +18    -14 / -82 / +17
as above, stage drivers 16u/4u             +9 / -35 / +8      -20 / -88 / +15
as above, fixed loads 6u square            +13 / -42 / +10    -23 / -78 / +12
16u/8u comparators, nodes falling when     +41 / -12 / +38    -22 / -106 / +17
in rises (drivers 8u/4u)
as above, drivers 8u/6u                    +28 / -30 / +26    -28 / -112 / +11
as above, drivers 4u/8u                    +11 / -62 / +16    -34 / -118 / +6
16u/8u comparators, rising nodes, trim     +26 / -6 / +18     -15 / -84 / +17
latches of entry 10
as above, nodes emptied while the          +38 / +19 / +22    -13 / -83 / +19
latches are open
as above, 6u by 0.2u rhigh in series       +16 / -7 / +6      -21 / -94 / +13
with each rppd (kept)
=========================================  =================  =================

Degeneration narrowed the spread of the trimmed drift between corners from
92 to 35 ps, and the wider degenerated comparator kept it there with less lag
at code 0. The rhigh segment shifts every corner by about -4.7 % of the
trimmed delay, far more than the +1.4 % wanted at tt, and the stronger
drivers moved tt and ff but not ss. On falling nodes the NMOS drivers set
the timed edge, and every drive strength traded tt and ff against ss.
Emptying the nodes (entry 10) removed a residual that had shortened the hot
edges at large codes, and the trimmed drift rose by 12 to 25 ps. A short
rhigh segment (about 70 ohm, 3 % of each node resistance) in series with
each rppd then takes about 1 % off the node's drift at every corner. The
cell keeps rising nodes, 16u/8u comparators on 0.5u by 4u rppd, 1u/0.5u
buffers, the latches and the emptying devices, and the rhigh segments. Its
trimmed drift is +10, -15 and +2 ps at 128 and +16, -7 and +6 ps at 255,
inside about 16 ps but not the 10 ps asked at tt and ss, and the whole delay
at code 0 drifts by -21, -94 and +13 ps, so the fixed part still carries the
near-threshold lag of the comparators at ss. The target stays missed.

The rhigh segments raised the node resistance by about 3 %, and the 63 to
64 step at ss reached 12.08 ps (delay_trim bench, run
build/benches/delay_trim/D_ss). The bit-6 capacitors are 0.3 % under 64
units (9.47 um square), which gives the table below (runs E_CORNER, 259 to
283 CPU-seconds a corner).

======  ==========  =============  =============  ===========
corner  range (ps)  step min (ps)  step max (ps)  power (uW)
======  ==========  =============  =============  ===========
tt      2037        6.97           8.97           116
ss      2534        9.20           11.62          109
ff      1620        5.01           7.06           126
======  ==========  =============  =============  ===========

In the top, driven by the receiver and div16 and loaded by the detector,
the path_drift bench gives the drift of delay_trim from -40 to 125 C below
(benches/outpath/path_drift.py, schematic, runs build/outpath/path_drift
old_CORNER on the cell of entry 7, 98 to 107 CPU-seconds a corner, and
D_CORNER on the kept cell, 132 to 148). The second code adds about 1.25 ns
at each corner on its own cell.

==========================  =============  =============  =============
delay_trim drift (ps)       tt             ss             ff
==========================  =============  =============  =============
entry 7, trim 0 / 172,      +5.6 / +40.7   -42.9 / -63.3  +24.7 / +74.7
140, 216
kept cell, trim 0 / 157,    -28.0 / -16.0  -100.6 /       +7.9 / +13.1
125, 197                                   -115.8
==========================  =============  =============  =============

The trimmed part (second code minus trim 0) went from +35.1, -20.4 and
+50.0 ps to +12.0, -15.2 and +5.2 ps, and the whole cell now gets faster
when hot at ss by 101 ps, against 43 ps before, nearly all of it in the two
comparators and their buffers. The latch enable loads div16's output, whose
drift went from 0.0, +0.4 and +2.6 ps to +2.8, +1.7 and +4.4 ps. The
latches and the emptying devices cost about 20 uW and make the delay_trim
bench about four times slower (260 to 295 CPU-seconds a corner, against
about 75).

12. Strobe path faster when hot than the tap path
-------------------------------------------------

What failed: the cell of entry 11 made the whole strobe path faster when hot
at ss, so tap minus sample from -40 to 125 C grew from +69.7, +126.0 and
+109.5 ps at trim 0 (tt, ss, ff, cell of entry 7) to +102.7, +180.6 and
+121.9 ps, and in the model the tracking loop left the locking range during
the drift ramp at ss. Cause: the degenerated comparators carry a lag that
shortens by about 68 ps per stage at ss when hot, and the rhigh segment
takes about 1 % off each node's drift at every corner (entry 11).

The write-safe topology of entry 10 was kept in every variant (rising
nodes, latches, emptying devices). Each variant was run through the
path_drift bench on its own netlist (benches/outpath/path_drift.py with
`--cells`, schematic, runs build/outpath/path_drift/RUN, 73 to 180
CPU-seconds a corner), at trim 0 and at the bench's half-period codes (157,
125 and 197). The table lists tap minus sample, with the drift of delay_trim
in parentheses where only trim 0 ran.

==========================================  ==============  ==============  ==============
variant                                     tt (ps)         ss (ps)         ff (ps)
                                            0 / half        0 / half        0 / half
==========================================  ==============  ==============  ==============
cell of entry 7                             +69.7 / +38.1   +126.0 /        +109.5 / +59.5
                                                            +143.7
cell of entry 11                            +102.7 / +90.5  +180.6 /        +121.9 /
                                                            +197.1          +119.5
comparators 8u/4u, no degeneration, no                      +119.2 (-37.6)
rhigh, buffers 1u/0.5u (run vA_ss)
comparators 16u/8u, no degeneration, no     +64.3 / +54.2   +113.9 /        +104.4 / +84.3
rhigh (vB_ss, K_CORNER)                                     +122.1
as above with the rhigh segment (vF_ss)                     +127.4 (-44.1)
comparators 32u/16u (vH_ss)                                 no figure
16u/8u, fixed loads 11.3u square (vI_ss)                    +123.2 (-41.9)
16u/8u skewed, c 18u/7.6u, d 14u/9u (L_tt)  +67.5 / +62.2
16u/8u skewed, 20u/6u on both (N_CORNER)    +62.1 / +27.8   +137.0 /
                                                            +164.1
16u/8u skewed, 24u/4u on both (O_tt)        +69.6 (+4.1)
16u/8u, 1u by 10u rsil in series with       +55.6 / +30.0   +106.1 / +95.6  +96.1 / +57.2
each rppd (P_CORNER, kept)
==========================================  ==============  ==============  ==============

Without degeneration each comparator stage at trim 0 drifts by about -41 ps
at ss, against -50 ps with it, and its lag is a third as long. The 16u/8u
comparator gave 5 ps less than 8u/4u at ss. The rhigh segment and a larger
fixed load each cost about 10 ps at ss. At 32u/16u the hot edge after
comparator c at ss came about 6.9 ns late, an edge missed, so the run has
no figure. Skewing the comparators toward the PMOS moved tt by up to 26 ps
at the half-period code but cost 23 to 42 ps at ss, so no skew was kept. A short rsil segment
(about 80 ohm, tc1 +3100 ppm/K) in series with each rppd adds about 1.5 %
to each node's drift at every corner, so the fixed part and the trimmed
part both slow when hot, as the tap path does. The kept cell has 16u/8u
comparators on the rails, 1u/0.5u buffers, the rsil segments, the latches
and the emptying devices. Tap minus sample is now below the cell of entry 7
at both codes and every corner, but still +30 to +106 ps against the 20 ps
that drift_centring needs, so the target stays missed.

The half-period codes of the bench were kept, which on this cell add about
1.17 ns at ss and 1.13 ns at ff instead of 1.25 ns. The delay_trim bench
and the trim-write bench on the kept cell give the figures below (runs
build/benches/delay_trim/P_CORNER and twP_ss, schematic).

=====================================  ==============  ===========
figure                                 ss              ff
=====================================  ==============  ===========
range (ps)                             2355            1458
largest step (ps)                      10.57           6.17
power (uW)                             120             153
edges div_ref / strobe / clk_det       97 / 97 / 97
after 32 writes
latest and earliest edge (ps)          +0.86 / -0.87
CPU (s)                                289 and 565     306
=====================================  ==============  ===========

Without degeneration the comparators draw more crossing current, and the
power at ff rose from 126 to 153 uW. The range at ff fell from 1620 to
1458 ps, still above 1.4 ns.

In the model at ss (make model-bench CORNER=ss on the kept cell, schematic
block runs, 4.4 CPU-minutes) the strobe path moves by -64 ps and the tap
path by +43 ps from -40 to 125 C. Row drift_centring is 1.12 % (0.95, 1.04
and 1.12 % at 0.8, 1.0 and 1.2 GHz), against 1.51 % on the cell of entry 11
and 1.41 % on the cell of entry 7, and every row has a figure again. The
holdover after the ramp is 1.11 %, above its 1 % limit. It starts from the
end of the same drift ramp and moves with drift_centring, which is not
traced further here.
