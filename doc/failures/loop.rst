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
