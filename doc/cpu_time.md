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

## Whole sign-off

CI_TABLE
