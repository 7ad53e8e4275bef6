r4 reference toggling with injection off
* ============================================================================
* r4_ref_toggle.sp   ref_cmos edges with injection off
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
venable  inj_en  0 0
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
set wr_singlescale
set wr_vecnames

let period = 1/freq
let tstep = period/100
let tstop = (settle+cycles)*period
tran $&tstep $&tstop 0 $&tstep

let vin = v(in_p) - v(in_n)
let vref = v(ref_cmos)
let vdiv = v(div_out)
wrdata r4_ref_toggle.txt vin vref vdiv
.endc
.end
