=================================
Sunquad control logic: registers
=================================

1 Register port
===============

The control logic, sunquad_ctrl, holds sixteen 16-bit register addresses on clk_logic. A register is written on the rising edge of clk_logic while reg_write is high, with the address on reg_addr and the value on reg_wdata. Read data on reg_rdata is a combinational decode of reg_addr. Bits not listed below read as 0 and ignore writes, and addresses 12 to 15 read as 0.

Every register returns to its reset value while rst_n is low. Reset assertion is asynchronous and its release is synchronised separately to clk_logic and clk_det.

2 Register map
==============

The table lists every field with its access and reset value.

=======  ======  ======  ======  =====  ==========================================================
Address  Name    Bits    Access  Reset  Field
=======  ======  ======  ======  =====  ==========================================================
0        CTRL    [1:0]   RW      0      mode: 0 manual, 1 fallback, 2 tracking, 3 reserved (acts as manual)
0        CTRL    [2]     RW      0      inj_en output
0        CTRL    [3]     RW      0      gate_en output
1        BAND    [4:0]   RW      16     band code
2        FINE    [7:0]   RW      128    fine code used in manual mode
3        TRIM    [7:0]   RW      128    trim code
4        KP      [7:0]   RW      32     proportional gain, 1/256 LSB per decision (0.125 LSB at reset)
5        KI      [7:0]   RW      1      integral gain, 1/256 LSB per decision
6        DECIM   [3:0]   RW      6      log2 of detections per tracking step
7        LOSS    [7:0]   RW      6      loss threshold in clk_logic cycles (values below 2 act as 2)
8        STATUS  [0]     RO      0      locked
8        STATUS  [1]     RO      0      ref_lost
8        STATUS  [2]     RO      0      cal_fail
8        STATUS  [5:4]   RO      0      mode in force
9        CODE    [4:0]   RO      16     band output
9        CODE    [15:8]  RO      128    fine output
10       COUNT   [15:0]  RO      0      detections counted since reset, wrapping
11       LOOP    [15:0]  RO      32768  loop filter integrator, fine code in 8.8 fixed point
=======  ======  ======  ======  =====  ==========================================================

3 Modes
=======

In manual mode the band, fine and trim outputs follow BAND, FINE and TRIM. The band and trim outputs follow their registers in every mode of this version.

Writing mode 1 or 2 loads the integrator from the fine code then on the output (fine << 8), so the code does not jump when the loop takes over. Decisions that reach clk_logic in the cycle of the mode change are not used.

In fallback mode the loop runs as a bang-bang PLL. Each clk_logic cycle adds KI times the decision sum of that cycle to the integrator, which saturates at 0 and 0xFFFF. The proportional term is KP times the decision sum of the latest cycle that received decisions, and it is held until the next such cycle. A first-order sigma-delta maps the sum of the two terms to the 8-bit fine code, so a proportional step below one LSB still moves the average code.

In tracking mode the proportional term and the sigma-delta are not used. Detections are gathered into blocks, and a block closes at the first clk_logic cycle at which it holds at least 2^DECIM detections. The fine code then steps by one LSB in the direction of the majority of the block, and does not move on a tie. The code stays within 0 to 255.

4 Decisions and timing
======================

The phase decision is bb_i XOR bb_q, sampled on the rising edge of clk_det. A value of 1 means the oscillator is early and lowers the fine code, and 0 means late and raises it. The decision sum of a cycle is the number of late decisions minus the number of early ones.

The (bb_i, bb_q) pair also gives a quadrant, which advances in the order 10, 11, 01, 00 as the oscillator gains phase on the strobe. A slip is a net movement of two quadrant steps in one direction. A step of two quadrants between successive detections is ambiguous and is not counted.

The front end keeps 4-bit counts, so at most 7 decisions may reach clk_logic between two of its rising edges. The clock ranges give 3 at most.

The table gives the latencies and the lock rule. The directed testbench checks the latencies with clk_logic at 15.1 ns and clk_det at 17.9 ns.

=======================================================  =====================================
Quantity                                                 Value
=======================================================  =====================================
strobe edge to fine code change, proportional path       3 to 4 clk_logic cycles
strobe edge to fine code change, integral path           4 to 5 clk_logic cycles
last strobe edge to ref_lost rising                      LOSS + 2 to LOSS + 3 clk_logic cycles
detections without a slip before locked rises            64
=======================================================  =====================================

Note that with the reset value of LOSS the flag rises 8 to 9 clk_logic cycles after the last strobe. In lock clk_logic and the strobe run at the same rate, so a flag within 8 divided cycles of the last reference edge needs LOSS at 4 or below.

5 Status
========

The locked flag rises once 64 detections have passed without a slip in fallback or tracking mode. It falls on a slip, on ref_lost and in manual mode. The ref_lost flag rises after LOSS clk_logic cycles in which the synchronised strobe count has not changed, and falls in the cycle after a strobe is seen again. While ref_lost is high the held proportional term is cleared, so the fine code rests on the integrator. The cal_fail flag is 0 in this version.
