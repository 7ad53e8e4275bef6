Measurement code: failure notes
===============================

1. Slow waveform reader
-----------------------

The first reader split and converted every field in Python. A synthetic
wrdata file of 1.2 million rows and five columns, the size of a 20 us loop
run at 100 points per output cycle, took 13.6 s of CPU to read. The rows are
now read with ``numpy.loadtxt`` in one call, which takes 2.5 s on the same
file. The line-by-line search runs only when that call fails, to name the
line and column at fault.

2. Wrong expected delay in the ngspice read-back test
-----------------------------------------------------

The first read-back test drove a 1 kOhm and 10 fF load from a pulse with
30 ps edges and expected the mid-level delay to be ln 2 times RC. The run
gave 9.1 ps against 6.9 ps expected. The cause is the input ramp, which is
three times longer than RC, so the delay tends to RC rather than ln 2 times
RC. The test now writes two pulses a quarter period apart and checks the
period, the duty cycle and a 90 deg Q lag, all of which are exact.
