* r5_current_division.sp   Injected tail current reaching the steering pair

* ----------------------------------------------------------------------------
* Models and cell, written beside this deck by r5_current_division.py
* ----------------------------------------------------------------------------
.include r5_header.inc
.include r5_netlist.inc

.param fref=1.2e9 vband=0.712 vfine=0.587
.param rx_low=0.65 rx_high=0.95 edge=50p
.option method=trap

* ----------------------------------------------------------------------------
* Supply, controls and bias
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vband   v_band 0 {vband}
vfine   v_fine 0 {vfine}
venable inj_en 0 {vdd}
ribias  vdd ibias_inj 28k

* ----------------------------------------------------------------------------
* Receiver outputs, 0.6 V differential through 1 kohm
* ----------------------------------------------------------------------------
vrxp src_p 0 pulse({rx_low} {rx_high} 0 {edge} {edge} {0.5/fref-edge} {1/fref})
vrxn src_n 0 pulse({rx_high} {rx_low} 0 {edge} {edge} {0.5/fref-edge} {1/fref})
rrxp src_p rx_p 1k
rrxn src_n rx_n 1k

xilo rx_p rx_n inj_en v_band v_fine ibias_inj 0 osc_ip osc_in osc_qp osc_qn vdd 0 ilo

* converter input and route on each output
cconv_ip osc_ip 0 10f
cconv_in osc_in 0 10f
cconv_qp osc_qp 0 10f
cconv_qn osc_qn 0 10f
cwire_ip osc_ip 0 5f
cwire_in osc_in 0 5f
cwire_qp osc_qp 0 5f
cwire_qn osc_qn 0 5f

.ic v(osc_ip)={vdd} v(osc_in)={vdd-0.5}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc_ip) v(osc_in) @n.xilo.xminj_p.nsg13_lv_pmos[ids] @n.xilo.xminj_n.nsg13_lv_pmos[ids] @n.xilo.xmsteer_ip.nsg13_lv_nmos[ids] @n.xilo.xmsteer_in.nsg13_lv_nmos[ids] @n.xilo.xmsteer_qp.nsg13_lv_nmos[ids] @n.xilo.xmsteer_qn.nsg13_lv_nmos[ids]
tran 2p 80n uic
wrdata r5_current_division.txt v(osc_ip) v(osc_in) @n.xilo.xminj_p.nsg13_lv_pmos[ids] @n.xilo.xminj_n.nsg13_lv_pmos[ids] @n.xilo.xmsteer_ip.nsg13_lv_nmos[ids] @n.xilo.xmsteer_in.nsg13_lv_nmos[ids] @n.xilo.xmsteer_qp.nsg13_lv_nmos[ids] @n.xilo.xmsteer_qn.nsg13_lv_nmos[ids]
.endc
.end
