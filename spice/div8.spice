* ============================================================================
* div8.spice   Oscillator divider for the logic clock
* ============================================================================

* ----------------------------------------------------------------------------
* div8: tap_i to clk_logic
* ----------------------------------------------------------------------------

.subckt div8 in out vdd vss
xstage1 in   open1 clk2 vdd vss tspc_div2
xstage2 clk2 open2 clk3 vdd vss tspc_div2
xstage3 clk3 open3 out  vdd vss tspc_div2
.ends div8
