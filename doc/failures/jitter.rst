.. ===========================================================================
.. jitter.rst   Block runs of the model and the jitter estimate
.. ===========================================================================

jitter: block runs and phase-noise estimate
===========================================

model/blocks.py measures the model's parameters at one corner
(``measure_blocks``), and model/noise.py estimates the free-running phase
noise by source. Every figure below comes from schematic block runs in
build/jitter/, made by benches/jitter/block_runs.py on the leaf netlists as
they stood at the time of the runs. Phase noise and jitter are estimates
from simulated sensitivities and device noise, because ngspice has no
periodic noise analysis and its devices are silent in a transient.

1. Block runs
-------------

The runs of one corner are listed below with their CPU time in the tt run
(one ngspice thread each, on this machine while other runs shared it). The
split comes from single runs of each deck made while designing, and the
total from the whole tt run. The ss run took 505 s and the ff run 537 s.

=====================  ==============================================  ========
run                    content                                         CPU, s
=====================  ==============================================  ========
free-running, 7 runs   receiver, bias_dac, ilo, quad_converter         about 65
phase response, 3      the same with inj_en high, 10 single periods    about 90
strobe path, 3         receiver, bias_dac, div16, delay_trim,          about 100
                       detector at 27, -40 and 125 C
delay_trim             5 codes, driven by kit inverters                about 35
tap path, 3            oscillator block, detector and div8 at 27,      about 57
                       -40 and 125 C
ISF                    36 charge kicks, ilo and quad_converter         about 30
.noise, 3 sets         12 held operating points, 2 sense nodes         about 45
settling               bias_dac with the core held, 520 ns             about 20
total                                                                   502
=====================  ==============================================  ========

The code search runs free-running transients of nine cycles after 4 ns and
fits the cycle frequencies with a settling exponential, because the
oscillator's start disturbs v_band, which recovers with a time constant of
about 15 ns. One search serves all three frequencies. Newton steps over the
bands at fine 128 start from the band already run nearest the target, and a
fine code within one of a measured code is not run.

The settling run holds the oscillator core at one point of its cycle, so
the bias DAC drives the real tail gates without an oscillating run. The
frequency error is the departure of v_band and v_fine through the tuning
gains of section 3, and the settling time runs to the last sample outside
0.1 % of the frequency.

2. Phase response
-----------------

The phase response is taken in one transient per forwarded-clock frequency,
at the codes whose free-running frequency is nearest f_ref / 2. inj_en stays
high, the pins rest at the common mode, and single reference periods arrive
a little over two output cycles apart. Each period lands a golden fraction
of 180 deg later in the output cycle than the last, so the offsets stay
spread although every period moves the oscillator. The shift of each period
is the step between straight-line fits of the zero crossings before it and
from half a cycle after it.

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

The ISF comes from 36 charge kicks of 1 fC in one transient, 12 each into
osc_ip, si_p and tail_i, on the ilo and quad_converter with the bias lines
held at the operating point of the block run. One ISF, measured at the
1.2 GHz codes, serves the three sets as a function of output phase. The n
side, the Q stage and tail_q follow by the half-period and quarter-period
symmetry of the oscillator.

Device noise comes from ``.noise`` at 12 operating points along one cycle,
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

4. Results at tt
----------------

The 1.2 GHz set of the tt run is summarised below (schematic,
build/jitter/tt_full).

======================  ================================================
key                     value
======================  ================================================
band, fine              11, 119
f_free                  0.59992 GHz
fine_step               4.84e-4
band_ratio              1.0292
lock_range_hi_pct       5.75 %
lock_range_lo_pct       4.87 %
settle_fine_s           0.77 ns (32 codes)
settle_band_s           151 ns (band 11 to 12)
delay_div16_s           82 ps
delay_div8_s            255 ps
delay_tap_s             302 ps
delay_trim_s            1.553 ns at code 0, 2.491 ns at 128, 3.423 ns
                        at 255
drift, strobe path      3.153 ns at -40 C, 3.223 ns at 125 C
drift, tap path         298 ps at -40 C, 320 ps at 125 C
ref_jitter_s            0.22 ps
======================  ================================================

The table gives L(f) at 1 MHz and the free-running rms jitter from 100 kHz
to 100 MHz of the 1.2 GHz set, and for each set the jitter after a
first-order high-pass at 2 MHz, which stands in for the fallback loop until
the model shapes it.

===============  ========  ============  ========  ========  ========
source           L(1 MHz)  free-running  0.8 GHz   1.0 GHz   1.2 GHz
===============  ========  ============  ========  ========  ========
bias_dac         -71.0     428           73.1      74.4      77.6
loads, latch     -95.1     43.4          6.27      5.96      5.74
band_tail        -97.4     34.6          5.35      4.81      4.41
fine_tail        -100.0    25.4          3.41      3.48      3.25
relaxation_pair  -102.1    16.6          3.09      2.81      2.55
injector         -104.4    14.5          2.86      2.35      1.96
steering         -109.2    4.25          1.32      1.20      1.12
total            -71.0     433           73.8      75.0      78.1
===============  ========  ============  ========  ========  ========

L(f) is in dBc/Hz and the jitter in ps rms.

The slow and fast corners give the figures in the next table (schematic,
build/jitter/ss_full and build/jitter/ff_full). The ff run was made before
the silent pins were given the link's 50 ohm source, which section 6
explains. Jitter is after the 2 MHz high-pass, worst of the three sets.

======================  ================  ================  ================
figure                  tt                ss                ff
======================  ================  ================  ================
codes at 1.2 GHz        11, 119           12, 130           7, 158
band 0, fine 0          0.4112 GHz        0.4258 GHz        0.4570 GHz
lock range at 1.2 GHz   +5.75 / -4.87 %   +3.49 / -2.58 %   +8.11 / -6.50 %
lock range at 0.8 GHz   +11.65 / -8.31 %  +9.28 / -5.95 %   +13.33 / -7.37 %
settle_band_s           151 ns            193 ns            197 ns
strobe path, -40 C      3.153 ns          4.188 ns          2.431 ns
strobe path, 125 C      3.223 ns          4.042 ns          2.538 ns
tuning gain, v_band     1.78 GHz/V        0.96 GHz/V        2.30 GHz/V
bias_dac jitter         77.6 ps           53.3 ps           83.1 ps
total jitter            78.1 ps           54.1 ps           83.5 ps
======================  ================  ================  ================

Band 0 at fine 0 lies above 0.4 GHz at every corner, so the 0.8 GHz sets
hold the lowest codes and a free-running frequency 2.8 to 14 % above
f_ref / 2.

5. Bias DAC noise dominates
---------------------------

What failed: the noise of the bias DAC on v_band and v_fine sets the phase
noise about 25 dB above every core device, and even behind a 2 MHz
high-pass it gives 73 to 78 ps at tt, and 51 to 83 ps over the three
corners, against the 25 ps fallback limit.

Cause: the lines carry 197 nV/sqrt(Hz) (v_band) and 164 nV/sqrt(Hz)
(v_fine) at 1 MHz, mostly flicker of the DAC's current mirrors, and neither
is filtered below a few MHz. They reach the tail current through 1.1 to
1.8 GHz/V. The two lines are summed as uncorrelated sources, so a common
origin in the DAC's mirror would raise the bias_dac row by up to 3 dB.

Fix: not made here, because bias_dac belongs to another block. A larger
filter capacitor on v_band and one on v_fine, or longer mirror devices,
would act on this row. The tail devices at 0.13 um, raised in the plan's
review, are not the largest source: band, fine and steering together give
about 5.6 ps above 2 MHz at 1.2 GHz, below the bias DAC by a factor of 14.

Runs: build/jitter/tt_full, ss_full and ff_full, model/noise.py.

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
at 0.5 GHz, fewer than the settled-frequency fit needs. The run now lasts
nine cycles of the lowest frequency that the estimate allows.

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
as a difference between its two temperatures.

7. CPU time
-----------

The block runs took 502 CPU-seconds at tt, 505 at ss and 537 at ff,
against about 240 planned for them within the model bench's 7 minutes. The strobe-path and tap-path runs
at three temperatures and the delay_trim run take about 190 s of it, and
the phase responses about 90 s.
