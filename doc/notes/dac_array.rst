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

Switch wells
------------

VMAX is the n-well of the hv PMOS that meet the plates and the sampling bus, which are the sample
and reference gates XPS and XPR of every plate switch. The well selector XSEL holds it at the
higher of VIN and VDD2X. At full-scale input VIN is 2 VDD and the rail about 1.94 VDD, so VIN sits
within a threshold of VDD2X, neither XPA nor XPB conducts, and the well floats. The plate and bus
edges then move it through the junctions and gate overlaps of the 48 PMOS. Extraction gives the
well no capacitance to the substrate, so only its wiring and the device junctions hold it.

Two MIM capacitors, XCV1 and XCV2, now tie VMAX to VSS. Each is 34.5 x 14.5 um, and the pair gives
1.5 pF, or 1.35 pF at the bcs corner. They lie over the main-array switches (see Floorplan), so
the cell keeps its size of 103.2 x 93.8 um (9682 um2). An hv NMOS gate capacitor would be about
three times denser, but it needs diffusion of its own. The only free area at that level is under
the core, below the T lines, or between the two sub-DAC blocks, beside B, so it would have grown
the cell.

The table gives VMAX against max(VIN, VDD2X) in the ``pump`` testbench with VIN at 2 VDD, on the
extracted array with the pump and level shifters as schematics, from 5 us to the end of the run
at 12 us. Each figure was read from a copy of the
deck that ``signoff sim signoff/dhasar.toml pump --corner CORNER`` wrote, with ``v(xdac.vmax)``,
``v(vin)`` and ``v(vdd2x)`` saved. The runs without the capacitors used the extracted netlist of
the layout before they were added, and the ideal 1 pF was added to that netlist.

==========  ===================  ============  ============  ==============
Corner      Well capacitor       Above         Below         Highest VMAX
==========  ===================  ============  ============  ==============
fast_hot    none                 +0.63 V       -0.57 V       3.29 V
fast_hot    ideal 1 pF           +0.157 V      -0.190 V      2.74 V
fast_hot    XCV1 and XCV2        +0.129 V      -0.219 V      2.71 V
typical     none                 +0.737 V      -0.282 V      3.17 V
typical     XCV1 and XCV2        +0.117 V      -0.176 V      2.47 V
slow_cold   none                 +0.796 V      -0.187 V      2.98 V
slow_cold   XCV1 and XCV2        +0.107 V      -0.129 V      2.23 V
==========  ===================  ============  ============  ==============

Without the capacitors the fast_hot run stops at 2.31 us, so its row is read from 1.5 to 2.3 us.
Note that the readings below max(VIN, VDD2X) come from VIN itself once the capacitors are in.
When PHS falls and at the first edges of each conversion, the input gate kicks the pin up by as
much as 0.29 V through the 5 kOhm source for about 1 ns, and the well does not follow. VMAX
never falls more than 0.02 V below VDD2X, and at fast_hot it spends 3.9 ns of the 7 us more than
0.15 V below VIN, against about 700 ns at typical without the capacitors. A larger capacitor
lowers the upward swing further but deepens these short readings (an ideal 2 pF gave +0.102 V and
-0.251 V at fast_hot), so the size was kept at 1.5 pF.

The same ``signoff sim`` runs, on the extracted array, now complete all three VIN levels at every
corner. The table gives the worst of the three levels.

==========  =============  =============  ==========
Corner      Rail ratio     Start-up       Deepest dip
==========  =============  =============  ==========
typical     1.939 VDD      1.80 us        38.8 mV
slow_cold   1.944 VDD      2.80 us        32.9 mV
fast_hot    1.930 VDD      1.56 us        47.2 mV
==========  =============  =============  ==========

The pump charges the capacitors along with its reservoir, so start-up is slower than without
them (1.66 us at typical and 2.56 us at slow_cold on the earlier extracted array).

Problems met
~~~~~~~~~~~~

- The ``pump`` testbench stopped at fast_hot with "Timestep too small" at 2.31 us (node
  ``vp2b#branch``) for VIN at 2 VDD. That level alone stopped at the same point without the
  capacitors and ran through with an ideal 1 pF, so the floating well was the cause. With
  XCV1 and XCV2 drawn, all three levels complete.
- A copy of the fast_hot deck that had been cut at ``.control`` ran at 1.2 V and read +0.61 V
  and -0.41 V without the capacitors. signoff sets the corner's supply in a ``.param vdd`` after
  ``.endc``, which overrides the testbench's own ``.param vdd=1.2``. When you copy a deck that
  signoff wrote, keep every line after ``.endc``.

Layout
------

The array is drawn by one KLayout script with the kit's PCells. Run ``make layout`` to write
``build/layout/dac_array.gds`` and ``make layout-png`` to redraw the picture below. The script
reads the sizes of the coupling and well capacitors from the schematic, so both always agree.

.. image:: ../dac_array_layout.png

Floorplan
~~~~~~~~~

Every capacitor of the two DACs sits on a 6 um site, and every unit is a 4 x 4 um MIM. The 30
units of the MSB and main arrays fill a 6 x 6 core inside a ring of 28 dummy units. Each half row
of the core belongs to one DAC, and the halves alternate from row to row, so DAC1 holds the left
half of rows 1, 3 and 5 and the right half of rows 2, 4 and 6 (rows counted from the top). Each
DAC's sites are point-symmetric about the centre. The pairs m4, a4, m2 and a2 are placed in
mirrored sites, a1 and m1 take the two sites next to the centre, and mt and the three spare sites
of each DAC, which are dummies tied to the ring, take the outer ends of the rows. A single unit
cannot be point-symmetric in an even grid, so m1, mt and a1 are not.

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

A well capacitor (XCV1 over DAC1's row, XCV2 over DAC2's) covers the main-array half of each
switch row. Its Metal5 bottom plate is on VSS, so it screens the switches from the VMAX top
plate, and it drops onto the VSS rail of every switch cell under it. The top plate reaches the
row's VMAX bus on Metal3 past the east end of the bottom plate. Each capacitor keeps 2.5 um clear
of B, which comes down into the zero switch beside it, and more than 8 um clear of the nearest
TopMetal2 line. The sub-DAC half of each row is still free from Metal4 up.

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
typical     0.99985          1.00006          71.3 mV        0.0023 LSB
slow_cold   1.00032          1.00051          64.4 mV        0.0082 LSB
fast_hot    0.99930          0.99953          78.0 mV        0.0113 LSB
==========  ===============  ===============  =============  ==================

The same run passed DRC with no marker, matched LVS (225 devices, 37 ports), caught the planted
off-grid unit with DRC, and read an area of 9682 um2 (103.2 x 93.8 um). Mismatch was not
simulated in this row. The area leaves about 2300 um2 of the 0.012 mm2 budget for the pump. Its
reservoir can use only the sub-DAC halves of the switch rows, because the well capacitors take
the main-array halves.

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
