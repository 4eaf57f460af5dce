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

The mid-scale core (slices 14 to 17) is drawn and extracted, and every bench simulates the
extraction in its place; the other slices, the clock, the encoder and the logic are schematics
with estimated wire loads. The figures below are from the clean-clone CI run of this release
(`signoff run signoff/risa.toml` and `signoff run signoff/risa_midscale.toml`), one run per bench,
corner and sample.

RESULTS_TABLE

The linearity, spectrum and agreement rows need the real-number model, which is not written
yet, and the logic rows need its bench and the flow script. Slice 1's comparator misses our
2.5 mV offset target (doc/offset.md). Rows that are not met yet, and every part that is not
built yet, are listed in `signoff/pending`, which CI prints after each run.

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
Yosys, Icarus Verilog, Magic, Netgen and KLayout with its Python module (`$PYTHON_EXE`), the
sky130A kit under `$PDK_ROOT`, and Python 3 with venv. The Makefile puts numpy, scipy, pytest and
matplotlib in `.venv`. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off.
`SIGNOFF OPEN` means that every failing item is on the pending list.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the top level risa_adc |
| rtl/risa_logic.sv | output register, synthesised by `scripts/synth_logic.py` into kit standard cells (build/risa_logic.spice), which the transistor runs simulate |
| benches/ | ngspice decks: ramp, kick, decode, offset (and offset_ends outside CI), and the mid-scale fixture |
| measure/ | Python that reads what the decks write and prints the figures |
| tests/ | pytest tests of the measurements, on records in tests/cases/ with known answers |
| layout/ | klayout.db scripts that draw the core, one block a file, on devices that Magic's generators draw |
| signoff/ | sign-off configurations (risa, and risa_midscale for the drawn core), the locked limits and the pending list |
| records/ | configurations of runs too long for CI (`make crossings`, `make offset-ends`), recorded in doc/ |
| doc/ | design review, design failures, layout, offset, crossings, CPU times and plots |
