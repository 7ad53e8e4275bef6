# Sunquad

Sunquad is the receive-side forwarded-clock IP of a die-to-die link in IHP SG13G2 at 1.2 V. A 0.8 to 1.2 GHz forwarded clock is injected at its second harmonic into the tail nodes of a two-integrator quadrature relaxation oscillator, which drives four 0.4 to 0.6 GHz sampling clocks (I, Q and their complements) without an inductor. A digital loop finds the band, locks the oscillator as a bang-bang PLL, enables injection, centres the free-running frequency in the locking range and then tracks it. In fallback the injector stays off and the same loop runs as a bang-bang PLL.

## 1 Block diagram

The signal path runs from the forwarded-clock pins to the outputs, and the loop closes through the detector and the logic.

```
in_p/in_n --> receiver --rx_p/n--> injector --tail_i/tail_q--> ilo (I and Q stages) --osc_*--> quad_converter --> clock_gate --> quad_driver --> out_i_p/n, out_q_p/n
(2 x 50 ohm)    |                     ^ inj_en                   ^ v_band, v_fine              | tap_i, tap_q (never gated)
                | ref_cmos            |                          |                             +--> div8 --> clk_logic (osc / 8)
                v                     |                       bias_dac <-- band, fine          |
              div16 --div_ref--> delay_trim --strobe--> detector (I and Q samplers) <----------+
                                      ^ trim                  | bb_i, bb_q, clk_det
                                      +------------- sunquad_ctrl (SystemVerilog, on clk_logic) --> band, fine, trim, inj_en, gate_en
```

## 2 Results

The design now calibrates itself in the model: the sequencer in sunquad_ctrl finds the band, locks as a bang-bang PLL, enables injection, searches both edges of the locking range, centres the fine code, trims the detector and tracks. The tables give the figures of this cut. Every transistor figure comes from a schematic simulation in ngspice with the kit's models (nothing is extracted yet), and every model figure from the edge-by-edge model in model/, run with the real logic under cocotb. Rows of the specification that are not met, or not judged in CI, stand in signoff/pending with their figures and reasons.

### 2.1 Rows judged in CI

The table lists the rows judged by the sign-off configuration and their figures in the CI run of section 2.3, with the bench that makes each.

| row | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| range_low, band 0 fine 0 | 0.292 GHz | 0.294 GHz | no figure | at most 0.40 GHz | tuning bench, schematic |
| range_high, band 31 fine 255 | 0.792 GHz | 0.767 GHz | no figure | at least 0.60 GHz | tuning bench, schematic |
| band_overlap | 74.2 % | 74.4 % | no figure | at least 20 % | tuning bench, schematic |
| fine_step_min | 0.0392 % | 0.0319 % | no figure | at least 0.03 % | tuning bench, schematic |
| fine_step_max | 0.0675 % (missed) | 0.0499 % | no figure | at most 0.06 % | tuning bench, schematic |
| fine_range | 12.0 % | 11.4 % | no figure | at least 10 % | tuning bench, schematic |
| model_lock_range | 3.02 % | 2.27 % | no figure | at least 1.0 % | model bench, model on schematic block runs |
| centring | 0.361 % | 0.265 % | no figure | within 0.5 % | model bench with the logic |
| drift_centring | 0.989 % (missed) | 1.94 % (missed) | no figure | within 0.5 % | model bench with the logic |
| jitter_injection | 8.39 ps | 21.9 ps (missed) | no figure | at most 10 ps | model bench: ISF and .noise estimate plus the model's dither |
| jitter_fallback | 184 ps (missed) | 192 ps (missed) | no figure | at most 25 ps | model bench: ISF and .noise estimate plus the model's dither |
| bandwidth_fallback | 0.643 MHz | 0.810 MHz | no figure | at most 2 MHz | model bench with the logic |
| bandwidth_tracking | 0.041 MHz | 0.181 MHz | no figure | at most 2 MHz | model bench with the logic |
| loss_flag | 4.29 | 4.59 | no figure | at most 8 divided cycles | model bench with the logic |
| holdover | 0.364 % | 0.292 % | no figure | at most 1 % | model bench with the logic |
| cold_start | 17.5 us | 17.7 us | no figure | at most 20 us | model bench with the logic |
| lock_typical, lock: forwarded-clock cycles held within 5 deg | 229 | 223 | 229 | at least 200 | loop bench: whole transistor loop with the logic in d_cosim, 1.2 GHz, schematic |
| half_period: shortest output half period | 49.6 % | 49.5 % | 49.6 % | at least 40 % | loop bench, schematic |
| power_analog: analog blocks locked at 1.2 GHz | 4.67 mW | 4.40 mW | 4.98 mW | at most 12 mW at tt | loop bench, schematic |
| model_agreement: rms model minus transistor phase after the start step | 2.92 % | 3.48 % | 3.73 % | at most 20 % | loop bench, model against the schematic loop |
| start error against the final phase | 61.8 deg | 62.3 deg | 61.1 deg | 60 +-15 deg asked of the bench | loop bench, schematic |
| logic_bench, logic_cases | 0 failures in 17 cases | | | 0 failures, 3 cases or more | logic bench, model around the logic (synthetic typical set), once |
| reset_unknowns | 0 bits | | | 0 | Icarus reset test, once |
| ilo_top_frequency (schematic) | 1.64 GHz | 1.15 GHz | 2.44 GHz | at least 0.60 GHz | signoff/ilo.toml, bench ilo_alone, schematic |

At ff the tuning bench stops (its transient at band 0, fine 191 aborts with a time step too small at a code pin's driver) and the model bench stops (the oscillator dies in its 125 C path run), so those rows have no ff figure and stand in signoff/pending. The locking-range, centring-on-transistors and fallback rows are not judged in CI (section 2.2).

### 2.2 Figures from runs outside CI

The benches below run by hand (make targets in section 3), because their CPU time does not fit CI yet or they have not completed; their rows stand in signoff/pending.

| figure | value | limit | run |
|---|---|---|---|
| locking range, smaller and larger side, worst of 0.8, 1.0 and 1.2 GHz | 3.32 and 4.49 % at tt, 3.78 and 4.76 % at ff | at least 1.0, at most 2.5 % | injection bench (benches/injection/injection.py), schematic |
| pin amplitude of the forwarded clock | 193 to 210 mV peak-to-peak differential | 200 mV | injection bench, schematic |
| I/Q error under mismatch, 10 samples at tt | 1.20 to 4.17 deg, 2 samples above 4 deg | at most 4 deg | quadrature bench by hand, seeds 1 to 10, schematic |
| duty cycle under mismatch, 10 samples at tt | 48.18 to 51.74 % | 47 to 53 % | quadrature bench by hand, schematic |
| range at the code ends | 0.294 to 0.774 GHz at tt, 0.293 to 0.747 at ss, 0.343 to 0.919 at ff | 0.4 to 0.6 GHz covered | bias_dac with ilo, free-running (benches/bias_dac/bias_dac_ilo.py), schematic |
| band settling to 0.1 % of frequency | 98 to 129 ns at tt, ss and ff | within the sequencer's band wait | benches/bias_dac/band_settle.py, schematic |
| bias start-up from a supply ramp | 417 ns at tt, 476 at ss, 364 at ff | 0.5 us budget | benches/bias_dac/bias_dac_settle.py, schematic |
| injector tail headroom (Vds - Vdsat) | 0.391 V at tt, 0.293 V at ss, 0.485 V at ff | above 0 | review bench r4_operating_point, schematic |
| injected 2f current reaching the steering pair | 0.66 at 0.8 GHz, 0.69 at 1.2 GHz, tt | at least 0.5 | review bench r5_current_division, schematic |
| logic cold start at 0.8, 1.0 and 1.2 GHz | 17.82, 14.15 and 11.95 us | 20 us | logic bench, model around the logic, synthetic typical set |
| logic synthesis | 5,250 cells (580 flip-flops) | | Yosys generic synthesis of sunquad_ctrl |

The tuning curves (`benches/tuning/plot_tuning.py` on the tuning bench's runs at tt, ss and ff, schematic, made before the last bias_dac change, which moved the range ends at tt by about 2 %; the figures of section 2.1 come from the current cells) show the frequency against the fine code in bands 0, 15 and 31.

![Tuning curves](doc/plots/tuning.png)

The phase noise by source (`benches/jitter/plot_phase_noise.py` on the model bench's block runs at tt, 1.2 GHz set, schematic) is an estimate from the impulse sensitivity function and `.noise`, free-running and shaped by each mode's loop. The bias DAC's noise on v_band and v_fine dominates it.

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The jitter transfer from the forwarded clock (`model/plot_jitter_transfer.py`, model with the logic, tt parameters) shows the injection lock's own bandwidth and the fallback loop's.

![Jitter transfer at tt](doc/plots/jitter_transfer.png)

The lock transient at tt (`benches/loop/plot_lock.py` on the loop bench's tt run in the CI run of section 2.3, schematic) shows the oscillator's phase against the forwarded clock from injection enable, 60 deg from the lock point with trim preset, for the transistors and for the model started in the same state, and the fine code moving under the tracking loop.

![Lock transient at tt](doc/plots/lock_tt.png)

### 2.3 CPU time

The table gives each bench's CPU time a corner on one ngspice thread, measured on this machine (8 cores) while other runs shared it.

| bench | CPU-minutes a corner | in CI |
|---|---|---|
| tuning | 4.5 at tt, 4.1 at ss (ff stops early) | yes |
| quadrature | 3.0 to 3.8 a sample, about 68 for the 20 samples at tt | no (signoff sim signoff/sunquad.toml quadrature) |
| model (block runs and the model with the logic) | 7.2 at tt, 6.5 at ss (ff stops early) | yes |
| loop | 22.5 at tt, 18.6 at ss, 24.3 at ff | yes |
| logic (reset test and cocotb bench) | 1.3, once | yes |
| ilo_alone | under 0.2 | yes (signoff/ilo.toml) |
| faults timing_capacitor and loss_threshold | the tuning bench at three corners and the logic bench again | yes |
| injection | 37 to 39 | no (make injection) |
| fallback | about 24, not completed | no (make fallback) |
| review benches (make review) | about 4 in all | yes |

The whole `.ci/run` of commit 08b6a2c on a fresh clone with an empty HOME took 37 minutes on this machine (8 cores), about 120 CPU-minutes in all, of which the loop bench took 65. That run had no quadrature bench in its configuration, as now; with its 20 samples, and with the injection and fallback benches, CI would pass 200 CPU-minutes, so these three stand outside CI and their budgets stand in signoff/pending. The figures of section 2.1 come from that run, and the duty and I/Q rows from the quadrature bench by hand (section 2.2).

## 3 Using the project

Two commands do the whole job on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make test` | netlists the xschem cells and runs the quick tests (measurement code, the model, logic reset, directed and synthesis checks) |
| `make signoff` | runs `signoff run signoff/sunquad.toml`: every bench at the tt, ss and ff corners, held to the specification's limits |

CI runs `.ci/run`, which installs what it uses, runs `make test` and `make review`, signs off every configuration in signoff/ (sunquad.toml and ilo.toml) and prints signoff/pending. The make targets below run single benches at one corner (`CORNER=tt` by default), outside CI.

| target | run |
|---|---|
| `make loop` | whole transistor loop with the logic in d_cosim |
| `make loop-behavioural` | the same loop on behavioural blocks around the real logic |
| `make review` | the review benches of the operating point, ref_cmos with injection off and the injected current's division |
| `make tuning`, `make tuning-plot` | tuning bench, and the tuning curves at tt, ss and ff |
| `make settling`, `make band-settle` | settling of the oscillator after band and fine writes |
| `make injection` | injection bench: locking range and centring at 0.8, 1.0 and 1.2 GHz |
| `make fallback` | fallback bench: ten detections on transistors and the behavioural settling run |
| `make crossings` | the ilo's and bias_dac's shortest benches at the crossings of the specification's ranges |
| `make model-bench`, `make blocks` | model bench, and the model's block runs alone |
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
| sunquad/ | measurement code |
| tests/ | pytest cases; tests/cases/ holds inputs that the project writes |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| doc/ | design review table, registers, design failure notes |
