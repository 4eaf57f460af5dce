# risa

risa is a 5-bit, 1 MS/s flash ADC on SKY130 for the pacing-pulse and artifact detector of
wearable biopotential chips. It converts 0.5 to 1.3 V (25 mV a code) from a 1 kohm source and
draws 17.3 uW at 1.8 V (ramp bench, typical). Its 31 comparators are clocked StrongARM latches with no static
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

## Results

Every figure below is from the schematic (estimated wire loads, no layout yet) and from one run
of `signoff sim signoff/risa.toml BENCH --corner CORNER` per bench and corner, on the design
as committed here. The whole sign-off (`signoff run signoff/risa.toml`) runs the same benches
in CI.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Missing codes, full-scale ramp | 0 | 0 | 0 | 0 | ramp |
| Conversions more than one code from ideal | 0 | 0 | 0 | 0 | ramp |
| Power at 1.8 V, 27 C, 1 MS/s | 35 uW (stretch 20 uW) | 17.3 uW | | | ramp |
| PMOS comparator offset sigma, 30 samples | 5 mV | 1.57 mV | 1.54 mV | 3.95 mV | offset |
| NMOS comparator offset sigma, 30 samples | 5 mV | 1.91 mV | 1.89 mV | 1.94 mV | offset |
| 1-of-N outputs valid after the sampling edge | 100 ns | | 22.7 ns | | decode |
| Decision time at 0.5 LSB, slices 1, 15, 16, 31 (own row) | 30 ns | 10.8 ns | 21.9 ns | 8.3 ns | kick |
| Gate error at the decision instant (own row, not met) | 2.5 mV | 7.59 mV | 5.43 mV | 10.97 mV | kick |
| Same, first decision after a step (own row, not met) | 2.5 mV | 7.73 mV | 5.49 mV | 10.84 mV | kick |

The PMOS offset at fast_hot meets the specification but not our design target of 2.5 mV,
which the linearity rows will need. The kick and step rows are not met yet (see
`doc/failures.md`). The linearity, spectrum and agreement rows need the real-number model,
which is not written yet, and the logic rows need its bench and the flow script.

![Code against input, ramp bench at typical](doc/ramp_typical.png)

Rows that are not met yet, and every part that is not built yet, are listed in
`signoff/pending`, which CI prints after each run.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | in | 0.5 to 1.3 V, from a source of up to 1 kohm |
| vrefh, vrefl | in | ladder ends, 1.3 V and 0.5 V, from references of up to 100 ohm |
| clk | in | 1 MHz, 50% duty; the rising edge samples vin |
| rst_n | in | asynchronous reset of the output register, active low |
| d0 to d4 | out | output code, loaded on the falling edge of clk |
| valid | out | high from the first load after reset |
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 70 C |

The code of the sample taken at a rising edge appears on d at the next falling edge and is
stable for the following microsecond, so a receiving block takes it at the next rising edge.
The ideal code is floor((vin - vrefl) / 25 mV), clipped to 0 to 31.

## Use

Two commands do all the set-up on a fresh machine. The first runs the converter's ramp at the
typical corner (about 35 CPU-minutes) and draws `doc/ramp_typical.png`, code against input:

    make ramp

The second runs the measurement tests and then the whole sign-off:

    make test

risa needs these tools on the machine: `signoff` (the project's sign-off command), ngspice,
Yosys and Icarus Verilog, and Python 3 with venv. The Makefile puts numpy, scipy, pytest and
matplotlib in `.venv`. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off.
`SIGNOFF OPEN` means that every failing item is on the pending list.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the top level risa_adc |
| rtl/risa_logic.sv | output register, synthesised by `scripts/synth_logic.py` into kit standard cells (build/risa_logic.spice), which the transistor runs simulate |
| benches/ | ngspice decks: ramp, kick, decode and offset |
| measure/ | Python that reads what the decks write and prints the figures |
| tests/ | pytest tests of the measurements, on records in tests/cases/ with known answers |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, CPU times and plots |
