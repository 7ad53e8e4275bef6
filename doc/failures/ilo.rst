ilo: failure notes
==================

All runs below are schematic-level transients at tt (1.20 V, 27 C) with
15 fF on each output, made while the cell was being sized.

1. Weak diode loads
-------------------

The first stage had 2 um diode-connected PMOS loads beside the latch. The
load, not the tail, limited the stage current, so the outputs swung from
0.13 V to vdd and the oscillator ran at 0.14 GHz with 0.6 pF of timing
capacitance and v_band at 0.8 V. The diode loads are now 16 um, which holds
the low level near vdd - 0.65 V and leaves the tail in control of the
current.

2. Gate-grounded PMOS loads
---------------------------

Triode PMOS loads (gate at vss, 6 um) were tried in place of the diodes.
With resistive loads the swing and the capacitor excursion both scale with
the current, so the frequency hardly follows the tail. With 0.73 pF the
frequency fell from 0.86 to 0.79 GHz as v_band rose from 0.8 to 1.1 V, and
at v_band 0.65 V and below the swing was too small to switch the steering pairs and
the stages latched. The diode loads with the PMOS latch keep the swing
nearly fixed, so the frequency now follows the tail current.

3. Tail too wide
----------------

With a 12 um band device and a 3 um fine device the tail node sat at 30 to
60 mV for v_band above 0.8 V, deep in triode, and the load and relaxation pair
set the current. The frequency moved only from 0.55 to 0.62 GHz between
v_band 0.8 and 1.1 V. The band device is now 4 um and the fine device
1.2 um, the crossed pull-ups went from 0.5 to 1.5 um, and the tuning then ran
from 0.12 GHz at v_band 0.55 V to 0.95 GHz at 1.1 V.

4. Injector too strong
----------------------

A 300 uA injector tail (mirror 6:1 from ibias_inj) locked from -7 % to
+4.4 % of the free-running frequency at a 0.6 V differential reference, and
100 uA still locked beyond +-3 %. The fine code must hold both edges of the
locking range, so the tail was cut to 50 uA (mirror 1:1), which locked
between +-1.5 % and +-2.5 % at tt with the 0.12 pF timing capacitor.

5. Quadrature sense
-------------------

Driving Q's steering pair from I in the same sense and I's steering pair
from Q crossed made Q lead I by 90 deg with the stage drawn here, because
the sense depends on which relaxation device sits above which steering
device. The crossing was moved to Q's steering pair (I's pair takes osc_qp
and osc_qn directly), and Q now lags I by 90.0 deg.

6. Locking range at ss near the top of the tuning
--------------------------------------------------

With 0.12 pF of timing capacitance the ss corner (1.14 V, 125 C) reached
0.6 GHz only at v_band 1.0 V, where the tuning flattens because the loads
and the relaxation pair run out of headroom. The frequency then hardly
follows the tail current, and the injected current moves it little. The
injection bench locked at +-0.5 % and slipped at +-1.0 % of 0.614 GHz. The
timing capacitor is now 84 fF (7.5 um square), which brings 0.6 GHz at ss
down to v_band 0.82 V, and the same bench locks at +-1.5 % of 0.587 GHz.
The range at tt and ff is wider, beyond +-3.5 % at 0.63 GHz (tt) and
beyond +-5 % at 0.40 GHz (tt) and 0.53 GHz (ff), because the injector
current is fixed while the oscillator current falls with frequency and
corner. This is still open.

7. Common-mode step on enable
-----------------------------

With the series switches open, the rx side of each coupling capacitor
floated near the gate bias. When inj_en rose, that node jumped to the rx
common mode (0.8 V) and the step crossed CC onto both gates, raising their
common mode from 0.27 to 0.62 V. The injector tail lost its headroom and
the current into the tails fell from 53 to 29 uA for several nanoseconds.
A scratch transient at tt, inj_en rising at 40 ns with a 1.24 GHz
reference, showed it. Two 40 kOhm rppd resistors (RKEEP_P, RKEEP_N) now
hold the capacitor nodes at the rx level while the switches are open, and
the same run keeps the injector current within 54 +-1 uA through the step.
