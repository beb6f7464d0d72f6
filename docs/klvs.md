## KLayout LVS

Besides signoff's LVS (Magic and netgen), each array block is compared with the kit's own
KLayout LVS deck, because the specification asks for the arrays to be clean on it. `make
klvs` runs the kit's run_lvs.py on build/gds/NAME.gds against the block's netlist for every
block in ARRAYS (mirrors today), in its own run folder build/klvs/NAME. `make check` runs
it after signoff and fails when any block does not match. The command for mirrors is

    python3 scripts/klvs.py run --deck $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py \
        build/gds/mirrors.gds build/views/netlist/mirrors.cdl build/klvs/mirrors

and the script calls run_lvs.py with `--topcell=mirrors --run_mode=flat` and nothing else.
The deck's defaults therefore hold: strict port mode, in which a schematic port without a
label in the layout fails, and simplification, which merges parallel devices on both sides
before the comparison. The deck has no thread option and sets no thread count. KLayout's
LVS object defaults to one thread, and a run's user time stays below its wall time.

### The netlist the deck reads

The deck reads the kit's devices as M and C elements, the form of the kit's own CDL views.
Our netlist instantiates them as X lines (the ngspice form), which the deck takes as calls
of unknown subcircuits. The schematic side then holds no device and the run fails. The
netlist is therefore also written as build/views/netlist/NAME.cdl by `scripts/klvs.py cdl`
(`make`, and committed as netlist/NAME.cdl by `make views`). Each X line of a kit MOS becomes an M
line and each cap_cmim a C line, with the same nets and parameters (w, l, ng, m).
Anything else (another model, a continuation line, a second .subckt) stops the generator.

The dummies are left out of that view. The deck purges every layout device whose four
terminals share one net and has no option that keeps them, while our netlist keeps each
dummy with d, g, s and b on its rail. With the dummies in, the deck reports the two merged
dummy devices (one per array) as having no layout counterpart and fails. A layout dummy
wired by mistake to another net is not purged and should show up as a device without
counterpart, but no test covers that case. This step checks neither the count nor the
size of the dummies.

### Verdict

run_lvs.py exits with 0 after a mismatch as well, so scripts/klvs.py decides from the
deck's outputs. The deck's log (NAME.log) must hold exactly one of "Netlists match" and
"Netlists don't match", and its closing run-time line. The database (NAME.lvsdb) is read
through KLayout's Python module, and the top circuit with every device, net, pin and
subcircuit pair in it must match. A log that reports a match is refused when the database
disagrees or holds an error message. A missing deck, layout, netlist, log or database, an
unreadable database, a non-zero exit of run_lvs.py or a run past 600 s fails the step.

### Results on mirrors

The run of 2026-12-23 on mirrors matched. Because parallel fingers are merged, the deck
compares one device per port, with the units' widths summed. A missing finger therefore
shows up as a width mismatch on that port's device.

| item | matched |
|---|---|
| devices (32 in the CDL view, 43 dummies left out, merged into one per port) | 12 |
| nets | 14 |
| pins | 14 |

tests/klvs.rs draws mirrors from designs/mirrors.toml and runs the step on that GDS.

| case | result |
|---|---|
| the good netlist | match |
| both fingers of PI03 removed | mismatch (a layout device and net PI03 without counterpart) |
| one finger of PI03 removed (XPI03_1b) | mismatch (W 27.6 um against 13.8 um) |
| one finger of NC4 removed (XNC4_4a) | mismatch (W 84.8 um against 74.2 um) |
| both PI03 labels removed from the GDS | mismatch (port mismatch from the strict port mode) |

| what | 8 cores | taskset -c 0-1 |
|---|---|---|
| `make klvs` on mirrors (run_lvs.py 3.3 to 3.7 s, of which the deck 1.3 to 1.5 s) | 4.4 to 4.8 s | 4.1 to 4.3 s |
| `cargo test --test klvs` (10 tests, five whole runs of the deck and one cut off at 1 s) | 9 to 14 s | 16 to 21 s |

lowpass1 is not an array block and is not in the step. It was run once the same way,
with its netlist in the same CDL form, and matched 43 devices (the MIM capacitor among
them), 36 nets and 7 pins. Its isolated p-wells and the MIM capacitor needed nothing more.
