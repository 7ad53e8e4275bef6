r4 receiver and injector operating point
* ============================================================================
* r4_operating_point.sp   Injector tail headroom and receiver saturation
* ============================================================================

.include corner.inc
.include cells.inc
.include stimulus.inc

.param period={1/freq} edge=50p common=0.6
.csparam cycles={cycles}
.csparam settle={settle}
.option method=trap

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------

vsupply  vdd     0 {vdd}
venable  inj_en  0 {vdd}
vband    v_band  0 {v_band}
vfine    v_fine  0 {v_fine}

* ----------------------------------------------------------------------------
* Forwarded clock, 2 x 50 ohm, and pad estimate
* ----------------------------------------------------------------------------

vclkp src_p 0 pwl(0 {common} {edge/2} {common+half_swing} {period/2-edge/2} {common+half_swing}
+ {period/2+edge/2} {common-half_swing} {period-edge/2} {common-half_swing} {period} {common} r=0)
vclkn src_n 0 pwl(0 {common} {edge/2} {common-half_swing} {period/2-edge/2} {common-half_swing}
+ {period/2+edge/2} {common+half_swing} {period-edge/2} {common+half_swing} {period} {common} r=0)
rsrcp src_p in_p 50
rsrcn src_n in_n 50
cpadp in_p 0 100f
cpadn in_n 0 100f

* ----------------------------------------------------------------------------
* Bias currents, PMOS mirrors as in bias_dac
* ----------------------------------------------------------------------------

iref   pbias 0 50u
xmpref pbias     pbias vdd vdd sg13_lv_pmos w=4e-6 l=0.5e-6 ng=1 m=1
xmprx  ibias_rx  pbias vdd vdd sg13_lv_pmos w=4e-6 l=0.5e-6 ng=1 m=1
xmpinj ibias_inj pbias vdd vdd sg13_lv_pmos w=2e-6 l=0.5e-6 ng=1 m=1

* ----------------------------------------------------------------------------
* Receiver, ilo and first divider stage
* ----------------------------------------------------------------------------

xrx in_p in_n rx_p rx_n ref_cmos ibias_rx vdd 0 receiver
xilo rx_p rx_n inj_en v_band v_fine ibias_inj 0 osc_ip osc_in osc_qp osc_qn vdd 0 ilo
cconvip osc_ip 0 15f
cconvin osc_in 0 15f
cconvqp osc_qp 0 15f
cconvqn osc_qn 0 15f
xdiv ref_cmos div_out div_outb vdd 0 tspc_div2

.control
set num_threads=1

* Margins are drain-source voltage less the model's saturation voltage
* (PSP vdss), both taken at every time point, so a negative value means the
* device left saturation at some instant of the window.
save v(rx_p) v(rx_n) v(xilo.inj_gp) v(xilo.inj_gn) v(xilo.inj_src)
+ @n.xrx.xmip.nsg13_lv_nmos[vds] @n.xrx.xmip.nsg13_lv_nmos[vdss]
+ @n.xrx.xmin.nsg13_lv_nmos[vds] @n.xrx.xmin.nsg13_lv_nmos[vdss]
+ @n.xilo.xminj_tail.nsg13_lv_pmos[vds] @n.xilo.xminj_tail.nsg13_lv_pmos[vdss]

let period = 1/freq
let tstep = period/100
let tstart = settle*period
let tstop = (settle+cycles)*period

* The first time point of the transient is its operating point, which is
* used as the quiescent point. A separate op fell back to a slow transient
* ramp at ss and -40 C.
tran $&tstep $&tstop 0 $&tstep
let inj_op = abs(@n.xilo.xminj_tail.nsg13_lv_pmos[vds][0]) - abs(@n.xilo.xminj_tail.nsg13_lv_pmos[vdss][0])
let rx_op = @n.xrx.xmip.nsg13_lv_nmos[vds][0] - @n.xrx.xmip.nsg13_lv_nmos[vdss][0]
let rx_common_op = (v(rx_p)[0] + v(rx_n)[0])/2
let inj_gate_op = (v(xilo.inj_gp)[0] + v(xilo.inj_gn)[0])/2
echo "inj_headroom_op_v = $&inj_op"
echo "rx_sat_margin_op_v = $&rx_op"
echo "rx_common_op_v = $&rx_common_op"
echo "inj_gate_common_op_v = $&inj_gate_op"

* full swing
let inj_margin = abs(@n.xilo.xminj_tail.nsg13_lv_pmos[vds]) - abs(@n.xilo.xminj_tail.nsg13_lv_pmos[vdss])
let rx_p_margin = @n.xrx.xmip.nsg13_lv_nmos[vds] - @n.xrx.xmip.nsg13_lv_nmos[vdss]
let rx_n_margin = @n.xrx.xmin.nsg13_lv_nmos[vds] - @n.xrx.xmin.nsg13_lv_nmos[vdss]
let vrx = v(rx_p) - v(rx_n)
meas tran inj_min min inj_margin from=$&tstart to=$&tstop
meas tran rx_p_min min rx_p_margin from=$&tstart to=$&tstop
meas tran rx_n_min min rx_n_margin from=$&tstart to=$&tstop
meas tran rx_swing pp vrx from=$&tstart to=$&tstop
let rx_min = rx_p_min
if rx_n_min < rx_p_min
  let rx_min = rx_n_min
end
echo "inj_headroom_v = $&inj_min"
echo "rx_sat_margin_v = $&rx_min"
echo "rx_swing_ppd_v = $&rx_swing"
.endc
.end
