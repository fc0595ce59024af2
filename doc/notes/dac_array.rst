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

Layout
------

The array is drawn by one KLayout script with the kit's PCells. Run ``make layout`` to write
``build/layout/dac_array.gds`` and ``make layout-png`` to redraw the picture below. The script
reads the coupling capacitor's size from the schematic, so both always agree.

.. image:: ../dac_array_layout.png

Floorplan
~~~~~~~~~

Every capacitor sits on a 6 um site with a 4 x 4 um MIM. The 30 units of the MSB and main arrays
fill a 6 x 6 core inside a ring of 28 dummy units. Each half row of the core belongs to one DAC,
and the halves alternate from row to row, so DAC1 holds the left half of rows 1, 3 and 5 and the
right half of rows 2, 4 and 6 (rows counted from the top). Each DAC's sites are point-symmetric
about the centre. The pairs m4, a4, m2 and a2 are placed in mirrored sites, a1 and m1 take the
two sites next to the centre, and mt and the three spare sites of each DAC, which are dummies
tied to the ring, take the outer ends of the rows. A single unit cannot be point-symmetric in
an even grid, so m1, mt and a1 are not.

The top plates of a half row are joined by one TopMetal1 strip. T1 and T2 each run down two
TopMetal2 lines over the core, drop onto the strips of their own DAC, and join above the core
(T1) or below it (T2). The bottom plates run down Metal4 tracks under the plates to a Metal3
channel in front of each switch row, so the Metal5 plates and the dummy ring stand between
the bottom-plate wiring and the top plates.

Each sub-DAC is a block of 3 x 6 sites west of the core, beside the switches of its own DAC.
Its 16 units share one TopMetal1 sheet (B). The coupling capacitor takes the corner site next
to where T arrives, with T on its top plate, and the site beside it carries B down to the
capacitor's bottom plate and to the zero switch.

Each DAC has one row of twelve plate switches (6.4 x 16.5 um each) with its bridge-node zero
switch between the sub-DAC and main-array switches. DAC1's row is above the core and DAC2's
below it. Every switch cell has its own substrate tie, and every NMOS of the array lies within
12 um of a tie, inside the 20 um of LU.b. This and the wide-metal spacing below hold by
construction, and no script of the project measures them yet. The input gate, the VIN inverters, the well selector, the series
switch and the top-plate zero switches sit in a column east of the core, wired through one
Metal4 line for each net. Wide metal is kept apart by construction: bottom plates are 0.8 um
apart, top plates and strips at least 2.22 um apart, TopMetal2 lines 2 um or more apart.

The ports are labelled on metal in the top cell, as in this table.

================================  =========================================
Ports                             Label
================================  =========================================
P1B_0 to P1B_11, P2B_0 to P2B_11  Metal2, outer edge of each switch row
PHS_H, PHSB_H, PHC_H              Metal3 buses, west end of DAC1's row
VIN, PHC, PHZ, PHSER_H, PHSERB_H  Metal4 lines, east column
VDD, VDD2X, VSS                   Metal4 lines, east column
T1, T2                            TopMetal2, over the coupling capacitors
================================  =========================================

Parasitics and the bridge
~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from the extracted layout (capacitance only), in the signoff run of
``signoff/dac_array.toml`` on the working tree. Extraction gives each DAC these wiring loads,
on top of the device junctions in the models.

=====================  ========  ========
Node                   DAC1      DAC2
=====================  ========  ========
T total (Cp wiring)    49.6 fF   49.7 fF
T to the other T       22.5 fF   22.5 fF
T to VSS               16.3 fF   16.1 fF
B to fixed nets (Cb)   7.9 fF    7.9 fF
B to its own plates    13.3 fF   13.3 fF
B to T                 1.0 fF    1.0 fF
=====================  ========  ========

T1 and T2 are within 0.2 % of each other, and their wiring is under 0.2 Cv (about 79 fF) before
the comparator's inputs are added. Most of the coupling between
them comes from their parallel TopMetal2 lines. It loads both sides alike, so it attenuates the
signal and the steps equally, like Cp. B's coupling to its own plates moves with them, so it
acts as part of the sub-DAC (about 3.3 % on every bit) and is absorbed by the size of Cc.

Cc is 4.145 x 4.145 um in both the schematic and the layout. The ``bridge`` testbench holds
the reference gates closed, steps a1 and then the whole sub-DAC (s8 s4 s2 s1 sd) from VSS to
VDD, and compares the two top-plate steps. A sub-DAC weight error e moves the DNL by about
16 e LSB at every 16th code, and the row allows 0.1 LSB.

==========  ===============  ===============  =============  ==================
Corner      Ratio DAC1       Ratio DAC2       a1 step        Bridge error
==========  ===============  ===============  =============  ==================
typical     0.99991          1.00012          71.3 mV        0.0019 LSB
slow_cold   1.00037          1.00056          64.4 mV        0.0090 LSB
fast_hot    0.99935          0.99958          78.0 mV        0.0103 LSB
==========  ===============  ===============  =============  ==================

The same run passed DRC with no marker, matched LVS (223 devices, 37 ports), caught the planted
off-grid unit with DRC, and read an area of 9682 um2 (103.2 x 93.8 um). Mismatch was not
simulated in this row. The area leaves about 2300 um2 of the 0.012 mm2 budget for the pump,
unless its reservoir is placed over the switch rows.

Problems met while drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~

- The well tie of the plate-side PMOS sat 0.25 um from the cell edge, so at the end of a row
  its NWell and ThickGateOx enclosures failed (NW.e1, 0.62 um, and TGO.a, 0.27 um). The cell
  was widened to 6.4 um and the tie moved inwards.
- Via pads on the REF bars were taller than the bars and left 0.04 um notches beside the PMOS
  drain strip (M1.b). The bars are now drawn as tall as the pads.
- The ThickGateOx of the east column ended 0.2 um past its first substrate tie (TGO.a). It now
  extends 0.6 um past it.
- LVS first found T1 and T2 shorted. The two TopMetal2 lines on the east side of the core were
  swapped, so T1's line towards the series switch crossed T2's line. The assignment was
  corrected.
- With Cc at 4.18 um, sized from the schematic's estimate of Cb, the extracted array read a
  ratio of 1.0148 (0.24 LSB) at typical, because B's coupling to its own plates adds to the
  sub-DAC. Cc was redrawn at 4.145 um, and one pass of extraction and simulation met the row at
  all three corners.
