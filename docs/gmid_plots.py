# Generates docs/gmid/*.png from tables/*.csv (the gm/ID tables of `ilogsizer gmid`).
# Run from the repository root, with matplotlib installed (for example in a venv):
#   python3 -m venv /tmp/venv && /tmp/venv/bin/pip install matplotlib
#   /tmp/venv/bin/python docs/gmid_plots.py
# The PNGs are generated: do not edit them by hand; rerun this script after the tables change.
"""Plots of the gm/ID tables, per device:

- gmid_nmos_tt27.png, gmid_pmos_tt27.png: gm/ID against ID/W at VDS = 0.6 V, one curve per L, mos_tt 27 degC.
- gmid_nmos_corners_l5.png, gmid_pmos_corners_l5.png: gm/ID against ID/W at L = 5 um, VDS = 0.6 V, the three
  corners at -40, 27 and 85 degC.
- n_nmos.png, n_pmos.png: the local slope factor 1/(UT gm/ID) against ID/W at L = 5 um, VDS = 0.6 V,
  per corner and temperature (left), and the table's n (the plateau) against L (right).
"""

import csv
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLES = os.path.join(ROOT, "tables")
OUT = os.path.join(ROOT, "docs", "gmid")

DEVICES = ["sg13_lv_nmos", "sg13_lv_pmos"]
CORNERS = ["tt", "ss", "ff"]
TEMPS = [-40, 27, 85]
VDS = 0.6
L_CORNER = 5.0
K_OVER_Q = 8.617333262e-5  # V/K, as in the table's reader
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
STYLES = {-40: ":", 27: "-", 85: "--"}


def temp_tag(t):
    return f"m{-t}" if t < 0 else str(t)


def read(device, corner, temp):
    """Rows of one table as dicts of floats; '#' lines are the header."""
    path = os.path.join(TABLES, f"{device}_{corner}_{temp_tag(temp)}.csv")
    with open(path, newline="") as f:
        lines = [ln for ln in f if not ln.startswith("#")]
    return [{k: float(v) for k, v in row.items()} for row in csv.DictReader(lines)]


def curve(rows, l_um, vds=VDS, ut=None):
    """One gm/ID curve, sorted by VGS. With ut given, only the channel-current part: walking
    down from the highest VGS, the curve stops where gm/ID passes 1/UT or falls 3 % under its
    highest value (below that the current is leakage, not channel current; those rows stay in
    the table but are not plotted)."""
    c = sorted((r for r in rows if r["l_um"] == l_um and abs(r["vds_v"] - vds) < 1e-9), key=lambda r: r["vgs_v"])
    if ut is None:
        return c
    keep, top = [], 0.0
    for r in reversed(c):
        g = r["gm_id"]
        if not (0.0 < g <= 1.0 / ut) or g < 0.97 * top:
            break
        top = max(top, g)
        keep.append(r)
    return keep[::-1]


def ut_of(t):
    return K_OVER_Q * (t + 273.15)


def label(device):
    return "nMOS" if device.endswith("nmos") else "pMOS"


def gmid_by_length(device):
    rows = read(device, "tt", 27)
    lengths = sorted({r["l_um"] for r in rows})
    fig, ax = plt.subplots(figsize=(7, 4.5))
    for l in lengths:
        c = curve(rows, l, ut=ut_of(27))
        ax.semilogx([r["id_w"] for r in c], [r["gm_id"] for r in c], label=f"L = {l:g} um")
    ax.set_xlabel("ID/W (A/um)")
    ax.set_ylabel("gm/ID (1/V)")
    ax.set_title(f"{device}: gm/ID, VDS = {VDS} V, mos_tt 27 degC, W = 5 um, bulk = source")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    save(fig, f"gmid_{label(device).lower()}_tt27.png")


def gmid_by_corner(device):
    fig, ax = plt.subplots(figsize=(7, 4.5))
    for corner in CORNERS:
        for t in TEMPS:
            c = curve(read(device, corner, t), L_CORNER, ut=ut_of(t))
            ax.semilogx([r["id_w"] for r in c], [r["gm_id"] for r in c], color=COLOURS[corner], ls=STYLES[t],
                        label=f"{corner} {t} degC")
    ax.set_xlabel("ID/W (A/um)")
    ax.set_ylabel("gm/ID (1/V)")
    ax.set_title(f"{device}: gm/ID at L = {L_CORNER:g} um, VDS = {VDS} V, corners")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=3)
    save(fig, f"gmid_{label(device).lower()}_corners_l5.png")


def slope_factor(device):
    fig, (ax, bx) = plt.subplots(1, 2, figsize=(9, 4.2), gridspec_kw={"width_ratios": [3, 2]})
    for corner in CORNERS:
        for t in TEMPS:
            rows = read(device, corner, t)
            ut = ut_of(t)
            c = [r for r in curve(rows, L_CORNER, ut=ut) if 1e-3 <= r["ic"] <= 10]
            ax.semilogx([r["id_w"] for r in c], [1.0 / (ut * r["gm_id"]) for r in c], color=COLOURS[corner],
                        ls=STYLES[t], label=f"{corner} {t} degC")
            lengths = sorted({r["l_um"] for r in rows})
            ns = [next(r["n"] for r in rows if r["l_um"] == l) for l in lengths]
            bx.semilogx(lengths, ns, color=COLOURS[corner], ls=STYLES[t], marker="o", ms=3)
    ax.set_xlabel("ID/W (A/um), IC from 0.001 to 10")
    ax.set_ylabel("1 / (UT gm/ID)")
    ax.set_ylim(1.1, 5.0)
    ax.set_title(f"local slope factor, L = {L_CORNER:g} um, VDS = {VDS} V", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=3)
    bx.set_xlabel("L (um)")
    bx.set_ylabel("n (plateau of gm/ID at VDS = 0.6 V)")
    bx.set_title("table n against L", fontsize=9)
    bx.grid(True, which="both", lw=0.3)
    fig.suptitle(f"{device}: slope factor, bulk = source", fontsize=10)
    fig.tight_layout()
    save(fig, f"n_{label(device).lower()}.png")


def save(fig, name):
    os.makedirs(OUT, exist_ok=True)
    path = os.path.join(OUT, name)
    fig.savefig(path, dpi=90)
    plt.close(fig)
    print(f"wrote {os.path.relpath(path, ROOT)} ({os.path.getsize(path) // 1024} kB)")


def main():
    missing = [d for d in DEVICES for c in CORNERS for t in TEMPS
               if not os.path.exists(os.path.join(TABLES, f"{d}_{c}_{temp_tag(t)}.csv"))]
    if missing:
        sys.exit(f"gmid_plots: {len(missing)} tables missing under tables/ (run `ilogsizer gmid` first)")
    for d in DEVICES:
        gmid_by_length(d)
        gmid_by_corner(d)
        slope_factor(d)


if __name__ == "__main__":
    main()
