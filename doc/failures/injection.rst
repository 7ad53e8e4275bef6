.. ===========================================================================
.. injection.rst   Failure notes of the injection bench
.. ===========================================================================

injection: failure notes
========================

The injection bench (benches/injection/injection.py) runs the receiver,
bias_dac and ilo, loaded by quad_converter, from a 2 x 50 ohm source at 200 mV
peak-to-peak differential at the pins. Entries 1 to 6 describe the first
form of the bench, which fitted Adler's relation to the locked phase at two
clock detunings and two fine codes and then ran just inside and just outside
each predicted edge in separate transients. Entry 7 describes the chained
form that replaced it. All runs below are on the schematic. None is
extracted and none comes from the model.

1. Locking range beyond the fine code
-------------------------------------

The first runs with the injector current following the band current
(bias_dac's MPINJ at 90 um) locked far wider than the 2.5 % that the fine
code is sized for. The table gives the two sides of the locking range at tt
and ss, from the bracket midpoints, and the code edges that the fit in fine
code predicted. Where a predicted edge lay beyond code 0 or 255 no run
outside it fits in the fine code, so the code runs were left out and the
bench ended without a centring figure, as it must.

======  =========  ==========  ==========  ===========  =============
corner  clock GHz  lower (%)   upper (%)   code edges   centring (%)
======  =========  ==========  ==========  ===========  =============
tt      0.8        5.82        5.82        -36, 227     none
tt      1.0        5.39        5.39        17, 227      none
tt      1.2        4.43        4.83        79, 235      -0.17 +- 1.19
ss      0.8        5.66        5.66        -17, 224     none
ss      1.0        4.27        4.20        61, 228      -0.31 +- 1.11
ss      1.2        3.15        3.02        75, 200      -0.02 +- 0.63
======  =========  ==========  ==========  ===========  =============

The wide resolutions at tt 1.2 GHz and ss 1.0 GHz come from a bench that
ran a failed outside run again without a new inside run, which left a
bracket of 0.8 to 1.45 times the fit's half-range. The bench now runs both
again about the edge that the inside run's phase implies (entry 3). The
cause of the wide range is the injector current, which is set in bias_dac
and ilo and not in this bench. bias_dac's MPINJ was then cut to 20 um (with
the band chain resized), and the bench, as it now stands, was run again at
tt and ff on that netlist. The table gives those runs, with the code edges
measured where the code runs were made and predicted at 0.8 GHz.

======  =========  ==========  ==========  ===========  =============
corner  clock GHz  lower (%)   upper (%)   code edges   centring (%)
======  =========  ==========  ==========  ===========  =============
tt      0.8        4.49        4.49        54, 253      none
tt      1.0        4.07        3.91        39, 209      -0.04 +- 0.78
tt      1.2        4.18        3.32        51, 192      0.08 +- 0.66
ff      0.8        4.75        4.75        49, 240      none
ff      1.0        4.31        4.19        38, 210      -0.08 +- 0.83
ff      1.2        4.76        3.78        39, 194      -0.02 +- 0.73
======  =========  ==========  ==========  ===========  =============

The locking range is still above the 2.5 % bound on every side, and at
0.8 GHz the outside code run on the high side would lie beyond code 255,
so the rows lock_range_max and centring_transistors are missed on this
netlist. The smaller side meets lock_range and its stretch row.

2. Slip segment one cycle short
-------------------------------

The first check run at tt and 0.8 GHz judged the run outside the lower edge
over 19 forwarded-clock cycles, but its segment was exactly 19 cycles long,
so the phase record held only 18 samples inside it and the bench stopped.
Every judged segment is now two cycles longer than its count.

3. Edges wider than the two-run fit
-----------------------------------

At tt and 0.8 GHz, with the injector current following the band current,
the fit from runs at +-1 % gave a half-range of 5.74 %. The run 20 % outside
the lower edge drifted only 26.9 deg over its 31 judged cycles, and the run
outside the upper edge 179.3 deg, so neither was a slip by the 180 deg rule
and the bench stopped. The locked phase does not follow a sine as far out
as the fit assumes, so both edges lie further out than predicted. An
outside run that does not slip is now run again, with a new inside run,
20 % either side of the half-range that its own inside run's phase implies,
judged over twice the beat there, and every slip is judged over 1.5 beats
instead of 1.15.

4. Centring resolution
----------------------

The two-run fit is symmetric by construction, and a skew smaller than the
check margin (20 % of the half-range) moves no bracket, so the centring
figure cannot see it. The bench therefore prints centre_resolution_pct, a
quarter of the two code brackets in percent, which is 0.44 % for a 2.2 %
half-range. The synthetic bench test with one side 15 % narrow shows the
true error (0.165 %) within that resolution. A finer figure needs a smaller
margin, and the beat outside the edge, and with it the CPU time, grows as
one over the square root of the margin.

5. CPU time
-----------

The plan gave this bench 8 CPU-minutes a corner. The run at tt above took
27.1 CPU-minutes (1626 s, one ngspice thread, this machine shared with other
runs) for 2526 ns of simulated time, about 0.64 s a nanosecond. It went
into five free-running runs of 55 ns (band search and one midpoint, about
125 s), three fit runs of 228 to 305 ns (about 500 s), three check runs of
271 to 473 ns (about 670 s) and two runs again beyond a wide edge (about
260 s). The check runs cost most because a slip is judged over 1.5 beats
just outside the edge, and the beat at 20 % beyond the edge is
1 / (0.66 dL) forwarded-clock cycles for a relative half-range dL. At the
planned 2.2 % that is 69 cycles, so each run outside an edge takes about
100 cycles and the eight of them at three clocks about 1000 ns. Three fit
runs alone (about 800 ns) already exceed 8 minutes at this speed, so the
budget cannot be met by this method on this circuit. The final run at tt on
the netlist with the 20 um injector mirror took 37.4 CPU-minutes, with
seven band-search runs and a run again beyond the lower edge at every clock,
and the run at ff 38.7 CPU-minutes.

6. Receiver at the corner crossings
-----------------------------------

The crossing runs (benches/injection/crossings.py, outside CI) feed the
receiver, bias_dac and ilo at the reset codes with 200 mV at 1.2 and
0.8 GHz, injection on for the gain and off for ref_cmos. The netlists were
those of the ilo and bias_dac with the injector current following the band
current. The table gives the results.

=============  ========  ========  =====  ======  =========  ==========  =========
crossing       MOS       R and C   vdd    temp    pins (mV)  gain 1.2    gain 0.8
=============  ========  ========  =====  ======  =========  ==========  =========
ss_cold        ss        wcs       1.14   -40     209.5      3.20        3.47
ff_hot_low     ff        bcs       1.14   125     192.9      2.41        2.43
ff_res_wcs     ff        wcs       1.26   -40     209.5      3.70        3.94
ss_res_bcs     ss        bcs       1.14   125     192.8      3.50        3.63
=============  ========  ========  =====  ======  =========  ==========  =========

ref_cmos toggled on every forwarded-clock cycle with injection off at every
crossing (42 of 42 at 1.2 GHz, 36 of 36 at 0.8 GHz).

The gain misses 3 when fast, hot and at low supply. The receiver bench
feeds a fixed 50 uA there and gets 3.00, but bias_dac sources 83.8 uA into
ibias_rx at that crossing (53.0 uA at tt, 33.6 uA slow and cold), so the
tail takes about 2 mA and rx sits at 0.42 V, which pushes the input pair
into triode. The constant-gm reference scales its current as one over the
rppd value squared, and the load drop therefore as one over the rppd value,
which is the wrong way for a resistively loaded stage. Operating points of
bias_dac, receiver and ilo at the reset codes showed the currents. This is
not mended here, because the receiver and bias_dac belong to other blocks.
The pin amplitude is 193 mV with the low-side resistors, because the source
is set for a 100 ohm termination.

7. Chained runs
---------------

What failed: the bench of entries 1 to 5 took 37 to 39 CPU-minutes a
corner, against 8 planned, because every setting was a transient of its own
from the operating point and every slip was judged over 1.5 beats.

The bench now runs each forwarded clock as a chain of short transients
(12 to 20 clock cycles each). Every run writes the node voltages at its
last point, and the next run starts from them as .ic values, so the
oscillator, the bias DAC and the receiver's coupling capacitors carry on
where they stopped. A first check (tt, band 25, 60 ns against two runs of
30 ns) gave the same locked phase within 0.02 deg. Each run costs about
1.3 CPU-s of start-up against 0.7 CPU-s a simulated nanosecond, so the
bench can decide after every run whether a setting has locked or slipped,
and moves on as soon as it knows. The fine code pins step between runs, as
the logic's edge search steps them.

The decisions are made on the output phase sampled at each forwarded-clock
edge, in output degrees. They are listed in the next table.

=========  ================================================================
decision   rule
=========  ================================================================
locked     the last 10 samples drift by at most 0.08 deg a cycle, or the
           rate has fallen below 0.15 deg a cycle and by 0.85 or more
           over each of the last three 4-cycle spans (the rest of the
           decay is then added to the phase)
outside    a whole slip (180 deg), or, in a setting that follows a lock,
           10 deg moved outwards and a rate twice the slowest since the
           fine DAC settled and at least 0.32 deg a cycle
=========  ================================================================

A phase that heads for a stable point only slows down, so one that speeds
up again after a lock has passed the point of largest pull, which is the
edge. A setting that follows a slip or a free-running run is judged on a
lock or a whole slip alone, and if it slips it is tried again from the next
lock inside it. One code beyond the edge the slowest rate is 180 times the
fine step (about 0.12 deg a cycle), so the lock rule is sound to about one
code.

The slowest rate of the runaway also gives the edge itself. Beyond the edge
the phase moves 180 (d - g) output degrees a cycle, where d is the run's
relative detuning 2 f_free / f_ref - 1 and g the pull, which depends on the
phase. At its slowest the phase passes the largest pull, which is the edge,
so the side of the locking range is the magnitude of d less the slowest rate over 180. The
free-running frequency is measured right after each runaway, with injection
off at the same code, over 6 output cycles. The last locking code follows
from a line through the two free-running points. The fine step grows with
the code (about 0.045 % a code at the low end and 0.07 % at the high end),
so that code can fall a few codes outside its lock and runaway bracket, and
it is then held to the bracket. A runaway that passes its slowest point
while the fine DAC is still settling gives no edge, and its bracket is
halved until it does or until it is five codes wide, whose middle then
stands in. The centring resolution that the bench prints is half a code
for a resolved edge, plus the drift left in its lock, or half the bracket
otherwise, averaged over the two edges. The midpoint's free-running
frequency is taken on the same line, which at tt and 1.0 GHz differed from
a run of its own by 0.012 % (0.50026 against 0.50032 GHz).

benches/injection/crossings.py now uses the same chain (one injected run
and one free-running run at each clock); it was not run again after the
change.

The order at each clock is a free-running start (30 ns, v_band settles by
then), a pull-in near the centre with the clock aimed at the lock point of
the clock before, a lock inside the lower edge, a runaway beyond it, the
free-running frequency there, a pull-in just inside the upper edge with the
clock aimed at the lock point that Adler's relation through the two locks
gives, a runaway beyond the upper edge and its free-running frequency. An
edge within 16 codes of a code end steps the band, as the logic does.

8. Settling after the operating point
-------------------------------------

What failed: with a 15 ns free-running start, the locks at 1.0 GHz and tt
reached up to code 163 above the centre while the lower edge lay 14 codes
below it, which read as a locking range twice as wide above as below.
Cause: the free-running frequency falls by 1.4 % over the first 25 ns after
the operating point while v_band settles (0.511 GHz at 1 ns, 0.504 GHz at
25 ns, band 18, fine 128, 120 ns free-running run at tt, schematic), so
settings made early in the chain saw a faster oscillator than the
free-running runs made later. Fix: the start is now 30 ns, after which
v_band moves by less than 0.2 mV, and the same clock gave 1.67 % below and
1.86 % above as the free-running detunings at the two runaway codes.

The same run shows the free-running frequency wandering by about 0.05 %
over a 250 ns beat after v_band has settled (0.5018 to 0.5024 GHz from
80 to 112 ns). The forwarded clock keeps running while injection is off,
and it leaks into the oscillator through the open injector, so a
free-running measurement near half the clock carries an error of that size.
It moves each side and the centring figure by up to 0.05 %.

9. Injector current cut to a third
----------------------------------

What failed: the locking range was 3.3 to 4.8 % on its larger side
(entry 1), against the 2.5 % that the fine code is sized for. Cause: the
injector tail, MINJ_TAIL in the ilo, mirrored ibias_inj 1:1. Fix: MINJ_TAIL
was narrowed in steps on private copies of the ilo and then in the
schematic, and MINJ_P and MINJ_N were left as they were, because the pair
switches fully at the rx swing and the injected current follows the tail.
The steps are listed in the next table (injection bench, schematic, tt).

==========  ==========================  ========================================
MINJ_TAIL   run                         result
==========  ==========================  ========================================
24 um       1.2 GHz alone, chained      3.53 % below, 4.05 % above, edge codes
                                        49 and 199
12 um       1.0 GHz, stopped part-way   lower edge between codes 89 and 99,
                                        free-running 2.5 % below half the clock
                                        at code 89, upper edge above code 167
8 um        whole bench                 1.19 to 1.84 %, table below
==========  ==========================  ========================================

At 12 um the lower side at 1.0 GHz lay between about 1.8 and 2.5 % (the
fine step there was 0.072 % a code), against 1.58 % at 8 um, so the range
follows the tail current roughly in proportion. The next table gives the final schematic at tt and ss (injection bench
with signoff's environment set by hand, one run a corner, schematic). The
ss run used the bench before its last three changes (the lower lock placed
below the pull-in, the halving of a bracket without a fold, and the fit's
half-turn correction). At ss and 1.0 GHz its lower runaway passed its
slowest point while the DAC settled, so that edge is the middle of a
33-code bracket, hence the 0.42 % resolution.

======  =======  ====  ==========  =========  =========  ==========  ==========
corner  clock    band  edge codes  below (%)  above (%)  centre (%)  resol. (%)
======  =======  ====  ==========  =========  =========  ==========  ==========
tt      0.8 GHz  9     119, 197    1.693      1.837      +0.077      0.048
tt      1.0 GHz  18    91, 162     1.583      1.797      +0.130      0.043
tt      1.2 GHz  24    90, 148     1.194      1.544      +0.180      0.037
ss      0.8 GHz  9     90, 165     1.675      1.760      +0.069      0.085
ss      1.0 GHz  17    114, 174    1.375      1.466      +0.044      0.415
ss      1.2 GHz  23    128, 177    1.191      1.224      +0.041      0.222
======  =======  ====  ==========  =========  =========  ==========  ==========

The rows lock_range (1.19 % at tt and ss against 1.0 %), lock_range_max
(1.84 % at tt, 1.76 % at ss, against 2.5 %) and centring_transistors
(+0.18 % at tt, +0.07 % at ss, against 0.5 %) are met at both corners. The
stretch row (2.0 %) is missed. Each free-running frequency carries up to
0.05 % from the clock leaking in (entry 8), which the printed resolution
does not include. The injector tail's headroom at ss rose from
0.293 V to 0.341 V at the operating point (review bench r4_operating_point
at ss, schematic), because the pair now runs at a third of the current that
sets its gate common mode.

Every clock locks further above the free-running frequency than below it,
and the centring error has the same sign and about half the difference of
the two sides (+0.18 % against (1.544 - 1.194) / 2 = 0.175 % at 1.2 GHz).
So the injection raises the mean frequency of the locked oscillator,
independent of the phase, and the range is centred above the free-running
frequency rather than being narrower on one side. At tt the shift grows
with the clock (0.07, 0.11 and 0.18 % at 0.8, 1.0 and 1.2 GHz), and at ss it
is 0.04 to 0.07 %. Its origin inside the stage was not isolated. It limits the stretch row, because a range
wide enough for 2.0 % below would reach about 2.6 % above at 1.2 GHz.

10. CPU time of the chained bench
---------------------------------

What failed: the chained bench still takes more than the 8 CPU-minutes a
corner planned for it. The attempts are listed in the next table (tt,
schematic, one ngspice thread, this machine shared with other runs).

=======  ======================================================  =============================
attempt  change                                                  result
=======  ======================================================  =============================
1        chained runs, three-lock Adler fit in fine code,        6.8 CPU-minutes for 1.2 GHz
         6-code brackets from the fit, whole slip or a 45 deg    alone (527 ns simulated,
         runaway (MINJ_TAIL 24 um)                               34 runs)
2        edge from the runaway's slowest point, brackets         stopped after about 400 clock
         0.2 of the expected half-range either side              cycles at 1.0 GHz
         (MINJ_TAIL 12 um)
3        pull-ins aimed at the lock point, decay rule for        12.4 CPU-minutes at tt
         locks, 10 deg runaway, midpoint on the tuning line,     (1225 ns simulated in 83
         30 ns start, band window (MINJ_TAIL 8 um)               runs, three of them band
                                                                 starts that were stepped),
                                                                 14.3 at ss
=======  ======================================================  =============================

Cause: ngspice takes about 0.6 CPU-s a simulated nanosecond on this deck
(receiver, bias_dac, ilo and quad_converter, about 285 transistors), and
the time is set by the number of accepted points under the largest step
of 1/50 output cycle, not by the tolerances (reltol 2e-3 and trtol 20 each
saved under 12 %, and a 50 ps step moved the locked phase by 2 deg). The
lock itself relaxes with a time constant of 1 / (2 pi L cos psi) clock
cycles, 9 to 16 cycles for the 1.2 to 1.8 % half-ranges here, and each of
the six to nine settings a clock needs takes three to six of them. The
three clocks then need 290 to 500 ns each, 0.8 GHz the most. Meeting 8
CPU-minutes would need about a third fewer cycles again, for example by
judging locks from the decay alone at every setting, or a deck that
simulates faster. The bench is left at 12 to 15 CPU-minutes a corner.

Two later runs stopped with the faults they found. At ff the upper edge
code from the runaway fell five codes below its bracket, because the line
through the two free-running points misses the larger fine step at the
high codes, and the bench then held a code to two codes of its bracket; it
now holds it to the bracket and takes the bracket's spread. A rerun at tt
with the bracket halving stopped in the Adler fit, because a slip between
the pull-in and the lower lock had moved the record by two half turns; the
fit now removes whole half turns first.

The last run, at ff with all of these changes, stopped at 0.8 GHz on the
upper side after its 8 settings: a runaway from code 178 to 202 passed its
slowest point while the DAC settled, and the halving then found 181 locked
and 184 running away only after two whole slips. The limit is now 12
settings, which has not been run. The same run had finished 1.0 GHz (band
12, lower edge between codes 95 and 101, free-running 1.80 % below half the
clock at 95 and 2.36 % above at 179, where the upper runaway was), so ff has
no figures.

11. Injector tail at 0.4 of ibias_inj
-------------------------------------

What failed: with the tail at a third of ibias_inj (entry 9) the model
bench's locking-range bound fell to 0.96 % at tt and 0.77 % at ss against
the 1.0 % of row model_lock_range, because the bound from the phase
response to one injected period reads about 0.8 of this bench's smaller
side. Fix taken: MINJ_TAIL at 9.6 um in three fingers (0.4 of ibias_inj).
The table gives the injection bench by hand at ss and ff with that tail
(signoff's environment, schematic).

======  =======  ====  ==========  =========  =========  ==========
corner  clock    band  edge codes  below (%)  above (%)  centre (%)
======  =======  ====  ==========  =========  =========  ==========
ss      0.8 GHz  9     92, 177     1.926      2.034      +0.090
ss      1.0 GHz  17    121, 185    1.392      1.616      +0.117
ss      1.2 GHz  23    135, 184    1.098      1.279      +0.117
ff      0.8 GHz  3     112, 197    1.692      2.529      +0.450
ff      1.0 GHz  12    98, 181     2.012      2.206      +0.120
ff      1.2 GHz  19    78, 158     2.100      2.007      -0.034
======  =======  ====  ==========  =========  =========  ==========

The model bench then gave 1.18 % at tt, 0.87 % at ss and 1.21 % at ff, so
the ss bound is still missed, and at ff the upper side at 0.8 GHz reaches
2.53 % against the 2.5 % of lock_range_max. The three tails tried (24, 8
and 9.6 um) show that no single injector current meets both rows: the ss
bound needs about 0.46 of ibias_inj and the ff upper side allows about 0.39.
The gap comes from the range lying further above the free-running frequency
than below (entry 9), which widens the larger side at ff, and from the
model's bound reading low against this bench. The ff run at 0.8 GHz took
its lower edge from a 35-code bracket, so its centring figure carries a
resolution of about 0.8 %.

The tt run of the same bench stopped at 1.0 GHz: the fold of the upper
runaway at code 191, twelve codes beyond the last lock at 179, put the edge
at code 161, inside the lock. A runaway that starts far beyond the edge
passes its bottleneck too fast to show it. The bench now takes the
bracket's middle when a fold lands outside its bracket, and says so. Run
again at tt by hand (`injection.py --corner tt`, schematic, 14.0
CPU-minutes on a loaded machine), it gave the figures below, the upper
edge at 1.0 GHz from the middle of the 179 to 191 bracket.

======  =======  ====  ==========  =========  =========  ==========
corner  clock    band  edge codes  below (%)  above (%)  centre (%)
======  =======  ====  ==========  =========  =========  ==========
tt      0.8 GHz  9     127, 214    1.792      2.142      +0.196
tt      1.0 GHz  18    97, 185     1.618      2.307      +0.360
tt      1.2 GHz  24    96, 166     1.337      1.918      +0.310
======  =======  ====  ==========  =========  =========  ==========

So at tt and ss the rows lock_range, lock_range_max and
centring_transistors are met by hand, and at ff lock_range_max is missed
by 0.03 %.

12. Locking range with the mirrored tails
-----------------------------------------

What failed: after the tail bias rework (ilo entry 14, bias_dac entry 19)
the injector kept 0.4 of ibias_inj, which now follows a chain whose current
is a fixed share of the tail current, and the tt run of this bench
(`injection.py --corner tt`, schematic, 15.4 CPU-minutes) gave 2.72 % above
and 1.61 % below at 0.8 GHz, with a centring error of +0.55 %. The ff run
stopped: with a band step near 5 % and the centre window of the old fine
DAC (codes 106 to 194, sized for a step that grew from 0.04 to 0.07 % over
the codes) no band put 0.4 GHz inside the window.

Fix: the injector tail went to 7.2 um, 0.3 of the 24 um replica, and the
bench's window is now symmetric about the middle code (63 to 192) with the
measured mean step of 0.048 %. The table gives the runs of the settled
cells (`injection.py --corner C`, schematic).

.. list-table:: Locking range with the injector tail at 0.3 of ibias_inj
   :header-rows: 1

   * - corner
     - smaller side
     - larger side
     - centring
     - CPU-minutes
   * - tt
     - 1.41 % (0.8 GHz)
     - 2.24 % (0.8 GHz)
     - +0.41 %
     - 9.2
   * - ss
     - 1.60 % (1.2 GHz)
     - 2.11 % (0.8 GHz)
     - +0.25 %
     - 9.7
   * - ff
     - 0.90 % (0.8 GHz)
     - 3.02 % (0.8 GHz)
     - +1.05 %
     - 16.4

At tt and ss the three rows are met. At ff the range lies well above the
free-running frequency: 3.02 / 0.90 % at 0.8 GHz (band 1), 2.49 / 0.95 % at
1.0 GHz (band 6) and 2.25 / 1.25 % at 1.2 GHz (band 10). The offset of the
range's centre scales with the injector current (at tt it fell from +0.55
to +0.41 % as the tail went from 0.4 to 0.3 of ibias_inj), and at ff and
0.8 GHz it is 0.54 of the half-range. A larger side of at most 2.5 % then
allows a half-range of 1.62 % and a smaller side of at least 1 % needs
2.17 %, so no injector size meets both at ff. The offset grows towards the
low bands, where ff runs its smallest tail currents; its cause was not
isolated in this work. The rows lock_range, lock_range_max and
centring_transistors stay open at ff.

13. CPU time in CI
------------------

What failed: the bench took 9.2, 9.7 and 16.4 CPU-minutes at tt, ss and ff
by hand (entry 12), against the 12 that CI allows a corner. Under `signoff
sim` at ff on a quiet machine it took 12.9 CPU-minutes for 1586 ns in 117
runs.

Cause: at ff the range lies about half its half-range above the
free-running frequency, while the Adler fit centres it there, so the first
settings missed the edges by 15 to 37 codes. The walk then went out in slow
locks close to the edge, and two runaways stepped 28 and 29 codes from a
lock passed their slowest point while the fine DAC settled. Each bracket
was then halved from a slip, which only a whole slip of 100 to 150 clock
cycles could decide. These settings and two extra band starts took about half of
the simulated time. Every chained run also lost the two clock edges next to
its start, so the rate jumped by two or three cycles' drift at every
boundary, which held back the lock decisions.

Fix: the phase record now runs on across runs, the last output cycles of a
run being put in front of the next. Every runaway is visited: the fine DAC
settles with injection off while the free-running frequency is measured,
and injection then starts with the clock aimed at the inside lock's phase.
The phase so starts on the stable branch and passes its slowest point
wherever the code lies, and no bracket is halved from a slip. The first
codes come from the edges of the clock before, weighed 3 to 1 against the
fit, or at the first clock from the corner's process, and so does the
first band. A runaway is called once its rate has risen 20 % and
0.08 deg a cycle above its slowest (twice its slowest before), and a
setting's first run is long enough for the decay rule.

Two errors of the measurement showed on the way and are removed. The clock
leaking through the open injector pulls the free-running oscillator over
each beat against half the clock: at ss, 1.2 GHz, band 27 and code 120 the
frequency over 6 output cycles swung from -1.84 to -2.05 % about a mean of
-1.917 % (150 ns run, schematic), so each side carried up to 0.1 % rather
than the 0.05 % of entry 8. The free-running frequency is now the mean over
the whole output cycles closest to one beat. The edge that a runaway gives
also moves with its distance beyond the edge on the lower side. At tt,
0.8 GHz and band 10, runaways 32, 20, 10 and 6 codes below the edge gave
1.342, 1.381, 1.414 and 1.425 % below, while on the upper side runaways 6
to 32 codes beyond gave 2.223 to 2.244 % above (schematic). A runaway is
therefore placed 12 codes beyond the predicted edge, and one more than 20
codes beyond its edge is run again closer. As a check at ss and 0.8 GHz,
code 189 locks and code 191 runs away when stepped from a lock at 180,
where this bench puts the last locking code at 188, a code or two short,
and entry 12 put it at 193.

Runs: the table gives the runs of this bench under `signoff sim
signoff/sunquad.toml injection` (schematic, three runs at once on this
machine, CPU time of the whole command).

.. list-table:: Locking range and CPU time with visited runaways
   :header-rows: 1

   * - corner
     - smaller side
     - larger side
     - centring
     - CPU-minutes
     - simulated, runs
   * - tt
     - 1.37 % (0.8 GHz)
     - 2.23 % (0.8 GHz)
     - +0.42 %
     - 3.8
     - 964 ns, 37
   * - ss
     - 1.46 % (1.2 GHz)
     - 1.89 % (0.8 GHz)
     - +0.16 %
     - 3.9
     - 1082 ns, 41
   * - ff
     - 0.81 % (0.8 GHz)
     - 3.00 % (0.8 GHz)
     - +1.12 %
     - 5.7
     - 1336 ns, 52

The ss figures moved most from entry 12, the larger side by 0.22 % at
0.8 GHz, where the check above bears out the new edge. At ff the rows
lock_range, lock_range_max and centring_transistors stay open as in
entry 12.

14. Injector pair in triode at the low bands
--------------------------------------------

What failed: every corner locked further above the free-running frequency
than below it, most at ff and 0.8 GHz (0.81 % below, 3.00 % above, entry
13), and the offset grew with the injector current and towards the low
bands.

The cause was isolated with short runs of benches/injection/free_shift.py,
which holds the receiver, bias_dac, ilo and quad_converter at fixed codes
and measures the mean frequency over whole beats. A clock 8 % above and
8 % below twice the free-running frequency pulls the oscillator towards
itself by about the same amount on each side, so the mean of the two runs
is the part of the shift that does not depend on the phase. The table
gives the runs at ff, band 1, fine 128 on the ilo of commit a14e688
(schematic), against 0.407207 GHz with inj_en low and the pins at DC.

=======================================  ==========  ========
run                                      GHz         shift
=======================================  ==========  ========
inj_en high, pins at DC                  0.407260    +0.013 %
inj_en high, clock 0.8796 GHz, 7 beats   0.405694    -0.373 %
inj_en high, clock 0.7493 GHz, 6 beats   0.403566    -0.894 %
=======================================  ==========  ========

Injection with a beating clock therefore lowers the mean frequency by
0.63 %, independent of the phase, while enabling it with silent pins does
nothing. The lock then reaches 0.63 % further on the side where the
oscillator runs fast. The mean drain currents did not move (2.400 uA into
each tail with inj_en low, 2.407 and 2.402 uA beating), so it is neither a
step of the DC current nor a rectified one. With inj_en low and the pins at
DC, an ideal square current of 0 to 4.8 uA at the clock into tail_i, in
antiphase into tail_q, moved the mean frequency by only -0.07 % against an
ideal DC current of the same mean, so a clean second-harmonic current
barely shifts this oscillator.

The waveforms showed the difference. The gates sat at 0.048 V, because
gate_cm was ibias_inj (about 16 uA at ff in band 1) through the 3.4 kohm
of RCM, which put inj_src at 0.60 to 0.62 V while the tails swing from 0.53
to 0.62 V. The pair ran in triode, with each drain current swinging from
-2.8 to +7.3 uA on a 4.8 uA tail with inj_en low, and from -14 to +15 uA
with the clock. It acted as a conductance from tail_i to tail_q, whose
second harmonics are in antiphase, and the clock modulated that
conductance, so its mean changed when the pair switched. At the high bands
gate_cm rose with ibias_inj and the tails fell, so the pair saturated
there (inj_src 0.19 V or more above the tails at ff in band 19).

Fix: RCM_TOP from vdd and RCM (50 and 25 kohm) set gate_cm to a third of
vdd (0.38, 0.40 and 0.42 V at ss, tt and ff), and the replica tail and
replica pair went. gate_cm must lie above the tails' top less a PMOS
threshold, for the pair, and below vdd less the pair's Vsg and the
injector tail's saturation voltage, for the tail. Both bounds move with
vdd, and the pair's Vsg spreads little over the corners, because ss runs
hot and ff cold, so a third of vdd stays inside the window from the lowest
band at ff to the top band at ss. CCM holds gate_cm against the pair's
common-mode kick. On the same deck after the change inj_src sits at
0.869 V with inj_en low and 0.75 to 0.80 V with the clock, above the
tails' top of 0.628 V. The table gives the phase-independent shift before and
after (free_shift.py, clocks 8 % above and below, schematic).

======  =====  ==========  ==========  ==========
corner  band   before      after       pull after
======  =====  ==========  ==========  ==========
ff      1      -0.63 %     -0.04 %     0.23 %
tt      10     -0.24 %     -0.05 %     0.23 %
======  =====  ==========  ==========  ==========

The 0.04 % left comes from the injector tail's output conductance, whose
current rises 2 % (4.585 to 4.683 uA) as inj_src falls by 0.1 V when the
pair switches. The review bench r4_operating_point gives the injector
tail's headroom (Vds less Vdsat over the cycle) as 0.219, 0.149 and
0.293 V at tt, ss and ff, and r5_current_division a share of 0.525 at
0.8 GHz and 0.629 at 1.2 GHz, as before.

The injection bench (`signoff sim signoff/sunquad.toml injection`,
schematic, commit 2a015ed, one corner at a time) then gave the figures in
the next table, with the tail left at 0.3 of ibias_inj. They took 4.50,
5.12 and 4.64 CPU-minutes at tt, ss and ff.

======  =======  ====  =========  =========  ==========
corner  clock    band  below (%)  above (%)  centre (%)
======  =======  ====  =========  =========  ==========
tt      0.8 GHz  10    1.671      1.957      +0.161
tt      1.0 GHz  15    1.670      1.946      +0.140
tt      1.2 GHz  19    1.615      1.844      +0.135
ss      0.8 GHz  18    1.550      1.801      +0.139
ss      1.0 GHz  23    1.525      1.667      +0.103
ss      1.2 GHz  27    1.415      1.575      +0.029
ff      0.8 GHz  1     1.691      1.977      +0.161
ff      1.0 GHz  6     1.633      1.937      +0.188
ff      1.2 GHz  10    1.615      1.866      +0.154
======  =======  ====  =========  =========  ==========

The rows lock_range (1.415 % at least), lock_range_max (1.977 % at most)
and centring_transistors (+0.188 % at most) are met at every corner. The
stretch row (2.0 %) is missed. The sides now span 1.42 to 1.98 %, a ratio
of 1.40 over the corners and clocks, so no tail current puts every side
within the 2.0 to 2.5 % of the plan, and 0.3 of ibias_inj leaves about
equal margins to 1.0 and 2.5 %. Of the +0.03 to +0.19 % of centring error
left, about 0.04 % is the shift above and +0.02 to +0.04 % the
free-running reference of entry 15. The rest was not isolated.

15. Clock with the injector off
-------------------------------

What failed: entries 8 and 13 took the wander of the free-running
frequency near half the clock for the clock leaking through the open
injector. Runs on the fixed ilo (free_shift.py, ff, band 1, fine 128,
inj_en low, clocks 8 % above and below, whole beats, schematic) do not bear
that out. The table gives the shift of each against its own run with the
pins at DC.

=================================================  ==========  ==========
run                                                clock high  clock low
=================================================  ==========  ==========
clock at the pins                                  +0.065 %    +0.016 %
clock at the pins, pair's drains off the tails     +0.060 %    +0.019 %
clock at the pins, receiver on an ideal bias too   +0.081 %    +0.041 %
clock on a lone 1 kohm resistor, pins at DC        +0.043 %    -0.018 %
=================================================  ==========  ==========

With no path through the injector or through ibias_rx the shift stays, and
a clock that reaches nothing gives a pull of the same size, so most of it
comes from the time steps that the clock's edges force on the oscillator,
not from a leak. The bench already takes the free-running frequency over a
whole beat, which removes the pull. The part left (+0.02 to +0.04 %) raises
the free-running reference, and the centring figure with it.

A wider MTIE (4 um for 1 um) was tried against the leak. It cut the
gates' differential swing from 32 to 7.4 mV peak-to-peak with inj_en low
but moved the shifts only to +0.073 and +0.033 %, so MTIE stayed at 1 um.

16. Pin amplitude from the termination
--------------------------------------

What failed: the bench's 2 x 50 ohm source was set for a 100 ohm
termination, which gave 193.3 to 194.3 mV peak-to-peak differential at the
pins at ff, where rppd runs low, and 209.8 to 210.2 mV at ss, against the
200 mV that the locking-range rows name.

Fix: the first free-running run of each clock measures the pins over its
last 10 clock cycles, and the source swing is scaled by 200 mV over that
figure for the rest of the bench (1.0343 at ff and 0.9535 at ss). The
bench prints the pins measured in each clock's pull-in. A first run read
204.6 mV at ss and 1.0 GHz, because the pull-in's first clock cycle still
carried the unscaled pins of the run before, so that cycle is now left out.
In the runs of entry 14 the pins read 199.9 to 200.0 mV at every corner
and clock.

17. Injector tail at 0.4 of ibias_inj
-------------------------------------

What failed: after the pull-ups went to 0.26 um and the converter to twice
its width (quadrature failure notes 8 to 12), 0.6 GHz at ss falls in band
30, and the model's locking range there came to 1.02 % against the 1.0 %
of row model_lock_range (model bench at ss, injector tail 7.2 um). The
transistor sides were 1.43 and 1.64 % at tt, 1.25 and 1.46 % at ss and 1.38
and 1.59 % at ff, with the centre within +0.13 %.

Fix: MINJ_TAIL at 9.6 um, 0.4 of ibias_inj. The injection bench (make
injection on the cells of this commit, schematic) gives a smaller side of
1.86, 1.60 and 1.80 % and a larger side of 2.06, 1.97 and 1.99 % at tt,
ss and ff, with the centre within +0.11 % and the pins at 199.9 to
200.0 mV. The model's locking range is 1.75, 1.37 and 1.60 %.
jitter_injection at ss rose from 13.0 to 14.2 ps in the same model runs,
where the model's injection bandwidth at the 1.2 GHz set is 5.6 MHz against
18.5 to 21.3 at tt and ff; that difference is not traced.
