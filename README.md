# dhasar

dhasar is an 8-bit single-ended SAR ADC hard macro on IHP SG13G2 for sensor hubs. It runs
from one 1.2 V supply (1.08 to 1.32 V, -20 to 85 C), uses VDD as its reference, and
converts inputs from 0 to 2 VDD at up to 1 MS/s, so that accelerometer and thermistor
outputs connect without a divider. Two hybrid split-capacitor DACs are sampled in series,
with DAC2 referenced to VDD, and are then resolved pseudo-differentially around VDD/2, as in
"An Area-Efficient 8-Bit Single-Ended ADC With Extended Input Voltage Range" (IEEE
Transactions on Circuits and Systems II, 2018), Sections II.A and II.B. Sampling takes one
clock of the 10 MHz clock (1 MS/s) or eight (588.2 kS/s) for high-impedance sensors.

```
            VIN (0 .. 2 VDD)
             |
        +----+------------------------+           +-------------+
        | input gate, sampling bus    |  T1       |             |
        | DAC1: 31 Cu + Cc (hybrid)   +---------->| INN         |
        |          | series switch    |           | StrongARM   +--> DEC --+
        | DAC2: 31 Cu + Cc (hybrid)   +---------->| INP  + trim |          |
        | zero switches               |  T2       +------^------+          |
        +----^-----------------^------+                  | TRIM[4:0]       |
             | plate levels    | PHS PHC PHSER (VDD2X)                     |
        +----+------+     +----+-----------+     +--------------+          |
        | phase     |---->| level shifters |<----| charge pump  |<-- CLK   |
        | driver    |     +----------------+     | VDD2X = 2VDD |          |
        +----^------+                            +--------------+          |
             | phases, dac1[11:0], dac2[11:0]                              |
        +----+------------------------------------------------------+      |
        | sar_control (SystemVerilog)                                |<-----+
        +----^---------^---------^------------------+----------+----+
            CLK      RST_N   EN, SLOW_SAMPLE       DATA[7:0]  DONE
```

## Results

Only a line that reads SIGNOFF PASS from `signoff run` is signed off. Rows that are not
met yet are listed in `signoff/pending` with their best figure, and `.ci/run` prints that
list at its end. The datasheet, "dhasar datasheet" in `doc/`, gives the same figures with
the timing, integration notes, area and plots.

The DAC array (`dac_array`) is drawn and simulated as its extracted layout. The comparator,
charge pump, level shifters, sampling-phase shifter and phase driver are simulated as
schematics (the sign-off table calls a row "met on the schematic" while any of its blocks is
a schematic). The model rows run the real-number model with its capacitors, comparator
offset and noise taken from those blocks at the same corner and mismatch seed. Figures are
from the whole `signoff run` of `.ci/run` on a clean clone of commit 6224c5c (2026-12-26),
which gave SIGNOFF PASS for `dac_array` and SIGNOFF OPEN for `dhasar`, whose two failing
rows (`lv_pair`, `junction_forward`) stand in `signoff/pending`. Later commits changed only
documents, comments in `signoff/dhasar.toml` and the reasons in `signoff/pending`. Each
figure is the worst over the corners typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C)
and fast_hot (ff, 1.32 V, 85 C) unless the row names one.

| Row | Limit | Result | Where |
|---|---|---|---|
| Nine code-centre inputs, worst code error after trim, typical corner | at most 1 LSB | 0 LSB, all nine codes exact | typical |
| The same nine inputs at every corner | at most 1 LSB | 0 LSB | all three corners |
| Comparator offset after trim at the first decision, 40 mismatch seeds, code set at typical | at most 2 mV (stretch 1 mV) | 1.383 mV; stretch missed in 4 of 120 runs, open item `offset_stretch` | fast_hot, seed 16 |
| Untrimmed comparator offset, sigma of 40 seeds | reported | 2.37 mV | typical |
| Doubled rail under full switch load, VIN at VDD and 2 VDD | at least 1.9 x VDD | 1.925 x VDD | fast_hot, VIN at 2 VDD |
| Rail start-up to 1.9 x VDD | at most 5 us | 3.71 us | slow_cold |
| Model, histogram DNL, 20 seeds | at most 0.5 LSB | 0.344 LSB | typical, seed 14 |
| Model, histogram INL (end-point), 20 seeds | at most 0.75 LSB | 0.363 LSB | fast_hot, seed 13 |
| Model, SNDR at 1 MS/s, 497.8 kHz at 90 % of range, 20 seeds | at least 45 dB (stretch 47 dB) | 48.09 dB | fast_hot, seed 13 |
| Analog supply power at 1 MS/s, logic excluded | at most 20 uW | 18.39 uW | typical |
| Model against transistors, nine inputs | at most 1 code | 0 codes | all three corners |
| Logic bench around the model, failed checks | 0 | 0 | |
| Unknown outputs after reset, Icarus | 0 | 0 | |
| Routed controller, setup and hold slack at the slow and fast Liberty corners, 5 % derate | at least 0 ns | 8.47 ns, 0.116 ns | slow, fast |
| Routed controller, routing, antenna and open-net violations | 0 | 0 | |
| Logic power at 1 MS/s, OpenSTA | reported | 67.6 uW | typical Liberty |
| Offset shift between samples at 0 and 2 VDD, 40 seeds (project row) | at most 1 mV | 0.428 mV | fast_hot, seed 22 |
| Offset after trim at the eighth decision, after seven bit clocks at 10 MHz, 40 seeds (project row) | at most 2 mV | 1.333 mV | fast_hot, seed 16 |
| Largest lv terminal pair of any device, whole circuit (project row) | at most 1.32 V | 1.478 V, missed at typical and fast_hot, open item | fast_hot |
| Largest hv terminal pair of any device, whole circuit (project row) | at most 3.63 V | 3.214 V | fast_hot |
| Largest forward bias of any junction, whole circuit (project row) | at most 0.3 V | 0.633 V, missed, open item | fast_hot |
| Doubled rail at typical (project row, aims the pump fault) | at least 1.9 x VDD | 1.935 x VDD | typical |
| Model DNL on the nominal capacitors (project row, aims the sub-DAC fault) | at most 0.5 LSB | 0.219 LSB | typical |
| Sub-DAC weight error on the drawn array (project row, `signoff/dac_array.toml`) | at most 0.1 LSB | 0.011 LSB | fast_hot |

For review, the same run read the worst distance of an input from its code centre at
0.324 LSB (`residue_error_lsb`, fast_hot), the VIN pin at most 0.276 V outside 0 to 2 VDD
(`vin_excursion_v`, fast_hot, EN drop and reset included), the lowest top plate at -0.096 V
(fast_hot), and the analog power at 12.16 uW at slow_cold and 35.32 uW at fast_hot. The lv
pairs are within 1.32 V at slow_cold (1.238 V). At typical (1.370 V) and fast_hot (1.478 V)
the largest is in the comparator's latch, whose reset edge lifts the node that was high above
VDD. At fast_hot, where VDD is 1.32 V itself, the phase driver, the shifters, DAC2's plate
inverters and the pump's clock inverter overshoot their supply by 25 to 80 mV as well. The largest forward bias is on a node of the drawn array (GC) that the layout
couples to two falling phases while nothing drives it. The deepest dip of the doubled rail was
47.1 mV (fast_hot, VIN at 2 VDD), over the 25 mV budget of the design review (finding R5),
while the rail itself held its row. The drawn array measures 103.2 x 93.8 um (9682 um2), and
`signoff run signoff/dac_array.toml` gives SIGNOFF PASS with DRC clean, LVS matched and its
planted layout fault caught. The four planted faults (pump well on VDD, a unit drawn off its
grid, one s8 unit on s2's plate and a split step sent to the wrong array) were each caught.
The whole `.ci/run` took 1460 s on 8 cores and 154.6 core-minutes of CPU time, and 4969 s
and 160.3 core-minutes pinned to two cores with the same figures, over the budget of 150
core-minutes (open item `ci_budget`).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V supply and reference, ground |
| VIN | input | 0 to 2 VDD, single-ended, from up to 5 kOhm at 1 MS/s or 40 kOhm at 588.2 kS/s (see below) |
| CLK | input | 10 MHz clock |
| RST_N | input | asynchronous reset, active low |
| EN | input | converts continuously while high |
| SLOW_SAMPLE | input | 0 samples for 1 clock (1 MS/s), 1 for 8 clocks (588.2 kS/s), read at the start of each conversion |
| TRIM[4:0] | input | comparator offset trim, sign and magnitude, TRIM[4] high raises the non-inverting input |
| DATA[7:0] | output | last result, straight binary, code k for inputs from k to k+1 LSB (1 LSB = 2 VDD/256) |
| DONE | output | high for one clock each time DATA is loaded |

The benches assume 10 fF of route capacitance on VIN and an ideal source behind 5 kOhm
(40 kOhm for the slow inputs). The end of sampling kicks the pin: it falls up to 0.20 V below
VSS when PHS_H falls and rises up to 0.05 V above 2 VDD, for a few nanoseconds
(``vin_excursion_v``, fast_hot, extracted array, in the design runs listed in "Whole-circuit
conversion bench", section Results). A sensor with more capacitance at its output sees less.
The codes are not affected. Every digital input is driven in the benches through the fitted
drive of an sg13g2 ``buf_1`` standard cell. At power-up the conversion bench raises VDD and
the sensor together from 0 over 1 us; a supply or sensor that rises faster than that has not
been simulated.

A conversion is one zero clock, one or eight sample clocks and eight bit clocks. After
RST_N rises, the controller waits 50 clocks for the doubled rail before the first sample.
Set TRIM from the offset measured at the typical corner with `dhasar.trim.trim_code`, which
takes the offset and the trim step in mV.

## Set-up

dhasar needs the tools of this machine kind: ngspice 45 with d_cosim, Icarus Verilog and Verilator,
the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD
and Yosys, KLayout, Python 3 with NumPy, matplotlib and pytest, and `signoff`, the sign-off
command that judges every row of the specification. On a fresh machine these two commands do
all the set-up and run:

```
make conversion     # the whole circuit at the typical corner, prints its nine codes
make test           # the project's own tests
```

`make signoff` runs `signoff run` on every configuration in `signoff/`, as CI does, and
`.ci/run` installs what CI needs and runs both. `make model`, `make logic` and `make flow`
run the model bench (2 seeds), the logic bench and the controller's OpenROAD flow. `make
layout` draws the DAC array into `build/layout/dac_array.gds` (every bench target draws it
first), `make layout-png` redraws `doc/dac_array_layout.png`, and `make plots` redraws the
model and residue plots from a sign-off run. Two longer sweeps run outside CI and write
tables in `doc/`: `make crossings` (every block's bench at the crossings of the ranges) and
`make mismatch` (the whole circuit on four mismatch seeds). `make delays` runs the phase
driver's delay cells alone. Set `CORNER=slow_cold` or
`CORNER=fast_hot` to run `make conversion`, `make offset`, `make model`, `make pump` or `make delays` at
another corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | hand-written SPICE of every analog block, one block a file, and the top level |
| `layout/` | the KLayout script that draws the DAC array, and its picture |
| `rtl/` | the conversion controller in SystemVerilog |
| `model/` | the real-number model of the converter in SystemVerilog |
| `flow/` | the controller's OpenROAD flow settings and constraints |
| `benches/` | the `conversion`, `offset`, `comparator_lv`, `model`, `logic`, `flow`, `pump` and `bridge` benches, their testbenches and the controller's d_cosim wrapper |
| `dhasar/` | Python: trim procedure, corner headers, offset and offset shift, DAC weight and noise runs, model runs and its Verilator build, results shared between the runs of a bench, histogram linearity, spectrum, pin drive, result, residue and device-voltage readers |
| `scripts/` | the crossing and mismatch sweeps, the plots and the area table |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | datasheet, design review, changes to the architecture, design notes |

## Not done yet

Only the DAC array is drawn; the other blocks are simulated as schematics, and their area
is an estimate from their devices. The four-input analog mux is later work. The
specification asks for a script of the project's own that measures LU.b and the wide-metal
spacing rules; it is not written, because the sign-off DRC runs the kit's deck, which holds
LU.b, M1.e, the Metal2 to Metal5 wide-line rules and TM2.bR, and the project writes no check
that the sign-off command makes. Every MOS device is held to its class voltage, and the lv
pair and forward-bias rows are not met yet: the comparator's latch reset still lifts a node
above VDD, several switching lv nodes overshoot a 1.32 V supply at fast_hot by tens of
millivolts, and a node of the drawn array is pushed below VSS at the start of sampling. The
planted fault for an lv isolation switch, the rail's dip budget, the stalled run at one
crossing and the CI's processor time, which is over its budget of 150 core-minutes, are also
open. Each of these stands in `signoff/pending`.
