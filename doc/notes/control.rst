Conversion control and phase driver
===================================

The conversion is sequenced by ``sar_control``, a synthesisable SystemVerilog
controller, and its outputs reach the analog blocks through ``phase_driver``.
The phase driver buffers every signal at VDD level and sets the order in which
the signals of one clock edge take effect.

Controller
----------

Every output is a register that changes on the rising edge of CLK. ``rst_n`` is
asynchronous and active low, and it clears every register. A conversion is one
zero clock, one or eight sample clocks, and eight bit clocks.

=========== ===== ================================================
Port        Width Function
=========== ===== ================================================
clk         1     10 MHz clock
rst_n       1     asynchronous reset, active low
en          1     converts continuously while high
slow_sample 1     0 samples for 1 clock, 1 for 8 clocks
decision    1     comparator result, 1 when V(T2) > V(T1)
phi_z       1     zero switches
phi_s       1     sampling gates
phi_c       1     DAC1 reference gates
phi_ser     1     series switch
comp_en     1     comparator clock enable
trim_en     1     comparator trim applied
dac1        12    DAC1 plate levels, 1 is VDD
dac2        12    DAC2 plate levels, 1 is VDD
data        8     last result, straight binary
done        1     high for one clock each time ``data`` is loaded
=========== ===== ================================================

The outputs in each phase are listed below. Plate bits are ordered m4 m2 m1 mt
a4 a2 a1 s8 s4 s2 s1 sd, most significant first.

========== ===== ===== ===== ======= ======= ======= ================ ================
Phase      phi_z phi_s phi_c phi_ser comp_en trim_en dac1             dac2
========== ===== ===== ===== ======= ======= ======= ================ ================
zero       1     0     1     1       0       0       000000000000     000000000000
sample     0     1     0     1       0       0       000000000000     111111111111
hold, bits 0     0     1     0       1       1       000011111111     111100000000
========== ===== ===== ===== ======= ======= ======= ================ ================

The hold pattern is applied on the edge that ends sampling. The comparator
evaluates while CLK is low, and the next rising edge registers ``decision``.
The first three decisions after the MSB each move one split capacitor. When the
decision is 0, a4 (then a2, a1) of DAC1 falls and the same capacitor of DAC2
rises. When it is 1, m4 (then m2, m1) of DAC1 rises and that of DAC2 falls. The
next four decisions move the fine level f by 8, 4, 2 and 1, down when the
decision is 0. DAC1's {mt, s8, s4, s2, s1} is the 5-bit binary code of 15 + f,
which is the rule mt = 0 and s = 15 + f for f <= 0, and mt = 1 and s = f - 1 for
f > 0. Outside zero, DAC2 is the bitwise complement of DAC1, so its fine code is
16 - f and the sum of both DACs' weights stays at 32 Cu.

The edge that registers the eighth decision loads ``data``, raises ``done`` for
one clock and starts the next zero clock. A conversion is 10 clocks (1 MS/s) or
17 clocks (588.2 kS/s). ``slow_sample`` is read on the edge that starts
sampling, so a change during a conversion takes effect at the next one.

The controller stays in zero while ``rst_n`` is low, while ``en`` is low, and
for the 50 clocks after ``rst_n`` rises, so the first sample starts on the 51st
rising edge after the release. If ``en`` falls during a conversion, the
controller returns to zero on the next edge and neither ``data`` nor ``done``
changes. Only one register bit (the LSB of the start-up counter) changes on the
first edge after the reset release, so a release close to an edge can only add
one clock of waiting.

Yosys (``read_slang``, ``synth``) maps the controller to 65 flip-flops with
asynchronous reset and no latches.

Testbench
---------

``tests/test_sar_control.py`` runs the Icarus testbench in
``tests/sar_control_tb.sv``. It fails when ``iverilog``, ``vvp`` or ``ngspice``
is missing. The testbench drives the controller with an ideal comparator that
computes the top-plate difference in the charge domain,

    V(T2) - V(T1) = VIN - VDD + (W2 - W1) / 256 * VDD

where W1 and W2 are the plate weights in Cu/16 (m4 m2 m1 mt a4 a2 a1 = 64 32 16
16 64 32 16, s8 s4 s2 s1 sd = 8 4 2 1 1). The gain g = Cv/(Cv + Cp) scales every
term alike and is left out. VIN is held from the falling edge of ``phi_s``.

The testbench checks the following on every clock:

* every output is one of the three phase patterns above;
* the phases come in order, with sampling of exactly 1 or 8 clocks as
  ``slow_sample`` was on the edge that started it, and exactly 8 bit clocks;
* the hold pattern, a constant W1 + W2 = 256 through the bit clocks, DAC2 as the
  complement of DAC1, sd held, and no split capacitor switched back;
* ``done`` exactly on the first clock after each conversion, with ``data`` equal
  to the ideal code of the held input.

It then runs these cases:

* no output is unknown right after ``rst_n`` falls with the clock stopped, nor
  during reset with the clock running;
* the first sample starts 51 edges after the reset release;
* every code from 0 to 255 at its centre and 0.02 LSB on both sides of every
  threshold, at 1 MS/s and at 588.2 kS/s (2,300 conversions, no miss);
* 100 conversions of a constant input at the centre of code 128, with
  ``done`` on each one;
* ``slow_sample`` changed during sampling, in both directions;
* ``en`` dropped during a conversion, and ``rst_n`` pulsed during a conversion.

Two planted faults are applied to a copy of the controller by the same test,
and the testbench must fail on each: the split step sent to the wrong array
(``tests/faults``, also a sign-off fault) and ``done`` raised only when ``data``
changes (``tests/cases``).

Logic bench and reset test
--------------------------

The ``logic`` bench (``benches/logic.py``) runs the controller around the
real-number model in Icarus, with ideal block parameters (exact units, no
offset, no comparator noise, kT/C noise on). ``benches/logic_tb.sv`` predicts
the phase of every clock and checks every output in the middle of each clock:
the phase sequence and the rules between the phases, the hold pattern, unknown
outputs, ``done`` one clock long and exactly 10 or 17 clocks apart, ``data``
loaded on ``done`` and held between, and each code against the input held when
``phi_ser`` falls. It converts every code centre at 1 MS/s and 14 codes at
588.2 kS/s, a constant input at both rates, changes of ``slow_sample`` during
sampling and during the bit clocks, ``en`` dropped during the bit clocks, during
slow sampling and for one clock, and ``rst_n`` asserted during the bit clocks
and for less than a clock. Every wait gives up after 40 clocks and counts a
failure, and the run stops with ``$fatal`` after 30,000 clocks. It prints
``failures``.

``benches/reset_tb.sv`` asserts ``rst_n`` with every other input unknown, then
toggles the clock and inputs through 0, 1 and X during reset, releases it with
``en`` low and asserts it again in a conversion on an unknown decision. It
counts each of the 39 output bits that is ever X or Z after reset and prints
``unknown_outputs``. A planted case in ``tests/cases`` that leaves ``trim_en``
out of the reset must give exactly 1.

OpenROAD flow
-------------

``benches/flow.py`` runs the kit's stock OpenROAD flow on ``sar_control`` with
the settings in ``flow/sar_control``, repairs and times it at the slow and fast
Liberty corners (1.08 V 125 C and 1.32 V -40 C) with a 5 % derate on cells and
wires, and reads from the routed layout the worst setup and hold slack, the
route, antenna and unrouted-net violations, and the power at the typical
corner. The activity for the power comes from a gate-level run of the
synthesised netlist through 100 conversions at 1 MS/s with pseudo-random
decisions.

====================================== ======= ==================================================================
Port                                   Budget  Reason
====================================== ======= ==================================================================
``decision``                           55 ns   the comparator decides after CLK falls and holds while CLK is high
``en``, ``slow_sample``, ``rst_n``     50 ns   from registers of the chip's logic on the same clock
phase outputs                          10 ns   valid 10 ns after the edge, so the phase driver and DAC settle
``data``, ``done``                     50 ns   taken by the chip's registers at the next edge
====================================== ======= ==================================================================

The outputs are budgeted from the CLK pin, not from the clock tree, because the
comparator and the phase driver take CLK at the pin. The assertion of ``rst_n``
is a false path, and its release keeps recovery and removal timed.

In the CI run of commit c49d792 the routed controller had 8.469 ns of setup
slack (slow corner, a phase output), 0.116 ns of hold slack (fast corner, ``en``
into the phase register), no violation, and drew 67.6 uW at 1 MS/s. Most of that
power is the clock: the 65 flip-flops take 43 uW and the clock tree 14 uW,
because the clock runs at 10 MHz whatever the conversion rate. The clock buffers
were limited to ``buf_1`` to ``buf_4``, which took the power from 76 uW to
68 uW, and ``CTS_BUF_DISTANCE`` of 50 um gives the root a level of its own under
the Liberty fanout limit of 8.

d_cosim
-------

The wrapper ``benches/cosim/sar_control_cosim.sv`` has one input vector
{clk, rst_n, en, slow_sample, decision}. The outputs {data[7:0], done, phi_z,
phi_s, phi_c, phi_ser, comp_en, trim_en, dac1[11:0], dac2[11:0]} are 39 bits,
which is more than the Icarus shim of d_cosim carries in one port. The wrapper
therefore splits them into two ports (``phases``, 15 bits, and ``plates``, 24
bits). In the netlist they still form one output vector in the order above,
because the shim fills the ports in declaration order, each from its most
significant bit.

Compile the wrapper with the controller:

.. code-block:: sh

   iverilog -g2012 -o build/sar_control.vvp benches/cosim/sar_control_cosim.sv rtl/sar_control.sv

The lines below worked in ngspice 45 with Icarus 13. Give ``sim_args`` the
path of the compiled file as seen from the run folder. The d_cosim output delay
defaults to 1 ns and is set to 0.3 ns, about the clock-to-output delay of a
flip-flop. The bridges' delays and edges are set explicitly.

.. code-block:: spice

   aclk [CLK RST_N EN SLOW_SAMPLE DEC] [clk_d rst_n_d en_d slow_d dec_d] to_digital
   .model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
   acontrol [clk_d rst_n_d en_d slow_d dec_d]
   + [d7 d6 d5 d4 d3 d2 d1 d0 done phi_z phi_s phi_c phi_ser comp_en trim_en
   +  c1_11 c1_10 c1_9 c1_8 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
   +  c2_11 c2_10 c2_9 c2_8 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0] control
   .model control d_cosim simulation="ivlng" sim_args=["sar_control.vvp"] delay=0.3n
   aout [phi_z phi_s phi_c phi_ser comp_en trim_en c1_11 ... c2_0]
   + [PHI_Z_V PHI_S_V PHI_C_V PHI_SER_V COMP_EN_V TRIM_EN_V C1_11_V ... C2_0_V] to_analog
   .model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
   + t_rise=0.2n t_fall=0.2n
   * one 2 kOhm resistor from each bridge output to its phase_driver input

Write out every node in place of ``...``. ``{vdd}`` is the corner's supply as
a ``.param``, and ngspice 45 takes the expressions in these ``.model`` lines. Hold
``RST_N`` low over the first clocks, because the digital side can see an extra
clock edge at time zero.

``test_cosim_bit_order`` checks these lines without the PDK. An ideal
comparator in the deck converts the centre of code 178 (10110010, which reads
77 when the bit order is reversed), and the test checks the code, the first
sample 51 edges after reset and ``done`` nine clocks later.

The whole chain was run once at typical: the PULSE clock at 10 MHz through
``adc_bridge``, the controller in d_cosim, ``dac_bridge`` and 2 kOhm into the
phase driver with its loads, and an ideal comparator on the bridge levels in
place of the real one (schematic, ngspice 45). The conversion of the centre of
code 178 read 178, and its edges fell as below, in ns after the rising CLK edge.

=========================== ===================================================
Clock                       Events
=========================== ===================================================
first sample (5450 ns)      PHZ opens 0.9, PHC_H opens 2.8, PHS_H closes 4.7,
                            DAC2 plate inputs 6.2
hold (5550 ns)              PHSER_H opens 2.7, PHS_H opens 5.7, plate inputs
                            5.8 to 6.2, TRIMEN 6.1, PHC_H closes 8.6
bit clocks                  plate inputs 5.8 to 6.2, CLKC rises 0.33 after CLK
                            falls and falls 0.36 after CLK rises
zero (6350 ns)              ``done`` 0.5, PHSER_H closes 1.6, plate inputs 5.8,
                            PHZ closes 7.7
=========================== ===================================================

Phase driver
------------

Each delay cell is an RC stage. An inverter (NMOS 0.3 um, PMOS 0.8 um) drives an
``rppd`` poly resistor, 0.5 um wide, into two gate capacitors on the slow node (an
NMOS to VSS and a PMOS to VDD, each 2 x 2 um), and a second inverter (NMOS 0.4 um,
PMOS 0.45 um) reads the slow node. The resistor is 86 um long for D1, 148 um for D2
and 200 um for D3. No gate on the slow node switches, and the resistor keeps the
capacitors off the first inverter, so every node of the cell stays within a few tens
of millivolts of the rails. ``rppd`` moves 10 % over the kit's corners and little
with temperature. Most of the delay's growth at slow_cold comes from the reading
inverter, which at 1.08 V and -20 C needs its input well past VDD/2 before it
switches.

========= ========================================== ===============================================
Output    Path                                       Delay
========= ========================================== ===============================================
PHSER     two inverters                              none, both edges
PHS       D1 cell, buffer                            D1, both edges
P1B       D2 cell, NOR, inverter, plate drive        D2, both edges, inverted, slow rising edge
P2B       as P1B, with HOLD on the NOR               D2, and the plate falls only once HOLD is low
TRIMEN    D2 cell, buffer                            D2, both edges
PHC       D3 cell into a NAND                        D3 on the rising edge, falling edge immediate
PHZ       D2 and D3 cells into a                     D2 + D3 on the rising edge, and D3 after HOLD
          three-input NAND                           falls, falling edge immediate
HOLD      PHC_H through an hv inverter, and PHS      from D1 + D2 after sampling starts until PHC_H
          through D2 and D3 cells                    is closed, at most D1 + D2 + D3 after it ends
CLKC      NOR of CLK and !COMP_EN                    CLK low and enabled
========= ========================================== ===============================================

The plate drive (``pd_plate_drive``) pulls PB down as fast as before, through a
0.5 um NMOS, but raises it through a minimum PMOS switch behind a PMOS 0.15 um
wide and 2 um long whose gate is on VSS, so PB rises over about 8 ns at
fast_hot. The long device sits on the VDD side, where neither the input edge
nor its channel charge reaches PB. The plate inverter's NMOS then turns on
slowly and its plate falls over about 2 ns instead of 0.3 ns. Both DACs use the
same gates (DAC1's HOLD input is tied to VSS), so their plate timing stays the
same. Only falling plates are slowed. In the bit clock of the whole-circuit
bench at slow_cold in which the top-plate difference moved most before the
decision, DAC1's plates were within 0.1 mV of their final values 16 ns before
the comparator decided.

PHZ closes D2 + D3 after the zero clock starts, after the slow plates have
reached VSS. The zero switches hold the top plates at VSS, so a PHZ that closes
while the plates are still falling pulls the top plates below VSS.

PHC_H is the one input of the phase driver from the doubled-rail side. An hv
inverter on VDD (``XCN``, ``XCP``) reads it after its level shifter, so no thin
oxide sees the doubled rail. HOLD rises D1 + D2 after sampling starts and falls
once PHC_H is closed. It keeps DAC2's plates up, and PHZ open
for D3 more, until DAC1's reference gates hold DAC1's plates. After an ordinary
conversion PHC_H is already closed, HOLD stays low, and the zero clock runs as
before. HOLD also falls D1 + D2 + D3 after sampling ends whatever PHC_H does, so
DAC2's plates are never held up for long. At power-up PHI_S is low, so HOLD
stays low while the doubled rail is still starting.

CLK reaches the NOR directly while COMP_EN passes an inverter first, so an
enable that changes just after the rising CLK edge cannot make a clock pulse.
The estimated wire loads (10 fF on each P1B and P2B, 20 fF on PHZ, 10 fF on PHC,
TRIMEN, CLKC and HOLD, 5 fF on PHS and PHSER) are inside the subcircuit.

The delay and gap tables below were measured on the phase driver before the
slow plate drive, HOLD, the D2 + D3 path of PHZ and the longer D3 (then L = 11 um,
6.7 ns at typical, now about 9 ns) were added, so D3, the PHZ row and the gaps at the end of
sampling and the start of zero no longer hold. The edges of the present phase
driver in the whole circuit are given in "Whole-circuit conversion bench",
sections "VIN kickback" and "Zero and the end of sampling".

The delays and gaps below were measured with the long-channel delay cells that
the RC cells replaced (see Delay stages kicked past the rails), and they have not
been rerun with the RC cells. They come from the schematic with those wire loads,
in a transient run at each corner in which the phase driver drives the real level
shifters (100 fF on each shifter output), one DAC1 or DAC2 plate inverter on each plate
output, the four zero switches, two trim zero switches and 30 fF of comparator
clock. The inputs switch 0.3 ns after the CLK edge with 0.2 ns edges. Times are
in ns from the input's 50 % crossing to the output's 50 % crossing (VDD2X/2
after a level shifter).

================================== =========== =========== ===========
Delay (ns)                         typical     slow_cold   fast_hot
================================== =========== =========== ===========
PHSER, rise / fall                 0.13 / 0.17 0.19 / 0.25 0.09 / 0.13
D1 (PHS), rise / fall              2.96 / 2.90 3.58 / 3.62 2.78 / 2.63
D2 (P1B, P2B), input rise / fall   5.25 / 4.92 6.30 / 6.11 4.96 / 4.48
D2 (TRIMEN), rise / fall           5.14 / 4.87 6.12 / 5.95 4.88 / 4.47
D3 (PHC / PHZ), rise               6.66 / 6.69 7.87 / 7.92 6.34 / 6.37
PHZ / PHC, fall                    0.24 / 0.21 0.35 / 0.31 0.17 / 0.16
CLKC after CLK, rise / fall        0.23 / 0.26 0.37 / 0.41 0.16 / 0.19
Level shifter L, rise / fall       0.93 / 1.99 1.60 / 2.74 0.69 / 1.74
================================== =========== =========== ===========

The gaps that the sequence needs, taken between the switch gates after the
level shifters and the plate inverter inputs, are these:

================================================ ======= ========= ========
Gap (ns)                                         typical slow_cold fast_hot
================================================ ======= ========= ========
sample start: PHS_H closes after PHC_H opens     1.68    2.11      1.57
sample start: DAC2 plates after PHZ opens        5.01    5.93      4.78
sample end: PHS_H opens after PHSER_H opens      2.73    3.38      2.50
sample end: first plate after PHSER_H opens      2.75    3.11      2.60
sample end: PHC_H closes after PHS_H opens       2.73    3.16      2.68
zero start: first plate after PHSER_H closes     3.85    4.31      3.69
zero start: PHZ closes after the last plate      1.77    1.81      1.89
D2 - D1, worst edges                             1.91    2.33      1.69
D3 - D2, worst edges                             1.41    1.57      1.37
================================================ ======= ========= ========

Every gap is at least 1.37 ns at every corner. D3 is at most 7.9 ns at
slow_cold, and PHC_H closes 9.5 ns after the input edge there, which leaves
about 40 ns of the 50 ns CLK-high time for DAC1 to settle at hold. CLKC stayed
below 1 mV through zero, sampling and the first half of the hold clock at every
corner.

Note that the level shifter's falling edge is about 1 ns slower than its
rising edge, and D1 is set by that. At the start of sampling, PHC opens through
the slow falling edge while PHS closes through the fast rising edge. The DAC1
plate inverters may move before PHS_H opens (by up to 0.27 ns at slow_cold),
which is harmless because their reference gates are still open.

In the d_cosim run at typical (ngspice through d_cosim into the phase driver
with the loads above and the long-channel delay cells, schematic), one conversion
of the centre of code 178 read 178. The phase driver drew 2.0 uW from VDD over that 1 MS/s conversion,
including the charge of its loads and wire estimates, against its share of
2 uW in the power budget. It drew 0.012 uW while idle in zero. Most of the
power goes into the loads (24 plate inputs with their wire, and 40 fF of
comparator clock switching 8 times a conversion). Other codes switch a
different number of plates, so the figure moves by some tenths of a uW with
the code. Power was not run at the other corners.

The first stage of each long-channel delay cell presented 40 to 50 fF of gate
to the controller's output, and that charge was drawn from the logic supply. The
first inverter of an RC cell presents about 2 fF.

RC delay cells
~~~~~~~~~~~~~~

``benches/delay_cell.sp`` runs each delay cell with its real load: D1 into the
sampling path's inverter and output stage, D2 inside one plate output with 3 fF
for the plate inverter, and D3 inside the late-rise NAND of PHC with 10 fF. Each
input is driven through 2 kOhm with 0.1 ns edges. It is run with its own
configuration, which CI does not read:

.. code-block:: sh

   signoff sim signoff/design/delay_cell.toml delay_cell --corner typical --out build/sim/delay_typical -j 1

The table gives the delays from the input's half swing to the cell output's, and
the furthest that any node of the three cells (the first inverter's output, the
slow node and the cell output) went outside VSS to VDD (schematic, no mismatch,
design runs of commit 73436e5).

================================= ============= ============= =============
Delay cell, rise / fall           typical       slow_cold     fast_hot
================================= ============= ============= =============
D1 (ns)                           2.99 / 2.93   3.34 / 3.36   3.00 / 2.71
D2 (ns)                           5.22 / 5.11   5.85 / 5.86   5.19 / 4.74
D3 (ns)                           6.93 / 6.76   7.33 / 7.46   6.98 / 6.34
Change from typical (%)                         +6 to +15     -7 to +1
D2 - D1, worst edges (ns)         2.11          2.49          1.74
D3 rise - D2, worst edges (ns)    1.71          1.47          1.78
Furthest above VDD (mV)           32            53            21
Furthest below VSS (mV)           25            43            18
================================= ============= ============= =============

The furthest excursions are on the first inverter's output, kicked through its
own gate-drain capacitance by the input edge. The long-channel cells' slow nodes
went 0.88 V above VDD and 0.86 V below VSS at fast_hot. Only D3's rising edge is
used, because the NAND passes a falling input at once. At typical each delay is
within 0.3 ns of the long-channel cells' delays in the tables above, which were
taken one or two gates further on, at the phase driver's outputs. At slow_cold D1
is up to 0.26 ns shorter than PHS was, so the start-of-sampling gap between PHC_H
opening and PHS_H closing stays above about 1.85 ns (2.11 ns before). That is an
estimate from the cell's delay, because the gaps were not rerun with the whole
phase driver.

In the conversion bench (extracted DAC array, schematic for the other blocks,
no mismatch, design runs of commit c4e5c5f with the 1 us power-up edge) all nine
codes were exact at every corner, and the model agreed on every code.
The table gives the device figures of the phase driver over both runs of each
corner. The bench now logs the phase driver's rows as block ``xtop.xpd``, and a
rerun at fast_hot on commit a872868, which added that log, gave the same figures. For
typical and slow_cold, and for the delay cells alone, they were read from the
runs' raw files with ``stress.worst`` and ``stress.forward`` on those devices
alone, by a short script that is not kept. The long-channel cells gave 2.203 V and
0.883 V at fast_hot.

================================== ============= ============= =============
Phase driver devices               typical       slow_cold     fast_hot
================================== ============= ============= =============
Delay cells (168), lv pair         1.264 V       1.158 V       1.369 V
Delay cells, forward bias          0.064 V       0.078 V       0.055 V
Phase driver (250), lv pair        1.386 V       1.277 V       1.449 V
Phase driver, forward bias         0.312 V       0.284 V       0.299 V
================================== ============= ============= =============

The delay cells' largest pair at every corner is XS1's first NMOS, whose drain
(the first inverter's output) is kicked above VDD by the controller's edge (49 mV
at fast_hot, 78 mV at slow_cold). Note that the lv row's 1.32 V equals VDD at fast_hot, so
any kick of an inverter output above VDD counts against it. The rest of the phase
driver's figures are on the PMOS stack of the comparator-clock NOR (XK2), whose
inputs are the pin CLK and the enable, and its forward bias is during power-up
(150 ns to 450 ns). XK2 is not a delay cell.

The RC cells draw their capacitor charge from VDD, where the long-channel cells
took the gate charge of their first stage from the controller's outputs. In a
design run of one D2 cell with a 100 ns input period (not kept as a bench) a cycle
took 135 fJ into the first inverter and the capacitors and 39 fJ of crossing
current in the reading inverter at typical, and 179 fJ and 196 fJ at fast_hot,
where the reading inverter conducts from both rails over most of the slow ramp.
The conversion bench's analog power rose from 11.26 uW to 16.47 uW at typical,
within the 20 uW row, from 8.29 uW to 11.27 uW at slow_cold and from 17.56 uW to
28.61 uW at fast_hot. A current limit
in the reading inverter (long devices with their gates on the rails) cut its
crossing current at fast_hot to about a third in a design run, at the cost of a
retuned cell, and is not used yet. The resistors take 2093 um2 of poly and the
gate capacitors 224 um2 in all (``doc/area.md``).

Stacked gates and kicked nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The inner node of a stack is held only while a device above or below it conducts.
When the gate of a lower device falls while every device above it is already off,
its channel charge and overlap have nowhere to go but the floating node, which is
pushed below VSS. Each NMOS stack therefore takes on its top device, next to the
output, the input that falls last, and on its bottom device the input that falls
first. The stack node then follows the output up while the inputs fall, and it is
pinned to VSS while they rise.

========= ============================================ ===============================
Gate      Inputs, top to bottom                        Order of the falling edges
========= ============================================ ===============================
XZ4       ZDEL, RELEASED, PHI_Z                        PHI_Z, RELEASED about 9 ns
                                                       later, ZDEL at D2 + D3
late rise DELAYED, IN                                  IN, DELAYED at D3
XH3       SN23, SN2                                    SN2, SN23 at D3
XH4       SAMPLED, CLOSEDB                             CLOSEDB at the hold step,
                                                       SAMPLED at D1 + D2 + D3
========= ============================================ ===============================

The PMOS stack of the comparator-clock NOR (``pd_clock_nor``) takes CLK next to
its output, so that its inner node follows CLKN while the enable is low. CLK and
the enable still rise together at the end of the bit clocks, so the inner node
carries a gate capacitor (lv NMOS, 1 x 1 um). It sits at VDD through the bit
clocks, so the capacitor takes no charge from the clock.

CLOSEDB, the output of the hv inverter that reads PHC_H, sees the whole doubled
rail through the gates of XCN and XCP and has little capacitance of its own. Two
lv gate capacitors (1 x 1 um, one to each rail) hold it. They add about 0.6 ns
to the fall of HOLD after PHC_H closes (fast_hot).

The figures below come from a design deck that is not kept as a bench: the whole
analog part with the DAC array as its schematic, the controller's outputs as
piecewise-linear sources through 2 kOhm with 0.15 ns edges, the 1 us supply ramp
with VIN following it to 2 VDD and the pump starting from zero, one conversion at
VIN near 0 from 3.05 us, and an 8-clock sample at 2 VDD cut short by a return to
zero at 4.45 us (no mismatch). The table gives the worst lv pair and the largest
forward bias over the phase driver's devices for the whole run, and the forward
bias again from 2 us on, after the supply ramp.

================================= ============= ============= ============= =============
Phase driver, design deck         fast_hot      fast_hot      slow_cold     slow_cold
                                  before        after         before        after
================================= ============= ============= ============= =============
Worst lv pair (V)                 1.556         1.398         1.486         1.209
Largest forward bias (V)          0.303         0.150         0.413         0.198
Largest forward bias after 2 us   0.238         0.078         0.413         0.057
================================= ============= ============= ============= =============

At typical the design deck read 1.530 V and 0.332 V before the change (both on
XZ4), and 1.284 V and 0.178 V after it (0.080 V from 2 us on).

Before the change the worst pair was XZ4 between ZB and MID1, 14 ns into sampling,
and the largest forward bias was on XZ4's MID2 (0.413 V at slow_cold) or on the
clock NOR's stack node at power-up (0.303 V at fast_hot). After it the worst pair
is HOLD 78 mV above VDD on a plate NOR (fast_hot), and the largest forward bias
is CLKN 0.15 to 0.2 V below VSS at 100 ns, while VDD is still near 0.1 V and the
CLK pin already swings the whole supply. That is a property of the testbench's
pins rather than of the gate. Inputs that step to the full supply before VDD has
risen also kick SERB 0.12 V above VDD in the first nanosecond. XH4's stack node
still dips 0.13 V below VSS at the first sample at slow_cold, after PHC_H has
risen with the doubled rail at power-up while SAMPLED was low.

The phase driver's edges moved by at most 0.1 ns, except HOLD's fall and the
DAC2 plate outputs that follow it (0.6 ns later at fast_hot) and PHZ in a zero
that follows sampling directly (0.7 ns later at fast_hot).

In the conversion bench at fast_hot (``signoff sim signoff/dhasar.toml conversion
--corner fast_hot``, extracted DAC array, schematic for the other blocks, no
mismatch, commit ca5ac14), the phase driver's worst lv pair was 1.398 V in both
runs (HOLD above VDD, as in the design deck) and its largest forward bias 0.154 V
(CLKN at 100 ns). The CI run of commit 813e1af read 1.557 V on XZ4 at fast_hot,
and 0.41 V (slow_cold) and 0.33 V (typical) of forward bias on XZ4's MID2.
At typical (the same command with ``--corner typical``, commit babdeea) they
were 1.284 V (XH4 between HOLDB and its stack node during the supply ramp) and
0.181 V (CLKN at 100 ns). Every code was exact at both corners and the model
agreed on every code. The analog power at typical read 18.90 uW, against
18.88 uW in the CI run of commit 813e1af. By estimate, the gate capacitors on
CLOSEDB take about 0.03 uW of that at 1 MS/s.

What was not run
----------------

* No mismatch run of the delays. No sample of the RC cells was simulated.
* The delay and gap tables of the whole phase driver were not rerun with the RC
  cells, and its power was not measured with them at typical.
* No run at the crossings of the ranges (slow at 1.32 V, fast at 1.08 V, cold
  and hot swapped).
* The gaps were measured with lumped stand-ins for the comparator and DAC
  loads, not in the whole circuit.
* The stack order, the clock NOR's capacitor and CLOSEDB's capacitors were run in
  the design deck at the three corners and in the conversion bench at fast_hot and
  typical. slow_cold was not run in the conversion bench.

Design notes
------------

Icarus ports wider than 32 bits
   The first wrapper had one 39-bit output port. Every output read 0 in ngspice
   and the run with the phase driver hung, because the Icarus shim of d_cosim
   passes one 32-bit word a port. The outputs were split into ports of 15 and
   24 bits, which keeps one output vector in the netlist.

d_cosim output delay
   The controller's outputs changed 1.2 ns after the CLK edge, because d_cosim
   delays its outputs by 1 ns unless told otherwise. The model now sets
   ``delay=0.3n``.

``$isunknown`` in Icarus
   ``$isunknown`` of a concatenation returned 1 for known values in Icarus 13,
   so the reset check failed on a correct design. The testbench now checks each
   output bit with ``!==``.

Testbench hang on a missing ``done``
   With the ``done``-on-change fault applied, the testbench waited for ``done``
   forever. Each wait now gives up after 40 clocks, and a watchdog ends the
   run.

Sampling gate closed too early at fast_hot
   The first phase driver (D1 about 1.7 ns) closed PHS_H only 0.55 ns after
   PHC_H opened at fast_hot, because the level shifter falls about 1 ns slower
   than it rises. D1 was raised to about 2.7 ns at fast_hot (L = 6.8 um), and D2 and D3
   were raised with it to keep their 1 ns gaps.

Unbalanced delay edges
   With a PMOS 0.45 um wide, D2 was 1.3 ns longer for a rising input than for
   a falling one. A width of 0.38 um brings the two within 0.5 ns.

Series-starved delay stage
   A current-starved stage with long devices in series with minimum switches
   gave less than 1 ns, because the channel charge of the long device is dumped
   onto the output when the switch turns on. The plain long-channel inverter is
   used instead.

Delay stages kicked past the rails
   The whole-circuit device check found the slow node of every long-channel
   delay stage 0.88 V above VDD and 0.86 V below VSS at fast_hot (lv pair
   2.203 V, forward bias 0.883 V), because the input edge couples the gate
   charge of the 6.8 um to 11 um devices onto a node loaded only by the next
   inverter. Splitting each long device into 4 or 8 series devices with the
   same gate still kicked the node by about 0.8 V. A resistor of long devices
   with their gates on the rails (a transmission gate) needed 8 series sections
   before the lumped model stopped kicking its far end, and then D1's falling
   edge grew 53 % at slow_cold, because its gate drive near VDD/2 is only
   VDD/2 less a threshold. The cells are now ``rppd`` RC stages. ``rhigh`` would
   take a fifth of the area but moves 25 % over the kit's corners. The first
   reading inverter (NMOS 0.3 um) left D2's falling edge 0.3 ns longer than its
   rising edge at slow_cold and brought D3 within 1.1 ns of D2, so its NMOS
   became 0.4 um.

Stack nodes below VSS
   The device check of the CI run of commit 813e1af found XZ4's stack nodes
   0.24 V below VSS at fast_hot, 1.557 V across XZ4's top NMOS and 0.41 V of
   forward bias at slow_cold. PHI_Z, on the top device, fell first at the start of
   sampling, then RELEASED on the bottom device and ZDEL in the middle, each with
   both stack nodes already cut off from the output and from VSS. The inputs now
   go from top to bottom in the reverse order of their falls, and the late-rise
   NAND and XH3 follow the same rule.

Clock NOR stack node above VDD
   With CLK on the top PMOS of XK2, each rising CLK edge of zero and sampling
   kicked the stack node 0.13 V above VDD (0.30 V during the supply ramp). With CLK
   on the lower PMOS instead, the simultaneous rise of CLK and the enable at the end
   of the bit clocks kicked it 0.18 V above VDD, so the node also got a gate
   capacitor.

CLOSEDB past both rails
   After the stack order was fixed, CLOSEDB was the phase driver's worst node,
   0.2 to 0.29 V past either rail, because PHC_H's 2.4 V swing reaches it through
   the gates of the hv inverter that reads PHC_H. Two lv gate capacitors hold it
   within 0.07 V.
