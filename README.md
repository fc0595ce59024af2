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
met yet are listed in `signoff/pending` with their best figure.

RESULTS_TABLE

## Set-up

dhasar needs the tools of this machine kind: ngspice 45 with d_cosim and Icarus Verilog,
the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the
sign-off command that judges every row of the specification. On a fresh machine these two
commands do all the set-up and run:

```
make conversion     # the whole circuit at the typical corner, prints its nine codes
make test           # the project's own tests
```

`make signoff` runs `signoff run` on every configuration in `signoff/`, as CI does, and
`.ci/run` installs what CI needs and runs both. Set `CORNER=slow_cold` or `CORNER=fast_hot`
to run `make conversion`, `make offset` or `make pump` at another corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | hand-written SPICE of every analog block, one block a file, and the top level |
| `rtl/` | the conversion controller in SystemVerilog |
| `benches/` | the `conversion`, `offset` and `pump` benches, and the controller's d_cosim wrapper |
| `dhasar/` | Python: trim procedure, typical-corner header, offset search, result readers |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | design review, changes to the architecture, design notes |
