.. ===========================================================================
.. injection.rst   Failure notes of the injection bench
.. ===========================================================================

injection: failure notes
========================

The injection bench (benches/injection/injection.py) runs the receiver,
bias_dac and ilo, loaded by quad_converter, from a 2 x 50 ohm source at 200 mV
peak-to-peak differential at the pins. At each forwarded clock it finds the
band and a first fine code, fits Adler's relation to the locked phase at two
clock detunings and two fine codes, and then runs just inside and just
outside each predicted edge, in clock frequency and in fine code. All runs
below are on the schematic. None is extracted and none comes from the model.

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
