# CI budget

The whole of .ci/run must end within 60 minutes on a 2-core machine (design review R9).
Each group below was timed on a fresh clone of main with an empty HOME and an empty
CARGO_HOME (so cargo fetches its crates), once on this machine's 8 cores and once under
`taskset -c 0-1`. Run of 2026-12-22, commit "CI: the test count closes the run".

| group | what | 8 cores | taskset -c 0-1 |
|---|---|---|---|
| build | `cargo build --release --locked` (fetch and compile) | 13.9 s | 44.4 s |
| views | `make all`: netlist, GDS and LEF of lowpass1 | 0.1 s | 0.1 s |
| tables | `ilogsizer gmid`: 18 ngspice sweeps of 2,130 points plus the width tables, 4 workers (run of 2026-12-22, after the width tables landed) | 1.8 s | 3.1 s |
| sizing and wells | `ilogsizer size lowpass1` (5 candidates), `signoff extract`, `ilogsizer wells lowpass1` | not timed apart | not timed apart |
| tests | `make test`: cargo test, 19 tests at the time (47 now, with ngspice runs in two of them) | 1.3 s | 2.5 s |
| signoff lowpass1 | `signoff run signoff/lowpass1.toml`: drc, lvs, pex, lef, spec (ac, op, tran at 3 corners), rebuilt | 5.7 s | 11.6 s |
| **whole `.ci/run`** | fresh clone, empty HOME and CARGO_HOME, run of 2026-12-22 after the gain study landed (commit "README: every command and document") | 57 s | 101 s |

The whole of `.ci/run` on a fresh clone: 101 s under `taskset -c 0-1` and 57 s on 8 cores, same commit. The groups above were timed earlier the same day, before the sizer and the wells' step; the whole-run figures are the ones that bound CI.
Each issue that adds a group adds its row here, timed the same way.
