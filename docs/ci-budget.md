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
| tables, stacked cell | `ilogsizer gmid`: 36 sweeps (18 of them the 3 x 1 um nMOS and 2 x 9 um pMOS stacks), with the wider width tables; as printed by the two runs below | 5.4 s | 6.9 s |
| signoff lowpass1, stacked cell | spec now also runs op at ff -40 degC (vds_margin_ff_cold); as printed by the 2-core run below: drc 10 s, lvs 5 s, spec 16 s | not timed apart | 31 s of the three |
| **whole `.ci/run`, stacked cell** | fresh clone, empty HOME and CARGO_HOME, 74 tests; 8 cores: commit 6f8b8d8; 2 cores: commit 990a6ea | 81 s | 122 s |
| tables, the sizer's stacks | `ilogsizer gmid`: 63 tables, 45 of them stacks (three more nMOS stacks for the loop's search), as printed by the two runs below | 5.6 s | 10.0 s |
| sizer over its range | `cargo test` of tests/sizer_range.rs: the grid of nine points, the free unit current, the budget (about 4,600 candidates) | 22 s | 38 s |
| **whole `.ci/run`, sizer over its range** | fresh clone, empty HOME and CARGO_HOME, 101 tests; 8 cores: 97 tests at commit "README: sizes given by name"; 2 cores: 101 tests at the commit after it ("Tests: the nearest miss in either order") | 54 s | 141 s |
| **whole `.ci/run`, floorplan** | fresh clone, empty HOME and CARGO_HOME, 107 tests, commit e4ed661 (the four-row floorplan) | 62 s | 125 s |
| signoff mirrors | `signoff run signoff/mirrors.toml`: drc, lvs, pex, lef, spec (the dc bench at 3 corners and 40 mismatch samples at tt), as printed by the two runs below; `ilogsizer array mirrors` (unit sizing, placement, GDS) is part of `make all` and under a second | drc 6 s, spec 6 s | drc 12 s, spec 18 s |
| mirrors' faults | `signoff run` faults: three patches of the tiler, each a rebuild of ilogsizer and of the GDS in a copy, then drc or `make check-array`; as printed by the two runs below | 41 s | 78 s |
| klvs and check-array | `make klvs` (the kit's run_lvs.py on mirrors) and `make check-array`; tests/klvs.rs runs the deck five more times inside `cargo test` | 4.8 s and 0.3 s | 4.3 s and 0.3 s |
| **whole `.ci/run`, array checks and faults** | fresh clone, empty HOME and CARGO_HOME, 169 tests, commit 6cbbbbb; both runs shared the machine with two other engineers' builds and ngspice runs (load average 4 to 6), so they read high | 118 s | 290 s |
| signoff ptat | `signoff run signoff/ptat.toml`: drc, lvs, pex, lef, spec (op, gmr and startup at nine MOS and RC corners and three temperatures: 81 runs, the startup deck two transients each), as printed by the two runs below | drc 6 s, spec 106 s | drc 16 s, spec 390 s |
| **whole `.ci/run`, ptat** | fresh clone, empty HOME and CARGO_HOME, 189 tests, commit fef5dd7, the machine otherwise idle | 252 s | 702 s |
| signoff lowpass2 (core, schematic) | `signoff run signoff/lowpass2.toml`: spec alone (ac and op at 27 corner points, 40 mismatch samples of ac at tt, the post step after each run), no layout to check; `ilogsizer compile` of lowpass1 and lowpass2 is part of `make all` and under a second; as printed by the two runs of 2026-12-23 on the commit "cap_cmim's model reader moves to the kit" | 8.8 s | 32.4 s |
| **whole `.ci/run`, compiler** | fresh clone, empty HOME and CARGO_HOME; 8 cores: 223 tests, commit b3aad51, while this session also ran cargo test; 2 cores: 224 tests, commit e5edc8b, the machine otherwise idle | 258 s | 739 s |
| **whole `.ci/run`, mirrors** | fresh clone, empty HOME and CARGO_HOME, 136 tests; 8 cores: commit f1bb35f; 2 cores: commit ab0d795 (documents only after it) | 79 s | 172 s |

The whole of `.ci/run` on a fresh clone: 739 s (12.3 minutes) under `taskset -c 0-1` (commit e5edc8b)
and 258 s on 8 cores (commit b3aad51) with the compiler and lowpass2's core at schematic level;
702 s (11.7 minutes) under `taskset -c 0-1` and 252 s on 8
cores with ptat (commit fef5dd7); ptat's spec is now the largest group. 290 s under `taskset -c 0-1` and 118 s on 8 cores with
the array checks and faults (commit 6cbbbbb, on a shared machine); 172 s under `taskset -c 0-1` and 79 s on 8 cores with
mirrors (2026-12-23); 125 s under `taskset -c 0-1` and 62 s on 8 cores with the floorplan (commit e4ed661); 141 s and 54 s with the sizer over its range (2026-12-23); 122 s (commit 990a6ea) and 81 s (commit 6f8b8d8) with the stacked cell; before it, 101 s and 57 s on one commit. The groups above were timed earlier the same day, before the sizer and the wells' step; the whole-run figures are the ones that bound CI.
Each issue that adds a group adds its row here, timed the same way.
