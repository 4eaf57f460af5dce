# risa

risa is a 5-bit, 1 MS/s flash ADC on SKY130 for the pacing-pulse and artifact detector of
wearable biopotential chips. It converts 0.5 to 1.3 V (25 mV a code) from a 1 kohm source and
takes 29.5 uW from its supply and references at 1.8 V (ramp bench, typical). Its 31 comparators are clocked StrongARM latches with no static
current, PMOS-input below mid-scale and NMOS-input from mid-scale up, so every input pair keeps
gate drive at 1.62 V in the slow corner at 0 C. Each comparator sets a NAND SR latch, a 2:1
transmission-gate multiplexer in every slice turns the thermometer code into a 1-of-N code, a
fat tree of static OR gates encodes it, and a small register loads the code on the falling
edge of clk. A power-down pin, pd, stops the internal clocks and opens the ladder between bursts
of conversions.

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

Every slice is drawn: the three slice kinds are leaf cells, tiled into one array with the whole
ladder (885 x 69 um), and the mid-scale core is drawn from four of them. Every transistor bench
simulates the slices' extractions (the ramp, kick and model runs all 31 of them, the offset and
decode fixture the core and slices 1 and 31); the clock buffer, the encoder and the logic are
schematics with the array's extracted wiring as their loads, and the logic is the stock flow's
final netlist of standard cells. The figures below are from the two-core clean-clone run of
commit 2630a62 (`make test`, which runs `signoff run` on signoff/risa.toml,
signoff/risa_midscale.toml and signoff/risa_array.toml), one run per bench, corner and sample.
The core's 1-of-N figures at typical and fast_hot come from its own configuration, the slow_cold
one from the converter's. All three configurations ended SIGNOFF PASS, and the five planted
faults (multiplexer, ladder, register, clock gate, layout) were caught. doc/datasheet.md has
every row with its source.

Power is the power that the sources deliver: vdd and vrefh, each averaged over the ramp. vrefl
sinks the ladder's current, and a reference that sinks gives nothing back, so it counts as zero;
the power dissipated in risa (27.1 uW at typical) is printed beside it.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Missing codes, full-scale ramp, every slice extracted | 0 | 0 | 0 | 0 | ramp |
| Conversions more than one code from ideal | 0 | 0 | 0 | 0 | ramp |
| Power delivered at 1.8 V, 27 C, 1 MS/s | 35 uW (stretch 20 uW, missed) | 29.5 uW | | | ramp |
| PMOS comparator offset sigma (slice 15), 30 samples, extracted | 5 mV | 1.82 mV | 1.54 mV | 2.73 mV | offset |
| NMOS comparator offset sigma (slice 16), 30 samples, extracted | 5 mV | 2.03 mV | 2.16 mV | 2.15 mV | offset |
| Largest mean offset of slices 14 to 17, extracted (own rows) | 2.5 mV | 0.78 mV | 0.43 mV | 1.09 mV | offset |
| 1-of-N outputs of the core valid after the sampling edge, extracted | 100 ns | 13.1 ns | 30.6 ns | 9.3 ns | decode |
| All 31 1-of-N outputs valid, staircase over every code, extracted array (own row) | 100 ns | 13.1 ns | 30.8 ns | 9.4 ns | staircase |
| Worst DNL, 10 seeds a corner | 0.8 LSB | 0.34 LSB | 0.30 LSB | 0.44 LSB | model |
| Worst INL (endpoint), 10 seeds a corner | 0.7 LSB | 0.42 LSB | 0.34 LSB | 0.48 LSB | model |
| INL at the nominal sample (own row) | 0.7 LSB | 0.05 LSB | 0.04 LSB | 0.04 LSB | model |
| SNDR near Nyquist, worst of 10 seeds (stretch) | 28 dB | 31.6 dB | 31.6 dB | 31.5 dB | model |
| Model against transistors, mid-scale transitions | 0.3 LSB | 0.03 LSB | 0.03 LSB | 0.03 LSB | agreement |
| Same with mismatch, slices 1, 14 to 17 and 31 on the shared vin, seeds 1 to 3 (own row) | 0.1 LSB | | | 0.03 LSB | agreement_shared |
| Self-checking bench and reset test, failures and unknown bits | 0 | 0, 0 | | | logic |
| Stock OpenROAD flow: route violations, setup and hold slack | 0, 0 ns, 0 ns | 0, 350 ns, 0.24 ns | | | flow |
| Decision time at 0.5 LSB, slices 1, 15, 16, 31 (own row) | 30 ns | 12.0 ns | 29.2 ns | 8.6 ns | kick |
| Gate error when evaluation starts (own row) | 2.5 mV | 0.91 mV | 0.78 mV | 1.03 mV | kick |
| Same, first conversion after a step (own row) | 2.5 mV | 0.83 mV | 0.66 mV | 0.99 mV | kick |
| Switches open to the first comparator clock (own row) | at least 0.5 ns | 1.65 ns | 2.69 ns | 1.30 ns | kick |
| Area of the drawn core (own row) | 11,700 um2 | 10,852 um2 | | | layout |
| Current with pd high and clk running (own rows) | 100 nA at typical, 1 uA at fast_hot | 10.4 nA | 10.0 nA | 280 nA | powerdown |
| Loads from pd falling to valid, three wake-ups (own row) | exactly 4 | 4 | 4 | 4 | powerdown |
| First valid codes after wake-up unlike the settled code, taps 1, 16, 31 (own row) | 0 | 0 | 0 | 0 | powerdown |
| Loads from rst_n to valid after power-up, and codes unlike the settled code (own rows) | exactly 4, and 0 | | 4, 0 | | powerup |
| Shortest internal clock phase while pd moves in every phase of clk (own row) | at least 490 ns | 499 ns | 499 ns | 500 ns | clock_gate |

Our 2.5 mV offset design target is missed by the drawn PMOS slices (slice 14 at typical and
fast_hot, slice 15 at fast_hot, and slice 1, doc/offset.md), although the specification's 5 mV
rows are met. It is listed in `signoff/pending`, which CI prints after each run, with the
two-core run's time: 114.7 minutes against the plan's 100 (doc/cpu_time.md). risa converts at
up to 2 MS/s at slow_cold and fast_hot (`make rate-sweep`, doc/rate.md).

The power-down rows are measured with the converter's clock running at 1 MHz and pd high; the
datasheet gives the entry and wake-up timing and the current from each source.

![Code against input, ramp bench at typical](doc/ramp_typical.png)

The drawn core, 157 x 69 um, and the vrefl end of the array (doc/layout.md):

![risa_midscale](doc/risa_midscale_layout.png)

![risa_array, vrefl end](doc/risa_array_end.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | in | 0.5 to 1.3 V, from a source of up to 1 kohm |
| vrefh, vrefl | in | ladder ends, 1.3 V and 0.5 V, from references of up to 100 ohm |
| clk | in | 1 MHz, 50% duty; the rising edge samples vin |
| rst_n | in | asynchronous reset of the output register, active low |
| pd | in | power-down, active high: stops the internal clocks in the next low phase of clk, opens the ladder and clears the output register |
| d0 to d4 | out | output code, loaded on the falling edge of clk |
| valid | out | high from the fourth load after rst_n rises or pd falls, while d stays 0 until then |
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 70 C |

The code of the sample taken at a rising edge appears on d at the next falling edge and is
stable for the following microsecond, so a receiving block takes it at the next rising edge.
The ideal code is floor((vin - vrefl) / 25 mV), clipped to 0 to 31.

## Use

Two commands do all the set-up on a fresh machine. The first runs the converter's ramp at the
typical corner (about 18 CPU-minutes with every slice extracted, more with the machine loaded) and draws `doc/ramp_typical.png`, code against input:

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
| cells/ | one SPICE subcircuit per block, the slice array risa_array and the top level risa_adc |
| rtl/risa_logic.sv | output register with its count of loads, placed and routed by the stock OpenROAD flow |
| flow/ | the output register's flow settings and constraints, `flow/flow.py`, which runs the flow and prints its figures, and `flow/synth_logic.py`, which converts the flow's final netlist into the SPICE netlist that the transistor runs simulate (build/risa_logic.spice) |
| benches/ | ngspice decks: ramp, kick, decode, power-down, power-up, the clock gate, the array's staircase, the sequential fixture search of the mid-scale agreement (and offset_ends and overrange outside CI), and the mid-scale fixture; the Icarus testbench and reset test of the output logic, which `benches/logic_bench.py` runs |
| measure/ | Python that reads what the decks write and prints the figures, and the offset bench, which writes its own deck |
| tests/ | pytest tests of the measurements and of the flow's report reader, on records in tests/cases/ with known answers |
| layout/ | klayout.db scripts that draw the blocks, the three slice kinds, the core and the array, one block a file, on devices that Magic's generators draw; `layout/lvs_netlist.py`, which flattens a cell for LVS, and `layout/plot_layout.py` for the pictures |
| signoff/ | sign-off configurations (risa, risa_midscale for the drawn core and risa_array for the array), the locked limits and the pending list |
| records/ | configurations of runs too long for CI (`make crossings`, `make offset-ends`, `make rate-sweep`, and `make agreement-zeroed` on a patched copy), recorded in doc/ |
| doc/ | datasheet, design review, design failures, layout, offset, crossings, conversion rate, CPU times and plots, and the scripts that draw the plots and the datasheet's tables |
