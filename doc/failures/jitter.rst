.. ===========================================================================
.. jitter.rst   Block runs of the model and the jitter estimate
.. ===========================================================================

jitter: block runs and phase-noise estimate
===========================================

model/blocks.py measures the model's parameters at one corner
(``measure_blocks``), and model/noise.py estimates the free-running phase
noise by source. Every figure below comes from schematic block runs, made
by the model bench (model/bench.py, run folder build/model/CORNER) or by
benches/jitter/block_runs.py (build/jitter/) on the leaf netlists as they
stood at the time of the runs. Phase noise and jitter are estimates
from simulated sensitivities and device noise, because ngspice has no
periodic noise analysis and its devices are silent in a transient.

1. Block runs
-------------

The runs of one corner are listed below with their CPU time in the model
bench's last sign-off run at tt (build/model_f/final3_tt, one ngspice
thread each, on this machine while other runs shared it).

=====================  ==============================================  ========
run                    content                                         CPU, s
=====================  ==============================================  ========
free-running, 8 runs   receiver, bias_dac, ilo, quad_converter; seven  100
                       at the corner, one at -40 C
phase response, 3      the same with inj_en high, 17 single periods    108
paths, 1               the top with inj_en low at the corner's         36
                       temperature: receiver, div16, delay_trim,
                       detector on the running taps, div8
delay_trim             4 codes, one instance each, kit inverters       14
ISF                    30 charge kicks, ilo and quad_converter         23
.noise, 3 sets         8 held operating points, 2 sense nodes          15
bias-line noise, 3     v_band and v_fine .noise, receiver once         13
settling               bias_dac with the core held, 300 ns             12
total                                                                   321
=====================  ==============================================  ========

The code search is one survey for all three frequencies. It runs band 16 at
fine 128, then for each target, farthest first, the band that the measured
bands predict, until one lies within one band step of the target. Log
frequency is interpolated between the measured bands that bracket the
target. One more run, fine 64 in the band of the 1.0 GHz set, gives the fine
step, which serves every band. The model takes the codes nearest each target
from its own tuning table, and each set keeps its measured band at fine 128
for the phase response. A free-running run lasts seven cycles after 4 ns
and fits the cycle frequencies with a settling exponential, because the
oscillator's start disturbs the tail, which recovers with a time constant of
about 15 ns. The fit from 4 ns gives the frequency of an 80 ns run within
0.02 %. Runs whose estimate comes from a code already run are stepped for
a frequency 1.1 times above the estimate, the first ones for 1.25 times.

The path runs start the forwarded clock at the common mode, so ref_cmos
toggles from the first cycle. They halt at a strobe edge once clk_logic has
had eight oscillator cycles to follow a tap edge. A run at the other end of
the temperature range holds codes from a short free-running search at that
temperature, because the codes that the tracking loop holds move with the
oscillator's drift (model failure notes 12 and 14). It is made only when
both ends have codes within 1 % of 0.6 GHz. A corner between -40 and 125 C
(tt) then takes its own delays by linear interpolation in temperature
between the two runs, and otherwise from a run at its own temperature.
delay_trim is measured on the second div_ref edge, because the first pulse
after power-up came out 365 ps slow at code 0 and 190 ps slow at code 128.
Its table is shifted so that code 128 matches the delay in the path run,
where div16 drives it.

The settling run holds the oscillator core at one point of its cycle, so
the bias DAC drives the real tail gates without an oscillating run. The
frequency error is the departure of v_band and v_fine through the tuning
gains of section 3, and the settling time runs to the last sample outside
0.1 % of the frequency. The band window is 250 ns and is doubled once when
the band needs more than 0.8 of it.

2. Phase response
-----------------

The phase response is taken in one transient per forwarded-clock frequency,
at the codes whose free-running frequency is nearest f_ref / 2. inj_en stays
high, the pins rest at the common mode, and 17 single reference periods
arrive 2.19 output cycles apart. Each period lands a golden fraction (0.382)
of 180 deg later in the output cycle than the last, so the offsets stay
spread although every period moves the oscillator. The shift of each period
is the step between straight-line fits of the zero crossings before it and
from half a cycle after it. The first period only leads in, because the
crossings before it still carry the oscillator's start, and the other 16
make the response.

The two figures of the response are defined in the table.

===============  ===========================================================
figure           definition
===============  ===========================================================
prc_offset_deg   output degrees from a rising zero crossing of
                 osc_ip - osc_in to the start of the injected period at the
                 pins, taken as half a period before its falling zero
                 crossing, modulo 180 deg
prc_shift_deg    advance of the oscillator's zero crossings caused by that
                 period, in output degrees, positive earlier
===============  ===========================================================

The locking-range bound is twice the largest shift over 360 deg, because two
reference periods arrive in one output cycle. A free-running frequency above
f_ref / 2 is held by retarding shifts (lock_range_hi_pct), one below it by
advancing shifts (lock_range_lo_pct).

3. Phase-noise method
---------------------

The ISF comes from 30 charge kicks of 1 fC in one transient, 10 each into
osc_ip, si_p and tail_i, on the ilo and quad_converter with the bias lines
held at the operating point of the block run. One ISF, measured at the
1.2 GHz codes, serves the three sets as a function of output phase. The n
side, the Q stage and tail_q follow by the half-period and quarter-period
symmetry of the oscillator.

Device noise comes from ``.noise`` at 8 operating points along one cycle,
taken from the phase-response run before its first injected period. The
core nodes are held by voltage sources whose currents are read through
unit-gain current-controlled sources. Each device's white and flicker parts
are fitted from 100 kHz and 1 GHz. White noise folds through the mean of
ISF squared times noise, flicker through the square of the mean of ISF
times flicker amplitude. The bias lines are held through 1 kohm, whose
thermal noise gives each line's gain to the tail current, and the noise of
v_band and v_fine comes from one ``.noise`` of the whole block. The tuning
gains found this way at tt are 1.78 GHz/V from v_band and 1.13 GHz/V from
v_fine. The fine code steps give 1.31 GHz/V from v_fine, so the estimate
is about 14 % low there.

Each mode shapes the free-running total with a first-order transfer whose
-3 dB frequency the model measures with the logic (small phase tones on the
forwarded clock). With injection the oscillator's own noise is suppressed
inside the injection-locking bandwidth and the forwarded clock's jitter
passes inside it. In fallback the same holds at the PLL bandwidth. The
forwarded clock's jitter is the receiver's output noise over the slew of
rx_p - rx_n, taken as white phase noise. The bang-bang dither of the
noiseless model run with the logic is added root-sum-square.

4. Results at tt
----------------

The sets of the model bench's last sign-off run at tt are summarised below
(schematic, injector's tail at a third, leaf netlists of 09:37,
build/model_f/final3_tt).

======================  ==============  ==============  ==============
key                     0.8 GHz         1.0 GHz         1.2 GHz
======================  ==============  ==============  ==============
band, fine              9, 128          18, 128         24, 128
f_free                  0.3943 GHz      0.4999 GHz      0.6024 GHz
band_ratio              1.0271          1.0298          1.0343
lock range              +1.55 / -1.43   +1.33 / -1.19   +1.16 / -0.96
======================  ==============  ==============  ==============

The settings shared by the three sets are a fine step of 4.50e-4, settle_fine_s
2.7 ns, settle_band_s 110 ns, pins to div_ref 533 ps, div8 231 ps, tap 295 ps
and delay_trim 0.87, 1.85 and 2.62 ns at codes 0, 128 and 255.

The table gives L(f) at 1 MHz and the free-running rms jitter from 100 kHz
to 100 MHz of the 1.2 GHz set by source.

===============  ==============  ==================
source           L(1 MHz), dBc   free-running, ps
===============  ==============  ==================
bias_dac         -72.5           387
loads, latch     -97.3           30.3
band_tail        -101.2          19.6
steering         -102.9          8.5
fine_tail        -103.7          14.3
injector         -113.9          4.4
relaxation_pair  -115.4          2.1
total            -72.5           389
===============  ==============  ==================

The jitter estimate of each mode at tt splits as in the next table (ps rms,
100 kHz to 100 MHz). The forwarded clock contributes 0.02 ps or less in
either mode.

=========  =========  ==============  ==========  =========  ==============  ==========
f_ref      injection  oscillator      dither      fallback   oscillator      dither
           bandwidth  with injection  injection   bandwidth  in fallback     fallback
=========  =========  ==============  ==========  =========  ==============  ==========
0.8 GHz    10.5 MHz   18.0            3.35        0.41 MHz   163             5.01
1.0 GHz    13.1 MHz   16.1            2.34        0.44 MHz   172             6.22
1.2 GHz    11.3 MHz   18.7            2.08        0.54 MHz   158             3.38
=========  =========  ==============  ==========  =========  ==============  ==========

jitter_injection_ps is therefore 18.8 ps (limit 10) and jitter_fallback_ps
172 ps (limit 25) at tt. doc/plots/phase_noise_tt.png shows the 1.2 GHz
set by source and shaped for both modes, and doc/plots/jitter_transfer.png
the model's transfer at 1.0 GHz, both from this run's parameter sets.

5. Bias DAC noise dominates
---------------------------

What failed: the noise of the bias DAC on v_band and v_fine sets the phase
noise about 25 dB above every core device. Shaped by the fallback loop it
gives 158 to 184 ps at tt against the 25 ps fallback limit, while the
injection-locking bandwidth of 31 to 36 MHz suppresses it to 7.5 to 8.3 ps,
inside the 10 ps limit with injection.

Cause: the lines carry mostly flicker noise of the DAC's current mirrors,
and neither is filtered below a few MHz. The final cells reach the tail
current through 4.3 GHz/V (v_band) and 2.7 GHz/V (v_fine) at tt, more than
twice the gains of the first cells, so the free-running jitter rose from
78 ps behind a 2 MHz high-pass to 158 to 184 ps behind the measured fallback
bandwidth. The two lines are summed as uncorrelated sources, so a common
origin in the DAC's mirror would raise the bias_dac row by up to 3 dB.

Fix: not made here, because bias_dac belongs to another block. A larger
filter capacitor on v_band and on v_fine, or longer mirror devices, would
act on this row, by about 17 dB for the fallback limit.

Runs: the model bench at tt (build/model/tt), model/noise.py.

6. Design failures of the block runs
------------------------------------

Each entry below gives what failed, its cause, the fix and the run.

Phase-response offsets bunched. With offsets stepped evenly by 18 deg,
each injected period moved the oscillator by up to 11 deg, the offsets
gathered between 116 and 173 deg and the advancing lobe was missed. The
golden-fraction spacing replaced the even step (tt, 1.2 GHz, build/jitter/tt).

Band settling outside the window. The first settling run stepped the codes
of the oscillating block; 60 ns after the band step the frequency was still
0.84 % from its fitted final value, because the band chain responds after
about 15 ns and then ramps slowly. The held-core run of section 1 replaced
it, with a 400 ns window, and gives 151 ns at tt.

Free-running runs too short. A fixed 16 ns run held only six rising edges
at 0.5 GHz, fewer than the settled-frequency fit needs, and later a window
sized for 0.65 GHz held seven edges at 0.458 GHz once the band range had
moved down. The window is now sized from the estimate and run again from
the run's own frequency when the edges show it outside the window's spread.

Strobe never rose. The receiver's output starts toggling about 8 ns after
the operating point, the second div_ref edge comes at 15.6 ns, and
delay_trim takes 2.5 to 2.7 ns at code 128, so an 18 ns run ended before
the strobe. The strobe runs now last 22 ns.

Receiver without an operating point. With the pins held by ideal sources
at the common mode, the operating point of the tap-path run failed at ss and
-40 C (node xreceiver.restore_pb). The silent pins now sit behind the link's
2 x 50 ohm source and pad capacitance, and the run converges.

Strobe run too short at ss. At ss and -40 C ref_cmos first toggles 17 ns
after the operating point, against 8 ns at tt, so a fixed 22 ns run ended
before div_ref rose. The strobe runs now halt at the first full strobe edge,
60 ns at most.

ngspice wrote two rows at one time point at a PWL breakpoint in the
delay_trim run at ss, which the waveform reader refuses. The later row is
kept.

delay_trim at code 128 reads 2.49 ns driven by kit inverters and 2.69 ns
driven by div16 in the strobe run. delay_trim_s holds the first, and the
strobe-path drift figures the second, so the model should take the drift
as a difference between its two temperatures. The drift figures are now
the corner's delays plus that difference, and the trim table is shifted to
the delay measured behind div16.

7. First pulse through delay_trim
---------------------------------

With five delay_trim instances in one run, each at its code from the
operating point, the first div_ref edge came out 365 ps slower than the
second at code 0 and 190 ps slower at code 128 (tt). The switched loads do
not start in their periodic state, so the runs measure the second edge, and
the path run fails if the only div_ref edge it measured is the first after
power-up.

8. CPU time
-----------

The block runs took 502 to 537 CPU-seconds a corner before, 377 s at tt
after the changes listed in the model note (doc/failures/model.rst, section
8), and 287 to 296 s at the three corners in the last sign-off runs, with
the code search away from the corner's temperature and 16 injected
periods, against about 240 planned.

9. Corners
----------

The last sign-off runs of the model bench gave the figures below, on the
cells with the injector's tail cut to a third (schematic, leaf netlists of
09:37, build/model_f/final3_*). The strobe and tap paths are those at the
corner's own temperature, because at the far end of the range no code
gives 0.6 GHz (doc/failures/model.rst, section 12).

======================  ================  ================  ================
figure                  tt                ss                ff
======================  ================  ================  ================
codes at 1.2 GHz        24, 128           24, 128           19, 128
lock range at 1.2 GHz   +1.16 / -0.96 %   +0.77 / -0.86 %   +1.19 / -1.17 %
lock range at 0.8 GHz   +1.55 / -1.43 %   +1.39 / -1.41 %   +1.57 / -1.41 %
injection bandwidth     10.5 to 13.1 MHz  5.1 to 10.4 MHz   6.7 to 14.2 MHz
strobe path             2.386 ns          3.063 ns          1.868 ns
tap path                295 ps            400 ps            230 ps
jitter with injection   18.8 ps           26.0 ps           26.5 ps
jitter in fallback      172 ps            124 ps            162 ps
======================  ================  ================  ================

The injection-locking bandwidth follows the locking range, and with a third
of the injector current it fell from 31 to 36 MHz at tt to 10 to 13 MHz.
The bias DAC's noise then passes above it, and the jitter with injection
exceeds the 10 ps limit at every corner.
