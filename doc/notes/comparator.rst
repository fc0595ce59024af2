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
bit-cycle common mode is only 0.45 V at slow_cold. While ``PHSER`` is high, a PMOS
joins GP and GN so that both stop at the same level (see Gate join in sampling).

Ports
-----

========== ========= ==============================================================
Port       Direction Function
========== ========= ==============================================================
INP, INN   input     T2 and T1 of the DACs
CLKC       input     high evaluates, low resets
TRIMEN     input     rises at hold and moves the selected trim units from VSS to VDD
PHZ        input     high zeroes both trim nodes, together with T1 and T2
PHSER      input     series switch phase at VDD level, high joins GP and GN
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
decision is read 48 ns into the evaluation, as the controller does. ``PHSER`` is held
at VSS because the bench has no sample phase, so the gate join stays open.

The bench first derives the typical header of the same sample
(``dhasar.corners``) and prints the model sections it loaded. One ngspice process
at typical searches the untrimmed offset in 10 halvings of a bottom-plate difference of plus or
minus 7.5 mV and measures the trim step from the input shift at codes 31 and 15. The code comes
from ``trim_code``. A second process at the bench's own corner searches the
offset that is left with that code in 8 halvings of plus or minus 1.875 mV and measures the
step again. Both spans lie on the grid of 13 halvings of plus or minus 60 mV and end on the
same 14.6 uV interval, so a flip inside them gives the figure of the wide search in fewer
runs. A flip outside its span sends that search once more over plus or minus 60 mV in 13
halvings, in a process of its own (``*_span2.log``). The two runs of the trim step read
only the input difference before and after trim, at 21 and 39 ns, and stop at 40 ns, before
CLKC rises. Up to 39 ns their time steps are those of a search run, whose step cap is the
same, and in a design run of four samples at typical the step read the same to the last digit. The bench exits
non-zero when a simulation, a measure or the search fails, including an
offset that lies outside the wide span (``UNTRIMMED_SPANS`` and ``TRIMMED_SPANS`` in
``dhasar/offset.py``).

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
7127cea: 40 mismatch seeds at each of the three corners. They predate the gate join, and
the offset figures with the join are given in Gate join in sampling.

=============================== ============= ========== ============
Figure                          typical       slow_cold  fast_hot
=============================== ============= ========== ============
Untrimmed offset sigma (mV)     2.02
Untrimmed offset range (mV)     -3.55 to 3.99
Trimmed offset, largest (mV)    0.29          0.91       0.97
Trim step (mV)                  0.59          0.53       0.64 to 0.65
=============================== ============= ========== ============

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

Gate join in sampling
---------------------

During sampling at high inputs the top plates reach 1.2 to 1.9 V, while GP and GN stop
at about VDD minus the threshold of their own isolation switch. Each gate node would
then hold a charge set by its own switch's threshold and share it with its top plate
at hold, which gives an offset that depends on the input (design review, finding D2).
The PMOS ``XSWJ`` joins GP and GN while ``PHSER`` is high, so that both stop at the same
level. Its gate is ``PHSER`` inverted by ``XSERP`` and ``XSERN``. A PMOS is used because an
NMOS with VDD on its gate is off at that level. ``PHSER`` falls ahead of the series
switch's own gate, which follows it through a level shifter, so the gate nodes part
before the top plates do.

Isolation bench
~~~~~~~~~~~~~~~

The ``isolation`` bench runs once for each corner and mismatch sample, at trim code 0.
Each input sits on 16 units of ``cap_cmim`` 4 x 4 um with 40 fF of wire load and the DAC's
own hv zero switch, as in the offset bench. A copy of the DAC's hv series switch joins the
two top plates, with its PMOS well on an ideal VDD2X. INP takes the place of DAC2 and
samples VDD, and INN takes the place of DAC1 and samples VIN. Every run goes through the
following sequence.

=========== ==================================================================
Time (ns)   Event
=========== ==================================================================
0           ``PHZ``, ``PHSER`` and the series switch are on, every plate is at VSS
10          ``PHZ`` falls
12 to 13    the bottom plates of INN rise to VIN and those of INP to VDD
112         ``PHSER`` falls and the join opens
113         the series switch opens
118 to 119  both sides' bottom plates fall by VIN/2, plus or minus half the test difference
128         ``TRIMEN`` rises
146         ``CLKC`` rises
194         the decision is read
=========== ==================================================================

Both sides fall by VIN/2 at hold because that is where the last bit cycles of a
conversion of VIN leave the plates. The inputs then reach the bit-cycle common mode
after either sample, with only the test difference between them.

One ngspice process first searches the offset after a sample at VIN = 0, in 10 halvings
of a bottom-plate difference of plus or minus 7.5 mV as the offset bench's untrimmed search. It
then searches the offset after a sample at VIN = 2 VDD in 8 halvings of plus or minus 1.875 mV
around the first flip point, which keeps the resolution of 15 uV. A search whose flip lies
outside its span moves to its next span, 13 halvings of plus or minus 60 mV for the first
and 10 halvings of plus or minus 7.5 mV for the second, and the process runs again
(``SPANS`` in ``dhasar/isolation.py``). The flip points are those of the wide spans, but each
gain is fitted over the runs of the narrower span: in design runs of four samples at typical
(``signoff sim ... isolation --corner typical --samples 4``, schematic) the shifts moved by
0.0001 mV, and the offset bench's figures were the same to the last digit. Each flip point is
scaled by the plate-to-input gain of its own search, a least-squares fit of the held
input difference at 127 ns to the bottom-plate difference. Charge that a sample leaves on
the top plates therefore counts as offset. The bench exits non-zero when a simulation or
a measure fails, when a gain lies outside 0.5 to 1, and when a flip point lies outside
its search span.

=============== ===========================================================
Figure          Meaning
=============== ===========================================================
offset_low_mv   offset after the sample at VIN = 0, signed
offset_high_mv  offset after the sample at VIN = 2 VDD, signed
offset_shift_mv magnitude of the difference, judged by the ``isolation_shift`` row
=============== ===========================================================

You run it at one corner with
``signoff sim signoff/dhasar.toml isolation --corner typical --samples 40 -j 3``.
In the runs below a sample took 32 to 48 s on one core, 38 s on average, with three
samples running at once.

Results with the gate join
~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures come from the schematic, at commit 72bf157 with the isolation bench in the
working tree. The shift comes from
``signoff sim signoff/dhasar.toml isolation --corner CORNER --samples 40 -j 3`` at each
corner. The offset rows come from the same command for the ``offset`` bench, at slow_cold
and fast_hot in the same tree and at typical on the same comparator netlist.

=============================================== ============= ============= =============
Figure                                          typical       slow_cold     fast_hot
=============================================== ============= ============= =============
Offset shift, largest magnitude (mV)            0.69          0.55          0.83
Offset shift, signed mean and sigma (mV)        -0.03, 0.26   -0.01, 0.19   -0.05, 0.34
Trimmed offset, largest (mV)                    0.30          0.91          1.18
Trimmed offset over 1 mV, seeds                 none          none          18, 21, 36
Largest sum of trimmed offset and shift (mV)    0.98          0.97          1.49
Untrimmed offset sigma at typical (mV)          2.05          2.07          2.05
Trim step (mV)                                  0.58 to 0.60  0.53 to 0.54  0.64 to 0.65
=============================================== ============= ============= =============

The ``isolation_shift`` row of 1 mV is met at every corner. Seed 24 gives the largest
shift at all three. The signed mean and sigma come from ``offset_high_mv`` less
``offset_low_mv`` of each sample. The offset row of 2 mV is met at every corner, and so is
the sum of the two magnitudes for every seed. The stretch row of 1 mV is missed at
fast_hot in 3 of 40 seeds, where the CI run of commit 7127cea without the join read
0.97 mV at worst. At slow_cold one sample of the offset run gave no value (see the failures
below), so that column is 39 seeds. The rerun with the latch state set read 0.906 mV at worst
over all 40.

Almost all of the shift is already in the held difference of the top plates before
evaluation. A fit of that difference at 127 ns against the drive, taken from the result
lines of the same runs, leaves 0.03 mV sigma or less at each corner to the comparator
itself. The margin at fast_hot is small, because three sigma of the signed shift is
1.0 mV.

Failures met
~~~~~~~~~~~~

Runs stopped near the flip point
   A first cut of the bench let the transient step grow to 2 ns while nothing moves in
   sampling. In its runs of 40 samples one sample failed at each corner (typical seed 20,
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
   isolation bench survived it, but the offset bench did not at slow_cold seed 8, code
   19, where all 13 runs of the search stopped at 5.3 ns with a timestep too small at
   ``phz``. The isolation bench now sets Q to VSS and QB to VDD with ``.ic`` for the
   operating point. The latch holds no decision before the first evaluation, so its
   shifts at all 120 samples stayed within 0.1 uV. The offset bench carries the same
   line. Its rerun at slow_cold over 40 seeds (``signoff sim`` on the schematic, same tree)
   gave a value at every seed, with the trimmed offset at most 0.906 mV (seed 36).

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
