# CPU time of the benches

Each run is one ngspice process on one thread. The times below are wall-clock times of single
runs of `signoff sim signoff/risa.toml BENCH --corner CORNER` on this machine (8 cores), with
no other run competing unless noted. A whole `signoff run` runs every bench at every corner and
every mismatch sample, plus each planted fault's row.

| Bench | Circuit | Runs in a whole sign-off | Time of one run | Run |
|---|---|---|---|---|
| ramp | risa_adc, 163 us | 3 | 33.5 min (typical), 38.6 min (slow_cold), 33.4 min (fast_hot) | one run a corner, two to five other runs competing |
| kick | risa_adc, 23.6 us | 3 | 5.1 min (typical), 6.8 min (slow_cold), 5.2 min (fast_hot) | one run a corner |
| offset | risa_midscale in its fixture, 34.7 us | 90 (30 samples a corner) | 50 to 57 s | 30 samples a corner on 8 workers: 3.8 min (typical), 4.3 min (slow_cold), 4.8 min (fast_hot) |
| decode | risa_midscale in its fixture, 15 us | 1 (slow_cold), and 1 for the planted multiplexer fault | 30 s | slow_cold |

A whole sign-off is about 200 CPU-minutes, and the three ramp runs set its length. The
clean-clone CI run (`.ci/run` in a fresh clone with an empty HOME, on this machine) took 37.6
minutes and 195 CPU-minutes, a little above the 35 minutes that the plan budgets. A
larger maximum time step did not help: the ramp at typical with 25 ns in place of 10 ns gave
the same codes and took 35 CPU-minutes (one run, other runs competing).
