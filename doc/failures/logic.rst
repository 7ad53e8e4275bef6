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

12 Fallback loop slipping after a cold start
============================================

The logic bench case holdover_fallback gave a holdover error of 1.59 % against 1 %, and the model notes record the cause as slips for about 30 us after the sequencer enters FALLBACK. A model run with the logic at 0.8 GHz that logged the integrator and the phase every cycle (run outside the benches, synthetic typical set) showed two faults. After the rotational passes the code was up to 2 LSB off, because one quadrant step in 32 detections is 2.2 LSB. The acquisition gains (Kp 0.5 LSB, Ki 1/16 LSB a detection) then rang with the five-detection latency, the integrator swinging between 155.6 and 160.2 with a period of about 3 us and the phase by 0.17 output cycles. The 24 detections of each gain left the integrator anywhere in that swing, and the tracking gains could not pull it in before the phase had walked a quarter cycle. Three changes were tried, each with the same run at 0.8, 1.0 and 1.2 GHz followed by the case's 1.5 % drift over 150 us.

1. Acquisition gains for 64 detections, then a middle stage (half the acquisition Kp, a quarter of its Ki) for 64, tracking Ki raised from 1/256 to 2/256: FALLBACK slipped and measured again two to six times at 0.8 and 1.2 GHz.
2. Acquisition stage lengthened to 192 detections: still two slips at 0.8 GHz and one at 1.2 GHz.
3. Second rotational pass of 128 detections in fallback (0.54 LSB a quadrant step) and acquisition Ki lowered to 8/256, with the stages of attempt 2: no slip at any of the three frequencies, during the drift included. The case now gives +0.027 %.

A behavioural bang-bang loop in Python with the same latency (not kept in the tree) agreed: from 300 random start phases with up to 1.2 LSB of frequency error, the stages of attempt 3 left at most 0.45 LSB and never slipped in 4000 detections of tracking, while the old gains slipped in about two starts of three. The tracking Ki of 2/256 follows 0.39 LSB/us at 0.8 GHz, where the case's drift needs 0.22 LSB/us and the old Ki gave only 0.195. The model bench gives bandwidth_fallback_mhz = 0.62 with these gains, against 0.42 before.

Two faults showed on the way. The lock detector counted quadrant steps from the start of acquisition, so a loop that had pulled in by one quadrant read its next dither across the new zero as a slip. The slip test now restarts with the middle stage. A slip in FALLBACK now returns to ACQUIRE with the gate open, as a slip in TRACK does, because a bang-bang detector gives no mean decision while the phase rotates. Run: logic bench and model bench, synthetic typical set.

13 Fallback start entry and the fallback jitter
===============================================

With note 12 in place the model bench gave jitter_fallback_ps = 66.4, against 27.95 before. Its fallback run starts with the start entry at tracking from a random phase, and the tracking gains alone needed more than 500 detections to pull the phase in while the integral overshot by several LSB. The new slip rule then sent the loop back to ACQUIRE inside the dither window. Both fallback entries now run the PLL stages of note 12 from the loaded codes, with the gate open at once for entry 2, and the model bench gives jitter_fallback_ps = 16.1 (8.6 ps of it dither at 0.8 GHz). The directed testbench and the d_cosim smoke run write equal acquisition and tracking gains where they time the loop filter.

14 Cold start margin at 0.8 GHz
===============================

The logic bench case cold_start_0g8 took 19.91 us (model with noise) and the model bench gave cold_start_us = 19.63, against 20 us. The steps that the band waits and the band check take were cut without changing what the check, the edge search or the trim search measure:

- The first band count after START needs no wait, since band 16 and fine 128 stand through the start wait (0.3 us at 0.8 GHz).
- Steps of one or two bands wait LOSS[15:8] strobes, 8 at reset, instead of 15 (0.3 us).
- The band check decides on the count window of the last kept trial of the search, which was made at the same band and fine code, instead of counting 32 strobes again (0.7 to 0.9 us).
- With injection to follow, the PLL runs only its 24 acquisition detections, since its code only has to lie in the locking range (0.5 us).

Shortening the injection settling from 24 to 12 detections was tried as well. The case locked_phase_offsets then centred 0.73 % off at a 1 % range and 30 deg, so the 24 detections stay. The case now takes 17.82 us, and the same start with eight other seeds of the model took 17.28 to 18.04 us. The model bench gives 17.83 us. The band waits are still reset values sized for 200 ns and 107 ns at 1.2 GHz, and must follow the measured band settling.

15 Loss flag at low clock ratios
================================

Note 7 left the flag at 9.57 divided cycles for a clk_logic to div_ref ratio of 0.5. The reference monitor now samples the Gray strobe count once on each edge of clk_logic, without the second synchroniser stage, and an idle cycle is one in which the count did not change between two falling edges. Only one bit of the count changes per strobe, so a metastable sample resolves to the old or the new count and moves the change by half a cycle, and each sample has half a clk_logic cycle to resolve before the idle count uses it. The window of each idle cycle is still one clk_logic period, so the threshold keeps its margins. The flag now rises threshold + 0.5 to threshold + 1.5 cycles after the last change of the count, which gives 7.5 divided cycles at a ratio of 0.5 in the worst phase. The directed testbench measured 6.05 divided cycles at 0.5, 4.60 at 0.67, 4.67 at 1 and 2.42 at 3, and the new logic bench case loss_at_half_ratio gives 5.80. The loop's detections keep their two-flop synchronisers. The monitor adds 12 flip-flops, four of them on the falling edge. A quick mapping onto the kit's slow library with OpenSTA, as in note 11, gave +1.24 ns of setup slack on the half-cycle path from the falling-edge samples to the idle count at a 6 ns clk_logic, and the worst clk_logic path stayed at +0.04 ns. The OpenROAD flow was not run.

On a patched copy of the RTL, the doubled threshold of the loss fault then gave 6.85 divided cycles in loss_and_return and 7.03 and 6.59 in the two holdover cases, all within the row, so none of them catches it any more. The new case loss_at_half_ratio catches it with 9.65 divided cycles, since at a ratio of 0.5 a doubled threshold of 4 cycles alone takes 8 divided cycles. The bench reports failures = 1 on the patched copy.

16 Reference beyond every band calibrated on an aliased band
============================================================

The logic bench case beyond_every_band_2g0 had the band window at 5 to 25, so it failed on the window and never reached the test for a reference beyond every band. With the whole range open, a 2.0 GHz forwarded clock calibrated at band 30, opened the gate and tracked, also with the logic of the previous pass. At band 31 (0.78 GHz against a 1.0 GHz target) the oscillator falls 1.77 output cycles behind between detections, which the quadrant steps read as a lead of 0.23 cycles without a skip, so the band check stepped down to band 30, where the aliased error looked small. The bang-bang PLL then locked at 6 oscillator cycles a strobe instead of 8. The band check now treats a clk_logic count 2 or more from 32 as beyond its limit and takes the direction from the count, and it fails calibration when the count is still that far after its two steps. The case now runs with the whole range open and reports cal_fail from 2.73 us with the gate closed, and a new case below_every_band_0g5 does the same at band 0.

17 Injection before the band settled at the start entry
=======================================================

Start entries 1 and 2 loaded BAND, FINE and TRIM in the same cycle in which they raised inj_en (and gate_en for entry 2), so a stored calibration at a band other than the present one was injected into an oscillator still several percent off. The oscillator needs 98 to 129 ns to come within 0.1 % of its final frequency after a band step at tt, ss and ff (bias_dac note 13), and the loop bench had to preset the codes in manual mode to avoid the step. The entries now load the codes and wait in a new state ENTRY (14) for WAIT[7:0] strobes with injection off, as after any band write, before they raise inj_en. Entry 1 then gives the lock another WAIT[7:0] strobes and 24 detections to pull in before the edge search, which it had before the change as well. The new logic bench case entry_three_bands_away starts at injection from band 16 into band 19, with the band lag of the model set to 129 ns. With the RTL of the previous commit it reports inj_en 0.0 strobes after the band load and the oscillator 8.48 % off at that moment. With the change it reports 19.2 strobes (WAIT[7:0] is 15), -0.005 %, tracking at 8.65 us and a centre error of +0.125 %. The directed testbench checks that entry 2 holds inj_en and gate_en low through the wait and raises them 15 to 22 strobes after the CTRL write (20 measured).

18 Loss flag before the first strobe
====================================

A start entry written in the first clk_logic cycles after reset raised ref_lost one cycle after injection enable in the loop bench (loop note 17). The clk_det domain leaves reset only after two clk_det edges, so the strobe count stood still for three clk_logic cycles and the reference monitor took that for a loss. The monitor now counts idle cycles only from the first change of the strobe count after reset. A reference that never arrives is still flagged, 255 + threshold clk_logic cycles after reset release, so that a host sees it. The patch of the loss-threshold fault still applies to the reference monitor (with an offset of 18 lines), and on the patched copy the logic bench reports failures = 1 (loss_at_half_ratio, 9.65 divided cycles).

19 Edge search blind to a quarter cycle a detection
===================================================

With the wait of note 17 the logic bench case locked_phase_offsets missed at 2 %/5 deg and 2 %/30 deg (centre errors +0.933 and +0.933 %), and after the second WAIT[7:0] of entry 1 at 2 %/5 deg alone. A cocotb run of that start that logged each clk_logic cycle showed the cause: at the first upper trial, 64 codes above the loaded code and 3.7 % above the centre of the locking range, the phase advanced by 0.24 to 0.26 output cycles a detection. The detector read that as a skip of two quadrants on every other detection and no step in between, so the net quadrant count stayed at zero for the whole dwell, the trial counted as locked and the upper edge came out at code 210 instead of about 172. Without the wait the injection started at another phase and the case had passed. Two changes were tried, each on the two cases of the logic bench that start at injection:

1. Any skip in a dwell is a slip: centre errors -0.661 % at 1 %/30 deg and +1.478 % at 2 %/5 deg, because a phase pulling in after a code step can skip once.
2. Four skips in a dwell are a slip (kept): every offset within +0.003 to +0.086 %, and the whole logic bench at 0 failures in 18 cases.

A locked or pulling-in phase gives at most an occasional skip in 24 detections, while a phase moving by a quarter cycle gives about twelve. The count is a 4-bit saturating register in the sequencer. Yosys generic synthesis now gives 5,291 cells with 593 flip-flops (5,250 and 580 before). The OpenROAD flow was not run on this change.

20 Trim written on a running strobe
===================================

The trim code left the sequencer on clk_logic and reached delay_trim at any phase of the strobe. A load switch that turns on while its node is high shares charge with the node and can put a runt on the strobe and clk_det, and a bit that turns off while its node is high leaves its plate charged and delays the next edge. The trim output is now a register on clk_det, loaded on its rising edge through a request and acknowledge handshake from clk_logic, and the front end drops the detection after each change and primes the quadrant again. Every measurement after a trim write holds its flush until the acknowledge has returned.

The first cut of the logic bench case trim_writes_at_many_phases read RATIO[15:8] as soon as the trim output had changed and found the new code in 0 of 120 reads, because the readback follows the acknowledge 2 to 3 clk_logic cycles later. The case now reads it 3 cycles after the change and finds 120 of 120. The case writes 120 codes with injection off and the oscillator 1 % off the reference, so the requests fall in all 8 eighths of the strobe period. Every change came on a rising edge of clk_det, no detection after a change reached the phase, quadrant or skip counts, and the trim output followed a write within 6.5 strobes. With the drop tied off on a copy of the RTL the case reports 120 such detections counted. The directed testbench makes 96 writes at every phase and checks the same, and that the decision sum leaves out exactly the dropped detections.

The handshake costs about 3 strobes a trim write. The directed testbench's cold start at 0.8 GHz went from 17.28 to 17.70 us on the same random sequence, and Yosys generic synthesis now gives 5,486 cells with 635 flip-flops, with the changes of notes 21 to 23. The OpenROAD flow was not run on this change.

21 Slip flagged on a steady lock after the start entry at tracking
==================================================================

The whole transistor loop, started at tracking at a forwarded clock other than 1.2 GHz, locked within 40 ns of injection enable and held, and 96 ns after enable the logic flagged a slip, dropped injection and returned to acquisition. Entry 2 goes from ENTRY to TRACK in the cycle it raises inj_en, and the lock detector starts counting after the 3-cycle flush. The detections made while the lock pulled in reach clk_logic two to three cycles after they are made, so they fell into the slip test. The quadrant read 01, 11 and 10 in the three detections from enable, two steps down, which was a slip by the rule of two steps. An earlier fix, not kept, held the lock detector clear for INJECT_DETECTIONS after the first pass of ENTRY. The sequencer now holds the lock detector clear for 24 detections after every rise of inj_en, whichever state raised it. The new section of the directed testbench replays the entry with those decisions and then holds 10 for 300 strobes. The RTL of the previous commit flagged the slip and ended in state 7 with lock_lost set, and the new RTL stays in TRACK, locked and without lock_lost. A rotating quadrant on that steady lock still gives the slip and acquisition.

22 Divider slips read as a slip in tracking
===========================================

After the change of note 20 the logic bench case runt_in_tracking failed (8 output slips, fine code 65 LSB off), because the sequencer took a slip and recalibrated. The cold start had become 0.34 us longer, so the runt came at another moment of the dither. A run of the same runt and a missing edge after cold starts at twelve other seeds (1.0 GHz, synthetic typical set) gave a false lock loss in 6 of 24 on the RTL of the previous commit and 5 of 24 with note 20, so the fault was there before and the case had passed by chance. A runt moves the strobe by half an output cycle. Tracking dithers across a boundary between a late and an early quadrant, so the first detection after the move can read as one step instead of a skip, and the dither around the new zero then completes two steps in one direction. Counting up every way the half cycle and the dither can combine gives up to three steps one way. A limit of three steps was therefore not tried. With a slip at four net steps (a whole output cycle) the 24 runs gave no lock loss, and the logic bench gives 0 failures in 20 cases. A real loss of lock, a phase that keeps rotating, is now flagged after a whole output cycle instead of half of one. A single hop between the two lock points is no longer flagged, but it could never be told from a divider slip at the detector. The directed testbench gives the rotation 6 strobes instead of 4 before it checks for the slip.

23 Start entry before the first strobe in the loop bench
========================================================

With the trim output taken only from the clk_det register of note 20, the loop bench at tt (signoff sim on commit 10b2ccf, schematic) missed its lock rows with 185 cycles against 200. The bench writes the start entry in its first 0.4 ns, before the forwarded clock has made a strobe, and from 0.5 ns its analog codes follow the logic. The trim stood at 128 instead of the loaded 17 until the third clk_det edge, at 60 ns, and state ENTRY held its flush for the trim until then, so injection came at 127 ns instead of 20 ns and the hold window ran short. Until the first strobe after reset release reaches clk_logic, the trim output now follows the sequencer's code directly, and the first handshake hands the same code to clk_det before the output changes over. The same bench then gave 266 cycles, injection at 20.3 ns, a start error of 60.7 deg and a model agreement of 1.72 %, as before the change (8.7 CPU-minutes). The directed testbench checks that a code written before the first strobe is on the output at once and stays there through the changeover.

24 Band waits on the present chain
==================================

The band waits of 15 strobes after a band write and 8 after a step of one or two bands had been set before bias_dac's rework. band_settle.py was run again at tt, ss and ff on the cells of commit 8f22b8a (schematic, 16.5 CPU-minutes a corner). The slowest band step (band 8 to 16) came within 0.1 % of frequency in 74, 104 and 62 ns, and the slowest step of one band in 64, 98 and 62 ns, so the 107 ns of the short wait at a 1.2 GHz forwarded clock left almost no margin at ss. Both waits are now 12 strobes (160 ns at 75 MHz strobes, 1.55 times the slowest step at ss). Steps of two bands were not run, so the short wait is taken from the slowest step of any size. The model bench with the logic gives cold_start_us = 18.16 at tt, 18.23 at ss and 19.19 at ff (worst of 0.8, 1.0 and 1.2 GHz, the 0.8 GHz start at both corners), against 17.7, 18.0 and 18.7 before, most of the rise coming from the trim handshake of note 20. The logic bench case cold_start_0g8 gives 18.15 us.

25 Holdover after the drift ramp
================================

Holdover was judged only on a reference lost right after a fresh centring. The model bench's new scenario holdover_drift centres at the cold end's strobe and tap delays of the drift scenario, tracks while both ramp to the hot end over 30 us, then stops the reference, and the row holdover_error_pct takes the worse of the two cases. The held code carries the offset that the drift left, so the row fails at ss and ff, as drift_centring does. The table gives the worst of 0.8, 1.0 and 1.2 GHz (model bench by make model-bench on commit c853462, schematic block runs).

.. list-table:: Holdover error over 10 us
   :header-rows: 1

   * - case
     - tt
     - ss
     - ff
   * - lost after a fresh centring
     - 0.104 %
     - 0.136 %
     - 0.075 %
   * - lost after the drift ramp
     - 0.893 %
     - 1.415 %
     - 1.036 %

The logic bench case holdover_after_path_ramp runs the same sequence at 1.0 GHz on the synthetic set, whose paths drift by only 10 ps against each other, and gives -0.091 %. Matched strobe and tap paths cure the row, and it was not tuned here.

26 Band check between two bands
===============================

A forwarded clock whose output lies between two bands' fine-128 frequencies took 20.24 us from reset release to tracking at tt (0.84 GHz, make model-bench on commit 408043d, schematic block runs), against 20 us. The band check's limit of 18 quadrant steps in 32 detections is about 1.76 % of frequency, less than half of the band step (4.3 % between bands 13 and 14 there). At 0.84 GHz band 13 runs 2.27 % slow and band 14 1.98 % fast, so the check stepped from 13 to 14, rejected that too, stepped back and only then went on to acquisition at band 13. The two wasted counts with their settling waits cost about 1.85 us, at the end of the clock range where the rest of the start already takes about 18 us. The model bench had run cold starts only at 0.8, 1.0 and 1.2 GHz, and the logic bench on the synthetic set with 3 % bands, where half a step lies inside the limit. The cold-start sweep of 0.80 to 0.90 GHz in 10 MHz steps (make cold-start-sweep on commit 408043d) showed the same detour of two steps at 0.84 GHz at tt (19.97 us, just inside with that sweep's tuning fit), at 0.84 GHz at ss (20.11 us, a miss) and at 0.85 GHz at ff (19.37 us).

Two changes were made together. The check limit's reset value is now 26 steps, about 2.5 %, which lies above half of every band step that the sweep met at the three corners (the widest is 4.9 %, bands 23 and 24 at ss), so a reference between two such bands passes at one of them. A limit alone would leave the detour wherever a band step is wider than twice the limit, as at a carry of the band code, so the check also stops when the count after a step points back towards the band just left. It then keeps the band with the smaller error, returning to the band just left only when that one had the smaller net count or the new window aliased. The check still steps when an error lies beyond the limit, and the tests of a two-quadrant step and of a clk_logic count 2 or more from 32 are unchanged, so the aliasing of section 4 of the registers document and the references beyond every band are still caught (logic bench cases beyond_every_band_2g0, below_every_band_0g5 and the outside-window cases, directed testbench's calibration failures).

On commit 7842917 the model bench at tt (make model-bench) gives 17.56 us at 0.84 GHz with no check step, and the main clocks' figures are unchanged, except that the 1.0 GHz start also lost a check step (16.76 to 14.64 us) and its injection dither moved from 5.896 to 5.899 ps. At ss the 1.0 GHz start also lost its check step (16.13 to 14.80 us, make model-bench on commits 408043d and 9cbdb04's CI run), which moved that clock's own figures, jitter_injection 8.277 to 8.232 ps (the row's worst at ss), drift error 1.038 to 1.105 % and holdover 1.034 to 1.109 %. The worst over the clocks of drift_centring (1.119 %) and holdover (1.109 %) at ss, both listed misses, and the rows' figures at ff are unchanged (CI run of commit 9cbdb04). The sweep (make cold-start-sweep on the same commit) gives at most 18.50, 19.40 and 18.06 us at tt, ss and ff, with one check step at 0.81 GHz at tt, at 0.80 and 0.85 GHz at ss and at 0.86 GHz at ff, each where the search ended on a band more than 2.5 % off and the next band lay closer. The directed testbench now samples the behavioural oscillator's phase between its 0.25 ns steps, since those steps are a quarter of a quadrant at 0.5 GHz and gave skips at a 2.4 % error that a real detector does not see. Its new section runs bands 4.8 % apart. With the reset limit the midpoint passes the check with no step, and with the limit at 8 steps every position between the bands ends on the nearer band after one step and at most one return. The RTL of commit 408043d fails four of its checks, the midpoint among them. The new logic bench case wide_band_gap_sweep makes 11 cold starts across a 4.8 % gap near 0.85 GHz, and reports a worst of 18.58 us, against 29.71 us at 0.8527 GHz on the RTL of commit 408043d. Yosys generic synthesis gave 5,571 cells with 650 flip-flops (5,500 and 640 before), and 5,601 cells on commit b5f09ef, where the limit test takes the window's magnitude. The OpenROAD flow was not run on this change.

27 Band window and start wait in the registers document
=======================================================

Section 5 of the registers document put fine 128 of band b near 0.251 x 1.047^b GHz at tt, 0.178 x 1.046^b at ss and 0.388 x 1.046^b at ff, a fit to the tuning bench's band ends, and concluded that bands 30 and 31 are never needed, so that a host might narrow WINDOW. The fit gives 0.523 GHz at band 16 at tt, where the model's block run with the top's loads gives 0.4675 GHz, and 1.04 GHz at band 31, where band 31 fine 255 runs at 0.968 GHz. With the tuning bench's own figures at ss (band 31 fine 255 at 0.671 GHz, a fine range of 11.31 % and about 4.6 % a band) fine 128 of band 30 lies near 0.61 GHz, so a 0.6 GHz output needs band 30, or band 31 with bias_dac's mismatch, and a window of bands 0 to 29 would give cal_fail with a 1.2 GHz forwarded clock at ss. The formula and its conclusions are withdrawn, and the section now says that every band can be needed. Section 4 also said that START holds the reset codes for the bias without saying that its wait covers the bias only after a fast supply ramp (bias_dac entry 22), and it now says so, as does the README beside the cold_start row.
