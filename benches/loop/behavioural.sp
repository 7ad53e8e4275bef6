* behavioural.sp   Sunquad loop on behavioural blocks around the real logic

* ============================================================================
* Settings
* ============================================================================

.param f_ref      = 1.2e9
.param f_centre   = 0.6e9
.param detune     = 0.004
.param fine_step  = 0.0005
.param lock_range = 0.015
.param inj_phase  = 0
.param t_stop     = 600n
.param start_phase = 1.8

* ============================================================================
* Forwarded clock, 2 x 50 ohm source, 200 mV peak-to-peak at the pins
* ============================================================================

vref_p src_p 0 pulse(0.7 0.9 0 40p 40p {0.5/f_ref-40p} {1/f_ref})
vref_n src_n 0 pulse(0.9 0.7 0 40p 40p {0.5/f_ref-40p} {1/f_ref})
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50
rterm  in_p in_n 100

* ============================================================================
* Behavioural receiver and div16
* ============================================================================

aref   [%vd(in_p in_n)] [ref_d] ref_slicer
.model ref_slicer adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=10p fall_delay=10p)
apull  one pullup
.model pullup d_pullup(load=1e-15)
adiv1  one ref_d  null null div_2  null   tff
adiv2  one div_2  null null div_4  null   tff
adiv3  one div_4  null null div_8  null   tff
adiv4  one div_8  null null div_ref null  tff
.model tff d_tff(clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=10p fall_delay=10p)

* Trim delay stands at its mid-code value
astrobe div_ref strobe strobe_buffer
.model strobe_buffer d_buffer(rise_delay=1.2n fall_delay=1.2n)

* ============================================================================
* Behavioural oscillator: Adler phase equation at the second harmonic
* ============================================================================

* Phase of I against half the forwarded clock, in rad; the injection term pulls
* twice that phase towards the injection's own.
bfine fine_code 0 v = v(f7)*128 + v(f6)*64 + v(f5)*32 + v(f4)*16 + v(f3)*8 + v(f2)*4 + v(f1)*2 + v(f0)
bdphi 0 phi i = 6.283185307*f_centre*(detune + fine_step*(v(fine_code) - 128))
+             - v(inj)*6.283185307*f_centre*lock_range*sin(2*v(phi) - inj_phase)
cphi  phi 0 1 ic={start_phase}
rphi  phi 0 1e12

bosc_i osc_i 0 v = 0.6 + 0.6*tanh(20*sin(6.283185307*0.5*f_ref*time + v(phi)))
bosc_q osc_q 0 v = 0.6 + 0.6*tanh(20*sin(6.283185307*0.5*f_ref*time + v(phi) - 1.570796327))
bosc_ib osc_ib 0 v = 1.2 - v(osc_i)
bosc_qb osc_qb 0 v = 1.2 - v(osc_q)

* ============================================================================
* Behavioural detector and div8
* ============================================================================

atap   [osc_i osc_q] [tap_i tap_q] tap_slicer
.model tap_slicer adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
asamp_i tap_i strobe null null sample_i null dff
asamp_q tap_q strobe null null sample_q null dff
ainv    strobe strobe_b inverter
.model inverter d_inverter(rise_delay=10p fall_delay=10p)
aret_i  sample_i strobe_b null null bb_i null dff
aret_q  sample_q strobe_b null null bb_q null dff
.model dff d_dff(clk_delay=50p set_delay=50p reset_delay=50p ic=0 rise_delay=10p fall_delay=10p)
adet   strobe clk_det det_buffer
.model det_buffer d_buffer(rise_delay=50p fall_delay=50p)

alog1  one tap_i  null null log_2  null tff
alog2  one log_2  null null log_4  null tff
alog3  one log_4  null null clk_logic null tff

* ============================================================================
* Logic through d_cosim
* ============================================================================

actrl [clk_logic clk_det bb_i bb_q]
+     [b4 b3 b2 b1 b0 f7d f6d f5d f4d f3d f2d f1d f0d t7 t6 t5 t4 t3 t2 t1 t0 inj_d gate_d prop_d locked ref_lost cal_fail]
+     ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["loop_top.vvp"]

aout [f7d f6d f5d f4d f3d f2d f1d f0d inj_d gate_d] [f7 f6 f5 f4 f3 f2 f1 f0 inj gate] code_dac
.model code_dac dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)

* ============================================================================
* Run
* ============================================================================

.control
set num_threads=1
option method=trap numdgt=12
tran 20p 600n uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata behavioural.txt v(in_p) v(in_n) v(osc_i) v(osc_q) v(phi) v(fine_code) v(inj) v(gate)
.endc
.end
