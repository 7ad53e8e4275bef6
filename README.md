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

The table lists the rows of the sign-off configuration and the figures of the last CI run (section 3 of this file gives the command), with the run that makes each.

| row | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
RESULTS_TABLE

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
| ilo alone, top frequency | 1.64 GHz at tt, 1.15 at ss, 2.44 at ff | at least 0.6 GHz | signoff/ilo.toml, bench ilo_alone, schematic |
| logic cold start at 0.8, 1.0 and 1.2 GHz | 17.82, 14.15 and 11.95 us | 20 us | logic bench, model around the logic, synthetic typical set |
| logic synthesis | 5,250 cells (580 flip-flops) | | Yosys generic synthesis of sunquad_ctrl |

The tuning curves (`benches/tuning/plot_tuning.py` on the tuning bench's runs at tt, ss and ff on the schematic as it stood at 02:18) show the frequency against the fine code in bands 0, 15 and 31.

![Tuning curves](doc/plots/tuning.png)

The phase noise by source (`benches/jitter/plot_phase_noise.py` on the model bench's block runs at tt, 1.2 GHz set, schematic) is an estimate from the impulse sensitivity function and `.noise`, free-running and shaped by each mode's loop. The bias DAC's noise on v_band and v_fine dominates it.

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The jitter transfer from the forwarded clock (`model/plot_jitter_transfer.py`, model with the logic, tt parameters) shows the injection lock's own bandwidth and the fallback loop's.

![Jitter transfer at tt](doc/plots/jitter_transfer.png)

LOCK_PLOT

### 2.3 CPU time

The table gives each bench's CPU time a corner on one ngspice thread, measured on this machine (8 cores) while other runs shared it.

| bench | CPU-minutes a corner | in CI |
|---|---|---|
CPU_TABLE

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
