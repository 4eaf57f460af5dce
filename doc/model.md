# Real-number model and its benches

The real-number model of risa (`model/risa_model.sv`) converts with the trip points, sampler
time constant, aperture, decision times and noise of the circuit itself. Nothing in its
parameter file is typed in: the model bench simulates the blocks on transistors at the corner
and mismatch sample of its own run, writes the file, and then runs the model in Icarus for the
DNL, INL and SNDR rows. The agreement bench makes the same block runs and checks the model
against the drawn core in the loaded fixture.

## Parameter file

| Key | Meaning | Where it comes from |
|---|---|---|
| `vdd` | supply | the corner |
| `vrefl` | where every tap rests while pd is high | the corner |
| `ladder_tau_s` | time constant of the taps' recovery after pd falls, in track time (optional) | not written by the model bench |
| `tap k`, `trip k` | tap of slice k, and the input at which it flips | trip-point search of all 31 slices |
| `t0_p_s`, `tau_p_s` | PMOS decision delay t0 + tau ln(vdd / \|overdrive\|) | the same run |
| `t0_n_s`, `tau_n_s` | the same for the NMOS slices | the same run |
| `tau_s` | time constant of a hold node tracking vin | step on the shared vin in the loaded fixture |
| `aperture_s` | clk rising at 50% to the sampling instant | the same run |
| `noise_v` | input-referred noise of one decision (an estimate) | noise analysis |

## Trip points and decision times

One deck holds the 31 slices, the ladder, the clock cell, the converter's top segment with its
power-down switch (held on) and its clock wire loads. Each slice is the cell that the array
places there (cells/risa_array.spice), and all three kinds are drawn, so every slice is its
extraction. Each slice's vin sampler has its own source, so all 31 trip points are searched at
once: two warm-up conversions, then seven steps of successive approximation over +-20 mV about
each slice's tap (0.31 mV at the end).

In the converter the 31 samplers share vin, its 1 kohm and its wiring. Each source is therefore
one slice's share of that net, 31 kohm and a 31st of the vin wiring estimate, so that its sampler
settles and takes back its switch-off charge as on the shared net. Behind 1 kohm alone the
node was far stiffer, and with mismatch on the model's transitions sat 2.0 to 2.6 mV above the
trip points that the same devices give on the shared vin at slice 31, 0.6 to 1.2 mV at slices 16
and 17 (fast_hot, seeds 1 to 3, the shared-input agreement below). With the share they agree
within 0.2 mV at slice 31 and within 1 mV everywhere. Of the slices 23 to 31, where ten seeds had
shown the model's trip points 1.5 to 2.5 mV high, only slice 31 was searched on the shared vin.

A tap is read 5 ns before each sampling edge. While the switches open, the charge of the 31 tap
samplers kicks the ladder by up to about 40 mV in the middle (typical), and it recovers in about
20 ns, so the tap at the switch-open instant is not the level that the hold capacitor tracked.
The offsets that the bench prints (`offset_slice1_mv` and so on) are trip minus tap.

Each conversion whose decision moved t gives a decision time, from clk at 50% to t at half the
supply, against the overdrive that the conversion had relative to the trip point found. The
search moves t mostly at 10 mV and near the trip point, so the two warm-up conversions swing
each slice across its tap by its own amount (0.7 to 20 mV over the slices of each kind) to fill
in the overdrives between. Decisions below 0.625 mV are left out. The slices of one kind differ
in speed by up to a factor of two, so each slice gets its own intercept in the fit, tau is the
slope that they share and t0 the mean of the intercepts. The model starts a decision at its
sampling instant, so the parameter file holds t0 less the aperture.

Device bypass moved the 31 trip points by 0.35 mV at most against a full evaluation, for a
quarter less CPU time (typical, no mismatch, 10 ns maximum step). A 25 ns maximum step moved
slices 29 to 31 by 0.6 mV with or without bypass, so the deck runs with bypass at 10 ns.

## Sampler and aperture

The model's sampler tracks vin as one RC. In the converter all 31 vin samplers hang on vin behind
the 1 kohm source, so the time constant is taken in the loaded fixture with the extracted core:
vin steps from 4 LSB above vrefl to 4 LSB below vrefh at the start of a track phase, and the
settling of the four core hold nodes is fitted from the last time their error exceeds half the
step until it falls below 2%. Before that the shared vin net shares charge between hold nodes
that start from different levels, some of them kicked by their comparator's evaluation, so the
error does not fall steadily at first (fast_hot showed a PMOS hold node 0.5 V from its sampled
level at the start of the track phase). The aperture is the time from clk at 50% to the later
of track_b at 90% and track at 10%.

## Noise estimate

The noise figure is an estimate, and the bench prints its parts. Each hold node gives kT/C,
integrated from the noise of one sampler in track onto a comparator gate in reset, and both
gates are sampled. The comparator part is the input-referred noise of its own tail and input
pair (copied from the comparator cell at run time) with the tail on and the drains at their
reset rail, as evaluation starts. A pair that integrates white noise for a time T has an
equivalent noise bandwidth of 1/(2T), so the noise is integrated from 1 kHz to 1/(2T). T is
taken from the trip-point run as the time from the comparator clock at half the supply until
the latch nodes of slice 8 (PMOS) or slice 24 (NMOS) leave their reset rail by 10%, where the
cross-coupled devices take over. The larger of the PMOS and NMOS totals goes into the model.

## Linearity and SNDR

The transition levels come from a staircase of 64 levels a code from 1 LSB below vrefl to 1 LSB
above vrefh, by code density: transition k lies half a step below the level reached after as
many conversions as had codes below k. DNL and INL are in LSB of the endpoint line through the
first and last transitions. SNDR is taken from 4096 conversions of a coherent sine with 2039
cycles (498 kHz), 0.98 of full scale, against every other bin up to half the rate. The sine
moves in steps of one sampler time constant over the six time constants before each sampling
instant, so the held value is the sampler's response to a moving input. Half-constant steps
over eight constants gave 31.555 against 31.561 dB (typical, seed 1, model bench of commit
fccdb37's block runs) in twice the Icarus time.

Both records start in power-down. The testbench releases rst_n at 250 ns and pd at 500 ns, before
the first sampling edge, so conversion n is the nth load after pd falls. It stops with an error
unless loads 1 to 3 leave valid low and d at 0 and load 4 raises valid, and the first three
conversions of each record are dropped.

## Power-down and the output register

The model gates its clock as the clock cell does. A latch that is transparent while clk is low
holds the inverse of pd as an enable, and the internal clock is clk AND that enable, so internal
edges stop and restart only while clk is low. The samplers, comparators and risa_logic all run on the internal
clock, and pd also goes to risa_logic, which it clears as rst_n does.

With pd high the ladder carries no current, and each slice's tap hold node tracks vrefl. When pd
falls it recovers toward its tap with `ladder_tau_s`, in track time only, and the comparator
decides against its trip point moved by the tap's remaining error. Without `ladder_tau_s` the hold
node follows the ladder at once. The model bench writes no `ladder_tau_s`, so its taps are
settled at every sample and a settled tap moves no trip point.

The output logic's testbench and reset test (`benches/logic_bench.py`, the `logic` bench) run
risa_logic inside this model with fixed numbers, among them `ladder_tau_s` of 200 ns, the
ladder's slowest mode at slow_cold in the architecture plan. With pd released 1 ns before a
rising edge, the top tap's hold node is then 63, 5.2 and 0.43 mV off at the samples of loads 2,
3 and 4. The testbench asserts and releases pd and rst_n at random instants (seeded), within a
nanosecond before or after either clock edge or anywhere, alone or overlapping in either order.
Its reference counts a load at each falling edge of clk whose rising edge saw pd low, while
neither holds the register, and it checks d and valid right after every load and every clear and
before every rising edge. After each release the input stays at code centres, at least 8 mV from
every trip point, until two loads after valid, because the taps are still recovering. The reset
test does the same on 32 copies of the model, each powered up with clk high or low and pd high or
low, and counts the loads on the register's own clock, since the clock gate's latch comes up
unknown with clk high. The bench's `failures` adds the failed checks of both.

| Figure | Commit a4264e3 | Working tree of commit d509e83 |
|---|---|---|
| checks (testbench) | 1722 | 10558 |
| codes_covered | 32 | 32 |
| failures | 0 | 0 |
| power_downs, near_edge_power_downs | | 122, 76 |
| reset_samples | 1632 | 2758 |
| reset_releases, near_edge_releases | 224, 140 | 424, 272 |
| reset_checks, reset_failures | | 1701, 0 |
| unknown_outputs | 0 | 0 |

The figures of commit a4264e3 are from `python3 benches/logic_bench.py` on that commit's
benches, model and RTL, and the others from `signoff sim signoff/risa.toml logic`. On copies of
the same working tree the bench gave 2861 failures with the register planted to load on the
rising edge (`tests/cases/register_rising_edge.patch`), and 763 with valid on the third load
instead of the fourth, edited by hand.

## Agreement with the drawn core

The agreement bench runs the sequential search of `benches/fixture_search.sp` on the extracted
core in the loaded fixture, where slices 14 to 17 share vin as in the converter, and compares
each trip point with the model's transition of the same slice from the ramp above. The model side
comes from the block runs at the bench's corner and seed, and nothing passes between the two
sides. Those block runs are the model bench's nominal ones: whichever of the two benches comes
second in a sign-off reads the first one's files back from build/block_runs, kept under a digest
of the deck, every file it includes (the kit's by path, size and time), the corner, seed,
start-up file and ngspice binary, and its output says so. `make signoff` empties that folder first. It prints the
worst difference in LSB. It runs without mismatch, so both sides are near-nominal trip points.

## Agreement with mismatch

The bench `agreement_shared` judges the model with mismatch on, at three of the model bench's
seeds at fast_hot, against an own row of 0.1 LSB. Its transistor side is the model bench's own
31-slice circuit with every slice on one vin behind 1 kohm and the converter's vin wiring, so the
seed gives every device the same draw on both sides (both place the same devices in the same
order). Slices 1, 14 to 17 and 31 are searched in turn on that vin. Each search starts at the
offset that the slice's own-input search gave, 5 mV (twice the row's limit) either side, and four
steps end at 0.625 mV; each slice's trip point comes from its own conversions alone, and one
outside its bracket fails the run rather than give a figure. It prints each slice's difference,
its offset on the shared input and on its own source, and the model's. Its block runs are the
model bench's at the same seed, read back as above.

A model without offsets must miss the row. `make agreement-zeroed` applies
`tests/cases/model_offsets_zeroed.patch` (every trip point written at its tap) to a copy of the
project and runs the bench there: on commit 3326fc2's cells it read 0.106 to 0.138 LSB over the
three seeds, every one over 0.1 LSB, against 0.025 to 0.066 LSB for the model as it is (`signoff
sim signoff/risa.toml agreement_shared --corner fast_hot --samples 3`, commit 3326fc2's cells).
With the search bracketed around each slice's own-input offset (the model and cells of commit
8ee13fa, `make agreement-zeroed JOBS=3`) the zeroed model read 0.134, 0.103 and 0.133 LSB at seeds 1 to 3, all three
over the row, against 0.035, 0.053 and 0.023 LSB for the model as it is (the same seeds in the
eight-core clean-clone run of commit ee24b8e).

## Ladder fault

`tests/cases/ladder_segment_narrow.patch` draws the NMOS slices' ladder segment at w = 0.69 um
instead of 1.41 um, about twice the resistance. The layout reads the segment from the cell file,
so the fault's build (`make layout`) redraws slices 16 to 31 and their extraction carries it. It
aims at the own row `inl_nominal`, the model's INL at the nominal sample at every corner, three
runs; on a patched copy the model read 4.96 LSB at typical.

## Figures

At typical without mismatch (`signoff sim signoff/risa.toml model --corner typical --samples 0
-j 1`, working tree of commit d509e83), the model gave a worst |DNL| and |INL| of 0.044 LSB and
an SNDR of 32.07 dB, with a sampler time constant of 10.23 ns, an aperture of 0.87 ns and a noise
estimate of 376 uV. Its block runs were read back from a first attempt in the same tree, which
stopped at the missing `vrefl` key. The model and testbench as committed in d509e83, with the
register of commit a4264e3 (valid on the second load), gave the same figures and the same ramp and
sine records after the warm-up on the same parameter file.

Two mismatch samples at each corner (`signoff sim signoff/risa.toml model --corner
typical,slow_cold,fast_hot --samples 2 -j 2`), and the agreement bench at each corner without
mismatch (`signoff sim signoff/risa.toml agreement --corner typical,slow_cold,fast_hot -j 1`),
on the cells of commit 028dd26 with this bench:

| Figure | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Worst \|DNL\| (LSB), samples 1 and 2 | 0.8 | 0.255, 0.362 | 0.234, 0.283 | 0.382, 0.455 |
| Worst \|INL\| (LSB) | 0.7 | 0.240, 0.211 | 0.213, 0.175 | 0.378, 0.352 |
| SNDR (dB) | 28 (stretch) | 31.56, 31.71 | 31.76, 31.82 | 31.20, 31.44 |
| Mid-scale agreement (LSB) | 0.3 | 0.008 | 0.020 | 0.036 |
| Sampler time constant (ns) | | 10.07 | 11.86 | 8.21 |
| Aperture (ns) | | 0.58 | 0.79 | 0.49 |
| Noise estimate (uV rms) | | 444, 447 | 373, 375 | 502, 505 |

With the ladder fault planted at typical, the same two samples gave an INL of 2.97 and 2.93 LSB,
a DNL of 0.46 and 0.43 LSB and an SNDR of 20.9 and 21.1 dB, so the fault fails the inl row alone
of the two locked rows.

In the clean-clone run of commit cf4d441, with the locked rows' 10 seeds at each corner, the
worst |DNL| was 0.30, 0.28 and 0.43 LSB and the worst |INL| 0.26, 0.28 and 0.31 LSB at typical,
slow_cold and fast_hot, the lowest SNDR 31.8, 31.7 and 31.7 dB, and the agreement 0.020, 0.035
and 0.045 LSB. The ladder fault was caught by the inl row. A model run took 43 to 66 s of CPU
time there (trip-point search 34 to 57 s, settling 4 to 5 s, noise 0.3 s, the model in Icarus
4 to 5 s), and an agreement run 76 to 90 s, of which the fixture search was 33 to 36 s, with
eight runs side by side (doc/cpu_time.md).
