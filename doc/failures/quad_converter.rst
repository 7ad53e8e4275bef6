..
   ===========================================================================
   quad_converter.rst   Design failures met on the oscillator-to-CMOS converters
   ===========================================================================

quad_converter design failures
==============================

Each entry gives what failed, the cause, the fix or its state, and the run
that showed it. Every figure is from the schematic, at the corner's process
and supply. The tap path is timed from the oscillator's differential zero
crossing (osc_ip minus osc_in) to tap_i at vdd/2, and the strobe path from
the forwarded-clock pins to strobe, with delay_trim at code 128.

1. Tap path drift against the strobe path
-----------------------------------------

Tracking holds the detector at its zero, so any difference in drift between
the strobe path and the tap path moves the locked phase and detunes the
oscillator (row drift_centring). The model bench put that error at 0.99 % at
tt and 1.94 % at ss. Runs of the paths function of the model's block runs at
-40 and 125 C (oscillator at band 25, fine 128 at tt and ss, forwarded clock
1.2 GHz) split the drift by block. The table gives the change from -40 to
125 C on the cells before this work.

==============  ========  ========  ============
part            tt (ps)   ss (ps)   ff (ps)
==============  ========  ========  ============
receiver        -10.4     -45.8     +10.0
div16           +0.2      +0.8      +2.3
delay_trim      +8.7      -127.0    +47.7
tap path        +35.9     +28.5     +30.1 (to 85 C)
tap - strobe    +37.5     +200.5    no figure
==============  ========  ========  ============

At ff the oscillator stops at 125 C, also with the converter replaced by an
empty cell, so the ff tap figure runs to 85 C only and the ff difference has
no figure. The ff strobe parts come from the same deck without the
oscillator.

Most of the tap drift comes from the pair stage. When hot, the oscillator's
crossing level falls by about 80 mV and its swing shrinks (tt), while the
tail current on the rppd reference barely changes, so the amp node switches
later. Up to cmos_ip the converter adds about 30 ps at tt. At ss the stage
crossings of the same runs moved by +15 ps at amp, +4 at mid, +4 at cmos and
+7 in the tap buffer.

The following attempts were made on the converter, each on recorded
oscillator waveforms replayed into the converter with the detector and div8
as tap loads.

================================================  =========================
attempt                                           tap drift, tt / ss / ff
                                                  (ff to 85 C), ps
================================================  =========================
none (reference)                                  +36.9 / +28.9 / +30.8
first tap inverter starved by devices biased at   -71 / -406 / +3 (4u and
vdd/2, to copy the trim comparators' slowing      8u); rising and falling
when cold at ss                                   taps differ by up to
                                                  350 ps at ss, and three
                                                  sizings stopped toggling
rppd and MIM node before the last tap inverter    -32 / -35 / -3
RREF on rhigh, 0.5u by 4u (tails slower)          +12.7 / -10.4 / +21.4
RREF on rhigh, 0.5u by 3u                         +23.7 / +5.6 / +27.0
settled converter of entry 2                      +26.1 / +10.9 / +27.3
================================================  =========================

The starved inverter gave the wanted shape, far more drift at ss than at tt,
but the charge held on its source nodes made the rising and falling tap
edges drift differently, and either edge can be the lock point. It was
dropped. The RC node drifts alike at every corner, so it only shifts the
difference. The reference on rhigh lowers the tail current cold and raises
it hot and was kept (entry 2 sets its length).

With the converter of entry 2 and the two-node delay_trim (delay_trim
failures, entry 6), the same path runs give the table below. The bench
benches/outpath/path_drift.py makes the same two runs from build/xschem at
one corner and prints each part's drift (tt: tap minus strobe 7.1 ps, about
80 CPU-seconds).

==============  ========  ========  ==================
part            tt (ps)   ss (ps)   ff (ps)
==============  ========  ========  ==================
receiver        -10.4     -45.9     +10.0
div16           +0.2      +0.8      +2.3
delay_trim      +32.0     -63.7     +55.0
tap path        +29.1     +11.1     +39.2 (to 85 C)
tap - strobe    +7.3      +119.9    no figure
==============  ========  ========  ==================

The tt difference is inside the 20 ps that the row allows there. The ss
difference of about 120 ps is not, and it comes from the trim comparators,
whose slowing when cold at 1.14 V on slow devices has no counterpart in the
tap path. The row stays unmet at ss.

Note that these path runs hold the codes, so the oscillator runs far from
0.6 GHz at the ends of the range (band 25, fine 128 gave about 0.44 GHz at
-40 C and 1.13 GHz at 125 C at tt). The model bench run on the settled cells
at tt, which runs the paths at the tracked frequency, printed no
drift_error_pct, because at -40 C the top code (band 31, fine 255) reached
only 0.542 GHz.

2. I/Q error from the converter offset
--------------------------------------

Two of ten quadrature samples gave 4.17 and 4.08 deg, with the converter's
share at 2.63 and 2.43 deg (quadrature failures, entry 2). A deck of ten
quad_converter instances on shared trapezoid inputs (0.66 to 1.20 V, 0.34 ns
edges, 0.6 GHz, 500 ohm source, 8 fF on each CMOS output and 25 fF on each
tap) with the kit's mismatch models at tt gives the spread of the 40 rising
CMOS delays. Keeping mismatch in one group of devices at a time (seed 1)
split the 3.34 ps spread into the input pairs 2.20 ps, the mirror loads
1.35 ps, the first inverters 1.63 ps, and tails, second inverters and
cross-coupling 1.20 ps. The table gives the variants tried.

=====================================  ========  =======  ============
variant                                spread    delay    power an
                                       (ps)      (ps)     instance (mW)
=====================================  ========  =======  ============
reference (pair 2u/0.18u, loads        3.34      244.7    0.75
2u/0.26u, tail 3u/0.5u)
pair 3u/0.18u, loads 3u/0.4u, first    4.57      311.5    0.67
inverter at 0.18u, RREF on rhigh 4u
RREF on rhigh 4u alone                 3.91      254.8    0.69
RREF on rhigh 3u (kept below)          3.31      243.9    0.76
pair 3u                                3.25      255.2    0.77
pair 3u, loads 3u/0.26u, tail 4.5u     2.75      229.8    0.96
as above, first inverter 3u/1.5u       2.61      229.0    0.98
the same with a 4u pair                2.67      238.8    0.98
=====================================  ========  =======  ============

Longer devices slowed the amp node, and a threshold mismatch after the pair
costs more time on a slower node, so the spread grew. More tail current
works the other way. The settled converter has a 3u by 0.18u pair (about
15 fF on each oscillator node, by the estimate that gave 10 fF before), 3u
by 0.26u mirror loads, 4.5u tails on an rhigh reference of 0.5u by 3u, and
a 3u/1.5u first inverter. Its spread is 2.61 ps with seed 1 and 2.83 ps
with seed 2 (0.56 and 0.61 deg at 0.6 GHz), against 3.34 and 3.48 ps for the
old converter with the same seeds. The four converters take about 0.23 mW
more in this deck, from the larger tail current.

The output path bench (benches/outpath/outpath.py) at tt without mismatch
gives 0.01 deg of I/Q error, a duty cycle of 49.68 to 49.74 % and 0.91 mW
in the converter at 0.6 GHz on the settled cell.

The quadrature bench (benches/quadrature/quadrature.py, by hand at tt) was
run again on the settled cells, whose ilo and bias_dac had also changed
since the earlier table. The table gives the I/Q error and the converter's
share in the worse pair at 0.6 GHz.

====  =========  ==============  ===============  ===================
seed  I/Q error  earlier table   converter share  oscillator share
      (deg)      (deg)           (deg)            (deg)
====  =========  ==============  ===============  ===================
1     1.42       1.20
2     2.71       3.05
3     3.89       3.74            -1.73            -1.77
4     4.03       3.87            -1.46            -2.85
5     1.99       2.38
6     3.38       4.17            +1.68            +0.91
7     3.70       4.08            -2.00            -0.84
8     1.81       2.21
9     2.11       2.00
10    1.64       1.39
====  =========  ==============  ===============  ===================

The two samples that the converter pushed over the limit now pass, with the
converter's share down from 2.63 and 2.43 deg to 1.68 and 2.00 deg. Seed 4
now reaches 4.03 deg, and there the oscillator's share (-2.85 deg on the
complementary pair) is twice the converter's. The duty cycle stayed within
48.6 to 51.4 % in every sample. One of ten samples is above 4 deg, so the
row iq_error stays unmet.

3. Tap path drift on the Vsg-over-rsil bias
-------------------------------------------

What failed: with bias_dac feeding the band chain from a Vsg-over-rsil
reference, the oscillator holds 0.6 GHz over the whole temperature range, and
the tap path drifted far more than the strobe path. The bench
benches/outpath/path_drift.py (schematic, 1.2 GHz forwarded clock, trim code
128, codes near 0.6 GHz at both ends, ilo and bias_dac netlists of 13:40)
gave the table below on the converter of entry 2 (runs build/outpath/path_drift
old_tt, base_ss and old_ff).

==============  ========  ========  ========
part            tt (ps)   ss (ps)   ff (ps)
==============  ========  ========  ========
receiver        -10.5     -45.9     +11.0
div16           +0.1      +0.8      +1.6
delay_trim      +31.9     -63.7     +55.7
strobe path     +21.5     -108.8    +68.3
tap path        +79.4     +37.0     +163.5
tap - strobe    +57.9     +145.8    +95.2
==============  ========  ========  ========

Cause: at a fixed frequency the oscillator's swing shrinks when hot and its
differential slope at the crossing falls (0.60 to 0.44 V single-ended and
3.2 to 2.0 V/ns at tt, 0.51 to 0.32 V and 2.2 to 1.2 V/ns at ff). The
3u by 0.26u mirror loads needed a large Vsg for the hot tail current, so at
ff and 125 C their diode node sat at 0.46 V with the tail at 0.37 V. The
input pair then ran in triode and the amp node swung only from 0.37 to
0.73 V. Nearly all the drift sat in the pair stage, whose delay went from 90
to 176 ps at tt and from 127 to 262 ps at ff, while the four inverters after
it changed by -12 ps at tt. Stage delays come from the same path decks rerun
with the converter nodes saved (build/full_G/diag).

Fix: the mirror loads are 9u by 0.26u, which lifts the diode node to 0.67 V
at ff and 125 C and keeps the pair saturated. The wider loads moved the duty
cycle at cmos_ip up by about 2.3 % (52.3 % at tt and -40 C), so the NMOS of
the first inverter went from 1.5u to 1u to raise its threshold, which gives
51.3 %. The tap path at tt and -40 C is 13 % slower (295 to 333 ps) and
3 % faster at 125 C.

The attempts are listed below. Replay runs drive the converter alone with the
oscillator nodes recorded in the path runs, with the detector and div8 as tap
loads (build/full_G/replay/TAG_CORNER_TEMP, about 45 CPU-seconds a corner),
and take the strobe figures of the first table. Path runs are the full bench
at each corner (build/outpath/path_drift/l9_CORNER and l9n10_CORNER, 60 to
88 CPU-seconds a corner).

=================================  ======  ================  =================  ==========
attempt                            run     tap drift         tap - strobe       CPU a
                                           tt/ss/ff (ps)     tt/ss/ff (ps)      corner (s)
=================================  ======  ================  =================  ==========
none (converter of entry 2)        path    +79.4 / +37.0 /   +57.9 / +145.8 /   73 to 81
                                           +163.5            +95.2
input pair 6u by 0.18u             replay  no figure /       no figure /        45
                                           +35.2 / +310.4    +144.0 / +242.1
RREF 0.5u by 4u                    replay  +59.7 / +13.9 /   +38.2 / +122.7 /   45
                                           +1900             mid stage stuck
mirror loads 6u by 0.26u           replay  +34.7 / +4.9 /    +13.2 / +113.7 /   45
                                           +69.5             +1.2
mirror loads 9u by 0.26u           path    +26.8 / -5.5 /    +5.1 / +103.3 /    75 to 88
                                           +55.0             -13.5
mirror loads 9u, first inverter    path    +29.4 / -4.6 /    +8.1 / +104.2 /    60 to 75
NMOS 1u (kept)                             +59.7             -8.8
=================================  ======  ================  =================  ==========

The wider pair made things worse, because its larger drain capacitance and
lower headroom left the amp node swinging 0.41 to 0.53 V hot at ff, and its
tt replay failed at the operating point. Less tail current (RREF 4u) left the
amp node too small a swing to toggle the first inverter at ff and 125 C.

With the kept converter written to the schematic, the bench on
build/xschem (runs build/outpath/path_drift/tt, ss and ff, schematic,
75 to 86 CPU-seconds a corner) gives the table below. The codes are band 18
fine 128 at tt, band 26 fine 128 at ss and band 10 fine 160 at ff, where the
oscillator ran at 0.639 and 0.598 GHz at tt, 0.639 and 0.571 GHz at ss and
0.629 and 0.578 GHz at ff (-40 and 125 C). The tap path at ss and -40 C went
from 370 to 447 ps, 21 % slower.

==============  ========  ========  ========
part            tt (ps)   ss (ps)   ff (ps)
==============  ========  ========  ========
receiver        -10.8     -45.9     +10.5
div16           +0.2      +0.8      +2.5
delay_trim      +32.0     -63.7     +55.4
strobe path     +21.4     -108.8    +68.5
tap path        +29.4     -4.6      +59.7
tap - strobe    +8.1      +104.2    -8.8
==============  ========  ========  ========

The quadrature bench (signoff sim, tt, two mismatch samples, schematic)
gave the figures below on the two path-run converters. The 9u loads alone
moved duty_high to within 0.5 % of its limit with only two samples, which
the first-inverter change took back.

===============================  ==============  ===============  ================
converter                        iq_error (deg)  duty_low (%)     duty_high (%)
===============================  ==============  ===============  ================
mirror loads 9u                  0.85 and 1.97   50.04            52.51
as above, first inverter NMOS    0.71 and 2.00   49.53            51.57
1u (kept)
===============================  ==============  ===============  ================

At tt and ff the difference is within 20 ps. At ss it is not, because the
strobe path gets 109 ps faster from -40 to 125 C. The receiver and the trim
comparators work near threshold at 1.14 V on slow devices and speed up when
hot, and nothing in the tap path behaves that way (delay_trim failures,
entry 9).

The kept converter was then taken back out. The model bench at ff on it
(`model/bench.py --corner ff`, schematic block runs) found the phase
response's locking range at 0.8 GHz moved from +2.47 / -1.98 % to +2.57 /
-1.10 %, at 1.0 GHz from +2.10 / -1.43 % to +2.22 / -1.00 %, and the
centring row at ff from 0.36 to 0.77 %, past its 0.5 % limit, while
drift_error_pct fell to 0.22 % at tt, 1.03 % at ss and 0.56 % at ff. The
likely cause is the load that the input pair puts on the oscillator's
outputs, whose Miller part grows with the pair's gain once the wider loads
keep it saturated, but this was not checked. The
converter of entry 2 stands in the schematic, and the 9u loads are kept
only in this entry's table. Row drift_centring stays open.

4. Converter share of the I/Q error
-----------------------------------

What failed: after the pull-ups of the ilo went to 6u by 0.26u, the
converter's share of the I/Q error (sigma 0.84 / 1.08 deg for the p and n
pair at 0.6 GHz, tt, seeds 1 to 20, schematic) was as large as the
oscillator's, and seed 12 reached 4.53 deg with 2.6 deg from the converter
(quadrature failures, entries 8 and 12).

Cause: with mismatch kept in one group of devices (quadrature failures,
entry 8), the input pairs gave 0.72 deg rms, the mirror loads 0.48, the
second inverters 0.43 (and 0.2 more in the clock gate), the first
inverters 0.42, and the tails and cross-coupling about 0.2 each.

Fix: every device of the signal path is twice as wide at the same length:
input pair 6u by 0.18u, mirror loads 6u by 0.26u, tail 9u by 0.5u (4.5 times
the reference), first inverter 6u and 3u, second inverter 4u, cross-coupling
2u and 1u. The pull-down of the second inverter is 2u, not 2.4u, which puts
the nominal duty cycle back at 48.6 to 48.7 % at 0.6 GHz (48.2 % with
2.4u, 47.9 % with 2.8u). The table gives the 20 seeds at 0.6 GHz for each
step.

==================================  ======  =============  =============  ==========
converter                           worst   converter      duty (%)       range_high
                                    (deg)   p / n (deg)                   ss (GHz)
==================================  ======  =============  =============  ==========
entry 2                             4.53    0.84 / 1.08    47.41..50.23   0.707
first stage twice as wide           4.59    0.79 / 1.01    47.07..49.72   0.676
all stages twice as wide            3.97    0.78 / 0.94    47.15..49.68   0.679
==================================  ======  =============  =============  ==========

The gain is smaller than the square root of two that the threshold part
would give, because the length sigma of the kit is a fixed 2 nm and does not
fall with width. The input pairs add about 15 fF to each oscillator node,
equal on all four, which costs 0.03 GHz of the top end at ss (tuning bench,
0.678 GHz, every tuning row met at ss). On nominal devices the bench's whole
path draws 5.27 mW at 0.6 GHz against 4.41 mW before, from the doubled tails
and from the higher band that the resized ilo needs (band 21 against 19).
The split was not measured. Entry 3 found that a converter with wider mirror
loads moved the locking range at ff, so the injection bench was run at ff on
the resized cells (signoff sim, schematic, commit ef955f0, 5.2 CPU-minutes).
At 0.8 GHz the range spans 0.92 % below and 2.22 % above the free-running
frequency, against 0.81 and 3.00 % in the CI run of commit a7421db, and its
centre lies 0.67 % above it, against 1.12 %. Row lock_range_max is now met
at ff, and rows lock_range and centring_transistors stay missed there.
At tt (5.1 CPU-minutes) the three rows are met with 1.33 %, 1.86 % and
+0.29 %, against 1.37 %, 2.23 % and +0.42 % before, and at ss (4.1
CPU-minutes) with 1.30 %, 1.55 % and +0.12 %, against 1.46 %, 1.89 % and
+0.16 %.

5. Tap path against the two-node trim
-------------------------------------

What failed: with delay_trim reworked so that both switched nodes rise with
its input (delay_trim failures, entries 10 and 11), the tap path still
drifts far more than the strobe path up to the samplers' clock (clk_sa in
the detector). The bench benches/outpath/path_drift.py now times every stage
of both paths, at trim 0 and at the code that adds about 1.25 ns, with band
and fine codes near 0.6 GHz at each end of the range (schematic, runs
build/outpath/path_drift/D_CORNER, 132 to 148 CPU-seconds a corner for both
codes). The table gives the drift from -40 to 125 C at trim 0.

===========================  ========  ========  ========
part                         tt (ps)   ss (ps)   ff (ps)
===========================  ========  ========  ========
receiver                     -9.5      -44.7     +10.9
div16                        +2.8      +1.7      +4.4
delay_trim                   -28.0     -100.6    +7.9
detector strobe buffers      +9.7      +9.1      +11.6
converter pair and first     +62.6     +35.6     +113.9
inverter
rest of the tap path         +15.0     +10.4     +42.9
tap - sample                 +102.7    +180.6    +121.9
===========================  ========  ========  ========

Cause: the pair stage slows when hot at every corner, because the
oscillator's swing and slope fall, and at ff and 125 C its amp node swings
only from 0.37 to 0.64 V, so the first inverter barely switches (mid_ip
stays above 0.12 V). The strobe path instead speeds up when hot at ss, where
the receiver's slicer and the trim comparators switch near threshold.

At the code of about 1.25 ns the difference is +90.5, +197.1 and +119.5 ps,
against +38.1, +143.7 and +59.5 ps with the trim of delay_trim failures,
entry 7, whose own drift then made up part of the tap path's.
Two attempts were made on copies of the converter netlist, run through the
same bench with --cells on the two-node trim before its latches (runs
build/outpath/path_drift/conv_b_CORNER and conv_c_CORNER, trim 0, 51 to 62
CPU-seconds a corner).

====================================  ====================  ====================
attempt                               tap drift (ps)        tap - sample (ps)
                                      tt / ss / ff          tt / ss / ff
====================================  ====================  ====================
none (trim without latches)           +76.7 / +45.7 /       +97.4 / +171.3 /
                                      +156.7                +121.3
mirror loads 9u by 0.26u, first       +40.2 / -5.4 /        +60.0 / +121.2 /
inverter NMOS 2u, and one copy of a   +106.5                +71.9
trim stage (rppd 1u by 8u, 4u square
MIM, 16u/8u comparator on 0.5u by 4u
rppd, 1u/0.5u buffer) before each
tap driver
as above with two copies in series    +53.3 / -12.4 /       +73.8 / +112.7 /
                                      +145.8                +112.4
====================================  ====================  ====================

The wider loads keep the pair saturated at ff and 125 C (amp from 0.40 to
1.03 V), yet the pair stage still slows from 107 to 230 ps there. The copied
trim stage adds -33 ps at ss, -10 at tt and +11 at ff, the share of the
trim's own comparators, but a second copy driven by the first one's small
buffer no longer settles within half a 0.6 GHz period (685 ps for the stage
at ss) and adds +39 ps at ff. Neither closes the gap, the 9u loads carry
the locking-range shift at ff of entry 3, and the copies add supply current
at the oscillator's rate, so the converter is unchanged and row
drift_centring stays open. Closing it needs a pair stage whose delay does
not follow the oscillator's slope, or a strobe path with no near-threshold
stage at ss.

The model bench at ff on the cells of this entry (`make model-bench
CORNER=ff`, schematic block runs, 5.3 CPU-minutes against 3.9 before the
trim latches) gives drift_error_pct 1.35 %, with the strobe moving +26 ps and
the tap +144 ps from -40 to 125 C at trim 128, against 1.00 % on the cells
of commit 814ea3b, because the flatter trim no longer offsets part of the
tap path's drift. Runs on the latched trim before its emptying devices gave
1.25 % at tt and 1.52 % at ss.
