.. ===========================================================================
.. loop.rst   Failure notes of the whole transistor loop
.. ===========================================================================

loop: failure notes
===================

The runs below are the loop bench (benches/loop/loop.py) at tt on the
schematic, while the whole loop was first brought up.

1. Frequency measure on two nodes
---------------------------------

The first code search measured the free-running period with ngspice's
``meas ... when v(osc_ip)=v(osc_in)``, which failed on every run and left no
value. The bench now writes the two outputs and takes the frequency from the
interpolated zero crossings of their difference with sunquad.measure.

2. Start from zero with uic
---------------------------

The first whole-loop run started every node at zero with ``uic``. The bias
reference took about 250 ns to start, the oscillator ran only after that, and
the logic wrote its first register at 459 ns, so 500 ns of simulation held
no gate release or injection at all. It cost 31 CPU-minutes.

3. Initial conditions from the block run
----------------------------------------

Node voltages from the free-running block run's operating point were then
given as ``.ic`` with ``uic``. The PSP devices' internal nodes cannot be named
in ``.ic`` and still start at zero, so the first time step kicked v_fine to
1.85 V and the constant-gm reference into its off state; rx_p and rx_n sat at
1.19 V with no tail current, ref_cmos never toggled and no strobe came. The
same happened in the smaller free-running deck, which showed the cause.

4. Operating point of the whole loop
------------------------------------

Without ``uic`` the operating point of the whole deck failed gmin and source
stepping, because the TSPC dividers' dynamic nodes have no DC path, and the
fallback transient ramp ran for over five minutes. A short pseudo-transient
operating point (``.options optran 1 1 1 100p 4n 0``) converges, with the
receiver, bias and oscillator at their operating points and ref_cmos
toggling from the first cycle. The loop deck uses it, with an ``.ic`` on one
oscillator output to start the oscillator at once.

5. Run length
-------------

With gate release at the tenth clk_logic cycle, 130 ns of settling and 220
cycles of hold, the run was 500 ns, about 30 CPU-minutes. The register
writes now start two cycles after reset release, the gate opens at the fourth
cycle and injection at the sixth, and the hold is 210 forwarded-clock cycles.

6. Band write lost in the reset synchroniser
--------------------------------------------

The bench wrapper wrote the band register on the second falling edge of
clk_logic after reset release. In ngspice the clock's phase put the capturing
rising edge on the edge where the logic's reset synchroniser released, so the
write was lost and the band stayed at its reset value 16 while the fine and
trim writes took effect. At ss the oscillator then ran 7.7 % above half the
forwarded clock, beyond the locking range, and the loop never locked; at tt
it ran 5 % low and injection still pulled it in. A plain Icarus run with the
other clock phase had not shown it. The first write now waits for the third
falling edge, and an Icarus run with either starting phase shows all codes
written.

7. Sign-off time-out at tt
--------------------------

In CI the loop bench at tt had not finished after its 90-minute time-out,
while ss and ff had; run by hand the bench took about 40 CPU-minutes a corner.
Most of that went into the operating point, not the transient. With the
logic in d_cosim, ngspice solves the analog operating point, lets the logic
react, and solves again until no event output changes. The clocks and the
logic's cycle counter changed on every pass, and each pass that failed its
Newton step ran gmin stepping, source stepping and the pseudo-transient again.
A 1 ns test run of the old deck spent over 25 minutes there. XSPICE also
lowers trtol to 1, which costs a quarter more time points than the default.

The deck now solves the operating point once (``.options noopalter``). A
first run of the same analog top, with the logic's outputs held at their
reset values by sources, gives every node voltage in about 35 s; these
go to the loop as ``.nodeset``, and the loop's own operating point is one
Newton step and a 4 ns pseudo-transient (``optran 1 0 0``), about 10 s. A
``.nodeset`` alone is needed: without it the pseudo-transient starts from a
failed Newton step and stops with time step too small. ``set xtrtol=7``
restores the usual trtol, and the largest step is 25 ps (67 steps an output
cycle). The whole-loop transient costs about 2.3 CPU-seconds a nanosecond.

8. Free-running frequency measured too early
--------------------------------------------

The code search measured the free-running frequency from 12 to 30 ns after
the operating point. At tt, band 11, fine 117 this gave 0.6003 GHz, while
an 80 ns run showed the frequency falling from 0.6016 GHz in the first cycles
to 0.5993 GHz with a time constant of about 15 ns, as the bias and tail
filters move from the stopped oscillator's operating point to the running
one. The search now measures from 35 to 55 ns, within 0.02 % of the settled
value. The step size also moves the frequency by about 0.02 % between 20 and
25 ps, so the block runs use the loop run's largest step.

9. Start phase
--------------

The oscillator free-runs until injection enable, so its phase there was set
by the free-running error and came out at -46 to -6 deg of the output from
the lock point. The run now pauses when inj_en rises, measures the
oscillator's phase against the forwarded clock, and delays the forwarded
clock so that the oscillator stands 90 deg of the output from the lock point
of a block run with injection at the same codes. 90 deg is the largest error
a second-harmonic lock can start from, because the lock points are 180 deg
apart. The tracking loop then moves the locked phase towards the detector's
zero, because trim stays at its reset value, so the error measured against the
final phase differs from 90 deg (-82, -90 and 75 deg at tt, ss and ff). With a
40 ns settle the ff run held lock for only 167 cycles: injection pulled the
phase in within 15 ns, but the tracking loop's tail took another 60 ns to come
within 5 deg. The settle before the hold is now 100 ns, and ff holds 234
cycles.
d_cosim reports a time reversal once in the ss run, where ngspice rejected a
step after the logic had moved on; the logic's writes all landed as listed.
