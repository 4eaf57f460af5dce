# Comparator offset

The specification holds the offset sigma of the PMOS-input and NMOS-input comparators to 5 mV at
the worst corner, and the sign-off judges slices 15 and 16 of the extracted core with 30 fixed
samples at each corner. The linearity rows need more, so we design every comparator to 2.5 mV,
and hold the mean offset of each drawn slice to 2.5 mV in magnitude, because a systematic offset
from the drawing is the same in every sample and steps the DNL where drawn slices meet schematic
ones.

## The fixture

The offset and decode benches run risa_midscale in `benches/midscale_fixture.spice`, which loads
vin, the ladder and the clocks as the converter does. The other 27 slices are there as their
ladder segments, both samplers and their comparator's input devices (tail, pair and drain
resets, copied from the comparator cells), and slices 1 and 31 are whole, so that their trip
points can be searched as well. The encoder is placed by the decode bench, which reads the 1-of-N
lines, and left out of the offset bench, whose thermometer bits it does not load.

The first fixture had 4 sampler pairs on vin and 4 hold capacitors on the ladder. With the loads,
onehot_valid at slow_cold went from 22.74 ns to 22.61 ns (decode bench, one run each, commits
13239bb and b19a99e, the same cells). The offset sigmas were not rerun on the same draws before
and after the fixture change, because adding devices changes every later draw; the sign-off's
figures before (previous release) and after are in the README.

## What set the PMOS offset at fast_hot

doc/failures.md has the runs that split the mismatch by device group. The reset switches, not
the latch, set the PMOS offset at fast_hot, and the drain resets went from 0.42/0.15 to 1/0.5.
Slices 14 and 15 then had sigmas of 1.73 and 1.78 mV at fast_hot (30 samples, the loaded fixture
at a 25 ns maximum step).

## End slices

Slice 1 reads tap 1 (0.525 V), where the PMOS pair has 0.35 V more source-gate voltage than at
slice 15, and slice 31 reads tap 31 (1.275 V), the NMOS pair's largest drive. `make offset-ends`
searches both trip points in the same fixture with 30 samples at each corner
(`records/risa_offset_ends.toml`, bench `benches/offset_ends.sp`). The run below,

    signoff sim records/risa_offset_ends.toml offset_ends --corner typical,slow_cold,fast_hot \
        --samples 30 -j 4 --schematic --out build/records/offset_ends

used the cells of commit 1eb6acb with the core as its flattened schematic (`--schematic`, since
the core's layout was being redrawn at the time), which bears little on slices 1 and 31.

| Slice | Row | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| 1 (PMOS) | sigma, at most 2.5 mV | 5.12 | 3.20 | 7.49 |
| 31 (NMOS) | sigma, at most 2.5 mV | 2.39 | 2.48 | 2.37 |
| 1 (PMOS) | mean, within 2.5 mV | -0.26 | -0.06 | -0.12 |
| 31 (NMOS) | mean, within 2.5 mV | -1.24 | -1.10 | -1.34 |

Slice 31 meets the design target. Slice 1 misses it at every corner and exceeds even the
specification's 5 mV at typical and fast_hot, although the specification's row judges slices 15
and 16 only. It stays on the pending list.

`make offset-ends` ran again on the cells of commit 0f76038 (the 8/1 NMOS pair, which slice 31
uses, and the core extracted):

| Slice | Row | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| 1 (PMOS) | sigma, at most 2.5 mV | 3.45 | 2.63 | 4.82 |
| 31 (NMOS) | sigma, at most 2.5 mV | 2.27 | 2.34 | 2.27 |
| 1 (PMOS) | mean, within 2.5 mV | -0.06 | 0.36 | -0.53 |
| 31 (NMOS) | mean, within 2.5 mV | -1.16 | -1.03 | -1.36 |

A third attempt split slice 1's fast_hot mismatch by device group on copies of the project
(`mult=1e6` on every transistor outside the group, schematic core, 30 samples each, offset_ends
bench): every device 7.49 mV, the latch's four devices alone 6.78 mV, the input pair alone 1.63,
the reset switches 0.99, the tail 0.68 and the samplers and buffers 0.79. So at tap 1, unlike
slices 14 and 15, the latch sets the offset: the lvt pair leaves saturation while dp and dm are
still below the threshold of the regular-Vt latch pfets, which then decide with little gain ahead
of them. Comparators of their own for slices 1 to 7, tried on a copy, on the schematic at fast_hot
with 30 samples:

| Slices 1 to 7 | Slice 1 sigma, typical / slow_cold / fast_hot (mV) | Decision at slow_cold (kick bench) | Power at typical (ramp) |
|---|---|---|---|
| as now | 5.12 / 3.20 / 7.49 | 18.2 ns | 17.65 uW |
| regular-Vt pair 25/2 | not run / not run / 2.29 | 80.7 ns, over the row's 30 ns | not run |
| lvt latch pfets 4/1 | 1.95 / 2.08 / 1.80 | 18.1 ns | 18.20 uW |
| lvt latch pfets 4/1 and an lvt pair of 50/2 | 1.53 / 1.54 / 1.39 | 18.1 ns | 20.11 uW |

The power column is from the ramp at typical on that copy (schematic core, the register before
its arming stage). The last variant meets the target at every corner with margin, with kick
figures within 0.02 mV of the present design (kick bench at every corner), and slices 14 to 17
kept their sigmas (1.83, 1.79, 1.98 and 1.73 mV, offset bench, fast_hot, schematic); the ramp at
typical had no missing codes and no code errors. It costs about 2.5 uW, which takes the converter
just over the 20 uW stretch goal, while the latch change alone costs 0.55 uW with a thinner
margin (2.08 mV at slow_cold). Sensitivity decks without mismatch predict slices 7, 8 and 13 at
about 3.5, 3.3 and 2.7 mV at fast_hot with the present comparator and about 1.7 mV with the new
one; these are predictions, not 30-sample figures. These runs used the 6/1 NMOS pair of the
time, which bears on slice 31 only (1.89 to 2.47 mV there across the variants, from the changed
draws alone).

The latch change is now in the converter: slices 1 to 7 use risa_slice_p_low, whose comparator
risa_comparator_p_low differs from risa_comparator_p only in its lvt 4/1 latch pfets. It keeps
the converter under the 20 uW stretch goal, which the larger pair would not, and the load slices
of the fixture stay as they were, since their tail, pair and resets did not change. On the
converter as committed (`make offset-ends`, and `signoff sim signoff/risa.toml ramp` and `kick`
at every corner, extracted core):

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| slice 1 sigma, at most 2.5 mV | 1.77 | 1.95 | 1.90 |
| slice 1 mean, within 2.5 mV | 1.18 | 1.12 | 1.20 |
| slice 31 sigma, at most 2.5 mV | 2.26 | 2.29 | 2.20 |
| slice 31 mean, within 2.5 mV | -0.76 | -0.65 | -0.97 |
| ramp: missing codes, code errors | 0, 0 | 0, 0 | 0, 0 |
| power (uW) | 19.72 | 14.17 | 32.67 |
| decision, slowest of slices 1, 15, 16 and 31 (ns) | 11.3 | 28.8 | 8.0 |
| kick and step (mV) | 0.97, 0.95 | 0.78, 0.75 | 1.21, 1.20 |

Power at typical rose from 19.18 to 19.72 uW. Slices 8 to 13 kept the regular-Vt latch at first.
The model bench's trip-point run gives every slice's offset at its seed, and over its ten seeds
at fast_hot (`signoff sim signoff/risa.toml model --corner fast_hot`, commit d117ef3) the pooled
sigma was 1.48 mV for slices 1 to 7, 2.61 mV for slices 8 to 13, 3.5 mV for the drawn slices 14
and 15, 1.85 mV for 16 and 17 and 1.79 mV for 18 to 31. Ten seeds pin a slice's sigma only to
about a quarter, so slices 8 to 13 sit at the target rather than clearly above it. The same
latch for them would cost about 0.46 uW more and take the converter over the stretch goal.

Once the power row counted the power that the sources deliver, the stretch goal was missed
either way, so slices 8 to 13 took the lvt latch too. Over the same ten seeds at fast_hot their
pooled sigma went from 2.61 to 1.48 mV (model bench on the schematic slices, `signoff sim
signoff/risa.toml model --corner fast_hot --samples 10`), for 0.47 uW at typical (22.58 against
22.11 uW delivered, ramp bench).

The netlist changed, so each sample draws differently from the first record. Slice 1's
comparator did not change, yet its fast_hot sigma read 4.82 against 7.49 mV, so its spread rests
on a few far samples (-12.2 and +9.5 mV here), and 30 samples pin it down only roughly. It still
misses the target at every corner.

Two changes were tried against slice 1 at fast_hot, 30 samples each:

| Attempt | Slice 1 sigma (mV) | Slice 31 sigma (mV) |
|---|---|---|
| comparator of the previous release (tail 1.5/1, pair 20/2.5, minimum resets) | 7.30 | 2.34 |
| this release (tail 2/1, pair 25/2, drain resets 1/0.5) | 7.49 | 2.37 |
| resets driven by track and track_b, so that they let go before the tail conducts | 7.47 | 2.36 |

Slice 1 was as far off with the previous release's comparator, so this release neither caused nor
cured it, and taking the reset overlap away changed nothing, so there the reset switches are not
the cause. At 0.525 V the pair carries the whole tail current in strong inversion, where the pair's
current-factor mismatch and the latch devices count for more and the pair has less gain ahead of
the latch. A pair with more width for its current, or a tail sized for the lower slices, are the
next things to try. The reset change was not adopted, since it also narrowed the clock gap at
fast_hot from 1.05 to 0.77 ns.

## The extracted core

The first drawing of the core missed the target on the NMOS slices. Its pair split each 6/1
device into four 1.5/1 fingers, and the kit's mismatch grows for narrow devices (doc/failures.md
has the operating-point deck that showed it), so the clean-clone run of commit 192f948 read 2.58,
2.60 and 2.65 mV for slice 16 at typical, slow_cold and fast_hot. The pair is now 8/1, four 2/1
fingers, and the same bench on the new drawing (commit e520f9c, `signoff sim signoff/risa.toml
offset --corner C --samples 30`) gave:

| Slice | typical | fast_hot |
|---|---|---|
| 14 (PMOS) | 2.40, mean -0.37 | 3.27, mean -0.71 |
| 15 (PMOS) | 2.18, mean 0.28 | 2.94, mean 0.21 |
| 16 (NMOS) | 1.47, mean 0.35 | 1.49, mean 0.37 |
| 17 (NMOS) | 2.04, mean 0.01 | 2.08, mean 0.06 |

The NMOS slices now meet the target. The PMOS slices miss it at fast_hot, where on the schematic
they read 1.79 mV. To find out why, the extraction's capacitances at the comparator's inner
nodes (slice 15: about 1.2 fF from clk_p to each of dp and dm, 2.4 fF from clk_p to each latch
node, and 0.6 to 3.1 fF from these nodes to the rails) were added to the schematic comparator on
a copy of the project, and the offset bench ran on the flattened schematic core at fast_hot with
30 samples. The added capacitors draw no random numbers, so the three runs share their draws
(the NMOS slices read 1.69 mV in all three):

| Capacitance added to the schematic PMOS comparator | Slice 14 | Slice 15 |
|---|---|---|
| none | 1.78 | 1.77 |
| all of the above | 2.14 | 3.22 |
| only clk_p to dp, dm and the latch nodes | 2.51 | 3.82 |

So the edge of clk_p, coupled into dp, dm and the latch nodes, raises the fast_hot offset; the
rail capacitances dilute it. In the drawing, clk_p runs on a met3 track between the dp/dm track
and the latch track. Spacing it one empty track from each (a second try, not kept) lowered the
extracted coupling only from 1.20 to 1.02 fF and from 2.40 to 2.04 fF, so most of it sits in the
reset switches themselves, whose gates are clk_p and whose drains are these nodes.

Two more attempts were made on a copy of the project, again on the schematic core at fast_hot
with 30 samples and the four coupling capacitors as the extraction has them. Waveforms of sample 1
show how the coupling acts: the latch nodes start evaluation at about -0.22 V with it, against
-0.03 V without, which turns the latch pfets on early (dp and dm dip to about -0.5 V in both, from
the pair's own channel charge).

| Change (sigma in mV) | Slice 14 | Slice 15 | Slice 16 |
|---|---|---|---|
| no coupling | 1.83 | 1.77 | 1.72 |
| coupling from clk_p | 2.60 | 3.74 | 1.76 |
| resets driven by track, so they let go before the tail conducts | 2.29 | 3.54 | 1.63 |
| equal capacitors from clk_n to the same nodes (neutralisation) | 1.96 | 2.68 | 1.73 |
| the same at typical | 1.82 | 2.73 | 1.62 |
| half-strength coupling from a minimum inverter on clk_p | 1.66 | 2.76 | 2.07 |

With the resets on track the nodes still float negative, since the track edge pulls them down
after the resets let go. clk_n rises about 0.3 ns before clk_p falls, so it cancels part of the
kick (latch nodes at about -0.15 V). The inverter's devices draw random numbers of their own
(slice 16 moved from 1.73 to 2.07 mV from that alone), so the last two rows cannot be told apart.
Neutralisation kept the decision time at slow_cold at 21.5 ns on the schematic, the clock gap at
1.10 ns and the kick at 1.35 mV (fast_hot). No change reached 2.5 mV at slice 15, so none is in
the drawing, which would need clk_n brought into every PMOS comparator beside its resets. The
target stays open for the extracted PMOS slices at fast_hot, with the neutralised 2.68 mV as the
best figure so far.

## Every slice drawn

With every slice a drawn leaf cell, `make offset-ends` ran on the extracted slices 1 and 31 in the
fixture (cells of commit 3665026, 30 samples, `-j 2`):

| Slice | Row | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| 1 (PMOS, drawn) | sigma, at most 2.5 mV | 2.73 | 2.24 | 3.49 |
| 31 (NMOS, drawn) | sigma, at most 2.5 mV | 1.85 | 1.84 | 1.83 |
| 1 (PMOS, drawn) | mean, within 2.5 mV | 0.17 | 0.01 | 0.36 |
| 31 (NMOS, drawn) | mean, within 2.5 mV | -0.37 | -0.34 | -0.42 |

Slice 31 meets the target with margin. Drawn, slice 1 goes the way of the drawn slices 14 and 15:
its schematic read 1.77 to 1.95 mV, and the PMOS comparator's layout adds the clk_p coupling
described below. The target stays open for the drawn PMOS slices.

## The offset bench searches the core's slices at once

The offset bench used to search slices 14 to 17 one after another on the fixture's shared vin,
26 conversions a run. It now searches all four at once (`measure/offset_search.py`), each slice's
vin sampler on its own source that is one slice's share of the converter's vin: 31 kohm and a
31st of the vin wiring, so that the sampler settles and takes back its switch-off charge as on
the shared net, while the fixture's own vin holds mid-scale and the other slices' loads stay on
the ladder and clocks. The core is the same extraction with its four vin resistors moved onto
ports of their own, instantiated in the same place of the same fixture, so each sample draws the
same mismatch in both benches. Six steps a slice end at the same 0.625 mV, and a run is 8
conversions. On the same 30 samples at typical (`signoff sim signoff/risa.toml offset --corner
typical --samples 30`, cells of commit 3665026, the sequential deck against the new bench):

| Slice | Mean, sequential / at once (mV) | Sigma, sequential / at once (mV) | Sample by sample, rms and largest difference (mV) |
|---|---|---|---|
| 14 | -0.237 / -0.205 | 2.256 / 2.287 | 0.28, 0.66 |
| 15 | 0.348 / 0.359 | 2.145 / 2.065 | 0.31, 0.67 |
| 16 | 0.250 / 0.262 | 1.463 / 1.459 | 0.11, 0.59 |
| 17 | 0.036 / 0.005 | 1.954 / 2.021 | 0.39, 0.94 |

The rows' figures moved by at most 0.08 mV, well inside the search's last step, and a run took
17.8 s against 50.7 s with the machine loaded alike. The sequential search stays as
`benches/fixture_search.sp`, which the mid-scale agreement bench runs, since there the core must
share one vin. What the shared vin itself adds at the sampling instant stays judged by the kick
and step rows on the whole converter.

