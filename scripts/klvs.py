#!/usr/bin/env python3
# The kit's KLayout LVS deck on one block: `klvs.py cdl SPICE CDL`, `klvs.py run --deck RUN_LVS
# GDS CDL RUN_DIR` and `klvs.py verdict RUN_DIR NAME`. Every failure exits 1.
import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
CAP_MODELS = {"cap_cmim"}
MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"
END_LINE = "LVS Total Run time"
TIMEOUT_S = 600
LISTED_PAIRS = 20
DB_MESSAGE = re.compile(r"M\(([EWI]) B\('((?:[^'\\]|\\.)*)'\)\)")


class Refused(Exception):
    pass


# netlist view to CDL

def to_cdl(text, source):
    """Our netlist with the kit's devices as M and C elements and the dummies left out."""
    body = []
    subckt = None
    ended = False
    devices = 0
    dummies = 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        where = f"{source}:{number}"
        if not line or line.startswith("*"):
            if subckt is not None and not ended:
                body.append(raw)
            continue
        if ended:
            raise Refused(f"{where}: a line after .ends: {line}")
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if subckt is not None:
                raise Refused(f"{where}: a second .subckt")
            if len(fields) < 3:
                raise Refused(f"{where}: .subckt without a name and ports")
            subckt = fields[1]
            body.append(line)
            continue
        if head == ".ends":
            if subckt is None:
                raise Refused(f"{where}: .ends before .subckt")
            ended = True
            body.append(line)
            continue
        if subckt is None:
            raise Refused(f"{where}: outside .subckt: {line}")
        if not head.startswith("x") or len(head) < 2:
            raise Refused(f"{where}: not a device instance: {line}")
        model_at = next((i for i, f in enumerate(fields) if "=" in f), len(fields)) - 1
        if model_at < 2:
            raise Refused(f"{where}: no model: {line}")
        model = fields[model_at].lower()
        nets = fields[1:model_at]
        params = fields[model_at + 1:]
        if any(p.count("=") != 1 or p.startswith("=") or p.endswith("=") for p in params):
            raise Refused(f"{where}: a parameter that is not key=value: {line}")
        keys = {p.split("=")[0].lower() for p in params}
        if model in MOS_MODELS:
            if len(nets) != 4:
                raise Refused(f"{where}: {model} takes 4 nets (d g s b), not {len(nets)}")
            if not {"w", "l"} <= keys:
                raise Refused(f"{where}: {model} without w and l")
            if len({n.lower() for n in nets}) == 1:
                dummies += 1
                continue
            body.append(" ".join(["M" + fields[0][1:]] + fields[1:]))
        elif model in CAP_MODELS:
            if len(nets) != 2:
                raise Refused(f"{where}: {model} takes 2 nets, not {len(nets)}")
            if not {"w", "l"} <= keys:
                raise Refused(f"{where}: {model} without w and l")
            body.append(" ".join(["C" + fields[0][1:]] + fields[1:]))
        else:
            raise Refused(f"{where}: model {fields[model_at]} is not a kit device this step knows")
        devices += 1
    if subckt is None or not ended:
        raise Refused(f"{source}: no complete .subckt ... .ends")
    if devices == 0:
        raise Refused(f"{source}: no device")
    # The deck purges every layout device whose terminals share one net, and has no option
    # that keeps them, so the dummies are left out of the schematic side too.
    title = [
        f"* {subckt}: written by scripts/klvs.py cdl from {source}; do not edit by hand.",
        f"* {dummies} dummies left out (d, g, s and b on one net): the kit's deck purges them from the layout.",
    ]
    return "\n".join(title + body) + "\n", devices, dummies


# the deck's log and database

def read_verdict(run_dir, name):
    """(matched, summary) of a finished run of the deck; Refused when it cannot be read."""
    run_dir = Path(run_dir)
    log = run_dir / f"{name}.log"
    lvsdb = run_dir / f"{name}.lvsdb"
    try:
        text = log.read_text()
    except OSError as e:
        raise Refused(f"no log of the deck: {e}")
    matches = sum(MATCH_LINE in line for line in text.splitlines())
    mismatches = sum(MISMATCH_LINE in line for line in text.splitlines())
    if END_LINE not in text:
        raise Refused(f"{log}: the deck did not finish (no '{END_LINE}')")
    if (matches, mismatches) not in ((1, 0), (0, 1)):
        raise Refused(f"{log}: {matches} match and {mismatches} mismatch lines, not exactly one")
    log_matched = matches == 1

    try:
        import klayout.db as db
    except ImportError as e:
        raise Refused(f"KLayout's Python module is missing: {e}")
    if not lvsdb.is_file():
        raise Refused(f"no database of the deck: {lvsdb}")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except Exception as e:
        raise Refused(f"{lvsdb} does not read: {e}")
    messages = [
        (severity, re.sub(r"\\(.)", r"\1", text))
        for severity, text in DB_MESSAGE.findall(lvsdb.read_text(errors="replace"))
    ]
    xref = lvs.xref()
    if xref is None or lvs.reference is None:
        raise Refused(f"{lvsdb}: no comparison in the database")

    pairs = [
        c for c in xref.each_circuit_pair()
        if any(side is not None and side.name.lower() == name.lower() for side in (c.first(), c.second()))
    ]
    if len(pairs) != 1:
        raise Refused(f"{lvsdb}: {len(pairs)} comparisons of circuit {name}, not one")
    top = pairs[0]
    if top.first() is None or top.second() is None:
        raise Refused(f"{lvsdb}: circuit {name} is on one side only")

    match = db.NetlistCrossReference.Match
    kinds = (
        ("devices", xref.each_device_pair),
        ("nets", xref.each_net_pair),
        ("pins", xref.each_pin_pair),
        ("subcircuits", xref.each_subcircuit_pair),
    )
    counts = {}
    wrong = []
    for kind, each in kinds:
        good = 0
        for p in each(top):
            if p.status() == match:
                good += 1
            else:
                layout = p.first().expanded_name() if p.first() is not None else "-"
                schematic = p.second().expanded_name() if p.second() is not None else "-"
                wrong.append(f"{kind[:-1]} {layout} / {schematic}: {p.status()}")
        counts[kind] = good
    db_matched = top.status() == match and not wrong
    errors = [text for severity, text in messages if severity == "E"]
    if log_matched and not db_matched:
        raise Refused(f"{log} says match, {lvsdb} does not")
    if log_matched and errors:
        raise Refused(f"{log} says match, {lvsdb} holds errors: {'; '.join(errors)}")
    if log_matched and counts["devices"] == 0:
        raise Refused(f"{lvsdb}: a match of no device")

    matched = ", ".join(f"{counts[k]} {k}" for k in ("devices", "nets", "pins"))
    if log_matched:
        return True, f"klvs {name}: netlists match ({matched} matched)"
    # The deck also fails a comparison that matched when a schematic port has no label.
    wrong += [f"deck: {text}" for text in errors]
    lines = [f"klvs {name}: MISMATCH ({matched} matched), {len(wrong)} not:"]
    lines += [f"  {w}" for w in wrong[:LISTED_PAIRS]]
    if len(wrong) > LISTED_PAIRS:
        lines.append(f"  and {len(wrong) - LISTED_PAIRS} more")
    return False, "\n".join(lines)


# one run of the kit's run_lvs.py

def run(deck, gds, cdl, run_dir, timeout=TIMEOUT_S):
    gds, cdl, run_dir = Path(gds), Path(cdl), Path(run_dir)
    name = gds.name.split(".")[0]
    for path in (deck, gds, cdl):
        if not Path(path).is_file():
            raise Refused(f"missing: {path}")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    command = [
        sys.executable, str(deck),
        f"--layout={gds.resolve()}",
        f"--netlist={cdl.resolve()}",
        f"--run_dir={run_dir.resolve()}",
        f"--topcell={name}",
        "--run_mode=flat",
    ]
    out = run_dir / "run_lvs.out"
    with open(out, "w") as f:
        f.write(" ".join(command) + "\n")
        f.flush()
        # run_lvs.py starts klayout through a shell: a run past the limit is ended as a
        # whole process group, so no klayout is left behind.
        deck_run = subprocess.Popen(command, stdout=f, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = deck_run.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(deck_run.pid, signal.SIGKILL)
            deck_run.wait()
            raise Refused(f"run_lvs.py ran past {timeout} s (see {out})")
    if code != 0:
        raise Refused(f"run_lvs.py exited with {code} (see {out})")
    return read_verdict(run_dir, name)


def main():
    parser = argparse.ArgumentParser(prog="klvs.py")
    sub = parser.add_subparsers(dest="command", required=True)
    c = sub.add_parser("cdl")
    c.add_argument("spice")
    c.add_argument("cdl")
    r = sub.add_parser("run")
    r.add_argument("--deck", required=True)
    r.add_argument("--timeout", type=float, default=TIMEOUT_S)
    r.add_argument("gds")
    r.add_argument("cdl")
    r.add_argument("run_dir")
    v = sub.add_parser("verdict")
    v.add_argument("run_dir")
    v.add_argument("name")
    args = parser.parse_args()

    try:
        if args.command == "cdl":
            try:
                text = Path(args.spice).read_text()
            except OSError as e:
                raise Refused(str(e))
            cdl, devices, dummies = to_cdl(text, args.spice)
            Path(args.cdl).parent.mkdir(parents=True, exist_ok=True)
            Path(args.cdl).write_text(cdl)
            print(f"wrote {args.cdl}: {devices} devices, {dummies} dummies left out")
            return 0
        if args.command == "run":
            matched, summary = run(args.deck, args.gds, args.cdl, args.run_dir, args.timeout)
        else:
            matched, summary = read_verdict(args.run_dir, args.name)
    except Refused as e:
        print(f"klvs: error: {e}", file=sys.stderr)
        return 1
    print(summary)
    return 0 if matched else 1


if __name__ == "__main__":
    sys.exit(main())
