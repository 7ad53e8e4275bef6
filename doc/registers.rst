=================================
Sunquad control logic: registers
=================================

1 Register port
===============

The control logic, sunquad_ctrl, holds sixteen 16-bit register addresses on clk_logic. A register is written on the rising edge of clk_logic while reg_write is high, with the address on reg_addr and the value on reg_wdata. Read data on reg_rdata is a combinational decode of reg_addr. Bits not listed below read as 0 and ignore writes.

Every register returns to its reset value while rst_n is low. Reset assertion is asynchronous and its release is synchronised separately to clk_logic and clk_det. A write on the second rising edge of clk_logic after rst_n rises is lost, because the reset synchroniser releases on that edge.

2 Register map
==============

The table lists every field with its access and reset value. Access W means that the field reads as 0 and acts only when written.

=======  ======  =======  ======  =====  ==================================================================
Address  Name    Bits     Access  Reset  Field
=======  ======  =======  ======  =====  ==================================================================
0        CTRL    [0]      RW      1      enable: the sequencer runs in auto and fallback mode
0        CTRL    [2:1]    RW      0      mode: 0 auto, 1 fallback, 2 manual, 3 acts as manual
0        CTRL    [3]      W       0      restart: 1 restarts the sequencer at the entry in [5:4]
0        CTRL    [5:4]    RW      0      entry: 0 cold start, 1 injection, 2 tracking, 3 acts as 0
0        CTRL    [6]      RW      0      inj_en in manual mode
0        CTRL    [7]      RW      0      gate_en in manual mode
0        CTRL    [8]      RW      0      1 turns the direct proportional path (prop) off and gives Kp back
1        BAND    [4:0]    RW      16     band code for manual mode and the start entry
2        FINE    [7:0]    RW      128    fine code for manual mode and the start entry
3        TRIM    [7:0]    RW      128    trim code for manual mode and the start entry
4        KP      [7:0]    RW      32     tracking Kp, 1/256 LSB per decision, with CTRL[8] set
4        KP      [15:8]   RW      128    acquisition Kp, 1/256 LSB per decision, with CTRL[8] set
5        KI      [7:0]    RW      4      tracking Ki, 1/256 LSB per decision
5        KI      [15:8]   RW      8      acquisition Ki, 1/256 LSB per decision
6        DECIM   [3:0]    RW      6      log2 of detections per tracking step
6        DECIM   [7:4]    RW      9      rotational gain, 1/4 fine code per quadrant step in 32 detections
6        DECIM   [15:8]   RW      26     band check limit, quadrant steps in 32 detections
7        LOSS    [3:0]    RW      10     loss threshold scale, 1/8 of the measured ratio
7        LOSS    [15:8]   RW      12     settling wait after a band step of one or two, in strobes
8        STATUS  [0]      RO      0      locked
8        STATUS  [1]      RO      0      ref_lost
8        STATUS  [2]      RO      0      cal_fail
8        STATUS  [3]      RO      0      lock_lost, sticky until restart
8        STATUS  [4]      RO      0      fine code within 16 codes of 0 or 255
8        STATUS  [5]      RO      0      inj_en output
8        STATUS  [6]      RO      0      gate_en output
8        STATUS  [11:8]   RO      0      sequencer state (section 4)
8        STATUS  [13:12]  RO      0      mode in force
9        CODE    [4:0]    RO      16     band output
9        CODE    [15:8]   RO      128    fine output
10       COUNT   [15:0]   RO      0      detections counted since reset, wrapping
11       LOOP    [15:0]   RO      32768  loop filter integrator, fine code in 8.8 fixed point
12       WINDOW  [4:0]    RW      0      lowest band accepted by the band search
12       WINDOW  [12:8]   RW      31     highest band accepted by the band search
13       WAIT    [7:0]    RW      12     settling wait after any other band write and at the start entry, in strobes
13       WAIT    [11:8]   RW      2      settling wait after a fine write, in strobes
13       WAIT    [15:12]  RW      5      start wait after reset release, in units of 8 clk_logic cycles
14       EDGES   [7:0]    RO      0      lower edge code of the locking range, from the last edge search
14       EDGES   [15:8]   RO      0      upper edge code of the locking range, from the last edge search
15       RATIO   [7:0]    RO      32     clk_logic cycles in the last window of 32 strobes, 255 at most
15       RATIO   [15:8]   RO      128    trim in force at the detector (section 6)
=======  ======  =======  ======  =====  ==================================================================

The settling waits count strobes, so they are times only for a given forwarded clock. Their reset values hold 160 ns after a band write and 27 ns after a fine write up to a 1.2 GHz forwarded clock (13.3 ns a strobe). The band waits are set from the settling of the band chain, measured with band_settle.py on the schematic cells of commit 8f22b8a, which steps the band by eight, across the 15 to 16 carry and by one, each way. The table gives the time until every oscillator cycle stays within 0.1 % of the final frequency.

==================================  ======  ======  ======
Band step                           tt      ss      ff
==================================  ======  ======  ======
slowest step, any size              74 ns   104 ns  62 ns
slowest step of one band            64 ns   98 ns   62 ns
==================================  ======  ======  ======

Both band waits are 12 strobes, about 1.5 times the slowest step at ss with strobes at 75 MHz. Steps of two bands were not run, so the shorter wait is taken from the slowest step of any size as well, and it stays a register of its own for a chain on which the small steps settle sooner. The oscillator comes within half a fine LSB 22 ns after a full-scale fine step at ss, so the fine wait holds. At a 0.8 GHz forwarded clock the band waits last 240 ns. The start wait counts clk_logic cycles at the reset codes, so it does not need the reference and lasts longer while the oscillator is still slow. Its reset value of 40 cycles is 0.5 us with clk_logic at 75 MHz.

3 Modes
=======

In auto mode the sequencer of section 4 calibrates the oscillator and then tracks with injection. Fallback mode runs the same sequencer without injection and ends in the bang-bang PLL. In manual mode the band, fine and trim outputs follow BAND, FINE and TRIM, and the sequencer rests in state 0. With enable low the sequencer also rests in state 0 and holds its codes. In state 0 inj_en and gate_en follow CTRL[6] and CTRL[7].

The sequencer restarts at the entry in CTRL[5:4] when restart is written as 1, when enable rises and when the mode changes. Reset release counts as a restart with entry 0, so the IP calibrates on its own after reset. A restart clears cal_fail and lock_lost.

The start entry loads BAND, FINE and TRIM onto the outputs and waits in state ENTRY, with injection off, for WAIT[7:0] strobes, because the loaded band is a band write like any other. Entry 1 then raises inj_en, lets the lock pull in for another WAIT[7:0] strobes and 24 detections, and goes on with the edge search, centring, trim search and tracking. Entry 2 raises inj_en and gate_en together and tracks, and the lock detector starts once the lock has pulled in (section 6). In fallback mode both entries run the PLL stages of section 4 from the loaded codes and then track, with no injection to wait for, and the stages count their detections from the end of the same wait. Entry 1 opens the gate once locked rises, and entry 2 opens it as the codes are loaded. The stages are needed because the tracking gains alone pull in a random start phase slowly and overshoot on the way.

The bang-bang PLL is proportional-integral, with its proportional path in the clk_det domain. The front end registers the phase decision on clk_det and drives it to the prop output, high for a late decision, which switches the ilo's proportional tails and so raises the frequency by one proportional step (near 0.06 % on the schematic) for the next detection. The path runs only while the sequencer is in a PLL stage (states PLL and FALLBACK, outside the flush after a code write). The enable is registered on clk_logic and passed to clk_det through a two-flop synchroniser, so prop follows the decisions from the third or fourth detection after a stage begins. The enable and inj_en also gate prop at the output, so prop falls at once when a stage ends, when the reference is lost and clk_det stops, and whenever inj_en is high. The proportional path therefore has about 1.5 detections of latency, against five through the synchronisers, and only the integral crosses into clk_logic.

The loop filter is an integrator with eight fractional bits. In the bang-bang PLL each clk_logic cycle adds Ki times the decision sum of that cycle to the integrator, which saturates at 0 and 0xFFFF, and a first-order sigma-delta maps it to the fine code. While prop runs, Kp is zero. With CTRL[8] set, prop stays low and the filter's own proportional term takes its place: Kp times the decision sum of the latest cycle that received decisions, held until the next such cycle and added to the integrator ahead of the sigma-delta, so a proportional step below one LSB still moves the average code. Benches use CTRL[8] to compare the two paths, and a host can use it where the proportional tails are not wanted.

The gains come in three sets. Acquisition uses KP[15:8] and KI[15:8], the middle stage of the fallback PLL uses half of KP[15:8] and a quarter of KI[15:8], and every other loop state uses KP[7:0] and KI[7:0]. The proportional step of prop is the same in every stage. In tracking with injection the proportional term and the sigma-delta are not used. Detections are gathered into blocks, and a block closes at the first clk_logic cycle at which it holds at least 2^DECIM detections. The fine code then steps by one LSB in the direction of the majority of the block, and does not move on a tie.

4 Sequencer
===========

The sequencer counts every step in strobes (detections) or clk_logic cycles. After every code write it lets 3 clk_logic cycles pass before it counts strobes, so that no detection still in the synchronisers is taken for one made at the new code, and after a trim write it waits on until the code is in force at the detector. The table lists its states, as read in STATUS[11:8], in the order of a cold start in auto mode.

=====  ===========  ============================================================================
State  Name         Action
=====  ===========  ============================================================================
0      IDLE         manual mode or enable low
1      START        codes at reset values, WAIT[15:12] x 8 clk_logic cycles for the bias
2      SEARCH       band search, injection off, fine 128
3      CHECK        band check with the rotational detector
4      ACQUIRE      two rotational passes on the fine code
5      PLL          bang-bang PLL with acquisition gains, and in fallback a middle stage
6      INJECT       loop frozen, inj_en high, 24 detections for the oscillator to settle
7      EDGE         edge search below and above the PLL code
8      CENTRE       fine code to the midpoint of the two edge codes
9      TRIM         trim search
10     TRACK        gate_en high, decimated tracking with injection
11     FALLBACK     bang-bang PLL with tracking gains and the sigma-delta, ACQUIRE on a slip
12     HOLD         reference lost, codes frozen
13     FAIL         calibration failed, gate_en and inj_en low
14     ENTRY        start entry codes loaded, WAIT[7:0] strobes with injection off
=====  ===========  ============================================================================

The start wait covers the bias only when the supply rises in about 0.4 us or less. After a slower ramp the bias feed filter settles with its own 12 us time constant, so reset must be held, or a restart written, several time constants after the supply is up. The cold-start time counts from there.

The band search is a successive approximation over the five band bits from the most significant, at fine code 128 with injection off. Each trial band is written, a settling wait passes, and the clk_logic cycles in the next 32 strobes are counted. The wait is LOSS[15:8] strobes for the trials of the two lowest bits, which step the band by one or two, and WAIT[7:0] strobes otherwise. The first trial needs no wait after START, since band 16 and fine 128 have stood through the start wait. At the target frequency clk_logic (oscillator / 8) and the strobe (forwarded clock / 16) run at the same rate, so the count is 32. A count above 32 means the oscillator is fast and clears the bit. The search therefore ends at the highest band whose count is 32 or less.

The band check measures the net quadrant steps of (bb_i, bb_q) over 32 detections. The search ends on the band of its last kept trial, so the check decides on that trial's count window, which was made at the same band and fine code after a full settling wait. Only when no trial was kept and the search ends at band 0 does the check count again, after LOSS[15:8] strobes. One output period of frequency error in 32 detections (256 output periods) gives 4 quadrant steps, so a 1 % error gives about 10 steps. The band steps by one and is measured again, twice at most and after LOSS[15:8] strobes, when the net count lies beyond DECIM[15:8] in magnitude, when two quadrants are stepped between successive detections, or when the clk_logic count lies 2 or more from 32. A positive quadrant count means the oscillator is fast and lowers the band. After a two-quadrant step, or with the clk_logic count 2 or more from 32, the band moves in the direction given by that count instead. Beyond an error of about 8 % the phase advances by more than 5/8 of a cycle between detections, so the quadrant steps alias into single steps of the wrong sign without a skip, and only the count can be trusted there.

A count after a band step that points back towards the band just left means that the reference lies between the two bands. The check then keeps the band with the smaller error and steps no further. The new band is kept when its window has no two-quadrant step, its clk_logic count lies within 1 of 32 and its net count is no larger in magnitude than that of the band just left, or when the window of the band just left failed those tests. Otherwise the band returns to the one just left. The reset limit of 26 steps (about 2.5 %) lies above half of every band step that the cold-start sweep met from 0.40 to 0.45 GHz of output at tt, ss and ff, the widest being 4.9 % between bands 23 and 24 at ss, so a reference between two such bands passes the check at one of them without a return. A wider step, as at a carry of the band code, ends with one step and at most one return. The limit must stay below 32 steps, the net count of a 3.1 % error, above which the phase advances by more than a quadrant between detections and the steps turn into skips.

Acquisition runs two rotational passes. Each pass waits WAIT[11:8] strobes, measures the net quadrant steps q over 32 detections and moves the fine code by -q x DECIM[7:4] / 4. A band check that ends within its limit, or that keeps the new band between two, was made at fine 128, so its count serves as the first pass. After a return to the band just left, the first pass waits LOSS[15:8] strobes instead. In fallback mode the second pass runs 128 detections and moves the code by a quarter of that step, so that it leaves at most about 0.6 LSB for the PLL. If the code then ends within 16 codes of 0 or 255, the band steps by one towards that end and acquisition repeats, three times at most.

With injection to follow, the bang-bang PLL runs 24 detections with the acquisition gains, since its code only has to lie inside the locking range. In fallback mode the PLL is the final loop and runs in stages: 192 detections with the acquisition gains, then 64 with the middle gains, after which FALLBACK tracks with the tracking gains. The stages leave the integrator within about 0.2 LSB of the code that holds the phase, below the proportional step, so the tracking gains take over without a phase walk. The slip test of the lock detector restarts with the middle stage, because acquisition may have moved the phase by a quadrant on its way in. If the PLL code ends within 16 codes of 0 or 255, the band steps as above.

For injection the loop is frozen at the PLL code, inj_en rises and 24 detections pass. The edge search then looks for the lowest and the highest fine code at which the oscillator stays locked. Each side is a 7-bit successive approximation of the distance from the PLL code, clipped at codes 0 and 255. Every trial code waits WAIT[11:8] strobes and dwells for 24 detections. The dwell ends at the first slip, which is a net movement of two quadrant steps in one direction since the dwell began, or four skips in the dwell. A locked phase that crosses one quadrant boundary as the code moves therefore is not a slip. The skips are needed because a phase that advances by about a quarter cycle a detection is read as alternate skips and pauses, which leave the net quadrant count at zero. After a slip the code returns to the last locked code, and WAIT[11:8] strobes and 4 detections pass for relock before the next trial. The two edge codes are kept in EDGES. If an edge lies within 16 codes of 0 or 255, the band steps by one towards that end and the sequence repeats from acquisition.

The fine code is then set to the midpoint of the two edge codes, rounded up, and WAIT[11:8] strobes and 4 detections pass. The trim search is an 8-bit successive approximation of the trim from the most significant bit, at 12 detections a bit. Each trial code holds the flush until it is in force at the detector (section 6), and 1 strobe more passes before the dwell. A majority of late decisions keeps the bit, so the search ends where the decisions turn from late to early as the strobe is delayed, which is the detector's stable zero. Tracking then starts with gate_en high.

In fallback mode the sequence runs the band search, the band check, acquisition and the PLL stages, and then stays in PLL tracking. The gate opens once locked rises and stays open. A slip in FALLBACK means that the loop has fallen behind a drift, and a bang-bang detector gives no mean decision while the phase rotates, so the sequencer measures the frequency again from ACQUIRE with the gate open. The tracking gains at reset follow a drift of 0.78 LSB/us at a 0.8 GHz forwarded clock (Ki of 4/256 LSB a detection). The fallback loop's bandwidth is set by the proportional step against the detection rate, and lies at 1.1 to 1.9 MHz over the corners and the 0.8 to 1.2 GHz forwarded clocks, below the 2 MHz allowed. The integral's zero lies well below that.

5 Loss of reference and failure
===============================

The reference monitor counts clk_logic cycles in which the Gray strobe count of the clk_det front end does not change. It samples the count once on each edge of clk_logic, without a second synchroniser stage, and a cycle counts as active when the count changed between the falling edge before its rising edge and the falling edge after it. Only one bit of the Gray count changes per strobe, so a metastable sample resolves to the old or the new count and moves the change by half a cycle at most, and every sample has half a clk_logic cycle to resolve before the idle count uses it. The detections of the loop keep their two-flop synchronisers. The flag ref_lost rises when the idle count reaches the threshold

    threshold = max(2, 1 + ceil(LOSS x RATIO / 256))

in clk_logic cycles, where RATIO is the count of the last 32-strobe window (32 times the ratio of clk_logic to div_ref). A frequency counter runs whenever the band search does not use it, so RATIO is at most 32 strobes old. At the reset value of LOSS the threshold is 2 cycles for a ratio up to 0.8, 3 cycles up to 1.6 and 4 cycles up to 2.4. The flag rises threshold + 0.5 to threshold + 1.5 clk_logic cycles after the last change of the strobe count, which comes on the retiming edge of clk_det half a strobe period after the strobe, and falls in the cycle after a change is seen again. The clk_det domain leaves reset only after two strobes, so idle cycles are counted from the first change of the strobe count after reset. A reference that is absent from reset is flagged 255 + threshold clk_logic cycles after reset release instead.

Counted from the last strobe, the flag therefore comes within 8 divided cycles for a ratio of 0.47 or more (7.5 divided cycles at a ratio of 0.5, which band 0 against a 1.2 GHz forwarded clock gives). The band search does not bring the ratio that low for a forwarded clock within 0.8 to 1.2 GHz, because its first trial is band 16 and later trials move towards the reference (0.83 at worst with the synthetic tuning of the model, band 16 against 1.2 GHz).

The threshold must stay above the longest normal gap between strobes also just after a band write, before the counter has measured the new band. Each idle cycle covers one clk_logic period of the count, as with a two-flop synchroniser, so the same margins hold. Without a metastable sample it does so for any rise of the ratio by less than 1 + 1.25 x RATIO / 32 (a factor of 2.25 from a ratio of 1). A metastable sample lengthens one gap by a cycle, and then a rise beyond 25 % can raise a false flag. The largest step of the band search, 8 bands or about 33 %, exceeds that, so a rare false flag sends the sequencer through HOLD and back to the band search.

In TRACK and FALLBACK the flag drops inj_en, restores the integrator sampled at the close of the block of 2^DECIM detections before the latest one, and freezes the fine code there. The gate stays open for holdover. In the other running states the flag freezes the codes. When strobes return the sequencer waits WAIT[11:8] strobes and counts the clk_logic cycles in 32 strobes at the held codes. After holdover a count within 31 to 33 relocks with the held band through acquisition, injection, centring and the trim search, starting from the held fine code. Any other count, or a loss outside holdover, restarts at the band search.

Calibration fails, cal_fail rises and the sequencer rests in FAIL with gate_en and inj_en low, when the band search ends outside WINDOW, when the band would step below band 0 or above band 31, or outside WINDOW, when the clk_logic count still lies 2 or more from 32 after the two band steps of the check, and when acquisition repeats more than three times. A reference beyond every band therefore fails at band 0 or band 31, because the count there stays 2 or more from 32 and the fine code cannot reach 6 % beyond its centre. FAIL holds until a restart, or until the reference is lost and returns, which starts a new band search.

WINDOW resets to every band. At ss a 0.6 GHz output needs band 30, or band 31 with bias_dac's mismatch, so every band can be needed and WINDOW stays at its reset value unless the host knows its own part's tuning. The extracted cell runs slower and its bands are set again from its own tuning, so the reset values are chosen then. A host that knows its part's tuning, for instance from a stored calibration, narrows WINDOW to reject references outside its own range.

6 Decisions and timing
======================

The phase decision is bb_i XOR bb_q, sampled on the rising edge of clk_det. A value of 1 means the oscillator is early and lowers the fine code, and 0 means late and raises it. The decision sum of a cycle is the number of late decisions minus the number of early ones.

The (bb_i, bb_q) pair also gives a quadrant, which advances in the order 10, 11, 01, 00 as the oscillator gains phase on the strobe. A step of two quadrants between successive detections is ambiguous. It is not counted as a quadrant step and is counted separately as a skip.

The front end keeps 4-bit counts, so at most 7 decisions may reach clk_logic between two of its rising edges. The clock ranges give 3 at most.

The trim output is a register on clk_det and changes only on a rising edge of clk_det, the instant at which delay_trim can switch its loads without a runt or a late edge. The sequencer's code crosses with a request and acknowledge handshake and is held still from the request to the acknowledge, so all eight bits change on the same edge. The detection after a change is dropped in the front end, because its strobe is the first through the new loads. It counts as a strobe but gives no phase decision, quadrant step or skip, and the quadrant is primed again from the next detection, since the new delay may move the strobe across a quadrant boundary. RATIO[15:8] takes the code when its acknowledge returns, so it reads the value in force. While clk_det is stopped a new code waits and RATIO[15:8] keeps the old one. A measurement that follows a trim write starts only once the code is in force (section 4).

Until the first strobe after reset release reaches clk_logic, the trim output follows the sequencer's code directly, so a start entry written before the forwarded clock runs loads its trim at once. The first handshake then hands the same code to clk_det, and the output changes over between two equal codes. With the forwarded clock running through reset, that window lasts about five strobes (two for the reset synchroniser of clk_det and about three for the crossing). The sequencer holds trim at 128 through the start wait, so only a start entry written within those strobes can change trim on a running strobe.

The lock detector counts the net quadrant steps since it was last cleared, and a slip is a net movement of four steps, a whole output cycle, in one direction. A runt or a missing edge at the div16 input moves the strobe by half an output cycle, which a phase dithering across a boundary can read as up to three steps one way, while the phase decision is the same at either lock point, so half a cycle must not count as a slip. The edge search keeps its own rule of two steps (section 4). The lock detector is also held clear for 24 detections after every rise of inj_en, because the injection lock can pull the phase across two quadrant boundaries in one direction on its way in.

The table gives the latencies and the lock rule. The directed testbench checks them.

=======================================================  =========================================
Quantity                                                 Value
=======================================================  =========================================
CTRL write to band and fine of a start entry             3 clk_logic cycles
TRIM write in manual mode to the trim output             2 clk_logic cycles and 2 to 3 strobes
trim output change to RATIO[15:8]                        2 to 3 clk_logic cycles
CTRL write to inj_en and gate_en of start entry 2        WAIT[7:0] to WAIT[7:0] + 7 strobes
decision to prop                                         the clk_det edge that samples it
strobe edge to fine code change, Kp with CTRL[8] set     3 to 4 clk_logic cycles
strobe edge to fine code change, integral path           4 to 5 clk_logic cycles
last change of the strobe count to ref_lost rising       threshold + 0.5 to threshold + 1.5 cycles
detections without a slip before locked rises            64
detections after inj_en rises before the slip test       24
net quadrant steps of a slip in the lock detector        4
=======================================================  =========================================

The locked flag rises once 64 detections have passed without a slip in the PLL, TRACK and FALLBACK states. It falls on a slip, on ref_lost, at the start of the middle PLL stage and in every other state. A fall of locked in TRACK or FALLBACK sets lock_lost. In TRACK a slip with the reference present means the free-running frequency has left the locking range, and in FALLBACK that the loop has fallen behind, so in both the sequencer returns to acquisition with the gate open.
