# risa datasheet

risa is a 5-bit, 1 MS/s flash ADC on SKY130 for the pacing-pulse and artifact detector of
wearable biopotential chips. It converts 0.5 to 1.3 V (25 mV a code) and takes 29.5 uW from its
supply and references at 1.8 V and 27 C. Its 31 clocked StrongARM comparators sample vin and their
own ladder tap on equal hold capacitors, set NAND latches, and a 2:1 multiplexer in every slice
turns the thermometer code into a 1-of-N code, which a fat tree of OR gates encodes. A
falling-edge register drives the outputs. Between bursts of conversions a power-down pin, pd,
stops the internal clocks and opens the ladder, and risa then draws 10 nA at typical.

```
            +--------------------- risa_adc --------------------------------------+
 vrefh -----+sw[seg]+ tap31                                                       |
            |       |       31 slices, each:                                      |
            |      ...      sampler pair (3 kohm, switch, 200 fF) on vin and tap  |
            |       |       -> StrongARM (PMOS input 1-15, NMOS input 16-31)      |
            |       + tap1  -> NAND latch -> 2:1 mux -> onehot k                  |
 vrefl -----+-[seg]-+                              |                              |
 vin -------+---> every slice                      v                              |
            |                          fat-tree OR encoder -> code[4:0]           |
 clk -------+---> risa_clock -> track, track_b, clk_n, clk_p    |                 |
 pd --------+---> clock gate in risa_clock, sw, risa_logic      v                 |
 rst_n -----+-------------------------------> risa_logic (falling edge of clk_n)  |---> d0..d4, valid
 vdd, vss --+                                                                     |
            +---------------------------------------------------------------------+
```

Slice k trips at tap k, vrefl + k x 25 mV, so the ideal code is floor((vin - vrefl) / 25 mV),
clipped to 0 and 31. Every slice is drawn, in one array with the whole ladder (885 x 69 um), and
every transistor bench simulates the slices' extractions. The clock buffer and the encoder are
still schematics, with the array's wiring as estimated loads (doc/layout.md), and the output
register is the stock flow's final netlist of standard cells.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | analog in | Input, 0.5 to 1.3 V. While clk is low it drives 31 sampling networks in parallel (3 kohm, a low-Vt transmission gate and 200 fF each, 6.2 pF of hold capacitance in all) and the array's vin bus (about 180 fF of wiring in all, extracted). While clk is high the switches are open. |
| vrefh | analog in | Top of the ladder, 1.3 V. It sources the ladder current, 4.8 uA at typical. |
| vrefl | analog in | Bottom of the ladder, 0.5 V. It sinks the same current, so its reference must be able to sink. |
| clk | in | 1 MHz, 50% duty. The rising edge samples vin and the falling edge loads the code. |
| rst_n | in | Asynchronous reset of the output register, active low. |
| pd | in | Power-down, active high. It stops the internal clocks at the next low phase of clk, opens the switch at the top of the ladder and clears the output register at once, as rst_n does. Its gate is a 48 um pfet at the ladder's vrefh end and two small gates in the clock buffer and the register. |
| d0 to d4 | out | Output code, d0 the LSB, from flip-flops of the kit's standard cells (sky130_fd_sc_hd__dfrtn_1). |
| valid | out | High from the fourth load after rst_n rises or pd falls. d reads 0 until then. |
| vdd, vss | supply | 1.62 to 1.98 V. |

The ladder current is from the ramp run named with the power plot under Curves (i(vrh) = -4.775 uA at
typical). The sampling networks are those of cells/risa_sampler.spice, and the vin wiring is the
array's extraction (doc/layout.md).

## Operating conditions

| Quantity | Min | Typical | Max | Unit | Note |
|---|---|---|---|---|---|
| vdd | 1.62 | 1.8 | 1.98 | V | |
| Temperature | 0 | 27 | 70 | C | |
| vrefh | | 1.3 | | V | from a source of at most 100 ohm |
| vrefl | | 0.5 | | V | from a source of at most 100 ohm |
| vin | 0.5 | | 1.3 | V | from a source of at most 1 kohm |
| clk frequency | | 1 | 2 | MHz | 50% duty; the benches drive 1 ns edges through 50 ohm; the specification holds at 1 MHz, 2 MHz is the rate sweep's (Conversion rate) |
| pd setup before a rising edge of clk | 2 | | | ns | for pd falling to be taken at that edge; otherwise it is taken a period later, never as a shorter pulse |
| Load on d0 to d4 and valid | | 2 | | fF | as in the benches, one register input |

The sign-off corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, resistors and
capacitors high) and fast_hot (ff, 1.98 V, 70 C, resistors and capacitors low). The references
stay at 1.3 V and 0.5 V at every corner. Six crossings of these ranges were run once on the
shortest benches (doc/crossings.md), and none was worse than the corner on its side.

Apply vdd before vrefh and vin, and remove it after them, because while vdd is more than a diode
drop below vrefh the source-well junction of the ladder's power-down switch, a pfet with its
source on vrefh and its n-well on vdd, conducts from vrefh into vdd.

## Power

Power is the power that the sources deliver, each source's average over the ramp bench (160
conversions at 1 MS/s): vdd and vrefh deliver, while vrefl sinks the ladder's current, and a
reference that sinks gives no power back, so it counts as zero. At typical (1.8 V, 27 C) vdd
delivers 23.32 uW and vrefh 6.21 uW, 29.53 uW in all, against the specification's 35 uW; the
20 uW stretch goal is missed. The power dissipated in risa is 27.14 uW, since vrefl takes
2.39 uW, and the ladder takes 3.82 uW of it. At slow_cold the sources deliver 22.1 uW and at
fast_hot 41.1 uW (two-core clean-clone run of commit 2630a62). At fast_hot that is 3.6 uW less
than before the latch, multiplexer and clock-buffer pfets that are off in a phase of every
conversion grew to 0.18 um, which cut their leakage (eight-core clean-clone run of commit
ee24b8e: 29.27, 21.8 and 44.7 uW). The power plot below is from the two-core run of commit
f2ef028 (29.20 uW at typical).

### Power-down

With pd high and clk running, the samplers track, both comparator kinds rest in reset with their
tails off, the latches hold, and the switch at the top of the ladder is open, so every tap rests
at vrefl. What remains is leakage and the clock gate's own input stage, which still follows clk.
The table gives the current from each source, averaged over two clock periods that start 5.5 us
after the internal clocks stopped (power-down bench, `signoff sim signoff/risa.toml powerdown
--corner typical,slow_cold,fast_hot` on commit 9394c0c). A negative current is one that the
source sinks.

| Source | typical | slow_cold | fast_hot |
|---|---|---|---|
| vdd | 10.19 nA | 7.99 nA | 279.4 nA |
| vrefh | -0.0005 nA | -0.0003 nA | -0.0013 nA |
| vrefl | -0.19 nA | -2.01 nA | 0.31 nA |
| sum of magnitudes (own rows: at most 100 nA at typical, 1 uA at fast_hot) | 10.4 nA | 10.0 nA | 279.7 nA |

Almost all of it is subthreshold leakage of pfets that hold the supply across them. A pfet_01v8
0.15 um long leaks about 32 nA a micron at fast_hot, so the latch and multiplexer devices and the
clock buffer's pfets that are off in power-down are 0.18 um long (doc/failures.md). The ladder
needs about 5 us after pd rises to discharge its hold capacitors into vrefl (a slowest mode of
about 0.7 us with the top end open), and vrefl takes that charge back.

## Timing

The rising edge of clk opens the sampling switches, and that instant is the sampling instant.
The comparator clocks start later: clk_n and clk_p cross half the supply 2.14 to 4.61 ns
after the rising edge, and at least 1.2 ns after both switches are open at every corner (table
below), so evaluation never begins while a switch still conducts. The comparators, latches,
multiplexers and encoder settle while clk is high, and the falling edge loads the code into d. The code of the sample taken at rising edge n is on d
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
settle. The 1-of-N lines of the drawn core settle within 29.9 ns at slow_cold and those of the whole array within 30.4 ns (table below), and
the encoder adds two gate delays.

After rst_n rises or pd falls, valid rises on the fourth load, and d reads 0 until then. The
ladder recharges the hold capacitors only while clk is low, so with the release just before a
rising edge the samples of the second and third loads have had 0.5 and 1.0 us of track and can
be a code off at slow_cold; the fourth has had 1.5 us (design review, finding 18). In the ramp
bench rst_n is released at 0.25 us, while clk is low:

```
 time (us)  0.25  1.0   1.5   2.0   2.5   3.0   3.5   4.0   4.5   5.0   5.5
 rst_n      _/""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""
 clk        ________/"""""\_____/"""""\_____/"""""\_____/"""""\_____/"""""\__
                    ^ s1  ^ L1  ^ s2  ^ L2  ^ s3  ^ L3  ^ s4  ^ L4  ^ s5  ^ L5
 d[4:0]     ========================= 0 =====================X== s4 ===X== s5
 valid      _________________________________________________/"""""""""""""""
```

s is a sample and L a load. pd is taken by a latch that is transparent while clk is low, as in
an integrated clock gate. The internal clocks stop and restart only in the low phase: a pd edge
during a high phase waits for the falling edge, so no sampling pulse is cut short or started late
(the clock-gate bench moves pd in every phase of clk and within 1 ns of both edges, and the
shortest internal phase is 498.7 ns at slow_cold against the 500 ns of clk in the two-core
clean-clone run of commit 2630a62). pd falling is taken at a rising
edge if it settles at least 2 ns before it. At slow_cold 1 ns was enough and 0.5 ns was not, and
that edge was then skipped whole (a deck of risa_clock alone at the converter's clock loads,
working tree of commit d509e83). Entry with pd rising in a high phase, and wake-up with pd falling
5 ns before a rising edge:

```
 clk    ___/"""\___/"""\___/"""\___/"""\___/"""\___/"""\___/"""\___/"""\___/"""\________
 pd     _____/""""""""""""""""""""""""""""\_____________________________________________
 clk_n  ___/"""\___________________________/"""\___/"""\___/"""\___/"""\___/"""\________
                                              L1      L2      L3      L4      L5
 d      = c =X============== 0 ========================================X= c4 ==X= c5 ===
 valid  """""\_________________________________________________________/""""""""""""""""
 taps   =====\____ at vrefl ______________/~~ recharging while clk is low ~~= settled ==
```

pd rising clears d and valid at once; the high phase under way finishes. The wake-up time, from
pd falling to valid, is 3.5 clock periods and the register's delay (3.512 us at slow_cold, 3.509 us at typical, power-down bench), and the first valid code is of the sample taken 3 us after the release.

| Interval, from clk crossing half the supply | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| rising edge to both sampling switches open (track_b at 90%, track at 10%) | 0.91 to 1.00 ns | 1.25 to 1.30 ns | 0.75 to 0.86 ns | kick records of the eight-core clean-clone run of commit 82fc16c |
| rising edge to clk_n at half the supply (NMOS comparators evaluate) | 2.57 to 2.70 ns | 3.95 to 4.07 ns | 2.14 to 2.19 ns | same |
| rising edge to clk_p at half the supply (PMOS comparators evaluate) | 3.08 to 3.17 ns | 4.57 to 4.61 ns | 2.31 to 2.42 ns | same |
| rising edge to a decision at 0.5 LSB overdrive, slices 1, 15, 16 and 31 | 12.0 ns | 29.2 ns | 8.6 ns | kick row, the two-core clean-clone run of commit f2ef028 |
| rising edge to every 1-of-N line of the drawn core settled | 12.9 ns | 29.9 ns | 9.3 ns | decode, risa_midscale configuration, the same run |
| rising edge to all 31 1-of-N lines of the drawn array settled, every code | 13.0 ns | 30.4 ns | 9.3 ns | staircase, risa_array configuration, the same run |
| falling edge to d0 to d4 and valid at half the supply | 3.48 to 3.74 ns | 5.78 to 6.01 ns | 2.45 to 2.73 ns | ramp records of the eight-core clean-clone run of commit 82fc16c |

`doc/timing.py` reads these intervals from a kick record (kick.txt) and from any converter
record with d and valid (ramp.txt, overrange.txt). The kick records have 20 rising edges a
corner, and the ramp records 86, 66 and 77 transitions of d and valid after a falling edge
(typical, slow_cold, fast_hot). The ramp runs at a 100 ns maximum step, and its records also
hold 34, 8 and 37 transitions of d within 0.35 ns of a rising edge of clk, which `doc/timing.py`
lists apart: pulses under 0.5 ns, or a bit that stays wrong until the next load. They are the
solver's, since after a long quiet step flip-flops of the register settle in their other state
(doc/failures.md). A copy of that run's typical ramp deck at a 25 ns maximum step had none and
gave 3.48 to 3.73 ns from its 58 transitions, with the same 160 codes. The ramp reads d 20 ns
before each rising edge, so its code rows do not see them. The register is clocked by clk_n, the
in-phase comparator clock, so d moves a few nanoseconds after the falling edge of clk and stays
put for the rest of the period. The latches hold the code through the whole low phase of clk,
so the code never moves near the loading edge.

## Conversion rate

risa is specified at 1 MS/s, and it converts at up to 2 MS/s at both slow_cold and fast_hot.
Each rate was judged as the sign-off judges 1 MHz: the ramp with five conversions a code, no
missing code and no conversion more than one code off, and the kick bench's held and step errors
under 2.5 mV, with its decision time and clock gap rows (`make rate-sweep`, doc/rate.md):

| clk (MHz, 50% duty) | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| step error, slow_cold (mV) | 0.67 | 2.14 | 2.62 | 1.85 | 4.86 |
| step error, fast_hot (mV) | 1.02 | 1.51 | 2.92 | 3.48 | 2.82 |
| missing codes, both corners | 0 | 0 | 0 | 0 | 0 |
| power, slow_cold (uW) | 22.0 | 38.4 | 54.7 | 70.9 | 87.1 |
| power, fast_hot (uW) | 45.2 | 77.9 | 110.2 | 142.8 | 175.1 |
| passes at both corners, with every slower rate | yes | yes | no | no | no |

The limit is the track phase: the residue that the comparators' decisions leave on the ladder
taps decays with the ladder's slowest mode, and after a step of many codes it is still above the
budget at the next sample from 3 MHz up. The sweep ran on the working tree of commit d509e83; on
commit 2630a62 the kick bench gave the same verdicts at 2 and 3 MHz, with step errors within
0.01 mV. At 2 MHz and typical the sources deliver 52.9 uW (ramp at 2 MHz, commit 2630a62), above the
specification's 35 uW, which holds at 1 MS/s. The output register's flow timing is closed at
1 MHz only; at 2 MHz the register is covered by the transistor ramps, which simulate its
standard cells.

## Figures

<!-- begin: generated by doc/datasheet_table.py -->
Generated by `doc/datasheet_table.py` from the two-core clean-clone run of commit 2630a62 (configurations risa, risa_midscale, risa_array). Run names the configuration and the bench, and a row that the run did not reach reads "not run".

| Row | Limit | typical | slow_cold | fast_hot | Source | Run |
|---|---|---|---|---|---|---|
| Full-scale ramp, missing codes, typical | at most 0 | 0 |  |  | schematic | risa, ramp |
| Full-scale ramp, missing codes, every corner | at most 0 | 0 | 0 | 0 | schematic | risa, ramp |
| Full-scale ramp, conversions more than one code from ideal, typical | at most 0 | 0 |  |  | schematic | risa, ramp |
| Full-scale ramp, conversions more than one code from ideal, every corner | at most 0 | 0 | 0 | 0 | schematic | risa, ramp |
| Power at 1.8 V, 27 C, 1 MS/s, references and clock buffers included | at most 35 uW | 29.5 |  |  | schematic | risa, ramp |
| Power, stretch goal | at most 20 uW (stretch) | 29.5 (missed) |  |  | schematic | risa, ramp |
| PMOS-input comparator offset sigma, untrimmed, worst corner | at most 5 mV | 1.82 | 1.54 | 2.73 | extracted | risa, offset |
| NMOS-input comparator offset sigma, untrimmed, worst corner | at most 5 mV | 2.03 | 2.16 | 2.15 | extracted | risa, offset |
| 1-of-N outputs valid after the sampling edge, slow corner, 1.62 V, 0 C | at most 100 ns |  | 30.6 |  | extracted | risa, decode |
| Worst \|DNL\|, fixed-seed mismatch, worst corner | at most 0.8 LSB | 0.34 (worst of 10) | 0.30 (worst of 10) | 0.44 (worst of 10) | model | risa, model |
| Worst \|INL\|, fixed-seed mismatch, worst corner | at most 0.7 LSB | 0.42 (worst of 10) | 0.34 (worst of 10) | 0.48 (worst of 10) | model | risa, model |
| SNDR with an input near Nyquist, stretch goal | at least 28 dB (stretch) | 31.6 (worst of 10) | 31.6 (worst of 10) | 31.5 (worst of 10) | model | risa, model |
| Model against transistors, worst mid-scale code transition, every corner | at most 0.3 LSB | 0.03 | 0.03 | 0.03 | model and schematic | risa, agreement |
| Self-checking bench around the model, failed checks | at most 0 | 0 |  |  | RTL | risa, logic |
| Reset test in Icarus, unknown output bits after reset | at most 0 | 0 |  |  | RTL | risa, logic |
| Stock OpenROAD flow, violations after detailed routing | at most 0 | 0 |  |  | routed layout | risa, flow |
| Stock OpenROAD flow, worst setup slack at slow and fast corners, 5% derate | at least 0 ns | 350 |  |  | routed layout | risa, flow |
| Stock OpenROAD flow, worst hold slack at slow and fast corners, 5% derate | at least 0 ns | 0.24 |  |  | routed layout | risa, flow |
| Model against transistors with mismatch, slices 1, 14 to 17 and 31 on the shared input, three seeds | at most 0.1 LSB |  |  | 0.03 (worst of 3) | schematic | risa, agreement_shared |
| Gate-to-gate error when evaluation starts, slices 1, 15, 16 and 31 at 0.5 LSB overdrive, steady input | at most 2.5 mV | 0.91 | 0.78 | 1.03 | schematic | risa, kick |
| Gate-to-gate error when evaluation starts, first conversion after an input step of up to 31 LSB | at most 2.5 mV | 0.83 | 0.66 | 0.99 | schematic | risa, kick |
| Decision time from the clk pin at 0.5 LSB overdrive, slices 1, 15, 16 and 31 | at most 30 ns | 12.0 | 29.2 | 8.61 | schematic | risa, kick |
| Worst \|INL\| at the nominal sample, every corner | at most 0.7 LSB | 0.05 | 0.04 | 0.04 | model | risa, model |
| Mean offset of slice 14 (PMOS input) over the samples | -2.5 to 2.5 mV | -0.16 | 0.02 | -0.21 | extracted | risa, offset |
| Mean offset of slice 15 (PMOS input) over the samples | -2.5 to 2.5 mV | 0.78 | 0.38 | 1.09 | extracted | risa, offset |
| Mean offset of slice 16 (NMOS input) over the samples | -2.5 to 2.5 mV | 0.46 | 0.43 | 0.31 | extracted | risa, offset |
| Mean offset of slice 17 (NMOS input) over the samples | -2.5 to 2.5 mV | 0.09 | 0.15 | 0.16 | extracted | risa, offset |
| Sampling switches open to the first comparator clock at half the supply | at least 0.5 ns | 1.65 | 2.69 | 1.30 | schematic | risa, kick |
| Current from vdd, vrefh and vrefl with pd high and clk running, sum of magnitudes | at most 100 nA | 10.4 |  |  | schematic | risa, powerdown |
| Current from vdd, vrefh and vrefl with pd high and clk running, sum of magnitudes | at most 1,000 nA |  |  | 280 | schematic | risa, powerdown |
| Loads from pd falling to valid rising, three wake-ups, the count farthest from 4 | 4 to 4 | 4 | 4 | 4 | schematic | risa, powerdown |
| Wake-ups whose first valid code differs from the settled code, input 0.1 LSB from the edges at taps 1, 16 and 31 | at most 0 | 0 | 0 | 0 | schematic | risa, powerdown |
| Loads from rst_n rising to valid rising after power-up with the hold capacitors at 0 V, the count farthest from 4 | 4 to 4 |  | 4 |  | schematic | risa, powerup |
| Converters whose first valid code after power-up differs from the settled code, input 0.1 LSB from the edges at taps 1, 16 and 31 | at most 0 |  | 0 |  | schematic | risa, powerup |
| Shortest phase of track, track_b, clk_n and clk_p while pd rises and falls in every phase of clk and within 1 ns of its edges | at least 490 ns | 499 | 499 | 500 | schematic | risa, clock_gate |
| Internal clock edges while pd is high with clk running | at most 0 | 0 | 0 | 0 | schematic | risa, clock_gate |
| 1-of-N outputs of the drawn core valid after the sampling edge, every corner | at most 100 ns | 13.1 | 31.2 | 9.31 | extracted | risa_midscale, decode |
| Area of the drawn core, slices 14 to 17 with the ladder's dummy segments | at most 11,700 um2 | 10,852 |  |  | extracted | risa_midscale, layout |
| All 31 1-of-N outputs of the drawn array valid after the sampling edge, staircase over every code | at most 100 ns | 13.1 | 30.8 | 9.41 | extracted | risa_array, staircase |
<!-- end: generated by doc/datasheet_table.py -->

Source names the netlist that the row's figure comes from. The converter runs (ramp, kick) and
the model's block runs simulate all 31 slices as their extractions, with the clock, the encoder
and the synthesised output register as schematic transistors, and their rows carry the
specification's "schematic" label, which the sign-off gives every row of this configuration. The
offset and decode benches run the extracted core and the extracted slices 1 and 31 in the
mid-scale fixture, and the staircase runs the whole extracted array.
Model rows are the real-number model fed from block simulations of the same corner and seed
(doc/model.md), RTL rows run in Icarus, and the flow rows come from the stock OpenROAD flow's
routed layout. In that run all three configurations ended SIGNOFF PASS, and the five planted
faults (multiplexer, ladder, register, clock gate and layout) were caught for the rows they name.

The table is regenerated from a later sign-off run with

    python3 doc/datasheet_table.py --run "the clean-clone run of commit X" \
        build/signoff/risa build/signoff/risa_midscale build/signoff/risa_array --into doc/datasheet.md

The offset rows judge slices 15 and 16. The same run searched slices 14 and 17 as well (sigma
and mean over 30 samples, mV):

| Slice | typical | slow_cold | fast_hot |
|---|---|---|---|
| 14 (PMOS) | 2.95, mean -0.16 | 2.40, mean 0.02 | 3.96, mean -0.21 |
| 15 (PMOS) | 1.82, mean 0.78 | 1.54, mean 0.38 | 2.73, mean 1.09 |
| 16 (NMOS) | 2.03, mean 0.46 | 2.16, mean 0.43 | 2.15, mean 0.31 |
| 17 (NMOS) | 1.85, mean 0.09 | 1.90, mean 0.15 | 1.93, mean 0.16 |

Every sigma is within the specification's 5 mV. Slice 14 at typical and fast_hot and slice 15
at fast_hot are above our 2.5 mV design target (doc/offset.md). Against the run of commit
f2ef028, slice 14 rose by 0.6 mV at fast_hot and slice 16 by 0.6 mV, and slice 15 fell by 0.2 to
0.4 mV. The latch and multiplexer devices grew to 0.18 um and the array gained the power-down
switch in between, and with fixed seeds every added device changes the draws of each sample, so
the two runs do not hold the same samples; with 30 samples a sigma is known to about 13%.

## Curves

The curves below come from the two-core clean-clone run of commit f2ef028, each drawn by the script named
with it from that run's folders.

Code against input, ramp bench at typical (`doc/plot_ramp.py`, from the run's
ramp_codes.csv):

![Code against input, ramp bench at typical](ramp_typical.png)

DNL and INL against code from the model at fast_hot, the worst corner of both rows, all 10 seeds
(`doc/plot_linearity.py`, from each model run's transitions.csv, endpoint line):

![DNL and INL, model, fast_hot](linearity_fast_hot.png)

Spectrum of a coherent sine near Nyquist (2039 cycles in 4096 conversions, 0.498 MHz, 0.98 of
full scale) from the model at fast_hot, seed 6, the lowest SNDR of the run at 31.3 dB
(`doc/plot_spectrum.py`, from the run's codes_sine.csv):

![Spectrum, model, fast_hot](spectrum_fast_hot.png)

Offset histograms of slices 14 to 17 at each corner, extracted core (`doc/plot_offset.py`,
from every `spec/offset/*/post.log` of the run):

![Offset histograms of the drawn slices](offset_histogram.png)

Power by source, ramp bench at typical (`doc/plot_power.py`, from the run's ramp.txt over
the window that the power row averages). vdd delivers 22.99 uW and vrefh 6.21 uW, while vrefl
takes 2.39 uW back, since the ladder's current flows into it; the power row counts the
29.20 uW that the sources deliver, and 26.81 uW is dissipated in risa:

![Power by source](power_split.png)

The drawn core, 157 x 69 um, and both ends of the 885 x 69 um array, the vrefh end with the
power-down switch above the ladder (`make layout-plot` on commit febc96a):

![risa_midscale](risa_midscale_layout.png)

![risa_array, vrefl end](risa_array_end.png)

![risa_array, vrefh end](risa_array_vrefh_end.png)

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
elsewhere (`doc/sparkle.py` prints every case).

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

`doc/sparkle.py` computed the table, with the offset runs of the clean-clone run above for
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
(`doc/sparkle.py --comparator-noise-mv 0.47`), every pair's chance grows, most at the rarest pairs
(about 500 times at 15, 16 at slow_cold, to 1.3e-27), and stays below 1e-8 a chip (2.8e-9 for
14, 15 at fast_hot).

### Reset and power-up

While rst_n is low, d is 0 and valid low. If clk is high while the supply comes up, the clock
gate's latch can come up in either state. Enabled, the converter holds from power-up, and with
rst_n released just before the first falling edge that edge loads hold nodes that were never
sampled; the ladder then charges the hold capacitors from 0 V in track time only, and the fourth
load is the first whose sample is within the error budget. Disabled, the samplers track until
the first falling edge of clk, which loads nothing, so valid rises on the fifth falling edge of
clk, still the fourth load. The power-up bench takes the enabled case, the worse one (clk rises
0.1 us after the supply, references and inputs come up just before the first falling edge, three
converters with inputs 0.1 LSB below the code edges at taps 1, 16 and 31). It gave four loads to
valid and a first valid code equal to the settled one at every corner (`signoff sim signoff/risa.toml powerup --corner typical,slow_cold,fast_hot` on the power-up deck
of commit 78024b5 run to 6 us instead of 5). The logic
bench and its reset test check the count in Icarus with pd and rst_n released at random instants
and within 1 ns of both edges.

### Not characterised

Outside the rate sweep (Conversion rate above), no run covers a clock other than 1 MHz at 50%
duty. No run covers a supply or temperature outside the ranges
above, references other than 1.3 V and 0.5 V, a source above 1 kohm, or an input below 0.3 V or
above 1.8 V.
