# CPU time of the sign-off

Each simulation is one ngspice process on one thread, and signoff runs as many side by side as
the machine has cores. Runs side by side slow each other, so the times below are each run's
wall-clock time with its neighbours, which on one thread is its CPU time.

## Where the time goes

Profiles with `rusage all` at the end of a deck's control block, one thread, typical, on copies
of the decks outside the sign-off:

| Deck | Solver and maximum step | Time points | Iterations | Analysis time | Device load |
|---|---|---|---|---|---|
| kick (whole converter, 23.6 us) | sparse, 10 ns | 7,869 | 36,595 | 268.7 s | 159.3 s |
| kick | KLU, 25 ns | 6,600 | 33,769 | 137.3 s | 100.7 s |
| offset (first fixture, 34.7 us) | sparse, 5 ns | not taken | | 44 s wall | |
| offset | KLU, 5 ns | 14,107 | 51,823 | 61 s wall | 42.9 s |
| offset | KLU, 10 ns | 10,821 | 44,777 | 46 s wall | |
| offset | sparse, 25 ns | 8,873 | 40,895 | 57 s wall | 39.6 s |

The two kick runs and the offset runs each ran side by side with several other simulations,
so their seconds compare within a table row's neighbours only. Expanding the whole converter's
netlist took 4 to 5 s, not the 45 to 55 s that an earlier note measured with the kit's .lib call.

KLU halves the whole converter's factor and solve time, and a 25 ns maximum step takes a sixth
of its time points, with the same figures: the kick bench gave 10.79 against 10.77 ns, 2.318
against 2.319 mV and 1.343 ns of clock gap in both, and the ramp at typical gave the same 160
codes with both settings (one run each, commit cf1e43d against the new settings). The offset
bench is different: at 25 ns its trip points moved by up to 0.37 mV, more than the search's
0.16 mV resolution, while at 10 ns they stayed within 0.02 mV of the 5 ns ones and KLU at 5 ns
gave the 5 ns figures exactly (sample 1 at typical). So the whole converter runs at 25 ns and the
offset bench at 10 ns, all with KLU.

## Options tried on the offset and ramp benches

The offset bench's trip points are the most sensitive figures of the sign-off, so every option
was judged against a tight reference: the same deck with `trtol=1` and a 5 ns maximum step, whose
trip points agree with `trtol=1` at 10 ns within 0.004 mV. Two samples at typical (the first
two of `signoff sim signoff/risa.toml offset --corner typical --samples 2`, commit 06fa0e3), with
the search's resolution of 0.16 mV in mind:

| Offset deck | Iterations (sample 1) | Accepted points | Worst trip-point change against the reference |
|---|---|---|---|
| in use: KLU, 10 ns, default tolerances | 43,931 | 8,589 | 0.22 mV |
| 20 ns maximum step | 40,681 | 6,988 | 0.10 mV (sample 1 only) |
| `reltol=2e-3` | 34,565 | 6,937 | 0.65 mV |
| `reltol=2e-3`, 20 ns | 31,279 | 5,325 | 0.55 mV |
| `bypass=1` | 43,263 | 8,547 | 0.41 mV (sample 1 only) |
| `abstol=1e-10` | 43,695 | 8,589 | 0.17 mV (sample 1 only) |
| `vntol=1e-5` | 42,817 | 8,578 | 0.04 mV (sample 1 only) |
| `chgtol=1e-13` | 29,829 | 5,644 | 4.1 mV (sample 1 only) |
| the sparse solver in place of KLU | 43,736 | 8,588 | as in use |
| slices 1 and 31 as load slices | 41,401 | 8,447 | 0.30 mV (sample 1 only) |

The deck in use already sits 0.22 mV from the reference, so the simulator's own error is about
the search's resolution. Every option that saves more than a few percent of the iterations moves
a trip point by more than that, and the few that do not save nothing worth having, so the offset
bench is unchanged. Its time goes into device evaluation at the clock edges: of about 250 accepted
points a conversion, about 90 fall in the 20 ns after the rising edge and about 55 in the 5 ns
after the falling edge, at four to six iterations each.

The ramp is different: it judges codes with every input a tenth of an LSB (2.5 mV) from a code
edge, and power. Device bypass (`.option bypass=1`, in the ramp deck alone) re-evaluates only the
transistors whose terminal voltages moved, which in a flash converter is a small part of them at
any instant. On the first 20 us of the ramp at typical it took 112 s of analysis against 167 s
(27,220 against 26,973 iterations, five runs side by side), and over the whole ramp it gave the
same 160 codes as the deck without it at every corner, with power 18.625 against 18.625 uW at
typical, 13.296 against 13.295 uW at slow_cold and 31.161 against 31.172 uW at fast_hot (`signoff sim signoff/risa.toml ramp`, cells of
commit 06fa0e3, one run each). `reltol=2e-3` cut iterations by a quarter and also kept the codes
on those 20 us, but together with bypass it moved one conversion by a code, so it is not used.
A larger maximum step saved little (8% at 100 ns), since the edges set the step.

## Whole sign-off

The clean-clone run of this release (`../shared/bin/ci-clean-clone` on commit 13924b5 of main,
8 cores, empty HOME) took 33.3 minutes from clone to the last verdict. Each figure is the sum of
its runs' times, taken from the run folders' files (deck written to log closed), with the runs
beside them that signoff starts on 8 cores.

| Bench | Circuit | Runs | Time of one run | CPU-minutes | Plan's budget |
|---|---|---|---|---|---|
| ramp | risa_adc with the extracted core, 163 us | 3 | 25.7 (fast_hot), 26.3 (typical), 28.3 (slow_cold) min | 80.3 | 60 |
| offset | extracted core in the loaded fixture, 34.7 us | 90 | 59 to 116 s | 121.3 | 52 |
| kick | risa_adc with the extracted core, 23.6 us | 3 | 3.4 to 4.1 min | 11.2 | 12 |
| decode | extracted core in the loaded fixture, 15 us | 1 | 84 s | 1.4 | 0.5 |
| multiplexer fault | the decode run, patched | 1 | 118 s | 2.0 | |
| decode, core's own configuration | the same, every corner | 3 | 108 to 121 s | 5.7 | |
| layout | DRC, LVS and extraction of the core, the layout fault | | | under 1 | 5 |
| build | venv, synthesis, layout | | | about 1 | |
| whole sign-off | | | | about 223 | 150 |

A second clean-clone run, on commit 192f948 (the same circuits, with the mean-offset rows judged
at every corner), took 28.7 minutes, and its simulations 196.6 CPU-minutes: ramp 70.9, offset
110.2, kick 8.7, decode 0.9, the multiplexer fault 1.3 and the core's own decode 4.6. The spread
between the two runs is the machine's load, not the design.

The whole sign-off is about 200 to 223 CPU-minutes against the 150 that the plan allows with the
layout in, so it would take about two hours on two cores, and it is on the pending list. Two changes
made it heavier than the first circuit's 206 minutes even after KLU and the larger steps: the
fixture now loads vin, the ladder and the clocks with the other 27 slices (about twice the
devices), and the drawn core splits each input pair into fingers and dummies and adds 607
wiring capacitors. The ramps took 26 to 28 minutes against 20 minutes for the same deck with the
schematic core on the day's first run, and the offset runs 59 to 116 s against 49 s on the first
fixture.

Where the time could come from next: the offset bench's 90 runs (each fixture run expands and
evaluates about 430 transistors for 34 conversions), and the ramp's 160 conversions of the whole
converter. Neither can lose conversions, samples or edge speed.

The overrange bench of the datasheet converts 14 times on the whole converter (15.2 us), and
took 84 CPU-seconds at typical and 159 CPU-seconds for slow_cold and fast_hot side by side (91 and
67 s from deck to record). It runs outside CI (`make overrange`, records/risa_overrange.toml),
since the sign-off is already over its budget.
