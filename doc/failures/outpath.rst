Output clock path: design failures
==================================

1 Reference resistor body on sub!
---------------------------------

The first converter netlist tied the body of the reference resistor (rppd) to
``sub!``. Inside a subcircuit ngspice treats ``sub!`` as a local net, so the
body floated and the operating point failed with a singular matrix at
``xconv.sub!``. The body is now tied to vss, which is ground in every deck.
Shown by the first run of ``benches/outpath/outpath.py`` at tt.

2 Duty cycle 54 % on the first sizing
-------------------------------------

With plain inverters behind the mirror-loaded pair and a NAND with 1 um
pull-ups, the outputs ran at 54.2 % duty at tt and 0.6 GHz (limit 47 to 53 %).
Stage by stage, the falling path was slower in every stage: 14 ps at the
mirror output, 9 ps and 11 ps in the two converter inverters, 24 ps in the NAND
and 12 ps in the gate's inverter, about 70 ps in all. The fix has two parts. A
weak cross-coupled inverter pair between the complementary converter nodes
(mid_ip with mid_in, mid_qp with mid_qn) makes each rising edge coincide with
the falling edge of the other phase, which cancels the converter's own
asymmetry. The NAND pull-ups went to 2 um and the pull-downs of the
converter's output inverter and the gate inverter to 1.2 um, which balances the
gate and driver. The same bench then gave 50.0 to 50.4 % at tt, ss and ff.

3 I-bar 1.8 degrees late
------------------------

The first converter took each tap buffer from the same node as the clock path
(mid), and only tap_i and tap_q drive real loads. The Miller capacitance of a
loaded tap buffer slowed its mid node differently from the unloaded spare
buffers, so cmos_in lagged cmos_ip by 181.8 deg instead of 180 deg at tt and
0.6 GHz. The tap buffers were then moved to the pair output (amp), which
removed the skew but left the taps outside the cross-coupled stage, at 52 %
duty at 0.6 GHz and 54 % at 0.95 GHz. The detector decides at both crossings
of I, so a tap duty error shifts its zero between them. Each tap buffer now
starts at the cmos node with a small inverter, identical on all four phases,
and a 2 um inverter drives the tap. In the same bench the I/Q error at the
outputs is 0.02 deg and the tap duty 49.6 % at tt.

4 I/Q error under mismatch
--------------------------

With minimum-length input pairs, 1 um mirror loads and a 0.5 um first
inverter, five mismatch samples of the kit's mos_tt_mismatch models (seeds 1
to 5, ideal quadrature sources, tt, 0.6 GHz) gave an I/Q error at the outputs
of 1.6, 3.1, 2.3 and 4.3 deg, and one sample whose power-up pulse fell across
the start of the bench's gate check. A stage-by-stage run of the 4.3 deg
sample showed a 10 ps spread between the four phases at the pair outputs and
17 ps after the first inverter, and no growth in the gate and driver. The
converter was resized for matching: pair length 0.18 um, mirror loads 2 um by
0.26 um, tails at 1.5 times the reference current, and 1 um first inverters
in the clock and tap paths. The same five seeds then gave 1.3 to 2.7 deg, and
the nominal tt duty cycle moved from 50.1 % to 49.9 %. The pair length raised the
input capacitance to about 10 fF per oscillator node when that node is high.
The gate check now starts four periods into the run, after gate_en low has
cleared the gate.
