# Crossings

The sign-off corners pair slow silicon with the cold, low-supply end and fast silicon with the
hot, high-supply end. The specification's ranges allow other combinations, so each block's
shortest bench was run once at six of them before the corners counted as closed. The corners are
in `records/risa_crossings.toml`, which includes the sign-off configuration and adds only corners,
and `make crossings` runs them. The references stay at 1.3 V and 0.5 V at every corner.

| Corner | Process | vdd (V) | Temp (C) | res, cap |
|---|---|---|---|---|
| ss_cold_low | ss | 1.62 | 0 | typical |
| ff_hot_low | ff | 1.62 | 70 | typical |
| sf_hot_low | sf | 1.62 | 70 | typical |
| fs_hot_low | fs | 1.62 | 70 | typical |
| ss_passives_low | ss | 1.62 | 0 | low |
| ff_passives_high | ff | 1.98 | 70 | high |

## Results

Every block works at every crossing and every figure meets its row. The runs were

    signoff sim records/risa_crossings.toml kick decode offset \
        --corner ss_cold_low,ff_hot_low,sf_hot_low,fs_hot_low,ss_passives_low,ff_passives_high \
        --samples 4 -j 3 --schematic --out build/records/crossings

on the cells of commit 1eb6acb (the comparator and sampler sizes of this release), with the
mid-scale core as its flattened schematic (`--schematic`), because the core's layout was being
redrawn for those sizes at the time. The kick and decode figures are single runs without
mismatch, and the offset figures are the four fixed-seed samples of each corner.

| Corner | Decision (ns) | Held error (mV) | After a step (mV) | Clock gap (ns) | 1-of-N valid (ns) |
|---|---|---|---|---|---|
| row | at most 30 | at most 2.5 | at most 2.5 | at least 0.5 | at most 100 |
| ss_cold_low | 18.2 | 0.96 | 0.96 | 1.88 | 18.7 |
| ff_hot_low | 12.2 | 1.49 | 1.48 | 1.35 | 10.2 |
| sf_hot_low | 14.5 | 0.99 | 0.98 | 1.72 | 14.6 |
| fs_hot_low | 13.0 | 1.72 | 1.72 | 1.36 | 10.9 |
| ss_passives_low | 18.4 | 1.14 | 1.14 | 1.88 | 18.3 |
| ff_passives_high | 7.5 | 1.03 | 1.00 | 0.98 | 6.3 |

Offsets of slices 14 to 17, four samples (mV):

| Corner | Slice 14 | Slice 15 | Slice 16 | Slice 17 |
|---|---|---|---|---|
| ss_cold_low | -1.64, 0.08, 1.01, -1.50 | 3.12, 3.43, -1.58, -0.80 | -1.81, -1.81, -0.57, 2.08 | -1.37, 3.00, -2.31, 0.50 |
| ff_hot_low | -0.93, 0.30, 1.22, -1.15 | 4.09, 2.03, -0.80, -1.92 | -2.28, -1.84, -0.60, 2.03 | -1.07, 2.96, -2.05, 0.42 |
| sf_hot_low | -1.53, 0.19, 0.99, -1.54 | 2.98, 3.29, -1.22, -1.09 | -2.03, -1.87, -0.60, 2.03 | -1.51, 2.86, -2.11, 0.67 |
| fs_hot_low | -0.89, 0.50, 1.33, -1.31 | 4.32, 1.48, -0.65, -2.04 | -2.16, -1.71, -0.40, 2.11 | -1.22, 3.14, -2.12, 0.39 |
| ss_passives_low | -1.35, 0.47, 0.79, -1.84 | 2.88, 3.60, -1.54, -0.89 | -1.80, -1.85, -0.59, 2.09 | -1.41, 2.91, -2.39, 0.45 |
| ff_passives_high | -0.78, 0.95, 0.86, -0.93 | 4.30, 0.56, -0.31, -2.41 | -2.48, -1.85, -0.37, 2.22 | -1.23, 3.15, -2.40, 0.35 |

The slowest decisions are at the slow, cold end (18.4 ns on the schematic core), as at
slow_cold, and the smallest clock gap is at ff_passives_high (0.98 ns), a little below
fast_hot's. No crossing is worse than the sign-off corner on its side, so no crossing was added
as a row. The drawn core slows slice 15 by about 1.6 times at the slow end (doc/failures.md),
which the sign-off's slow_cold corner judges on the extraction.

That command also started kick runs with mismatch samples, which no kick row asks for. They
were stopped before they finished, and `make crossings` now runs the kick and decode benches
without samples and the offset bench with four.

## The extracted core

`make crossings` ran again on the cells of commit 028dd26 (the 8/1 NMOS pair and the output
register that arms on its first load), this time with the drawn core extracted:

    signoff sim records/risa_crossings.toml kick decode --corner CROSSINGS -j 4 --out build/records/crossings
    signoff sim records/risa_crossings.toml offset --corner CROSSINGS --samples 4 -j 4 --out build/records/crossings_offset

with CROSSINGS the six corners above. Every block works at every crossing and every figure meets
its row:

| Corner | Decision (ns) | Held error (mV) | After a step (mV) | Clock gap (ns) | 1-of-N valid (ns) |
|---|---|---|---|---|---|
| row | at most 30 | at most 2.5 | at most 2.5 | at least 0.5 | at most 100 |
| ss_cold_low | 29.1 | 0.91 | 0.89 | 1.97 | 30.1 |
| ff_hot_low | 13.4 | 1.41 | 1.39 | 1.40 | 14.3 |
| sf_hot_low | 21.5 | 0.89 | 0.86 | 1.77 | 22.4 |
| fs_hot_low | 14.0 | 1.57 | 1.54 | 1.44 | 15.0 |
| ss_passives_low | 29.2 | 1.08 | 1.07 | 2.00 | 30.5 |
| ff_passives_high | 8.0 | 0.89 | 0.85 | 1.05 | 8.7 |

Offset sigma of slices 14 to 17 over the four samples (mV), every mean within 2.5 mV:

| Corner | Slice 14 | Slice 15 | Slice 16 | Slice 17 |
|---|---|---|---|---|
| ss_cold_low | 2.16 | 1.50 | 2.51 | 0.30 |
| ff_hot_low | 2.94 | 1.59 | 2.60 | 0.30 |
| sf_hot_low | 2.41 | 1.38 | 2.59 | 0.30 |
| fs_hot_low | 3.07 | 1.54 | 2.62 | 0.30 |
| ss_passives_low | 2.06 | 1.61 | 2.55 | 0.29 |
| ff_passives_high | 3.28 | 1.40 | 2.54 | 0.32 |

The slowest decision is 29.2 ns at ss_passives_low, against 29.1 ns at ss_cold_low and the
row's 30 ns, so the extracted PMOS slices have under a nanosecond to spare at the slow, cold end.
Four samples say little about a sigma; they show that no crossing breaks a comparator.
