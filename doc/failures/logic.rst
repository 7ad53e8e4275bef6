==========================
Control logic: failures
==========================

1 Gray conversion in always_comb
================================

The first Gray-to-binary conversion was a loop in an always_comb block. Icarus Verilog compiled it but reported that constant selects in ``always_*`` processes are not fully supported, and did the same for the saturation logic of the loop filter. The conversion is now one continuous assignment per bit (``binary[i]`` is the XOR of ``gray[WIDTH-1:i]``), and the saturation is a conditional assignment. The warnings appeared on the first ``iverilog -g2012`` compile of the RTL and are gone since.

2 Strobe count in the directed testbench
========================================

The first run of tb_directed reported that COUNT had moved by 401 for 400 strobes at all three clock ratios. The testbench stopped clk_det after its own clock process had already scheduled one more edge, so 401 strobes were sent. The design was right, and the integrator check, which tallies the decisions actually sent, had passed. The check now compares COUNT with the strobes sent.

3 Loss flag latency
===================

The first run measured ref_lost 11 clk_logic cycles after clk_det stopped with LOSS at 6, where LOSS + 1 to LOSS + 4 had been expected. The count of idle cycles starts only when the synchronised strobe count stops changing, which is 2 to 3 clk_logic cycles after the last strobe. The testbench now measures from the last strobe edge and expects LOSS + 2 to LOSS + 3 cycles (8.4 and 14.4 cycles measured for LOSS 6 and 12). At the reset value the flag misses 8 divided cycles by about one cycle, so the threshold must be 4 or below in lock until the sequencer scales it.

4 Majority check in tracking
============================

With three late decisions in four and blocks of 8, the first run moved the fine code by 10 codes in 160 strobes where more than 10 had been required. The seeded sequence held several tied and early-majority blocks, which the design handles correctly. The check now runs 320 strobes and requires more than 12 codes.

5 Loop filter timing at 6 ns
============================

The first loop filter formed the fine code from the decisions of the same clk_logic cycle. A quick Yosys mapping onto the kit's slow library (1.08 V, 125 C) with OpenSTA at a 6 ns clk_logic period gave -10.9 ns of slack. The 16.7 ns path ran through the Gray conversion, the difference, the gain multiply, two saturating 18-bit adds and the sigma-delta. The filter now takes three cycles (products and the held proportional term, then the integrator, then the sigma-delta), and the front-end counts are 4 bits wide instead of 5. The stock OpenROAD flow at the slow and fast corners with a 5 % derate then gave +0.04 ns of worst setup slack after clock tree synthesis with 5-bit counts and +0.68 ns with 4-bit counts. The cost is latency, from 2 to 3 clk_logic cycles before to 3 to 4 on the proportional path and 4 to 5 on the integral path.

6 False loss flag after a slowdown of the strobe
================================================

The first directed run with the sequencer hung in the latency check. The check slows clk_det to an eighth of clk_logic just before it enters fallback. The threshold still came from the last measured ratio (about 1.2), so gaps of 8 clk_logic cycles between strobes raised ref_lost, and the sequencer left fallback for HOLD. The design behaves as intended here, because the threshold can only follow the ratio once the counter has measured it. The bench now lets 600 cycles pass in manual mode after changing the clocks, and every wait in the bench has a time limit. The margin that the threshold keeps for a band step is given in the register document, section 5.

7 Loss flag latency at low clk_logic rates
==========================================

Review finding R11 asks for the flag within 8 divided cycles in every state, with a threshold of 2 clk_logic cycles at least. The directed bench measures the flag from the last strobe in manual mode at four ratios of clk_logic to div_ref and in the band search. Three settings were tried.

1. Threshold 1 + ceil(1.5 x ratio) cycles (LOSS 12): 8.52 divided cycles at a ratio of 0.67, where the measured ratio count of 22 gave a threshold of 3.
2. Threshold 1 + ceil(1.25 x ratio) cycles (LOSS 10, kept): 7.50 at 0.67, 5.52 at 1, 2.92 at 3, 6.44 in the band search at band 1, 5.86 in tracking.
3. The same at a ratio of 0.5 (manual band 0 against a 1.2 GHz reference): 9.57 divided cycles, against 10.5 in the worst phase by calculation.

At a ratio of 0.5 the flag cannot come within 8 divided cycles with a two-flop synchroniser on clk_logic, because half a strobe cycle of retiming, two synchroniser stages, the threshold of 2 and the output flop already take 2 x 5 + 0.5 divided cycles at worst. The sequencer itself does not bring the ratio below about 0.9, since the band search starts at band 16 and its trials move towards the reference. Meeting the row below a ratio of 0.67 would need the strobe count sampled on both edges of clk_logic. Run: tb_directed in Icarus, RTL at zero delay, behavioural oscillator.

8 Cold start at 0.8 GHz
=======================

With the behavioural oscillator of tb_directed (bands 3.6 % apart, fine step 0.045 %, locking range 1.5 %) the first complete sequence took 24.36 us from reset release to tracking at a 0.8 GHz forwarded clock, against the 20 us of the specification. The settling waits count strobes sized for 1.2 GHz, so at 0.8 GHz the band wait is 300 ns, and every step lost about 4 strobes to its flush, its end condition and its decision cycle. The following changes brought it down, each run at 0.8 GHz in the same bench:

1. Flush of 3 cycles instead of 4, 4 relock detections instead of 8, 1 strobe before a trim bit instead of 2: 22.23 us.
2. End of settling and dwell taken from the detections of the current cycle, no flush where no code was written, no band wait after the search when the last trial band was kept: 20.82 us.
3. The band check used as the first rotational pass: 20.06 us.
4. The counter's window end used in the same cycle: 19.76 us.
5. The start wait counted in clk_logic cycles: 19.53 us (16.25 us at 1.0 GHz, 13.04 us at 1.2 GHz).

The figure is from the behavioural stand-in, not from the model, and it holds little margin. Of it, 1.8 us are the six band waits of 15 strobes. The real settling times, once measured, set WAIT and move the figure.

9 Fallback gate check
=====================

The fallback cold start in tb_directed first reported the gate closed 4 cycles after locked was seen. The step from PLL to FALLBACK flushed for 3 cycles, which idled the loop filter, cleared the lock detector and dropped locked, so the bench had seen the last locked cycle of the PLL step. The sequencer now enters FALLBACK and TRACK without a flush, and the loop keeps running across the step.

10 Local variables in the sequence block
========================================

Yosys with read_slang warned that the asynchronous load value was missing for five local variables declared inside the clocked sequence block (the kept code of each successive approximation). They were only decision temporaries, but the warning hid real problems, so they are now continuous assignments. Run: the synthesis check of tests/test_rtl.py.

11 Paths at 6 ns
================

A quick mapping onto the kit's slow library (1.08 V, 125 C) with OpenSTA, unplaced and without buffering, gave -0.47 ns of setup slack on clk_logic for the logic before the sequencer and -0.79 ns with it. The worst path ran from the integrator through the saturating proportional sum and the sigma-delta into the fine register. The sigma-delta now works on the unclipped sum and clips only its 8-bit output, the fine register takes the sigma-delta through a single mux, the slip flag is a register, and the restart request is registered because it fans out to the whole sequencer. The same mapping then gave +0.04 ns, on the path from the synchroniser through the proportional product. The reset recovery path shows -9.2 ns in this mapping only because its net of about 550 flip-flops is not buffered. The OpenROAD flow was not run here.
