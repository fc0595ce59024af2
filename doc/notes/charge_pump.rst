Charge pump and level shifters
==============================

The figures below come from the schematic, in runs of the ``pump`` testbench and of copies of it
with extra probes, with VIN at 2 x VDD unless stated.

The ``pump`` testbench runs the pump under the switch load of the DAC array, the shifters and the
comparator's switch gates from an empty rail for 8 us, once with VIN at VDD and once at 2 VDD. It
reads the rail over the three conversions after the controller's 50-clock wait, the start-up to
1.9 VDD and the deepest dip after each switching edge. Until commit 8847f8c it ran for 12 us
(the 8 us runs read the same rail, start-up and dip at typical), and until commit 8388d71 also
with VIN at 0, which in the CI run of commit 813e1af set none of its figures at any corner.

The CI run of commit 0dab63b failed on this testbench. With every core loaded, its run at
typical took longer than the 10-minute time-out of the bench (562 s of 600 s in the earlier CI
run of commit 813e1af), so the ``rail_typical`` row failed and the pump-well fault could not be
judged. The runs were shortened to 8 us at two inputs, about 2.8 core-minutes a corner, and the
time-out was raised to 20 minutes.

Output well and phase timing at power-up
----------------------------------------

The two output PMOS share one n-well, which a cross-coupled pair of small hv PMOS (``Xwell_a``,
``Xwell_b``) connects to whichever flying node is high. That node is at or above the rail while
it transfers, so the well stays at the drains of a conducting output device or above them, apart
from a short dip at each crossing of the flying nodes (below). While VDD ramps below the hv
thresholds neither well switch conducts, and 27 fF of MIM from the well to VDD lifts the well
with the supply. Each flying node is precharged a threshold below VDD by an hv NMOS diode from
VDD (``Xchg_a``, ``Xchg_b``), because the recharge switches get no gate drive until the other
flying node is boosted. The phase-B driver takes CLK through about 10 kOhm of rppd, so that both
bottom plates switch together.

With the well on the rail, the conversion bench of the CI run of commit 813e1af read the output
drains forward-biased by 0.60 to 0.70 V at the clock edges until about 1.85 us, and 1.387 V on
the phase-A driver at fast_hot. Two causes were found:

- At power-up the output PMOS gate sits near VDD, so it conducts only once its flying node is a
  threshold above VDD. Until the rail is up, each edge therefore lifts a flying node far above the
  rail, and the drain junction into a well on the rail carried much of the start-up charge.
- Phase B was driven from CLK directly and phase A through the clock inverter, so B switched
  about 50 ps first. A flying node that floats at the start of its edge rises in about 0.1 ns, and
  through the gate capacitance of the other side's recharge and output switches it kicked the
  other bottom plate past VDD while that driver held it high (62 mV at fast_hot).

The driver PMOS were cut from 4 to 1 um and the driver NMOS from 2 to 1 um, so that a bottom
plate rises in a few ns and the well can follow its flying node. The clock inverter was scaled
with them (0.3 and 0.15 um), and the recharge switches were narrowed from 5.3 to 4.5 um, which
also keeps the typical power. The start-up became slower, because the junctions no longer carry
charge into the rail and the drivers are weaker. With the supply ramp the rail reaches 1.9 VDD at
4.41 us at slow_cold (table below), and the controller starts converting 50 clocks after reset,
which the conversion testbench releases at 0.52 us.

The figures below come from a start-up deck made for this change: the pump under the load of
the ``pump`` testbench (extracted DAC array), VDD, the core supply and VIN (2 x VDD) ramped from 0
in 1 us, and CLK at full amplitude from 50 ns, driven as the conversion testbench drives its pins
(a 30 ps ramp through 2.9 kOhm, the fit of ``sg13g2_buf_1`` at fast_hot, used at every corner)
with 5 fF for the phase driver's clock input. Its device figures were read with the netlist
walker of the device check over the pump's devices alone. No mismatch was applied.

.. list-table:: Pump devices from power-up, start-up deck, schematic pump
   :header-rows: 1

   * - Figure
     - typical before
     - typical after
     - slow_cold before
     - slow_cold after
     - fast_hot before
     - fast_hot after
   * - Output drain forward bias
     - 0.606 V
     - 0.158 V
     - 0.586 V
     - 0.198 V
     - 0.674 V
     - 0.199 V
   * - Flying node below VSS (recharge switch junction)
     - 0.301 V
     - 0.067 V
     - 0.300 V
     - 0.076 V
     - 0.288 V
     - 0.056 V
   * - Largest lv pair
     - 1.271 V
     - 1.236 V
     - 1.162 V
     - 1.129 V
     - 1.381 V
     - 1.343 V
   * - Rail at 1.9 VDD
     - 2.50 us
     - 2.81 us
     - 3.47 us
     - 4.41 us
     - 2.31 us
     - 2.43 us

Before the change the largest lv pair was a bottom plate, after it the clock inverter's own output
(``clkb``), which the CLK edge lifts through the gate-drain capacitance before the inverter
switches. At fast_hot ``clkb`` reached 1.347 V before and 1.343 V after, over the 1.32 V row both
times, and the bottom plates now stay between -0.013 and 1.329 V after the ramp, against -0.054
and 1.381 V before. The forward bias left is at the clock edges while VDD ramps and in the first
clocks after it, where the flying node rises faster than the well can follow. In steady state the
well dips below the rail by 0.13 V at fast_hot, 0.10 V at typical and 0.08 V at slow_cold at the
crossing of the two flying nodes, because it follows the falling node until the rising one has
turned its switch off. The first clocks, while VDD is below 0.2 V, take ``clkb`` 0.07 to 0.09 V
below VSS through the same capacitance, against 0.09 to 0.10 V before.

The same deck shows the well selector of the DAC array forward-biased by 0.46 V (fast_hot) to
0.60 V (slow_cold) at 215 to 325 ns, before and after the change alike. VIN is then 0.56 to
0.68 V, VDD only 0.28 to 0.35 V and the rail still at 0, so no pump can start in time to help.
The selector's PMOS from VIN turns on only once VIN passes its own threshold.

Attempts that were not kept are listed below, each with its forward bias of the output drains in
the start-up deck at fast_hot unless stated. These runs drove CLK with 150 ps edges from 200 Ohm,
and each was a change to the design as it stood then.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Change
     - Result
   * - A well for each output device, selected by a PMOS gated from the rail and one gated from
       the flying node
     - 0.71 V. At power-up neither selector conducts, and the well floats below the rail.
   * - Shared well selected by PMOS gated from the rail only
     - 0.35 V at fast_hot and 0.37 V at slow_cold. They conduct only a threshold above the rail,
       and in both directions, so the well also follows the falling node.
   * - Cross-coupled well pair with two PMOS tying the well to the rail
     - 0.32 V. The ties fight the pair while the rail is low.
   * - Cross-coupled well pair gated from the bottom plates
     - The well dips 0.28 V below the rail in steady state.
   * - 54 fF from the well to VDD
     - 0.15 V at slow_cold, but 0.37 V at fast_hot, where the larger well follows the flying node
       too slowly.
   * - Phase A through a transmission gate and a buffer on CLK, for alignment
     - Bottom plates within 24 mV of the supplies, but 0.26 uW more pump power at fast_hot.
   * - Driver PMOS of 1 um and NMOS of 0.5 um, before the capacitor from the well to VDD
     - 0.20 V at fast_hot, but 0.33 V at slow_cold while VDD ramps, and the rail reached 1.9 VDD
       only at 4.6 us there.
   * - Driver PMOS of 2 um with a clock inverter of 0.5 um, in the pin-driven deck
     - 0.29 V. The faster rising plate outruns the well.
   * - 2 kOhm of rppd between each driver and its bottom plate
     - 0.18 V at fast_hot, but the rail reached 1.9 VDD only at 4.7 us at slow_cold.

The ``pump`` testbench (``signoff sim signoff/dhasar.toml pump --corner C``, extracted DAC array,
no mismatch) read, before the change and after it:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail before
     - Rail after
     - Start-up before
     - Start-up after
     - Deepest dip before
     - Deepest dip after
     - Pump power before
     - Pump power after
   * - typical
     - 1.937 VDD
     - 1.935 VDD
     - 1.81 us
     - 2.30 us
     - 37.8 mV
     - 38.6 mV
     - 5.21 uW
     - 5.14 uW
   * - slow_cold
     - 1.941 VDD
     - 1.937 VDD
     - 2.85 us
     - 3.78 us
     - 31.8 mV
     - 32.3 mV
     - 4.16 uW
     - 4.07 uW
   * - fast_hot
     - 1.929 VDD
     - 1.926 VDD
     - 1.60 us
     - 1.72 us
     - 46.0 mV
     - 47.0 mV
     - 6.69 uW
     - 6.63 uW

Each figure is the worst of the three VIN levels, the power the largest of them. The runs before
the change were made on the same checkout. A steady-state copy of the start-up deck at typical
(VDD on from the start, the rail set to 1.95 VDD, power averaged from 3 to 5 us, CLK edges of
150 ps from 200 Ohm) read 4.370 uW before and 4.346 uW after.

Dips from the hold edge
-----------------------

With the reservoir made of 8.2 pF of MIM alone, the rail dipped 43 mV at typical, 33 mV at
slow_cold and 58 mV at fast_hot on the edge that starts hold, where PHSB_H, PHC_H and PHSERB_H
rise together and take about 0.35 pC from the rail. The rail still held 1.92 x VDD, but the dip
target of 25 mV was missed. A 7.9 pF hv NMOS gate capacitor was added under the reservoir MIM,
which brought the dip at slow_cold to 19 mV (21 mV once the flying capacitors below were
enlarged, since the pump's own ripple falls inside the measured window).

Once the bench ran with VIN at 0, VDD and 2 VDD and the sampling bus, the matched DAC2 plate
switches and the VIN-referenced selectors were in the load, the CI run of commit 7127cea
read dips of 21 to 29 mV at slow_cold, 24 to 35 mV at typical and 30 to 43 mV at fast_hot,
each deepest at VIN = 2 VDD. The 25 mV budget is missed away from slow_cold. The rail
held 1.937 VDD at worst, so no row fails, and the dip is listed in the open items. Its
cause is the hold edge's gate charge against the reservoir; the fix is a larger
reservoir, to be sized against the pump's area once the macro is drawn.

The CI runs of commits cfa57c7 and c49d792, on the extracted DAC array, read dips of 25.5 to
32.9 mV at slow_cold, 29.5 to 38.8 mV at typical and 35.7 to 47.2 mV at fast_hot.

The sampling phase now has its own shifter (``sample_shifter``), whose PMOS off-gate output
follows PHS_H, and the ``pump`` testbench loads the rail with it. In a design run at fast_hot
(``signoff sim signoff/dhasar.toml pump --corner fast_hot``) the dips were 35.8 to 45.6 mV, the
rail held at least 1.933 VDD, it started in 1.56 us and the pump drew 5.67 to 5.84 uW. The other
corners were not run with it.

A third reservoir was tried in a design run (``signoff sim signoff/dhasar.toml pump --corner
fast_hot`` and ``--corner slow_cold``, extracted DAC array): 23 of the hv NMOS gate
capacitors in place of 9, 20.2 pF, which fill the 9526 um2 under all of the pump's MIM
plates, the flying capacitors included. The dips at fast_hot fell to 20.8, 23.3 and 27.0 mV
(VIN at 0, VDD and 2 VDD), still over 25 mV at 2 VDD, and at slow_cold to 15.5 to 19.8 mV.
The rail held 1.947 VDD. But the start-up at slow_cold grew from 2.80 to 4.30 us, which
leaves 0.7 us to the 5 us row and to the controller's 50-clock wait. The change was not
kept. A reservoir that meets 25 mV needs MIM beyond the pump's present plates, or less gate
charge on the hold edge, and a faster start-up with it.

With the shared output well the dips moved by at most 1 mV (38.6 mV at typical, 32.3 mV at slow_cold and
47.0 mV at fast_hot, in the ``pump`` testbench runs listed under the output well above). No
further reservoir was tried with it. The start-up at slow_cold is now 3.78 us, and the 20.2 pF
reservoir above added 1.5 us there, while larger flying capacitors would add bottom-plate
capacitance that the drivers charge at every clock.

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

Time-step collapse at fast_hot on the extracted array
-----------------------------------------------------

With the DAC array simulated as its extracted layout, the ``pump`` testbench at fast_hot stopped
with "Timestep too small" at 2.31 us (node ``vp2b#branch``) in its run with VIN at 2 VDD, in the
CI run of commit 59410c3 and again in a ``signoff sim`` run on commit 72bf157. Typical and
slow_cold completed. The stop fell on a rising clock edge in start-up. The attempts below were
made on copies of the deck that ``signoff sim`` wrote, outside the repository. Those copies
ended at ``.control`` and so lost the supply that ``signoff`` sets after it, which means they ran
the fast_hot models and temperature at VDD = 1.2 V. They stopped at the same instant and node.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Change to the deck
     - Result
   * - Maximum step 1 ns instead of 2 ns
     - Stops at 2.41 us with VIN at VDD (node ``vcore#branch``) and at 5.41 us with VIN at 2 VDD
   * - ``rshunt=1e12``, ``gmin=1e-11``, ``itl4=50`` or ``abstol=1e-10``
     - Each stops at 2.31 us as before
   * - 10 MOhm from VMAX to VDD2X, or 300 fF or 600 fF from VMAX to VSS
     - Each stops at 2.31 us as before
   * - 1 pF from VMAX to VSS
     - Completes all three VIN levels with a 2 ns maximum step, and stops at 5.41 us with a
       1 ns maximum step

VMAX, the well of the array's hv PMOS switches, floats whenever VIN is within a threshold of
VDD2X, which is the steady state at full-scale input, because neither device of the well
selector conducts then. The runs that completed read it swinging by more than half a volt
above the higher of VIN and VDD2X at the phase edges. The fix is in the array itself: 1.5 pF of
MIM from VMAX to VSS over the switch rows (see the notes on the DAC array). With it drawn and
extracted, ``signoff sim`` of the ``pump`` bench completed all three VIN levels at every corner,
with the rail at 1.930 VDD (fast_hot), start-up at most 2.80 us (slow_cold) and the deepest dip
47.2 mV (fast_hot). The capacitor lengthens start-up, from 1.66 to 1.80 us at typical and from
2.56 to 2.80 us at slow_cold, because the pump charges it too.

Comparator load on the rail
---------------------------

The comparator's hv isolation switches are gated from VDD2X through a shifter of their own,
so the pump bench now loads the rail with it. The first attempt put the whole comparator in
the bench. At slow_cold its latch then decided on two equal top plates at every clock, and
the run had not finished after the bench's 10-minute limit (it took 4 minutes before). The
shifter is now a subcircuit of its own, ``comparator_shifter``, which the comparator and the
bench both instantiate, with copies of the two switch gates and their 55 fF capacitors as its
load, closed once a clock from the hold step on (two closings a conversion more than the
comparator makes). With it and the sampling-phase shifter the bench took 6.5 core-minutes at
slow_cold and read the rail at 1.941 VDD and start-up at 2.85 us there. In the CI run of
commit 813e1af the rail was at least 1.929 VDD (fast_hot, VIN at 2 VDD), start-up at most
2.85 us (slow_cold) and the deepest dip 46.0 mV (fast_hot).

Level shifters
--------------

``level_shifter`` (PHC and PHSER) and ``sample_shifter`` (PHS) share one core: two hv NMOS
pull-downs (2.7 um, L 0.6 um) against two weak cross-coupled hv PMOS loads. Each pull-down gate is
driven by an lv inverter whose NMOS is starved by an always-on NMOS 0.15 um wide and 2 um long,
so a pull-down turns on within about 0.1 ns and off over about 1 ns. ``pull_b`` takes IN
inverted once (``inb``), and ``pull_a`` takes it inverted twice (``inc``, then ``ind``).

Before, IN drove ``pull_a`` directly and an inverter with a 0.5 um NMOS drove ``pull_b``, so a
pull-down turned off within about 0.15 ns. A pull-down that turns off that fast, while its drain
still sits at VSS and the opposite load has not turned on, puts about half of its channel charge on
a drain of a few femtofarads. In the design deck described in the notes on the phase driver
(schematic array, no mismatch) the core nodes went 0.22 to 0.25 V below VSS in ``level_shifter``
and 0.51 V in ``sample_shifter`` at fast_hot, where ``nodeb`` drives only one load gate. The CI run
of commit 813e1af read 0.51 to 0.53 V of forward bias on ``xlss.xpull_b`` at every corner.

The first starved inverters used a long NMOS (L 1 to 2 um) as the switch itself. Its own channel
charge then kicked the inverter output 0.13 to 0.16 V below VSS when IN fell, so the switch is now a
minimum device in series with a long, always-on one, whose gate never moves. The table comes
from a deck of one shifter driven through two of the phase driver's output stages into 100 fF on
each output, with an ideal doubled rail behind 100 Ohm (schematic, no mismatch, not kept as a
bench). Delays run from IN's half swing to the output's half swing, for the output's rising and
falling edge.

============================================ =============== =============== ===============
One shifter, before / after                  typical         slow_cold       fast_hot
============================================ =============== =============== ===============
``level_shifter`` OUT rise (ns)              0.93 / 0.97     1.55 / 1.61     0.72 / 0.76
``level_shifter`` OUT fall (ns)              1.99 / 1.95     2.71 / 2.65     1.78 / 1.80
``level_shifter`` core below VSS (V)         0.21 / 0.03     0.17 / 0.07     0.25 / 0.03
``sample_shifter`` OUT rise (ns)             0.84 / 0.87     1.48 / 1.38     0.65 / 0.69
``sample_shifter`` OUT fall (ns)             2.73 / 2.89     3.23 / 3.53     2.54 / 2.76
``sample_shifter`` OUTB rise (ns)            4.56 / 4.72     5.47 / 5.76     4.17 / 4.39
``sample_shifter`` core below VSS (V)        0.53 / 0.03     0.52 / 0.07     0.52 / 0.04
``sample_shifter`` ``nodeb`` above VDD2X (V) 0.17 / 0.07     0.15 / 0.06     0.19 / 0.08
============================================ =============== =============== ===============

The sampling-phase shifter's falling edge is 0.16 to 0.30 ns later, mostly through the capacitor on
``nodeb``, which ``pull_b`` must discharge before ``load_a`` lets ``nodea`` rise.

Two things are left. The inverter outputs still overshoot VDD by 25 to 30 mV at fast_hot through the
channel charge of their PMOS when IN rises, as before, and the starved tails dip 45 to 65 mV below
VSS. With VDD at 1.32 V at fast_hot, both put lv pairs at 1.36 to 1.39 V, over the 1.32 V row and
within 0.1 V of the rails.

The sampling-phase shifter
~~~~~~~~~~~~~~~~~~~~~~~~~~

The output NMOS of ``sample_shifter`` is weak on purpose, so that PHS_H falls over about 3 ns.
After it has fallen, the reference gates close and pull DAC1's plates from VIN to VSS, and the
overlap of the twelve sample gates carries that edge onto PHS_H. With VIN at 2 VDD it goes 0.34 V
below VSS at fast_hot and 0.23 V at slow_cold (design deck, schematic array), at every hold step
and at a zero that follows sampling. That is the largest forward bias left in the shifters outside
power-up, over the 0.3 V row at fast_hot. It was there before this change, behind the 0.51 V of
``nodeb``.

A holder on PHS_H was tried and is not used. Gated by OUTB alone (hv NMOS 2 um), it kept PHS_H at
VSS against the output PMOS at the start of sampling at slow_cold, so the shifter never switched
and the doubled rail sagged to 1.5 V. Stacked with a device gated by the complement of IN, it held
the kick to 0.21 V, but it engaged while PHS_H was still crossing the sample gates' threshold and
sped the end of the fall: in the conversion bench at fast_hot (commit ca5ac14) ``vin_excursion_v``
rose from 0.276 V to 0.299 V, at the EN drop into a sample at VIN = 0 through 40 kOhm. A holder
must engage only after the end of that fall and before the reference gates close, about 3 ns
later. That needs a timed signal from the phase driver (a new port of the shifter) or a delay inside the shifter,
and neither was done.

Node ``nodeb`` of ``sample_shifter`` drives only one load gate, where ``level_shifter`` hangs its
output stage. A gate capacitor (hv NMOS, 1.5 x 1 um) stands in for that stage, because the
turn-on edge of ``pull_b`` otherwise kicked it 0.17 V above VDD2X.

In the design deck (schematic array, no mismatch) the largest forward bias of each instance read
as below, after the supply ramp (from 2 us) and during it.

=================================== ============ ============ ============ ============
Largest forward bias (V)            fast_hot     fast_hot     slow_cold    slow_cold
                                    before       after        before       after
=================================== ============ ============ ============ ============
``xlsc`` (PHC), from 2 us           0.232        0.059        0.160        0.065
``xlsr`` (PHSER), from 2 us         0.243        0.086        0.164        0.079
``xlss`` (PHS), from 2 us           0.510        0.337        0.514        0.228
``xlss``, supply ramp               0.369        0.369        0.617        0.617
``xlsc``, supply ramp               0.155        0.154        0.286        0.286
=================================== ============ ============ ============ ============

At typical the design deck read, before and after, 0.197 and 0.054 V on ``xlsc``, 0.202 and
0.075 V on ``xlsr`` and 0.525 and 0.292 V on ``xlss`` from 2 us on, and during the ramp 0.506 V
on ``xlss`` and 0.213 V on ``xlsc`` after the change.

After the change, ``xlss``'s figure from 2 us is PHS_H below VSS at a zero that follows sampling
with VIN at 2 VDD (see "The sampling-phase shifter"), and the supply-ramp figures are PHSB_H and PHC_H above VDD2X (see
"Above the doubled rail at power-up" below). The worst lv pair of the shifters moved from 1.33 to
1.35 V (the inverter outputs) to 1.37 to 1.39 V (the starved tails) at fast_hot, and stays
under 1.16 V at slow_cold.

The conversion bench (``signoff sim signoff/dhasar.toml conversion``, extracted DAC array, the
other blocks as schematics, no mismatch) logged these largest forward biases. The fast_hot run was
made on commit ca5ac14, which still had the holder on PHS_H described above, and the typical run on
commit babdeea, without it.

=========== ====================================== ====================== ======================
Instance    CI run of commit 813e1af               fast_hot, ca5ac14      typical, babdeea
=========== ====================================== ====================== ======================
``xlss``    0.51 to 0.53 V on ``pull_b`` at every  0.378 V (ramp),        0.515 V (ramp),
            corner, 0.62 V (ramp, slow_cold)       0.160 V (holder)       0.237 V (PHS_H)
``xlsc``    0.31 V (ramp, slow_cold)               0.160 V (ramp)         0.242 V (ramp)
``xlsr``    not listed                             0.065 V                0.088 V
=========== ====================================== ====================== ======================

Codes, the model's agreement and the lowest top plate did not change. ``vin_excursion_v`` read
0.299 V at fast_hot with the holder (0.276 V in the CI run of commit 813e1af) and 0.245 V at
typical without it. Without the holder, the design deck's VIN pin through 40 kOhm dipped exactly
as far as before the change (0.358 V at fast_hot), against 0.378 V with it. The fast_hot bench was
not rerun without the holder.

Above the doubled rail at power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

While VDD ramps, VDD2X stays near VSS until VDD is about 0.5 V, because no pump device conducts
before that. VIN rises with the supply, and VMAX follows it. The sample gates' PMOS couple PHSB_H
to VMAX, and the reference-gate inverter's PMOS on VIN couples PHC_H to VIN, so both are dragged
up with nothing to hold them but the drain junction of their shifter's output PMOS into VDD2X.
In the design deck at slow_cold PHSB_H reached 0.62 V above VDD2X at 0.56 us and PHC_H 0.29 V
(0.37 V and 0.15 V at fast_hot), as in the CI run of commit 813e1af. No device on VDD can take
that current at 0.4 to 0.6 V of supply, because the hv thresholds are about as high as that. It needs one of
these, and neither is in the shifters' files:

* a path in the pump that brings VDD2X up with VDD during the ramp (for example a device from
  VDD to VDD2X that conducts while VDD2X is below VDD), or
* an output stage for PHSB_H and PHC_H whose well and pull-up sit on VMAX, as the array's own
  VIN inverters sit on VIN, which adds a VMAX port to the shifters.

GC below VSS at the start of sampling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

GC, the off-gate of the reference gates' PMOS, is driven by an inverter on VIN in the DAC array.
With VIN near VSS (code 0 or 5, the first sample of each run) that inverter's PMOS has no gate
drive once PHC_H falls, so nothing drives GC. The extracted array couples GC by 9.6 fF to PHSB_H
and by 4.9 fF to PHC_H, and both fall by the whole doubled rail at the start of sampling, so GC
is pulled down until the drain junction of its inverter's NMOS (X108) clamps it, 0.6 V forward.
In the schematic array, without that wiring, GC only dipped 0.09 V. A slower edge on PHSB_H or
PHC_H does not help, since the node is left undriven and keeps whatever charge it is given, and
the order of the two edges is fixed by sampling. The fix is in the array: a GC route away from
PHSB_H and PHC_H (or shielded), or an inverter that still drives GC when VIN is near VSS.
