# risa datasheet

risa is a 5-bit, 1 MS/s flash ADC on SKY130 for the pacing-pulse and artifact detector of
wearable biopotential chips. It converts 0.5 to 1.3 V (25 mV a code) and draws 19.7 uW at
1.8 V and 27 C, references included. Its 31 clocked StrongARM comparators sample vin and their
own ladder tap on equal hold capacitors, set NAND latches, and a 2:1 multiplexer in every slice
turns the thermometer code into a 1-of-N code, which a fat tree of OR gates encodes. A
falling-edge register drives the outputs.

```
            +--------------------- risa_adc --------------------------------------+
 vrefh -----+-[seg]-+ tap31                                                       |
            |       |       31 slices, each:                                      |
            |      ...      sampler pair (3 kohm, switch, 200 fF) on vin and tap  |
            |       |       -> StrongARM (PMOS input 1-15, NMOS input 16-31)      |
            |       + tap1  -> NAND latch -> 2:1 mux -> onehot k                  |
 vrefl -----+-[seg]-+                              |                              |
 vin -------+---> every slice                      v                              |
            |                          fat-tree OR encoder -> code[4:0]           |
 clk -------+---> risa_clock -> track, track_b, clk_n, clk_p    |                 |
 rst_n -----+-------------------------------> risa_logic (falling edge of clk_n)  |---> d0..d4, valid
 vdd, vss --+                                                                     |
            +---------------------------------------------------------------------+
```

Slice k trips at tap k, vrefl + k x 25 mV, so the ideal code is floor((vin - vrefl) / 25 mV),
clipped to 0 and 31. The core (slices 14 to 17) is drawn and extracted, and the rest of the
converter is schematic with estimated wire loads (doc/layout.md).

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | analog in | Input, 0.5 to 1.3 V. While clk is low it drives 31 sampling networks in parallel (3 kohm, a low-Vt transmission gate and 200 fF each, 6.2 pF of hold capacitance in all) and about 60 fF of wiring. While clk is high the switches are open. |
| vrefh | analog in | Top of the ladder, 1.3 V. It sources the ladder current, 4.8 uA at typical. |
| vrefl | analog in | Bottom of the ladder, 0.5 V. It sinks the same current, so its reference must be able to sink. |
| clk | in | 1 MHz, 50% duty. The rising edge samples vin and the falling edge loads the code. |
| rst_n | in | Asynchronous reset of the output register, active low. |
| d0 to d4 | out | Output code, d0 the LSB, from flip-flops of the kit's standard cells (sky130_fd_sc_hd__dfrtn_1). |
| valid | out | High from the second load after reset. d reads 0 until then. |
| vdd, vss | supply | 1.62 to 1.98 V. |

The ladder current is from the ramp run named with the power plot under Curves (i(vrh) = -4.775 uA at
typical). The sampling networks and wire estimates are those of cells/risa_sampler.spice and
cells/risa_adc.spice.

## Operating conditions

| Quantity | Min | Typical | Max | Unit | Note |
|---|---|---|---|---|---|
| vdd | 1.62 | 1.8 | 1.98 | V | |
| Temperature | 0 | 27 | 70 | C | |
| vrefh | | 1.3 | | V | from a source of at most 100 ohm |
| vrefl | | 0.5 | | V | from a source of at most 100 ohm |
| vin | 0.5 | | 1.3 | V | from a source of at most 1 kohm |
| clk frequency | | 1 | | MHz | 50% duty; the benches drive 1 ns edges through 50 ohm |
| Load on d0 to d4 and valid | | 2 | | fF | as in the benches, one register input |

The sign-off corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, resistors and
capacitors high) and fast_hot (ff, 1.98 V, 70 C, resistors and capacitors low). The references
stay at 1.3 V and 0.5 V at every corner. Six crossings of these ranges were run once on the
shortest benches (doc/crossings.md), and none was worse than the corner on its side.

## Timing

The rising edge of clk opens the sampling switches, and that instant is the sampling instant.
The comparator clocks start 1 to 2 ns later, so evaluation never begins while a switch still
conducts. The comparators, latches, multiplexers and encoder settle while clk is high, and
the falling edge loads the code into d. The code of the sample taken at rising edge n is on d
from falling edge n and stays there for one period, so a receiving block takes it at rising
edge n+1, one clock after the sample.

```
 time (us)      0                   0.5                 1.0                 1.5
 clk        ____/"""""""""""""""""""\___________________/"""""""""""""""""""\______
                ^ sample n          ^ load n            ^ sample n+1        ^ load n+1
 switches   ====X= hold ============X= track ===========X= hold ============X= track
 code[4:0]  = n-1 X~~X=== code n =========================X~~X=== code n+1 =========
 d[4:0]     ======== code n-1 ======X====== code n =========================X= n+1 =
 valid      """"""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""
```

The code moves (X~~X) while the comparators decide and the 1-of-N lines and the encoder
settle. The 1-of-N lines of the drawn core settle within 31.1 ns at slow_cold (table below), and
the encoder adds two gate delays.

After reset the first falling edge only arms the register, so the sample of the first rising
edge after rst_n rises is never shown. In the benches rst_n is released at 0.25 us:

```
 time (us)      0.25       1.0        1.5        2.0        2.5        3.0        3.5
 rst_n      ____/""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""
 clk        _______________/""""""""""\__________/""""""""""\__________/""""""""""\__
                           ^ sample   ^ arms     ^ sample A ^ load A   ^ sample B ^ load B
 d[4:0]     ================== 0 ===========================X======= A ===========X= B
 valid      ________________________________________________/"""""""""""""""""""""""""
```

| Interval, from clk crossing half the supply | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| rising edge to both sampling switches open (track_b at 90%, track at 10%) | 0.42 to 0.64 ns | 0.57 to 0.86 ns | 0.51 to 0.54 ns | kick records of the clean-clone run of commit 192f948 |
| rising edge to clk_n at half the supply (NMOS comparators evaluate) | 1.72 to 1.97 ns | 2.54 to 2.89 ns | 1.59 to 1.66 ns | same |
| rising edge to clk_p at half the supply (PMOS comparators evaluate) | 2.41 to 2.63 ns | 3.78 to 4.11 ns | 1.91 to 1.95 ns | same |
| rising edge to a decision at 0.5 LSB overdrive, slices 1, 15, 16 and 31 | 11.3 ns | 28.8 ns | 8.0 ns | kick row, the clean-clone run of commit cf4d441 |
| rising edge to every 1-of-N line of the drawn core settled | 12.4 ns | 31.1 ns | 8.9 ns | decode, risa_midscale configuration, the clean-clone run of commit cf4d441 |
| falling edge to d0 to d4 and valid at half the supply | 2.84 to 2.93 ns | 4.62 to 4.79 ns | 1.96 to 2.06 ns | overrange runs below |

`scripts/timing.py` reads these intervals from a kick record (kick.txt) and from any converter
record with d and valid (ramp.txt, overrange.txt). The kick records are of commit 192f948, whose
clock cell and samplers are those of this release. The register is clocked by clk_n, the
in-phase comparator clock, so d moves a few nanoseconds after the falling edge of clk and stays
put for the rest of the period. The latches hold the code through the whole low phase of clk,
so the code never moves near the loading edge.

## Figures

<!-- begin: generated by scripts/datasheet_table.py -->
Generated by `scripts/datasheet_table.py` from the clean-clone run of commit cf4d441 (configurations risa, risa_midscale). Run names the configuration and the bench, and a row that the run did not reach reads "not run".

| Row | Limit | typical | slow_cold | fast_hot | Source | Run |
|---|---|---|---|---|---|---|
| Full-scale ramp, missing codes, typical | at most 0 | 0 |  |  | schematic | risa, ramp |
| Full-scale ramp, missing codes, every corner | at most 0 | 0 | 0 | 0 | schematic | risa, ramp |
| Full-scale ramp, conversions more than one code from ideal, typical | at most 0 | 0 |  |  | schematic | risa, ramp |
| Full-scale ramp, conversions more than one code from ideal, every corner | at most 0 | 0 | 0 | 0 | schematic | risa, ramp |
| Power at 1.8 V, 27 C, 1 MS/s, references and clock buffers included | at most 35 uW | 19.7 |  |  | schematic | risa, ramp |
| Power, stretch goal | at most 20 uW (stretch) | 19.7 |  |  | schematic | risa, ramp |
| PMOS-input comparator offset sigma, untrimmed, worst corner | at most 5 mV | 2.15 | 1.65 | 2.95 | extracted | risa, offset |
| NMOS-input comparator offset sigma, untrimmed, worst corner | at most 5 mV | 1.46 | 1.46 | 1.50 | extracted | risa, offset |
| 1-of-N outputs valid after the sampling edge, slow corner, 1.62 V, 0 C | at most 100 ns |  | 30.0 |  | extracted | risa, decode |
| Worst \|DNL\|, fixed-seed mismatch, worst corner | at most 0.8 LSB | 0.30 (worst of 10) | 0.28 (worst of 10) | 0.43 (worst of 10) | model | risa, model |
| Worst \|INL\|, fixed-seed mismatch, worst corner | at most 0.7 LSB | 0.26 (worst of 10) | 0.28 (worst of 10) | 0.31 (worst of 10) | model | risa, model |
| SNDR with an input near Nyquist, stretch goal | at least 28 dB (stretch) | 31.8 (worst of 10) | 31.7 (worst of 10) | 31.7 (worst of 10) | model | risa, model |
| Model against transistors, worst mid-scale code transition, every corner | at most 0.3 LSB | 0.02 | 0.04 | 0.05 | model and schematic | risa, agreement |
| Self-checking bench around the model, failed checks | at most 0 | 0 |  |  | RTL | risa, logic |
| Reset test in Icarus, unknown output bits after reset | at most 0 | 0 |  |  | RTL | risa, logic |
| Stock OpenROAD flow, violations after detailed routing | at most 0 | 0 |  |  | routed layout | risa, flow |
| Stock OpenROAD flow, worst setup slack at slow and fast corners, 5% derate | at least 0 ns | 349 |  |  | routed layout | risa, flow |
| Stock OpenROAD flow, worst hold slack at slow and fast corners, 5% derate | at least 0 ns | 0.22 |  |  | routed layout | risa, flow |
| Gate-to-gate error when evaluation starts, slices 1, 15, 16 and 31 at 0.5 LSB overdrive, steady input | at most 2.5 mV | 0.97 | 0.78 | 1.21 | schematic | risa, kick |
| Gate-to-gate error when evaluation starts, first conversion after an input step of up to 31 LSB | at most 2.5 mV | 0.95 | 0.75 | 1.20 | schematic | risa, kick |
| Decision time from the clk pin at 0.5 LSB overdrive, slices 1, 15, 16 and 31 | at most 30 ns | 11.3 | 28.8 | 8.04 | schematic | risa, kick |
| Mean offset of slice 14 (PMOS input) over the samples | -2.5 to 2.5 mV | -0.32 | -0.21 | -0.79 | extracted | risa, offset |
| Mean offset of slice 15 (PMOS input) over the samples | -2.5 to 2.5 mV | 0.24 | 0.19 | 0.17 | extracted | risa, offset |
| Mean offset of slice 16 (NMOS input) over the samples | -2.5 to 2.5 mV | 0.27 | 0.27 | 0.38 | extracted | risa, offset |
| Mean offset of slice 17 (NMOS input) over the samples | -2.5 to 2.5 mV | 0.11 | -0.06 | 0.06 | extracted | risa, offset |
| Sampling switches open to the first comparator clock at half the supply | at least 0.5 ns | 1.31 | 1.98 | 1.05 | schematic | risa, kick |
| 1-of-N outputs of the drawn core valid after the sampling edge, every corner | at most 100 ns | 12.4 | 31.1 | 8.95 | extracted | risa_midscale, decode |
| Area of the drawn core, slices 14 to 17 with the ladder's dummy segments | at most 11,700 um2 | 10,640 |  |  | extracted | risa_midscale, layout |
<!-- end: generated by scripts/datasheet_table.py -->

Source names the netlist that the row's figure comes from. The converter runs (ramp, kick)
simulate the 27 schematic slices, the clock, the encoder and the synthesised output register as
transistors with the extracted core in its place, and their rows carry the specification's
"schematic" label. The offset and decode benches run the extracted core in the mid-scale fixture.
Model rows are the real-number model fed from block simulations of the same corner and seed
(doc/model.md), RTL rows run in Icarus, and the flow rows come from the stock OpenROAD flow's
routed layout. In that run both configurations ended SIGNOFF PASS, and the four planted faults
(multiplexer, ladder, register and layout) were caught.

The table is regenerated from a later sign-off run with

    python3 scripts/datasheet_table.py --run "the clean-clone run of commit X" \
        build/signoff/risa build/signoff/risa_midscale --into doc/datasheet.md

The offset rows judge slices 15 and 16. The same run searched slices 14 and 17 as well (sigma
and mean over 30 samples, mV):

| Slice | typical | slow_cold | fast_hot |
|---|---|---|---|
| 14 (PMOS) | 2.39, mean -0.32 | 1.85, mean -0.21 | 3.25, mean -0.79 |
| 15 (PMOS) | 2.15, mean 0.24 | 1.65, mean 0.19 | 2.95, mean 0.17 |
| 16 (NMOS) | 1.46, mean 0.27 | 1.46, mean 0.27 | 1.50, mean 0.38 |
| 17 (NMOS) | 1.91, mean 0.11 | 2.13, mean -0.06 | 2.18, mean 0.06 |

Every sigma is within the specification's 5 mV, and slices 14 and 15 at fast_hot are above
our 2.5 mV design target (doc/offset.md).

## Curves

The curves below come from the clean-clone run of commit cf4d441, each drawn by the script named
with it from that run's folders.

Code against input, ramp bench at typical (`scripts/plot_ramp.py`, from the run's
ramp_codes.csv):

![Code against input, ramp bench at typical](ramp_typical.png)

DNL and INL against code from the model at fast_hot, the worst corner of both rows, all 10 seeds
(`scripts/plot_linearity.py`, from each model run's transitions.csv, endpoint line):

![DNL and INL, model, fast_hot](linearity_fast_hot.png)

Spectrum of a coherent sine near Nyquist (2039 cycles in 4096 conversions, 0.498 MHz, 0.98 of
full scale) from the model at fast_hot, seed 1, the lowest SNDR of the run at 31.7 dB
(`scripts/plot_spectrum.py`, from the run's codes_sine.csv):

![Spectrum, model, fast_hot](spectrum_fast_hot.png)

Offset histograms of slices 14 to 17 at each corner, extracted core (`scripts/plot_offset.py`,
from every `spec/offset/*/post.log` of the run):

![Offset histograms of the drawn slices](offset_histogram.png)

Power by source, ramp bench at typical (`scripts/plot_power.py`, from the run's ramp.txt over
the window that the power row averages). vdd delivers 15.90 uW and vrefh 6.21 uW, while vrefl
takes 2.39 uW back, since the ladder's current flows into it; the total is the power row's
19.72 uW:

![Power by source](power_split.png)

The drawn core, 157 x 68 um (`make layout-plot` on the same commit):

![risa_midscale](risa_midscale_layout.png)

## Outside normal use

### Input beyond the references

The output clips at 0 below vrefl and at 31 above vrefh and never wraps around. The overrange
bench (`benches/overrange.sp`, outside CI as `make overrange`) converts twice at each of 0.3,
0.45, 1.35, 1.6 and 1.8 V after two warm-up conversions at 0.91 V, then twice at 0.91 V again.
On the cells of commit c7ecbba, the bench run at typical and then at slow_cold and fast_hot
(`signoff sim` of records/risa_overrange.toml's bench, then part of the main configuration)

printed the same codes at every corner:

| vin (V) | 0.3 | 0.45 | 1.35 | 1.6 | 1.8 | 0.91 after 1.8 |
|---|---|---|---|---|---|---|
| code, typical, slow_cold and fast_hot | 0 | 0 | 31 | 31 | 31 | 16 |

No conversion was more than one code from the clipped ideal code (code_errors = 0). At
slow_cold 1.8 V is 0.18 V above the 1.62 V supply, and the first conversion back at 0.91 V still
read 16. The current into vin while it was above the supply was not recorded.

### One bubble gives a large sparkle

A bubble is a comparator that reads 0 between neighbours that read 1. Because onehot k is
t k XOR t k+1, a bubble raises three lines instead of one. Take the mid-scale case, slice 15 low
with slices 1 to 14 and 16 high and 17 to 31 low:

| Line | t k | t k+1 | onehot k |
|---|---|---|---|
| 14 | 1 | 0 | 1 |
| 15 | 0 | 1 | 1 |
| 16 | 1 | 0 | 1 |

The fat tree ORs 01110, 01111 and 10000 into 11111, so the converter reads 31 where 15 or 16
was due. A bubble at slice b in general reads (b-1) OR b OR (b+1), so the worst are 16 codes too
high at slice 15, 15 at slice 16, 8 at slices 7 and 23 and 7 at slices 8 and 24, and at most 4
elsewhere (`scripts/sparkle.py` prints every case).

A bubble needs the trip point of slice k above that of slice k+1, that is offsets that differ
by more than an LSB (25 mV). With the measured means and sigmas, the chance that a pair is
inverted on a given chip is Q((25 mV - (mean k - mean k+1)) / sqrt(sigma k^2 + sigma k+1^2)):

| Pair | Corner | Sigmas (mV) | Inverted, per chip | Closest trips in 30 samples |
|---|---|---|---|---|
| 14, 15 | typical | 2.39, 2.15 | 9.6e-16 | 17.8 mV |
| 14, 15 | fast_hot | 3.25, 2.95 | 1.7e-9 | 16.5 mV |
| 15, 16 | fast_hot | 2.95, 1.50 | 1.3e-14 | 18.4 mV |
| 16, 17 | fast_hot | 1.50, 2.18 | 5.7e-21 | 19.4 mV |
| 1, 2 | fast_hot | 1.90, 1.90 (assumed) | 6.8e-21 | not searched |
| 30, 31 | slow_cold | 2.29, 2.29 (assumed) | 5.8e-15 | not searched |

`scripts/sparkle.py` computed the table, with the offset runs of the clean-clone run above for
the mid-scale rows (it prints every pair at every corner). Slices 2 and 30 were never searched, so
those rows take them as slices 1 and 31 (`make offset-ends` on commit d117ef3, 30 samples,
doc/offset.md). The likely place for a bubble is the pair 14, 15 at fast_hot, about two chips in
a billion, where it reads 31 in place of 14 or 15. An inverted pair makes a code of negative
width, a DNL below -1 LSB, so the dnl row fails on any of its fixed seeds that has one.

### Noise

This is an estimate. ngspice has no periodic noise analysis and its devices are silent in a
transient run, so no transistor bench sees noise. The model bench estimates it from .noise runs
at the corner of each run (doc/model.md): kT/C of the two hold nodes of a comparator, 0.136 mV
rms at typical, and the input pair's noise over the bandwidth of its integration time, 0.19 mV
for the PMOS comparator and 0.38 mV for the NMOS one at typical (seed 1 of the run above). The
larger total, 0.42 mV rms at typical (0.37 mV at slow_cold, 0.50 mV at fast_hot), is what the model adds to every decision
as a seeded Gaussian, so the DNL, INL and SNDR rows include it. It is 0.02 LSB, small against the
offsets. The bubble chances above count kT/C alone. With 0.47 mV of comparator noise added
(`scripts/sparkle.py --comparator-noise-mv 0.47`), every pair's chance grows, most at the rarest pairs
(about 500 times at 15, 16 at slow_cold, to 1.3e-27), and stays below 1e-8 a chip (2.8e-9 for
14, 15 at fast_hot).

### Reset and power-up

While rst_n is low, d is 0 and valid low. If clk is high while the supply comes up and rst_n is
released before the first falling edge, the first load would encode hold nodes that were never
sampled, which is why that load only arms the register. The logic bench and its reset test
check this in Icarus (doc/failures.md), and in the overrange runs valid rose at the second
falling edge after the release (2.50 us) at every corner.

### Not characterised

No run covers a clock other than 1 MHz at 50% duty, a supply or temperature outside the ranges
above, references other than 1.3 V and 0.5 V, a source above 1 kohm, or an input below 0.3 V or
above 1.8 V.
