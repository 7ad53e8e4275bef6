receiver transient with the forwarded clock
* ============================================================================
* receiver_tran.sp   Receiver gain, reference edges and power
* ============================================================================

.include corner.inc
.include cells.inc
.include stimulus.inc

.param period={1/freq} edge=50p common=0.6
.csparam supply={vdd}
.csparam cycles={cycles}
.csparam settle={settle}
.option method=trap

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------

* The receiver has its own supply source, so its power is read alone.
vsupply  vdd       0 {vdd}
vbench   vdd_bench 0 {vdd}
venable  inj_en    0 {inj_level}
vband    v_band    0 {v_band}
vfine    v_fine    0 {v_fine}

* ----------------------------------------------------------------------------
* Forwarded clock, 2 x 50 ohm
* ----------------------------------------------------------------------------

* Each side starts at the common mode, so the operating point leaves no
* differential charge on the coupling capacitors.
vclkp src_p 0 pwl(0 {common} {edge/2} {common+half_swing} {period/2-edge/2} {common+half_swing}
+ {period/2+edge/2} {common-half_swing} {period-edge/2} {common-half_swing} {period} {common} r=0)
vclkn src_n 0 pwl(0 {common} {edge/2} {common-half_swing} {period/2-edge/2} {common-half_swing}
+ {period/2+edge/2} {common+half_swing} {period-edge/2} {common+half_swing} {period} {common} r=0)
rsrcp src_p in_p 50
rsrcn src_n in_n 50

* pad, ESD and route estimate
cpadp in_p 0 100f
cpadn in_n 0 100f

* ----------------------------------------------------------------------------
* Bias currents, PMOS mirrors as in bias_dac
* ----------------------------------------------------------------------------

iref   pbias 0 50u
xmpref pbias     pbias vdd_bench vdd_bench sg13_lv_pmos w=4e-6 l=0.5e-6 ng=1 m=1
xmprx  ibias_rx  pbias vdd_bench vdd_bench sg13_lv_pmos w=4e-6 l=0.5e-6 ng=1 m=1
xmpinj ibias_inj pbias vdd_bench vdd_bench sg13_lv_pmos w=4e-6 l=0.5e-6 ng=1 m=1

* ----------------------------------------------------------------------------
* Receiver and its next stages
* ----------------------------------------------------------------------------

xrx in_p in_n rx_p rx_n ref_cmos ibias_rx vdd 0 receiver

xilo rx_p rx_n inj_en v_band v_fine ibias_inj 0 osc_ip osc_in osc_qp osc_qn vdd_bench 0 ilo
cconvip osc_ip 0 15f
cconvin osc_in 0 15f
cconvqp osc_qp 0 15f
cconvqn osc_qn 0 15f

xdiv ref_cmos div_out div_outb vdd_bench 0 tspc_div2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let period = 1/freq
let tstep = period/100
let tstart = settle*period
let tstop = (settle+cycles)*period
tran $&tstep $&tstop 0 $&tstep

let vin = v(in_p) - v(in_n)
let vrx = v(rx_p) - v(rx_n)
let vref = v(ref_cmos)
wrdata receiver_tran.txt vin vref

* fundamental at the pins and at rx
let arg = 2*pi*freq*time
let in_cos = vin*cos(arg)
let in_sin = vin*sin(arg)
let rx_cos = vrx*cos(arg)
let rx_sin = vrx*sin(arg)
meas tran in_cos_int integ in_cos from=$&tstart to=$&tstop
meas tran in_sin_int integ in_sin from=$&tstart to=$&tstop
meas tran rx_cos_int integ rx_cos from=$&tstart to=$&tstop
meas tran rx_sin_int integ rx_sin from=$&tstart to=$&tstop
let in_fund = sqrt(in_cos_int^2 + in_sin_int^2)
let rx_fund = sqrt(rx_cos_int^2 + rx_sin_int^2)
if in_fund > 1e-15
  let gain = rx_fund/in_fund
  echo "gain = $&gain"
end

* supply power of the receiver alone
meas tran supply_avg avg i(vsupply) from=$&tstart to=$&tstop
let power_mw = -supply_avg*supply*1e3
echo "power_mw = $&power_mw"

* rx common mode
meas tran rx_p_avg avg v(rx_p) from=$&tstart to=$&tstop
meas tran rx_n_avg avg v(rx_n) from=$&tstart to=$&tstop
let rx_common = (rx_p_avg + rx_n_avg)/2
echo "rx_common_v = $&rx_common"
.endc
.end
