.. ===========================================================================
.. design_review.rst   Review findings on the plan and their coverage
.. ===========================================================================

=======================
Sunquad design review
=======================

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it,
a second reading of the plan found three more cases (S1 to S3), the
review of the first whole loop found L1 to L7, a reading of the work
that followed it found W1 to W5, the review of the corners found V1
to V12 and P1 to P5, and later readings found V13 and V14. Each
finding below has its failing case, its severity, the fix taken or the reason
for none, and the test or run that covers it. Where the covering run is not
built yet, the last column names the part of the work that brings it, and the
item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Every sequencer step counts detections, which take 20 ns at a 0.8 GHz
       forwarded clock; budgets worked at 64 to 75 MHz gave a cold start of
       22 to 25 us against 20 us.
     - serious
     - Budgets worked at 50 MHz: band bits of 32 strobes, a 7-bit edge search
       with 24 detections a step that ends at the first slip, relock time
       included (18.1 us).
     - Row cold_start (model bench with the logic, 0.8, 1.0 and 1.2 GHz,
       every corner, and 0.84 GHz at tt, between bands 13 and 14): 18.56,
       18.63 and 19.22 us at tt, ss and ff in the CI run of commit 9cbdb04;
       make cold-start-sweep from 0.80 to 0.90 GHz at every corner, 19.40 us
       at worst (commit 7842917, README section 2.4); and the logic bench's
       cold starts at 0.8, 1.0 and 1.2 GHz (18.15, 14.42 and 12.34 us, model
       around the logic, synthetic typical set, commit b5f09ef). The first sequencer took 24.18 us at 0.8 GHz
       (doc/failures/model.rst note 5, doc/failures/logic.rst note 14).
   * - R2
     - A 16-cycle count window is about two bands, so a 1.04 GHz reference at
       tt can end the band search 7.3 % low, beyond the fine code's reach.
     - serious
     - Band check with the rotational detector after the search, stepping
       the band up to twice and keeping the band of the smaller error when
       a count points back (V13); a band step when acquisition or an edge comes
       within 16 codes of an end; band step 3.6 % or less. After the tail
       bias rework the band step is 4.6 % on average and 6.8 % at the 15
       to 16 carry at ss, above this bound (signoff/pending,
       band_step_plan; S2).
     - Logic bench cases cold_start_between_bands, band_gap_sweep (11
       starts 0.1 % apart across a band midpoint of 3 % bands, random clock
       phases; worst 13.31 us and 0.079 % off centre) and
       wide_band_gap_sweep (11 starts across a 4.8 % gap; worst 18.58 us and
       0.077 %), model around the logic, commit b5f09ef; the directed
       testbench's band-check section at 4.8 % bands; the model bench's
       0.84 GHz start at tt and make cold-start-sweep (V13).
   * - R3
     - An independent fine DAC adds a fixed conductance a code, so the
       relative fine step falls about as 1/f and spans 2.5:1 over the bands.
     - serious
     - The fine DAC's full scale tracks the band's tail overdrive inside
       bias_dac; largest to smallest step 1.6 or less.
     - Rows fine_step_min, fine_step_max and fine_range (tuning bench:
       single steps at the major carries and both ends in bands 0, 15 and
       31, every corner). The sinks' reference is now a fixed share of the
       band chain's output, and the tails mirror the chain, so the fine
       span stays at 12.1 to 12.7 % and the steps at 0.040 to 0.054 % at
       every corner (bias_dac note 19, tuning note 10, tuning bench under
       signoff sim, schematic).
   * - R4
     - The PMOS injector's gates must sit at or below about 0.47 V at ss while
       a directly coupled receiver sits near 0.92 V at ff; a shorting disable
       switch cuts the swing so ref_cmos stops when injection is off.
     - serious
     - rx is AC-coupled to the injector's gates, which are biased from a
       replica of the injector's tail; inj_en low opens series switches and
       ties the gates to the bias; ref_cmos comes from a buffered node inside
       the receiver.
     - Review bench r4_operating_point (receiver and ilo at tt, ss and ff:
       injector tail headroom, receiver saturation margin at full swing) and
       r4_ref_toggle (inj_en low, 0.8 GHz, 200 mV: ref_cmos toggles every
       cycle), both run by make review in CI. With the injector tail at 0.3
       of ibias_inj (7.2 um) and the mirrored tails the headroom is 0.462,
       0.372 and 0.551 V at tt, ss and ff (make review, schematic); with the
       24 um tail and the earlier bias it was 0.391, 0.293 and 0.485 V.
       The injector tail was first widened from 4 to 16 um after an ss run
       showed -0.046 V. The receiver's gain falls to 2.41 at ff, 1.14 V,
       125 C (benches/injection/crossings.py), listed in signoff/pending.
   * - R5
     - A 5 pF tail filter at 1.2 GHz takes about 77 % of the injected second
       harmonic current, halving the locking range.
     - serious
     - No filter capacitor on the injection node; at least half the injected
       2f current reaches the steering pair.
     - Review bench r5_current_division (ilo at 0.8 and 1.2 GHz, tt), run by
       make review in CI: 0.53 of the injected 2f current reaches the
       steering pair at 0.8 GHz and 0.63 at 1.2 GHz with the 7.2 um
       injector tail and the mirrored tails (schematic, tt). Row lock_range on the injection bench follows; that
       bench runs by hand (make injection), outside CI for its CPU time.
   * - R6
     - Bands reach about 0.3 to 0.95 GHz at tt, so a 1.4 GHz forwarded clock
       calibrates and opens the gate at 0.70 GHz with cal_fail low.
     - serious
     - Band window registers; a band outside the window reports cal_fail
       and keeps the gate closed. They reset to every band, because a
       0.6 GHz output needs band 30 or 31 at ss (registers, section 5; V14).
     - Logic bench cases outside_window_1g4, outside_window_0g7,
       beyond_every_band_2g0 and below_every_band_0g5: cal_fail high and
       gate_en low throughout (commit b5f09ef). The reset window stays 0 to
       31 until the extracted tuning sets it (signoff/pending,
       band_window_reset).
   * - R7
     - One dropped count in div16 moves the strobe half an output period; an
       I-only decision then inverts and tracking walks off without a flag.
     - serious
     - A second, matched sampler on tap_q; the decision is bb_i XOR bb_q,
       right at either crossing of I.
     - The detector carries both samplers and the logic forms bb_i XOR bb_q;
       the loop bench runs them on transistors. Logic bench cases runt_in_tracking
       and missing_div16_edge: over 100 us the fine code stays within 1 LSB
       and the output does not slip (model around the logic).
   * - R8
     - A warm-up after centring moves the tracked code by about 1.16 %, so
       restoring the code from centring starts holdover off by more than
       1 %.
     - serious
     - On loss, the fine code returns to the tracked integral sampled one
       decimation period before the flag.
     - Row holdover (model bench) and the logic bench cases
       holdover_after_drift (0.119 %) and holdover_fallback (0.027 %), each
       with a 1.5 % drift between centring and loss. The fallback case first
       missed at 1.59 % because the PLL entered tracking 1 to 2 LSB off
       (doc/failures/logic.rst note 12).
   * - R9
     - A locked phase that crosses the detector's zero during the edge search
       reads as a slip, putting the centre up to 0.5 % off.
     - serious
     - A slip is two quadrant steps in one direction within the dwell.
     - Logic bench case locked_phase_offsets: 0, 5, 30 and 60 deg from the
       detector's zero at 1 % and 2 % locking range, every start centred
       within 0.13 % (model around the logic).
   * - R10
     - 200 mV behind 2 x 50 ohm read as the open-circuit swing gives 100 mV at
       the pins and about half the injection.
     - serious
     - 200 mV peak-to-peak differential at the pins; receiver gain 3 or more
       at 1.2 GHz at ss.
     - The loop and injection benches print the amplitude at the pins at
       every corner: 201.5 to 201.9 mV at tt, 209.8 to 210.2 at ss and 193.3
       to 194.3 at ff on the injection bench (CI run of commit a7421db,
       schematic). At ff the 2 x 50 ohm source falls short of 200 mV where
       the termination's rppd runs low (signoff/pending, pin_amplitude_ff).
       The receiver's gain at 1.2 GHz is 2.41 at the fast, hot, low-supply
       crossing (receiver failure note 8, signoff/pending, crossings_runs).
   * - R11
     - A fixed loss threshold of 6 clk_logic cycles is 12 divided cycles
       while a low band runs the oscillator at half rate.
     - moderate
     - Threshold scaled by the last measured ratio of clk_logic to div_ref,
       2 cycles at least.
     - Logic bench cases loss_in_band_search (2.89 divided cycles),
       loss_and_return (3.85) and loss_at_half_ratio (5.80), and row
       loss_flag (model bench). The monitor samples the Gray strobe count on
       both clk_logic edges (doc/failures/logic.rst note 15).
   * - R12
     - Bisecting six locking-range edges takes about 33 CPU-minutes a corner,
       pushing CI past 40 minutes.
     - moderate
     - Edges predicted from the locked phase at two detunings, then one run
       each side of each edge; the logic fault aimed at the logic bench.
     - The injection bench chains short runs from each other's final state,
       predicts the edges from two locks, places its first codes from the
       clock before and decides a runaway at its slowest point; it takes
       3.9, 4.0 and 5.8 CPU-minutes a corner in the CI run of commit a7421db,
       where it runs at every corner (injection failure note 13). CPU time
       of each bench and the wall time of the CI run are in the README.
   * - S1
     - After calibration at -40 C, a 5 % change of the 2 ns CMOS strobe path
       moves the strobe 100 ps (43 deg at 1.2 GHz) while the oscillator taps
       pass only a converter; tracking reads this as frequency drift and
       detunes the oscillator by sin 43 deg of the locking range, 0.7 to
       1.7 % off centre, and loses lock at 10 %.
     - serious
     - div16 retimes its output with a flop clocked by ref_cmos, so the
       divider chain's ripple delay drops out of the strobe. The trim's own
       drift and a matched delay in the tap path remain open.
     - The divider bench measures the div_ref delay drift with and without
       retiming: 5 to 6 ps against 13 to 16 ps from -40 to 125 C, and 12 to
       22 ps against 53 to 96 ps from 1.14 to 1.26 V (schematic, tt, ss and
       ff). The delay_trim bench shows the trim itself drifting by -121 ps at
       ss from -40 to 125 C at code 128, so the case still holds. After the
       tail bias rework (ilo failure note 14) the oscillator holds 0.6 GHz at
       both ends of the range, and the tap path drifts +58, +146 and +95 ps
       against the strobe path from -40 to 125 C at tt, ss and ff
       (benches/outpath/path_drift.py, make path-drift, schematic). Row
       drift_centring (model bench) now has a figure, 0.75 / 1.33 / 1.39 %
       against 0.5 %, and stays in signoff/pending. A converter with wider
       mirror loads cut the drift to +8, +104 and -9 ps but moved the ff
       locking range, so it was not kept (quad_converter failure note 3).
       After the matched-path work of P4 the tap path drifts +55.6, +106.1
       and +96.1 ps against the strobe path at trim 0; drift_centring is
       0.72, 1.12 and 0.93 % at tt, ss and ff and stays in signoff/pending.
   * - S2
     - With a 0.03 % fine step and a 3.6 % band step, the fine range (7.65 %)
       cannot hold the band step, both edges of a 2.5 % locking range and
       16 codes at each end (9.6 %); calibration then alternates between two
       bands without end.
     - serious
     - bias_dac was first designed for a band step of 2.5 % or less and a
       fine step of 0.04 to 0.06 %. After the tail bias rework the process
       spread asks for a band step near 5 %, so the fine range is 12 %: it
       holds a 5.2 % band step, two 2.5 % edges and 16 codes of 0.048 % at
       each end (11.7 %).
     - Rows fine_range (tuning bench: 12.45 % at tt, 12.68 % at ss, 12.10 %
       at ff, signoff sim, schematic) and lock_range_max (injection bench,
       by hand on the settled cells: 2.24, 2.11 and 3.02 % at tt, ss and ff with the
       injector tail at 0.3 of ibias_inj), and the logic bench's cold starts
       between bands.
   * - S3
     - A 45 ps trim step at ss is 19 deg of a 1.2 GHz forwarded clock; tracking
       to the detector's zero then costs sin 19 deg of the locking range,
       0.83 % at 2.5 %, against 0.5 %.
     - serious
     - delay_trim has 8 bits with a step of 12 ps or less at ss (trim[7:0],
       reset 128).
     - The delay_trim bench prints the step: 11.7 ps at most at ss and a
       1.48 ns range at ff after the trim rework (schematic). Row centring
       (model bench with the logic, after the trim search and tracking):
       0.090 % at tt, 0.194 % at ss and 0.364 % at ff (CI run of commit
       74f9314); the logic bench's
       locked-phase cases sweep the strobe offset.
   * - L1
     - Free-running runs at the code ends gave band 0, fine 0 at 0.412,
       0.426 and 0.457 GHz at tt, ss and ff, so the range never reached
       0.4 GHz, and at ss band 31's fine span was 4.4 %.
     - serious
     - Tails widened and lengthened, then made mirrors of bias_dac's band
       and fine branches on a Vsg-over-rsil reference, with a band chain of
       12.1 times and the sink reference a fixed share of the chain's output
       (ilo notes 8 and 14, bias_dac notes 11 to 14 and 19).
     - Rows range_low, range_high, band_overlap, fine_step_min,
       fine_step_max and fine_range (tuning bench, every corner) and the
       crossing runs of benches/crossings (make crossings).
   * - L2
     - The injector's current was fixed while the oscillator's follows band
       and corner, so the locking range ran from about 2 % at ss to beyond
       4.5 % at tt and ff.
     - serious
     - ibias_inj now comes from the band chain's output, so the injector's
       current follows the band current.
     - Rows lock_range, lock_range_stretch, lock_range_max and
       centring_transistors (injection bench, in CI at every corner).
       With the injector's gates biased at a third of vdd (V6) and its tail
       at 0.4 of ibias_inj the sides are 1.86 and 2.06 % at tt, 1.60 and
       1.97 % at ss and 1.80 and 1.99 % at ff (CI run of commit 075bb41,
       schematic); the stretch row's 2.0 % is missed (signoff/pending,
       lock_range_stretch).
   * - L3
     - After a band write the oscillator was still 3.4 % off 37 ns later.
     - serious
     - The band chain was fed at 15 uA and settled to 0.1 % in 98 to 129 ns
       at tt, ss and ff; the sequencer waits 15 strobes after a search step
       and 8 after a step of one or two bands. The tail bias rework cut the
       feed to 3.8 to 9.3 uA, and the slowest band step settled in 230,
       336 and 166 ns at tt, ss and ff. The filtered reference with the
       chain at three times the current brings that to 74, 104 and 62 ns
       on the cells as they stand, and both waits are now 12 strobes
       (160 ns at a 1.2 GHz forwarded clock, V9, P2).
     - benches/bias_dac/band_settle.py and benches/tuning/settling.py
       (make band-settle, make settling; bias_dac failure note 20), and the
       model's settle_band_s from the model bench's block runs.
   * - L4
     - The band, fine and steering transistors at 0.13 um turn their flicker
       noise into frequency noise that the fallback loop barely suppresses.
     - serious
     - Band and fine tails at 0.26 um. The estimate by source shows the
       bias DAC's line noise dominating instead, by about 25 dB.
     - Rows jitter_injection and jitter_fallback (model bench, ISF and
       .noise estimate plus the model's dither), doc/plots/phase_noise_tt.png.
   * - L5
     - The first loop's start 90 deg from one second-harmonic lock point sat
       on the unstable point between two lock points.
     - serious
     - Start 60 deg from the final lock point with trim preset from the
       bench's own block runs; model and transistors compared modulo 180 deg.
     - The loop bench's start_error_deg and row model_agreement.
   * - L6
     - The loop bench took 17 to 22 CPU-minutes a corner.
     - moderate
     - Shorter dead time before injection enable and a shorter settle.
       The start entry's band wait later added 217 ns of whole-loop
       transient before injection (20 to 24 CPU-minutes a corner in the CI
       run of commit 74f9314). The bench now solves the operating point at
       the loaded codes and writes a band wait of zero, so injection is
       enabled 13.6 ns into the whole-loop run (loop failure note 29).
     - CPU time a bench and corner in the README.
   * - L7
     - Strobe-path drift, fine range and trim resolution (cases S1 to S3).
     - serious
     - See S1 to S3.
     - Row drift_centring (model bench), rows fine_range and the trim step.
   * - W1
     - The planned benches and faults passed 200 CPU-minutes.
     - moderate
     - The loop bench measures only what its comparison needs and starts
       at the loaded codes; the injection bench runs in CI (V1); the
       timing-capacitor fault runs on the ilo's bench of seconds (P3).
     - CPU time a bench and corner in the README. The CI run of commit
       e8213ff, with the three faults, took about 120 CPU-minutes and
       25.8 minutes on 8 cores.
   * - W2
     - Circuit faults patching the ilo schematic would not reach an
       extracted ilo.
     - moderate
     - Applies once the ilo is drawn: each circuit fault then patches the
       layout script too.
     - Faults timing_capacitor (signoff/ilo.toml, ilo_alone bench, row
       ilo_top_frequency) and injector_drains (model bench, row
       model_lock_range) in sign-off, on the schematic. A patched copy run by hand at tt gave a model locking
       range of 0.18 % against 1.56 % on the clean cells (model bench,
       schematic block runs).
   * - W3
     - A mend found at the crossings after the layout would resize devices
       inside the drawn cell.
     - serious
     - Crossing runs come with the corners, before the ilo is drawn.
     - benches/crossings (ilo and bias_dac) and benches/injection/crossings.py
       (receiver). With the tail bias on a Vsg-over-rsil reference the tuning
       covers 0.4 to 0.6 GHz at all four crossings (bias_dac_ilo, bands 0
       and 31, schematic; ilo failure note 14). The receiver's gain and the
       fine-step settling at fast, hot and low supply were not run again and
       stay in signoff/pending (crossings_runs).
   * - W4
     - Same case as L5.
     - serious
     - Same fix as L5.
     - The loop bench's start_error_deg.
   * - W5
     - Register writes that open the loop in manual mode would let the loop
       rows pass with the digital loop open.
     - serious
     - A start entry (CTRL entry 1 or 2) loads band, fine and trim, waits
       WAIT[7:0] strobes with injection off for the band to settle, and
       starts the sequencer at injection or at tracking.
     - The loop bench starts through entry 2 alone, at the loaded codes,
       and logs the fine code moving under the loop filter (three tracking
       steps in each run); the logic
       bench's case entry_three_bands_away and the directed bench check the
       entry's wait.
   * - V1
     - The injection bench was left out of CI for its CPU time, so the
       technique's own rows were never judged at a landing.
     - serious
     - Its first codes come from the clock before, every runaway starts on
       the stable branch, and the phase record runs on across chained runs,
       which took it from 12.9 to 5.7 CPU-minutes at ff (signoff sim, schematic); the loop bench's
       band wait and the timing-capacitor fault's bench make the rest of
       the room.
     - Rows lock_range, lock_range_stretch, lock_range_max and
       centring_transistors in the sign-off report of every CI run since
       commit a7421db, at tt, ss and ff, the last that of commit e8213ff.
   * - V2
     - The fallback loop runs at 0.35 to 0.83 MHz, so the oscillator's
       flicker-shaped noise gives 63 to 90 ps in fallback against 25.
     - serious
     - The clk_det front end drives prop, the late decision retimed on
       clk_det, straight to the ilo's proportional tails in the PLL stages,
       and the proportional path through the synchronisers is off while it
       runs (P1). The tail went to 1/432 of the fine tail (prop step 0.046
       to 0.070 %), tracking Ki to 4. The bandwidth goes as the prop step
       times the detection rate, so it spreads by about 1.7 over corners and
       clocks against the 1.33 that a 1.5 to 2 MHz window allows; the
       jitter is set by the free-running noise, which no bandwidth within
       2 MHz brings under 25 ps at ss (loop failure notes 31 to 34).
     - Rows bandwidth_fallback (met, 1.14 to 1.91 MHz, of which four of
       the nine sets lie below the plan's 1.5 MHz) and jitter_fallback
       (28.5 to 35.5 ps), model bench at tt, ss and ff in the CI run of
       commit e8213ff; signoff/pending, jitter_fallback and
       fallback_bandwidth_floor.
   * - V3
     - The core's flicker puts the phase noise near -80 dBc/Hz at 1 MHz
       (0.6 GHz, tt) and jitter_injection at 12.0 ps at ss.
     - serious
     - The estimate by source shows the bias lines, not the core, setting
       the total: every core source lies 17 dB or more below it at tt.
       Longer loads and pairs cost the top band at ss (0.41 GHz), and
       degenerated, triode or longer tails gave nothing that shows in the
       total (ilo failure notes 16 to 19). The pull-ups went to 0.26 um for
       the I/Q error (V5), and the bias lines were rebuilt (P5).
     - The model bench's phase noise at 1 MHz by source (printed for each
       frequency set) and row jitter_injection at every corner: 7.87, 8.28
       and 6.71 ps at tt, ss and ff in the CI run of commit e8213ff. The
       14.2 ps at ss before came from the drift scenario, whose offset left
       the oscillator near the edge of its locking range at 1.2 GHz (5.2 MHz
       of lock bandwidth, 13.6 MHz with the matched paths of P4).
   * - V4
     - The estimate took 197 nV/sqrt(Hz) on v_band from the whole block's
       .noise, against 63.5 from bias_dac alone.
     - moderate
     - Traced: the two figures came from different cells. On the same
       cells the two decks agree within 1.5 % (bias_dac failure note 21).
       The estimate now takes v_band and v_fine in one .noise, weighted by
       their gains into the tails, because both carry the band chain's
       noise; the bias_dac source rose by 1.2 dB at tt against the sum of
       the two taken apart.
     - benches/bias_dac/bias_dac_noise.py against the model bench's
       bias-line deck at the same codes.
   * - V5
     - 3 of 20 samples above 4 deg at tt, the oscillator's share the
       larger.
     - serious
     - Each device group's share was measured with mismatch in that group
       alone (quadrature failure note 8): pull-ups, converter input pairs
       and tails lead. The pull-ups went from 3/0.13 to 6/0.26 um, whose
       length sigma weighed most, and the converter's devices to twice
       their width. Stronger pull-ups took the duty past 47 %, and larger
       pairs or tails cost the band ends (notes 9 to 12).
     - Row iq_error (quadrature bench, 20 samples at tt): 2 of 20 above
       4 deg, worst 4.59 deg, on the cells of commit 814ea3b (schematic);
       signoff/pending, iq_error.
   * - V6
     - At ff the locking range lay 0.90 % below and 3.02 % above the
       free-running frequency.
     - serious
     - Cause: the injector's pair ran in triode at the low bands, its gates
       at 0.05 V, so the clock modulated a conductance between the tails
       and pulled the mean frequency down by up to 0.63 % while injection
       was on. The gates are now biased at a third of vdd (injection
       failure note 14). The bench sets its source from the corner's
       termination, so the pins see 200 mV at every corner (note 16). The
       injector tail is now 0.4 of ibias_inj (note 17).
     - Rows lock_range, lock_range_max and centring_transistors (injection
       bench, in CI at tt, ss and ff): sides 1.60 to 2.06 %, centre within
       +0.11 % on the cells of commit 814ea3b (schematic).
   * - V7
     - A trim load switched on while its node is high shares charge with
       it, a runt on strobe and clk_det; one switched off while high leaves
       its plate charged and the next edge late. A run of delay_trim alone
       gave 30 edges out for 23 in.
     - serious
     - The trim code crosses into clk_det with a request and acknowledge,
       changes only on a rising edge of clk_det, and the front end drops
       the detection after each change (logic failure notes 20 and 23).
       delay_trim itself holds its bits in latches that open only while its
       input and the loaded nodes are low, so no write lands on a high node
       whenever it comes, and an NMOS empties each node while the latches are
       open (delay_trim failure note 10).
     - The trim-write bench (benches/delay_trim/trim_write.py), which
       writes each bit both ways in both halves of the strobe and counts
       the strobe and clk_det edges: 97 of each at tt, ss and ff over 32
       writes, edges within +1.7 and -1.8 ps of their settled times (make
       trim-write, schematic, 8 to 10 CPU-minutes a corner, outside CI);
       its checks run in make test; the logic bench
       case trim_writes_at_many_phases (120 writes at eight strobe phases)
       and the directed bench's trim section.
   * - V8
     - Holdover is judged only right after a fresh centring; after tracking
       through the temperature ramp the held code carries the paths' drift.
     - serious
     - The model bench's holdover scenarios gain the case of a reference
       lost after the drift ramp, and the row is the worst of both; the
       logic bench has the same case with the path delays ramped
       (holdover_after_path_ramp). Matched paths (P4) are the cure.
     - Row holdover (model bench, worst of both cases) at tt, ss and ff:
       0.71, 1.11 and 0.99 % at tt, ss and ff, the ramp case the worse
       everywhere (make model-bench, schematic block runs); signoff/pending,
       holdover, at ss.
   * - V9
     - The band wait was set from 98 to 129 ns of settling measured before
       the bias rework.
     - serious
     - The band-settling bench ran again on the cells as they stand: the
       slowest band step settles to 0.1 % of frequency in 74, 104 and 62 ns
       at tt, ss and ff (make band-settle, schematic, commit 8f22b8a,
       16.5 CPU-minutes a corner). Both reset waits are now 12 strobes,
       160 ns at a 1.2 GHz forwarded clock, 1.55 times the slowest.
     - benches/bias_dac/band_settle.py at tt, ss and ff; row cold_start
       (model bench): 18.2, 18.2 and 19.2 us at tt, ss and ff with the new
       waits; logic bench case cold_start_0g8, 18.15 us.
   * - V10
     - The model imported its ngspice helpers from the loop bench, which
       imported the model.
     - moderate
     - The helpers, the corner and run-folder set-up and the shared deck
       pieces are in the measurement package (sunquad/spice.py); nothing in
       model/ imports from benches/.
     - The tuning bench at tt before and after the move: all 77 printed
       figures and its six decks identical (make tuning); tests/test_spice.py
       in make test.
   * - V11
     - After an entry at tracking, the pull-in of the injection lock
       (quadrants 01, 11, 10) was counted as two quadrant steps in one
       direction, a slip, 96 ns after injection enable.
     - serious
     - Entry at tracking raised inj_en and entered tracking in one cycle,
       and the decisions made during the pull-in reached clk_logic after
       the lock detector's flush. The sequencer now holds the lock detector
       clear for 24 detections after every rise of inj_en. The lock
       detector's slip is four net quadrant steps (a whole output cycle),
       because a strobe that jumps by half a cycle (a divider slip or a
       runt) with the dither read up to three steps one way and gave false
       losses in 6 of 24 seeded runs; a hop between the two lock points of
       the second-harmonic lock is therefore not flagged, as it cannot be
       told from a divider slip (logic failure notes 21 and 22). The edge
       search keeps its two-step rule.
     - The directed bench replays 01, 11, 10 and then 10 held for 300
       strobes after an entry at tracking and stays locked in tracking; a
       rotating quadrant on a steady lock still flags a slip. The loop
       bench at 0.8 and 1.0 GHz at tt, ss and ff, six runs on commit
       3cbf1e6 and six on 2b028f2, each locked in tracking with no slip
       (README, section 2.3).
   * - V12
     - Two whole-loop starts away from 1.2 GHz stopped in the bench's trim
       preset.
     - moderate
     - The trim table took the codes below 128 to step as those above, which
       put code 127 208 ps early at tt and opened a false gap at the 127/128
       step; the table now uses each half's own step and the preset takes
       the nearer code beside a wide step (loop failure note 37). The loop
       bench's source is set from the corner's termination (note 38).
     - make loop with FREF at 0.8 and 1.0 GHz at tt, ss and ff, recorded in
       the README, section 2.3: trim misses of 3.3 ps or less.
   * - V13
     - A clock between two bands made the band check step and return
       (20.24 us, 0.84 GHz, tt).
     - moderate
     - Limit 26 steps; a count pointing back keeps the nearer band (logic
       note 26).
     - Model bench at 0.84 GHz; make cold-start-sweep; wide_band_gap_sweep.
   * - V14
     - Documents put band frequencies up to 12 % high and called bands 30
       and 31 never needed.
     - moderate
     - Row and formula withdrawn; every band can be needed; the supply ramp
       behind the start wait stated.
     - Registers sections 4 and 5; logic note 27.
   * - P1
     - Through the synchronisers the bang-bang loop has five detections of
       latency, which keeps its bandwidth under about 0.9 MHz for 8 ps of
       dither.
     - serious
     - Each ilo stage has a proportional tail switched at its source by
       prop (ilo failure note 20), now 1/432 of the fine tail. sunquad_ctrl
       drives prop from its clk_det front end: the late decision (bb_i XNOR
       bb_q) retimed on clk_det, enabled in the PLL stages through a
       synchronised enable, held low with injection on and while the
       detection after a trim change is dropped; CTRL[8] turns it off. Only
       the integral crosses into clk_logic. The model switches the tails
       150 ps after each clk_det rise by the measured prop_step.
     - The tuning bench's prop_step (0.049 to 0.067 % at tt) and prop_settle;
       the directed bench checks prop against each decision and outside the
       PLL states, the reset test holds it low, the logic bench case
       prop_fallback_and_injection; the dither part of jitter_fallback, 4.5
       to 6.8 ps (model bench, tt, ss and ff, 0.8 to 1.2 GHz).
   * - P2
     - A filter on v_band would slow every band write to 1 to 7 us.
     - serious
     - The filter sits at the gate of the chain's feed device (about
       3 MOhm and 4 pF, 13 kHz), bypassed by a self-timed switch for the
       first 480 ns; the chain was rebuilt at three times the current, and
       the slowest band step now settles in 74, 104 and 62 ns at tt, ss and
       ff against 230, 336 and 166 (bias_dac failure notes 22 to 24; make
       band-settle on the cells of commit 8f22b8a, schematic).
     - benches/bias_dac/band_settle.py at tt, ss and ff; row cold_start,
       18.6, 18.6 and 19.2 us in the CI run of commit e8213ff.
   * - P3
     - The timing-capacitor fault made the cell faster, which a row with a
       floor cannot catch.
     - moderate
     - The fault enters both capacitors as 55 um squares. A slip in the
       width alone left the top frequency above 0.6 GHz at every corner,
       because switching delays set most of the period at the top of the
       tuning (ilo failure note 15).
     - Fault timing_capacitor in signoff/ilo.toml: 0.201, 0.132 and
       0.326 GHz at tt, ss and ff against 0.6 GHz (schematic), caught.
   * - P4
     - Centring can leave up to 1.25 ns of trimmed delay in the strobe path
       alone, and a switched MIM load on an inverter drifts far more than
       the 34 ps that drift_centring allows at ff.
     - serious
     - delay_trim was rebuilt: both switched nodes rise with its input,
       the bits are latched (V7), the comparators are 16u/8u on the rails
       and a short rsil segment (tc1 +3100 ppm/K) sits in series with each
       node resistor, so the fixed and the trimmed parts both slow when hot,
       as the tap path does. Degenerated comparators had flattened the
       trimmed part alone (+12.0, -15.2 and +5.2 ps at the half-period code)
       but made the fixed part fast when hot at ss (-101 ps at trim 0) and
       the whole match worse (delay_trim failure notes 11 and 12). The tap
       path drifts +55.6, +106.1 and +96.1 ps against the strobe path at
       trim 0 and +30.0, +95.6 and +57.2 ps at the half-period code at tt,
       ss and ff, against +69.7, +126.0, +109.5 and +38.1, +143.7, +59.5 for
       the cell before. The converter's pair stage slows when hot at every
       corner as the oscillator's slope falls; wider converter loads and
       copies of a trim stage before the tap drivers were tried and not
       kept (quad_converter failure notes 3 and 5).
     - benches/outpath/path_drift.py (make path-drift) at trim 0 and the
       half-period code at tt, ss and ff, with the drift of every stage;
       row drift_centring (model bench): 0.72, 1.12 and 0.93 % at tt, ss
       and ff against 0.5 % (make model-bench on the cells of the paths
       merge, schematic block runs), in signoff/pending.
   * - P5
     - Twice the length in the core alone would leave the phase noise short
       of -86 dBc/Hz.
     - serious
     - Worked source by source: the bias lines set the total, so the
       reference was filtered (P2) and the chain rebuilt, which took the
       total from -79.0 to -82.5 dBc/Hz at tt (-81.1 at ss, -83.2 at ff). The core's own attempts
       are in ilo failure notes 16 to 19.
     - The model bench's phase noise at 1 MHz by source;
       signoff/pending, phase_noise.
