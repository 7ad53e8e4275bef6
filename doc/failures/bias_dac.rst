=======================================
bias_dac design failures
=======================================

Each entry gives what failed, the cause, the fix and the run that showed it.
Every run is on the schematic, at tt unless a corner is named. The code
sweeps are bias_dac_dc.py, the settling runs bias_dac_settle.py and the
oscillator runs bias_dac_ilo.py.

1. Band chain without cascodes
------------------------------

The first band chain used plain mirrors (L 1u, then 2u) in weak inversion.
The overdrive step was 1.8 % for most codes but 3.1 % at band 7 to 8 and
5.7 % at band 15 to 16. Drain-induced barrier lowering made each copy 30 %
larger than its diode and compressed every increment by about 5 % per stage,
so a bit that entered early in the chain lost more of its ratio than the bits
after it. Input and output cascodes on every stage now hold each copy at its
diode's Vds. Shown by the code sweep and by the stage currents with each band
bit set in turn.

2. Shared output cascode
------------------------

With the extra fingers of a stage joining the main copy under one output
cascode, that cascode carried up to 1.5 times its unit current when the bit was
set, its Vgs rose and the copy lost Vds. The band steps at tt ranged from
1.84 % (band 15 to 16) to 2.76 % (band 7 to 8). Finger counts trimmed to tt
evened the steps to 2.45 to 2.62 %, but at ss the 15 to 16 step came back at
3.45 %. Every extra leg now has its own cascode at the cascode density of the
main copy, and the stage ratios come within 1 % of design (bit 0 gives
2.59 % against 2.60 %, bit 4 gives 50.6 % against 50.8 %). Shown by the stage
currents and the code sweeps at tt and ss.

3. Cascode bias level
---------------------

The chain diodes sit at only about 0.28 V, so the triode device of each
cascode bias stack sets a narrow margin. At 0.5u/2u the input cascodes were in
triode (60 mV across them) and 3 % of each increment was lost. At 2u/2u the
diodes were left with 80 mV and the increments grew by up to 10 %. At 1u/2u
the steps were right at tt, but at ss the input cascodes fell to 40 mV and the
band 15 to 16 step reached 3.7 %. The device is now 1.4u/2u. This entry is
still open at ss, where that step is 3.13 % (inside the 3.6 % of the plan but
above the 2.5 % aimed at). Shown by the code sweeps at tt and ss.

4. Fine sinks at the major carry
--------------------------------

Without cascodes the sink drains followed whichever node they were steered to,
and those nodes were up to 0.4 V apart. The 128-unit sink then carried several
percent less current when steered away from v_fine, and the fine step at code
127 to 128 was -2.8 LSB at band 0 and -6.6 LSB at band 31. A cascode on every
sink and on the sink reference fixed this. Shown by the fine code sweep at
band 16.

5. Floor moving with the band
-----------------------------

The replica floor first carried only the band and fine branch currents, which
double from band 0 to band 31, and the floor rose by 37 mV over the bands. That
added about 1 mV to every band step and made the low band steps near 3 %. A
standing 30 uA from the reference mirror (MPFL) cut the movement to 6 mV at
the time (27 mV now that the dump branch also returns to the floor). Shown by
the code sweep.

6. Fine code settling
---------------------

With the idle sinks steered to the floor, the 128-unit cascode drain swung by
about 0.2 V at every change of the top bit and dumped its charge onto v_fine
(a 30 mV dip at code 128 to 127). The sink gates (1.2 pF of L 4u devices and a
0.34 pF filter) hung on a 0.3 uA diode and crept for over 1 us, and the cascode
bias was kicked by each switching event. Full-scale steps took 60 to 77 ns and
the major carry 34 ns. The idle sinks now draw from dump, a copy of the fine
branch that sits near v_fine. The sinks are L 1u without a gate filter, the
cascode bias has 0.34 pF, and the fine branch current was doubled. At tt a
single-code step now settles in 2.9 ns, the major carry in 5.2 ns and a
full-scale step in 8.4 ns. Shown by the settling runs.

7. Fine share against the oscillator
------------------------------------

With the sinks taking a = 0.85 of the fine current, and the ilo fine tail at
1.2u, the fine step was 0.032 to 0.036 % over the lower half of the codes and
0.054 to 0.063 % over the upper half, a ratio near 2. The fine tail device
works in saturation near its threshold, so its current grows with the square
of its overdrive. At a = 0.5 the ratio fell to 1.2 to 1.3, but the fine range
fell to 7.3 to 8.7 %, short of the 9.9 % the band search needs. The sinks now
take a = 0.30, which keeps the fine device well above threshold, and the fine
range has to come from a wider fine tail. With the final bias_dac and the ilo
cell as it stands (fine tail 1.2u) the fine step is 0.017 to 0.024 % and the
range 4.4 to 5.7 %, below the specification's 0.03 %. With the fine tail
changed to 3u in a scratch copy of the ilo netlist the step is 0.043 to
0.048 % in bands 0 and 16 and the range 11.4 to 11.5 %. This entry stays open
until the ilo fine tail is widened. It is also open at band 31, where the
oscillator runs in the part of its range that flattens against v_band, and the
fine step falls to 0.029 to 0.031 % and the range to 7.6 %.

8. Top of the band range at ss
------------------------------

Constant gm gives 30 % more overdrive at ss (125 C) than at tt. With the first
scale v_band reached 0.97 V at band 31, the band and fine sources were left
with 0.17 V and the top band steps fell to 1.05 %. RA and RF were scaled by
0.78, so v_band now stays at or below 0.91 V at ss and the smallest step there
is 2.15 %. Shown by the code sweep at ss.

9. Start-up time
----------------

Open. From a 100 ns supply ramp the bias currents and v_fine settle 536 ns
after the ramp ends at tt. The band chain starts one stage after another, and
each stage node has about 0.7 pF of gate area fed by 5 uA. Shown by the
settling run.

10. Band step in the loop
-------------------------

Open. In the loop bench at tt the logic writes band 11 over the reset band 16
at 53 ns, and when injection is enabled 37 ns later the oscillator still runs
3.4 % above its target; v_band falls by about 6 mV every 10 ns. At ss (band 16
to 12) the error is 0.4 % and at ff (16 to 7) -0.7 %. The band chain's stage
nodes slew as in the start-up case above. The loop locks from there, but the
sequencer must wait for a band step to settle. Shown by the loop runs.
