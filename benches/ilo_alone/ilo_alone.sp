ilo alone at the top of its tuning, injection off
* ============================================================================
* ilo_alone.sp   Top frequency of the ilo cell alone
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and tuning at the top
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}
ribias vdd ibias_inj 12k

* ----------------------------------------------------------------------------
* Receiver outputs at rest, through the receiver's load resistance
* ----------------------------------------------------------------------------

vrx rx_cm 0 0.8
rrxp rx_cm rx_p 1k
rrxn rx_cm rx_n 1k

* ----------------------------------------------------------------------------
* Cell, with v_band and v_fine on vdd and inj_en on vss
* ----------------------------------------------------------------------------

xilo rx_p rx_n 0 vdd vdd ibias_inj 0 osc_ip osc_in osc_qp osc_qn vdd 0 ilo

* Capacitors stand in for quad_converter, so the configuration holds the ilo
* alone: 10 fF of converter input and 5 fF of route on each output.
cconv_ip osc_ip 0 10f
cconv_in osc_in 0 10f
cconv_qp osc_qp 0 10f
cconv_qn osc_qn 0 10f
cwire_ip osc_ip 0 5f
cwire_in osc_in 0 5f
cwire_qp osc_qp 0 5f
cwire_qn osc_qn 0 5f

* unbalanced I stage, so the oscillator starts at once
.ic v(osc_ip)=1.1 v(osc_in)=0.6

.control
set num_threads=1
option method=trap
save v(osc_ip) v(osc_in)
* 250 ns holds cycles 10 to 30 down to about 0.13 GHz, so a slowed cell still
* gives a figure; 6 ps is 50 steps of a 3 GHz cycle.
tran 5p 250n 0 6p
let osc_i = v(osc_ip) - v(osc_in)
meas tran t_first when osc_i=0 rise=10
meas tran t_last when osc_i=0 rise=30
let f_top_ghz = 20 / (t_last - t_first) / 1e9
print f_top_ghz
.endc
.end
