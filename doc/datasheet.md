# dhasar datasheet

dhasar is an 8-bit single-ended SAR ADC hard macro on IHP SG13G2. It runs from one 1.2 V
supply (1.08 to 1.32 V, -20 to 85 C), uses VDD as its reference and converts inputs from
0 to 2 VDD at up to 1 MS/s from a 10 MHz clock, so that a sensor output of up to twice the
supply connects without a divider. Two hybrid split-capacitor DACs are sampled in series,
DAC1 on the input and DAC2 on VDD, and are resolved pseudo-differentially at a common mode
near VDD/2, after "An Area-Efficient 8-Bit Single-Ended ADC With Extended Input Voltage
Range" (IEEE Transactions on Circuits and Systems II, 2018), Sections II.A and II.B. A
charge pump doubles VDD to drive the thick-oxide input switches, and a StrongARM comparator
with a 5-bit capacitive trim resolves each bit.

## Block diagram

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

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V, supply and reference |
| VSS | supply | ground |
| VIN | analog input | 0 to 2 VDD, single-ended |
| CLK | input | 10 MHz clock, also runs the charge pump |
| RST_N | input | asynchronous reset, active low |
| EN | input | converts continuously while high |
| SLOW_SAMPLE | input | 0 samples for 1 clock (1 MS/s), 1 samples for 8 clocks (588.2 kS/s) |
| TRIM[4:0] | input | comparator offset trim, static, sign and magnitude (TRIM[4] high raises the non-inverting input) |
| DATA[7:0] | output | last result, straight binary |
| DONE | output | high for one clock each time DATA is loaded |

Code k covers inputs from k to k + 1 LSB, where 1 LSB is 2 VDD/256 (9.4 mV at 1.2 V).
Because VDD is the reference, the codes scale with the supply.

## Timing

Every output changes on the rising edge of CLK. A conversion is one zero clock, one or
eight sample clocks and eight bit clocks.

| Clock | SLOW_SAMPLE = 0 | SLOW_SAMPLE = 1 | What happens |
|---|---|---|---|
| zero | 1 | 1 | both DACs and the top plates are emptied |
| sample | 2 | 2 to 9 | DAC1 tracks VIN, DAC2 charges to VDD |
| bits | 3 to 10 | 10 to 17 | one decision each, MSB first |

The input is sampled on the rising edge that ends the last sample clock, when the series
switch opens. The DAC settles while CLK is high and the comparator decides while CLK is
low, so CLK must have a duty cycle near 50 %. The edge that registers the eighth decision
loads DATA, raises DONE for one clock and starts the next zero clock. A conversion
therefore takes 10 clocks (1 MS/s) or 17 clocks (588.2 kS/s). SLOW_SAMPLE is read on the
edge that starts sampling, so a change applies from the next conversion.

After RST_N rises the controller waits 50 clocks for the doubled rail before its first
sample, so the first DONE comes 60 clocks after reset at 1 MS/s. Dropping EN returns the
controller to zero at once, without a DONE for the broken conversion, and DATA keeps the
last result. CLK must run during the wait, because it also runs the charge pump.

## Using the macro

Drive VIN from a source of at most 5 kOhm at 1 MS/s, or 40 kOhm with SLOW_SAMPLE high.
The benches assume 10 fF of route capacitance on VIN. The end of sampling kicks the pin by
up to 0.28 V outside 0 to 2 VDD for a few nanoseconds (`vin_excursion_v`, 0.276 V at
fast_hot, transistors with the extracted array, CI run of commit d2b51f5, including an EN
drop and a reset during sampling). The input gate opens before the sample gates, so only its
own charge reaches the pin. The codes are not affected, and a source with more capacitance
sees less. At power-up the benches raise VDD and VIN together from 0 over 1 us; a faster
supply or sensor has not been simulated.

The comparator offset is trimmed once, at the typical corner. Measure the offset (the
difference V(INP) - V(INN) at which the decision flips) and the trim step, and set TRIM
from `dhasar.trim.trim_code(offset_mv, step_mv)`. The code rounds the offset to whole steps
of about 0.6 mV and clamps at 15 steps. The same code then holds at every corner and
through the eight decisions of a conversion, as the offset rows below show: they are read at
the first decision after hold and at the eighth, after seven bit clocks at 10 MHz. In the CI
run named under Results the offset of a part moved between the two by up to 0.65 mV at
fast_hot, either way and whatever its code, and by at most 0.04 mV at the other corners.

Every digital input is driven in the benches through an sg13g2 `buf_1` standard cell. The
controller's own timing constraints, used in its OpenROAD flow, ask for the phase outputs
within 10 ns of the rising edge at the macro's boundary.

## Results

Only a line that reads SIGNOFF PASS from `signoff run` is signed off. The figures below come
from the whole `signoff run` of `.ci/run` on a clean clone of commit 6224c5c (2026-12-26),
which gave SIGNOFF PASS for `dac_array` and SIGNOFF OPEN for `dhasar`, whose two failing
project rows stand in the open items. The DAC array is simulated as its extracted layout; the
comparator, charge pump, level shifters, sampling-phase shifter and phase driver as
schematics. Model figures come from the real-number model with its parameters taken from
those blocks at the same corner and mismatch sample. Each figure is the worst over the
corners typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C) and fast_hot (ff, 1.32 V,
85 C) unless the row names one.

### Rows of the specification

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| Code error of nine code-centre inputs after trim, typical corner | at most 1 LSB | 0 LSB | typical | transistors, extracted array |
| The same nine inputs at every corner (six through 5 kOhm at 1 MS/s, three through 40 kOhm at 588.2 kS/s) | at most 1 LSB | 0 LSB | all corners, including full scale at fast_hot | transistors, extracted array |
| Comparator offset after trim, first decision, code set at typical, 40 mismatch seeds | at most 2 mV | 1.383 mV | fast_hot, seed 16 | transistors, schematic |
| Comparator offset after trim, first decision, stretch | at most 1 mV | 1.383 mV, missed in 4 of 120 runs (open item) | fast_hot, seed 16 | transistors, schematic |
| Doubled rail under full switch load | at least 1.9 VDD | 1.925 VDD | fast_hot, VIN at 2 VDD | transistors, extracted array |
| Rail start-up to 1.9 VDD | at most 5 us | 3.71 us | slow_cold | transistors, extracted array |
| Histogram DNL | at most 0.5 LSB | 0.344 LSB | typical, seed 14 | model, extracted array |
| Histogram INL (end-point) | at most 0.75 LSB | 0.363 LSB | fast_hot, seed 13 | model, extracted array |
| SNDR at 1 MS/s, 497.8 kHz at 90 % of range | at least 45 dB | 48.09 dB | fast_hot, seed 13 | model, extracted array |
| SNDR, stretch | at least 47 dB | 48.09 dB, met | fast_hot, seed 13 | model, extracted array |
| Analog supply power at 1 MS/s, logic excluded | at most 20 uW | 18.39 uW | typical | transistors, extracted array |
| Model against transistors, nine inputs | at most 1 code | 0 codes | all corners | model and transistors |
| Logic bench failures | 0 | 0 | | RTL around the model |
| Unknown outputs after reset | 0 | 0 | | RTL in Icarus |
| Setup slack of the routed controller, 5 % derate | at least 0 ns | 8.47 ns | slow Liberty corner | routed layout |
| Hold slack of the routed controller, 5 % derate | at least 0 ns | 0.116 ns | fast Liberty corner | routed layout |
| Routing, antenna and open-net violations | 0 | 0 | | routed layout |
| Offset shift between samples at 0 and 2 VDD (project row) | at most 1 mV | 0.428 mV | fast_hot, seed 22 | transistors, schematic |
| Comparator offset after trim at the eighth decision, code set at typical, 40 mismatch seeds (project row) | at most 2 mV | 1.333 mV | fast_hot, seed 16 | transistors, schematic |
| Largest lv terminal pair of any device (project row) | at most 1.32 V | 1.478 V, missed at typical and fast_hot (open item) | fast_hot | transistors, extracted array |
| Largest hv terminal pair of any device (project row) | at most 3.63 V | 3.214 V | fast_hot | transistors, extracted array |
| Largest forward bias of any junction (project row) | at most 0.3 V | 0.633 V, missed (open item) | fast_hot | transistors, extracted array |
| Sub-DAC weight error (project row) | at most 0.1 LSB | 0.011 LSB | fast_hot | transistors, extracted array |

"Transistors, extracted array" means the extracted layout of the DAC array with the other
blocks as schematics. Model figures are the worst of 20 mismatch seeds at each corner.

### Reported figures

| Figure | Value | Where | Source |
|---|---|---|---|
| Untrimmed comparator offset, sigma of 40 seeds | 2.37 mV | typical | transistors, schematic |
| Trim step | 0.538 to 0.665 mV | slow_cold to fast_hot | transistors, schematic |
| Comparator noise, input-referred, estimate from `.noise`, without mismatch | 0.14 to 0.23 mV rms | slow_cold to fast_hot | transistors, schematic |
| Analog supply power at 1 MS/s | 12.16 / 18.39 / 35.32 uW | slow_cold / typical / fast_hot | transistors, extracted array |
| Logic power at 1 MS/s, OpenSTA, typical Liberty | 67.6 uW | | routed layout, gate-level activity |
| Largest distance of an input from its code centre (`residue_error_lsb`) | 0.324 LSB | fast_hot | transistors, extracted array |
| Deepest dip of the doubled rail | 47.1 mV | fast_hot, VIN at 2 VDD | transistors, extracted array |
| VIN pin outside 0 to 2 VDD | 0.276 V | fast_hot | transistors, extracted array |
| Lowest top plate | -0.096 V | fast_hot | transistors, extracted array |

The analog power rose from 11.26 uW at typical (CI run of commit c49d792) with the slow plate
fall, whose plate inverters conduct while their inputs pass mid-supply, and with the RC delay
cells of the phase driver, whose reading inverters do the same. It stays within the 20 uW
row at typical with 1.6 uW to spare.

The noise is an estimate, because ngspice has no periodic noise analysis. It is `.noise`
of the comparator's input pair frozen at the start of evaluation, integrated up to 1/(2 T)
with T the pair's integration time, once a corner on the comparator without mismatch. The logic power is for a 10 MHz clock running
continuously, with the activity of 100 conversions at 1 MS/s on the synthesised netlist.

## Area

The DAC array is drawn: 103.2 x 93.8 um, 9682 um2 (`dac_array.area_um2` of
`signoff run signoff/dac_array.toml`, CI run of commit d2b51f5), with the 1.5 pF well
capacitor over its switch rows. The comparator, charge pump, level shifters and phase driver
are not drawn yet, and only the area of their devices is known. The table below comes from
their schematics (`scripts/area.py`, written to `doc/area.md`). It is an estimate of the least
silicon those blocks need, not of their drawn area, which adds wiring, spacing and wells.

| Block | Copies | MIM plate area (um2) | MOS gate area (um2) | Poly resistor area (um2) |
|---|---|---|---|---|
| comparator | 1 | 264 | 48.1 | 88 |
| charge_pump | 1 | 9542 | 1814.2 | 10 |
| level_shifter | 2 | 0 | 22.2 | 0 |
| sample_shifter | 1 | 0 | 10.5 | 0 |
| phase_driver | 1 | 0 | 287.1 | 2561 |
| total | | 9806 | 2182.0 | 2658 |

The pump's flying and reservoir capacitors take 9542 um2 of MIM, and the delay cells of the
phase driver, the comparator and the pump 2658 um2 of rppd poly resistor. MIM sits above the
transistors, so the pump's MOS capacitor can lie under it. The drawn array and the MIM
plates together come to about 0.0195 mm2, twice the 0.00986 mm2 of the reference design, and
most of the difference is the pump's storage.

## Plots

![DNL and INL of the model](model_linearity.png)

![Output spectrum of the model](model_spectrum.png)

![Top-plate residue of the whole circuit](conversion_residue.png)

![Layout of the DAC array](dac_array_layout.png)

The DNL, INL and spectrum come from the model bench's typical seed 1 (DNL 0.219 LSB, INL 0.270
LSB, SNDR 48.50 dB), and the residue from the conversion bench at typical, both in the CI run
of commit d2b51f5. `make plots` redraws them from a sign-off run with `scripts/plots.py`, and
`make layout-png` redraws the layout with `layout/plot.py`.

## Open items

Every item that is not met or not built stands in `signoff/pending`, which CI prints at its
end:

- The four-input analog mux is later work.
- The 1 mV stretch of the trimmed offset is missed in 4 of 120 runs, at slow_cold and
  fast_hot (at worst 1.383 mV, fast_hot seed 16); the 2 mV row is met at every corner. At the
  eighth decision 5 of 120 runs read over 1 mV (at worst 1.333 mV, the same seed). Three
  attempts on an earlier comparator are recorded, and the source of the drift between corners
  is not found.
- Every MOS device is held to its class voltage over the whole conversion bench, from
  power-up through an EN drop and a reset. Thin-oxide pairs stay within 1.32 V at slow_cold
  but reach 1.37 V at typical and 1.48 V at fast_hot, in the comparator's latch, whose reset
  edge lifts the node that was high above VDD. At fast_hot, where VDD is 1.32 V itself,
  several other switching lv nodes overshoot their supply by tens of millivolts. Junctions
  are forward-biased by up to 0.63 V, on a node of the drawn array that the layout couples to
  two falling phases and, at power-up, in the sampling-phase shifter.
- The planted fault for an lv isolation switch cannot be told apart yet, because the good
  comparator exceeds the lv class voltage at fast_hot.
- The doubled rail dips 47.1 mV on the hold edge at fast_hot against the design review's
  25 mV budget. The rail row itself holds at 1.925 VDD.
- The crossings table in `doc/` was made on commit fc4dc6d, before the comparator's latch
  precharge was weakened. The whole circuit stalled at one crossing (ff, 1.08 V, 85 C) and
  gave no figure there.
- The specification asks for the project's own script for the LU.b and wide-metal spacing
  rules. The sign-off DRC runs the kit's deck, which holds those rules, and the project
  writes no check that the sign-off command makes.
- The project's CI takes 154.6 core-minutes on 8 cores and 160.3 on two, over its budget of
  150. This bears on the project's verification, not on the macro.
