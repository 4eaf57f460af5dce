# CPU time of the benches

Each run is one ngspice process on one thread. The times below are wall-clock times of single
runs of `signoff sim signoff/risa.toml BENCH --corner CORNER` on this machine (8 cores), with
no other run competing unless noted. A whole `signoff run` runs every bench at every corner and
every mismatch sample, plus each planted fault's row.

| Bench | Circuit | Runs in a whole sign-off | Time of one run | Run |
|---|---|---|---|---|
