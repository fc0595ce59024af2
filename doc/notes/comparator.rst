Comparator
==========

The comparator is a StrongARM latch in ``sg13_lv`` with an NMOS input pair,
followed by a NOR SR latch that holds the decision while the latch is in reset.
``CLKC`` high evaluates and ``CLKC`` low precharges every internal node to VDD.
``OUT`` is high when V(INP) > V(INN). ``INP`` is T2 and ``INN`` is T1 of the DACs.

The pair's gates GP and GN are not the top plates themselves. Each takes its top
plate through an lv NMOS switch onto a local 55 fF ``cap_cmim``. The switches are
closed while ``CLKC`` is low and open just before the tail turns on, so the pair's
kickback lands on the matched local capacitors and not on the top plates (see the
architecture changes, section Comparator input isolation).

During zero and sample the comparator stays in reset while the top plates reach
about 1.9 V. The switches carry VDD on their gates, so GP and GN stop at about
VDD minus a threshold, and the pair's drains and sources sit at VDD. No lv
terminal pair then sees more than about VDD/2. The pair is wide because the
bit-cycle common mode is only 0.45 V at slow_cold.

Ports
-----

========== ========= ==============================================================
Port       Direction Function
========== ========= ==============================================================
INP, INN   input     T2 and T1 of the DACs
CLKC       input     high evaluates, low resets
TRIMEN     input     rises at hold and moves the selected trim units from VSS to VDD
PHZ        input     high zeroes both trim nodes, together with T1 and T2
TRIM4      input     trim sign, high acts on INP
TRIM3..0   input     trim magnitude in steps
OUT        output    decision, held through reset
VDD, VSS   supply
========== ========= ==============================================================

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

The ``offset`` bench runs once for each corner and mismatch sample. Each input
sits on 16 units of ``cap_cmim`` 4 x 4 um with 40 fF of estimated wire load and the
DAC's own hv zero switch. After zero the bottom plates rise to VDD/2 plus or minus
half the test difference, so the inputs settle at the ADC's common mode of about
0.43 VDD. ``TRIMEN`` rises 10 ns later and ``CLKC`` rises 18 ns after that. The
decision is read 48 ns into the evaluation, as the controller does.

The bench first derives the typical header of the same sample
(``dhasar.corners``) and prints the model sections it loaded. One ngspice process
at typical searches the untrimmed offset in 13 halvings of a bottom-plate difference of plus or minus 60 mV and
measures the trim step from the input shift at codes 31 and 15. The code comes
from ``trim_code``. A second process at the bench's own corner searches the
offset that is left with that code and measures the step again. The bench exits
non-zero when a simulation, a measure or the search fails, including an
offset that lies outside the search span.

=================== =====================================================
Figure              Meaning
=================== =====================================================
untrimmed_offset_mv offset at typical, signed
trimmed_offset_mv   magnitude of the offset left at the bench's corner
trim_code           code set at typical
trim_step_mv        trim step at the bench's corner
=================== =====================================================

In the CI run of commit 7127cea a sample took 37 s on average (two ngspice processes
of 16 to 24 s each, eight samples running at once on 8 cores).

Results
-------

These figures come from the schematic, in the ``offset`` row of the CI run of commit
7127cea: 40 mismatch seeds at each of the three corners.

=============================== ========= ========== =========
Figure                          typical   slow_cold  fast_hot
=============================== ========= ========== =========
Untrimmed offset sigma (mV)     2.02
Untrimmed offset range (mV)     -3.55 to 3.99
Trimmed offset, largest (mV)    0.29      0.91       0.97
Trim step (mV)                  0.59      0.53       0.64 to 0.65
=============================== ========= ========== =========

The trimmed offset meets the row of 2 mV and the stretch row of 1 mV in all 120 runs.
The margin to the stretch row at fast_hot is small, for two reasons that add. The step
follows VDD (about 10 % smaller at slow_cold and larger at fast_hot), and the latch
pair's share of the offset changes with the corner. The step is smaller than the
0.68 mV of the first comparator because the isolation capacitors add to the top-plate
capacitance.

An earlier comparator without the isolation switches gave a largest trimmed offset of
1.55 mV at fast_hot over 20 seeds (``signoff sim ... offset --samples 20``).

The following figures come from design runs on the schematic without mismatch
that are not part of the project's benches, so CI does not repeat them.

======================================================= ==============================
Figure                                                  Value
======================================================= ==============================
Decision time for 4.7 mV at slow_cold, CLKC to OUT      2.3 ns (rising), 3.2 ns (falling)
Supply charge per evaluation at typical                 0.26 pC
Power at 1 MS/s, typical (8 evaluations a conversion)   2.5 uW
Noise, input-referred, estimate                         0.23 mV rms (typical), 0.18 (slow_cold), 0.28 (fast_hot)
Input pair gate-drain voltage in sampling, 1.9 V input  0.80 V (slow_cold), 0.56 V (fast_hot)
======================================================= ==============================

The noise is an estimate from ``.noise``, because ngspice has no periodic noise
analysis. It is the input pair and tail biased as at the start of evaluation,
integrated from 1 kHz up to 1/(2 T), where T is the time from ``CLKC`` to the latch
node falling by 0.35 V in transient (0.47 ns at typical). The latch devices'
noise is left out.

The power is 0.5 uW over the comparator's 2 uW share of the analog power budget. It is still
well inside the specification's limit of 20 uW for the whole analog part.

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

Rejected changes
   Turning the tail on after the precharge devices, through two inverters,
   raised the untrimmed sigma to 3.1 mV. A PMOS latch pair of 2 x 0.5 um, tried to save
   power, raised the offset drift at fast_hot to 2.3 mV. Neither was kept.
