# Sunquad

Sunquad is the receive-side forwarded-clock IP of a die-to-die link in IHP SG13G2 at 1.2 V. A 0.8 to 1.2 GHz forwarded clock is injected at its second harmonic into the tail nodes of a two-integrator quadrature relaxation oscillator, which drives four 0.4 to 0.6 GHz sampling clocks (I, Q and their complements) without an inductor. A digital loop finds the band, locks the oscillator as a bang-bang PLL, enables injection, centres the free-running frequency in the locking range and then tracks it. In fallback the injector stays off and the same loop runs as a bang-bang PLL.

## 1 Block diagram

The signal path runs from the forwarded-clock pins to the outputs, and the loop closes through the detector and the logic.

```
in_p/in_n --> receiver --rx_p/n--> injector --tail_i/tail_q--> ilo (I and Q stages) --osc_*--> quad_converter --> clock_gate --> quad_driver --> out_i_p/n, out_q_p/n
(2 x 50 ohm)    |                     ^ inj_en                   ^ v_band, v_fine, prop        | tap_i, tap_q (never gated)
                | ref_cmos            |                          |                             +--> div8 --> clk_logic (osc / 8)
                v                     |                       bias_dac <-- band, fine          |
              div16 --div_ref--> delay_trim --strobe--> detector (I and Q samplers) <----------+
                                      ^ trim                  | bb_i, bb_q, clk_det
                                      +------------- sunquad_ctrl (SystemVerilog, on clk_logic) --> band, fine, trim, inj_en, gate_en
```

## 2 Results

The design calibrates itself in the model and locks on transistors: the sequencer in sunquad_ctrl finds the band, locks as a bang-bang PLL, enables injection, searches both edges of the locking range, centres the fine code, trims the detector and tracks, and the whole transistor loop starts through the logic's start entry. Every transistor figure comes from a schematic simulation in ngspice with the kit's models (nothing is extracted yet), and every model figure from the edge-by-edge model in model/, run with the real logic under cocotb. Rows of the specification that are not met stand in signoff/pending with their figures and reasons.

### 2.1 Rows judged in CI

The table lists the rows judged by the sign-off configurations and their figures in the CI run of commit 5db76c9 on a fresh clone (`.ci/run`, section 2.5; the run of commit 9cbdb04 gave the same values, and that of commit ce33938 the same but for cold_start, which did not take 0.84 GHz, and jitter_injection at ss), where every bench ran under `signoff run` at tt, ss and ff. Model rows are the worst of 0.8, 1.0 and 1.2 GHz, and cold_start at tt also takes 0.84 GHz, whose output lies between the fine-128 frequencies of bands 13 and 14.

| row | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| range_low, band 0 fine 0 | 0.225 GHz | 0.165 GHz | 0.335 GHz | at most 0.40 GHz | tuning bench, schematic |
| range_high, band 31 fine 255 | 0.968 GHz | 0.671 GHz | 1.407 GHz | at least 0.60 GHz | tuning bench, schematic |
| band_overlap | 62.4 % | 46.3 % | 60.1 % | at least 20 % | tuning bench, schematic |
| fine_step_min | 0.0382 % | 0.0380 % | 0.0375 % | at least 0.03 % | tuning bench, schematic |
| fine_step_max | 0.0524 % | 0.0517 % | 0.0508 % | at most 0.06 % | tuning bench, schematic |
| fine_range | 11.52 % | 11.31 % | 11.29 % | at least 10 % | tuning bench, schematic |
| proportional step of prop, bands 0, 15 and 31 | 0.067, 0.062, 0.049 % | 0.068, 0.062, 0.051 % | 0.070, 0.064, 0.046 % | (no row) | tuning bench, schematic |
| lock_range, smaller side | 1.86 % | 1.60 % | 1.80 % | at least 1.0 % (2.0 % stretch, missed) | injection bench, schematic, injector tail 0.4 of ibias_inj |
| lock_range_max, larger side | 2.06 % | 1.97 % | 1.99 % | at most 2.5 % | injection bench, schematic |
| centring_transistors | +0.11 % | +0.08 % | +0.11 % | within 0.5 % | injection bench, schematic |
| model_lock_range | 1.76 % | 1.36 % | 1.59 % | at least 1.0 % | model bench, model on schematic block runs |
| centring | 0.167 % | 0.140 % | 0.100 % | within 0.5 % | model bench with the logic |
| drift_centring | 0.718 % (missed) | 1.119 % (missed) | 0.934 % (missed) | within 0.5 % | model bench with the logic, path delays from runs at -40 and 125 C |
| jitter_injection | 7.87 ps | 8.23 ps | 6.71 ps | at most 10 ps | model bench: ISF and .noise estimate, v_band and v_fine taken together, plus the model's dither |
| jitter_fallback | 32.4 ps (missed) | 35.5 ps (missed) | 28.5 ps (missed) | at most 25 ps | model bench: ISF and .noise estimate plus the model's dither, prop driven from the logic |
| bandwidth_fallback | 1.68 MHz | 1.55 MHz | 1.91 MHz | at most 2 MHz (1.5 MHz floor of the plan missed at 0.8 GHz and at ss 1.0 GHz) | model bench with the logic |
| bandwidth_tracking | 0.058 MHz | 0.101 MHz | 0.077 MHz | at most 2 MHz | model bench with the logic |
| loss_flag | 4.62 | 5.20 | 4.29 | at most 8 divided cycles | model bench with the logic |
| holdover, worst of a loss after centring and after the drift ramp | 0.71 % | 1.11 % (missed) | 0.99 % | at most 1 % | model bench with the logic |
| cold_start | 18.6 us | 18.6 us | 19.2 us | at most 20 us | model bench with the logic, worst of 0.8, 1.0 and 1.2 GHz and at tt of 0.84 GHz (17.6 us); 0.80 to 0.90 GHz in section 2.4; supply ramp below the table |
| iq_error, worst of 20 mismatch samples | 4.59 deg (missed, 2 of 20) | | | at most 4 deg | quadrature bench, 0.4 and 0.6 GHz outputs, schematic |
| duty_low, duty_high, 20 mismatch samples | 47.40 to 49.95 % | | | 47 to 53 % | quadrature bench, schematic |
| fallback_lock | 10003 | 9688 | 10298 | at least 200 cycles | fallback bench: settling run with blocks fitted at the corner, prop from the logic |
| fallback_count, fallback_sign | 0, 0 of 10 | 0, 0 of 10 | 0, 0 of 10 | 0 | fallback bench: ten detections early and ten late on transistors, prop retimed by kit cells, schematic |
| lock_typical, lock: forwarded-clock cycles held within 5 deg | 266 | 258 | 265 | at least 200 | loop bench: whole transistor loop with the logic in d_cosim, 1.2 GHz, started through start entry 2 at the loaded codes, schematic |
| half_period: shortest output half period | 48.4 % | 48.4 % | 48.3 % | at least 40 % | loop bench, schematic |
| power_analog: analog blocks locked at 1.2 GHz | 5.72 mW | 5.16 mW | 6.83 mW | at most 12 mW at tt | loop bench, schematic |
| model_agreement: rms model minus transistor phase after the start step | 1.97 % | 2.00 % | 3.50 % | at most 20 % | loop bench, model against the schematic loop |
| start error against the final phase | 60.7 deg | 61.4 deg | 59.9 deg | 60 +-15 deg asked of the bench | loop bench, schematic |
| pin amplitude of the forwarded clock | 199.9 mV | 199.9 mV | 199.9 mV | 200 mV peak-to-peak differential | loop and injection benches, source set from the corner's termination |
| logic_bench, logic_cases | 0 failures in 21 cases | | | 0 failures, 3 cases or more | logic bench, model around the logic (synthetic typical set), once |
| reset_unknowns | 0 bits | | | 0 | Icarus reset test, once |
| ilo_top_frequency (schematic) | 1.92 GHz | 1.39 GHz | 2.68 GHz | at least 0.60 GHz | signoff/ilo.toml, bench ilo_alone, schematic |

The cold_start row counts from reset release with the bias settled. The start wait covers the bias only when the supply rises in about 0.4 us or less. After a slower ramp the bias feed filter settles with its own 12 us time constant (bias_dac failure note 22, schematic), so reset must be held, or a restart written, several time constants after the supply is up. The cold-start time counts from there.

The faults are the loss threshold doubled in the logic, which the logic bench catches, the injector's drains on one stage, which the model bench catches on row model_lock_range, and, in signoff/ilo.toml, the timing capacitors entered as 55 um squares, which the ilo_alone bench catches on row ilo_top_frequency.

The jitter with injection is worked out at the end of the drift scenario's temperature ramp, where the tracked code carries whatever the paths' drift leaves. Before the strobe path was matched more closely, that offset put the oscillator near the edge of its locking range at ss and 1.2 GHz, so the lock's bandwidth fell to 5.2 MHz and the jitter rose to 14.8 ps (make model-bench at ss on commit 60c3dbe); with the present paths the bandwidth there is 13.6 MHz (the CI run above).

### 2.2 Figures from runs outside CI

The benches below run by hand (make targets in section 3), because they are studies or sweeps that CI does not need; rows that they bear on stand in signoff/pending.

| figure | value | limit | run |
|---|---|---|---|
| tuning at the four crossings, band 0 fine 0 to band 31 fine 255 | 0.180 to 0.800 GHz slow and cold, 0.314 to 1.212 fast and hot at 1.14 V, 0.259 to 1.133 mos ff with wcs passives, 0.226 to 1.033 mos ss with bcs passives | 0.4 to 0.6 GHz covered | benches/crossings/crossings.py (make crossings), schematic |
| tap path against strobe path, -40 to 125 C | +55.6 ps at tt, +106.1 at ss, +96.1 at ff at trim 0; +30.0, +95.6 and +57.2 ps at the half-period code; delay_trim's trimmed part alone +27.7, +6.7 and +37.6 ps (about 10 ps planned, signoff/pending trim_drift) | about 20 ps for drift_centring (missed, signoff/pending) | benches/outpath/path_drift.py (make path-drift) on the delay_trim of commit e378ec1, schematic, delay_trim failure note 12 |
| delay_trim range and largest step | 1458 ps at ff, 10.57 ps at ss (2355 ps range at ss) | 1.4 ns at ff, 12 ps at ss | delay_trim bench (make delay-trim) on commit e378ec1, schematic; tt not run on this cell |
| trim writes on a running strobe, each bit both ways in both halves | 97 div_ref, 97 strobe and 97 clk_det edges over 32 writes, edges within +0.86 and -0.87 ps of their settled times at ss; 97 of each within +1.7 and -1.8 ps at tt, ss and ff on the latched cell before its comparator change | no extra or missing edge, no late edge | benches/delay_trim/trim_write.py (make trim-write), schematic, delay_trim failure notes 10 and 12 |
| quad_converter input offset | 2.6 to 2.8 ps rms | | converter bench, 40 converters at each of two seeds, tt, schematic |
| band settling to 0.1 % of frequency, slowest step | 74 ns at tt, 104 at ss, 62 at ff | the band waits, now 12 strobes (160 ns at a 1.2 GHz clock) after any band write | benches/bias_dac/band_settle.py (make band-settle) on the cells of commit 8f22b8a, schematic, 16.5 CPU-minutes a corner; logic failure note 24 |
| fine settling to half an LSB, code 129 to 0 | 5.85 ns at tt, 22.8 at ss, 3.60 at ff; 3.8 to 24.6 ns at the four crossings on the bias before its filter | 12 ns planned (missed at ss and fast, hot, low supply); the fine wait is 27 ns | benches/bias_dac/bias_dac_settle.py, schematic |
| receiver gain into the injector at 1.2 GHz, four crossings | 3.20 slow and cold, 2.41 fast and hot at 1.14 V, 3.69 and 3.72 passives against transistors | 3 planned (missed fast and hot at low supply) | benches/injection/crossings.py, schematic; ref_cmos toggled on every cycle with injection off |
| injector tail headroom (Vds - Vdsat) | 0.219 V at tt, 0.149 at ss, 0.292 at ff (injector tail at 0.3 of ibias_inj) | above 0 | review bench r4_operating_point (make review, in CI), schematic |
| injected 2f current reaching the steering pair | 0.55 at 0.8 GHz, 0.57 at 1.2 GHz, tt (injector tail at 0.3 of ibias_inj) | at least 0.5 | review bench r5_current_division (make review, in CI), schematic |
| free-running phase noise at 0.6 GHz, 1 MHz offset | -82.5 dBc/Hz at tt, -81.1 at ss, -83.2 at ff; flicker corner 11, 12.4 and 10 MHz; bias lines -82.7, -81.3 and -83.4, every core source -99 or lower | -86 planned (missed, signoff/pending phase_noise) | model bench (make model-bench) on the cells of commit 814ea3b, 1.2 GHz set, schematic block runs |
| proportional step of prop at fine 128, bands 0, 15 and 31 | 0.0674, 0.0617, 0.0494 % at tt; settled to 0.965 of the step in the first cycle after the edge | sets the fallback bandwidth (loop failure notes 31 and 32) | tuning bench (make tuning) on commit 7bcc301, schematic, proportional tail at 1/432 of the fine tail |
| bias_dac start-up and power | 440, 670 and 297 ns at tt, ss and ff; 0.560 mW at the tt 1.2 GHz codes | 0.5 us (missed at ss, signoff/pending bias_startup); 0.6 mW at tt | benches/bias_dac/bias_dac_settle.py and bias_dac_dc.py, schematic, bias_dac failure note 26 |
| cold starts from 0.80 to 0.90 GHz in 10 MHz steps, slowest | 18.50 us at tt, 19.40 at ss, 18.06 at ff | at most 20 us | model/cold_start_sweep.py (make cold-start-sweep) on commit 7842917, model with the logic on schematic block runs, section 2.4 |
| logic synthesis | 5,601 cells (650 flip-flops) | | Yosys generic synthesis of sunquad_ctrl (make -C benches/logic synth) on commit b5f09ef |

The tuning curves (`benches/tuning/plot_tuning.py` on the tuning bench's runs at tt, ss and ff in the CI run of commit 74f9314, schematic) show the frequency against the fine code in bands 0, 15 and 31.

![Tuning curves](doc/plots/tuning.png)

The phase noise by source (`benches/jitter/plot_phase_noise.py` on the model bench's block runs at tt from `make model-bench` on the cells of commit 814ea3b, 1.2 GHz set, schematic) is an estimate from the impulse sensitivity function and `.noise`, free-running and shaped by each mode's loop. The bias DAC's noise on v_band and v_fine, taken together, sets the total up to about 100 MHz; every source of the core lies 17 dB or more below it at 1 MHz.

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The jitter transfer from the forwarded clock (`model/plot_jitter_transfer.py`, model with the logic, tt parameters from the same block runs) shows the injection lock's own bandwidth and the fallback loop's.

![Jitter transfer at tt](doc/plots/jitter_transfer.png)

The lock transient at tt (`benches/loop/plot_lock.py` on the loop bench's tt run in the CI run of commit a7421db, schematic) shows the oscillator's phase against the forwarded clock from injection enable, 60 deg from the lock point, for the transistors and for the model started in the same state, and the fine code moving under the tracking loop.

![Lock transient at tt](doc/plots/lock_tt.png)

### 2.3 The whole loop away from 1.2 GHz

The loop bench runs at 1.2 GHz in CI. By hand (`make loop CORNER=.. FREF=0.8e9` and `1.0e9`) it ran at the other two ends of the forwarded-clock range at every corner, started through start entry 2 as in CI, with prop driven from the logic, on the cells and logic of commit 3cbf1e6 (schematic, one ngspice thread each). Every run entered tracking at its first clk_logic edge after the handover and stayed there, and no slip was flagged; the detector's quadrant held one value after the first detection or two.

| corner | forwarded clock | trim preset | lock, cycles within 5 deg | shortest half period | power | pins | model agreement | CPU-minutes |
|---|---|---|---|---|---|---|---|---|
| tt | 0.8 GHz | 168 | 238 | 48.3 % | 4.96 mW | 200.0 mV | 2.32 % | 13.9 |
| tt | 1.0 GHz | 87 | 252 | 48.3 % | 5.21 mW | 200.0 mV | 2.67 % | 12.1 |
| ss | 0.8 GHz | 87 | 235 | 48.0 % | 4.33 mW | 200.0 mV | 2.10 % | 10.6 |
| ss | 1.0 GHz | 121 | 248 | 48.2 % | 4.74 mW | 200.0 mV | 1.70 % | 10.7 |
| ff | 0.8 GHz | 74 | 236 | 48.1 % | 6.07 mW | 200.0 mV | 3.78 % | 13.9 |
| ff | 1.0 GHz | 169 | 250 | 48.4 % | 6.36 mW | 200.0 mV | 3.55 % | 14.0 |

The same six runs on the delay_trim before its latched rework (commit 2b028f2) gave the same states and 235 to 252 cycles. Two earlier faults away from 1.2 GHz are mended: a trim preset that refused codes below 128 (loop failure note 37) and a slip flagged on the pull-in after an entry at tracking (logic failure note 21).

### 2.4 Cold starts at the low end of the clock range

The strobes run slowest at the low end of the clock range, so a cold start there has the least margin, and an output between two bands' fine-128 frequencies tests the band check. `make cold-start-sweep` runs the model's block runs with fine 128 in both bands that bracket each clock, and then a cold start with the logic from reset release to tracking at each clock from 0.80 to 0.90 GHz in 10 MHz steps. The table gives each corner's run on commit 7842917 (model with the logic on schematic block runs). The band columns give the frequency error of fine 128 in the two bands that bracket the output, and the check steps are the band changes made by the band check.

| corner | clock | bands below and above, fine 128 | to tracking | centre error | check steps |
|---|---|---|---|---|---|
| tt | 0.800 GHz | band 12 -1.75 %, band 13 +2.61 % | 18.08 us | +0.072 % | 0 |
| tt | 0.810 GHz | band 12 -2.96 %, band 13 +1.35 % | 18.50 us | +0.048 % | 1 |
| tt | 0.820 GHz | band 12 -4.15 %, band 13 +0.11 % | 18.10 us | +0.043 % | 0 |
| tt | 0.830 GHz | band 13 -1.10 %, band 14 +3.21 % | 17.27 us | +0.039 % | 0 |
| tt | 0.840 GHz | band 13 -2.27 %, band 14 +1.98 % | 17.39 us | +0.079 % | 0 |
| tt | 0.850 GHz | band 13 -3.42 %, band 14 +0.78 % | 17.60 us | +0.057 % | 0 |
| tt | 0.860 GHz | band 14 -0.39 %, band 15 +4.11 % | 17.09 us | +0.056 % | 0 |
| tt | 0.870 GHz | band 14 -1.53 %, band 15 +2.91 % | 16.90 us | +0.053 % | 0 |
| tt | 0.880 GHz | band 14 -2.65 %, band 15 +1.74 % | 16.58 us | +0.152 % | 0 |
| tt | 0.890 GHz | band 14 -3.75 %, band 15 +0.60 % | 16.68 us | +0.056 % | 0 |
| tt | 0.900 GHz | band 15 -0.52 %, band 16 +3.89 % | 16.16 us | +0.114 % | 0 |
| ss | 0.800 GHz | band 20 -1.10 %, band 21 +2.90 % | 19.40 us | +0.092 % | 1 |
| ss | 0.810 GHz | band 20 -2.32 %, band 21 +1.63 % | 17.48 us | -0.079 % | 0 |
| ss | 0.820 GHz | band 20 -3.51 %, band 21 +0.39 % | 17.99 us | +0.029 % | 0 |
| ss | 0.830 GHz | band 21 -0.82 %, band 22 +3.26 % | 17.88 us | -0.037 % | 0 |
| ss | 0.840 GHz | band 21 -2.00 %, band 22 +2.04 % | 17.35 us | +0.167 % | 0 |
| ss | 0.850 GHz | band 21 -3.15 %, band 22 +0.84 % | 17.93 us | +0.092 % | 1 |
| ss | 0.860 GHz | band 22 -0.34 %, band 23 +3.79 % | 17.06 us | +0.063 % | 0 |
| ss | 0.870 GHz | band 22 -1.48 %, band 23 +2.59 % | 17.05 us | +0.089 % | 0 |
| ss | 0.880 GHz | band 22 -2.60 %, band 23 +1.43 % | 16.79 us | +0.050 % | 0 |
| ss | 0.890 GHz | band 22 -3.70 %, band 23 +0.29 % | 16.69 us | +0.080 % | 0 |
| ss | 0.900 GHz | band 23 -0.83 %, band 24 +4.05 % | 16.45 us | +0.098 % | 0 |
| ff | 0.800 GHz | band 2 -3.74 %, band 3 +0.51 % | 18.04 us | +0.085 % | 0 |
| ff | 0.810 GHz | band 3 -0.73 %, band 4 +2.84 % | 17.68 us | +0.056 % | 0 |
| ff | 0.820 GHz | band 3 -1.94 %, band 4 +1.58 % | 17.50 us | -0.096 % | 0 |
| ff | 0.830 GHz | band 3 -3.12 %, band 4 +0.36 % | 17.41 us | -0.156 % | 0 |
| ff | 0.840 GHz | band 4 -0.84 %, band 5 +3.55 % | 16.78 us | -0.098 % | 0 |
| ff | 0.850 GHz | band 4 -2.00 %, band 5 +2.34 % | 16.87 us | -0.122 % | 0 |
| ff | 0.860 GHz | band 4 -3.14 %, band 5 +1.15 % | 18.06 us | +0.073 % | 1 |
| ff | 0.870 GHz | band 5 -0.02 %, band 6 +4.16 % | 16.22 us | +0.048 % | 0 |
| ff | 0.880 GHz | band 5 -1.15 %, band 6 +2.98 % | 16.73 us | +0.078 % | 0 |
| ff | 0.890 GHz | band 5 -2.26 %, band 6 +1.82 % | 16.15 us | +0.053 % | 0 |
| ff | 0.900 GHz | band 5 -3.35 %, band 6 +0.69 % | 16.18 us | +0.129 % | 0 |

Every start passed. Each start with a check step began from a search that ended on a band more than 2.5 % off, beyond the check limit, with the next band closer. The sweep's main set is the 1.2 GHz one alone, so its fine step comes from another band than in the model bench, and a clock that both run can differ by a few tenths of a microsecond (0.84 GHz at tt takes 17.56 us in the model bench on the same commit).

### 2.5 CPU time

The table gives each bench's CPU time a corner on one ngspice thread, as the bench prints it, from the CI run of commit 5db76c9 on a fresh clone on this machine (8 cores), with the run of commit e8213ff beside it.

| bench | CPU-minutes a corner, commit 5db76c9 | commit e8213ff | in CI |
|---|---|---|---|
| tuning (with the proportional-tail runs) | 5.3 at tt, 5.6 at ss, 5.7 at ff | 3.5, 3.5, 3.7 | yes |
| injection (ngspice alone) | 10.4 at tt, 9.5 at ss, 11.4 at ff | 6.3, 5.7, 6.7 | yes |
| quadrature | 12.7 for the 20 samples at tt | 7.1 | yes |
| model (block runs and the model with the logic, with the 0.84 GHz start at tt) | 9.6 at tt, 7.8 at ss, 8.2 at ff | 5.0, 4.9, 4.9 | yes |
| loop | 15.7 at tt, 12.9 at ss, 16.3 at ff | 11.6, 9.0, 11.9 | yes |
| fallback | 7.3 at tt, 7.3 at ss, 9.0 at ff | 5.2, 5.1, 6.4 | yes |
| logic (reset test and cocotb bench) | 1.1, once (by hand, commit 9cbdb04, machine otherwise idle) | 0.6 (commit 7bcc301) | yes |
| ilo_alone | not printed by the bench | 0.4 at tt (by hand, commit a7421db) | yes (signoff/ilo.toml) |
| fault injector_drains (model bench) | 7.7 at tt, 6.5 at ss, 7.0 at ff | 4.1, 4.3, 4.0 | yes |
| faults loss_threshold and timing_capacitor | the logic bench once and the ilo_alone bench at three corners | the same | yes |
| review benches (make -j5 review) | not timed | about 3 in all, five runs side by side | yes |
| band_settle, by hand | not run | 16.5 (commit 8f22b8a) | no |
| cold-start sweep, by hand (11 clocks), four runs side by side | 15.5 at tt, 14.9 at ss, 16.6 at ff (commit 7842917) | not built | no |
| trim_write, by hand | not run | 8 to 10 | no |

The whole `.ci/run` of commit 5db76c9 on a fresh clone with an empty HOME took 39.8 minutes on this machine (8 cores) and 188 CPU-minutes of user time, within the 200 CPU-minutes allowed but over the 30 minutes (the run of commit 9cbdb04, with the same benches and figures, took 43.9 minutes and 214 CPU-minutes). Every bench took 1.3 to 1.8 times its CPU time in the run of commit e8213ff (25.8 minutes), the tuning, injection and quadrature benches too, which the changes since do not touch, so the machine ran slower than in that run. The same model bench at ss run alone on commit 408043d, whose clocks at ss are the same, took 5.8 CPU-minutes against 7.8 in CI, so part of the rise comes from the benches sharing the machine. The 0.84 GHz cold start adds about 1.6 CPU-minutes to the model bench at tt (one phase-response run, four free-running runs and a pin run) and as much to its fault run, and the logic bench's new case about 0.5. On a 2-core machine as slow as this one, the 188 CPU-minutes would take about 95 minutes of wall time, within the 120 at which CI stops but with little to spare.

## 3 Using the project

Two commands do the whole job on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make test` | netlists the xschem cells and runs the quick tests (measurement code, the model, logic reset, directed and synthesis checks) |
| `make signoff` | runs `signoff run signoff/sunquad.toml`: every bench at the tt, ss and ff corners, held to the specification's limits |

CI runs `.ci/run`, which installs what it uses, runs `make test` and `make -j5 review`, signs off every configuration in signoff/ (sunquad.toml and ilo.toml, side by side) and prints signoff/pending. The make targets below run single benches at one corner (`CORNER=tt` by default), outside CI.

| target | run |
|---|---|
| `make loop` | whole transistor loop with the logic in d_cosim, at 1.2 GHz or at `FREF` |
| `make loop-behavioural` | the same loop on behavioural blocks around the real logic |
| `make review` | the review benches of the operating point, ref_cmos with injection off and the injected current's division |
| `make tuning`, `make tuning-plot` | tuning bench, and the tuning curves at tt, ss and ff |
| `make settling`, `make band-settle` | settling of the oscillator after band and fine writes |
| `make injection` | injection bench: locking range and centring at 0.8, 1.0 and 1.2 GHz |
| `make fallback` | fallback bench: ten detections on transistors and the behavioural settling run |
| `make crossings` | the ilo's and bias_dac's shortest benches at the crossings of the specification's ranges |
| `make path-drift` | the strobe and tap paths at -40 and 125 C, stage by stage at trim 0 and the half-period code |
| `make delay-trim`, `make trim-write` | delay_trim's range and steps, and trim writes on a running strobe with the edges counted |
| `make model-bench`, `make blocks` | model bench, and the model's block runs alone |
| `make cold-start-sweep` | cold starts from 0.80 to 0.90 GHz in 10 MHz steps, model with the logic |
| `make phase-noise-plot`, `make jitter-plot` | the phase-noise and jitter-transfer plots |

The project needs ngspice 45 with d_cosim and Icarus Verilog 13 (`ivlng`), xschem, Yosys, Verilator, Python 3.11 with numpy, matplotlib, pytest and cocotb (requirements.txt), the ihp-sg13g2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. The last line that `signoff run` prints is its verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is on the pending list, signoff/pending, which names each open row with its figure and reason.

## 4 Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic each |
| spice/ | hand-written levels: div16, div8 and the analog top |
| rtl/ | sunquad_ctrl in SystemVerilog |
| model/ | the edge-by-edge model, its block runs and the model bench |
| benches/ | ngspice decks and the scripts around them |
| sunquad/ | measurement code and the ngspice helpers that the benches and the model share |
| tests/ | pytest cases; tests/cases/ holds inputs that the project writes |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| doc/ | design review table, registers, design failure notes |
