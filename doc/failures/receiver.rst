=======================================
receiver design failures
=======================================

Each entry gives what failed, the cause, the fix and the run that showed it.
All runs are schematic. Entries 1 to 4 ran before the ilo existed, with 30 fF
on each of rx_p and rx_n and 5 fF on ref_cmos in its place.

1. Tail mirror in triode
------------------------

The first cut biased the pair gates at 0.75 V with a 20 um pair and a 0.9 mA
tail. The pair needed 0.59 V of gate-source voltage, which left 0.16 V on the
tail device, so it sat in triode and passed 0.68 mA. The gain from the pins to
rx was 1.84 at 1.2 GHz. The gate common mode was raised to about 0.6 vdd and
the tail mirror was widened (MB 8u/0.4u, MT 24 times MB), so the tail keeps
its current on 0.2 V. Shown by a transient at tt, 1.2 GHz, 200 mV ppd at the
pins.

2. Gain at the slow corner
--------------------------

With a 40 to 48 um pair at 0.13 um and a 0.9 to 1.0 mA tail the gain at ss was
2.63 to 2.85 at 1.2 GHz. At 125 C the pair reaches a gm/Id of only about 12
per volt, and its output resistance (about 2.4 k, from drain-induced barrier
lowering) is close to the 0.85 k load, so a larger load drop gained nothing.
Raising the gate common mode by 60 mV moved the gain by less than 1 %. A pair
at 0.2 um was worse (2.72) because it left weak inversion and added
capacitance. The pair is now 120 um at 0.13 um, near weak inversion, with 2.9
pF coupling capacitors so that the larger gate capacitance costs little of the
pin swing. The gain at ss is 3.33 into the ilo. Shown by run_receiver.py at
ss.

3. Reference duty cycle
-----------------------

The first reference path gave a duty cycle of 56 % at tt and 59 % at ss. The
NAND latch sets latch_q directly but clears it through latch_qb, one gate
later, and the slow first slicers (L 0.2 um, about 10 uA) stretched that
difference. A strongly skewed output buffer overcorrected to 46 to 48.5 %. The
buffer now has a moderate skew (MPD1 1.5u against MND1 0.4u, MPD3 2u against
MND3 1.5u), and the duty is 51 to 53 % at every corner. Shown by the same
transient at tt, ss and ff.

4. Built-in offset against mismatch
-----------------------------------

The first slicers took their offset from an NMOS of 0.6u against 0.5u in the
replica, at 0.13 um. The offset was 10 mV, while the mismatch of such small
devices spreads it by about 12 mV (one sigma, from the kit's mismatch
coefficients), so some parts would have had no offset and a noise-driven
ref_cmos on a silent input. The slicers and the replica are now 0.26 um long,
with an NMOS of 2.1u against 1.5u. The offset is 23.5 mV with a spread of 5.1
mV, and the smallest of 100 draws was 10 mV. Shown by two mismatch runs of 100
draws (seeds 11 and 23) of the replica and one slicer, each with its gate tied
to its drain.

5. Sensitivity after the larger offset
--------------------------------------

With the larger offset and the longer slicers, ref_cmos stopped toggling below
about 160 mV ppd at the pins at ss and 1.2 GHz. The slicers were too slow to
lift the next inverter past its trip point within the short part of each cycle
that lies beyond the offset. A larger preamplifier current or load did not
help, because the preamplifier's own pole sits near 1.6 GHz. The fix was a
first restoring inverter with a low trip point (PMOS 0.5u, NMOS 1u), two more
inverters before the latch, and a 0.22 pF coupling capacitor to the slicers.
ref_cmos now toggles every cycle at 105 mV ppd at ss and 1.2 GHz, and stops
between 84 and 105 mV. Shown by run_receiver.py at ss with --swing 80 and 100.

6. Receiver pair under overdrive
--------------------------------

With 600 mV ppd at the pins the pair switches its whole tail current, the low
output falls to about 0.35 V and the pair leaves saturation (margin -0.15 V at
ss). This is the normal limiting of a current-mode stage, so it is recorded
and not fixed. ref_cmos still toggles every cycle there, with a duty of 52 %
(run_receiver.py at ss with --swing 600). At the specified 200 mV the margin
is 0.086 V at ss. Shown by r4_operating_point.py at tt, ss and ff.

7. Gain when fast, hot and at low supply
----------------------------------------

At the crossing of fast devices, 125 C, 1.14 V and low-side resistors the gain
at 1.2 GHz was 2.97 with a 0.79 k load (rppd 2.8 um long). The bench feeds a
fixed 50 uA, and the low-side resistors shrink the load drop at the same
current. The load is now 3.0 um long, which gives 3.00 there and leaves 0.086
V of saturation margin at ss. This case has no margin left, and a bias current
that tracks the rppd would restore it. Shown by run_receiver.py with that
corner's model lines given by --header.

8. Gain at the crossings after the tail bias rework
---------------------------------------------------

The receiver's crossing runs (benches/injection/crossings.py, outside CI)
were repeated on the cells of the tail bias rework (bias_dac failure note
19). The bench now takes its crossings from benches/crossings/crossings.py,
so the two passive crossings keep the tt supply and temperature, unlike
injection failure note 6. Receiver, bias_dac and ilo run at the reset codes
with 200 mV at the pins, injection on for the gain and off for ref_cmos.
The table gives the results (schematic), with ibias_rx from
bias_dac_settle.py at the same crossings.

.. list-table:: Receiver at the crossings
   :header-rows: 1

   * - crossing
     - pins
     - gain at 1.2 GHz
     - gain at 0.8 GHz
     - rx common mode
     - ibias_rx
   * - ss, 1.14 V, -40 C, res and cap wcs
     - 209.3 mV
     - 3.20
     - 3.47
     - 0.86 V
     - 33.6 uA
   * - ff, 1.14 V, 125 C, res and cap bcs
     - 192.9 mV
     - 2.41
     - 2.43
     - 0.43 V
     - 83.8 uA
   * - mos ff, res and cap wcs, 1.2 V, 27 C
     - 209.3 mV
     - 3.69
     - 3.89
     - 0.69 V
     - 49.0 uA
   * - mos ss, res and cap bcs, 1.2 V, 27 C
     - 192.8 mV
     - 3.72
     - 3.89
     - 0.77 V
     - 57.8 uA

ref_cmos toggled on each of the 24 forwarded-clock cycles with injection
off, at both clocks and every crossing.

The gain still misses 3 when fast, hot and at low supply, at the same
2.41 as before the rework. ibias_rx still comes from the constant-gm
reference, which gives 83.8 uA there against 53.0 uA at tt. The load drop
then puts rx at 0.43 V and the input pair in triode, as injection failure
note 6 found. Entry 7's 3.00 holds only for the bench's fixed 50 uA. The
receiver and bias_dac were not changed, and the entry stays open.
