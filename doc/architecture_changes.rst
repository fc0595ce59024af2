Changes to the architecture
===========================

Sampling bus with VIN-referenced off-gates
------------------------------------------

The architecture gives every plate of DAC1 its own input transmission gate to VIN and holds
the off-gate and well of every hv PMOS that faces VIN at the higher of VDD2X and VIN, through
selectors. A cross-coupled selector of VIN and VDD2X conducts only while the two differ by
more than a PMOS threshold (0.65 to 0.9 V). In normal operation VDD2X lies within 0.1 VDD of
full-scale VIN, so a selector that also has to recharge gate lines droops by the gate charge
of every conversion, and the off-gate then sinks below VIN - 0.3 V. A selector output that
drives gates is therefore replaced.

DAC1 now samples through one input gate and a sampling bus (SB):

* One hv input transmission gate joins VIN to SB. Its PMOS gate (GS) is driven by an
  inverter whose PMOS source and well are VIN itself, so GS is exactly VIN while the gate is
  open. Its PMOS well is VIN.
* SB is held at VSS by an hv NMOS whenever PHC is high (zero phase, bit cycles, reset), and
  is released only for sampling. Because the far side of the input gate is then at 0 V, an
  off-gate of VIN keeps the input PMOS off at every VIN and every rail level, including
  while VDD2X starts.
* Each of the twelve DAC1 plates has its own sample gate between SB and the plate (hv NMOS
  gate PHS_H, hv PMOS gate PHSB_H from the level shifter on VDD2X, well on the selector
  output VMAX). Outside sampling both of its terminals stay within 0 to VDD, so VDD2X is a
  sufficient off-gate there.
* The reference gate PMOS takes its gate (GC) from a second VIN-rail inverter. During
  sampling the plate inverters behind the reference gates are held at VSS (the controller
  drives dac1 = 0 in the sample phase), so GC = VIN keeps the reference gate off at any VIN.
* The cross-coupled selector (VMAX) now feeds only PMOS wells, which draw no charge from it
  but junction leakage.

Both VIN-rail inverters are made of ``sg13_hv`` devices and are driven from the level-shifted
PHS_H and PHC_H, so their PMOS sees at most VIN - VDD2X (0.13 V) of gate drive while it is
meant to be off. The NMOS of the GC inverter is long, because with VIN at full scale and the
controller in reset it conducts together with the PMOS while VDD2X ramps through 0.6 V to
VIN - 0.65 V, and its length limits the current that the sensor then supplies.

The order at the end of sampling stays as planned: PHSER open, then PHS open, then the plate
levels, then PHC high (which closes the reference gates and grounds SB). Each plate therefore
moves from VIN straight to its hold level, so T1 stays between 0 and g VDD at every input.
A plate at full scale lands on an inverter output that already sits at VDD, and lifts it by
(VIN - VDD) times the ratio of the inverter PMOS resistance to the reference gate's. The
inverter PMOS is made strong (2 um) to keep that lift to a few tens of mV. The controller
keeps dac1 at 0 through the sample phase.

Matched plate switches on DAC2
------------------------------

The architecture drives DAC2's plates straight from lv inverters, while DAC1's plates sit
behind hv reference gates. When the comparator starts to evaluate, its input pair draws
its channel charge from T1 and T2 within about a nanosecond, and the plates then move with
the top plates through their own switch resistance. With different plate drive on the two
sides, a common kick of about 30 mV became a differential error of several mV. DAC2's plates
now use the same plate circuit as DAC1's, with the sample gate held off and the reference
gate held on, so the two top plates see the same plate network.

Comparator input isolation
--------------------------

Matching the plate circuits was not enough, because a plate at VDD is driven through a
reference gate several times weaker than a plate at VSS, and DAC1 and DAC2 hold opposite
levels. The kick then still turned into a code-dependent differential error of up to 9 mV
at the top plates. The comparator now takes its inputs through a pair of lv NMOS switches
onto two matched 55 fF ``cap_cmim`` capacitors at the input pair's gates. The switches
open on the rising edge of the comparator clock, and the tail turns on about half a
nanosecond later, so the kick lands on the matched capacitors while the top plates are
isolated. The switches close again for reset, and the gates then follow the top plates
through the settling time of the next bit.

The local capacitors add to the top-plate parasitic Cp, so g falls and the bit-cycle common
mode with it. The trim still acts on the top plates, ahead of the switches.

The first switches were lv devices, closed through sampling, so their drain junctions
carried the sampled top plate (1.85 V at fast_hot). They are now a matched pair of
``sg13_hv_nmos`` gated from VDD2X by a level shifter inside the comparator, which takes
VDD2X as a supply port. They stay open through zero and sampling while ``PHSER`` holds the
gates at VSS, close 2 to 3 ns after ``TRIMEN`` rises with the hold step, and keep the bit
timing of the lv switches. Because the gates are empty when the switches first close,
they add to Cp exactly as if they had been connected since zero, so g and the common mode
are unchanged and a trim set at typical still holds. The gate join that the lv switches
needed was removed. The comparator note gives the timing and the offset figures.
