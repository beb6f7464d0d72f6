#!/usr/bin/env python3
"""Hand prediction of the PTAT reference: current, gm R / ln K and fc drift at every corner."""
import csv
import math
import os
import re
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..", "..")
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
K = 8
W_UNIT, W_POLE, L_STACK = 10.0, 8.5, 3.0
SEGMENTS, SEG_L, SEG_W = 65, 20e-6, 0.5e-6
C_SIDE = 55.615e-6
MOS = ["tt", "ss", "ff"]
RC = ["typ", "bcs", "wcs"]
TEMPS = [-40, 27, 85]


def ut(t):
    return 1.380649e-23 * (t + 273.15) / 1.602176634e-19


def number(text, name):
    m = re.search(rf"(?<![\w]){name}\s*=\s*([-+0-9.eE*]+)", text)
    if not m:
        sys.exit(f"predict: no {name} in the kit's model files")
    return eval(m.group(1), {})


def section(path, name):
    text = open(path).read()
    m = re.search(rf"^\.LIB {name}\n(.*?)^\.ENDL", text, re.M | re.S)
    if not m:
        sys.exit(f"predict: no section {name} in {path}")
    return m.group(1)


def stack_table(mos, t):
    tag = "m40" if t == -40 else str(t)
    path = os.path.join(ROOT, f"tables/sg13_lv_nmos_s3x1_{mos}_{tag}.csv")
    rows = list(csv.DictReader(l for l in open(path) if not l.startswith("#")))
    return float(rows[0]["n"]), float(rows[0]["ispec_a"])


res_mod = open(os.path.join(MODELS, "resistors_mod.lib")).read()
rppd_sub = res_mod[res_mod.index(".subckt rppd"):]
tc1, tc2, tc1rc = (number(rppd_sub, k) for k in ("tc1", "tc2", "tc1rc"))
rzspec, xw = number(rppd_sub, "rzspec"), number(rppd_sub, "xw") * 1e-6
cap_mod = open(os.path.join(MODELS, "capacitors_mod.lib")).read()
cmim = cap_mod[cap_mod.index(".model cmim_core"):]
ctc1, ctc2 = number(cmim, "TC1"), number(cmim, "TC2")
cjsw = number(cmim, "CJSW")


def r_total(rc, t):
    rsh = number(section(os.path.join(MODELS, "cornerRES.lib"), f"res_{rc}"), "rsh_rppd")
    dt = t - 27
    weff = SEG_W + 0.006e-6 + xw
    body = rsh * SEG_L / weff * (1 + tc1 * dt + tc2 * dt * dt)
    heads = 2 * rzspec / SEG_W * (1 + tc1rc * dt)
    return SEGMENTS * (body + heads)


def c_total(rc, t):
    carea = number(section(os.path.join(MODELS, "cornerCAP.lib"), f"cap_{rc}"), "cap_carea")
    dt = t - 27
    area_um2, perimeter_um = (C_SIDE * 1e6) ** 2, 4 * C_SIDE * 1e6
    return (carea * area_um2 + cjsw * perimeter_um) * (1 + ctc1 * dt + ctc2 * dt * dt)


def q_of(ic):
    return (math.sqrt(1 + 4 * ic) - 1) / 2


def predict(mos, rc, t):
    n, ispec = stack_table(mos, t)
    r = r_total(rc, t)
    i = n * ut(t) * math.log(K) / r
    for _ in range(50):
        q1, q2 = q_of(i / (ispec * W_UNIT / L_STACK)), q_of(i / (ispec * W_UNIT / L_STACK) / K)
        delta = 2 * (q1 - q2) - math.log((1 + q1) / (1 + q2))
        i = n * ut(t) * (math.log(K) + delta) / r
    q3 = q_of(i / (ispec * W_POLE / L_STACK))
    gmr = (1 + delta / math.log(K)) / (1 + q3)
    c = c_total(rc, t)
    fc = gmr * math.log(K) / (2 * math.pi * r * c)
    return dict(i_na=i * 1e9, r_kohm=r / 1e3, ratio=1 + delta / math.log(K), ic_unit=i / (ispec * W_UNIT / L_STACK),
                gmr=gmr, fc_khz=fc / 1e3, c_pf=c * 1e12)


def main():
    print("mos rc temp i_na r_kohm ratio ic_unit gm_r_lnk c_pf fc_khz")
    table = {}
    for mos in MOS:
        for rc in RC:
            for t in TEMPS:
                p = predict(mos, rc, t)
                table[mos, rc, t] = p
                print(f"{mos} {rc} {t} {p['i_na']:.2f} {p['r_kohm']:.2f} {p['ratio']:.4f} {p['ic_unit']:.4f} "
                      f"{p['gmr']:.4f} {p['c_pf']:.4f} {p['fc_khz']:.3f}")
    print("mos rc drift_cold_pct drift_hot_pct")
    for mos in MOS:
        for rc in RC:
            f27 = table[mos, rc, 27]["fc_khz"]
            cold, hot = (100 * (table[mos, rc, t]["fc_khz"] / f27 - 1) for t in (-40, 85))
            print(f"{mos} {rc} {cold:+.2f} {hot:+.2f}")


main()
