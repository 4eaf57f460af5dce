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

### Fourth attempt

Offset bench. The search is the part that can shrink without touching the simulator: each of
the four slices now takes six steps of successive approximation instead of eight, so a run is 26
conversions instead of 34. The last step is 0.625 mV, which adds 0.18 mV rms to a trip point
against the 1.5 to 3.3 mV sigma that the rows judge. Against eight steps the trip points moved by
0.16 to 0.47 mV (two samples at typical, `signoff sim signoff/risa.toml offset --corner typical
--samples 2`, commit fccdb37 against f6579c3), and a run took 35 s against 46 to 53 s beside
the other. With six steps a 20 ns maximum step moved the trip points by 0.04 mV at most and
saved under 2 s, so the step stays at 10 ns.

Model bench. Its Icarus part took 10.5 s of each run's 53 to 79 s (ten runs at typical, `signoff
sim signoff/risa.toml model --corner typical -j 1`, commit fccdb37), nearly all in the sine.
The encoder's loop over the 31 lines ran at every change of a line; as five OR trees over
constant masks it gives the same codes in half the time (10.0 against 5.5 s for the sine, seed 1).
The sine now moves in steps of one sampler time constant over six constants, not half a
constant over eight (31.561 against 31.555 dB, 3.6 s). The trip-point run of the 31 slices
spends about 13 of its 38 s expanding the netlist: the kit's models expand each transistor to
about a hundred lines, and ngspice's expansion time grows faster than the deck (2.7 s for the
offset fixture's 112,000 lines, 12 s for the model's 262,000, 30 s for the whole converter's
341,000; 0.8 s for 200 lone nfets and 18 s for 1,600). That part is the kit's and the
simulator's and stays.

Ramp. On the first 20 us at typical (`rusage all`, one run of each beside the others):

| Ramp deck | Iterations | Accepted points | Rejected points | Codes and power against the deck in use |
|---|---|---|---|---|
| in use: bypass, 25 ns | 25,924 | 4,068 | 1,212 | 17 codes, 20.367 uW |
| `itl4=25` | 25,924 | 4,068 | 1,212 | the same |
| 50 ns maximum step | 25,310 | 3,768 | 1,238 | the same codes, 20.367 uW |
| without bypass | 25,661 | 4,076 | 1,188 | the same codes, 20.372 uW |
| `trtol=14` | 20,002 | 2,899 | 814 | one conversion a code lower (code 1, 0.1 LSB above slice 1's tap), 20.256 uW |

The rejected points are truncation-error rejections (a larger Newton limit changes nothing), and
the one setting that cuts them moves a decision, so the ramp is unchanged.

### With every slice drawn

Drawing every slice made every converter run slower, since each extracted slice holds about 55
devices where its schematic held 44 (pair fingers and dummies) and carries its wiring
capacitance. Three cuts came first.

- The ladder fault aims at the own row `inl_nominal`, three model runs instead of thirty.
- The offset bench searches the core's four slices at once, each on its share of vin, in 8
  conversions instead of 26: 17.8 s a run against 50.7 s with the machine loaded alike, with the
  rows' figures within 0.08 mV on the same 30 samples (doc/offset.md).
- A profile of the model's trip run (`rusage all` on a copy of its deck, typical) showed where
  its time goes. Run outside signoff, without its start-up file, the kit's netlist expansion took
  31 of the run's 70 s; with signoff's start-up file it took 4.7 s, and adding `set skywaterpdk`
  saved a further 1.6 s, too little to carry. Of 31 to 60 s of analysis, device load is about
  60% and factor and solve 27% over 2,467 accepted points, so the run is the circuit's own.

### The two-core run of this release

`taskset -c 0,1 ../shared/bin/ci-clean-clone` on commit f2ef028, nothing else on those two
cores, took 111.4 minutes from clone to the last verdict (20:19 to 22:10), against the 100 that
the plan allows; all three configurations ended SIGNOFF PASS. The risa configuration's rows took
92 minutes, its three faults 5 minutes, risa_midscale 4 and risa_array 10. Each figure is the sum
of its runs' times, from the first to the last file of each run folder, two runs side by side:

| Bench | Runs | CPU-minutes | Span in the run (minutes from the first run) |
|---|---|---|---|
| ramp (every slice extracted, 18.5 min a run) | 3 | 55.4 | 0 to 36 |
| offset (the core's slices at once) | 90 | 23.0 | 19.5 to 39.3 |
| decode | 1 | 1.1 | 39.2 to 40.3 |
| model (30 mismatch and 3 nominal runs) | 33 | 56.8 | 39.3 to 92.4 |
| agreement | 3 | 7.9 | 65.4 to 70.5 |
| logic and flow | 2 | 1.3 | 68.9 to 70.3 |
| agreement_shared | 3 | 21.8 | 70.3 to 85.0 |
| kick | 3 | 16.6 | 77.5 to 90.1 |
| faults: register, multiplexer (with `make layout`), ladder (3 model runs) | 5 | 9.4 | 92.4 to 97.4 |
| risa_midscale decode | 3 | 5.0 | 97.5 to 100.6 |
| risa_array staircase | 3 | 15.3 | 101.0 to 110.9 |
| whole sign-off | | about 214 | |

Against the signed-off release's two-core run (115.4 minutes with only the core drawn) the
ladder fault's re-aim gave back about 27 minutes and the offset bench's search about 18, and the
drawing took more than that back: a ramp run is 18.5 minutes instead of 12, a model run 100 s
instead of 50, and the array's configuration and the shared-input agreement are new. The run
misses the 100 minutes, and it stays on the pending list. The largest remaining shares are the
ramp and the model; neither has a cut yet that keeps its figures (the ramp's options are in the
table above, and the model's trip run is the circuit's own time).

### Second attempt

The kick bench with device bypass took 3.0 against 4.5 minutes at typical, but moved its figures
by up to 0.10 mV (kick 0.898 to 0.943 mV, step 0.826 to 0.723 mV, clock gap 1.455 to 1.443 ns),
and it reads sub-millivolt gate errors, so it keeps a full evaluation (one run of each at
typical, the tree of commit f2ef028). No cut was kept.

### Third attempt

Profiled from the two-core run above: about 214 busy core-minutes in 111.4 minutes, so about 9
core-minutes idle, mostly at the ends of run groups (the array's third staircase ran alone). The
agreement benches repeated the model bench's work: each agreement run simulated the same trip,
settling and noise runs as the model's nominal run at its corner, and each shared-input run the
same as the model's run at its seed. Four changes, each compared on the same samples:

- The shared-input search starts each slice at the offset that its own-input search gave, 5 mV
  either side (twice the row's limit), and four steps end at 0.625 mV as the six from 20 mV did;
  each slice's trip point comes from its own conversions, and one outside its bracket fails the
  run. On fast_hot samples 1 to 3 (`signoff sim signoff/risa.toml agreement_shared --corner
  fast_hot --samples 3 -j 3`, commit 6b52bbb against 74058e1) worst_lsb read 0.0353, 0.0534 and
  0.0230 against 0.0173, 0.0524 and 0.0208, the shared offsets moved by 0.46 mV at most (within
  the 0.625 mV step), and the search took 167 to 173 s against 226 to 252 s. The zeroed model
  still misses the row at all three seeds (doc/model.md).
- Block runs are kept in build/block_runs under a digest of all they simulate (model/blocks.py)
  and read back by a twin in another bench of the same sign-off. The model and shared-input
  benches at fast_hot seeds 1 and 2, started together: the model's seed 1 read its three block
  runs back from the shared-input run and the shared-input's seed 2 from the model's (CPU 0), and
  worst_lsb read 0.0353 and 0.0534 as in runs that simulated them. The model and agreement benches
  at typical without mismatch: the model read the settling and noise runs back (its trip run
  was simulated twice, since the lock file had been removed by hand during that test), and its
  figures equalled those of an agreement run that simulated everything (`signoff sim` of each
  bench, the tree of commit 8ee13fa).
  In the sign-off this takes the trip, settling and noise runs out of the three agreement runs
  and the three shared-input runs, about 80 s a run at typical and 90 s at fast_hot.
- The ramp runs at a 100 ns maximum step instead of 25 ns. All three corners gave the same 160
  codes, with power 29.273 against 29.198 uW at typical, 21.805 against 21.821 at slow_cold and
  44.720 against 44.612 at fast_hot, and 3 to 8% less run time (one run of each at every corner,
  six side by side, `signoff sim signoff/risa.toml ramp --corner typical,slow_cold,fast_hot -j 3`,
  commit 6b52bbb's ramp deck against the change).
- `make signoff` runs the converter's configuration beside the core's and then the array's
  (`make -j2`), so that the cores left idle at the end of a run group are taken by the other
  configuration; each configuration's output is printed whole when it ends.

Tried and not taken: the model's trip run at a 15 or 20 ns maximum step instead of 10 ns took 8
to 18% less time (56 to 65 s against 67 to 70 s), but moved trip points by up to 0.54 mV (15 ns,
seed 3) and the INL at fast_hot by up to 0.03 LSB, more than the search's 0.31 mV resolution
(`signoff sim signoff/risa.toml model --corner fast_hot --samples 3`, nominal and seeds 1 to 3).

### The two-core run of the third attempt

`taskset -c 0,1 ../shared/bin/ci-clean-clone` on commit 44bf731, nothing else on those two
cores (one four-run offset check ran on two other cores for 3 minutes), took 110.9 minutes from
clone to the last verdict (00:35:39 to 02:26:33): risa_midscale ended after 9.5 minutes,
risa_array after 29.6, and the converter's configuration after 110.9, its three faults taking the
last 4.5. risa_midscale and risa_array ended SIGNOFF PASS; the converter's configuration ended
SIGNOFF FAIL on the three flow rows alone, since the flow's make inherited `make -j2 -k` (a
failure of the change, doc/failures.md; the flow normally takes under a minute, here it stopped
after seconds). Every other row passed. CPU time a bench, from each process's own CPU time
(`ps` every 5 s, and the benches' printed cpu_*_s for the command benches):

| Bench | Runs | CPU-minutes | Against the run of commit f2ef028 |
|---|---|---|---|
| ramp (100 ns maximum step) | 3 | 73.9 (24.2 to 25.3 min a run) | 55.4 (18.5 a run) |
| model (3 nominal runs read back from the agreement bench) | 33 | 49.0 | 56.8 |
| offset (deck unchanged) | 90 | 34.1 (22.8 s a run) | 23.0 (about 15 s a run) |
| risa_array staircase | 3 | 15.8 | 15.3 |
| kick | 3 | 13.3 | 16.6 |
| agreement_shared (block runs read back, narrowed search) | 3 | 9.4 (188 s a run) | 21.8 (436 s a run) |
| agreement | 3 | 5.8 | 7.9 |
| faults: ladder fault's 3 model runs and the multiplexer fault's decode | 4 | 4.7 | 9.4 with the rest |
| decode | 1 | 1.9 | 1.1 |
| risa_midscale decode | 3 | not sampled (the sampler started at minute 10) | 5.0 |
| whole sign-off | | about 213 with risa_midscale's decode at 5 | about 214 |

The cuts gave back about what they were measured to: agreement_shared took 12.4 CPU-minutes
less, the agreement and model benches together 9.9 less, and the configurations side by side
filled the cores that the array's third staircase had left idle (of the run's 222 core-minutes,
about 213 went to the benches above).
But the same decks ran slower on this machine than on the one of commit f2ef028's run: an offset
run, whose deck has not changed, took 22.8 s of ngspice CPU time against about 15 s, and 17 to
21 s on two other cores of the same machine outside the run (`signoff sim signoff/risa.toml
offset --corner typical --samples 4 -j 2`, commit 6b52bbb's tree); a ramp run took 24 to 25
minutes against 18.5. The ramp and offset benches alone took 29.6 CPU-minutes more than in the
earlier run, about as much as the cuts saved. So the run missed the 100 minutes again, and after
three recorded attempts the item stays on the pending list with this run's figure. With the
earlier machine's run times for the ramp and offset benches, the same run would have needed
about 183 CPU-minutes, about 93 minutes on two cores; that is an estimate from the table, not a
run.

With the flow's make fixed (commit ee24b8e), `../shared/bin/ci-clean-clone` on all eight cores
took 29.5 minutes (02:41:48 to 03:11:15), and all three configurations ended SIGNOFF PASS, the
converter's three faults caught in 140 s. No two-core run of that commit was made.

### The two-core run with power-down

`taskset -c 0,1 ../shared/bin/ci-clean-clone` on commit 2630a62 took 114.7 minutes from clone to
the last verdict (06:21:06 to 08:15:46), and all three configurations ended SIGNOFF PASS with
their five faults caught. For its first 35 minutes four kick runs and one ramp of the rate check
(doc/rate.md) ran on cores 2 to 6, and a process sampler on core 7; cores 0 and 1 held the
sign-off alone. CPU time a bench, from each process's own CPU time (`ps` every 5 s):

| Bench | Runs | CPU-minutes | Against the run of commit 44bf731 |
|---|---|---|---|
| ramp (a third warm-up conversion) | 3 | 75.2 | 73.9 |
| model | 33 | 36.3 | 49.0 |
| offset | 90 | 20.6 | 34.1 |
| risa_array staircase | 3 | 17.6 | 15.8 |
| kick | 3 | 13.7 | 13.3 |
| agreement_shared | 3 | 8.9 | 9.4 |
| powerdown (new) | 3 | 8.8 (about 2.9 a run) | |
| risa_midscale decode | 3 | 6.6 | |
| agreement | 3 | 4.9 | 5.8 |
| powerup (new, slow_cold) | 1 | 3.7 | |
| decode, logic, flow, clock_gate (new) | 6 | 1.5 | |

The model and offset benches ran faster than on the 44bf731 machine with the same decks, so most
of the 3.8 minutes more than that run is the new benches: about 12.5 CPU-minutes for the
power-down, power-up and clock-gate benches, and two more runs of the stock flow (about 1 minute
each), since `make logic` and the register fault's build now take the flow's final netlist. The
power-down and power-up decks were cut before the run: five loads a wake-up instead of six, one
conversion before the first power-down instead of two, power-downs of 5.5 us after the internal
clocks stop instead of 6.5 us, and the power-up deck run to 5 us; a power-down run took about
250 s against 350 s before (`signoff sim`, six runs side by side). They keep a 25 ns maximum step,
since at 100 ns a flip-flop of the register loaded early (doc/failures.md). The benches above
sum to about 198 CPU-minutes; the five faults took 4.6 minutes on the two cores (at most about 9
CPU-minutes) and the builds about 3, so the whole sign-off is about 210 CPU-minutes against the
plan's 190. The run is over the plan's 100 minutes and within CI's 120 by 5.3 minutes, and the
item stays on the pending list.

## Whole sign-off

The last clean-clone run of this release (`../shared/bin/ci-clean-clone` on commit fbecb85 of
main, 8 cores, empty HOME, nothing else running) took 29.9 minutes from clone to the last
verdict: the risa configuration's rows 17.6 minutes, its three planted faults 10.8 minutes, and
risa_midscale's checks under 2 minutes. Each figure below is the sum of its runs' times, taken
from the run folders' files (deck or command written to its last file closed), with up to eight
runs side by side. The run before it, on commit cf4d441 with the same circuits and benches, took
33.4 minutes and about 173 CPU-minutes (offset 60.8, ramp 40.4, model 27.1, ladder fault 24.7).

| Bench | Circuit | Runs | Time of one run | CPU-minutes | Plan's budget |
|---|---|---|---|---|---|
| ramp | risa_adc with the extracted core, 163 us, device bypass | 3 | 12.2 to 12.3 min | 36.6 | 60 |
| offset | extracted core in the loaded fixture, 26.7 us, six search steps a slice | 90 | 32 to 48 s | 56.5 | 52 |
| kick | risa_adc with the extracted core, 23.6 us | 3 | 139 to 158 s | 7.4 | 12 |
| decode | extracted core in the loaded fixture, 15 us | 1 | 47 s | 0.8 | 1 with the multiplexer fault |
| model | trip points of 31 slices, settling, noise, the model in Icarus | 30 | 41 to 58 s | 24.8 | 40 with the ladder fault |
| agreement | the core's search in the fixture and the model's block runs | 3 | 72 to 83 s | 3.8 | 9 |
| logic | Icarus | 1 | 3 s | under 0.1 | 0.3 with the register fault |
| flow | stock OpenROAD flow | 1 | 49 s | 0.8 | 5 |
| ladder fault | the model bench, patched | 30 | 36 to 53 s | 21.2 | (in model) |
| multiplexer and register faults | decode and logic, patched | 2 | 49 and 3 s | 0.8 | |
| decode, core's own configuration | the same, every corner | 3 | about 56 s | 2.8 | |
| layout | DRC, LVS and extraction of the core, the layout fault | | | under 1 | 5 |
| build | venv, synthesis, layout | | | about 1 | |
| whole sign-off | | | | about 157 | 190 |

The plan allows 190 CPU-minutes and about 30 minutes on 8 cores for the whole sign-off with the
model, the flow and the faults, so the budget is met. The offset bench alone is still over its
own share (56.5 against 52), which the model bench and the ramp make up. On a two-core machine,
with two runs side by side, the sign-off would take about 80 minutes of simulation at these run
times, within CI's 120.

Against the previous release (commit c9fce8c, about 315 CPU-minutes and 55 minutes) the offset
bench took 138 CPU-minutes there, but three simulations of a design experiment ran beside that
run, so its times were inflated; the changes above account for about a quarter of the offset
bench and for 6 s of each of the 60 model runs.
