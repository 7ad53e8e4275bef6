* ============================================================================
* sunquad_analog.spice   Sunquad analog top, leaf cells and dividers
* ============================================================================

.subckt sunquad_analog in_p in_n
+ band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ inj_en gate_en prop
+ out_i_p out_i_n out_q_p out_q_n
+ clk_logic clk_det bb_i bb_q
+ vdd vss

* ----------------------------------------------------------------------------
* Forwarded clock and bias
* ----------------------------------------------------------------------------

xreceiver in_p in_n rx_p rx_n ref_cmos ibias_rx vdd vss receiver

xbias band4 band3 band2 band1 band0
+     fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+     v_band v_fine ibias_rx ibias_inj vdd vss bias_dac

* ----------------------------------------------------------------------------
* Oscillator and output clock path
* ----------------------------------------------------------------------------

xilo rx_p rx_n inj_en v_band v_fine ibias_inj prop osc_ip osc_in osc_qp osc_qn vdd vss ilo

xconverter osc_ip osc_in osc_qp osc_qn cmos_ip cmos_in cmos_qp cmos_qn tap_i tap_q
+          vdd vss quad_converter

xgate cmos_ip cmos_in cmos_qp cmos_qn gate_en gated_ip gated_in gated_qp gated_qn
+     vdd vss clock_gate

xdriver gated_ip gated_in gated_qp gated_qn out_i_p out_i_n out_q_p out_q_n
+       vdd vss quad_driver

* ----------------------------------------------------------------------------
* Dividers, strobe and detector
* ----------------------------------------------------------------------------

xdiv16 ref_cmos div_ref vdd vss div16
xdiv8  tap_i clk_logic vdd vss div8

xtrim div_ref strobe trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss delay_trim

xdetector strobe tap_i tap_q bb_i bb_q clk_det vdd vss detector

.ends sunquad_analog
