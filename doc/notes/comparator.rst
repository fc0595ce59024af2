Comparator
==========

The comparator is a StrongARM latch in ``sg13_lv`` with an NMOS input pair,
followed by a NOR SR latch that holds the decision while the latch is in reset.
``CLKC`` high evaluates and ``CLKC`` low precharges every internal node to VDD.
``OUT`` is high when V(INP) > V(INN). ``INP`` is T2 and ``INN`` is T1 of the DACs.

The pair's gates GP and GN are not the top plates themselves. Each takes its top
plate through an ``sg13_hv_nmos`` isolation switch onto a local 55 fF ``cap_cmim``.
In the bit cycles the switches are closed while the DAC settles and open just before
the tail turns on, so the pair's kickback lands on the matched local capacitors and not
on the top plates (see the architecture changes, section Comparator input isolation).
Through zero and sampling the switches stay open and ``PHSER`` holds GP and GN at VSS,
so the top plates can carry up to 1.9 V in sampling while no terminal pair of the input
pair sees more than VDD. At hold the switches close onto empty gate capacitors, which scales the held
signal and the trim on both sides alike. The switch gate SWG swings from VSS to VDD2X
through a level shifter of the comparator's own. The pair is wide because the bit-cycle
common mode is only 0.40 V at slow_cold.

Ports
-----

========== ========= ==============================================================
Port       Direction Function
========== ========= ==============================================================
INP, INN   input     T2 and T1 of the DACs
CLKC       input     high evaluates, low resets
TRIMEN     input     rises at hold and moves the selected trim units from VSS to VDD
PHZ        input     high zeroes both trim nodes, together with T1 and T2
PHSER      input     series switch phase at VDD level, high holds GP and GN at VSS and
                     keeps the isolation switches open
TRIM4      input     trim sign, high acts on INP
TRIM3..0   input     trim magnitude in steps
OUT        output    decision, held through reset
VDD, VSS   supply
VDD2X      supply    doubled rail, drives the isolation switch gate
========== ========= ==============================================================

Input isolation
---------------

The switches are closed exactly while all of the following hold. ``CLKC`` opens them
through one NOR gate, an inverter and the shifter's pull-down, while every condition for
closing passes a delay.

============================= ===================================================================
Condition                     Reason
============================= ===================================================================
``PHSER`` low                 no closing in zero or sampling, when T reaches 1.9 V
``TRIMEN`` high for 2 to 3 ns the hold step has brought T1 and T2 below VDD first
``CLKC`` low                  the latch is in reset
tail gate CLKD low            the tail is off, and at the start of zero ``PHSER`` has risen first
============================= ===================================================================

``TRIMEN`` is the phase driver's D2 output, which leaves within 0.5 ns of the plate
inputs at hold. In the comparator its rise passes an RC delay cell (TRDB) before it can close
the switches, and ``CLKC`` passes a shorter one (CLKB) before it turns the tail on, so that the
tail waits until SWG has fallen. Each cell is an inverter that drives an ``rppd`` resistor
into two gate capacitors, one NMOS to VSS and one PMOS to VDD, then an inverter that reads
the slow node and a second one that buffers it. A cell therefore inverts, with about the same
delay on both edges. No gate on the slow node switches, so the node follows its RC and stays
within the rails.

================ ============= ====================== =======================================
Cell             Resistor      Gate capacitors        Delay
================ ============= ====================== =======================================
trim delay       0.5 x 115 um  1 x 2 um each          SWG closes about 2.1 ns after the plate
                                                      edge at typical
tail delay       0.5 x 60 um   1 x 1 um each          about 1 ns at typical
================ ============= ====================== =======================================

The tail delay switches in every bit cycle and draws its capacitor charge from VDD each
time, so its capacitors are a quarter of the phase driver's. The tail's driver has a weak
PMOS (0.15 x 0.5 um), so that the tail turns on slowly (see Failures met).

The shifter pulls SWG down through a 2 um hv NMOS with VDD on its gate, and only its rise
waits for the cross-coupled PMOS loads. Each of its two pull-downs turns on at once but lets
go only after the other side has swung. OPEN falls through a weak NMOS (0.15 x 0.6 um), and
SWGB's pull-down takes CLOSEL, a copy of CLOSE whose fall passes a weak NMOS (0.15 x 0.65 um).
The shifter's own netlist is unchanged, so the ``pump`` bench loads the rail with it as before.

The figures below come from design runs of the ``comparator_lv`` deck (a sample at 2 VDD, trim
code 0, one evaluation) on the schematic at the corners' headers without mismatch, before
(long-channel delays, commit 0dab63b) and after this change. The VDD2X charge is taken over
10 ns from the hold step and from the rise of ``CLKC``. These runs are not part of the
project's benches. GP less T2 after closing was not measured again.

================================================ ================ ================ ================
Figure, before and after                         typical          slow_cold        fast_hot
================================================ ================ ================ ================
SWG past 1.2 V after the plate edge ends (ns)    2.09, 2.07       2.97, 2.88       1.78, 1.84
Tail gate at VDD/2 after SWG falls past 1 V (ns) 0.75, 0.85       0.75, 1.06       0.78, 0.81
VDD2X charge, closing edge (fC)                  23.1, 17.9       23.3, 18.1       24.5, 19.1
VDD2X charge, opening edge (fC)                  13.8, 11.2       14.6, 11.8       13.7, 13.3
================================================ ================ ================ ================

The closing edge now takes 17.9 to 19.1 fC from the doubled rail, within the 20 fC budget,
against 23.1 to 24.5 fC before. Most of the earlier charge was crowbar current in the load
that still held SWGB high while the pull-down with VDD on its gate took it low. The earlier
design runs at the headers of mismatch sample 3 read 21.6 to 23.4 fC. The rail supplies
eight closings and eight openings a conversion, 0.23 pC at typical, which the doubler draws
twice over from VDD: 0.56 uW at 1 MS/s. The ``pump`` bench drives its copy of the shifter
with complementary edges and not with the late release, so it still loads the rail with
about the earlier charge.

Latch reset
-----------

While ``CLKC`` is low, four PMOS devices (XM7 to XM10) precharge LP, LN, XP and XN. The latch
node that fell in the evaluation rises together with its pair drain under the latch NMOS of
the other side, which is still fully on, and that device's channel charge leaves through its
gate, the latch node that stayed high. The high node is therefore lifted above VDD until the
precharge PMOS on it and the cross-coupled PMOS pull it back. The precharge devices are weak
(0.15 um wide), so that the low side rises over a few nanoseconds and the lift stays smaller,
and the four nodes still settle within 10 mV of VDD about 7.5 ns after ``CLKC`` falls. XM9
and XM10 are short, so that their channel charge adds little feedthrough when ``CLKC`` rises.
The lift is not removed (see Latch reset and the NOR stack, under Device voltages).

In the NOR gate that enables the isolation switches, TRDB's PMOS is next to CLOSE and
``PHSER``'s above it. At the end of a conversion ``PHSER`` rises some 5 ns before TRDB, so the
node between the two is pulled down through TRDB's device before TRDB turns off, and no stack
node is left floating at VDD under a rising gate.

Offset trim
-----------

Each input has its own trim node, coupled to it by one unit Ct (``cap_cmim``
2 x 2 um, about 6.3 fF). The node carries eight fixed units to VSS and
binary groups of 1, 2, 4 and 8 units, 24 Ct in all. While ``PHZ`` is high the node
is held at VSS. When ``TRIMEN`` rises, the groups that ``TRIM3..0`` select on the
side that ``TRIM4`` selects move from VSS to VDD. One step is
VDD x Ct/24 Ct x Ck/C(input), about 0.59 mV at typical with 16 Cu, the isolation
capacitor and the parasitic on the input.
Both sides carry the same array, and the units of the side that is not selected
stay at VSS.

The offset is the input difference V(INP) - V(INN) at which the decision flips.
A positive offset needs INP raised, so the code sign works as follows.

===== ========================= ======================================
TRIM4 Side that moves           Effect on the measured offset
===== ========================= ======================================
1     INP rises by n steps      offset falls by n steps
0     INN rises by n steps      offset rises by n steps
===== ========================= ======================================

``dhasar.trim.trim_code`` turns an offset and a step (both in mV) into the code.
It rounds to the nearest step, clamps at 15 steps and returns 0 for an offset
below half a step. It raises an error for a missing, non-finite or non-numeric
value and for a step that is not positive.

Offset bench
------------

The ``offset`` bench runs once for each corner and mismatch sample. Each input sits on
16 units of ``cap_cmim`` 4 x 4 um with 40 fF of estimated wire load and the DAC's own hv
zero switch, and a copy of the DAC's hv series switch joins the two top plates while they
sample, with its PMOS well on an ideal VDD2X. INP takes the place of DAC2 and samples VDD,
and INN takes the place of DAC1 and samples VIN. Every run goes through the following
sequence, with the phases through 200 to 500 Ohm and edges of 0.3 ns.

================== ==============================================================
Time (ns)          Event
================== ==============================================================
0                  ``PHZ``, ``PHSER`` and the series switch are on, every plate is at VSS
5                  ``PHZ`` falls
6 to 7             the bottom plates of INN rise to VIN and those of INP to VDD
S + 6              ``PHSER`` falls, the gates stop being held at VSS
S + 7              the series switch opens
S + 10 to S + 11   both sides' bottom plates fall by VIN/2 and ``TRIMEN`` rises, as from
                   the phase driver
S + 18 to S + 19   the test difference is added, half to each side with opposite signs
S + 26             ``CLKC`` rises
S + 56             the decision is read
================== ==============================================================

S is the sampling time, 100 ns (one clock) for VIN = 2 VDD and 30 ns for VIN = 0. Both
sides fall by VIN/2 at hold because that is where the last bit cycles of a conversion of
VIN leave the plates, so the inputs reach the bit-cycle common mode after either sample
with only the test difference between them. The test difference comes 8 ns after the hold
step, once the isolation switches have closed (about 3 ns after it at slow_cold), and the
switch settles GP and GN on it with a time constant of about 0.9 ns.

Each offset is a flip point in the bottom-plate difference, scaled by the plate-to-input
gain of its own search, a least-squares fit of the held input difference 1 ns before
``CLKC`` rises. Charge that a sample leaves on the top
plates therefore counts as offset, while the trim code's own shift is a constant of the
held difference and counts as trim. The trim step is the held difference at codes 31 and
15, read at the same time in two runs that stop at ``CLKC``.

The bench first derives the typical header of the same sample (``dhasar.corners``) and
prints the model sections it loaded. At typical it searches the offset after a sample at 0
at code 0 and measures the step, and the code comes from ``trim_code``. The three corners of
a sample share that search: the first run that needs it stores it under ``build/cache/offset``
with a key made of the typical header, the comparator's netlist and the bench's code, and the
others wait for it and read it. At the bench's own corner it then searches, with that code,
the offset after a sample at 0 and then the offset after a sample at 2 VDD, centred on the
first flip point, and the offset at the eighth decision of a conversion after a sample at 0
(Last decision, below). At the typical corner the step is not measured twice and the figure
is the typical one.

Each search starts from a state. One ngspice process runs zero, sampling and the hold step
for each code and sample up to 1 ns before the test difference arrives, and writes every
node's level there, and it runs the two step runs. Each search then bisects in a process of
its own, each run starting from that state with every node set by ``.ic`` and the phases'
later edges moved by the same time, so that a run simulates only the test step, the
evaluation and the decision, 40 ns in all. Runs that started 4 ns before the series switch
opened, with the top plates still driven, read the same figures within 1 uV, except in 16
of 120 samples where one figure moved by one grid interval (11.2 to 11.5 uV) because a run
near the flip decided the other way. Those runs took 83.7 core-minutes for the three corners
and 40 seeds against 61.6 with the later restart (design runs of commits 2e3719e and
36a4ed9, ``signoff sim`` with seven jobs on eight cores). The search and step runs step at
up to 0.4 ns, and the start runs at up to 0.2 ns. A search whose process stops because the
time step fell too small runs once more at 0.2 ns and the log says so. In the CI run of commit d8e3284 the low search of fast_hot seed 16
stopped that way 7.5 ns into the evaluation of its eighth run, with the latch resolving near
the flip, and the bench failed. At 0.2 ns the same deck went through.

=========== ================================================== =====================
Search      Spans in turn (half span, runs)                    Centre
=========== ================================================== =====================
untrimmed   7.5 mV in 10, 60 mV in 13                          0
after 0     1.875 mV in 8, 60 mV in 13                         0
after 2 VDD 0.469 mV in 6, 1.875 mV in 8, 7.5 mV in 10         flip after 0
last        0.469 mV in 6, 7.5 mV in 10, 60 mV in 13               flip after 0
=========== ================================================== =====================

Every span ends on a final interval of 14.6 uV of plate difference, on the grid of the
widest, so a flip inside a narrow span gives the figure of the wide one in fewer runs. A
search whose flip lies outside its span runs again over its next span, in a process of its own
(``corner_low_span2.log`` and so on), before any search centred on it, which takes the final
flip as a number. The bench exits non-zero when a
simulation, a measure or the search fails, when a gain lies outside 0.5 to 1, and when a
flip lies outside a search's last span (``dhasar/offset.py``).

=================== =========================================================
Figure              Meaning
=================== =========================================================
untrimmed_offset_mv offset at typical after a sample at 0, code 0, signed
trimmed_offset_mv   magnitude of the offset after a sample at 0 at the bench's corner, with the code
trim_code           code set at typical
trim_step_mv        trim step at the bench's corner
offset_low_mv       offset after the sample at 0 with the code, signed
offset_high_mv      offset after the sample at 2 VDD with the code, signed
offset_shift_mv     magnitude of the difference, judged by the ``isolation_shift`` row
trimmed_offset_last magnitude of the offset at the eighth decision after a sample at 0, with
_mv                 the code, judged by the ``offset_trimmed_last`` row
offset_last_mv      the same, signed
=================== =========================================================

Last decision
^^^^^^^^^^^^^

The offset of the first decision says nothing of charge that the comparator gains or loses
over a conversion, so the bench also reads the eighth decision. From the first evaluation on,
``CLKC`` runs at 10 MHz, high for the first 50 ns of each period, so the isolation switches
close and open in every bit clock, and each DAC step comes 16 ns before its evaluation, as the
hold step does. Before the seven earlier decisions the plates carry the residues of a
conversion whose bits alternate, 43, -21, 11, -5, 3, -1 and 1 LSB of plate difference (1 LSB
is 2 VDD/256), so each earlier decision is taken on at least an LSB. The eighth DAC step
returns the plates to their hold level, and the test difference follows 8 ns before the
eighth evaluation, as it does before the first, so the figure is the difference that the DAC
must leave for the last decision to flip. One run of the start deck clocks through the seven
decisions at a step cap of 1 ns and stops 1 ns before the test step, and the search bisects
from there, centred on the first decision's flip. Against a cap of 0.2 ns the held
difference at the restart moved by 0.07 uV at fast_hot and 0.7 uV at slow_cold (seed 1), and
the eighth-decision offsets of seeds 1 to 6 at both corners by at most 0.4 uV, or one grid
interval for fast_hot seed 5.

The step runs stepped at up to 0.2 ns until commit 0cf7403. At 0.4 ns, and with the first
spans of the high and last searches at 0.469 mV, every figure of seeds 1 to 6 at the three
corners read within 0.3 uV of the earlier bench, and a sample took 7 % less processor time
(commit ab1614f).

``dhasar.offset.measure`` runs the untrimmed search alone at any codes and spans, as the
conversion bench's trim search and the model's offset runs need.

You run it at one corner with
``signoff sim signoff/dhasar.toml offset --corner typical --samples 40 -j 3``.

Zero and sampling keep a step cap of 0.2 ns. In design runs at slow_cold (sample 3) a cap of
1 ns in sampling moved the offsets by up to 0.056 mV, through the charge that integration
errors leave on the floating top plates, and without a cap in evaluation a latch resolving
slowly near the flip can drive a Newton step to NaN (see Failures met). The decision is
read 30 ns into the evaluation, not at the controller's 48 ns. At slow_cold the latch
regenerates from 0.4 V of common mode with a time constant of about 1.7 ns, and resolves
0.1 mV in about 14 ns, so reading at 30 ns can only differ for a flip within nanovolts.

Results
-------

These figures come from the schematic, from
``signoff sim signoff/dhasar.toml offset --corner CORNER --samples 40 -j 3`` at each corner
(seeds 1 to 40), with the hv isolation switches and the long-channel delay inverters, before
the RC delay cells. The untrimmed offset and the code come from the typical corner of each
seed in every run, so their figures repeat.

=============================================== ============== ============== ==============
Figure                                          typical        slow_cold      fast_hot
=============================================== ============== ============== ==============
Offset after 0 with the code, largest (mV)      0.296 (31)     0.879 (18)     1.350 (6)
Offset after 0 over 1 mV, seeds                 none           none           6, 10, 21
Offset after 0, signed mean and sigma (mV)      0.033, 0.173   0.087, 0.397   -0.025, 0.579
Offset after 2 VDD, largest magnitude (mV)      0.513 (22)     0.862 (18)     1.378 (6)
Offset shift, largest magnitude (mV)            0.262 (12)     0.241 (12)     0.294 (12)
Offset shift, signed mean and sigma (mV)        -0.019, 0.123  -0.015, 0.110  -0.021, 0.135
Untrimmed offset at typical, sigma (mV)         2.40
Untrimmed offset at typical, range (mV)         -6.92 to 4.66
Trim step (mV)                                  0.599 to 0.606 0.540 to 0.546 0.658 to 0.665
High searches run again over a wider span       10             5              11
CPU time a sample, mean (s)                     34.7           33.7           39.4
=============================================== ============== ============== ==============

The offset row of 2 mV and the ``isolation_shift`` row of 1 mV are met at every corner, and
so is their sum for every seed (1.378 mV at worst, fast_hot seed 6). The gate join is not
needed for the shift. The stretch row of 1 mV is missed at fast_hot in 3 of 40 seeds, as it
was with the lv switches, and by more (1.350 against 1.182 mV). The offset that is left at
fast_hot has a sigma of 0.58 mV against 0.49 mV with the lv switches, so each seed drifts
further between typical and fast_hot. The untrimmed sigma reads 2.40 mV against 2.05 mV in
the earlier benches, within the 3 mV budget, and one seed's untrimmed search needed its
wide span. The trim step stays 0.60 mV at typical. Isolation switches of 1 um in place of
0.4 um moved the offsets of fast_hot seeds 6, 10 and 21 by at most 0.08 mV (design runs
below), so the switches' own mismatch is not what drifts.

The three corners took 1387, 1347 and 1576 s of CPU (typical, slow_cold, fast_hot), 72
core-minutes for the 120 samples, half of the 150 that the two earlier benches took and
twice the aim of 36. A sample runs 23 search runs of 87 to 157 ns and four step runs (two at typical),
each with the step cap, in two ngspice processes. Ten to eleven of 40 shifts at typical and
fast_hot lay outside the high search's first span and cost a deck of 8 more runs.

Offset with the RC delay cells
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The offset bench ran on 10 seeds at each corner before the RC delay cells (commit 0dab63b) and
after them (commit 910889a), with
``signoff sim signoff/dhasar.toml offset --corner CORNER --samples 10 -j 2`` (schematic,
seeds 1 to 10). Note that the kit draws each device's mismatch in the order of the netlist,
and the change adds and removes devices ahead of the latch and the trim drivers, so the same
seed gives another comparator: the untrimmed offset of seed 1 reads 0.597 mV before and
0.776 mV after. The two columns therefore compare two sets of 10 draws, not the same devices.

========================================== ============== ============== ==============
Figure, before and after                   typical        slow_cold      fast_hot
========================================== ============== ============== ==============
Offset after 0 with the code, largest (mV) 0.251, 0.229   0.879, 1.003   1.350, 1.006
Offset after 0, sigma (mV)                 0.133, 0.113   0.443, 0.453   0.739, 0.621
Offset shift, largest (mV)                 0.218, 0.218   0.196, 0.196   0.250, 0.250
Trim step, before (mV)                     0.599 to 0.605 0.540 to 0.545 0.658 to 0.664
Trim step, after (mV)                      0.599 to 0.604 0.539 to 0.544 0.657 to 0.663
Untrimmed offset at typical, sigma (mV)    1.63, 1.38
========================================== ============== ============== ==============

The offset row of 2 mV and the ``isolation_shift`` row are met at every corner in both sets,
and the trim step is unchanged. The 1 mV stretch is missed at fast_hot in 2 of 10 seeds
before (seeds 6 and 10) and in 1 after (seed 10, 1.006 mV), and at slow_cold in 1 seed
after (seed 3, 1.003 mV), where none of the 10 before missed it.

To compare the same draws, both netlists were run again with every device that differs moved
to the end of the comparator's subcircuit (the long-channel inverters in the one, the delay
cells, the latch capacitors and the late-release gates in the other), which changes no
connection. The untrimmed offsets of the two then agree within 0.022 mV and every code is
the same, so the devices ahead of them draw alike. Over seeds 1 to 10 at slow_cold and
fast_hot (design runs of the ``offset`` bench, schematic, outside the project's benches), the
change moved the trimmed offset by at most 0.011 mV at slow_cold and 0.045 mV at fast_hot, the
shift by at most 0.012 mV, and the trim step by less than 0.1 uV. The largest trimmed offset
read 0.824 mV at slow_cold in both, and 1.028 mV before and 0.994 mV after at fast_hot. The
stretch miss at slow_cold above therefore comes from another draw and not from the change.

Whole circuit
-------------

The ``conversion`` bench ran once at typical with this comparator
(``signoff sim signoff/dhasar.toml conversion --corner typical``, extracted DAC array, the
other blocks as schematics): all nine inputs read their own code, the model agreed on every
code, and the analog power read 11.998 uW against 11.26 uW in the CI run of commit c49d792,
so the comparator's shifter and its logic add at most 0.74 uW, within the 1 uW budget.
The bench's device figure ``input_path_lv_max_v`` read 2.459 V because its device map
(``dhasar/stress.py``) still counts XSWP and XSWN as lv devices, so it measures their gate
at VDD2X. slow_cold and fast_hot were not run on the whole circuit. The ``model`` bench
ran at typical on seeds 1 and 2 (``signoff sim ... model --corner typical --samples 2``)
and met its rows, with a DNL of 0.250 LSB, an INL of 0.272 LSB and an SNDR of 48.47 dB at
worst, and the comparator's noise estimate from ``.noise`` read 0.196 mV rms (0.23 mV with
the lv switches).

Device voltages
---------------

The ``comparator_lv`` bench (``benches/comparator_lv.py``) runs the offset deck once, at
trim code 0 without mismatch, through zero, a sample at 2 VDD, hold and one evaluation.
Its device map is read from the netlist by the conversion bench's walker
(``dhasar.stress.walk``), so a device's class follows its model name. Over every MOS device of
the comparator it takes the largest voltage across any terminal pair and the largest forward
bias from bulk to drain or source, and prints the following figures, naming the worst device,
nodes and time of each in its log.

====================== ===================================================================
Figure                 Meaning
====================== ===================================================================
lv_pair_max_v          largest terminal pair of any ``sg13_lv`` device
hv_pair_max_v          largest terminal pair of any ``sg13_hv`` device
junction_forward_max_v largest forward bias of a junction, negative when every one is reversed
====================== ===================================================================

The figures after this change come from
``signoff sim signoff/dhasar.toml comparator_lv --corner CORNER`` at each corner (schematic, no
mismatch, commit 910889a). Those before it come from design runs of the same deck and the same
summary on the netlist of commit 0dab63b.

================ =================== =================== ======================
Figure (V)       typical             slow_cold           fast_hot
================ =================== =================== ======================
lv pair, before  2.130 (XNR2, TRDB)  2.028 (XNR2, TRDB)  2.185 (XNR2, TRDB)
lv pair, after   1.267 (XOR3, CLKD)  1.174 (XOPP, OPEN)  1.385 (XLATEP, CLOSEL)
hv pair, after   2.601 (XSHLG)       2.432 (XSHLG)       2.798 (XSHLG)
forward, before  0.930 (XTRDP, TRDB) 0.948 (XTRDP, TRDB) 0.865 (XTRDP, TRDB)
forward, after   0.201 (XSHG, SWG)   0.272 (XSHG, SWG)   0.140 (XSHLB, SWGB)
================ =================== =================== ======================

Every lv node of the comparator now stays within 0.1 V of its rails at the three corners,
and no junction is forward-biased by more than 0.3 V. The largest excursions in the same runs
are these. At fast_hot CLOSEL dips 65 mV and CLKD 62 mV below VSS, when the weak devices that
slow their edges let the input edge through, T4B rises 56 mV above VDD when ``TRIMEN`` switches
the trim gates, and XP and XN rise 54 mV above VDD when the tail turns on. At slow_cold OPEN
dips 94 mV and CLOSEL 86 mV below VSS, the closest to the 0.1 V margin. Before this change the
same runs showed TRDB and CLKB up to 0.93 V and 0.83 V past the rails, Q1 0.10 V above VDD
at typical, XP 0.09 V above VDD at fast_hot and the shifter's SWGB 0.48 V below VSS at
typical.

At fast_hot VDD is 1.32 V, the class voltage itself, so an overshoot of any lv node puts its
pairs over 1.32 V: the bench reads 1.385 V there. A row of 1.32 V at three corners on
``comparator_lv.lv_pair_max_v`` is therefore not met, and it is not added, nor is the planted
fault that puts XSWN back on an lv device, which such a row would catch (a design run with
the switch on ``sg13_lv_nmos`` read 2.703 V at fast_hot, from XSWN's gate to VSS). The bench
stands in the configuration with no row, so ``signoff run`` does not run it.

Latch reset and the NOR stack
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The ``comparator_lv`` bench ends after one evaluation, so it sees neither a reset nor the end
of a conversion. A deck of this comparator alone covers both (design runs on the schematic at
the corners' headers without mismatch, outside the project's benches). It takes the
``comparator_lv`` circuit after its sample at 2 VDD, then runs four bit cycles of 50 ns of
evaluation and 50 ns of reset, with ``CLKC`` edges of 0.1 ns through 50 Ohm and a held
difference of +10 mV and -10 mV in turn, so that the latch resolves both ways. At 520 ns
``TRIMEN`` falls and ``PHSER`` rises 1 ns later. The charge is taken from VDD over the second
and third bit cycles, one of each decision, and averaged.

The figures below compare commit fc4dc6d (before) with this change (after). The
``comparator_lv`` bench itself, which ends before the first reset, reads lv pairs of 1.273,
1.177 and 1.386 V (1.267, 1.174 and 1.385 V before) and forward biases of 0.198, 0.273 and
0.145 V at typical, slow_cold and fast_hot, on the same devices as before (XLATEP, XOPP and
XLATEP, and the shifter).

================================================ ============== ============== ==============
Figure, before and after                         typical        slow_cold      fast_hot
================================================ ============== ============== ==============
Largest lv pair (V)                              1.413, 1.371   1.286, 1.238   1.584, 1.478
High latch node above VDD in reset (mV)          213, 171       179, 158       264, 158
OR1 above VDD (mV)                               200, 29        206, 42        171, 22
XP above VDD when the tail turns on (mV)         55, 39         38, 20         76, 66
Largest forward bias (V)                         0.213, 0.209   0.288, 0.288   0.264, 0.158
LP, LN, XP and XN within 10 mV of VDD (ns)       1.3, 7.2       1.5, 7.6       1.2, 7.4
Charge from VDD a bit cycle (fC)                 345.4, 334.4   223.5, 216.2   564.5, 561.6
================================================ ============== ============== ==============

The largest lv pair is on XM4 or XM3 from the lifted latch node to VSS, except at slow_cold
before (XOR1, CLOSE to OR1) and at fast_hot before (XM11, SP to LP). The largest forward bias
after the change is the shifter's (XSHG) at typical and slow_cold and XM6's at fast_hot. The
settling time is counted from the fall of ``CLKC`` and stays far within the 50 ns reset. The
weak precharge draws less crowbar current while the tail is still on after ``CLKC`` falls, so
the charge a bit cycle falls by 11 fC at typical. At eight bit cycles a conversion and 1 MS/s
that is about 0.1 uW less, an estimate from this deck, because the conversion bench was not run.

With ``PHSER`` next to CLOSE, OR1 rose 0.17 to 0.21 V above VDD at the end of the conversion,
when TRDB rose under the floating node. This is the pair that the whole circuit reported
(XOR1 between CLOSE and OR1), but its times were not compared, because the raw file of that run
is not kept. With the order swapped OR1 stays within 42 mV of VDD. The high latch node's
lift in reset, which the whole circuit showed at fast_hot on XM3 and XM4, falls from 179 to
264 mV to 158 to 171 mV but is not removed. Until it is, the comparator does not meet a margin of
50 mV on every node, and nor does XP's lift when the tail turns on, which was there before.

The ``offset`` bench ran on seeds 1 to 10 at each corner on commit fc4dc6d and on this change,
with ``signoff sim signoff/dhasar.toml offset --corner CORNER --samples 10`` (schematic). The
change adds no device, so every seed draws the same devices, though XM7 to XM10 draw for their
new sizes. The untrimmed offsets at typical moved by -0.19 to +0.10 mV and every code stayed
the same.

========================================== ============== ============== ==============
Figure, before and after                   typical        slow_cold      fast_hot
========================================== ============== ============== ==============
Offset after 0 with the code, largest (mV) 0.229, 0.195   1.003, 0.935   1.005, 1.105
Offset shift, largest (mV)                 0.218, 0.206   0.196, 0.196   0.239, 0.239
Trim step, before and after (mV)           0.599 to 0.604 0.539 to 0.544 0.657 to 0.663
========================================== ============== ============== ==============

The offset row of 2 mV and the ``isolation_shift`` row are met at every corner. The 1 mV
stretch is missed at fast_hot by one seed in both sets (seed 10 before, seed 3 after), and
seed 3 at slow_cold now meets it.

These changes to the reset were tried in the same deck at fast_hot. The figure is the high
latch node's lift above VDD in reset. Only the precharge sizes are kept. Weak XM9 and XM10
alone (0.15 x 0.5 um) gave a smaller lift, but lifted XP 91 mV above VDD when the tail turned on.

================================================================ =========
Change                                                           Lift (mV)
================================================================ =========
none                                                             264
XM9 and XM10 at 0.15 x 0.5 um                                    138
XM9 and XM10 on CLKD, so that they wait for the tail to turn off 214
a PMOS of 0.5 um between LP and LN on ``CLKC``                   149
all four precharge devices at 0.3 x 0.5 um                       152
precharge gate from two inverters with a slow fall (0.15 x 2 um) 238
kept precharge sizes (Latch reset)                               158
kept sizes and a reset hold (below)                              57
================================================================ =========

The lift is set by the ratio of the current that raises the low side to the conductance that
holds the high side, and the precharge PMOS devices do both, so their size moves it little.
The reset hold added to each side two PMOS devices in series from VDD, one on ``CLKC`` next to
the latch node and one on Q (for LP) or QB (for LN), of 0.6 and 1 um, with a gate capacitor on
the node between them. It holds only the side that was high and brought the lift to 50 mV at
typical and 57 mV at fast_hot. But the ``offset`` bench at typical (10 seeds) moved every
seed's untrimmed offset by -0.55 to -0.86 mV, where the precharge sizes alone do not
(-0.19 to +0.10 mV, with the same codes). The bench starts with Q low, so the hold on LP is the one left connected to VDD,
and the shift is most likely a dependence of the offset on the previous decision, which a
conversion would see as hysteresis and the trim could not remove. It was not kept.

Design runs on the drift at fast_hot
------------------------------------

These runs used the offset deck of ``dhasar/offset.py`` on copies of the comparator netlist
at the fast_hot and typical headers of the seeds named, schematic, outside the project's
benches.

============================================ ============ ============ ============
Offset after 0 at fast_hot, with the code    seed 6       seed 10      seed 21
============================================ ============ ============ ============
as kept (0.4 um switches, 55 fF)             1.350        1.039        -1.161
isolation switches 1 um wide                 1.311        1.078        -1.079
gate capacitors of 110 fF (8.5 x 8.5 um)     0.980        0.628        -0.578
============================================ ============ ============ ============

Wider switches leave the drift as it is. Gate capacitors of twice the size cut it for these
three seeds, and over all 40 seeds at fast_hot the offset after 0 fell to a sigma of 0.45 mV
(0.58 mV as kept), with one seed still over 1 mV (seed 3, 1.151 mV) and a largest shift of
0.266 mV. But they lower the trim step from 0.66 to 0.60 mV at fast_hot, which scaled to
typical is about 0.54 mV, under the plan's 0.6 mV, and lower g and the bit-cycle common mode
with it. They were not kept, and the stretch stays open.

Earlier lv isolation switches
-----------------------------

Until this change the isolation switches were lv NMOS (6 x 0.13 um) with VDD on their
gates, closed whenever ``CLKC`` was low, sampling included, so GP and GN stopped at VDD
minus a threshold while the top plates sampled up to 1.85 V, and the drain junction of the
switch on T1 reached 1.85 V at fast_hot. A PMOS gate join (XSWJ) tied GP and GN together
while ``PHSER`` was high, so that both stopped alike. With it, 40 seeds gave a largest
trimmed offset of 0.30, 0.91 and 1.18 mV and a largest shift of 0.69, 0.55 and 0.83 mV at
typical, slow_cold and fast_hot, from separate ``offset`` and ``isolation`` benches (CI runs
of commits cfa57c7 and c49d792, schematic). The two benches took about 75 s a sample
together. With the switches open in sampling and both gates held at VSS, GP and GN carry no
charge that depends on the input, so the join was removed, and the shift row is met
without it (Results above).

Trim charge through the bit cycles
----------------------------------

A report held that the selected trim node (TP or TN, about 150 fF) loses its charge through
its lv zero switch (XM32 or XM33, gate on ``PHZ``) at ff and 85 C, about 0.3 V/us, so that a
code set at typical holds only for the first decisions of a conversion at fast_hot, and up to
5.2 mV of offset is left at the eighth. The ``offset`` bench now reads the eighth decision
(Last decision, above), and none of the runs below shows that loss, so the comparator is
unchanged.

=================================================== ============= ============= =============
Figure                                              typical       slow_cold     fast_hot
=================================================== ============= ============= =============
Offset after 0 with the code, first decision (mV)   0.307 (37)    1.058 (17)    1.383 (16)
The same, eighth decision (mV)                      0.312 (37)    1.030 (17)    1.333 (16)
Eighth decision over 1 mV, seeds                    none          17            10, 14, 16, 21
Move from first to eighth, sigma (mV)               0.008         0.016         0.244
Move from first to eighth, largest (mV)             0.028 (28)    -0.039 (3)    0.650 (31)
Slope of the move against the code (mV a step)     0.0002        0.0013        0.0070
=================================================== ============= ============= =============

These come from ``signoff sim signoff/dhasar.toml offset --corner typical,slow_cold,fast_hot
--samples 40 -j 7`` on commit 36a4ed9 (schematic, seeds 1 to 40, largest magnitudes with
their seed). A trim that leaked would move each seed in proportion to its code, and the slope
is at most 1 % of a step.

The whole circuit was run once at fast_hot without mismatch with the code set to +8 (TRIM4
and TRIM3 high), through the first conversion, from the ``conversion`` bench's deck of commit
c18c0be (extracted DAC array, the other blocks as schematics). TP read 0.4328 V at the first decision and
0.4505 V at the eighth. Less the share that Ck couples from T2 (T2/25), it fell from 0.4310
to 0.4301 V over the 700 ns, 1.4 mV/us. In a deck of the device alone, XM32 with 0.43 V on
its drain and its gate at VSS draws 0.28 nA at ff and 85 C, which is 1.9 mV/us on 150 fF, and
an ``sg13_hv_nmos`` of 0.3 x 0.45 um would draw 4.8 pA. At ff, 1.08 V and 85 C (``--at
vdd=1.08``, seeds 1 to 5, commit 2e3719e) the eighth decision read at most 0.677 mV.

The move at fast_hot is a hot effect that follows the mismatch draw: at ff and 1.32 V with
27 C (``--at temp=27``, commit 2e3719e) seeds 1 and 2 moved by -0.050 and +0.028 mV against -0.528 and
+0.272 mV at 85 C, and at 1.08 V and 85 C the same five seeds moved as at fast_hot. In a
design run on commit 36a4ed9 with the drains of XZGP and XZGN moved from GP and GN to VSS
(seeds 1 to 6 at fast_hot, outside the project's benches) the move fell below 0.08 mV, but GP and GN then
float through sampling and the offsets reached 17 mV, so that run does not settle the cause.
Leakage of those lv devices from GP and GN while the isolation switches are open, taken from
the top plates at each closing, is the suspect. It is not mended, because the eighth decision
meets its 2 mV row at every corner.

Failures met
------------

Runs stopped near the flip point
   A first cut of the separate isolation bench, since merged into the offset bench, let the
   transient step grow to 2 ns while nothing moves in sampling. In its runs of 40 samples one sample failed at each corner (typical seed 20,
   slow_cold seed 21, fast_hot seed 14) with ``meas tran decision find v(out) at=194n
   failed``, because the transient had stopped 7 to 16 ns into the evaluation with a
   timestep too small, trouble with node ``phz``. Each time it was the search step
   nearest the flip point, where the latch stays near its balance for several
   nanoseconds and ngspice had let the step grow to between 0.4 and 2 ns. A Newton
   iteration then went to NaN (``set ngdebug`` prints ``non-convergence, node phz is
   nan``), and because every retry with a smaller step starts from the last iterate, none
   converged. The node ``phz`` is only the first free node in ngspice's list. Wire loads on
   the phase nodes, which the first cut carried for the same message, only moved the step
   sequence and were removed. Every run now keeps the offset bench's cap of 0.2 ns, and
   the three samples give values. The cap makes a run about 1.5 times longer, so the bench
   changes its sources with ``alter`` instead of ``alterparam`` and ``reset``, which saves
   the circuit's re-parse of about 0.5 s a run, and narrows the second search, which
   saves three runs. On the 39 seeds that both versions finished at each corner, the shift
   moved by at most 0.017 mV.

Output latch balanced at the operating point
   In 12 (typical), 32 (slow_cold) and 15 (fast_hot) of the 40 samples, the operating
   point put the NOR latch at its balance point, with Q and QB near 0.6 V. The latch then regenerates from there in
   the first quiet nanoseconds of the run, which is the same hazard as above. The
   separate isolation bench survived it, but the offset bench of the time did not at
   slow_cold seed 8, code 19, where all 13 runs of the search stopped at 5.3 ns with a
   timestep too small at ``phz``. The bench sets Q to VSS and QB to VDD with ``.ic`` for
   the operating point. The latch holds no decision before the first evaluation, so the
   shifts at all 120 samples stayed within 0.1 uV.

Decision read 12 ns into the evaluation
   To save run time, a first cut of the merged bench read the decision 12 ns after
   ``CLKC`` rose. At slow_cold the latch had not resolved by then: the decision levels of
   the searches lay between the rails (0.10 to 1.07 V), so the searches bisected on a
   half-swung output, and the trimmed offset of seeds 1 to 5 read 0.52 to 1.44 mV, every
   one offset upward. The run was stopped. The bench as kept (decision at 30 ns, step cap
   of 0.2 ns throughout) gave 0.05 to 0.63 mV for the same seeds.

Tail before the switches at slow_cold
   Before the RC delay cells, with a 1 um shifter pull-down and the tail's delay inverter at
   L = 2 um, the tail turned on 0.47 ns before SWG had fallen to 1 V at slow_cold (sample 3),
   so the pair's kickback reached the top plates. A 2 um pull-down and L = 3 um gave 0.71 to
   0.73 ns of margin at every corner.

Sampling time and the shift at slow_cold
   With 30 ns of sampling at 2 VDD the shift of slow_cold sample 3 read 0.118 mV, against
   0.060 mV after 90 ns, because the series switch joins top plates near 1.2 V slowly
   there. The sample at 2 VDD now lasts one clock. After a sample at 0 the offset read the
   same after 30 and 90 ns.

Delay inverters kicked past the rails
   The long-channel delay inverters (XTRDP/XTRDN at L = 6 um, XDLYP/XDLYN at L = 3 um) drove
   TRDB and CLKB, which carry only a few femtofarads, and their own gate capacitance passed
   each input edge onto them: TRDB reached 2.185 V and CLKB 2.147 V at fast_hot, and XTRDP's
   drain junction was forward-biased by 0.95 V at slow_cold. They were replaced by the RC
   delay cells above. The design runs of this entry and the next three used the
   ``comparator_lv`` deck on copies of the netlist at the corners' headers without mismatch,
   outside the project's benches.

Delay cells drew charge in every bit cycle
   A first cut with the phase driver's gate capacitors (2 x 2 um) in both cells took 49 fC
   more from VDD over the 10 ns after the rise of ``CLKC`` at typical (333 against 284 fC),
   because each cell draws its capacitors' charge from VDD on every cycle. The tail delay now
   has capacitors of 1 x 1 um on 60 um of resistor and the trim delay 1 x 2 um on 115 um.
   The same figure now reads 301 fC at typical. Over one whole bit cycle (``CLKC`` up for
   10 ns and down for 10 ns, with a 10 mV input) the comparator now takes 427 fC from VDD at
   typical against 432 fC before, and 948 against 973 fC at fast_hot, because the slow tail
   edge draws less crowbar current than the earlier one. The trim delay adds about 47 fC once
   a conversion at hold. The current once the evaluation has settled reads 14.3 nA against
   14.0 nA at typical and 147 against 125 nA at fast_hot. The analog power of the whole
   circuit was not measured again, because the conversion bench was not run.

Tail turn-on lifted XP and XN
   The RC cell's buffered output drove the tail's inverter (then a 1 um PMOS) with a sharp
   edge, the tail gate rose in well under 0.1 ns, and the input pair's channel charge, taken
   in part from its floating drains, lifted XP and XN to 1.455 V at fast_hot, 0.135 V above VDD. The
   long-channel delay had given a slower edge and 1.413 V. A tail PMOS of 0.3 x 0.3 um gave
   1.419 V, and the kept 0.15 x 0.5 um gives 1.374 V. The precharge PMOS's clock feedthrough,
   once taken for the cause, lifts XP by only about 0.03 V before the tail turns on.

Stacked node of the output latch
   Q1, between XM15 and XM16, floats while SN is high, and QB's rise lifted it 0.104 V above
   VDD at typical, as it did before the delay cells. A gate capacitor of 1 x 0.5 um on Q1 and
   on QB1 brings it to 0.024 V. A 1 x 1 um capacitor on T4B, tried against its 56 mV at
   fast_hot, took off only 8 mV and was not kept.

Shifter nodes below VSS
   At the opening edge SWGB's pull-down let go while SWG still stood at VDD2X, and the fall of
   SWG pulled the floating SWGB through the gate of its load to -0.48 V at typical. At the
   closing edge SWG fell to -0.29 V in the same way. Each forward-biased the pull-down's drain
   junction. SWGB's pull-down on an inverted copy of OPEN with a slow fall brought SWGB to
   -0.12 V but left SWG at -0.31 V. Driving it from CLOSE or the inverted OPEN, with a fast
   fall, gave -0.25 V and -0.30 V. The kept circuit slows the fall of both pull-down gates, so
   that each lets go after the other side has swung: the forward bias reads 0.201, 0.272 and
   0.140 V at typical, slow_cold and fast_hot. The cost is OPEN dipping 94 mV below VSS at
   slow_cold through its weak NMOS (0.15 x 0.6 um), and the gain is less crowbar charge from
   the rail (Input isolation).

Stack node and latch node above VDD in the whole circuit
   The ``conversion`` bench of commit d8e3284 (CI run, extracted DAC array, schematic blocks,
   no mismatch) read the comparator's largest lv pair as 1.472 V at typical and 1.344 V at
   slow_cold on XOR1 between CLOSE and OR1, and 1.582 V at fast_hot on XM3 and XM4, with XM6's
   junction forward-biased by 0.262 V. The first came from the NOR stack's order, in which
   ``PHSER`` turned its device off below TRDB's and left OR1 floating at VDD for TRDB's rise. The
   order is swapped. The second is the high latch node's lift in reset (Latch reset). Weaker
   precharge devices reduce it, and the reset hold that removed it shifted the offset, so it
   stays open. The whole circuit was not simulated again.

Design notes
------------

Transient step and bench time
   The first bench took 64 s a search because ``tran 20p`` caps ngspice's
   internal step at 20 ps. A print step of 0.2 ns brought a run to 0.6 s and
   moved the offset of the sample that was compared by 0.01 mV.

Differential measures
   ngspice's ``meas ... find v(a,b)`` fails. The bench measures each input on its
   own and takes the difference.

Offset drift between corners
   With a latch of 2 x 0.5 um devices and an 8 um tail, the trimmed offset reached
   2.2 mV at fast_hot (seed 17). The latch pair's mismatch, seen through the short
   integration, moved the offset by up to 2 mV between corners. Latch devices of
   4 x 1 um, a 1.5 um tail that lengthens the integration, and an input pair of
   8 x 1 um brought the largest trimmed offset to 1.55 mV.

Offset stretch at fast_hot after the gate join
   In the CI runs of commits cfa57c7 and c49d792 the trimmed offset missed the 1 mV stretch
   at fast_hot in 3 of 40 seeds: 1.057, 1.147 and 1.182 mV at seeds 18, 21 and 36. Over the
   40 seeds the offset left at fast_hot has a mean of -0.04 mV and a sigma of 0.49 mV, and
   it does not follow the trim code (slope -0.05 against the untrimmed offset), so the trim
   step's 10 % rise with VDD is not the cause: the offset of each seed moves between corners.
   The design runs below were made on the schematic with the offset deck of
   ``dhasar/offset.py`` and are not part of the project's benches.

   Attempt 1: latch devices of 8 x 1 um (ng=4) in place of 4 x 1 um, all four. The offset
   bench at fast_hot over 40 seeds (``signoff sim ... offset --corner fast_hot --samples
   40``) read 1.356 mV at seed 36, worse, with 3 seeds still over 1 mV. Not kept.

   Attempt 2: the precharge PMOS (XM7 to XM10) at 1 x 0.26 um and the set and reset
   inverters (XM11 to XM14) at twice the width and twice the length, four times the area
   each, to cut their threshold draws by half. The same run read 1.145 mV at worst (seed
   29; seed 36 1.127 mV), 2 seeds over 1 mV, and one seed's typical search stopped with
   "timestep too small" while the latch sat near its balance. Not kept.

   Attempt 3: the tail at 0.75 um, half the width, to double the integration and its gain
   over the latch. The same run read 1.084 mV at worst (seed 36), 3 seeds over 1 mV, and one
   seed's search stopped as in attempt 2. Not kept.

   Analysis, for seeds 36, 21 and 18, untrimmed offset at code 0: moving from typical to
   85 C alone, to 1.32 V alone and to the ff models alone moved the offset by -0.28, -0.26
   and -0.25 mV (seed 36), -0.48, -0.20 and -0.32 mV (seed 21) and -0.20, -0.11 and
   -0.14 mV (seed 18), and the whole fast_hot corner by -0.85, -0.95 and -0.48 mV, so the
   three parts add. The kit's mismatch draws of a seed are the same at every corner (the
   instance values of delvto, factuo and l read alike under both headers). Linear
   sensitivities taken without mismatch, a gate shift of 10 mV or a width change of 1 % on
   one side of each pair (input pair, latch, isolation switches, precharge, set and reset
   inverters), predict drifts of 0.02, 0.23 and 0.01 mV in size for the same three seeds'
   draws, far from what the seeds show, and runs with the mismatch left on only one group of
   devices (``mm_ok=0`` on the rest, which also changes the later draws) moved the offset
   by at most 0.1 mV. The source of the drift is not found; the small lv devices at
   0.13 um, whose threshold draws reach 15 to 26 mV, may act outside the linear range of such a
   sensitivity and were the suspects of attempt 2. After the three attempts the stretch
   stays an open item with the figure of the kept design, 1.182 mV.

Rejected changes
   Turning the tail on after the precharge devices, through two inverters,
   raised the untrimmed sigma to 3.1 mV. A PMOS latch pair of 2 x 0.5 um, tried to save
   power, raised the offset drift at fast_hot to 2.3 mV. Neither was kept.
