sunquad_ctrl d_cosim smoke test

* ============================================================================
* cosim_smoke.sp   sunquad_ctrl in d_cosim under ngspice
* ============================================================================
* Runs in a folder that holds sunquad_cosim.vvp, compiled from
* benches/logic/sunquad_cosim.sv and rtl/*.sv with iverilog -s sunquad_cosim.

.option method=trap

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

vclklogic clk_logic 0 pulse(0 1.2 0 50p 50p 7.95n 16n)
vclkdet   clk_det   0 pulse(0 1.2 3n 50p 50p 8.95n 18n)
vrstn     rst_n     0 pulse(0 1.2 60n 50p 50p 10u 20u)

* Detector reads early: bb_i high, bb_q low
vbbi      bb_i      0 1.2
vbbq      bb_q      0 0

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------

abridge [clk_logic clk_det rst_n bb_i bb_q] [d_clk_logic d_clk_det d_rst_n d_bb_i d_bb_q] adc_in
.model adc_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* First node of each vector is its MSB
actrl [d_clk_logic d_clk_det d_rst_n d_bb_i d_bb_q]
+     [d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_b4 d_b3 d_b2 d_b1 d_b0 d_locked d_ref_lost]
+     sunquad_cosim
.model sunquad_cosim d_cosim simulation="ivlng" sim_args=["sunquad_cosim.vvp"] delay=10p

adac [d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_b4 d_b3 d_b2 d_b1 d_b0 d_locked d_ref_lost]
+    [f7 f6 f5 f4 f3 f2 f1 f0 b4 b3 b2 b1 b0 locked ref_lost] dac_out
.model dac_out dac_bridge out_low=0 out_high=1.2 t_rise=50p t_fall=50p

* ----------------------------------------------------------------------------
* Code readout
* ----------------------------------------------------------------------------

bfine fine_code 0 v = (128*v(f7) + 64*v(f6) + 32*v(f5) + 16*v(f4)
+                      + 8*v(f3) + 4*v(f2) + 2*v(f1) + v(f0)) / 1.2
bband band_code 0 v = (16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0)) / 1.2

.control
set num_threads=1
tran 100p 4u

* A failed meas keeps the value it had, so each result starts at -1
let fine_reset = -1
let band_reset = -1
let band_manual = -1
let fine_manual = -1
let fine_fallback = -1
meas tran fine_reset find v(fine_code) at=0.25u
meas tran band_reset find v(band_code) at=0.25u
meas tran band_manual find v(band_code) at=1.4u
meas tran fine_manual find v(fine_code) at=1.6u
meas tran fine_fallback find v(fine_code) at=4u

* Early decisions must pull the fine code down from 200 in fallback
let failures = 0
if abs(fine_reset - 128) > 0.01
  let failures = failures + 1
end
if abs(band_reset - 16) > 0.01
  let failures = failures + 1
end
if abs(band_manual - 9) > 0.01
  let failures = failures + 1
end
if abs(fine_manual - 200) > 0.01
  let failures = failures + 1
end
if fine_fallback < 0 | fine_fallback > 190
  let failures = failures + 1
end

echo "fine_reset = $&fine_reset"
echo "band_reset = $&band_reset"
echo "band_manual = $&band_manual"
echo "fine_manual = $&fine_manual"
echo "fine_fallback = $&fine_fallback"
echo "cosim_failures = $&failures"
.endc

.end
