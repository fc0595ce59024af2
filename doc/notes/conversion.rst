Whole-circuit conversion bench
==============================

Operating point
---------------

The first whole-circuit run stopped at time zero, because neither gmin nor source stepping
found an operating point for the charge pump, and the transient fallback then ran into
"timestep too small" at the bench's source switch. The run now starts with every capacitor
empty (``uic``), which is also the real power-up of the doubled rail from 0 V. The
controller holds the zero state through reset, so the latches settle before the first
conversion.

Run time
--------

With a print step of 0.1 ns, ngspice capped its internal step at 0.1 ns, and the start-up
file that the offset search copies from the kit left ngspice on two threads. The run
reached only 7 us of 17 in 14 minutes. The bench now writes its own start-up file with one
thread, and caps the step at 2 ns, which the clock and switch edges refine anyway. A
typical run then takes about 17 minutes on one core.

Comparator kickback on the top plates
-------------------------------------

The first whole-circuit run at typical read codes 102, 153, 204 and 128 one code high and
code 250 two codes high, while the held top-plate difference matched g (VIN - VDD) within
0.1 LSB at every bit. The top plates showed the cause. At the start of each evaluation both
fell by about 30 mV as the input pair took its channel charge, but by different amounts,
and the difference jumped by up to 9 mV within the first nanosecond, in a direction that
depended on the code. DAC1's plates are driven through hv reference gates and DAC2's were
driven by bare inverters, and within each DAC a plate at VDD is driven through a weaker path
than a plate at VSS.

Copying DAC1's plate circuit onto DAC2 changed which codes failed but not how many. In a
short run of the array and comparator with ideal phases, 12 of 19 code centres still gave a
wrong decision. Isolating the comparator's gates from the top plates during evaluation, with
lv NMOS switches onto matched 55 fF capacitors, brought that run to 23 of 23 at typical,
slow_cold and fast_hot. Without the local capacitors the gates sagged under the pair's own
channel charge and 17 of 19 codes failed, and 38 fF already passed.

Results
-------

These figures come from the schematic, in the ``conversion`` row of the CI run of commit
7127cea. Each corner took about 14 minutes on one core, with the offset samples running
beside it.

=============================== ========= ========== =========
Figure                          typical   slow_cold  fast_hot
=============================== ========= ========== =========
Codes read, nine inputs         all exact all exact  all exact
Worst code error (LSB)          0         0          0
Analog power at 1 MS/s (uW)     10.59     7.59       17.57
Lowest top plate (V)            -0.148    -0.119     -0.164
Lowest doubled rail (V)         2.335     2.108      2.556
Input pair gate-drain, max (V)  0.56      0.51       0.50
=============================== ========= ========== =========

The trim code found at typical was 0 (offset 0.005 mV, step 0.591 mV), since the bench
runs without mismatch. The specification sets the power row at typical alone; the other
corners are printed for review.
