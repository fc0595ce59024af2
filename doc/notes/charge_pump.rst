Charge pump and level shifters
==============================

The figures below come from the schematic, in runs of the ``pump`` testbench and of copies of it
with extra probes, with VIN at 2 x VDD unless stated.

Dips from the hold edge
-----------------------

With the reservoir made of 8.2 pF of MIM alone, the rail dipped 43 mV at typical, 33 mV at
slow_cold and 58 mV at fast_hot on the edge that starts hold, where PHSB_H, PHC_H and PHSERB_H
rise together and take about 0.35 pC from the rail. The rail still held 1.92 x VDD, but the dip
target of 25 mV was missed. A 7.9 pF hv NMOS gate capacitor was added under the reservoir MIM,
which brought the dip at slow_cold to 19 mV (21 mV once the flying capacitors below were
enlarged, since the pump's own ripple falls inside the measured window).

Droop with 2 pF flying capacitors
---------------------------------

With 2 pF flying capacitors the mean rail at slow_cold fell by 15.1 mV from its unloaded level
(about 23 kOhm of output resistance against 0.67 uA of switch load). The flying capacitors were
raised to 3 pF, and the droop fell to 11 mV in the same comparison.

Operating point of the idle pump
--------------------------------

The DC operating point of the pump with its load does not converge at typical or slow_cold
(gmin and source stepping both fail), and ngspice falls back to a transient operating point.
The testbench therefore starts with every capacitor empty (``uic``), which is also the power-up
case that the start-up row describes.

Recharge switch near threshold
------------------------------

At slow_cold the recharge NMOS ends each recharge with about 1.08 V of gate drive against a
threshold near 1.03 V. The flying node still reached VDD within 0.1 mV before its clock edge,
because the charge lost per cycle is small and the half period is 50 ns. No change was needed.
