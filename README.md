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

RESULTS_TABLE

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
