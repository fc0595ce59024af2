Whole-circuit conversion bench
==============================

The ``conversion`` bench runs the whole macro at one corner with ``sar_control`` in d_cosim.
It converts nine code-centre inputs: codes 0, 51, 102, 153, 204 and 255 through 5 kOhm at
1 MS/s, and codes 5, 128 and 250 through 40 kOhm at 588.2 kS/s. The DAC array is simulated
as its extracted layout and every other block as its schematic. Before the conversions, the
bench finds the trim code at the typical corner and measures the drive of a standard cell at
its own corner. The same runs hold every MOS device of the macro to its class voltage, from
power-up through the nine conversions to an EN drop and a reset.

Run it at one corner with

.. code-block:: sh

   signoff sim signoff/dhasar.toml conversion --corner typical --out build/sim/conversion -j 3

and replace ``typical`` with ``slow_cold`` or ``fast_hot`` for the other corners. Run
``make layout`` once first if ``build/layout/dac_array.gds`` is missing.

Runs
----

The nine inputs are converted in one ngspice run on one thread, in the folder ``run1`` under
``$SIGNOFF_DIR`` with its own copy of the compiled controller and ``.spiceinit``. The run starts
from power-up with VIN held at 2 VDD and waits the 50 clocks after reset. It then converts the
six inputs at 1 MS/s through 5 kOhm and starts one more conversion at 588.2 kS/s at VIN = 0,
which EN cuts short 4.3 clocks after its start, so 3.3 clocks into its 8-clock sample. EN
returns 3 clocks later, and the controller samples again from the next clock edge without a
new wait. The three inputs at 588.2 kS/s through 40 kOhm follow, and the run ends with one
more conversion at VIN = 2 VDD that RST_N cuts short in the same way, 3 clocks before the
end of the run. Each input is applied 4 clocks before its conversion starts, except the first
one after EN returns, which is applied one clock after EN falls. The two cut conversions give
no code and are not judged, so the code rows still judge exactly the nine inputs.

===================================== =============================================== =========
Part                                  Inputs and events                               Ends at
===================================== =============================================== =========
power-up and wait                     VDD and VIN rise together over 1 us, VIN at     5.45 us
                                      2 VDD, 50 clocks after RST_N rises
1 MS/s, 5 kOhm                        codes 0, 51, 102, 153, 204 and 255              11.45 us
EN cut                                sample at VIN = 0, EN falls at 11.88 us and     12.15 us
                                      returns at 12.18 us
588.2 kS/s, 40 kOhm                   codes 5, 128 and 250                            17.25 us
reset cut                             sample at VIN = 2 VDD, RST_N falls at 17.68 us  17.98 us
===================================== =============================================== =========

Until commit d99ca6b the inputs were split over two runs side by side, each
from its own power-up (VIN at 0 through the second one's). The power-up and the wait took
about a third of each run, so one run costs about a quarter less processor time. A power-up
with VIN at 0 is no longer simulated, because VIN at 2 VDD stresses the input path more.

The bench logs how far the run has got once a minute, and exits with 1 when the run fails
the ngspice check. It prints the figures listed below.

========================== ====================================================
Figure                     Meaning
========================== ====================================================
``code_error_lsb``         worst code error of the nine inputs
``residue_error_lsb``      worst distance of an input from its code centre,
                           read from the top-plate residue
``analog_power_uw``        power drawn from VDD over the six 1 MS/s conversions
``vin_excursion_v``        largest excursion of the VIN pin beyond 0 to 2 VDD,
                           0 when it stays inside
``lv_pair_max_v``          largest voltage between two terminals of any lv
                           device, over the whole run
``hv_pair_max_v``          the same for the hv devices
``junction_forward_max_v`` largest forward bias from the bulk of any device
                           to its drain or source, over the whole run
``lowest_top_plate_v``     lowest of T1 and T2
``lowest_rail_v``          lowest VDD2X
``input_pair_vgd_v``       largest gate-drain voltage of the comparator pair
========================== ====================================================

``code_error_lsb`` and ``analog_power_uw`` are judged by rows of the specification, and the
three device figures by rows of the project's configuration (1.32 V, 3.63 V and 0.3 V at
every corner). The other figures are printed for review. The device figures cover the run
from time zero. The other figures are taken from the first conversion on, so the power-up is
left out, and they include both mode changes.

Stimulus
--------

The hub's logic is taken to drive every input pin with ``sg13g2_buf_1``, and the controller to
drive every input of the phase driver with the same cell. The bench simulates the buffer from
the kit's transistor netlist at its own corner, alone and into one plate input of the phase
driver with and without 20 fF more. From this it fits a ramp behind a resistor. The ramp is
the unloaded buffer's edge, and the resistor follows from how much the extra 20 fF delays the
half-swing point. One resistor, that of the weaker edge, serves both edges.

=============================== ============ ============ ============
Buffer fit                      typical      slow_cold    fast_hot
=============================== ============ ============ ============
Ramp, rise / fall (ps)          34 / 32      33 / 33      31 / 29
Resistance (kOhm)               4.05         6.81         2.55
Half swing, buffer (ps)         64 / 53      84 / 71      48 / 45
Half swing, model (ps)          59 / 58      88 / 88      38 / 40
10 to 90 % edge, buffer (ps)    202 / 139    218 / 149    178 / 141
10 to 90 % edge, model (ps)     324 / 287    411 / 319    243 / 226
=============================== ============ ============ ============

Times are into one plate input of the phase driver, rise / fall. The model puts the half-swing
point within 17 ps of the buffer, and its edge is 1.4 to 2.1 times slower because of the tail
of the RC.

The model is used instead of instances of the buffer because it keeps the run short. It adds
one resistor to each of the 30 controller outputs, while 30 buffers would add 120 transistors
to the 510 of the analog part. The buffer itself was not simulated in the whole circuit, so
its run time is not known.

================= ==================================================================
Input             Stimulus
================= ==================================================================
VDD               ideal source, rising from 0 to the corner's supply over 1 us
CLK               10 MHz, the buffer's ramp and resistance
RST_N             low until 520 ns, then the buffer's ramp and resistance, and low again
                  inside the last sample
EN                high, through the buffer's resistance, and low for 3 clocks from
                  inside the sample after the 1 MS/s inputs
SLOW_SAMPLE       low for the 1 MS/s inputs and high for the others, changed in the
                  middle of the bit clocks before, the buffer's ramp and resistance
TRIM[4:0]         the trim code, through the buffer's resistance
VIN               ideal source through 5 kOhm, or 40 kOhm for the 588.2 kS/s inputs,
                  with 10 fF of route capacitance on the pin, rising with VDD from 0
                  to its power-up level over 1 us
Controller output the buffer's ramp (``dac_bridge``) and resistance into the phase driver
================= ==================================================================

Each input changes in the middle of the previous conversion's bit clocks. A bench switch
shorts 35 kOhm of the 40 kOhm source during the 1 MS/s part.

The controller takes RST_N, EN and SLOW_SAMPLE from their pins through a 0.5 ns filter. Its
clock, though, is a copy of the CLK source with 1 ns edges and the same mid-swing times,
because ngspice stopped on a CLK edge whenever the controller was clocked from the pin (see
the failures below). The controller's clock therefore leads the CLK pin by the delay of the
pin resistor into the pin's load.

Every run starts with all capacitors empty (``uic``) and VDD at 0 (see Power-up edge below).
Its print step is 10 ps, which also sets its first time step, and its time step is capped at
2 ns.

Residue margin
--------------

The code alone shows only that every input was read within its code. The residue shows how
far inside. ``V(T2) - V(T1)`` is read 1 ns before each falling CLK edge of the eight bit
clocks, just before each decision. Each step between two reads must move the difference
towards the threshold after its decision, otherwise the bench fails, because a step against
its decision means a swapped sign or bit order. The last step is one LSB, so the residue
before the last decision, in units of that step, is the input's distance past the last
threshold. With the code read, this gives the input as the converter saw it, and
``residue_error_lsb`` is its worst distance from the centre of the code that the input was
placed at. An input read in its own code is less than 0.5 LSB from its centre.

The largest residue errors are at full scale, 0.27 to 0.29 LSB for codes 250 and 255 at every
corner, while the other inputs lie 0.04 to 0.26 LSB from their centres. In units of the last
step, the first step ranges from 61.3 to 68.2 with the code and corner, against 64 for an
ideal array.

VIN kickback
------------

At the end of sampling the input gate opens before the sample gates, so that the charge of
the sample gates' PMOS stays on the plates and the sampling bus. The sampling phase has a
level shifter of its own (``sample_shifter``) whose PMOS off-gate output PHSB_H is taken from
PHS_H through one more inverter. PHSB_H therefore rises only once PHS_H has fallen, after GS
has turned the input gate's PMOS off. The shifter's pull-down of PHS_H is weak, so PHS_H falls
over about 2 ns. The edges below are from the conversion of code 255 at fast_hot, in ns from
the fall of ``phi_s`` at the controller, from 10 to 90 % of each swing.

=============== =================================================== ============
Edge            Function                                            Time (ns)
=============== =================================================== ============
PHSER_H falls   series switch opens, the held charge is fixed       1.3 to 1.6
PHS_H falls     input gate and DAC1 sample gate NMOS turn off       4.2 to 6.2
GS rises        input gate PMOS turns off                           5.3 to 6.1
PHSB_H rises    DAC1 sample gate PMOS turn off                      5.4 to 6.6
P1B_7 falls     DAC1 plate inverters move                           5.4 to 5.5
PHC_H rises     DAC1 reference gates close                          9.0 to 9.6
P2B_7 rises     DAC2 plates move, after PHC_H is closed             10.5 to 16.9
=============== =================================================== ============

PHSER opens before PHS opens, before PHC closes and before any plate moves. DAC1's plate
inverters move while the reference gates are still open, which leaves the plates alone.

The input gate NMOS and the sample gate NMOS still share PHS_H, so at the bottom of the range
their channel charge still reaches the pin together. It spreads over the plates, the bus and
the pin while the gates are on, and the 40 kOhm source returns it only over tens of ns, so the
slower fall of PHS_H lowers this kick only in part. In short runs of the analog part at
fast_hot (ideal phases and rail, code 5 through 40 kOhm), pull-downs of 0.4 to 0.7 um, with
the values of D1 and D3 tried alongside, took the pin to -0.18 V to -0.29 V, so the edge rate
alone does not set the kick. An input gate with a phase of its own, which would keep the
sample gates' NMOS charge off the pin as well, needs another port of the drawn array, and the
bench's device list takes the input gate's gate from PHS_H.

Once the input gate is open, the PMOS charge and the rising PHSB_H lift the floating bus above
VIN, by up to 0.17 V at fast_hot for code 250 (2.862 V against 2.690 V on the pin), which
forward-biases the drain junction of the input gate's PMOS, whose well is VIN, by that much.
The bus clamp grounds the bus once PHC closes.

=============================== ============ ============ ============
Pin extreme (V)                 typical      slow_cold    fast_hot
=============================== ============ ============ ============
Highest, code 250 (40 kOhm)     2.442        2.193        2.690
Highest, code 255 (5 kOhm)      2.446        2.199        2.691
Lowest, code 5 (40 kOhm)        -0.159       -0.125       -0.200
Lowest, code 0 (5 kOhm)         -0.128       -0.103       -0.154
``vin_excursion_v``             0.159        0.125        0.200
=============================== ============ ============ ============

The extremes come from the runs listed under Results. 2 VDD is 2.4 V at typical, 2.16 V at
slow_cold and 2.64 V at fast_hot. Before the sampling-phase shifter, on commit e8195ce, PHSB_H
rose 1 ns before PHS_H fell, the PMOS charge reached the pin through the still-open input gate,
and the pin reached 2.962 V and -0.395 V at fast_hot (0.349 V and 0.291 V of excursion at
typical and slow_cold).

The kick depends on what the bench assumes at the pin, an ideal source behind 5 kOhm or
40 kOhm with 10 fF of route capacitance. A sensor with more capacitance at its output sees a
smaller kick. The bench as committed, which has no capacitance on the pin, took the pin to
-0.417 V at typical on the array of commit 72bf157.

Device voltages
---------------

The device list is read from the netlist that the bench simulates: ``$SIGNOFF_NETLIST``
(the extracted DAC array and the schematics of the other blocks) and the top level
``spice/dhasar_analog.spice``, expanded from the bench's own ``XTOP`` line. Every instance of
``sg13_lv_nmos`` or ``sg13_lv_pmos`` is an lv device and every ``sg13_hv_nmos`` or
``sg13_hv_pmos`` an hv device, and each terminal is named as ngspice saves it
(``xtop.xdac.xp1_3_ref`` in the extracted array, ``xtop.xcmp.gp`` in a schematic). The kit's
capacitors and plain R, C and L elements are passed over. An instance of any other model, a
subcircuit that is not defined, a port count that does not match or an element of another
kind fails the bench, and so does a terminal whose vector is missing from the run.

The run saves only these terminal nodes, VDD and the vectors that the other figures read.
VDD is saved because it rises at power-up, and the device check reads it as a node. With the
extracted array and the RC delay cells of the phase driver this is 566 devices (150 hv,
416 lv) and 295 vectors (510 devices and 266 vectors with the long-channel delay cells). At
fast_hot on commit c4e5c5f the raw files were 103 MB (run 1) and 77 MB (run 2), one ngspice
peaked at 0.48 GB and the bench itself at 0.19 GB, because it reads each raw file in blocks
of 10000 time points and only the vectors that it needs for the codes.

For every pair of terminals of every device the bench takes the largest voltage, over the
whole run from time zero and from 2 ns before to 30 ns after each fall of ``phi_s``. A pair
is a gate pair when it includes the gate, a channel pair between drain and source, and a
junction pair between drain or source and the bulk. Every junction is also checked for
forward bias: an NMOS junction is forward while its bulk sits above its drain or source, a
PMOS junction while its drain or source sits above its bulk. The log names the worst device,
its two nodes and the time of each class and kind, and of the three figures. It also names,
for each block of the top level (``xtop.xpd``, ``xtop.xcmp``, ``xtop.xdac`` and so on), its
worst pair of each class and its largest forward bias over the whole run, so that a fix in one block can be judged while another block still sets the
figures.

The hv devices are held to 3.63 V and the lv devices to 1.32 V, which is the class voltage
of each oxide (3.3 V and 1.2 V) with the 10 % that the supply range of the specification
gives the lv devices. No junction may be forward-biased by more than 0.3 V.

The log gives the largest forward bias from the first conversion on as well, so that the
power-up can be told apart from the conversions.

Power-up edge
   VDD and the sensor source rise together from 0 over 1 us, in a straight line, from the
   start of the run. A sensor hub's regulator brings its rail up in tens of microseconds or
   more, and a sensor's output follows its own supply, so 1 us is faster than either. The
   faster edge drives more displacement current through the junctions than a real power-up
   will, and it still leaves 4.5 us of full supply before the first sample. The pins (CLK,
   RST_N, EN, SLOW_SAMPLE, TRIM) and the controller's outputs keep their full swing from time
   zero, because their sources do not follow the supply, so the reset release at 520 ns falls
   inside the rise. The clock and the 50-clock wait are as before. This is the power-up edge
   that the benches assume.

   Until the commit that added the edge, the runs switched VDD and VIN on at time zero. The
   table compares the largest forward bias of the junctions that led at power-up, from the
   design run of commit b564d59 (step) and the design run with the edge (fast_hot, extracted
   array, schematic for the other blocks, no mismatch, commit c4e5c5f). The figures with the
   edge were read from the runs' raw files with ``stress.forward`` over the first 1.5 us and
   for each junction alone, by a short script that is not kept.

   =========================================== ===================== ===============================
   Junction, fast_hot                          Step                  1 us edge
   =========================================== ===================== ===============================
   Pump output PMOS (XOUT_A, XOUT_B), fly      1.085 V at 0.2 ns     0.703 V at 1000.3 ns (run 2),
   node above VDD2X                                                  over 0.3 V until 1.85 us
   Well selector PMOS, VIN above VMAX          1.142 V at 0.3 ns     0.452 V at 219.9 ns (run 1),
   (run 1, VIN rising to 2 VDD)                                      over 0.3 V from 118 to 333 ns
   DAC selector PMOS X113, VDD2X above VMAX    not listed            0.413 V at 763.5 ns (run 2)
   =========================================== ===================== ===============================

   With the edge, the power-up forward bias is that of the circuit. The pump's fly nodes rise
   above VDD2X at each clock edge until the rail has charged, about 1.8 us into the run, and
   the well node VMAX lags a rising VIN by up to 0.45 V before the selector catches up. Both
   exceed the 0.3 V rule and are left as they are, listed in the pending rows. Neither is the
   largest forward bias of the run at fast_hot, which is 0.758 V on the comparator's clock
   delay (XDLYP, CLKB above VDD) during the conversions.

Figures in the CI runs of commits fc4dc6d and d2b51f5
   With the comparator's RC delay cells and staggered switch-gate shifter, the phase driver's
   stack order, the shifters' slow pull-downs and the pump's shared output well, the CI run of
   commit fc4dc6d read the device figures below (extracted array, schematic for the other
   blocks, no mismatch). Commit d2b51f5 then reordered the comparator's enable NOR and weakened
   its latch precharge.

   ========== ============================================ ============================================
   Corner     Largest lv pair, fc4dc6d / d2b51f5           Largest forward bias (both runs)
   ========== ============================================ ============================================
   typical    1.472 V, comparator XOR1 (CLOSE to OR1) /    0.623 V, array X108 (GC below VSS), 5555 ns
              1.370 V, comparator XM3 (LN, latch reset)
   slow_cold  1.344 V, comparator XOR1 /                   0.630 V, sampling shifter XOUTB_P (PHSB_H
              1.238 V, comparator XM4 (LP)                 above VDD2X at power-up), 571 ns
   fast_hot   1.582 V, comparator XM3 (LN, latch reset) /  0.633 V, array X108, 5555 ns
              1.478 V, comparator XM11 (SP to LP)
   ========== ============================================ ============================================

   At typical and slow_cold no other block has an lv pair over 1.32 V. At fast_hot the phase
   driver (1.399 V), the shifters' starved tails (1.364 to 1.382 V), DAC2's plate inverters
   (1.377 V) and the pump's clock inverter (1.345 V) exceed it by the overshoot of their edges
   above a VDD of 1.32 V. The largest hv pair is 3.214 V (array X34, GC to VMAX, fast_hot).
   GC is coupled by the extracted layout to PHSB_H and PHC_H and is not driven while VIN is
   near 0, so their falling edges at the start of sampling push it below VSS (control note).

Findings at fast_hot
   The device figures of the first whole-circuit check, design run of commit b564d59 at
   fast_hot (extracted array, schematic for the other blocks, no mismatch), are in the table
   below, with the largest pair of each group of devices over both runs.

   ======================================= ========= ================================= ==========
   Devices                                 Largest   Nodes                             When
   ======================================= ========= ================================= ==========
   Phase driver, long-channel delay stages 2.203 V   output (SLOW) to VSS or VDD       input edge
   Comparator, clock delay (XDLYN, XDLYP)  2.078 V   CLKB to VSS or VDD                CLKC edge
   Comparator, isolation switch XSWN       1.850 V   drain on T1 to bulk               sampling
   Comparator, latch and input pair        1.611 V   gate to drain                     EN drop
   DAC array, plate inverters              1.462 V   output to VDD                     zero
   hv, DAC1 sample gate PMOS               3.281 V   plate to well (VMAX)              EN drop
   Forward, well selector PMOS             1.142 V   VIN above its well VMAX           0.3 ns
   Forward, pump output PMOS               1.085 V   fly node above VDD2X              0.2 ns
   Forward, delay stages                   0.883 V   SLOW above VDD                    input edge
   Forward, GC inverter PMOS               0.697 V   GC above VIN                      sample start
   ======================================= ========= ================================= ==========

   The largest lv pair is on the output of the long-channel first stage of every delay cell in
   the phase driver (D1, D2 and D3). A fast input edge couples the gate charge of these
   9.5 um to 11 um devices onto their output, which is loaded only by the next inverter, so
   it is kicked 0.88 V above VDD or 0.86 V below VSS until the junctions clamp it. The
   comparator's clock delay (2 um devices) does the same by 0.76 V. The input-path check
   before this one did not list these blocks. After the EN drop at VIN = 0, DAC1's plates
   went to -0.68 V and the top plates to -0.29 V, as the design review found for a zero
   straight after sampling. Over 30 more lv devices lie between 1.32 V and 1.46 V.

Input path, before the whole-circuit list
   Until commit b564d59 the bench checked only the devices from the VIN pin to the comparator's
   isolation switches, mapped by hand, and printed ``input_path_lv_max_v`` and
   ``input_path_hv_max_v``. The figures below are from that bench on commit e8195ce.

That check took the input gate and its VIN-rail inverter, the bus clamp, the GC inverter and
the well selector, all six devices of each DAC1 plate switch, the series and zero switches on
T1 and T2, and the isolation switches, in the same way as above.

=================================== ================ ================ ================
After sampling, e8195ce (V)         typical          slow_cold        fast_hot
=================================== ================ ================ ================
hv gate                             2.826            2.587            3.089
hv channel                          2.742            2.446            3.010
hv junction                         2.842            2.533            3.111
lv gate                             1.246            1.135            1.353
lv channel (plate inverter)         1.224            1.104            1.344
lv junction (isolation switch)      1.709            1.560            1.850
=================================== ================ ================ ================

Every hv pair stays within 3.63 V, and also within 3.3 V, at every corner. Over the whole run
the worst hv pair is 3.217 V at fast_hot, between the gate of a DAC1 reference PMOS (GC) and
its well (VMAX) at the start of sampling.

The lv devices go over 1.32 V at fast_hot. The largest is the drain junction of the
comparator's isolation switch on T1, at 1.85 V on commit e8195ce, while the top plate carries
the sampling common mode of a full-scale input. On that commit the lv gate and channel pairs
reached 1.455 V and 1.451 V at fast_hot over the whole run, at the start of the zero clock,
when the top plates and the plate inverter outputs dipped 0.13 V to 0.14 V below VSS. The
section below gives the figures with the slower plate fall.

Well decoupling
   The runs above include the 1.5 pF from VMAX to VSS that the DAC array notes describe under
   Switch wells. Without it, on the extracted array of commit 72bf157, the rising PHSB_H edge
   lifted VMAX up to 0.69 V above VDD2X in this bench, and the worst hv pair, between a DAC1
   reference PMOS and its well, reached 3.288 V at fast_hot. With the decoupling, the worst hv
   pair after sampling is 3.111 V, and the pin extremes are 0.01 V to 0.08 V smaller.

Zero and the end of sampling
----------------------------

Start of zero
   At the start of zero the series switch joins T1 and T2, and D2 later every plate that is
   at VDD falls. At a code near either end one DAC holds almost all of the plates that fall, so
   its top plate falls alone until the series switch shares the step with the other, with a
   time constant of about 0.4 ns. The dip is dynamic, not static charge. In the run of commit
   658fec5 at fast_hot (extracted array), after code 250 the plates fell in 0.3 ns, T1 went to
   -0.119 V 0.3 ns later and was back at -0.010 V 1.7 ns later, before PHZ closed. The held
   plates of the other DAC follow the dip through their plate inverters (-0.119 V on DAC1's
   plate inverter outputs after code 250, -0.132 V on T2 after code 5).

   The phase driver now raises each plate inverter input slowly (about 8 ns at fast_hot), so
   the plates fall over about 2 ns in both DACs alike. PHZ closes D2 + D3 after the zero clock
   starts, once the plates are down. With PHZ still at D3 and the slow plates, the zero
   switches closed while the plates were falling and the top plates went to -0.134 V at
   fast_hot in a short run of the analog part with ideal phases and rail. Only falling plates
   are slower. The settling at slow_cold is given under Results.

   The table gives the lowest voltages over the zero clocks of both runs of the bench, from
   15 ns before PHZ closes to 5 ns after. The plate inverter outputs of DAC2 are not saved by
   the bench. In the short run at fast_hot they went to -0.026 V, and the plate inverter
   inputs stayed within -0.022 V and VDD + 0.019 V over the whole fast_hot bench.

   =================================== ============ ============ ============ ============
   Lowest voltage at the start of zero fast_hot     fast_hot     typical      slow_cold
   (V)                                 before       after        after        after
   =================================== ============ ============ ============ ============
   Top plates T1, T2                   -0.141       -0.018       -0.017       -0.008
   DAC1 plate inverter outputs (lv)    -0.131       -0.055       -0.048       -0.040
   =================================== ============ ============ ============ ============

Zero straight after sampling
   When EN falls or RST_N is asserted during a sample clock, the zero clock follows sampling
   directly. DAC2's plates used to fall D2 after the edge, while DAC1's sample gates were
   already open and its reference gates not yet closed, so DAC1's plates floated and were
   dragged below VSS with the top plates. HOLD in the phase driver now keeps DAC2's plates up,
   and PHZ open, until PHC_H is seen closed through an hv inverter. After an ordinary
   conversion PHC_H is already closed, and the zero clock is unchanged.

   The figures below come from a copy of the fast_hot deck of run 2 (codes 5, 128 and 250),
   kept outside the repository, with the sensor at the centre of code 0 (5.2 mV) through
   40 kOhm and EN dropped at 5.9 us, in the fifth of the eight sample clocks of the first
   conversion. The controller enters zero on the clock edge at 5.95 us. Both runs use the
   extracted array and the trim code 0. The window runs from that edge to 150 ns after it, and
   a junction is forward-biased by as much as its node is below VSS.

   ================================== =============== =============== ===============
   Lowest voltage (V), fast_hot       Before          After           After, once
                                                                      PHC_H closed
   ================================== =============== =============== ===============
   DAC1 plates                        -0.680          -0.291          -0.094
   Top plates T1, T2                  -0.291          -0.018          -0.018
   Sampling bus                       -0.565          -0.293          -0.011
   Bridge nodes B1, B2                -0.479          -0.240          -0.004
   DAC1 plate inverter outputs (lv)   -0.029          -0.025          -0.025
   ================================== =============== =============== ===============

   Before the change DAC2's plate inverter inputs passed half swing 4.9 ns after the edge and
   PHC_H 7.5 ns after it. With HOLD, PHC_H passes half swing at 9.2 ns, DAC2's plate inverter
   inputs at 13.2 ns and PHZ at 19.0 ns. The lowest DAC1 plate, bus and bridge voltages that remain come before PHC_H
   closes, from the channel charge of the sample gates' NMOS at the end of sampling. That part
   is the same at the end of an ordinary sample (-0.20 V on DAC1's plates at the code-5 centre
   in the fast_hot run under Results, -0.50 V on commit 658fec5), so the zero itself now takes
   DAC1's plates no lower than -0.094 V. RST_N asserted during sampling takes the controller to
   the same zero and was not run separately.

The isolation switches of the comparator still carry the sampling common mode on thin oxide
(1.82 V on their drain junction at fast_hot). They belong to the comparator and are not
changed here.

Results
-------

These figures come from ``signoff sim signoff/dhasar.toml conversion --corner CORNER
--out build/sim/conv_... -j 2``, one corner at a time, on the extracted DAC array and the
schematic for the other blocks, with no mismatch, on commit b564d59 (typical and fast_hot)
and e444051 (slow_cold, the same bench). Processor time is the user and system time of the
whole ``signoff sim`` command, read with ``/usr/bin/time``, on a machine shared with other
work.

================================ ============ ============ ============
Figure                           typical      slow_cold    fast_hot
================================ ============ ============ ============
Codes read, nine inputs          all exact    all exact    all exact
``code_error_lsb``               0            0            0
``residue_error_lsb``            0.292        0.279        0.278
``vin_excursion_v``              0.373        0.324        0.487
``analog_power_uw``              11.26        8.29         17.56
``lowest_top_plate_v``           -0.275       -0.251       -0.292
``lv_pair_max_v``                2.128        2.038        2.203
``hv_pair_max_v``                3.033        2.777        3.281
``junction_forward_max_v``       1.220        1.244        1.142
Forward bias from the first      0.928        0.957        0.883
conversion on
``model_disagreement_codes``     0            0            0
Processor time (core-minutes)    13.5         13.1         13.8
Wall time (min)                  8.2          7.9          8.2
================================ ============ ============ ============

With the RC delay cells of the phase driver and the 1 us power-up edge, the same bench
gave the figures below on commit c4e5c5f (design runs, extracted DAC array, schematic for the
other blocks, no mismatch). Processor time here is the simulators' time that the bench logs,
and wall time the bench's own.

================================ ============ ============ ============
Figure                           typical      slow_cold    fast_hot
================================ ============ ============ ============
Codes read, nine inputs          all exact    all exact    all exact
``code_error_lsb``               0            0            0
``residue_error_lsb``            0.292        0.279        0.279
``vin_excursion_v``              0.390        0.391        0.496
``analog_power_uw``              16.47        11.27        28.61
``lowest_top_plate_v``           -0.274       -0.247       -0.290
``lv_pair_max_v``                1.854        1.642        2.078
``hv_pair_max_v``                3.033        2.772        3.280
``junction_forward_max_v``       0.665        0.639        0.758
Forward bias from the first      0.665        0.639        0.758
conversion on
``model_disagreement_codes``     0            0            0
Processor time (core-minutes)    18.5         18.1         15.6
Wall time (min)                  10.8         10.9         9.4
================================ ============ ============ ============

The analog power grew by 5.2 uW at typical, 3.0 uW at slow_cold and 11.1 uW at fast_hot,
because the RC delay cells charge their capacitors from VDD and their reading inverters
conduct from both rails while the slow node ramps (see the phase driver's notes). The largest
lv pair is now the comparator's clock delay at every corner (on CLKB), and the largest forward
bias is DAC1's plates after the EN drop at typical and slow_cold and the clock delay's CLKB at
fast_hot. At power-up the largest forward bias was 0.621 V at typical (the pump's output
PMOS) and 0.593 V at slow_cold (the well selector, VIN above VMAX at 325 ns), against 0.703 V
at fast_hot (see Power-up edge above).

The same bench on the schematic DAC array (``--schematic``, fast_hot, commit 146bec8) listed
508 devices (148 hv, 360 lv), because the extracted array splits the two-finger input gate
devices in two. It read all nine codes exact and gave 2.245 V for ``lv_pair_max_v``, on the
drain junction of XSWN on T1, 3.313 V for ``hv_pair_max_v`` and 1.205 V for
``junction_forward_max_v``, in 12.9 core-minutes.

The pin excursion and the lowest top plate now include the EN drop at VIN = 0, where VIN
went to -0.487 V and T2 to -0.292 V at fast_hot, against -0.395 V and -0.141 V over the nine
conversions alone. The lv and forward-bias rows are missed at every corner run, and the hv
row is met.

Processor time
--------------

Almost all of the bench's processor time is spent in the two conversion runs. The bench logs
the time used so far after each step. Before the device check (commit 658fec5 with only
these logs added), ``signoff sim`` at fast_hot took 923 s of processor time (15.4
core-minutes) and 9.2 minutes of wall time.

================================ ============ ============
Step, fast_hot (core-minutes)    Before       Now
================================ ============ ============
Trim search at typical           0.21         0.18
Buffer fit and set-up            0.02         0.02
Conversion runs                  14.66        13.19
Device scan and codes            0.01         0.02
Model agreement                  0.44         0.35
Whole command                    15.4         13.8
================================ ============ ============

The runs now solve with KLU. On the first 6.5 us of run 2 at fast_hot, two copies of the
same deck run side by side took 128.3 s with the default solver and 120.6 s with KLU, on the
same 14637 time points and within 14 nV of each other. The device check adds 0.53 us to each
run. The rest of the difference lies within the spread of a shared machine.

The runs are slow because ngspice lowers the truncation tolerance ``trtol`` from 7 to 1
once the deck holds XSPICE devices (the controller and its bridges), which every other
bench of the project runs at 7. With ``set xtrtol=7`` in the two decks of fast_hot, the runs
took 593 s instead of 791 s, on 37 to 40 % fewer time points, and the figures moved by at
most 0.005 LSB (residue), 0.02 uW (power), 5 mV (VIN excursion) and 2 mV (device figures).
The bench now sets ``xtrtol=7``, the tolerance of every other bench, because the step control
that it gives up moved no figure by more than those amounts. A design run at fast_hot on
commit bf41072 (hv isolation switches, device figures) with this setting (``signoff sim ... conversion --corner
fast_hot``, extracted array) then took 10.2 processor-minutes in its two runs and 10.9 in
all, with every code exact and the model agreeing.

Slow plate fall, HOLD and the sampling-phase shifter
----------------------------------------------------

These figures come from ``signoff sim signoff/dhasar.toml conversion --corner CORNER
--out build/sim/... -j 2``, one corner at a time, on the extracted DAC array and the
schematic for the other blocks, with the slow plate fall, HOLD and the sampling-phase shifter
of the sections above (working tree on commit 658fec5 with these changes). The run time is
that of the whole bench, trim search, buffer fit and model included, on a machine shared with
other work. Trim code 0 was found at typical.

=============================== ============ ============ ============
Figure                          typical      slow_cold    fast_hot
=============================== ============ ============ ============
Codes read, nine inputs         all exact    all exact    all exact
``code_error_lsb``              0            0            0
``residue_error_lsb``           0.292        0.279        0.277
``vin_excursion_v``             0.159        0.125        0.200
``analog_power_uw``             12.53        8.61         22.82
``input_path_hv_max_v``         2.970        2.708        3.214
``input_path_lv_max_v``         1.676        1.523        1.820
``lowest_top_plate_v``          -0.028       -0.024       -0.033
``lowest_rail_v``               2.334        2.105        2.556
``input_pair_vgd_v``            0.560        0.511        0.490
Run time (min)                  12.9         13.2         12.4
=============================== ============ ============ ============

Every code was exact at every corner, and the model agreed with the transistors on every code.
The residue error at slow_cold is the same as before the change (0.279 LSB). To check the
settling at slow_cold, V(T2) - V(T1) was read 1 ns and 6 ns before each decision of both runs.
It moved by at most 1.30 mV over those 5 ns (0.018 mV at fast_hot), against a quarter LSB of
2.1 mV at the pins, in the second bit clock of code 250. In that clock T1 and DAC1's plates
were within 0.1 mV of their final values 16 ns before the decision, and the movement was on
T2 while the comparator's gate GP, which shares charge with T2 through its isolation switch,
fell from 0.757 V to 0.611 V over the clock. DAC2's plates are not saved by the bench, so
their own settling at slow_cold was not read directly.

The power rose from 11.05 uW to 12.53 uW at typical (17.07 uW to 22.82 uW at fast_hot), within
the 20 uW of the specification. It was not broken down by block. The likely part is the plate
inverters, each of which conducts from VDD to VSS for a few ns while its slow input passes the
middle of the supply.

Earlier results
---------------

These figures come from ``signoff sim signoff/dhasar.toml conversion --corner CORNER
--out build/sim/... -j 3``, one corner at a time, on the extracted DAC array and the
schematic for the other blocks, on the working tree on commit e8195ce. The run time is that
of the whole bench, trim search and buffer fit included, on a machine shared with other
work.

=============================== ============ ============ ============
Figure                          typical      slow_cold    fast_hot
=============================== ============ ============ ============
Codes read, nine inputs         all exact    all exact    all exact
``code_error_lsb``              0            0            0
``residue_error_lsb``           0.292        0.279        0.278
``vin_excursion_v``             0.349        0.291        0.395
Edge of the excursion           PHS_H falls  PHS_H falls  PHS_H falls
``analog_power_uw``             11.05        8.23         17.07
``input_path_hv_max_v``         2.975        2.714        3.217
``input_path_lv_max_v``         1.709        1.560        1.850
``lowest_top_plate_v``          -0.129       -0.104       -0.141
``lowest_rail_v``               2.330        2.101        2.552
``input_pair_vgd_v``            0.557        0.511        0.490
Run time (min)                  7.1          7.6          8.1
=============================== ============ ============ ============

The trim code found at typical was 0 (offset 0.005 mV, step 0.591 mV), because the bench runs
without mismatch. The specification sets the power row at typical alone, and the other corners
are printed for review.

The same bench with a 1 ns print step, on the working tree on commit 72bf157, whose DAC array
has no well decoupling, gave the figures below in the same way.

=============================== ============ ============ ============
Figure                          typical      slow_cold    fast_hot
=============================== ============ ============ ============
``code_error_lsb``              0            0            0
``residue_error_lsb``           0.296        0.283        0.286
``vin_excursion_v``             0.367        0.306        0.418
``analog_power_uw``             10.92        8.04         17.04
``input_path_hv_max_v``         3.047        2.804        3.288
``input_path_lv_max_v``         1.728        1.566        1.883
Run time (min)                  7.1          6.3          6.7
=============================== ============ ============ ============

Before the split, the bench as committed, with all nine inputs in one ngspice run, took
13.9 min at typical on the extracted array of commit 72bf157, against 7.1 min for the split
bench on the same array.

Mismatch
--------

``make mismatch`` ran this bench at typical on four mismatch samples, each trimmed by the
bench itself, on commit 787c0eb (extracted DAC array, schematic for the other blocks). Its
table is the generated document "Whole circuit under mismatch". Samples 1 to 3 read all nine codes
exact, with residue errors of 0.19 to 0.26 LSB. Sample 4, whose comparator offset before trim
was -2.957 mV (trim code 5), read code 128 as 129 and code 250 as 251. That is a code error of
1 LSB, which still meets the conversion row of at most 1 LSB.

The residue figure does not show these two errors. Read from the top-plate difference before
the last decision, the input of code 128 sat 0.141 LSB from its centre and that of code 250
0.108 LSB from its, so each last residue was more than a third of an LSB step on the side of
the intended code, and the comparator decided against it. ``residue_error_lsb`` gives where
the input lies on the array's own scale, and a decision against the residue shows only as a
code error.

The cause lies in the bench under mismatch, not in the converter. The kit draws each device's
mismatch in the order that ngspice expands the netlist, so the comparator of the whole circuit
and the comparator of the offset deck, in which the bench sets the trim code, get different
draws for the same seed. The bench therefore trims sample 4 for another comparator. The
comparator's offset in the whole circuit can be read back from its own decisions: with the
gate difference just before each evaluation (``v(xtop.xcmp.gp) - v(xtop.xcmp.gn)``, which
already holds the trim) and the bit that each evaluation gave, sample 4 decided as a comparator
with an offset between -4.67 and -4.31 mV, against -2.96 mV in the offset deck. Samples 1 to 3
gave ranges that hold their offset-deck figures. A rerun of sample 4's third run (codes 128 and
250, same netlist and seed) with trim code 8, which suits -4.5 mV, read both codes right.
The real-number model with the block parameters of the model bench's typical sample 4 reads all
nine inputs right with its own trim code, and reads codes 128 and 250 one high with the trim left
off, which is the same pattern.

A part on silicon is trimmed from its own measured offset, so this applies only to the bench.
Under mismatch, treat a code error of the conversion bench whose last residues lie on the side
of the intended code as a trim set for another draw. The ``offset`` and ``isolation`` benches
each keep one deck for every corner, so their typical and corner runs share their draws.

Failures met
------------

Stall at the ff_hot_low crossing
   In ``make crossings`` on commit fc4dc6d the run at ff_hot_low (ff, 1.08 V, 85 C) stopped
   at 10.30 us, on a falling CLK edge during the 1 MS/s conversions, with "timestep too small,
   trouble with node clk", and the bench gave no figure. A copy of the deck with ``itl4=100``
   stopped at the same time. The other seven crossings and the three corners of CI ran. The
   cause is not found; the CLK pin now also drives the pump's halved clock inverter and the
   rppd delay of its phase B. It stays an open item.

Timestep too small on a CLK edge
   The first split runs, with the buffer's edges on every pin, stopped with "timestep too
   small" on a rising CLK edge: at 3.05 us on the schematic array, and at 2.45 us, 3.05 us
   or 6.15 us on the extracted array, with a different node named each time. It happened
   whenever the controller was clocked from a CLK edge of 100 ps or less: from the source
   ahead of the pin resistor (five runs failed), or from the pin through the 0.5 ns filter
   (three runs failed). A 200 Ohm pin resistor, a plain resistor in place of the bench
   switch and a current source in place of the sensor's voltage source each failed the same
   way. Runs with 1 ns CLK edges, or with the controller clocked from a separate copy of CLK
   with 1 ns edges, finished. The bench now clocks the controller from that copy. The cause
   inside ngspice was not found.

Timestep too small at the first time point
   With the well decoupling of commit e8195ce in the DAC array, run 1 at fast_hot stopped
   with "timestep too small" at 10 ps, the first time point. The print step, which also sets the first time
   step, was 1 ns. It is now 10 ps, and every run at every corner starts.

Duplicate device name
   The pin resistor of SLOW_SAMPLE was first called ``RSLOW``, which is also the sensor's
   35 kOhm resistor, and ngspice stopped with "device already exists". The pin sources and
   resistors are now named ``VPIN_`` and ``RPIN_`` with the pin.

PHZ closing on falling plates
   With the slow plate drive and PHZ still at D3, the zero switches closed about 1.5 ns after
   the plates began to fall, held the top plates at VSS and let the rest of the fall pull them
   to -0.134 V at fast_hot (short run, ideal phases and rail). PHZ now closes D2 + D3 after the
   zero clock starts.

Plate drive input coupling
   The first slow plate drive had one PMOS, 0.15 um wide and 2 um long, from VDD to PB. In the
   bench at fast_hot PB went to -0.081 V and VDD + 0.068 V (1.397 V on the plate inverters'
   gate pairs). With the long PMOS moved to the output side of a minimum switch, with its gate
   on VSS, PB stayed below VDD + 0.014 V but still went to -0.090 V at the start of each rise.
   The cause was not isolated. With the long PMOS on the VDD side of the
   switch, PB stays within -0.022 V and VDD + 0.019 V.

HOLD at power-up
   The first HOLD was PHC_H seen open, with its rising edge delayed by D3. At power-up the
   doubled rail is still low, so PHC_H reads open: DAC2's plates rose, PHZ stayed open, and
   when the rail came up DAC2's plates fell with the top plates floating, to -0.146 V in the
   bench at fast_hot. HOLD now also needs sampling to have started, so it stays low at power-up.

Shorter D1
   D1 was cut to about 1.9 ns (L = 5.5 um) to give the slower PHS_H fall more room. At the start
   of sampling PHS_H then began to close 0.16 ns after PHC_H had opened at fast_hot, against
   1.1 ns before (short runs), so D1 was restored and D3 lengthened instead.

Sampling shifter not in the netlist
   The sampling-phase shifter was first written into the level shifter's file, and the bench
   stopped with "unknown subckt", because signoff takes only the listed cell and what it
   instantiates from each file. It is now the cell ``sample_shifter`` with its own file, listed
   in the configuration.

Earlier design notes
--------------------

Operating point
   The first whole-circuit run stopped at time zero, because neither gmin nor source stepping
   found an operating point for the charge pump, and the transient fallback then ran into
   "timestep too small" at the bench's source switch. The run starts with every capacitor
   empty (``uic``), which is also the real power-up of the doubled rail from 0 V. The
   controller holds the zero state through reset, so the latches settle before the first
   conversion.

Time step
   With a print step of 0.1 ns, ngspice capped its internal step at 0.1 ns, and the start-up
   file that the offset search copies from the kit left ngspice on two threads. That run
   reached only 7 us of 17 in 14 minutes. Every run writes its own start-up file with one
   thread and caps the step at 2 ns, which the clock and switch edges refine anyway.

Comparator kickback on the top plates
   The first whole-circuit run at typical read codes 102, 153, 204 and 128 one code high and
   code 250 two codes high, while the held top-plate difference matched g (VIN - VDD) within
   0.1 LSB at every bit. At the start of each evaluation both top plates fell by about 30 mV
   as the input pair took its channel charge, but by different amounts, and the difference
   jumped by up to 9 mV within the first nanosecond, in a direction that depended on the
   code. DAC1's plates are driven through hv reference gates and DAC2's were driven by bare
   inverters, and within each DAC a plate at VDD is driven through a weaker path than a plate
   at VSS.

   Copying DAC1's plate circuit onto DAC2 changed which codes failed but not how many. In a
   short run of the array and comparator with ideal phases, 12 of 19 code centres still gave
   a wrong decision. Isolating the comparator's gates from the top plates during evaluation,
   with lv NMOS switches onto matched 55 fF capacitors, brought that run to 23 of 23 at
   typical, slow_cold and fast_hot. Without the local capacitors the gates sagged under the
   pair's own channel charge and 17 of 19 codes failed, and 38 fF already passed.

Results of commit 7127cea
   The CI run of commit 7127cea, on the schematic array and as one run with ideal 1 ns pin
   edges, read all nine codes exact at every corner, with 10.59 uW at typical (7.59 uW at
   slow_cold, 17.57 uW at fast_hot). Each corner took about 14 minutes on one core.
