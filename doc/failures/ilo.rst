ilo: failure notes
==================

All runs below are schematic-level transients at tt (1.20 V, 27 C) with
15 fF on each output, made while the cell was being sized.

1. Weak diode loads
-------------------

The first stage had 2 um diode-connected PMOS loads beside the latch. The
load, not the tail, limited the stage current, so the outputs swung from
0.13 V to vdd and the oscillator ran at 0.14 GHz with 0.6 pF of timing
capacitance and v_band at 0.8 V. The diode loads are now 16 um, which holds
the low level near vdd - 0.65 V and leaves the tail in control of the
current.

2. Gate-grounded PMOS loads
---------------------------

Triode PMOS loads (gate at vss, 6 um) were tried in place of the diodes.
With resistive loads the swing and the capacitor excursion both scale with
the current, so the frequency hardly follows the tail. With 0.73 pF the
frequency fell from 0.86 to 0.79 GHz as v_band rose from 0.8 to 1.1 V, and
at v_band 0.65 V and below the swing was too small to switch the steering pairs and
the stages latched. The diode loads with the PMOS latch keep the swing
nearly fixed, so the frequency now follows the tail current.

3. Tail too wide
----------------

With a 12 um band device and a 3 um fine device the tail node sat at 30 to
60 mV for v_band above 0.8 V, deep in triode, and the load and relaxation pair
set the current. The frequency moved only from 0.55 to 0.62 GHz between
v_band 0.8 and 1.1 V. The band device is now 4 um and the fine device
1.2 um, the crossed pull-ups went from 0.5 to 1.5 um, and the tuning then ran
from 0.12 GHz at v_band 0.55 V to 0.95 GHz at 1.1 V.

4. Injector too strong
----------------------

A 300 uA injector tail (mirror 6:1 from ibias_inj) locked from -7 % to
+4.4 % of the free-running frequency at a 0.6 V differential reference, and
100 uA still locked beyond +-3 %. The fine code must hold both edges of the
locking range, so the tail was cut to 50 uA (mirror 1:1), which locked
between +-1.5 % and +-2.5 % at tt with the 0.12 pF timing capacitor.

5. Quadrature sense
-------------------

Driving Q's steering pair from I in the same sense and I's steering pair
from Q crossed made Q lead I by 90 deg with the stage drawn here, because
the sense depends on which relaxation device sits above which steering
device. The crossing was moved to Q's steering pair (I's pair takes osc_qp
and osc_qn directly), and Q now lags I by 90.0 deg.

6. Locking range at ss near the top of the tuning
--------------------------------------------------

With 0.12 pF of timing capacitance the ss corner (1.14 V, 125 C) reached
0.6 GHz only at v_band 1.0 V, where the tuning flattens because the loads
and the relaxation pair run out of headroom. The frequency then hardly
follows the tail current, and the injected current moves it little. The
injection bench locked at +-0.5 % and slipped at +-1.0 % of 0.614 GHz. The
timing capacitor is now 84 fF (7.5 um square), which brings 0.6 GHz at ss
down to v_band 0.82 V, and the same bench locks at +-1.5 % of 0.587 GHz.
The range at tt and ff is wider, beyond +-3.5 % at 0.63 GHz (tt) and
beyond +-5 % at 0.40 GHz (tt) and 0.53 GHz (ff), because the injector
current is fixed while the oscillator current falls with frequency and
corner. This is still open.

7. Common-mode step on enable
-----------------------------

With the series switches open, the rx side of each coupling capacitor
floated near the gate bias. When inj_en rose, that node jumped to the rx
common mode (0.8 V) and the step crossed CC onto both gates, raising their
common mode from 0.27 to 0.62 V. The injector tail lost its headroom and
the current into the tails fell from 53 to 29 uA for several nanoseconds.
A scratch transient at tt, inj_en rising at 40 ns with a 1.24 GHz
reference, showed it. Two 40 kOhm rppd resistors (RKEEP_P, RKEEP_N) now
hold the capacitor nodes at the rx level while the switches are open, and
the same run keeps the injector current within 54 +-1 uA through the step.

8. Range bottom, compression and fine range at the corners
-----------------------------------------------------------

The first loop's free-running runs at the code ends gave band 0, fine 0 at
0.412, 0.426 and 0.457 GHz at tt, ss and ff, so the range never reached
0.4 GHz. At ss the upper bands compressed to 1.45 % a band and band 31's fine
span was 4.3 % (bias_dac with ilo, schematic). With v_band at 0.91 V the
4u/0.13u band tail sat at 0.09 V of Vds, deep in triode, so it shared control
of the current with the steering pair above it, which works as a source
follower from the other stage's high level. A fine code change then moved
the tail node as well, and at ss only about 40 % of the fine device's extra
current reached the stage.

The attempts below were run with bias_dac and the ilo in one deck at ss and
ff (band 0 and band 31, fine codes 0 and 255), the first five on the ilo
alone at ss with the tuning voltages of the first bias. The figures are the
fine spans of band 0 and band 31 in percent of the frequency at fine 0.

.. list-table:: Attempts on the fine span at the corners
   :header-rows: 1

   * - attempt
     - change
     - ss band 0 / 31
     - ff band 0 / 31
   * - 1
     - diode loads 16 um to 32 um (swing 0.76 V to 0.60 V)
     - band 31: 4.2
     - not run
   * - 2
     - also relaxation pair 6 um to 12 um, steering pair 10 um to 20 um
     - band 31: 5.5
     - not run
   * - 3
     - also tails 12u/0.26u and 9u/0.26u, floor replica to match, RA and RF
       at 0.68
     - 13.5 / 6.9
     - 12.5 / 17.7
   * - 4
     - loads 48 um on attempt 3
     - band 31: 6.3
     - 13.8 at band 31
   * - 5
     - steering pair 40 um on attempt 3
     - band 31: 4.4
     - not run
   * - 6
     - tails 24u and 18u, floor replica 48u, RA at 0.5
     - 11.5 / 9.0
     - 10.6 / 19.8
   * - 7
     - floor replica 96u on attempt 6, RA at 0.65
     - 15.3 / 8.3
     - 14.0 / 22.2
   * - 8
     - tails 48u and 36u, floor replica 96u, band chain ratio 1.026 to
       1.022 a code, RA at 0.34
     - 9.7 / 15.4
     - 9.4 / 16.1
   * - 9
     - a fixed part in the sink reference (MPRC), RA at 0.38
     - 13.3 / 12.4
     - 14.3 / 16.8
   * - 10
     - MPR 1.2u and MPRC 0.33u
     - 12.2 / 10.8
     - 13.4 / 15.3

Widening the stack (attempts 1, 2, 4, 5) added output load as fast as it
returned headroom. The cure was to keep the tail in saturation at ss in the
top band: from attempt 8 on the tails are wide enough (48u and 36u at
0.26u) that their overdrive stays below the 0.13 to 0.2 V the steering
pair leaves them. In saturation the fine span grows with the band at every
corner, because the floor sits above the tail's square-law threshold, so a
fixed part in the sink reference gives the low bands a larger sink share
(attempt 9). Attempt 10 is the tuning as it stands. With the band chain
fed at 15 uA (bias_dac note 13) the code ends were run again on the final
schematics (bias_dac and ilo in one deck, free-running, 15 fF on each
output), with the results in the table.

.. list-table:: Code ends of the final schematics
   :header-rows: 1

   * - corner
     - band 0, fine 0
     - band 31, fine 255
     - fine span band 0 / 31
     - mean band step
   * - tt
     - 0.294 GHz
     - 0.774 GHz
     - 12.1 / 14.1 %
     - 2.74 %
   * - ss
     - 0.293 GHz
     - 0.747 GHz
     - 12.0 / 11.4 %
     - 2.71 %
   * - ff
     - 0.343 GHz
     - 0.919 GHz
     - 13.3 / 15.6 %
     - 2.72 %

Band 31's span at ff, 15.6 %, is a mean step of 0.057 %, so single steps
in its top codes may pass the 0.06 % limit. The single-step rows come from
the tuning bench and were not run here.

9. Injector current fixed against a band-scaled tail
----------------------------------------------------

With ibias_inj fixed at 50 uA the locking range ran from about 2 % at ss to
beyond 4.5 % at tt and ff. ibias_inj now comes from the band chain in
bias_dac (MPINJ), so the injector current follows the band current.
MINJ_TAIL, MREP_TAIL and MPBIAS went from 16 um to 24 um, and RCM from 5 to
3.4 kOhm, to keep the injector tail's Vdsat and the gate common mode low at
ss with the top band's current. The first sizing, 4.5 times the chain
output (23 to 46 uA over the bands at tt), still locked at 2.5 % below
twice the free-running frequency at band 22, fine 128 (0.530 GHz, tt,
lock_codes.py with bias_dac, schematic), above the 2.5 % bound. MPINJ was
cut to 2/3 of that current (17 to 33 uA at tt, 19 to 36 uA at ss, from the
operating points), and the same run still locked at 2.5 % below (0.538 GHz,
97 reference cycles held). The locking range at tt therefore stays above
the 2.5 % bound at this band. At ss the same band locks at +-1 % (0.541 GHz,
135 and 138 cycles held), so the smaller side there is at least 1 %, but
its edges were not searched. A further cut was not made, because without
the ss edges a cut sized at tt alone could take ss below the 1 % row. The
locking range at 0.8 and 1.2 GHz and at ff was not run. This entry stays
open until the injection bench gives the edges at every corner.

10. Tuning at the corner crossings
----------------------------------

The final ilo with the final bias_dac was run at the four crossings by
benches/crossings/crossings.py (bias_dac_ilo.py at band 0 and band 31, fine
0 and 255, schematic). The table gives the code ends.

.. list-table:: Code ends at the crossings
   :header-rows: 1

   * - crossing
     - band 0, fine 0
     - band 31, fine 255
     - result
   * - ss, 1.14 V, -40 C
     - about 0.13 GHz
     - about 0.31 GHz
     - fails, 0.6 GHz not reached
   * - ff, 1.14 V, 125 C
     - 0.764 GHz
     - 0.984 GHz
     - fails, band 31 fine 0 (0.582 GHz) below band 0
   * - tt supply and temperature, mos ff, res and cap wcs
     - 0.347 GHz
     - 0.971 GHz
     - range met, fine span 13.8 and 15.8 %
   * - tt supply and temperature, mos ss, res and cap bcs
     - 0.249 GHz
     - 0.610 GHz
     - 0.6 GHz covered without the room asked for the extracted cell

At slow and cold the tail currents are 0.45 of those at tt (operating
point: 54 against 119 uA at band 0), and at fast and hot they are far
above. The tails now run near threshold, with v_band only 35 to 110 mV
above the floor, and the floor replica MNR carries a few uA per um against
the tails' several uA per um, so the gap between the floor and the tail's
gate voltage at its band-0 current moves with temperature and process
instead of cancelling. The constant-gm overdrive then sets only a small part
of the tail's gate drive. The mend is to bias the replica at the tails'
current density (a floor that equals the tail's gate voltage at its band-0
current), so that v_band - floor sets a ratio and not an absolute current,
and to retune RA, the chain ratio and the sink share around it. That was
not done in the time given, so the corners ss, ff and tt pass their range
rows while two crossings fail. Entry 14 closes this entry.

11. Tail tracking and triode tails at the crossings
----------------------------------------------------

What failed: the crossings of note 10, the tuning gain behind the bias
noise (bias_dac note 15) and the triode tail tuning named in the
specification, all of which come from band tails that run near threshold.

The attempts were first judged by the tail current that bias_dac sets in
one stage's band and fine devices with their drains held at 0.15 V
(benches/crossings/tail_current.py, schematic netlists, changed copies of
them under build/a1b). The frequency follows that current closely. Against
the free-running runs of note 10 the ratio f / I at band 0, fine 0 is 3.52
GHz/mA at tt, 3.49 at ss cold and 4.46 at ff hot with low supply, and the
transient of attempt 3 below gives 3.62 at tt. The current that each
condition needs for the tt frequency is therefore the tt ratio divided by
its own, which the next table compares with the present bias.

.. list-table:: Tail current at band 0, fine 0 against tt (DC, schematic)
   :header-rows: 1

   * - condition
     - needed
     - present cells
     - constant-gm reference (ibias_rx)
   * - ss
     - 1.21
     - 1.21
     - 1.14
   * - ff
     - 0.82
     - 0.96
     - 0.96
   * - ss, 1.14 V, -40 C
     - 1.01
     - 0.45
     - 0.63
   * - ff, 1.14 V, 125 C
     - 0.79
     - 2.05
     - 1.58
   * - mos ff, res and cap wcs
     - 0.87
     - 1.03
     - 0.92
   * - mos ss, res and cap bcs
     - 1.14
     - 0.96
     - 1.09

The needed figure at ss cold rests on the 0.13 GHz of note 10, which was
read from a run that did not reach steady oscillation. The range 0.294 to
0.774 GHz at tt allows about 0.78 to 1.29 times the needed current at the
code ends. Three changes were tried on copies of both cells.

.. list-table:: Attempts on the tail bias (tail_current.py, schematic copies)
   :header-rows: 1

   * - attempt
     - change
     - tt band 0 / band 31 fine 255
     - ss cold / ff hot low supply, band 0
     - gm / I at tt band 0
   * - present
     - tails 48u and 36u, floor replica 96u
     - 83 / 348 uA
     - 0.45 / 2.05
     - 22.1 / V
   * - 1
     - floor replica 24u, about the tails' density
     - 340 / 974 uA
     - 0.56 / 1.64
     - not taken
   * - 2
     - tails 8u and 6u, RA 200u, RF and RD 24u
     - 71 / 480 uA
     - 0.36 / 1.95
     - 13.0 / V
   * - 3
     - tails 8u and 6u, floor replica 8u
     - 107 / 259 uA
     - 0.46 / 1.74
     - 11.5 / V

Attempt 1 tracks better but keeps the spread of the constant-gm reference
that feeds it (0.63 to 1.58), and its current is four times too high before
RA is retuned. Attempt 2 gives the large overdrive asked for, and at band
31 the band tail (v_band 0.63 V, 0.15 V of Vds) works in triode, but band 0
stays near threshold. The tail current then grows 6.8 times from the lowest
code to the highest, with a mean band step of 5.6 % and a fine span of 27 %
at band 31, and the crossings get worse. Attempt 3 halves gm / I, which
would lower the tuning gain and the converted bias noise by about 6 dB. It
was run free-running with bias_dac (bias_dac_ilo.py, bands 0 and 31, fine 0
and 255, schematic copies, build/a1b/tr_a3_tt and tr_a3_slow_cold). At tt
the range is 0.387 to 0.743 GHz with fine spans of 7.3 % in both bands and
a mean band step of 1.89 %. At ss cold it is 0.200 to 0.348 GHz. Neither
the range nor the fine span is met, so no attempt was carried into the
schematics, and ilo.sch and bias_dac.sch are unchanged.

Cause: a constant-gm current falls at low temperature and rises at fast
corners, while the oscillator needs a current that rises only for slow
devices. No arrangement of floor and tails fed from that reference can
meet both temperature crossings, because even a tail that tracks the
reference exactly is 0.62 times the needed current at ss cold and 2.0
times it at ff hot with low supply. bias_dac note 16 gives the reference
that was studied in its place.

A fourth attempt followed from that study. In a copy of bias_dac the band
chain was fed 0.3 from the constant-gm reference and 0.7 from the Vsg / R
reference, and RA, RF and RD were replaced by NMOS diodes (5.6u, 18u and
18u at 0.26u), so that the ilo tails, unchanged, mirror the band and fine
branch currents. The DC tail current then stays within 0.79 to 1.19 of tt
at every condition of the first table (tail_current.py, build/a1b/tail_a4).
The free-running runs of the same copy (bias_dac_ilo.py, schematic copies,
build/a1b/tr_a4_tt, tr_a4_ss, tr_a4_slow_cold and tr_a4_fast_hot_low)
are in the next table.

.. list-table:: Attempt 4, free-running code ends (schematic copies)
   :header-rows: 1

   * - condition
     - band 0, fine 0
     - band 31, fine 255
     - fine span band 0 / 31
   * - tt
     - 0.245 GHz
     - 0.399 GHz
     - 9.8 / 6.3 %
   * - ss
     - 0.206 GHz
     - 0.341 GHz
     - 11.3 / 7.2 %
   * - ss, 1.14 V, -40 C
     - 0.158 GHz
     - 0.243 GHz
     - 6.7 / 4.7 %
   * - ff, 1.14 V, 125 C
     - 0.427 GHz
     - 0.749 GHz
     - 20.9 / 10.7 %

The spread of band 0, fine 0 between ss cold and ff hot with low supply
fell from 5.9 times (note 10) to 2.7 times, but the oscillator's own f / I
is not constant at these lower currents. Against tt it is 0.76 at ss cold
and 1.57 at ff hot with low supply, where the present operating points gave
1.0 and 1.27, so the needed-current column above holds only near the
present currents. The range at tt is also too narrow. Once the tails follow
the chain linearly, their current grows only 2.2 times from the lowest code
to the highest and the frequency 1.63 times, so the chain would need a
larger ratio a code. This attempt was not carried into the schematics
either.

Entry 14 closes this entry, together with note 10.

12. Review benches after the rework
-----------------------------------

The review benches (benches/review) feed the ilo fixed tail voltages and a
fixed injector current. They still used v_band 0.75 V, v_fine 0.55 V and
50 uA, which suited the first cell, and on the reworked cell that lies far
above band 31: r5_current_division found no oscillation and make review
failed. The benches now use 0.395 and 0.375 V (about 0.6 GHz at tt), start
their search near 0.4 and 0.6 GHz outputs with a 7 GHz/V first slope, and
feed about 25 uA into ibias_inj, as the band chain does near mid-band. They
then gave the headroom and current shares in the review table.

13. Frequency against temperature at fixed codes
------------------------------------------------

What failed: row drift_centring has no figure at any corner. The model
bench now runs its -40 C and 125 C path runs at codes that give the tracked
frequency at that temperature, and no code does at one end: band 31, fine
255 reaches 0.540 GHz at tt and 0.312 GHz at ss at -40 C, and band 0, fine
0 runs at 0.887 GHz at ff and 125 C (model bench, schematic). At tt, band
25, fine 128 runs at 0.419, 0.602 and 1.120 GHz at -40, 27 and 125 C, a
factor of 2.7. The oscillator did not stop at ff and 125 C at the codes
that its frequency allows; the stop of model note 12 came from running it
at band 20, where its current is far above the range.

Cause: the same as notes 10 and 11. The tails run near threshold from the
constant-gm reference, whose current rises with temperature, and the
frequency follows the tail current. The spread over temperature at one
process is larger than the spread over the crossings, so the range that
the tuning bench measures at each corner's own temperature does not hold
over the operating range. Fix: entry 14. It needed the tail bias of note 11
(a reference that holds the oscillator's f / I over temperature), which
moves every band and the fine span, so it had to come before the ilo is drawn
(signoff/pending, temperature_drift and crossings_runs).

14. Tail bias that holds the frequency over temperature
-------------------------------------------------------

What failed: entries 10, 11 and 13. At fixed codes the frequency rose 2.7
times from -40 to 125 C, and two crossings missed the range.

Cause, in two parts. Runs of the ilo with its tails mirrored from ideal
currents (scratch decks, schematic, tt, 250 uA a stage) gave 0.450, 0.511
and 0.715 GHz at -40, 27 and 125 C, so the oscillator's own f / I rises 1.6
times over the range. The output swing, which the diode loads set near one
load Vsg, fell from 0.61 to 0.45 V over the same range, and the rest comes
from the switching delays. On top of that the constant-gm current rose with
temperature. The tail current must therefore fall about 1.6 times from -40
to 125 C. A PMOS Vsg across a resistor does this when the resistor is rsil
(+3100 ppm/K): the same reference on rppd held its current within 1 % over
the range (37.9, 38.1 and 37.9 uA at tt), so the fall comes from the
resistor.

Fix: bias_dac now feeds its band chain from that reference, and its band and
fine branches end in NMOS diodes at the tails' length, so the tails mirror
them (bias_dac entry 19). Because the current no longer climbs with
temperature, the process spread at fixed codes is now the larger part
(about 2.2 times from ss to ff), so the chain spans 12.1 times and the
timing capacitor went from 7.5 to 5.5 um squares, which moves the top band
at ss and -40 C from 0.47 to above 0.6 GHz (the larger capacitor left the
tail in triode there, tail node at 0.05 V at the bottom of the swing).
Wider loads and a wider stack were tried and did not lift that top. These
sizing runs were free-running runs of scratch copies of both cells
(schematic, 15 fF on each output). With the wide chain the fine span fell from 12.7 % near 0.8 GHz to 7.9 % at the
top band at ff, because the switching delays take a growing share of the
period there. Crossed pull-ups of 3 um instead of 1.5 um speed the
switching and hold the fine span between 9.7 and 11.0 % at bands 0, 16 and
31 at every corner (4.5 and 6 um flattened it further but ran faster and
narrower). The injector went to 0.3 of ibias_inj (injection entry 12).

The table gives the free-running frequency at fixed codes of the settled
cells (`bias_dac_ilo.py --corner C --temp T`, schematic).

.. list-table:: Frequency at band 16, fine 128 against temperature
   :header-rows: 1

   * - corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 0.566 GHz
     - 0.515 GHz
     - 0.548 GHz
   * - ss
     - 0.397 GHz
     - 0.362 GHz
     - 0.364 GHz
   * - ff
     - 0.781 GHz
     - 0.728 GHz
     - 0.770 GHz

The remaining drift is within 10 %, curved with its low point near room
temperature, against a fine range of 12 %. The top band falls by 21 % at
ff over the range (1.644 to 1.300 GHz), where the tails run their largest
currents, and the range ends move with it (band 0, fine 0 at 0.265, 0.241
and 0.254 GHz at tt, same runs). The crossing runs
(benches/crossings/crossings.py, bias_dac_ilo at bands 0 and 31, schematic)
now cover 0.4 to 0.6 GHz at all four crossings: 0.180 to 0.800 GHz slow and
cold, 0.314 to 1.212 GHz fast and hot at low supply, 0.259 to 1.133 GHz
with ff devices and wcs passives, and 0.226 to 1.033 GHz with ss devices
and bcs passives. At fast and hot with low supply band 0 spans 24 % of fine
code, twice its span elsewhere, which that crossing's fine step would have
to allow. Entries 10, 11 and 13 are closed by this one.

15. Timing-capacitor fault on the top-frequency row
---------------------------------------------------

What failed: the timing-capacitor fault moved to the ilo's own configuration,
where it must fail row ilo_top_frequency (0.6 GHz or more with v_band and
v_fine at vdd). That row has only a floor, so the slip has to slow the
cell. A decimal slip in the width alone (CT_I and CT_Q at 55 by 5.5 um,
about 0.45 pF each) did not fail it: the ilo_alone bench gave 0.947, 0.635
and 1.475 GHz at tt, ss and ff against 2.077, 1.483 and 2.942 GHz on the
clean cell (signoff's fault run on a patched copy, schematic).

Cause: at the top of the tuning the tails carry their largest current, so
the switching delays set most of the period. At tt the period grew from
0.48 to 1.06 ns for 405 fF more, which puts about 0.06 ns of the 0.48 ns on
the 45 fF capacitor and the rest on the latch and the pull-ups.

Fix: the fault enters both capacitors as 55 um squares (about 4.5 pF each),
a decimal slip in both fields. The cell then runs at 0.201, 0.132 and
0.326 GHz at tt, ss and ff, and the row fails at every corner. The
ilo_alone deck now runs 250 ns instead of 60 ns, so cycles 10 to 30 still
fall in its window down to about 0.13 GHz and a slowed cell gives a figure
instead of a failed measure; its largest step went from 10 to 6 ps, 50
steps of a 3 GHz cycle. The clean figures did not move (2.077, 1.483 and
2.942 GHz). One corner takes under a minute.

16. Core devices at twice the minimum length
--------------------------------------------

What failed: the diode loads, relaxation pairs and steering pairs were taken
from 0.13 to 0.26 um to cut their flicker noise. With the widths doubled
(loads 64 um, relaxation pairs 24 um, steering pairs 40 um) the top of the
tuning, band 31 fine 255 at ss, fell from 0.754 to 0.409 GHz, against the
0.66 GHz that leaves room for the extracted cell. One group at a time gave
0.675 GHz for loads of 32 um (0.660 for 64 um), 0.660 GHz for relaxation
pairs of 12 um (0.609 for 24 um) and 0.547 GHz for steering pairs of 20 um
(0.336 for 40 um). These are free-running transients of the receiver,
bias_dac, ilo and converter at fixed codes on scratch netlists (schematic).

Cause: every one of these gates hangs on an output node (the steering pair on
the other stage's), and the switching delay sets the top band. The gain was
also small. An ISF and .noise run with the loads group split by device (band
19, fine 128, tt, 0.594 GHz, scaled to 0.6 GHz) put the pull-ups at -99.2
dBc/Hz at 1 MHz, the band tail at -99.7, the steering pair at -102.3, the
fine tail at -104.3, the diode loads at -105.4, the relaxation pair at
-105.9 and the latch at -110.4, against -79.0 from the bias lines. Loads of
32 um at 0.26 um moved the diode loads from -105.4 to -106.1 dBc/Hz only.

Fix: none. The loads and both pairs stay at 0.13 um. The pull-ups lead the
core's own noise (the model bench's loads group holds them with the diode
loads and the latch). At 0.26 um they give 0.689 GHz at 3 um and 0.707
GHz at 6 um at the ss top, and -99.5 and -101.1 dBc/Hz at 1 MHz against
-99.2, so they gain little, and they are sized for the I/Q error, so they
were not changed.

17. Tails degenerated by rppd
-----------------------------

What failed: rppd resistors (2 um wide) in the sources of the band and fine
tails, with bias_dac's XMNBR, XMNFR and XMNDR degenerated in proportion
(8.57 and 2 times the tail resistor, so the mirrors keep their ratio). With
gm Rs near 2 at band 19 and tt (0.9 kohm under each band tail, 2.0 kohm
under each fine tail) the tuning bench at ss gave 0.707 GHz at the top and
fine steps from 0.0314 to 0.0604 % (band 31, codes 254 and 0), so
fine_step_max missed 0.06 %. With gm Rs near 1 (0.45 and 1.0 kohm) it gave
0.738 GHz at the top and 0.0413 to 0.0604 % at ss, and 0.0359 to 0.0624 %
at ff (band 31 again), so the row missed at both corners. The model bench at
tt with gm Rs near 2 gave -78.5 dBc/Hz at 1 MHz for the 1.2 GHz set against
-79.0 before (band tail -108.5, fine tail -113.1, bias lines -78.6).

Cause: in band 31 each band tail carries 150 uA at ss and 370 uA at ff, so
the resistor takes 0.08 to 0.15 V from a tail node whose low point is 0.21
to 0.24 V, and the tail leaves saturation at the bottom of the swing. The
steps then compress toward the top code, and the band's fine range grows
(14.0 against 12.6 % at ff) because the degenerated mirror loses the
drain-induced gain of the plain one (at gm Rs near 2 the band tail carried
8.8 times the diode's current, against 10.3 times before). The tail resistors have noise
of their own (-106.4 and -109.6 dBc/Hz in an estimate that counts them),
and the model bench's noise groups list the tail transistors alone, so its
figures leave these out. The reference resistors add noise on v_band, and
the bias lines rose by 0.5 dB. The higher output impedance of the tails
also widened the locking range (+2.42 / -1.87 % at 0.8 GHz against +1.96 /
-2.02 %, model bench at tt), which the injection bench holds to 2.5 % on
its larger side.

Fix: dropped. The tails stay plain mirrors.

18. Triode device tuned by the fine line
----------------------------------------

What failed: in place of the fine tails, an NMOS of 48 by 0.13 um in the
source of each band tail with its gate on v_fine, meant to degenerate the
band tail and tune it in triode. At band 19 and tt the band tail current
fell from 119 uA to 3.0 uA at fine 0 and 6.2 uA at fine 255, and the
oscillator stopped.

Cause: v_fine is the gate voltage of a diode at the fine branch's current
(0.32 to 0.35 V at tt), under the threshold, so the device works in weak
inversion instead of triode. Triode tuning needs a fine line near vdd,
which an rppd DAC into a diode cannot give. A reference that mirrors such a
tail exactly would also need the same device on the same gate, which
cancels the tuning.

Fix: dropped. The cell keeps its mirrored tails in saturation, a departure
from the triode tail tuning of the specification.

19. Tails at four times the minimum length
------------------------------------------

What failed: band and fine tails at 0.52 um and twice the width (96 and
72 um), with XMNBR, XMNFR and XMNDR likewise (11.2, 36 and 36 um). The
tuning rows held at every corner (tuning bench: top 0.770, 1.119 and 1.681
GHz, bottom 0.162, 0.229 and 0.354 GHz, fine steps 0.0401 to 0.0552,
0.0404 to 0.0560 and 0.0393 to 0.0547 % at ss, tt and ff). The model bench
at tt gave -79.1 dBc/Hz at 1 MHz for the 1.2 GHz set, with the band tail
at -101.9 against -99.8, the fine tail at -105.9 against -104.4 and the
bias lines at -79.3 against -79.1. jitter_injection at tt rose from 8.24
to 9.13 ps (0.8 GHz), and a full-scale fine step (code 129 to 0) settled to
half an LSB in 30.5 ns at ss against 22.0 ns, beyond the 27 ns fine wait
(bias_dac_settle.py with its tail loads resized in a scratch copy).

Cause: the doubled drain width loads tail_i and tail_q, so less of the
injected current reaches the steering pair (locking range at 0.8 GHz +1.81
/ -1.96 % against +1.96 / -2.02 %, lock bandwidth 11.8 against 14.2 MHz),
and four times the gate area loads v_fine. The free-running noise did not
move, because the bias lines set it.

Fix: dropped. At tt the bias lines give -79.1 dBc/Hz at 1 MHz and 0.6 GHz
and the total is -79.0, while the core's own sources add up to about -94.
Even with the bias lines 10 dB lower, the tails of this entry or of entry
17 would take the total from -87.9 to -88.1 or -88.2 dBc/Hz. The -86
dBc/Hz target therefore rests on the bias lines, and after them on the
pull-ups.

20. Proportional tails
----------------------

What was built: each stage gained a proportional tail, a small current that
prop switches into tail_i and tail_q, so the fallback loop's proportional
path acts on the oscillator without the synchronisers. The step is sized
near 0.02 %, about half a fine LSB. A bang-bang loop's bandwidth is about
sqrt(2/pi) times the relative step over 2 pi times the rms timing error at
the detector, so 1.75 MHz with 10 to 15 ps of error needs 0.014 to 0.021 %.
At 50 MHz detections a 0.02 % step moves the output 4 ps a detection.

What failed, in order (tuning bench at tt, band 15, fine 128 unless named,
schematic, uncommitted cells):

- A 0.3/0.26 um tail on v_fine with a source switch stepped 0.11 %, five
  times the target, and the kit's minimum width leaves no smaller copy at
  the fine tail's length.
- A 0.15/0.78 um tail on v_fine, steered by drain switches into the tail or
  to vdd, stepped 0.057 % in band 0 and 0.016 % in band 31: the long,
  narrow device in weak inversion does not track the 0.26 um fine tail over
  the bands.
- A 1:5 current divider behind the steering pair gave a step of -0.11 %.
  With no current at all the steering pair alone moved f by -0.14 %, which
  is the 2 fF of its node switched onto the tail. A dummy cell on the
  opposite phase cancelled that (0.00002 %), but the node still swung
  between about 0.7 V (dump to vdd) and the tail's level, and the 0.7 fC it
  dumped into the tail at each edge took 11 ns to settle to 10 % of the
  step at tt, against 0.08 fC of step charge a cycle.
- A source switch with the division in a 1:10 PMOS mirror into a
  one-finger diode left 30 % of the step unsettled 3 ns after the edge,
  because the diode's 40 nA recovered slowly from the tails' gate charge.
- A 0.3 um copy of the fine tail's 3 um fingers, divided in the last mirror,
  settled within the first cycle, but stepped 0.42 of a fine LSB at tt and
  0.61 at ff, from the narrow-width effect between the copy and the tail.

Fix: MPREF is one finger of the fine tail (3/0.26 um on v_fine), a 1:1
PMOS mirror feeds its current to MPNREF, 100 fingers of 0.3/0.26 um, and
each proportional tail is one such finger, so every narrow device mirrors a
narrow device and the division sits in a diode that carries the whole unit
current. prop switches each tail's source, so the tail node always sees
the same drain. The tuning bench measures the step at fine 128 in bands 0,
15 and 31 and the share of the step in each cycle after a prop edge.

.. list-table:: Proportional step at fine 128 (tuning bench, schematic)
   :header-rows: 1

   * - corner
     - band 0
     - band 15
     - band 31
     - settled to 10 %
   * - tt
     - 0.0275 %
     - 0.0245 %
     - 0.0192 %
     - first cycle, 1.0 ns
   * - ss
     - 0.0293 %
     - 0.0253 %
     - 0.0199 %
     - first cycle, 1.5 ns
   * - ff
     - 0.0287 %
     - 0.0253 %
     - 0.0185 %
     - first cycle, 0.65 ns

At band 15 the three corners agree within 4 %, and across the bands the
step falls by about 30 % from band 0 to band 31, as the fine step does less
steeply (0.53 to 0.39 of a fine LSB at tt). prop rests low in every bench
until the logic drives it.
