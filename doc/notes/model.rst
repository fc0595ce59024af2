Real-number model
=================

The model converts like the macro with the controller's own RTL. ``model/dhasar_model.sv``
joins ``rtl/sar_control.sv``, unchanged, to ``dhasar_analog_model`` in
``model/dhasar_analog_model.sv``, which stands for the DAC array, the comparator and the
sampling switches. Use it where a record is too long for the transistors: histogram
linearity, the output spectrum, and the logic testbench.

Equations
---------

Each DAC is a top plate T and a bridge node B. The plates m4, m2, m1, mt, a4, a2 and a1 sit
on T, the sub-DAC plates s8, s4, s2, s1 and sd sit on B, and Cc joins T and B. Cp is the
rest of the capacitance on T (the comparator's input, the switches' junctions and the
wiring) and Cb is the rest on B. Every one of them is a separate value in the model.

With plate voltages V\ :sub:`i` the node charges are

.. math::

   q_T = C_T V_T - C_c V_B - \sum_{i \in T} C_i V_i, \qquad
   q_B = C_B V_B - C_c V_T - \sum_{j \in B} C_j V_j

where C\ :sub:`T` and C\ :sub:`B` are the totals on each node including Cc. The model holds
q\ :sub:`T` and q\ :sub:`B` and solves these two equations for V\ :sub:`T` whenever the
comparator decides.

============================ =====================================================================
Event                        Model
============================ =====================================================================
``phi_z`` rises              every charge is zero
``phi_z`` falls              each B keeps a kT/C charge, with C the capacitance that B sees
``phi_ser`` falls            T1 and T2 are one node with no net charge, DAC1's plates at VIN and
                             DAC2's at their sampling levels; each T keeps its share and a kT/C
                             charge
falling CLK with ``comp_en`` decision is 1 when V(T2) - V(T1) - offset + noise > 0
============================ =====================================================================

The offset is the comparator's untrimmed offset less the trim code's signed count of
steps, applied while ``trim_en`` is high. The noise is a normal draw with the comparator's
input-referred rms for each decision. The random draws come from an xorshift64 generator
written out in the model and started from the sample's seed, so a run repeats, and Icarus and
the Verilator build give the same codes.

The model leaves out settling, the comparator's kickback and its dependence on the common
mode, charge injection and the tracking of the input switches. A sample is the input's
value on the edge that opens the series switch.

Parameters from the blocks
--------------------------

The ``model`` bench takes every parameter from block runs through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, at its own corner and mismatch sample. The DAC array is the extracted
layout.

DAC capacitors
   The deck in ``dhasar/weights.py`` holds both DACs in their hold pattern with the
   comparator in reset as the load, then steps each plate away from its level and back.
   The steps of T give each plate's weight and the steps of B give C\ :sub:`B`/Cc and
   C\ :sub:`T`/Cc. A lone ``cap_cmim`` 4 x 4 um unit, charged by 10 fC, sets the scale,
   with the units on T averaging to it. A 4 Cu step moves T by about 0.2 V, over which the
   capacitance on T bends, and a single step up reads about 1.5 % larger than one down.
   Only the 1 Cu plates m1 and a1 are therefore read from their own steps. Every larger
   plate is read from a balanced group: plates of the MSB array and of the main array of
   the same total size, which leave their levels in opposite directions, are stepped
   together so that T barely moves and their difference is read directly: m1 and mt
   each against a1, m1 and mt together and m2 against a2, and m2, m1 and mt together and
   m4 against a4 (``BALANCED`` in ``dhasar/weights.py``).
   The bench fails when the 1 Cu plates of a sample differ by less than 0.02 % of their
   mean, because the kit's mismatch then did not reach them. The deck steps at up to 1 ns,
   which read every plate within 0.015 fF of a 0.5 ns deck at fast_hot.

Comparator offset and trim
   The trim code is found from the offset at typical, and the untrimmed offset and the trim
   step are measured at the bench's corner, both with the deck of the ``offset`` bench. The
   three corners of a sample share the search at typical, which the first of them stores
   under ``build/cache/model``. The
   model applies the trim itself, by whole steps. The searches span +-20 mV in 7 steps
   (0.31 mV) in place of the ``offset`` bench's 13, because an offset moves every threshold
   alike and so changes no linearity figure. The conversion bench gives its own trim code,
   and the offset is then searched at that code.

Comparator noise
   ngspice has no periodic noise analysis, so the noise is an estimate. A copy of the
   comparator is held as at the start of evaluation (tail on, the pair's drains and the
   latch nodes forced to VDD) and ``.noise`` from the pair's gates to the difference of the
   drain currents is integrated from 1 kHz to 1/(2 T). T is the time that a free copy
   takes from its tail gate rising to a latch node falling by 0.35 V. The latch devices'
   own noise is left out. The estimate is made once a corner, on the comparator without
   mismatch, and shared by the samples of the corner. At fast_hot, seeds 1 and 2 with their
   own mismatch read 0.2427 and 0.2421 mV, against 0.2428 mV without it.

The DAC deck, the two offset searches and the noise deck run side by side, two at a time,
each in its own folder with one thread. The ramp and the sine then run in a Verilator build
of the model and its testbench, which the first run of the bench builds under
``build/cache/model_build`` in about 12 s and every other run reuses. The two take about
0.1 s, against 8 s in Icarus. A sample takes about 30 s of processor time with the machine
loaded, most of it in the DAC deck (about 12 s).

Linearity and spectrum
----------------------

The ramp spans 2 LSB beyond each end of the range with 32 conversions an LSB (8320 in
all). The histogram DNL and the end-point INL exclude codes 0 and 255 (``dhasar/linearity.py``).
The spectrum is 4096 conversions at 1 MS/s of a sine of 2039 cycles (497.8 kHz) at 90 % of
the range about VDD, with no window (``dhasar/spectrum.py``). An ideal 8-bit quantizer gives
49.0 dB there.

Run one corner with

.. code-block:: sh

   signoff sim signoff/dhasar.toml model --corner slow_cold --samples 20 --out build/sim/model -j 4

Agreement with the transistors
------------------------------

The ``conversion`` bench measures the same parameters at its own corner, without mismatch and
with its own trim code, and runs the model at its nine inputs. It prints
``model_disagreement_codes``, the largest difference between the two codes.

Mid-scale DNL at slow_cold
--------------------------

The widest codes sit next to mid-scale. Code 127 is as wide as a4 + s1 less m2, m1 and mt,
summed over both DACs, so it shows any error in reading the 4 Cu plate a4 against the three
plates of the MSB array that add to 4 Cu. Three ways of reading the plates were tried, each
with ``signoff sim signoff/dhasar.toml model --corner slow_cold --samples 20`` on the
extracted array:

1. Each plate from its own single step: largest DNL 0.561 LSB (sample 5), over the row.
   A 4 Cu step moves T by 0.2 V, and the capacitance on T bends over it.
2. Each MSB plate stepped together with the main-array plate of the same size (commit
   4084447): 0.469 LSB (sample 4); the CI run of commit 2cd6030 read 0.500 LSB at sample
   20. The larger plates were still read from their own steps, and a4 still read about
   2 % of a unit larger than m2, m1 and mt.
3. Every plate above 1 Cu read from a balanced group (commit 2c64d3e): 0.281 LSB. The same
   run at typical gave 0.281 LSB and at fast_hot 0.312 LSB, INL at most 0.362 LSB and SNDR
   at least 48.05 dB over the three corners. The CI run of commit c49d792 read the same
   worst figures: DNL 0.312 LSB (fast_hot, seed 6), INL 0.362 LSB and SNDR 48.05 dB
   (fast_hot, seed 13).

Planted fault
-------------

``tests/faults/dac_array_s8_unit_on_s2.patch`` draws one unit of s8 on the bottom plate of
s2, in the schematic and the layout alike, so s8 holds seven units and s2 three. The model
reads the extracted array, and the ``model_dnl`` row fails. In a design run on a patched copy
(``signoff sim ... model --corner typical --samples 2``, single-step weights, before the
balanced groups) the DNL was
1.19 LSB, the INL 1.24 LSB and the SNDR 41.2 dB.
