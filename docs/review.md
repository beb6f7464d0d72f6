# Review table

One row per finding of the design review of the architecture (R1 to R12): the test or
run in this project that covers it, and its state. A row that no test or run covers yet
says so.

| id | finding (short) | test or run that covers it | state |
|---|---|---|---|
| R1 | IC limit against saturation of diodes | the sizer checks IC <= 0.05 for MIN, M2, M3, MOUT and VDS >= 4 UT + 30 mV for every saturated device at tt 27, ss -40 and ff 85 degC (docs/sizer.md), with tests just past each bound (tests/sizer.rs); n from the gm/ID plateau (docs/gmid.md); bench op gates vds_margin (at least 30 mV) on the extracted netlist | met at the sized point: IC 0.0496 worst (M2 at ss -40 degC, predicted with the 5 um table's Ispec), vds_margin 40.5 mV worst (ff 85 degC, signoff run of 2026-12-22); gain_track_x2 misses at tt and ss -40 degC (pending) |
| R2 | input and output sharing a shifted source | lowpass1's input and output devices have their sources on VSS (netlist/lowpass1.spice); the 1 MHz check belongs to lowpass2 | lowpass1: by construction; lowpass2: not built |
| R3 | parasitic poles and well capacitance | the gm/ID tables carry Cgg, Cgs and Cgd per point, and tables/isolbox.csv the isolated well's junction read from the kit's models (docs/gmid.md); the poles themselves come with the second-order sizer | open: inputs built, H(s) not built |
| R4 | planted faults that miss their row | not covered: lowpass2's faults | not built |
| R5 | the kit's KLayout LVS deck never run | not covered: comes with the array compiler (pending row ilogsizer:arrays) | not built |
| R6 | bent rppd extracts long | not covered: lowpass1 has no resistor; comes with the PTAT reference | not built |
| R7 | mismatch budgets without margin | the sizer predicts the DC gain's sigma from the kit's mismatch parameters (docs/sizer.md, Mismatch): 0.694 dB at tt 27 degC, against 0.641 dB from signoff's 200-sample Monte Carlo (0.595 dB over 40); tests/sizer.rs holds it within 15 % of the 200-sample run | open: lowpass1's shifts (1 um x 10 um) carry most of it; lowpass2's 0.5 dB would not hold with them; the mirrors' ratio_sigma is not built |
| R8 | the fc code leaves the sized region | not covered: lowpass2's tune bench | not built |
| R9 | CI bound of 60 minutes on 2 cores | docs/ci-budget.md: each group's wall time on 8 cores and under `taskset -c 0-1` | see docs/ci-budget.md |
| R10 | the first step was too large | the issues as filed: lowpass1 first, then the tables, then the sizer | done by the issue plan |
| R11 | Magic leaves out the isolated well's junction | signoff/pending row `lowpass1:pex:well_junction` gives the extracted value beside the kit's isolbox value for lowpass1's wells (docs/lowpass1.md); the sizer counts M3's junction in its predicted pole (docs/sizer.md, hand calculation: 47.7 fF at the sized point) | stand-in built: `ilogsizer wells` adds each junction to Magic's netlist, which signoff simulates; with and without at tt 27 degC: 101.57 kHz and 102.76 kHz against the sizer's 99.99 kHz (docs/sizer.md); the tool: row stays |
| R12 | VDS dependence in weak inversion | lowpass1's loop devices sit behind cascodes at matched VDS; the pin mirrors' lower devices sit at their diodes' VDS (docs/sizer.md, gain study); bench op prints the largest VDS difference between the loop's devices (loop_dvds_mv, printed, not gated); the sizer predicts each loop device's VDS and the gain error it makes (docs/lowpass1-sizing.md) | measured loop_dvds 11.1 mV at tt 27 degC, 15.1 mV at ss -40 degC, 36.3 mV at ff 85 degC (signoff run of 2026-12-22, sized block); gain_track holds at the three corners; the sizer's gain error from VDS is -0.08 to +0.03 dB |
