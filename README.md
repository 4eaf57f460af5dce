# risa

risa is a 5-bit, 1 MS/s flash ADC on SKY130 for the pacing-pulse and artifact detector of
wearable biopotential chips. It converts 0.5 to 1.3 V (25 mV a code) from a 1 kohm source and
draws 19.7 uW at 1.8 V (ramp bench, typical). Its 31 comparators are clocked StrongARM latches with no static
current, PMOS-input below mid-scale and NMOS-input from mid-scale up, so every input pair keeps
gate drive at 1.62 V in the slow corner at 0 C. Each comparator sets a NAND SR latch, a 2:1
transmission-gate multiplexer in every slice turns the thermometer code into a 1-of-N code, a
fat tree of static OR gates encodes it, and a small register loads the code on the falling
edge of clk.

```
 vrefh --[seg]--+
                |  tap31   +-------------------------------------------+
                +----------| slice 31  sampler - NMOS StrongARM - latch |--t31--+
                |    ...   |    ...                              - mux  |-- onehot31 --+
                |  tap16   | slice 16  (NMOS, 16 to 31)                 |              |
                +----------|                                            |              v
                |  tap15   | slice 15  (PMOS, 1 to 15)                  |        fat-tree OR
                +----------|    ...                                     |         encoder
                |  tap1    | slice 1   sampler - PMOS StrongARM - latch |--t1          |
                +----------|                                     - mux  |-- onehot1 ---+
 vrefl ---------+          +-------------------------------------------+              |
                             ^ vin (every slice)     ^ track, clk_n, clk_p          code[4:0]
                                                     |                                 |
 clk ---------------------------------------> risa_clock             risa_logic --> d[4:0], valid
```

Slice k compares vin with tap k (vrefl + k LSB). Both comparator inputs are sampled onto equal
MIM capacitors while clk is low, and the comparators evaluate a few nanoseconds after the
rising edge of clk, once the sampling switches are open. The multiplexer of slice k selects
between its own t and tb with the bit of slice k+1, so onehot k is high for exactly one slice
on a clean thermometer code.

The datasheet (doc/datasheet.md) is the reference for placing risa: pins, operating conditions,
timing, every figure at every corner with its source, and what the converter does outside normal
use.

## Results

The mid-scale core (slices 14 to 17) is drawn and extracted, and every transistor bench
simulates the extraction in its place; the other slices, the clock, the encoder and the logic
are schematics with estimated wire loads. The figures below are from the clean-clone run of
commit cf4d441 (`make test`, which runs `signoff run signoff/risa.toml` and `signoff run
signoff/risa_midscale.toml`), one run per bench, corner and sample. Both configurations ended
SIGNOFF PASS, and the four planted faults (multiplexer, ladder, register, layout) were caught.
The extracted 1-of-N figures at typical and fast_hot come from the core's own configuration, the
slow_cold one from the converter's. doc/datasheet.md has every row with its source.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Missing codes, full-scale ramp | 0 | 0 | 0 | 0 | ramp |
| Conversions more than one code from ideal | 0 | 0 | 0 | 0 | ramp |
| Power at 1.8 V, 27 C, 1 MS/s | 35 uW (stretch 20 uW) | 19.7 uW | | | ramp |
| PMOS comparator offset sigma (slice 15), 30 samples, extracted | 5 mV | 2.15 mV | 1.65 mV | 2.95 mV | offset |
| NMOS comparator offset sigma (slice 16), 30 samples, extracted | 5 mV | 1.46 mV | 1.46 mV | 1.50 mV | offset |
| Largest mean offset of slices 14 to 17, extracted (own rows) | 2.5 mV | 0.32 mV | 0.27 mV | 0.79 mV | offset |
| 1-of-N outputs valid after the sampling edge, extracted | 100 ns | 12.4 ns | 30.0 ns | 8.9 ns | decode |
| Worst DNL, 10 seeds a corner | 0.8 LSB | 0.30 LSB | 0.28 LSB | 0.43 LSB | model |
| Worst INL (endpoint), 10 seeds a corner | 0.7 LSB | 0.26 LSB | 0.28 LSB | 0.31 LSB | model |
| SNDR near Nyquist, worst of 10 seeds (stretch) | 28 dB | 31.8 dB | 31.7 dB | 31.7 dB | model |
| Model against transistors, mid-scale transitions | 0.3 LSB | 0.020 LSB | 0.035 LSB | 0.045 LSB | agreement |
| Self-checking bench and reset test, failures and unknown bits | 0 | 0, 0 | | | logic |
| Stock OpenROAD flow: route violations, setup and hold slack | 0, 0 ns, 0 ns | 0, 349 ns, 0.22 ns | | | flow |
| Decision time at 0.5 LSB, slices 1, 15, 16, 31 (own row) | 30 ns | 11.3 ns | 28.8 ns | 8.0 ns | kick |
| Gate error when evaluation starts (own row) | 2.5 mV | 0.97 mV | 0.78 mV | 1.21 mV | kick |
| Same, first conversion after a step (own row) | 2.5 mV | 0.95 mV | 0.75 mV | 1.20 mV | kick |
| Switches open to the first comparator clock (own row) | at least 0.5 ns | 1.31 ns | 1.98 ns | 1.05 ns | kick |
| Area of the drawn core (own row) | 11,700 um2 | 10,640 um2 | | | layout |

Our 2.5 mV offset design target is missed by the extracted PMOS slices at fast_hot
(doc/offset.md), although the specification's 5 mV rows are met. It is listed in
`signoff/pending`, which CI prints after each run. The whole sign-off took about 157
CPU-minutes and 30 minutes on 8 cores in the clean-clone run of commit fbecb85, within the plan's
190 (doc/cpu_time.md).

![Code against input, ramp bench at typical](doc/ramp_typical.png)

The drawn core, 157 x 68 um (doc/layout.md):

![risa_midscale](doc/risa_midscale_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | in | 0.5 to 1.3 V, from a source of up to 1 kohm |
| vrefh, vrefl | in | ladder ends, 1.3 V and 0.5 V, from references of up to 100 ohm |
| clk | in | 1 MHz, 50% duty; the rising edge samples vin |
| rst_n | in | asynchronous reset of the output register, active low |
| d0 to d4 | out | output code, loaded on the falling edge of clk |
| valid | out | high from the second load after reset, while d stays 0 until then |
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 70 C |

The code of the sample taken at a rising edge appears on d at the next falling edge and is
stable for the following microsecond, so a receiving block takes it at the next rising edge.
The ideal code is floor((vin - vrefl) / 25 mV), clipped to 0 to 31.

## Use

Two commands do all the set-up on a fresh machine. The first runs the converter's ramp at the
typical corner (about 15 to 24 CPU-minutes, with the machine's load) and draws `doc/ramp_typical.png`, code against input:

    make ramp

The second runs the measurement tests and then the whole sign-off:

    make test

risa needs these tools on the machine: `signoff` (the project's sign-off command), ngspice,
Yosys, Icarus Verilog, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, and Python 3
with venv. The Makefile puts numpy, scipy, pytest and matplotlib in `.venv`. Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item is
on the pending list.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the top level risa_adc |
| rtl/risa_logic.sv | output register, synthesised by `scripts/synth_logic.py` into kit standard cells (build/risa_logic.spice), which the transistor runs simulate |
| flow/ | settings and constraints of the output register in the stock OpenROAD flow, which `scripts/flow.py` runs |
| benches/ | ngspice decks: ramp, kick, decode, offset (and offset_ends and overrange outside CI), and the mid-scale fixture; the Icarus testbench and reset test of the output logic, which `scripts/logic_bench.py` runs |
| measure/ | Python that reads what the decks write and prints the figures |
| tests/ | pytest tests of the measurements and of the flow's report reader, on records in tests/cases/ with known answers |
| layout/ | klayout.db scripts that draw the core, one block a file, on devices that Magic's generators draw |
| signoff/ | sign-off configurations (risa, and risa_midscale for the drawn core), the locked limits and the pending list |
| records/ | configurations of runs too long for CI (`make crossings`, `make offset-ends`), recorded in doc/ |
| doc/ | design review, design failures, layout, offset, crossings, CPU times and plots |
