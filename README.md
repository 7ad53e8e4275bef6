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

The table gives the figures of the first whole loop and of the block benches. Every figure comes from a schematic simulation in ngspice with the kit's models; nothing is extracted yet and the model does not exist yet. Rows of the specification that are not met or not built stand in signoff/pending with their reasons.

| figure | value | limit | run |
|---|---|---|---|
| lock with injection, forwarded-clock cycles held within 5 deg | 304 at tt, 280 at ss, 234 at ff | 200 or more | loop bench (benches/loop/loop.py) at each corner with the codes its own block runs found, schematic |
| shortest output half period through gate release and injection enable | 46.0 % at tt, 48.6 % at ss, 48.2 % at ff | 40 % or more | loop bench, schematic |
| supply power of the analog blocks, locked at 1.2 GHz | 4.49 mW at tt, 4.28 mW at ss, 4.84 mW at ff | 12 mW with the logic | loop bench, schematic |
| amplitude at the pins | 201 mV at tt, 221 mV at ss, 202 mV at ff, peak-to-peak differential | 200 mV | loop bench, schematic |
| phase error at injection enable, against the final phase | -82 deg at tt, -90 deg at ss, 75 deg at ff | 90 deg or more asked of the bench | loop bench, schematic; placed 90 deg from the lock point of a block run, see below and signoff/pending |
| free-running error at injection enable | 3.4 % at tt, 0.4 % at ss, -0.7 % at ff | none set | loop bench, schematic; the band write has not settled, see signoff/pending |
| CPU time of the loop bench | 19.8 minutes at tt, 17.1 at ss, 22.1 at ff | 15 minutes planned | loop bench, one ngspice thread, this machine; not met, see signoff/pending |
| logic outputs unknown after reset | 0 bits | 0 | logic bench (Icarus reset test), RTL at zero delay |
| receiver gain, pins to rx at 1.2 GHz | 3.57 tt, 3.33 ss, 3.72 ff | 3 or more at ss | receiver bench, schematic |
| injector tail headroom (Vds - Vdsat) | 0.166 V tt, 0.055 V ss, 0.273 V ff | above 0 | review bench r4_operating_point, schematic |
| ref_cmos edges with inj_en low, 0.8 GHz, 200 mV | 30 in 30 cycles at tt | every cycle | review bench r4_ref_toggle, schematic |
| injected 2f current reaching the steering pair | 0.79 at 0.8 GHz, 0.79 at 1.2 GHz, tt | 0.5 or more | review bench r5_current_division, schematic |
| delay_trim step and range | 11.4 ps largest step at ss, 1.48 ns range at ff | 12 ps or less, 1.4 ns or more | delay_trim bench, schematic |
| output duty and I/Q error, nominal devices | 49.7 to 50.1 %, under 0.03 deg | 47 to 53 %, 4 deg | outpath bench at tt, ss and ff, schematic, ideal oscillator-like sources |

The lock transient at tt (loop bench, schematic, `benches/loop/plot_lock.py` on the run's waveform) shows the phase of out_i_p against the forwarded clock through gate release and injection enable. At injection enable the bench delays the forwarded clock so that the oscillator stands 90 deg of the output from the lock point that a block run with injection found at the same codes; 90 deg is the largest error from which a second-harmonic lock can start, because its lock points lie 180 deg apart. The tracking loop then moves the locked phase towards the detector's zero, because trim stays at its reset value, so the error measured against the final phase is smaller at tt and ff.

![Lock transient at tt](doc/plots/lock_tt.png)

The loop bench's CPU time a corner (the three runs above, one ngspice thread each, run side by side) splits into about 2 minutes of block runs (four free-running runs for the codes, one with injection for the lock point, each about 25 s), about 35 s for the operating point of the whole loop, and 14 to 19 minutes for the whole-loop transient of 354 to 367 ns. The plan asked for 15 minutes a corner, so this stands in signoff/pending; doc/failures/loop.rst records what the time went into. A whole `.ci/run` on a fresh clone with an empty HOME took 25.5 minutes on this machine (8 cores, 58.5 CPU-minutes), of which sign-off, with the three loop corners side by side, took 20 minutes.

The tuning, quadrature, injection, model, fallback, logic and flow benches of the plan are not built yet, so their rows (range, band overlap, fine step, locking range, centring, jitter, bandwidths, quadrature under mismatch, fallback, loss of reference, holdover, cold start, logic bench and flow) are all open.

## 3 Using the project

Two commands do the whole job on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make test` | netlists the xschem cells and runs the quick tests (measurement code, logic reset and directed benches) |
| `make signoff` | runs `signoff run signoff/sunquad.toml`: every bench at the tt, ss and ff corners, held to the specification's limits |

`make loop CORNER=tt` runs the whole transistor loop at one corner, `make loop-behavioural` runs the same loop on behavioural blocks around the real logic, and `make review` runs the review benches of section 4. CI runs `.ci/run`, which installs what it uses, runs `make test`, signs off every configuration in signoff/ and prints signoff/pending.

The project needs ngspice 45 with d_cosim and Icarus Verilog 13 (`ivlng`), xschem, Yosys, Python 3.11 with numpy and pytest, the ihp-sg13g2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. The last line that `signoff run` prints is its verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is on the pending list, signoff/pending, which names each open row with its figure and reason.

## 4 Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic each |
| spice/ | hand-written levels: div16, div8 and the analog top |
| rtl/ | sunquad_ctrl in SystemVerilog |
| benches/ | ngspice decks and the scripts around them |
| sunquad/ | measurement code |
| tests/ | pytest cases; tests/cases/ holds inputs that the project writes |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| doc/ | design review table, registers, design failure notes |
