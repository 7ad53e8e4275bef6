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

With the band chain fed at 15 uA (note 13) the same bench gives 417 ns at
tt, 476 ns at ss and 364 ns at ff (bias_dac_settle.py, schematic), inside
the 0.5 us of the cold-start budget, and 340 to 498 ns at the crossings
(note 14). Before that, from a 100 ns supply ramp the bias currents and
v_fine settled 536 ns after the ramp ended at tt, because the band chain
starts one stage after another and each stage node has about 0.7 pF of
gate area fed by 5 uA. Shown by the settling run.

10. Band step in the loop
-------------------------

Measured and sped up in note 13, where the wait that the sequencer needs
is given. In the first loop bench at tt the logic writes band 11 over the reset band 16
at 53 ns, and when injection is enabled 37 ns later the oscillator still runs
3.4 % above its target; v_band falls by about 6 mV every 10 ns. At ss (band 16
to 12) the error is 0.4 % and at ff (16 to 7) -0.7 %. The band chain's stage
nodes slew as in the start-up case above. The loop locks from there, but the
sequencer must wait for a band step to settle. Shown by the loop runs.

11. Floor replica and scale for the longer ilo tails
----------------------------------------------------

The ilo band and fine tails went to L 0.26u (ilo failure note 8), so the
floor replica MNR followed (24u/0.26u, twice the band tail). With the old
RA the band range sat too high (band 0, fine 0 at 0.39 GHz at ff and band
31 far into compression at ss). RA, RF and RD were scaled to 0.65 of their
former length, which puts band 0, fine 0 at 0.332 GHz at tt and 0.339 GHz
at ss (bias_dac with ilo, schematic). The smaller RA also shortens the time
constant of v_band with its load.

12. Injector current from the band chain
----------------------------------------

ibias_inj was a fixed 50 uA copy of the reference. It is now MPINJ, a
90u/2u copy of the chain output diode MPD5 (4.5 times its current), giving
31 to 68 uA over the bands at tt in a first sizing at 6 times, then 23 to
51 uA at 4.5 times (operating points at tt, ss and ff). The extra gate area
sits on chain5, the last node of the band chain.

13. Band step settling
----------------------

After the major carry (band 15 to 16) the oscillator overshot by 13.6 % and
took more than 120 ns to come within 0.1 % of its final frequency at tt
(band_settle.py, schematic, chain fed with 5 uA). Bit 4 switches at the
last stage at once, while the lower bits' decrease has to travel through
four mirror stages whose L 4u gates are charged by 5 to 10 uA, so for tens
of nanoseconds the chain gives nearly band 31. The chain feed was raised to
15 uA (MPC 6u), with the cascode bias currents and the triode devices of
the cascode bias scaled to match (MPBN, MNBP 6u, MNBB, MPBB 4.2u) and the
branch copies cut to a third (MPA, MPF, MPDUMP, MPR, MPINJ), so v_band and
v_fine stay where they were. The overshoot is now larger (27 % at tt and
28 % at ss) but decays about three times faster. A single-code step (band
16 to 17, bit 0) moves nothing for about 30 ns, the time the change takes
to pass four stages, and then settles with a time constant near 20 ns.

The table gives the time from the code change until every oscillator cycle
stays within 0.1 % of the final frequency (band_settle.py on the final
schematics, bias_dac and ilo, codes from kit buffers).

.. list-table:: Settling to 0.1 % of frequency
   :header-rows: 1

   * - corner
     - band 15 to 16
     - band 16 to 17
     - fine 128 to 127 and back
   * - tt
     - 112 ns
     - 109 ns
     - 4.3 ns
   * - ss
     - 129 ns
     - 120 ns
     - 4.2 ns
   * - ff
     - 98 ns
     - 100 ns
     - 4.7 ns

A fine step is smaller than 0.1 %, so its figure only shows that the
oscillator follows at once. The sequencer must wait at least 200 ns after
every band write before it counts or enables injection. The chain could be
made faster still by shorter mirror devices, at the cost of matching in
the bit ratios, which was not tried.

14. Corner crossings
--------------------

bias_dac_settle.py was run at the four crossings by
benches/crossings/crossings.py (schematic). The table gives its figures.

.. list-table:: bias_dac at the crossings
   :header-rows: 1

   * - crossing
     - start-up
     - worst fine settling to half an LSB
     - ibias_rx
   * - ss, 1.14 V, -40 C
     - 498 ns
     - 8.8 ns
     - 33.6 uA
   * - ff, 1.14 V, 125 C
     - 340 ns
     - 14.8 ns
     - 83.8 uA
   * - tt supply and temperature, mos ff, res and cap wcs
     - 407 ns
     - 8.1 ns
     - 49.0 uA
   * - tt supply and temperature, mos ss, res and cap bcs
     - 425 ns
     - 5.8 ns
     - 57.8 uA

At fast and hot with low supply the full-scale step from code 129 to 0
takes 14.8 ns to come within half an LSB, above the 12 ns of the plan. The
single-code steps and the major carry take 1.5 to 4.8 ns there. The constant-gm reference gives 0.63 to 1.58 times its tt
current (53 uA) at the two temperature crossings, which the receiver and
the tuning both see; the tuning consequence is ilo failure note 10. Neither
was mended.

15. Output noise
----------------

The jitter estimate finds the noise of v_band and v_fine above every core
device. bias_dac_noise.py gives the output noise at 1 MHz of bias_dac alone,
with the ilo tails of bias_common.py as its load, at band 11, fine 119 (tt,
schematic). It is 63.5 nV/sqrt(Hz) on v_band and 53.8 nV/sqrt(Hz) on
v_fine, below the 197 and 164 nV/sqrt(Hz) of the jitter estimate, which
took them from a .noise of the whole block on the earlier bias_dac. The
difference was not traced, so only the ratios below are used. The largest
sources on v_band are listed in the table.

.. list-table:: Sources of v_band noise at 1 MHz (tt, schematic)
   :header-rows: 1

   * - device
     - noise
     - part
   * - MP2
     - 31.7 nV/sqrt(Hz)
     - constant-gm reference, PMOS diode
   * - MPA
     - 22.8 nV/sqrt(Hz)
     - band branch copy
   * - RA
     - 22.7 nV/sqrt(Hz)
     - band resistor
   * - RS
     - 16.9 nV/sqrt(Hz)
     - constant-gm reference
   * - MP1
     - 16.2 nV/sqrt(Hz)
     - constant-gm reference
   * - MN1
     - 15.1 nV/sqrt(Hz)
     - constant-gm reference
   * - MPC
     - 13.2 nV/sqrt(Hz)
     - band chain feed

Summed over all devices, channel thermal noise gives 44 nV/sqrt(Hz),
flicker 28 nV/sqrt(Hz) and the resistors 28 nV/sqrt(Hz), so at 1 MHz the
line is not mostly flicker, and the reference sets about half of its
power. Three changes were run on a copy of the netlist.

.. list-table:: Attempts on the v_band noise (bias_dac_noise.py, tt)
   :header-rows: 1

   * - attempt
     - change
     - v_band at 1 MHz
   * - 1
     - MPA 8u/2u with RA 2u wide, four times the current in a quarter of
       the resistance
     - 58.6 nV/sqrt(Hz)
   * - 2
     - also CREF 30u by 30u on ref_pgate
     - 57.5 nV/sqrt(Hz)
   * - 3
     - also CBG 30u by 30u on chain5
     - 57.3 nV/sqrt(Hz)

Attempt 1 halves the noise of MPA and RA, as expected, and moves the total
by 0.7 dB, because the reference remains. The capacitors of attempts 2 and
3 work against node impedances of a few kOhm, so their corners stay far
above 1 MHz. The line would need about 10 dB less noise, or the tail 10 dB
less gain per volt, for the 25 ps fallback limit. A filter that reaches
below 1 MHz on the reference gates (an rppd of about 0.5 MOhm with 1 pF)
would push the start-up beyond the 0.5 us budget, and one on v_band would
push the band settling beyond 200 ns. Lower gm / I in the tails halves the
gain per volt (ilo failure note 11, attempt 3) but costs the range. No
change was made to the schematic, and this entry stays open.

16. Reference for the tuning at the crossings
---------------------------------------------

ilo failure note 11 shows that the constant-gm reference cannot give the
oscillator the current it needs at both temperature crossings. A current
set by the source-gate voltage of a PMOS over an rppd resistor was run on
its own as a candidate (a 2u/0.13u PMOS whose Vsg stands across a 60u by
1u rppd, a 32u/0.26u follower and a 1:8 NMOS mirror closing the loop,
build/a1b/ref.py, DC, schematic). It rises for slow devices, as the
oscillator needs, but falls when hot. The table gives both currents
against tt, with a blend of 0.3 of the constant-gm current and 0.7 of the
new one.

.. list-table:: Reference currents against tt (DC, schematic)
   :header-rows: 1

   * - condition
     - needed by the ilo
     - constant-gm
     - Vsg / R
     - blend 0.3 / 0.7
   * - ss
     - 1.21
     - 1.14
     - 0.87
     - 0.95
   * - ff
     - 0.82
     - 0.96
     - 1.10
     - 1.06
   * - ss, 1.14 V, -40 C
     - 1.01
     - 0.63
     - 1.08
     - 0.95
   * - ff, 1.14 V, 125 C
     - 0.79
     - 1.58
     - 0.72
     - 0.98
   * - mos ff, res and cap wcs
     - 0.87
     - 0.92
     - 0.77
     - 0.82
   * - mos ss, res and cap bcs
     - 1.14
     - 1.09
     - 1.29
     - 1.23

With tails that follow the blended current exactly, the code ends of the
present tt range would lie between 0.38 and 0.61 GHz in the worst
conditions (band 0, fine 0 at ff, band 31, fine 255 at ss), which only
just covers the 0.4 to 0.6 GHz of the specification. At slow and cold the
follower's gate came within 40 mV of ground, so the loop is near the end
of its control there. The tails would have to work as current mirrors of
the DAC output instead of behind a floor and RA. A copy built this
way (ilo failure note 11, attempt 4) held the DC tail current within 0.79
to 1.19 of tt, but the oscillator's own f / I still moved by 1.57 times
between tt and ff hot with low supply, and the range at tt fell to 1.63
times. The schematic was not changed, and ilo notes 10 and 11 stay open.

17. Fine carries when hot
-------------------------

With the sink reference at 60 units (entry 18, attempt 1) the tuning bench
at ss read 0.0270 % for the step from fine code 127 to 128 in band 0,
against 0.0363 % from code 0 to 1, and 0.032 % at the same carry in bands 15
and 31. The code sweep at ss put that step at 0.705 LSB in band 0 and 0.859
LSB in band 31, with 0.93 and 0.95 LSB at the 63 and 191 carries. At tt and
125 C the 127 to 128 step was 0.64 LSB, and at tt and 27 C 0.975 LSB, so
the error comes with temperature.

The table gives the current of each sink per unit, all sinks steered to
v_fine, at band 0 and tt, 125 C, with the 60-unit reference.

.. list-table:: Sink current per unit against the mean (tt, 125 C, band 0)
   :header-rows: 1

   * - switches
     - bit 0
     - bit 3
     - bit 5
     - bit 6
     - bit 7
   * - all 0.5u/0.13u
     - 1.0038
     - 1.0027
     - 1.0019
     - 1.0008
     - 0.9985
   * - 0.5u per 8 units from bit 3 up
     - 1.0011
     - 1.0000
     - 1.0000
     - 1.0000
     - 1.0000

At ss and 125 C the 3.3 uA of the 128-unit sink dropped 16 mV across its
0.5u/0.13u switch. v_fine is only 0.31 V at band 0 there, so the sink
cascodes had 28 mV of Vds and worked in triode, and the drop came off the
sink's own Vds. Setting the drain and source areas of every sink and switch
to nearly zero changed no current, so junction leakage is not the cause.

Wider switches on the large bits remove the error, but their channel charge
lands on v_fine at each write and slows the fine settling. The table gives
the smallest and largest fine step of the code sweep at ss over the carries
of bands 0 and 31, and the longest settling to half an LSB at tt
(bias_dac_settle.py), for the switch widths tried with the 59-unit
reference of entry 18.

.. list-table:: Switch widths of the large bits
   :header-rows: 1

   * - switches (MNSF and MNSL)
     - fine steps at ss
     - settling at tt
   * - all 0.5u
     - 0.71 to 1.01 LSB (60 units)
     - 6.59 ns (56 units)
   * - 0.5u per 8 units from bit 3 up
     - 0.99 to 1.03 LSB
     - 8.41 ns
   * - 0.5u per 16 units from bit 4 up
     - 0.99 to 1.02 LSB
     - 7.51 ns
   * - 0.5u per 32 units from bit 5 up
     - 0.98 to 1.02 LSB
     - 7.05 ns

The switches of bits 6 and 7 are now 1u and 2u, the last row. Both large
sinks then see the drop of a 32-unit sink, and bits 0 to 5 carry too little
current for their smaller drop to matter. With the final 58-unit reference
the code sweep gives 0.99 to 1.02 LSB over the same carries at tt, ss and
ff, and the longest fine settling at tt is 7.05 ns. The sink cascodes still
run in triode at ss in the low bands. A lower cascode bias would give them
room, but bias_ncas also serves the band chain (entry 3), so it was left as
it is.

18. Fine step at the top of band 31 at ff
-----------------------------------------

Reference runs of the tuning bench's deck at ff (200 steps a cycle, usual
truncation control) gave 0.0583 % for the band 31 step from code 191 to 192
and 0.0610 % from 254 to 255, above the 0.06 % of row fine_step_max. This
is not a carry error. Along the code the step grows by about 1.2 times in
every band, because the tail current grows faster than linearly with
v_fine, and the fine range is widest at ff. The smallest fine range is at
ss in band 31, where the oscillator flattens, so the fine span is squeezed
between the ff step and the ss range. The sink reference now has 58 units
instead of 56 (MNDAC 8.7u with 58 fingers, MNDC 14.5u at the same cascode
density), which makes every sink 3.4 % smaller. The table gives the tuning
bench runs of the four attempts (schematic, 60 steps a cycle).

.. list-table:: Attempts on the fine span (tuning bench)
   :header-rows: 1

   * - attempt
     - corner
     - fine steps
     - smallest fine range
   * - 1: 60 units, switches all 0.5u
     - tt
     - 0.0368 to 0.0505 %
     - 10.80 %
   * - 1: 60 units, switches all 0.5u
     - ss
     - 0.0270 to 0.0463 %
     - 10.14 %
   * - 1: 60 units, switches all 0.5u
     - ff (band 31, reference runs)
     - 0.0536 to 0.0558 %
     - not run
   * - 2: 59 units, switches 0.5u per 8 units
     - tt
     - 0.0371 to 0.0515 %
     - 10.98 %
   * - 2: 59 units, switches 0.5u per 8 units
     - ss
     - 0.0367 to 0.0471 %
     - 10.34 %
   * - 2: 59 units, switches 0.5u per 8 units
     - ff
     - 0.0409 to 0.0568 %
     - 12.18 %
   * - 3: 59 units, switches 0.5u per 32 units
     - tt
     - 0.0380 to 0.0528 %
     - 11.17 %
   * - 3: 59 units, switches 0.5u per 32 units
     - ss
     - 0.0372 to 0.0487 %
     - 10.12 %
   * - 3: 59 units, switches 0.5u per 32 units
     - ff
     - 0.0417 to 0.0568 %
     - 12.41 %
   * - 4: 58 units, switches 0.5u per 32 units
     - tt
     - 0.0385 to 0.0537 %
     - 11.35 %
   * - 4: 58 units, switches 0.5u per 32 units
     - ss
     - 0.0378 to 0.0493 %
     - 10.31 %
   * - 4: 58 units, switches 0.5u per 32 units
     - ff
     - 0.0420 to 0.0579 %
     - 12.61 %

Attempt 3 ran with a reworked quad_converter, which widened the ss ranges
of bands 0 to 16 and narrowed those of bands 30 and 31, so attempt 4 moved
the span back by one unit. The ss fine range and the ff top step are now
both about 3 % inside their limits, so the fine span cannot move much
either way. A flatter step along the code would need a load on v_fine that
compresses at the top, which was not tried.

19. Mirrored tails on a Vsg-over-rsil reference
-----------------------------------------------

What failed: ilo entries 10, 11 and 13, and entry 16 here. The tails sat
near threshold behind the floor replica and RA, fed from the constant-gm
reference, so the frequency at fixed codes followed a current that rose
with temperature and moved the wrong way at the crossings.

Fix: the chain's feed (MPCV, 0.18 of the reference) now comes from a PMOS
Vsg across a 1100 um by 0.5 um rsil resistor (MV1 to MV6, start-up leak
MVSU), whose current falls about 1.6 times from -40 to 125 C as the ilo's
f / I rises (ilo entry 14). RA, RF, RD, the floor replica and its bias are
gone. The band branch ends in MNBR (5.6u/0.26u) and the fine branch in MNFR
(18u/0.26u), at the tails' length, so each band tail carries 8.6 times the
band branch and each fine tail twice the fine branch. The chain steps by
1.0837 a code (bits 0.0837, 0.174, 0.379, 0.903 and 2.62 of their diodes),
12.1 times from band 0 to band 31, and its switches were widened for the
larger extra currents. The sink reference (MPR) is now 0.117 of the chain
output and MPRC is gone, so 255 sink units take 0.51 of the fine branch in
every band and the fine span holds near 12 %. ibias_inj runs from 6.4 uA
at band 0 to 75 uA at band 31 at tt (4.3 to 49 uA at ss, 9.8 to 113 uA at
ff, DC operating points, schematic). The constant-gm reference still biases
the cascodes and ibias_rx.

The tuning bench meets its six rows at every corner with these cells
(tuning entry 10). The model bench's jitter estimate fell with the lower
tuning gain: 8.2 / 12.0 / 10.7 ps with injection and 90 / 85 / 72 ps in
fallback at tt / ss / ff, from 16 to 20 and 156 to 185 ps (model bench,
schematic block runs), so entry 15 stays open for both rows, with the
fallback row still about 3.5 times over.

20. Settling on the reworked chain
----------------------------------

The band and fine settling of entries 13 and 14 were run again on the
cells of entry 19. band_settle.py now steps band 16 to 8 and back, the
carries 16 to 15 and 15 to 16, bit 0 up and down (16 to 17 and back) and
then fine 128 to 127 and back, with 400 to 500 ns after each band step.
A window now fails unless the mean frequencies of its last two 20 ns spans
agree within 0.025 %, because a first run at tt with the former 150 and
200 ns windows gave 184 ns inside 200 ns with the tail still moving. The
table gives the time until every oscillator cycle stays within 0.1 % of
the final frequency (band_settle.py, schematic, bias_dac and ilo, codes
from kit buffers). The last column is the fast, hot, low-supply crossing
of entry 14 (ff, 1.14 V, 125 C).

.. list-table:: Settling to 0.1 % of frequency on the reworked chain
   :header-rows: 1

   * - step
     - tt
     - ss
     - ff
     - ff, 1.14 V, 125 C
   * - band 16 to 8
     - 196 ns
     - 282 ns
     - 143 ns
     - 254 ns
   * - band 8 to 16
     - 230 ns
     - 331 ns
     - 166 ns
     - 302 ns
   * - band 16 to 15
     - 161 ns
     - 238 ns
     - 130 ns
     - 226 ns
   * - band 15 to 16
     - 220 ns
     - 336 ns
     - 160 ns
     - 308 ns
   * - band 16 to 17
     - 207 ns
     - 302 ns
     - 150 ns
     - 279 ns
   * - band 17 to 16
     - 217 ns
     - 312 ns
     - 157 ns
     - 291 ns
   * - fine 127 to 128
     - 3.1 ns
     - 2.6 ns
     - 1.3 ns
     - 4.1 ns

The fine step (0.044 % at tt) is smaller than the tolerance, so its row
only shows that the oscillator follows at once. The tuning deck's own
settling run (benches/tuning/settling.py, with the receiver and
quad_converter as loads) gives 221, 338 and 161 ns after the 15 to 16
carry and 207, 310 and 149 ns after 16 to 17 at tt, ss and ff, within 3 ns
of band_settle.py. At its former 45 ps time step the cycles at ff
scattered by 0.06 % rms and gave 465 ns, so it now steps at most 20 ps.

The 15 to 16 carry now drives the oscillator 97 % above its final
frequency at tt (96 % at ss, 94 % at ff) 10 to 16 ns after the write,
because the chain spans 12.1 times over the bands and bit 4 acts at the
last stage before the lower bits have left the first. A step of bit 0
moves nothing for 18 to 36 ns and then settles with a time constant of
about 36 ns at tt, 52 ns at ss and 26 ns at ff, against 20 ns at tt before
the rework. So a single step settles almost as late as a carry or a step
of eight. The chain's feed (MPCV) carries 6.1 uA at tt, 3.8 uA at ss,
9.3 uA at ff and 3.9 uA fast, hot and at low supply (DC operating points
at band 16, schematic), against 15 uA before, while the stage devices
kept their L 4u gates. The Vsg-over-rsil current falls when hot, as
entry 19 intends, so the chain is slowest at ss and at the hot crossing.

bias_dac_settle.py gives the fine settling to half an LSB on v_fine, with
the ilo tails of bias_common.py as load, at the three corners and at the
four crossings of benches/crossings/crossings.py. The table gives its
figures (schematic).

.. list-table:: Fine settling to half an LSB and start-up
   :header-rows: 1

   * - condition
     - one code, worst
     - 129 to 0
     - 0 to 255
     - 255 to 128
     - start-up
     - ibias_rx
   * - tt
     - 2.8 ns
     - 6.1 ns
     - 2.7 ns
     - 3.0 ns
     - 564 ns
     - 53.0 uA
   * - ss
     - 5.1 ns
     - 22.0 ns
     - 4.3 ns
     - 11.5 ns
     - 777 ns
     - 60.4 uA
   * - ff
     - 1.9 ns
     - 3.6 ns
     - 2.0 ns
     - 2.1 ns
     - 418 ns
     - 50.9 uA
   * - ss, 1.14 V, -40 C
     - 2.3 ns
     - 3.8 ns
     - 2.3 ns
     - 2.6 ns
     - 479 ns
     - 33.6 uA
   * - ff, 1.14 V, 125 C
     - 5.1 ns
     - 24.6 ns
     - 3.7 ns
     - 12.0 ns
     - 616 ns
     - 83.8 uA
   * - tt supply and temperature, mos ff, res and cap wcs
     - 3.2 ns
     - 8.7 ns
     - 3.1 ns
     - 3.3 ns
     - 587 ns
     - 49.0 uA
   * - tt supply and temperature, mos ss, res and cap bcs
     - 2.3 ns
     - 4.7 ns
     - 2.3 ns
     - 2.6 ns
     - 534 ns
     - 57.8 uA

The full-scale step down misses the plan's 12 ns at ss (22.0 ns) and fast,
hot and at low supply (24.6 ns, 14.8 ns before the rework). A copy of the
ss deck that also wrote the internal nodes shows the cause. The 128-unit
sink's drain nodes swing by 14 to 19 mV at the step and kick the sink
reference (dac_top, -0.77 mV) and the cascode bias (bias_ncas, -1.7 mV)
through the sink and cascode gates. dac_top then recovers with a time
constant near 5 ns, because the sink reference runs on 0.117 of the chain
output (about 1.8 uA at band 16 at ss). At code 0 v_fine sits at 261 mV
at ss and 158 mV fast and hot, where the sink cascodes work in triode
(entry 17), so the sink current follows both disturbances. The start-up
from a 100 ns supply ramp now exceeds the 0.5 us of entry 9 at tt, ss and
at three crossings. Entry 9 traces the start-up to the chain's stage nodes
charging from the feed, which is now lower.

The sequencer's waits count strobes (Sunquad control logic: registers,
section 2), and at a 1.2 GHz forwarded clock a strobe is 13.3 ns. The
table compares them with the worst settling above over tt, ss, ff and the
hot crossing, and gives the reset value that would leave about 25 %
margin on it.

.. list-table:: Sequencer waits against the settling at 1.2 GHz
   :header-rows: 1

   * - wait
     - reset value
     - worst settling it must cover
     - holds
     - reset value with margin
   * - WAIT[7:0], band write and start entry
     - 15 strobes, 200 ns
     - 336 ns (ss, band 15 to 16)
     - at ff only (166 ns), not at tt (230 ns), ss or the hot crossing
     - 32 strobes, 427 ns
   * - LOSS[15:8], band step of one or two
     - 8 strobes, 107 ns
     - 336 ns (ss, band 15 to 16)
     - at no corner (160 ns at ff)
     - 32 strobes, 427 ns
   * - WAIT[11:8], fine write
     - 2 strobes, 27 ns
     - 24.6 ns (ff, 1.14 V, 125 C, code 129 to 0)
     - everywhere, with 2.1 ns to spare at the hot crossing and 4.7 ns at ss
     - 3 strobes, 40 ns

A step of the band check can cross the 15 to 16 carry, so the shorter
band wait must cover it as well, and it saves little over WAIT[7:0]. The
three clk_logic cycles that the sequencer lets pass after a code write are
not counted here. The waits were not changed, and the entry stays open.

21. Two figures for the bias-line noise
---------------------------------------

Entry 15 set 197 nV/sqrt(Hz) on v_band at 1 MHz, from the model bench's
.noise of the whole block (receiver, bias_dac, ilo and converter, core
held), against 63.5 nV/sqrt(Hz) from bias_dac_noise.py, and the factor of
three was never traced. The two figures came from different cells. The
197 was run on the cells of commit b6d3908 (chain fed with 5 uA, RA and
the floor replica at their first scale, ilo tails 4u/0.13u), and the 63.5
on those of commit c38c050, whose rework raised the chain's feed to 15 uA
and scaled RA, RF and RD to 0.65. Both decks were run again on both sets
of cells at band 11, fine 119, tt (schematic), with the core held at the
model run's first instant. The table gives the results.

.. list-table:: v_band and v_fine at 1 MHz, the two decks on the same cells (tt, schematic)
   :header-rows: 1

   * - cells
     - v_band, bias_dac alone
     - v_band, whole block
     - v_fine, bias_dac alone
     - v_fine, whole block
   * - b6d3908
     - 194.0 nV/sqrt(Hz)
     - 196.9 nV/sqrt(Hz)
     - 163.6 nV/sqrt(Hz)
     - 163.7 nV/sqrt(Hz)
   * - c38c050
     - 63.5 nV/sqrt(Hz)
     - 63.7 nV/sqrt(Hz)
     - 53.8 nV/sqrt(Hz)
     - 53.8 nV/sqrt(Hz)
   * - a14e688
     - 29.1 nV/sqrt(Hz)
     - 29.1 nV/sqrt(Hz)
     - 26.2 nV/sqrt(Hz)
     - 26.2 nV/sqrt(Hz)

The decks agree within 1.5 % on every set, so neither the ilo's tails, the
receiver, the held core nor the reading of the noise plot moves the line
noise, and model/noise.py was left as it is. At the model's 1.2 GHz set
(band 19, fine 128) the cells of commit a14e688 give 32.09 and 27.65
nV/sqrt(Hz) in both decks. bias_dac_noise.py now runs at those codes by
default and lists twelve devices.

22. Feed filter and its start-up bypass
---------------------------------------

The chain's feed transistor MPCV now takes its gate from feed_gate, which
RF (rppd, about 3 MOhm) and CF (cap_cmim, about 4 pF to vdd) filter at
13 kHz from vsg_pgate. Band writes do not move this node. A transmission
gate (MNFB, MPFB) shorts RF until a timer (CT, which the supply ramp lifts
and MNT discharges, and two inverters) opens it after the supply rises. Four timer and switch designs were run
(bias_dac_settle.py, tt, schematic, and the model bench at ss).

.. list-table:: Bypass attempts
   :header-rows: 1

   * - attempt
     - result
     - cause and fix
   * - 1: switches 0.3u/0.13u, CT 0.2 pF
     - start-up 1472 ns, v_fine still drifting at 1.5 us
     - CF follows vdd up during the supply ramp and has to be discharged
       to 0.58 V, and the small switches see only 0.6 V of gate drive
       there, so feed_gate was left at 0.69 V; switches made 2u/0.13u
   * - 2: switches 2u/0.13u, CT 0.2 pF
     - feed_gate 6.9 mV from vsg_pgate when the bypass opened (about 300 ns)
     - the reference itself had only just settled, and the rest decays with
       RC, about 12 us; CT raised to 0.4 pF
   * - 3: switches 2u/0.13u, CT 0.4 pF charged by a 0.3u/20u PMOS
     - feed_gate within 20 uV of vsg_pgate when the bypass opens near 500 ns
     - the model bench at ss (commit e03bdde) lost the operating point of
       its -40 C path run at band 25, fine 117 (timestep too small at
       xreceiver.tail_main), which the cells without the timer pass; gmin
       stepping pulls timer towards vss while its operating point is at vdd,
       so the bypass flips during the stepping; tying timer to vdd made the
       same deck converge
   * - 4: CT 0.3 pF to vdd, discharged by a 0.15u/40u NMOS (kept)
     - bypass opens at 480 ns at tt, feed_gate within 30 uV of vsg_pgate;
       the ss model run converges
     - timer rests at vss, where gmin pulls it; the supply ramp lifts it
       through CT, so a supply that rises much slower than 0.4 us leaves
       the filter unbypassed and the feed settles with RC (about 12 us)

The filter alone takes the reference (MV1 to MV6 and RV, 8.8 nV/sqrt(Hz)
of v_band at 1 MHz, 7.6 % of its power at the 1.2 GHz set) down to
0.1 nV/sqrt(Hz), and RF adds 0.9 nV/sqrt(Hz). That moves v_band only from
32.1 to 30.9 nV/sqrt(Hz), because MPCV and the chain's own mirrors carry
most of the rest.

23. Band chain sized for noise
------------------------------

With the reference filtered, the chain's own devices set the line noise,
mostly by channel thermal noise (at 1 MHz, 25.3 of the 32.1 nV/sqrt(Hz) of
v_band, against 14.3 of flicker and 13.5 of induced gate noise). The mirrors
sit near weak inversion (gm / I of 16 to 18 for the NMOS and 11 to 12 for
the PMOS stages), where each device's relative current noise falls only
with its current. The table ranks the leading devices on v_band at 1 MHz,
band 19, fine 128 (bias_dac_noise.py, tt, schematic), before on the cells
of commit a14e688 and after on the kept design (commit b2c2e8a).

.. list-table:: v_band noise at 1 MHz by device
   :header-rows: 1

   * - before
     - nV/sqrt(Hz), share
     - after
     - nV/sqrt(Hz), share
   * - MNBR
     - 11.6, 13.1 %
     - MNBR
     - 11.6, 28.6 %
   * - MPCV
     - 10.5, 10.7 %
     - MPA
     - 6.7, 9.4 %
   * - MPD1
     - 9.4, 8.5 %
     - MPCV
     - 6.2, 8.2 %
   * - MPO3
     - 9.1, 8.0 %
     - MPD1
     - 5.9, 7.3 %
   * - MPD3
     - 8.9, 7.8 %
     - MPO3
     - 5.6, 6.5 %
   * - MND0
     - 8.4, 6.9 %
     - MPD3
     - 5.6, 6.5 %
   * - MPO1
     - 8.0, 6.3 %
     - MND0
     - 5.3, 5.8 %
   * - MNO0
     - 7.8, 5.9 %
     - MPO1
     - 5.0, 5.3 %
   * - MND4
     - 7.7, 5.7 %
     - MNO0
     - 4.8, 5.0 %
   * - MPA
     - 6.7, 4.3 %
     - MND4
     - 4.7, 4.6 %
   * - MV1, MV3, MV6, MV5, RV, MV4
     - 8.8 together, 7.6 %
     - reference and RF
     - 0.9 together, 0.2 %

The chain's feed was raised three times (MPCV 5.4u/1u, about 18 uA at tt)
and every chain device, cascodes and switches included, was given three
times its width, so each node keeps its voltage and each bit its ratio. MPD5
grew with the chain, so the output copies (MPA, MPF, MPR, MPDUMP, MPINJ)
keep their currents. The table gives the attempts (band 19, fine 128, tt,
schematic; power is bias_dac's supply current at those codes).

.. list-table:: Chain attempts, filter in place
   :header-rows: 1

   * - attempt
     - v_band at 1 MHz
     - v_fine at 1 MHz
     - power
     - start-up
   * - 0: filter alone
     - 30.9 nV/sqrt(Hz)
     - 26.6 nV/sqrt(Hz)
     - 0.405 mW
     - not run
   * - 1: chain twice, L 4u (MPCV and MV6 at L 2u)
     - 23.8 nV/sqrt(Hz)
     - 20.3 nV/sqrt(Hz)
     - 0.467 mW
     - not run
   * - 2: chain three times, L 4u
     - 20.9 nV/sqrt(Hz)
     - 17.6 nV/sqrt(Hz)
     - 0.562 mW
     - 647 ns at tt, 915 ns at ss
   * - 3: chain four times, L 4u (MPCV and MV6 at L 2u)
     - 19.4 nV/sqrt(Hz)
     - 16.2 nV/sqrt(Hz)
     - 0.613 mW
     - not run
   * - 4: chain three times, mirrors at L 2u and 1.5 times their width
     - 21.7 nV/sqrt(Hz)
     - 18.2 nV/sqrt(Hz)
     - 0.562 mW
     - 431 ns at tt, 662 ns at ss, 290 ns at ff
   * - 5: as 4, NMOS mirrors 1.875 times their width (kept)
     - 21.7 nV/sqrt(Hz)
     - 18.3 nV/sqrt(Hz)
     - 0.563 mW
     - 438 ns at tt, 668 ns at ss, 296 ns at ff

Attempt 1 moved MV6 and MPCV to L 2u for flicker, which cut the feed by
6 % through the ratio of unequal lengths, so MPCV stays at MV6's 1u.
Attempt 3 passes the 0.6 mW budget at the 1.2 GHz codes for 0.6 dB.
Attempt 2 delayed the start-up, which runs stage by stage (about 50 ns
each) while the stage current charges 4u gates, and CF added about 80 ns
at the reference. At L 2u each stage has half the gate area per unit of
current, so the start-up and the band settling are faster than before the
rework, for 0.3 dB of noise, mostly flicker of the shorter mirrors.

Attempt 4 kept the stage ratios at tt and ff within 0.3 %, but at ss the
chain's output fell 2.4 % at band 0 and 1.7 % at band 31 against the L 4u
chain (DC operating points, schematic). At ss the input cascodes work in
triode (entry 3), the diodes sit 50 to 60 mV below their copies in Vds,
and the gain that this mismatch gave each NMOS stage fell from 2.8 to 2.1
% at L 2u. The oscillator ran 1.2 % slower at ss, the model bench chose
other codes, and cold_start at ss rose from 18.5 to 20.6 us (model bench,
commit ed570fc, schematic block runs), past its 20 us limit. NMOS mirrors
1.25 times wider (attempt 5) bring the chain's output within +0.3, -0.3 and
+0.3 % of the L 4u chain at tt, ss and ff over bands 0, 16 and 31, and
cold_start at ss back to 18.2 us.

24. Bias-line noise after the filter and the chain rework
---------------------------------------------------------

The table compares the cells of commit a14e688 with the kept design
(entries 22 and 23) at each corner's 1.2 GHz set of the model bench (tt
band 19, ss band 27, ff band 10, fine 128), on the schematic. The line
noise is at 1 MHz, from bias_dac_noise.py and from the model's whole-block
deck, and the phase noise is the model's estimate at 1 MHz offset from a
0.6 GHz output.

.. list-table:: Bias lines and phase noise at the 1.2 GHz set
   :header-rows: 1

   * - figure
     - tt, before
     - tt, after
     - ss, after
     - ff, after
   * - v_band, bias_dac alone / whole block
     - 32.1 / 32.1 nV/sqrt(Hz)
     - 21.7 / 21.8 nV/sqrt(Hz)
     - 31.8 / 31.8 nV/sqrt(Hz)
     - 15.7 / 15.7 nV/sqrt(Hz)
   * - v_fine, bias_dac alone / whole block
     - 27.7 / 27.7 nV/sqrt(Hz)
     - 18.3 / 18.3 nV/sqrt(Hz)
     - 26.9 / 26.9 nV/sqrt(Hz)
     - 13.2 / 13.2 nV/sqrt(Hz)
   * - source bias_dac
     - -79.1 dBc/Hz
     - -82.3 dBc/Hz
     - -81.8 dBc/Hz
     - -83.4 dBc/Hz
   * - total
     - -79.0 dBc/Hz
     - -82.0 dBc/Hz
     - -81.6 dBc/Hz
     - -83.0 dBc/Hz
   * - jitter_injection, worst of three sets
     - 8.24 ps
     - 7.98 ps
     - 9.42 ps
     - 8.59 ps
   * - jitter_fallback, worst of three sets
     - 90.2 ps
     - 72.9 ps
     - 61.7 ps
     - 59.5 ps

At ss the lines before the rework gave -78.1 dBc/Hz from bias_dac and
-78.0 in total at the same set, and 12.0 ps with injection. The free-running
phase noise misses the -86 dBc/Hz aimed at by 4 dB at tt, and the bias
lines still set it. After the filter the line noise is the chain's and the
tails' own diode's: MNBR alone gives 11.6 of the 21.7 nV/sqrt(Hz) on v_band
and MNFR 6.8 of the 18.2 on v_fine at tt. Even with the chain and MPA
silent, v_band would fall only 5.4 dB, and the lines would stay about 6 dB
above the other sources (-93.9 dBc/Hz together at tt), so the rest has to come
from MNBR and MNFR sized with the ilo's tails, or from a lower gain from
line to frequency in the ilo. The fine DAC has no reference of its own
that band writes leave alone (its branch and its sink reference both copy
chain5), so it is filtered through the feed, with the band chain.

The two lines share the chain, so their noise is largely correlated, while
the model adds them as independent sources. The bias_dac source could then
be up to 2 to 3 dB above the figures here, if both gains have the same
sign. The model now takes both lines in one .noise, weighted by their
gains into the tails, which put the bias_dac source 1.2 dB higher at tt.

The faster chain settles after a band step, to 0.1 % of frequency, within
72 ns at tt, 160 ns at ss and 55 ns at ff (band_settle.py,
slowest of the six steps, against 230, 336 and 166 ns before), so the
band waits of 200 ns and 107 ns at a 1.2 GHz clock hold at tt and ff. At
ss the 200 ns wait holds, and single steps take 95 to 101 ns, but the 15
to 16 carry and the step of eight take 160 ns, past the 107 ns wait. The
start-up takes 438, 668 and 296 ns at tt, ss and ff (564, 777 and 418
before), still above 0.5 us at ss. The full-scale fine step from code 129
to 0 at ss settles in 22.6 ns (22.0 before). bias_dac draws 0.563 mW at
the tt 1.2 GHz codes (0.405 before) and 0.978 mW at band 31 (0.673
before), within the 0.6 mW budget at the 1.2 GHz codes only.

25. Chain mirrors toward strong inversion
-----------------------------------------

The chain's mirrors were moved toward strong inversion at the same current,
to lower each tail's relative channel noise. Fingers were removed in whole
thirds so that the finger width and the bit ratios stay as they are. The
line noise is at 1 MHz at band 19, fine 128 (bias_dac_noise.py, tt), the
chain output is MPA's current against the design of entry 24 (DC operating
points at bands 0, 19 and 31, fine 128), and the band step is the time for
v_band to come within 0.1 mV after band 16 to 17 and 15 to 16 on
bias_dac alone at ss (98 and 161 ns on the design of entry 24, which
tracks the oscillator's settling in make settling within 5 ns). The table
gives the attempts (schematic).

.. list-table:: Attempts on the chain's inversion level (21.7 and 18.3 nV/sqrt(Hz) before)
   :header-rows: 1

   * - attempt
     - v_band, v_fine at 1 MHz
     - result
     - cause and fix
   * - 1: every chain mirror at L 6u and a third of its fingers (same
       gate area), output copies at L 4u and half their fingers
     - 17.2, 14.1 nV/sqrt(Hz)
     - NMOS mirrors 43 to 84 mV in triode at tt, chain output 4.4 % low
       at tt
     - gm / I fell to 7.6 (NMOS) and 3.9 (PMOS), and the cascode bias
       leaves no room for the larger Vdsat; dropped
   * - 2: NMOS stages 0 and 2 at L 6u, stage 4 at L 3u, PMOS stages at
       L 4u, output copies at L 4u with all fingers, MNBB at L 4u and
       MPBB at L 3u to lift the cascode bias, MPCV 5.64u (commit 08c8b03)
     - 18.2, 15.0 nV/sqrt(Hz)
     - model bench at tt: -84.6 dBc/Hz in total and -84.9 from bias_dac
       at the 1.2 GHz set, jitter_injection 6.12 ps, jitter_fallback
       47.5 ps, cold_start 17.4 us; tuning rows met at ss, tt and ff;
       but band settling at ss 174 ns for the slowest step (160 before)
       and 150 to 160 ns for one band (95 to 101 before)
     - each stage kept its gate area at a third of its gm, so its pole
       fell about 2.5 times and a one-band step outlasts the 107 ns wait;
       the model run at ss was stopped after 9 minutes in its -40 C path run;
       dropped
   * - 3: as 2, with MV6 and MPCV at L 3u (MPCV 6.1u)
     - 17.6, 14.5 nV/sqrt(Hz)
     - chain output within 1.5 %
     - not run further, as 2 was dropped
   * - 4: as 3, output copies at L 6u
     - 17.4, 14.3 nV/sqrt(Hz)
     - chain output 6.9 % low at band 31 at tt and 11.1 % at ss
     - MPD5's larger Vsg puts MNC4 in triode; dropped
   * - 5: as 3, PMOS stages at L 6u
     - 17.2, 14.1 nV/sqrt(Hz)
     - chain output 4.2 % low at band 31 at ss, PMOS mirrors 37 to 76 mV
       in triode at ff
     - no headroom; dropped
   * - 6: as 3, MNDAC and the sink units at L 2u
     - 17.6, 14.3 nV/sqrt(Hz)
     - 0.2 nV/sqrt(Hz) on v_fine
     - not worth the sink cascodes' headroom; dropped
   * - 7: every chain mirror at a third of its fingers, L 2u, MV6 and MPCV
       at L 3u, bias as in 2
     - 19.7, 16.4 nV/sqrt(Hz)
     - band steps 70 and 142 ns
     - a smaller gate area keeps the poles, and flicker of the chain is
       small at 1 MHz (MNBR gives 9.3 of its own 11.6 nV/sqrt(Hz) as
       flicker); kept as the basis of 8
   * - 8: as 7 at L 3u, stage 4 at L 2u (commit 20d186a)
     - 18.9, 15.7 nV/sqrt(Hz)
     - band steps 90 and 66 ns; model bench at tt: -83.8 dBc/Hz in total,
       -84.1 from bias_dac; but the full-scale fine step at ss settles in
       29.6 ns (22.6 before, fine wait 27 ns) and the start-up at ss takes
       750 ns (668 before)
     - the lifted bias_ncas also biases the sink cascodes MNFC and MNDC
       (25.3 ns with MNBB at L 2u), and MV6 at L 3u adds 80 ns to the
       start-up (670 ns at L 1u); dropped
   * - 9: as 8 with the cascode bias of entry 24
     - 18.9, 15.7 nV/sqrt(Hz)
     - chain output 4 to 6 % low at ss
     - the NMOS mirrors lose the gain of entry 23 at ss; dropped
   * - 10: PMOS stages only, a third of their fingers at L 3u, MPBB at
       L 3u (kept)
     - 20.5, 17.1 nV/sqrt(Hz)
     - chain output within 0.7 % at every corner, band steps 97 and
       103 ns, fine step and start-up as before
     - see entry 26
   * - 11: as 10, NMOS stages at a third of their fingers, L 2u
     - 19.9, 16.7 nV/sqrt(Hz)
     - chain output 7 % low at band 0 at ss, fine step 25.5 ns at ss
     - without a lifted cascode bias the NMOS mirrors run into triode;
       dropped
   * - 12: as 10, NMOS stage 0 alone at a third of its fingers
     - 20.2, 16.9 nV/sqrt(Hz)
     - chain output 2.8 % low at ss
     - too little for the shift; dropped
   * - 13: as 10, MV6 and MPCV at L 2u (MPCV 5.7u)
     - 20.0, 16.7 nV/sqrt(Hz)
     - start-up at ss 702 ns
     - slower start-up; dropped
   * - 14: as 10, output copies at half their fingers
     - 20.2, 16.9 nV/sqrt(Hz)
     - MNC4 93 mV in triode at band 31 at ss, chain output 2.9 % low at
       band 31 at ff
     - dropped

The NMOS mirrors need a higher cascode bias to leave their diodes in
saturation at a gm / I below about 12, and bias_ncas is shared with the
fine DAC's sink cascodes, whose settling it slows. A cascode bias of the
chain's own would let the NMOS stages follow attempt 8.

26. Bias-line noise with the PMOS stages in stronger inversion
--------------------------------------------------------------

Attempt 10 of entry 25 was kept. The PMOS stages' diodes, copies and bit
fingers (MPD1, MPO1, MPE1, MPD3, MPO3, MPE3) keep a third of their fingers
at L 3u, so their gm / I falls from 11.8 and 12.6 to 6.1 and 6.6 at
band 19, fine 128, tt, and MPBB at L 3u lowers bias_pcas to keep the
diodes in saturation. The NMOS stages, the feed and the output copies are
as in entry 24. The table compares the kept design with entry 24 at each
corner's 1.2 GHz set of the model bench (tt band 19, ss band 27, ff
band 10, fine 128), on the schematic (model bench under signoff sim,
commit 55faf5a).

.. list-table:: Bias lines and phase noise at the 1.2 GHz set
   :header-rows: 1

   * - figure
     - tt, before
     - tt, after
     - ss, after
     - ff, after
   * - v_band at 1 MHz, bias_dac alone
     - 21.7 nV/sqrt(Hz)
     - 20.5 nV/sqrt(Hz)
     - 29.6 nV/sqrt(Hz)
     - 15.1 nV/sqrt(Hz)
   * - v_fine at 1 MHz, bias_dac alone
     - 18.3 nV/sqrt(Hz)
     - 17.1 nV/sqrt(Hz)
     - 25.0 nV/sqrt(Hz)
     - 12.6 nV/sqrt(Hz)
   * - source bias_dac
     - -82.3 dBc/Hz
     - -83.3 dBc/Hz
     - -82.3 dBc/Hz
     - -84.8 dBc/Hz
   * - total
     - -82.0 dBc/Hz
     - -83.1 dBc/Hz
     - -82.1 dBc/Hz
     - -84.5 dBc/Hz
   * - jitter_injection, worst of three sets
     - 7.98 ps
     - 8.35 ps
     - 10.9 ps
     - 7.22 ps
   * - jitter_fallback, worst of three sets
     - 72.9 ps
     - 56.0 ps
     - 63.0 ps
     - 50.8 ps
   * - cold_start
     - not recorded
     - 17.4 us
     - 18.4 us
     - 17.7 us

The free-running phase noise still misses the -86 dBc/Hz aimed at, by
2.9 dB at tt. The remaining line noise is mostly the tails' own diodes
and the parts this rework left alone: MNBR gives 11.6 of the 20.5
nV/sqrt(Hz) on v_band (9.3 of it flicker), MPA 6.7, and the NMOS stages
3.6 to 4.2 each. jitter_injection at tt rose from 7.98 to 8.35 ps while
the oscillator's share fell, because the bang-bang dither of the model
run changes with the codes that the logic picks. cold_start at ff fell
from 19.9 to 17.7 us. At ss the total rose from -81.6 to -82.1 dBc/Hz, but
jitter_injection rose from 9.42 to 10.9 ps, past its 10 ps limit, at the
1.0 GHz set: the model's locking range there came out at 1.24 % and its
injection bandwidth at 6.6 MHz, so the oscillator's share with injection
is 10.7 ps. The chain output at ss moved by less than 0.7 %, so the codes
that the logic settled on, not the line noise, set this figure; it was
not traced further.

The tuning rows are met at every corner (tuning bench under signoff sim,
commit 55faf5a): range_low 0.2259, 0.1656 and 0.3365 GHz and range_high
0.974, 0.675 and 1.415 GHz at tt, ss and ff, fine_step_max 0.0520, 0.0512
and 0.0503 %, and fine_range 11.42, 11.22 and 11.20 %. At ss the design
of entry 24 gives 0.1662 and 0.6777 GHz on the same bench.

After a band step the oscillator settles to 0.1 % of frequency at ss
within 106 ns for the slowest of the six steps (band_settle.py, against
160 ns before), and every step now falls within the 107 ns wait at a
1.2 GHz clock. In make settling at ss the 15 to 16 carry takes 99.5 ns
(157.6 before), the 16 to 17 step 93.3 ns (93.6), and the one-code fine
steps 6.1 and 3.8 ns (6.0 and 3.5). The full-scale fine step from code
129 to 0 settles in 5.85, 22.8 and 3.60 ns at tt, ss and ff (5.85, 22.6 and
3.60 before), and the start-up takes 440, 670 and 297 ns (438, 668 and 296
before). bias_dac draws 0.560 mW at the tt 1.2 GHz codes (0.563 before).

27. Fixed-code frequencies without the top's loads
--------------------------------------------------

bias_dac_ilo.py loads each oscillator output with 15 fF, not with
quad_converter as in the top. Its band 16, fine 128 ran at 0.515 GHz at tt,
0.362 at ss and 0.728 at ff (ilo entry 14), where the model's block runs
with the converter in place give 0.4675 GHz at tt (make model-bench on
commit 7842917) and 0.3366 and 0.6953 GHz at ss and ff (make
cold-start-sweep on the same commit), 4.5 to 9.2 % lower. The README's row of
band 16 against temperature, made on that bench, is withdrawn, since the
tuning bench's table already gives the band ends with the top's loads. The
crossing runs use the same deck, so their range ends read high by about as
much; each still reaches beyond 0.4 and 0.6 GHz by more than that.
