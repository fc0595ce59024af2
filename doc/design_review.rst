Design review
=============

The plan was reviewed before design work by reviewers who read only the specification and
the plan, and who reported only faults that they could show with a failing case. Each
finding below is kept with the fix that the design carries and the test or run that covers
it. Later changes to the architecture were reviewed the same way, and their findings follow
the plan's.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - DAC2's plate levels change through one inverter while PHSER still waits on its level
       shifter, so the top plates are still joined when DAC2 moves. The code-0 centre then
       reads 38 to 64 and inputs above code 191 read 255. At the start of sampling, DAC2
       rising against a closed zero switch pulls the bit-cycle common mode towards 0 V.
     - serious
     - The phase driver delays every plate change behind PHSER as seen after its level
       shifter, and opens PHZ and PHC before PHS closes and DAC2 rises.
     - ``conversion`` row at every corner (codes 0 and 255)
   * - R2
     - At the start of zero with T1 and T2 apart, dropping DAC1's plates at code 255 and
       fast_hot takes T1 to -0.62 V, which puts 1.94 V across the comparator's input gate
       and forward-biases the switch junctions on T1.
     - serious
     - PHSER closes first in the zero clock, so the joined plates fall from g VDD/2 to 0 V,
       and PHZ closes after the plates have fallen.
     - ``conversion`` bench prints ``lowest_top_plate_v``
   * - R3
     - A trim capacitor on the comparator's integrating nodes is worth (dC/C) I/gm at the
       input, which moves by a factor of three between slow_cold and fast_hot. A 6 mV seed
       trimmed at typical keeps 3 to 6 mV at the outer corners.
     - serious
     - The trim acts at the inputs by charge: binary ``cap_cmim`` units on a trim node
       coupled to each input move from VSS to VDD at hold, so the step is a capacitor ratio
       times VDD.
     - ``offset_trimmed`` row at three corners over 40 seeds, with ``trim_step_mv`` printed
   * - R4
     - The bridge wiring to sixteen units spread over the array is 10 to 21 fF, which puts
       the sub-DAC gain at 0.95 to 0.98 and fails the 0.5 LSB DNL row at every 16th code.
     - serious
     - Cc = (16 Cu + Cb)/15 with Cb from the estimated bridge load (9 fF in the schematic),
       and the sub-DAC is kept compact beside its switches. Cb is taken from extraction once
       the array is drawn.
     - ``model_dnl`` row on the extracted array (largest DNL 0.312 LSB at fast_hot, CI run
       of commit c49d792) and the ``bridge`` row of the drawn array (0.011 LSB)
   * - R5
     - Each sampling edge moves 0.15 to 0.31 pC of hv gate charge on the doubled rail, so a
       pump of the reference design's size dips 190 mV, to 1.79 VDD at slow_cold.
     - serious
     - Reservoir of at least 8 pF and flying capacitors of at least 2 pF, with the gate
       charge per rail edge kept under 0.2 pC. The rail row is met (1.937 VDD at worst),
       but the dip budget of 25 mV is not: the CI run of commit 7127cea (schematic) read
       dips of 21 to 29 mV at slow_cold, 24 to 35 mV at typical and 30 to 43 mV at
       fast_hot, deepest at VIN = 2 VDD. The budget is not a row of the specification;
       a larger reservoir waits for the pump's area in the drawn macro.
     - ``rail`` row at every corner under the real switch load, with ``dip_mv`` printed
   * - R6
     - With VIN at the code-255 centre from power-up, the input and reference PMOS conduct
       while VDD2X is below VIN - 0.65 V, and about 0.1 mA flows from VIN into VDD through
       DAC1's plate inverters.
     - moderate
     - The input gate's PMOS takes VIN itself as its off-gate and well, and the sampling bus
       behind it is grounded outside sampling (see the change below).
     - ``pump`` bench with VIN at 2 VDD through 5 kOhm, printing ``vin_current_ua``
   * - R7
     - Counting samples, corners and fault reruns gives 20 to 29 minutes of CI on 8 cores
       with no margin on the longest run.
     - moderate
     - The model's linearity and spectrum share one bench, and the whole-circuit run is
       budgeted at 15 minutes a corner.
     - CI time, printed by ``.ci/run``
   * - R8
     - Read as DAC1's rule applied to -f, DAC2's fine level sits 1/16 Cu low, which shifts
       bits 3 to 0 by half an LSB.
     - moderate
     - DAC2's rule is the complement of DAC1's: mt = 1 and s-code = -f for f <= 0, mt = 0
       and s-code = 16 - f for f > 0.
     - controller test over every code with ideal weights (``tests/test_sar_control.py``)
   * - R9
     - With the bit taken as 1 when T1 > T2 the code-0 centre reads 255, and with the
       comparator clocked from CLK itself it decides while the DAC settles.
     - moderate
     - T2 drives the non-inverting input, a bit is 1 when V(T2) > V(T1), and the comparator
       clock is CLK inverted and gated.
     - ``conversion`` row (codes 0 and 255), controller test
   * - R10
     - A thermistor held at the centre of code 128 gives no DONE after its first conversion
       when DONE marks only a change of DATA.
     - moderate
     - DONE is high for one clock each time DATA is loaded.
     - controller test with a constant input

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The rail rows are measured with VIN at 2 VDD, where the sampling NMOS gates form no
       channel and the selectors can take the wells from VIN. At VIN = 0 the same gates
       take their full channel charge from the rail, so a pump that passes at 2 VDD can
       miss 1.9 VDD or start late at low inputs.
     - moderate
     - The ``pump`` bench runs at VIN = 0, VDD and 2 VDD and prints ``rail_ratio`` and
       ``startup_us`` for each, so every one is judged. In the CI run of commit 7127cea
       (schematic) the lowest rail came at VIN = 2 VDD, not at 0 (fast_hot: 1.941, 1.942
       and 1.937 VDD at 0, VDD and 2 VDD), and start-up hardly moved with VIN (2.52 to
       2.53 us at slow_cold), because the current that the input gate's PMOS and its
       VIN-referenced selectors draw from the rail grows with VIN.
     - ``rail`` and ``pump_startup`` rows
   * - S2
     - The offset row has only a maximum, so a signed residual of -5 mV would pass it.
     - serious
     - ``trimmed_offset_mv`` is the magnitude of the residual. ``untrimmed_offset_mv``
       keeps its sign for the spread.
     - ``offset_trimmed`` row, trim procedure tests

Sampling bus with VIN-referenced off-gates
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At slow_cold with VIN near mid-scale (1.0 V) and VDD2X at 2.05 V, the per-plate
       sample gates and the reference gates see about 1 V of source-bulk bias from their
       VMAX wells and keep 0.1 to 0.2 V of overdrive, so a plate may not settle in one
       sampling clock or one bit cycle.
     - moderate
     - No change yet. The ``conversion`` row at slow_cold includes the mid-scale inputs
       (codes 102, 128 and 153), and a transistor-level settling run of the array at
       slow_cold read a mid-scale sample within 0.05 mV of the input.
     - ``conversion`` row at slow_cold
   * - C2
     - The VIN-rail inverters were not specified. Made of lv devices or driven from VDD
       levels, the GS inverter would conduct from VIN through every sample phase and
       would pull the sensor by 50 mV through 5 kOhm.
     - moderate
     - Both are ``sg13_hv`` inverters driven from PHS_H and PHC_H (VDD2X levels).
     - ``conversion`` row, ``pump`` bench ``vin_current_ua``
   * - C3
     - With plate levels applied before PHC closes the reference gates, a plate at
       2.64 V joins an inverter output already at 1.32 V and lifts it to about 1.98 V,
       forward-biasing its PMOS drain and overstressing the lv inverter.
     - moderate
     - The plate inverters' PMOS is 2 um wide, several times stronger than the reference
       gate, so the output lifts by 23 mV at fast_hot and full scale in a transistor-level
       run of the array. Closing the reference gates first was tried and rejected, because
       every DAC1 plate then falls from VIN to VSS at once and takes T1 to -0.55 V.
     - ``conversion`` row at fast_hot (codes 250 and 255)
   * - C4
     - With VIN held at 2.64 V in reset, both devices of the GC inverter conduct while
       VDD2X ramps, drawing 10 to 50 uA from the sensor.
     - minor
     - The GC inverter's NMOS is long, which limits that current.
     - ``pump`` bench ``vin_current_ua`` (after start-up only, so the start-up current is
       not yet measured)

Matched DAC2 plate switches and comparator input isolation
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The local capacitors raise Cp to about 0.32 Cv, so g falls from 0.87 to about 0.76
       and the bit-cycle common mode at slow_cold from 0.47 V to 0.41 V, with a further
       drop at full scale. The input pair runs below threshold there, so its current and
       its decision time could change by an order of magnitude.
     - serious
     - No change yet. A run of the array and comparator with ideal phases decided every bit
       of 23 code centres, full scale included, at slow_cold.
     - ``conversion`` row at slow_cold
   * - D2
     - During sampling at full scale the gate nodes stop at about VDD minus a threshold
       while the top plates reach 1.2 to 1.5 V. At hold they share charge with the top
       plates, which gives an input-dependent offset of about 0.85 mV sigma from the
       switches' threshold mismatch. The offset bench has no sample phase, so neither the
       trim nor the offset row sees it.
     - moderate
     - A PMOS joins GP and GN while PHSER is high, so both gate nodes stop at the same
       level. The shift of the offset between samples at 0 and 2 VDD is at most 0.83 mV
       over 40 seeds at three corners (schematic, before the CI run).
     - ``isolation_shift`` row (at most 1 mV, 40 seeds, three corners)
   * - D3
     - The trim step falls with 1/C(INP) to about 0.61 mV at typical, and Cp exceeds the
       plan's budget of 0.2 Cv.
     - minor
     - No change. The step at each corner is printed, and the offset row is judged over 40
       seeds at three corners.
     - ``offset_trimmed`` row, ``trim_step_mv``
   * - D4
     - The delay from the comparator clock to the tail was about 0.05 ns longer than the
       switches' turn-off at fast_hot, not the half nanosecond intended.
     - minor
     - The delay inverter is now 2 um long, for about 0.3 ns at fast_hot.
     - ``conversion`` row at fast_hot

First whole circuit
-------------------

The first circuit that converted at every corner was read again on its waveforms, at typical
and at the crossing of ff, 1.32 V and -20 C. These findings came from that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A code error of 0 LSB hides how much of the 1 LSB limit is left. Read from the
       top-plate difference before each decision at typical (codes 17, 85, 170, 238 and
       240), the last residue sat 0.43 to 0.52 of an LSB step from the threshold, so each
       input was within 0.07 LSB of its code centre, but no figure said so.
     - minor
     - The ``conversion`` bench prints ``residue_error_lsb``, the worst distance of any of
       its nine inputs from its ideal code centre, read from V(T2) - V(T1) 1 ns before
       each decision. On the extracted array it read 0.292, 0.279 and 0.278 LSB at
       typical, slow_cold and fast_hot, worst at full scale (``signoff sim`` runs on commit
       e8195ce with the bench of commit 3f11f4d).
     - ``residue_error_lsb`` in the ``conversion`` bench, with the tests of
       ``dhasar.residue``
   * - W2
     - At ff, 1.32 V and -20 C the VIN pin went to 2.974 V and to -0.166 V, 3 to 5 ns
       after sampling ends, with 10 fF on the pin through 5 kOhm. No code was wrong.
     - moderate
     - The sampling phase has its own level shifter, ``sample_shifter``, which derives the
       sample gates' PMOS off-gate PHSB_H from PHS_H through one more inverter, so the
       input gate opens before the sample gates' PMOS turn off and only its own charge
       reaches VIN. Before the change the excursion was 0.349, 0.291 and 0.395 V at
       typical, slow_cold and fast_hot (extracted array), set by the rise of PHSB_H and the
       fall of PHS_H. With it, the nine conversions gave 0.159, 0.125 and 0.200 V (design
       runs of the conversion bench before it gained its EN drop and reset, extracted
       array). The sample gates' NMOS still share PHS_H with the input gate's NMOS, so at
       the bottom of the range their charge still reaches the pin.
     - ``vin_excursion_v`` in the ``conversion`` bench
   * - W3
     - The same device check finds lv terminal pairs over 1.32 V at fast_hot. The drain
       junction of the comparator's isolation switch on T1 reaches 1.850 V while the top
       plate samples a full-scale input, and gate and channel pairs reach 1.455 V at the
       start of the zero clock, when every plate falls and the top plates dip below VSS.
     - moderate
     - The isolation switches are ``sg13_hv_nmos``, open through zero and sampling (see
       X2 to X5 below for the start of zero). The check now covers every MOS device of the
       whole circuit, and it found more lv pairs over 1.32 V, in the long-channel delay
       stages of the phase driver and the comparator, which stand in the open items.
     - ``lv_pair_max_v`` in the ``conversion`` bench, row ``lv_pair``

Changes after the drawn core
----------------------------

The plan's changes after the drawn core (hv isolation switches, the start of zero, a zero
that follows sampling, the input gate at the end of sampling, the device figures and the CI
budget) were reviewed by one reviewer with no part in them, who read the specification, the
plan and the netlists of that time and worked each case by hand. Finding X1 belongs to the
four-input mux, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X2
     - Making only DAC1's plate inverters hv misses DAC2. At code 255 DAC2 holds its plates
       at VSS, and at the start of zero DAC1's fall pulls them to about -0.14 V at
       fast_hot, 1.46 V from gate to drain on DAC2's lv inverter NMOS. Changing DAC1 alone
       also gives the two top plates unequal plate impedance.
     - moderate
     - The plate drive of the phase driver, shared by both DACs, raises each plate
       inverter's input over about 8 ns at fast_hot, so the plates fall over about 2 ns,
       and PHZ waits D2 + D3 for them. The dip was found to be dynamic: T1 was back at
       -0.010 V 1.7 ns after a 0.3 ns fall, before PHZ closed. At fast_hot the lowest top
       plate at the start of zero went from -0.141 V to -0.018 V and the lowest DAC1
       inverter output from -0.131 V to -0.055 V (design runs of the conversion bench,
       extracted array, -0.017 V and -0.048 V at typical, -0.008 V and -0.040 V at
       slow_cold). The drawn array is unchanged.
     - ``lv_pair_max_v`` and ``lowest_top_plate_v`` in the ``conversion`` bench
   * - X3
     - With EN dropped or RST_N low during a sample clock, DAC2's plates fall while DAC1's
       reference gates are still open and its plates float. At VIN = 0 and fast_hot the
       top plates went to -0.29 V and DAC1's plates to -0.68 V (extracted array, EN dropped
       in an 8-clock sample).
     - serious
     - An hv inverter on VDD reads PHC_H in the phase driver, and a HOLD signal keeps
       DAC2's plates up and PHZ open until PHC is seen closed. After an ordinary conversion
       PHC is already closed and nothing moves. The same case then gave -0.018 V on the top
       plates and -0.291 V on DAC1's plates, the latter at the end of sampling, from the
       sample gates' NMOS charge, before the zero acts (-0.20 V after an ordinary sample at
       code 5).
     - ``junction_forward_max_v`` of the ``conversion`` bench, whose runs end with an EN
       drop and a reset inside an 8-clock sample at VIN = 0 and at 2 VDD
   * - X4
     - A top plate at -0.39 V or a junction forward-biased by 0.5 V is an hv pair of 0.4 to
       0.5 V, which passes a pair limit of 3.63 V while breaking the 0.3 V forward-bias
       rule.
     - serious
     - The ``conversion`` bench prints ``junction_forward_max_v``, the largest forward bias
       from the bulk of any MOS device to its drain or source, with the worst device and
       time in its log, held at 0.3 V by a row at three corners.
     - row ``junction_forward``
   * - X5
     - A separate stress bench does not fit the CI budget: the plan's own figures gave
       conversion 45, offset 60 and model 30 core-minutes, and a whole-circuit stress run
       adds about 38 at three corners, with its fault 13 more.
     - serious
     - The device figures ride on the conversion bench, with every MOS device of the netlist
       that it simulates. The offset and isolation figures come from one deck a seed. The
       pump and sub-DAC faults are aimed at rows of one corner and no samples
       (``rail_typical``, ``model_dnl_nominal``). Each bench carries its cap in
       core-minutes in the configuration, and ``.ci/run`` prints its CPU time. The caps
       still add up to more than 150 core-minutes, which stands in the open items.
     - CPU time printed by ``.ci/run``, open item ``ci_budget``

Offset over a conversion
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - The offset bench read only the first decision, so trim charge lost during the bit
       clocks would reach the LSB decisions unseen.
     - minor
     - The bench also reads the eighth decision after seven bit clocks at 10 MHz.
     - row ``offset_trimmed_last``
