* ============================================================================
* div16.spice   Forwarded-clock divider with retimed output
* ============================================================================

* ----------------------------------------------------------------------------
* div16: ref_cmos to div_ref
* ----------------------------------------------------------------------------

* The last stage is sampled again on the next rising edge of in, so the
* div_ref edge follows an in edge by one flop delay and the ripple delay of
* the chain does not reach the detector. The chain uses outb, the faster
* output, and its worst ripple at ss leaves about 280 ps of setup at 1.2 GHz.
.subckt div16 in out vdd vss
xstage1 in     open1 clk2   vdd vss tspc_div2
xstage2 clk2   open2 clk3   vdd vss tspc_div2
xstage3 clk3   open3 clk4   vdd vss tspc_div2
xstage4 clk4   open4 ripple vdd vss tspc_div2
xretime ripple in    out    outb vdd vss tspc_dff
.ends div16
