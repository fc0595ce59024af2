DAC array
=========

Reference gates closed before the plate levels
----------------------------------------------

To keep the DAC1 plate inverters inside 0 to VDD, the reference gates were made to close
while every inverter still sat at VSS, and the hold levels followed. In a transistor-level
run of the array at typical with VIN at the code-255 centre, every DAC1 plate then fell from
VIN to VSS at once and T1 dropped to -0.55 V. The junctions on T1 conducted, and the held
difference came out 9 % low. The planned order was restored (plate levels first, then the
reference gates), and the inverter PMOS was widened to 2 um so that a plate at full scale
lifts the inverter output by only 23 mV at fast_hot.

Sampling bus overshoot
----------------------

When PHS opens, the twelve sample-gate PMOS couple the rising PHSB_H edge into the floating
sampling bus, which overshoots VIN by up to 0.44 V at fast_hot until PHC grounds it. Only
hv devices touch the bus, and the overshoot comes after PHSER has opened, so the held charge
is not affected. It is left as it is.
