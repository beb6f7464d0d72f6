//! Device generators: sg13_lv_nmos (alone and in an isolated PWell), sg13_lv_pmos,
//! cap_cmim and rppd, drawn from the rules in `kit::rules`. All coordinates in nm; each cell's
//! origin is the lower-left corner of its prBoundary, which keeps `CELL_MARGIN` clear
//! around every drawn shape. The generators draw no labels: the level above labels
//! its ports.
//!
//! MOS layout: one finger, gate poly vertical (L along x, W along y), one Cont column
//! in source (left) and drain (right), the gate contact on a poly head above the Activ,
//! the tap (ptap or ntap) to the left of the source. Landings: tap, s, g, d from left
//! to right, at least `ROUTE_PITCH` apart in x. No Metal2 or Metal3 is drawn.
//!
//! A stack of N segments is the same cell with N fingers across one Activ strip,
//! `STACK_GATE_SPACE` apart and with no Cont between them, so the diffusion between
//! two fingers is the stack's inner net. A GatPoly strap above the Activ joins the
//! fingers and holds the one gate contact, over the middle of the stack.

use anyhow::{bail, Result};

use super::geom::{Cell, Rect, Terminal};
use crate::kit::layers;
use crate::design::{MAX_RPPD_SEGMENTS, MAX_SEGMENTS, MAX_UNITS};
use crate::kit::rules::*;


fn floor_grid(v: i64) -> i64 {
    v.div_euclid(GRID) * GRID
}

fn check_range(what: &str, name: &str, v: i64, min: i64, min_rule: &str, max: i64, max_rule: &str) -> Result<()> {
    if v % GRID != 0 {
        bail!("{name}: {what} = {v} nm is off the {GRID} nm grid (grid rule, section 3.1)");
    }
    if v < min {
        bail!("{name}: {what} = {v} nm is below {min} nm ({min_rule})");
    }
    if v > max {
        bail!("{name}: {what} = {v} nm is above {max} nm ({max_rule})");
    }
    Ok(())
}

fn check_mos(name: &str, w: i64, l: i64, segments: u32) -> Result<()> {
    if !(1..=MAX_SEGMENTS).contains(&segments) {
        bail!("{name}: {segments} segments, where 1 to {MAX_SEGMENTS} are drawn");
    }
    check_range(
        "W",
        name,
        w,
        MOS_W_MIN,
        "MOS_W_MIN: one source/drain Cont, Cnt.c and Cnt.a, clear of the gate pad by M1.b",
        MOS_W_MAX,
        "MOS_W_MAX: the generator's one-finger maximum",
    )?;
    check_range(
        "L",
        name,
        l,
        MOS_L_MIN,
        "Gat.a1/Gat.a2: min GatPoly width for a 1.2 V channel",
        MOS_L_MAX,
        "MOS_L_MAX: the model's 10 um range, architecture section 1",
    )
}

/// A column of square Conts of pitch Cnt.a + Cnt.b filling [y0, y1] at x centre `cx`,
/// centred in the span. Returns (lowest Cont's bottom, highest Cont's top).
fn cont_column(cell: &mut Cell, cx: i64, y0: i64, y1: i64) -> (i64, i64) { cont_line(cell, false, cx, y0, y1) }

/// Square Conts of pitch Cnt.a + Cnt.b filling [from, to] along x (`along_x`) or y, centred
/// on the line through `centre` across it. Returns the first Cont's start and the last one's end.
pub(crate) fn cont_line(cell: &mut Cell, along_x: bool, centre: i64, from: i64, to: i64) -> (i64, i64) {
    let pitch = CNT_A + CNT_B;
    let n = ((to - from + CNT_B) / pitch).max(1);
    let used = n * pitch - CNT_B;
    let start = from + floor_grid((to - from - used) / 2);
    for i in 0..n {
        let p = start + i * pitch;
        let r = if along_x {
            Rect::new(p, centre - CNT_A / 2, p + CNT_A, centre + CNT_A / 2)
        } else {
            Rect::new(centre - CNT_A / 2, p, centre + CNT_A / 2, p + CNT_A)
        };
        cell.add(layers::CONT, r);
    }
    (start, start + used)
}

/// What a drawn MOS core gives to the cell around it.
struct Core {
    /// Device Activ.
    activ: Rect,
    /// Source landing (x, y).
    s: (i64, i64),
    /// Tap landing (x, y), left of the source by ROUTE_PITCH.
    tap: (i64, i64),
    /// The tap's Activ.
    tap_activ: Rect,
}

fn pad(cx: i64, cy: i64) -> Rect {
    Rect::centred(cx, cy, TERM_PAD, TERM_PAD)
}

/// Draws `segments` MOS fingers `space` apart on one Activ with its lower-left at
/// (0, 0), and the tap Activ with Conts and Metal1 (no implant). Adds the terminals d,
/// g, s.
fn mos_core(cell: &mut Cell, w: i64, l: i64, segments: u32, space: i64) -> Core {
    let n = segments as i64;
    let (ax0, ay0) = (0, 0);
    let ax1 = ax0 + 2 * SD_EXT + n * l + (n - 1) * space;
    let ay1 = ay0 + w;
    let activ = Rect::new(ax0, ay0, ax1, ay1);
    cell.add(layers::ACTIV, activ);

    // Gates: poly from the bottom end cap (Gat.c) up through a head that holds the
    // gate Cont (Cnt.e above the Activ, Cnt.d around it).
    let gx0 = ax0 + SD_EXT;
    let gx1 = ax1 - SD_EXT;
    let xg = gx0 + floor_grid((gx1 - gx0) / 2);
    let head_top = ay1 + CNT_E + CNT_A + CNT_D;
    for k in 0..n {
        let x = gx0 + k * (l + space);
        cell.add(layers::GATPOLY, Rect::new(x, ay0 - GAT_C, x + l, head_top));
    }
    let head_w = CNT_A + 2 * CNT_D;
    if n > 1 || l < head_w {
        // One strap across the fingers' heads, at least as wide as a head; it keeps
        // Gat.d from the Activ.
        cell.add(layers::GATPOLY, Rect::new(gx0.min(xg - head_w / 2), ay1 + GAT_D, gx1.max(xg + head_w / 2), head_top));
    }
    let gc = Rect::new(xg - CNT_A / 2, ay1 + CNT_E, xg + CNT_A / 2, ay1 + CNT_E + CNT_A);
    cell.add(layers::CONT, gc);
    // Gate pad: M1.c1 below the Cont, holds the Via1 above it.
    let g_pad = Rect::new(xg - TERM_PAD / 2, gc.y0 - M1_C1, xg + TERM_PAD / 2, gc.y0 - M1_C1 + TERM_PAD);
    cell.add(layers::METAL1, g_pad);
    let g_land = (xg, g_pad.cy());
    cell.terminals.push(Terminal { name: "g".into(), metal1: g_pad, landing: g_land });

    // Source and drain: one Cont column each, Cnt.c inside the Activ, Cnt.f from the
    // gate; its top Cont low enough that its Metal1 (M1.c1) keeps M1.b from the gate pad.
    let c_top = g_pad.y0 - M1_B - M1_C1;
    let (cy0, cy1) = cont_column(cell, ax0 + CNT_C + CNT_A / 2, ay0 + CNT_C, c_top);
    cont_column(cell, ax1 - CNT_C - CNT_A / 2, ay0 + CNT_C, c_top);
    let strip_w = CNT_A + 40;
    let s_strip = Rect::new(ax0 + CNT_C + CNT_A / 2 - strip_w / 2, cy0 - M1_C1, ax0 + CNT_C + CNT_A / 2 + strip_w / 2, cy1 + M1_C1);
    let d_strip = Rect::new(ax1 - CNT_C - CNT_A / 2 - strip_w / 2, cy0 - M1_C1, ax1 - CNT_C - CNT_A / 2 + strip_w / 2, cy1 + M1_C1);
    cell.add(layers::METAL1, s_strip);
    cell.add(layers::METAL1, d_strip);

    // Landings: s and d at least ROUTE_PITCH from g, their pads' tops M1.b below the
    // gate pad.
    let y_land = floor_grid(s_strip.cy()).min(g_pad.y0 - M1_B - TERM_PAD / 2);
    let xs = s_strip.cx().min(xg - ROUTE_PITCH);
    let xd = d_strip.cx().max(xg + ROUTE_PITCH);
    let s_pad = pad(xs, y_land);
    let d_pad = pad(xd, y_land);
    cell.add(layers::METAL1, s_pad);
    cell.add(layers::METAL1, d_pad);
    // A pad off its strip joins it by a bar as tall as the pad, which leaves no notch
    // (M1.b) between pad and strip however close they stand.
    if xs != s_strip.cx() {
        cell.add(layers::METAL1, Rect::new(s_pad.x0, s_pad.y0, s_strip.x1, s_pad.y1));
    }
    if xd != d_strip.cx() {
        cell.add(layers::METAL1, Rect::new(d_strip.x0, d_pad.y0, d_pad.x1, d_pad.y1));
    }
    cell.terminals.push(Terminal { name: "d".into(), metal1: d_pad, landing: (xd, y_land) });
    cell.terminals.push(Terminal { name: "s".into(), metal1: s_pad, landing: (xs, y_land) });

    // Tap: one Cont column in a TAP_W Activ, ROUTE_PITCH left of the source landing
    // (this keeps Act.b, pSD.d and pSD.c + pSD.d1 with room).
    let xt = xs - ROUTE_PITCH;
    let tap_len = w.max(TAP_MIN_LEN);
    let tap_activ = Rect::new(xt - TAP_W / 2, ay0, xt + TAP_W / 2, ay0 + tap_len);
    cell.add(layers::ACTIV, tap_activ);
    let (ty0, ty1) = cont_column(cell, xt, tap_activ.y0 + CNT_C, tap_activ.y1 - CNT_C);
    cell.add(layers::METAL1, Rect::new(xt - strip_w / 2, ty0 - M1_C1, xt + strip_w / 2, ty1 + M1_C1));
    cell.add(layers::METAL1, pad(xt, y_land));

    Core { activ, s: (xs, y_land), tap: (xt, y_land), tap_activ }
}

/// A stack's fingers: the core, after the checks of the size, the count and the gates'
/// space (Gat.b).
fn mos_stack(name: &str, w: i64, l: i64, segments: u32, space: i64) -> Result<(Cell, Core)> {
    check_mos(name, w, l, segments)?;
    if segments > 1 {
        check_range("gate space", name, space, GAT_B, "Gat.b: min GatPoly space", i64::MAX, "none")?;
    }
    let mut cell = Cell::new(name);
    let core = mos_core(&mut cell, w, l, segments, space);
    Ok((cell, core))
}

/// The far end of the device's Activ within `max` of its tap (LU.a or LU.b, as `rule`).
fn check_latchup(name: &str, core: &Core, max: i64, rule: &str) -> Result<()> {
    let reach = core.activ.x1 - core.tap_activ.x1;
    if reach > max {
        bail!("{name}: the Activ ends {reach} nm from its tap, more than {max} nm ({rule}); use fewer or shorter segments");
    }
    Ok(())
}

/// Moves the drawn shapes so that their bounding box starts at (CELL_MARGIN,
/// CELL_MARGIN), and adds the prBoundary around them with CELL_MARGIN on every side.
fn finish(cell: Cell) -> Cell {
    let bb = cell.bbox().expect("a generator draws shapes");
    let mut out = cell.shifted(CELL_MARGIN - bb.x0, CELL_MARGIN - bb.y0);
    let bb = out.bbox().unwrap();
    out.add(layers::PR_BOUNDARY, Rect::new(0, 0, bb.x1 + CELL_MARGIN, bb.y1 + CELL_MARGIN));
    out
}

/// sg13_lv_nmos, a stack of `segments` fingers of W and L in nm, with its own ptap
/// (bulk) to the left. Terminals d, g, s, b.
pub fn nmos(name: &str, w: i64, l: i64, segments: u32) -> Result<Cell> {
    let (mut cell, core) = mos_stack(name, w, l, segments, STACK_GATE_SPACE)?;
    check_latchup(name, &core, LU_B, "LU.b")?;
    // ptap: pSD around the tap Activ (pSD.c1, pSD.a), Cnt.g2 over its Conts.
    cell.add(layers::PSD, core.tap_activ.grow(PSD_C1.max((PSD_A - TAP_W + 1) / 2)));
    let b_pad = pad(core.tap.0, core.tap.1);
    cell.terminals.insert(0, Terminal { name: "b".into(), metal1: b_pad, landing: core.tap });
    Ok(finish(cell))
}

/// sg13_lv_nmos, a stack as `nmos`, in an isolated PWell: nBuLay under the hole of an
/// NWell ring; the ring has an ntap along its left side; the PWell's ptap is tied to
/// the source by Metal1, so the bulk is the source net. Terminals d, g, s, ring.
pub fn nmos_iso(name: &str, w: i64, l: i64, segments: u32) -> Result<Cell> {
    let (mut cell, core) = mos_stack(name, w, l, segments, STACK_GATE_SPACE)?;
    check_latchup(name, &core, LU_B, "LU.b")?;
    cell.add(layers::PSD, core.tap_activ.grow(PSD_C1.max((PSD_A - TAP_W + 1) / 2)));
    // Tie ptap to source in Metal1.
    let (xt, y) = core.tap;
    cell.add(layers::METAL1, Rect::new(xt, y - M1_A / 2 - 20, core.s.0, y + M1_A / 2 + 20));

    // The hole: nmosi.c around every Activ inside.
    let hole = core.activ.union(&core.tap_activ).grow(NMOSI_C);
    let outer = hole.grow(ISO_RING_W);
    cell.add(layers::NWELL, Rect::new(outer.x0, outer.y0, outer.x1, hole.y0));
    cell.add(layers::NWELL, Rect::new(outer.x0, hole.y1, outer.x1, outer.y1));
    cell.add(layers::NWELL, Rect::new(outer.x0, hole.y0, hole.x0, hole.y1));
    cell.add(layers::NWELL, Rect::new(hole.x1, hole.y0, outer.x1, hole.y1));
    cell.add(layers::NBULAY, hole.grow(ISO_NBL_PAST_HOLE));

    // The ring's ntap: in the left side, centred on the band where NWell and nBuLay
    // overlap, as long as the hole.
    let xr = hole.x0 - ISO_NBL_PAST_HOLE / 2;
    let ntap = Rect::new(xr - TAP_W / 2, hole.y0, xr + TAP_W / 2, hole.y1);
    cell.add(layers::ACTIV, ntap);
    let (ty0, ty1) = cont_column(&mut cell, xr, ntap.y0 + CNT_C, ntap.y1 - CNT_C);
    let strip_w = CNT_A + 40;
    cell.add(layers::METAL1, Rect::new(xr - strip_w / 2, ty0 - M1_C1, xr + strip_w / 2, ty1 + M1_C1));
    let yr = y;
    let r_pad = pad(xr, yr);
    cell.add(layers::METAL1, r_pad);
    cell.terminals.insert(0, Terminal { name: "ring".into(), metal1: r_pad, landing: (xr, yr) });
    if xt - xr < ROUTE_PITCH {
        bail!("{name}: ring landing {} nm from the ptap, less than ROUTE_PITCH", xt - xr);
    }
    Ok(finish(cell))
}

/// sg13_lv_pmos, a stack as `nmos`, in an NWell with its own ntap to the left.
/// Terminals d, g, s, b.
pub fn pmos(name: &str, w: i64, l: i64, segments: u32) -> Result<Cell> {
    let (mut cell, core) = mos_stack(name, w, l, segments, STACK_GATE_SPACE)?;
    check_latchup(name, &core, LU_A, "LU.a")?;
    // pSD: pSD.c around the P+Activ along x, pSD.i past the gate along y.
    cell.add(layers::PSD, core.activ.grow_xy(PSD_C, PSD_I));
    // NWell: NW.c around the P+Activ, NW.e around the ntap.
    let nw = core.activ.grow(NW_C).union(&core.tap_activ.grow(NW_E));
    cell.add(layers::NWELL, nw);
    let b_pad = pad(core.tap.0, core.tap.1);
    cell.terminals.insert(0, Terminal { name: "b".into(), metal1: b_pad, landing: core.tap });
    Ok(finish(cell))
}

fn check_rppd(name: &str, w: i64, l: i64, segments: u32) -> Result<()> {
    if !(1..=MAX_RPPD_SEGMENTS).contains(&segments) {
        bail!("{name}: {segments} segments, where 1 to {MAX_RPPD_SEGMENTS} are drawn");
    }
    check_range("w", name, w, RPPD_A, "Rppd.a: min GatPoly width", RPPD_MAX, "the kit's rppd limit")?;
    check_range("l", name, l, RPPD_E, "Rppd.e: min SalBlock length", RPPD_MAX, "the kit's rppd limit")
}

/// rppd as `segments` straight GatPoly bars, each w wide and l long between its heads,
/// side by side at w + RPPD_SPACE and joined in series by Metal1, alternately over the top
/// and the bottom heads. Bar k runs along y with its body from y = 0 to l and a head of
/// RPPD_HEAD at each end holding one row of Conts RPPD_C past the body. One SalBlock
/// covers exactly the bodies, so each bar extracts as l long with no bend, and one pSD and
/// one EXTBlock rectangle cover all the GatPoly with RPPD_B and RPPD_D to spare. PolyRes
/// marks each body. The cell sits on the substrate and has its own ptap to the left.
/// Terminals b (the ptap), plus (bar 0's bottom head) and minus (the last bar's free head).
pub fn rppd(name: &str, w: i64, l: i64, segments: u32) -> Result<Cell> {
    check_rppd(name, w, l, segments)?;
    let n = segments as i64;
    let pitch = w + RPPD_SPACE;
    let mut cell = Cell::new(name);

    // Bars, bodies and head Conts
    let cont_y = [-RPPD_C - CNT_A, l + RPPD_C];
    let mut heads: Vec<[Rect; 2]> = Vec::new();
    for k in 0..n {
        let x = k * pitch;
        cell.add(layers::GATPOLY, Rect::new(x, -RPPD_HEAD, x + w, l + RPPD_HEAD));
        cell.add(layers::POLYRES, Rect::new(x, 0, x + w, l));
        let head = cont_y.map(|y| {
            let (c0, c1) = cont_line(&mut cell, true, y + CNT_A / 2, x + CNT_D, x + w - CNT_D);
            Rect::new(c0 - M1_C1, y - M1_C1, c1 + M1_C1, y + CNT_A + M1_C1)
        });
        for h in head {
            cell.add(layers::METAL1, h);
        }
        heads.push(head);
    }
    let x_end = (n - 1) * pitch + w;
    cell.add(layers::SALBLOCK, Rect::new(-SAL_C, 0, x_end + SAL_C, l));
    let (side, end) = (SAL_C.max(RPPD_B).max(RPPD_D), RPPD_B.max(RPPD_D));
    let implant = Rect::new(-side, -RPPD_HEAD - end, x_end + side, l + RPPD_HEAD + end);
    cell.add(layers::PSD, implant);
    cell.add(layers::EXTBLOCK, implant);

    // Metal1 joins: bar k to bar k + 1 over the top for even k, the bottom for odd k
    for k in 0..(n - 1) as usize {
        let end = if k % 2 == 0 { 1 } else { 0 };
        cell.add(layers::METAL1, heads[k][end].union(&heads[k + 1][end]));
    }

    // Terminals: plus left of bar 0, minus right of the last bar, each half a
    // ROUTE_PITCH out and joined to its head by a bar as tall as the pad
    let plus_head = heads[0][0];
    let minus_head = heads[n as usize - 1][if n % 2 == 1 { 1 } else { 0 }];
    let xp = floor_grid(plus_head.cx()) - ROUTE_PITCH / 2;
    let xm = floor_grid(minus_head.cx()) + ROUTE_PITCH / 2;
    let (yp, ym) = (plus_head.cy(), minus_head.cy());
    let p_pad = pad(xp, yp);
    let m_pad = pad(xm, ym);
    cell.add(layers::METAL1, p_pad);
    cell.add(layers::METAL1, m_pad);
    cell.add(layers::METAL1, Rect::new(p_pad.x0, p_pad.y0, plus_head.x1, p_pad.y1));
    cell.add(layers::METAL1, Rect::new(minus_head.x0, m_pad.y0, m_pad.x1, m_pad.y1));

    // ptap: its pSD keeps EXTB.c from the EXTBlock, its landing ROUTE_PITCH from plus
    let tap_psd = (TAP_W / 2 + PSD_C1).max((PSD_A + 1) / 2);
    let xt = floor_grid((xp - ROUTE_PITCH).min(implant.x0 - EXTB_C - tap_psd));
    let tap = Rect::new(xt - TAP_W / 2, yp - TAP_MIN_LEN / 2, xt + TAP_W / 2, yp + TAP_MIN_LEN / 2);
    cell.add(layers::ACTIV, tap);
    cell.add(layers::PSD, tap.grow(tap_psd - TAP_W / 2));
    let (ty0, ty1) = cont_column(&mut cell, xt, tap.y0 + CNT_C, tap.y1 - CNT_C);
    let strip_w = CNT_A + 40;
    cell.add(layers::METAL1, Rect::new(xt - strip_w / 2, ty0 - M1_C1, xt + strip_w / 2, ty1 + M1_C1));
    let b_pad = pad(xt, yp);
    cell.add(layers::METAL1, b_pad);

    cell.terminals.push(Terminal { name: "b".into(), metal1: b_pad, landing: (xt, yp) });
    cell.terminals.push(Terminal { name: "plus".into(), metal1: p_pad, landing: (xp, yp) });
    cell.terminals.push(Terminal { name: "minus".into(), metal1: m_pad, landing: (xm, ym) });
    Ok(finish(cell))
}

fn check_cmim(name: &str, w: i64, l: i64) -> Result<()> {
    check_range("w", name, w, CMIM_MIN_SIDE, "CMIM_MIN_SIDE: two Vmim columns, so the TopMetal1 plate meets TM1.a", CMIM_MAX_SIDE, "MIM.g: max MIM area per device")?;
    check_range("l", name, l, CMIM_MIN_SIDE, "CMIM_MIN_SIDE: two Vmim rows, so the TopMetal1 plate meets TM1.a", CMIM_MAX_SIDE, "MIM.g: max MIM area per device")?;
    if (w as i128) * (l as i128) > MIM_G_NM2 {
        bail!("{name}: MIM area {} um^2 is above 5625 um^2 (MIM.g)", (w as i128 * l as i128) / 1_000_000);
    }
    Ok(())
}

/// The Vmim array of a w x l MIM with its lower-left corner at the origin, as the kit's
/// cmim PCell counts it and centred on the grid, and the TopMetal1 plate (TV1.d) around it.
fn cmim_vias(w: i64, l: i64) -> (Vec<Rect>, Rect) {
    let pitch = TV1_A + VMIM_SPACE;
    let nx = (w - 2 * MIM_D + VMIM_SPACE) / pitch;
    let ny = (l - 2 * MIM_D + VMIM_SPACE) / pitch;
    let span_x = nx * pitch - VMIM_SPACE;
    let span_y = ny * pitch - VMIM_SPACE;
    let ox = floor_grid((w - span_x) / 2);
    let oy = floor_grid((l - span_y) / 2);
    let mut vias = Vec::new();
    for i in 0..nx {
        for j in 0..ny {
            let x = ox + i * pitch;
            let y = oy + j * pitch;
            vias.push(Rect::new(x, y, x + TV1_A, y + TV1_A));
        }
    }
    (vias, Rect::new(ox, oy, ox + span_x, oy + span_y).grow(TV1_D))
}

/// One MIM unit with its lower-left corner at (x, y): MIM, Metal5 bottom plate (MIM.c),
/// Vmim array and TopMetal1 plate. Returns the two plates.
fn cmim_unit(cell: &mut Cell, w: i64, l: i64, x: i64, y: i64) -> (Rect, Rect) {
    let mim = Rect::new(x, y, x + w, y + l);
    cell.add(layers::MIM, mim);
    let m5 = mim.grow(MIM_C);
    cell.add(layers::METAL5, m5);
    let (vias, tm) = cmim_vias(w, l);
    for v in vias {
        cell.add(layers::VMIM, v.shift(x, y));
    }
    let tm = tm.shift(x, y);
    cell.add(layers::TOPMETAL1, tm);
    (m5, tm)
}

/// The two via stacks above a unit's bottom plate `m5`, down to Metal4, the plus one joined
/// to its top plate `tm`. Adds the terminals minus and plus, landing on Metal4.
fn cmim_terminals(cell: &mut Cell, m5: Rect, tm: Rect) {
    // Stacks above the bottom plate: the plus island Mn.e above the plate.
    let half_island = (TV1_A + 2 * TV1_C) / 2;
    let ys = m5.y1 + MN_E + half_island + 10;
    let xp = tm.x1 - TM1_A / 2;
    let xm = xp - ROUTE_PITCH;
    // Plus: TopMetal1 strap (TM1.a wide) from the plate over the island, TopVia1,
    // Metal5 island (TV1.c).
    cell.add(layers::TOPMETAL1, Rect::new(xp - TM1_A / 2, tm.y1 - TM1_A / 2, xp + TM1_A / 2, ys + TV1_A / 2 + TV1_D));
    cell.add(layers::TOPVIA1, Rect::centred(xp, ys, TV1_A, TV1_A));
    cell.add(layers::METAL5, Rect::centred(xp, ys, 2 * half_island, 2 * half_island));
    // Minus: Metal5 tongue of the bottom plate.
    cell.add(layers::METAL5, Rect::new(xm - half_island, m5.y1 - half_island, xm + half_island, ys + half_island));
    // Each stack stops at Metal4: the block lays the capacitor over its devices and reaches
    // the landing by a Metal4 line.
    for (x, tname) in [(xm, "minus"), (xp, "plus")] {
        cell.add(layers::VIA4, Rect::centred(x, ys, V1_A, V1_A));
        cell.add(layers::METAL4, pad(x, ys));
        cell.terminals.push(Terminal { name: tname.into(), metal1: pad(x, ys), landing: (x, ys) });
    }
}

/// cap_cmim of a w x l MIM (nm): Metal5 bottom plate (MIM.c around the MIM), Vmim
/// array as the kit's cmim PCell draws it (TV1.a squares, VMIM_SPACE apart, MIM.d
/// inside), TopMetal1 plate (TV1.d around the Vmim). Above the plate, two via stacks
/// (Via4 to Via1, pads of TERM_PAD) land on Metal1: minus from a Metal5 tongue of the
/// bottom plate, plus from a Metal5 island under a TopVia1 that a TopMetal1 strap
/// joins to the top plate. Terminals plus (top plate) and minus (bottom plate).
pub fn cap_cmim(name: &str, w: i64, l: i64) -> Result<Cell> {
    check_cmim(name, w, l)?;
    let mut cell = Cell::new(name);
    let (m5, tm) = cmim_unit(&mut cell, w, l, 0, 0);
    cmim_terminals(&mut cell, m5, tm);
    Ok(finish(cell))
}

/// Columns and rows of an array of `units`: ceil(sqrt(units)) columns, as many rows as
/// they need. Only the top row may be short.
pub fn cmim_grid(units: u32) -> (u32, u32) {
    let mut cols = 1;
    while cols * cols < units {
        cols += 1;
    }
    (cols, units.div_ceil(cols))
}

/// Least MIM pitch (x, y) of an array of w x l units. The gap between two MIMs keeps
/// MIM.b, each TopMetal1 plate keeps MIM.e from the other MIM, and the two plates keep
/// TM1.b, which binds when the plates stand less than 0.52 um inside their MIMs. Metal5
/// space does not enter, because the bottom plates are joined into one sheet.
pub fn cmim_pitch(w: i64, l: i64) -> (i64, i64) {
    let (_, tm) = cmim_vias(w, l);
    let gap = |low: i64, high: i64| MIM_B.max(TM1_B - low - high).max(MIM_E - low).max(MIM_E - high);
    (w + gap(tm.x0, w - tm.x1), l + gap(tm.y0, l - tm.y1))
}

/// cap_cmim as `units` equal w x l units in parallel: each unit drawn as `cap_cmim`
/// draws its MIM and plates, on a near-square grid at `cmim_pitch`, unit k in column
/// k mod cols and row k / cols from the bottom left. The Metal5 plates are filled into
/// one sheet, the TopMetal1 plates are joined by TM1.a bars (along each row, and up the
/// first column), and the one pair of via stacks stands over the last unit. Terminals
/// plus and minus, as for one unit; one unit gives exactly `cap_cmim`'s cell.
pub fn cap_cmim_array(name: &str, w: i64, l: i64, units: u32) -> Result<Cell> {
    check_cmim(name, w, l)?;
    if !(1..=MAX_UNITS).contains(&units) {
        bail!("{name}: {units} units, where 1 to {MAX_UNITS} are drawn");
    }
    let (cols, _) = cmim_grid(units);
    let (px, py) = cmim_pitch(w, l);
    let mut cell = Cell::new(name);
    let plates: Vec<(Rect, Rect)> = (0..units)
        .map(|k| cmim_unit(&mut cell, w, l, (k % cols) as i64 * px, (k / cols) as i64 * py))
        .collect();

    // Joins: Metal5 where the MIM.c borders of two neighbours leave a gap, TopMetal1 bars
    let half = TM1_A / 2;
    for k in 1..units as usize {
        let (m5, tm) = plates[k];
        let col = k % cols as usize;
        if col > 0 {
            let (left_m5, left_tm) = plates[k - 1];
            if m5.x0 > left_m5.x1 {
                cell.add(layers::METAL5, Rect::new(left_m5.x1, m5.y0, m5.x0, m5.y1));
            }
            let cy = floor_grid(tm.cy());
            cell.add(layers::TOPMETAL1, Rect::new(left_tm.x1, cy - half, tm.x0, cy + half));
        } else {
            // First unit of a row. The row under it is at least as long, so the fill
            // under the whole of this row lands on plates.
            let (low_m5, low_tm) = plates[k - cols as usize];
            let last = plates[(k + cols as usize - 1).min(units as usize - 1)].0;
            if m5.y0 > low_m5.y1 {
                cell.add(layers::METAL5, Rect::new(m5.x0, low_m5.y1, last.x1, m5.y0));
            }
            let cx = floor_grid(tm.cx());
            cell.add(layers::TOPMETAL1, Rect::new(cx - half, low_tm.y1, cx + half, tm.y0));
        }
    }

    let (m5, tm) = plates[units as usize - 1];
    cmim_terminals(&mut cell, m5, tm);
    Ok(finish(cell))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::gds;

    fn roundtrip(c: &Cell) -> Cell {
        let dir = std::env::temp_dir().join(format!("ilogsizer-devices-{}", std::process::id()));
        let path = dir.join(format!("{}.gds", c.name));
        gds::write(c, &path).unwrap();
        // Shapes as read back from the GDS; terminals are not written to it.
        let mut back = gds::read(&path, &c.name).unwrap();
        assert_eq!(back.shapes.len(), c.shapes.len());
        back.terminals = c.terminals.clone();
        back
    }

    fn inter(a: &Rect, b: &Rect) -> Option<Rect> {
        let r = Rect { x0: a.x0.max(b.x0), y0: a.y0.max(b.y0), x1: a.x1.min(b.x1), y1: a.y1.min(b.y1) };
        (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
    }

    /// Min enclosure of `inner` by `outer` (negative when not inside).
    fn enclosure(outer: &Rect, inner: &Rect) -> i64 {
        (inner.x0 - outer.x0).min(inner.y0 - outer.y0).min(outer.x1 - inner.x1).min(outer.y1 - inner.y1)
    }

    /// The gate rectangles (Activ AND GatPoly) of the widest GatPoly shapes.
    fn gates(c: &Cell) -> Vec<Rect> {
        let mut out = vec![];
        for a in c.on(layers::ACTIV) {
            for p in c.on(layers::GATPOLY) {
                if let Some(r) = inter(a, p) {
                    out.push(r);
                }
            }
        }
        out
    }

    fn check_terminals(c: &Cell, names: &[&str]) {
        let got: Vec<&str> = c.terminals.iter().map(|t| t.name.as_str()).collect();
        for n in names {
            assert!(got.contains(n), "{}: no terminal {n}", c.name);
        }
        assert_eq!(got.len(), names.len());
        let top = c.bbox().unwrap().y1;
        for t in &c.terminals {
            let via = Rect::centred(t.landing.0, t.landing.1, V1_A, V1_A);
            // A capacitor's terminal lands on Metal4, a MOS device's or a resistor's on Metal1.
            let pad_layer = if c.on(layers::MIM).next().is_some() { layers::METAL4 } else { layers::METAL1 };
            assert!(enclosure(&t.metal1, &via) >= V1_C1, "{}: {} pad holds no via", c.name, t.name);
            assert!(c.on(pad_layer).any(|r| r.contains(&t.metal1)), "{}: {} pad not drawn", c.name, t.name);
            // The column up to the top edge holds no Metal2 but the landing's own pad.
            let col = Rect::new(t.landing.0 - 300, t.landing.1, t.landing.0 + 300, top);
            for m2 in c.on(layers::METAL2) {
                if m2.overlaps(&col) {
                    assert!(m2.contains(&via), "{}: Metal2 in {}'s column", c.name, t.name);
                }
            }
            for u in &c.terminals {
                if u.name != t.name {
                    assert!((u.landing.0 - t.landing.0).abs() >= ROUTE_PITCH, "{}: {} and {} too close", c.name, t.name, u.name);
                }
            }
        }
        for s in &c.shapes {
            for v in [s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1] {
                assert_eq!(v % GRID, 0, "{}: off grid on {}", c.name, s.layer.name);
            }
        }
        // Margin: every drawn shape CELL_MARGIN inside the prBoundary at the origin.
        let is_bound = |l: &layers::Layer| (l.layer, l.datatype) == (layers::PR_BOUNDARY.layer, layers::PR_BOUNDARY.datatype);
        let b: Vec<&Rect> = c.shapes.iter().filter(|s| is_bound(&s.layer)).map(|s| &s.rect).collect();
        assert_eq!(b.len(), 1);
        assert_eq!((b[0].x0, b[0].y0), (0, 0));
        for s in c.shapes.iter().filter(|s| !is_bound(&s.layer)) {
            assert!(enclosure(b[0], &s.rect) >= CELL_MARGIN, "{}: {} inside the margin", c.name, s.layer.name);
        }
        assert!(c.on(layers::METAL3).all(|r| c.on(layers::VIA2).any(|v| r.contains(v))));
    }

    fn check_mos_core(c: &Cell, w: i64, l: i64) {
        let g = gates(c);
        assert_eq!(g.len(), 1, "{}: one gate", c.name);
        assert_eq!(g[0].height(), w, "{}: W", c.name);
        assert_eq!(g[0].width(), l, "{}: L", c.name);
        for cont in c.on(layers::CONT) {
            assert_eq!((cont.width(), cont.height()), (CNT_A, CNT_A));
            let in_activ = c.on(layers::ACTIV).any(|a| enclosure(a, cont) >= CNT_C);
            let on_poly = c.on(layers::GATPOLY).any(|p| enclosure(p, cont) >= CNT_D);
            assert!(in_activ || on_poly, "{}: Cont not enclosed", c.name);
            assert!(c.on(layers::METAL1).any(|m| m.contains(cont)), "{}: Cont not under Metal1", c.name);
        }
        assert!(c.on(layers::METAL2).next().is_none());
    }

    #[test]
    fn nmos_reads_back() {
        for (w, l) in [(2000, 5000), (400, 130), (10_000, 1000)] {
            let c = roundtrip(&nmos("n", w, l, 1).unwrap());
            check_mos_core(&c, w, l);
            check_terminals(&c, &["b", "d", "g", "s"]);
            let psd: Vec<&Rect> = c.on(layers::PSD).collect();
            assert_eq!(psd.len(), 1);
            let tap = c.on(layers::ACTIV).find(|a| psd[0].overlaps(a)).unwrap();
            assert!(enclosure(psd[0], tap) >= PSD_C1);
            assert!(psd[0].width() >= PSD_A);
            assert!(c.on(layers::NWELL).next().is_none());
        }
    }

    #[test]
    fn pmos_reads_back() {
        for (w, l) in [(2000, 5000), (400, 130)] {
            let c = roundtrip(&pmos("p", w, l, 1).unwrap());
            check_mos_core(&c, w, l);
            check_terminals(&c, &["b", "d", "g", "s"]);
            let nw: Vec<&Rect> = c.on(layers::NWELL).collect();
            let psd: Vec<&Rect> = c.on(layers::PSD).collect();
            assert_eq!((nw.len(), psd.len()), (1, 1));
            let g = gates(&c)[0];
            let dev = c.on(layers::ACTIV).find(|a| a.contains(&g)).unwrap();
            let tap = c.on(layers::ACTIV).find(|a| !a.contains(&g)).unwrap();
            assert!(enclosure(nw[0], dev) >= NW_C);
            assert!(enclosure(nw[0], tap) >= NW_E);
            assert!(enclosure(psd[0], &g) >= PSD_I);
            assert!(enclosure(psd[0], dev) >= PSD_C);
            assert!(!psd[0].overlaps(tap));
        }
    }

    #[test]
    fn nmos_iso_reads_back() {
        let (w, l) = (2000, 5000);
        let c = roundtrip(&nmos_iso("ni", w, l, 1).unwrap());
        check_mos_core(&c, w, l);
        check_terminals(&c, &["ring", "d", "g", "s"]);
        let nbl: Vec<&Rect> = c.on(layers::NBULAY).collect();
        assert_eq!(nbl.len(), 1);
        let nw: Vec<&Rect> = c.on(layers::NWELL).collect();
        assert_eq!(nw.len(), 4);
        let outer = nw.iter().fold(*nw[0], |a, r| a.union(r));
        // The hole: what the four ring pieces leave free.
        let hole = Rect::new(
            nw.iter().map(|r| r.x1).filter(|&x| x < outer.x1).min().unwrap(),
            nw.iter().map(|r| r.y1).filter(|&y| y < outer.y1).min().unwrap(),
            nw.iter().map(|r| r.x0).filter(|&x| x > outer.x0).max().unwrap(),
            nw.iter().map(|r| r.y0).filter(|&y| y > outer.y0).max().unwrap(),
        );
        let inside: Vec<&Rect> = c.on(layers::ACTIV).filter(|a| hole.overlaps(a)).collect();
        assert_eq!(inside.len(), 2);
        for a in &inside {
            assert!(enclosure(&hole, a) >= NMOSI_C);
            assert!(enclosure(nbl[0], a) >= NMOSI_B);
        }
        assert_eq!(nbl[0].x0 - outer.x0, ISO_RING_W - ISO_NBL_PAST_HOLE);
        assert!(ISO_NBL_PAST_HOLE >= NMOSI_D);
        // ptap and source on one Metal1 bar.
        let s = c.terminal("s").unwrap();
        let ptap = inside.iter().find(|a| c.on(layers::PSD).any(|p| p.contains(a))).unwrap();
        assert!(c.on(layers::METAL1).any(|m| m.x0 <= ptap.cx() && m.x1 >= s.landing.0 && m.y0 <= s.landing.1 && m.y1 >= s.landing.1));
    }

    #[test]
    fn cap_reads_back() {
        for (w, l) in [(10_000, 10_000), (2400, 2400), (5005, 3000)] {
            let c = roundtrip(&cap_cmim("c", w, l).unwrap());
            check_terminals(&c, &["minus", "plus"]);
            let mim: Vec<&Rect> = c.on(layers::MIM).collect();
            assert_eq!(mim.len(), 1);
            assert_eq!((mim[0].width(), mim[0].height()), (w, l));
            let plate = c.on(layers::METAL5).find(|m| m.contains(mim[0])).unwrap();
            assert_eq!(enclosure(plate, mim[0]), MIM_C);
            let mut n = 0;
            for v in c.on(layers::VMIM) {
                assert!(enclosure(mim[0], v) >= MIM_D);
                assert_eq!(v.width(), TV1_A);
                n += 1;
            }
            assert!(n >= 4);
            let tm = c.on(layers::TOPMETAL1).find(|t| t.overlaps(mim[0])).unwrap();
            assert!(tm.width() >= TM1_A && tm.height() >= TM1_A);
            for t in &c.terminals {
                assert!(!t.metal1.overlaps(plate), "landing under the plate");
            }
        }
    }

    /// Space between two rectangles that do not touch (None when they touch or overlap).
    fn gap(a: &Rect, b: &Rect) -> Option<i64> {
        let dx = (b.x0 - a.x1).max(a.x0 - b.x1);
        let dy = (b.y0 - a.y1).max(a.y0 - b.y1);
        if dx <= 0 && dy <= 0 {
            return None;
        }
        // Euclidean for corners, as the deck measures.
        let d = if dx > 0 && dy > 0 { (((dx * dx + dy * dy) as f64).sqrt()) as i64 } else { dx.max(dy) };
        Some(d)
    }

    /// Same-layer spacing of every pair of drawn rectangles that do not touch.
    fn check_spacing(c: &Cell) {
        for (layer, min) in [
            (layers::ACTIV, ACT_B),
            (layers::GATPOLY, GAT_B),
            (layers::CONT, CNT_B),
            (layers::METAL1, M1_B),
            (layers::METAL2, MN_B),
            (layers::METAL3, MN_B),
            (layers::METAL4, MN_B),
            (layers::METAL5, MN_B),
            (layers::TOPMETAL1, TM1_B),
            (layers::MIM, MIM_B),
            (layers::PSD, PSD_A),
        ] {
            let rs: Vec<&Rect> = c.on(layer).collect();
            for (k, a) in rs.iter().enumerate() {
                for b in rs.iter().skip(k + 1) {
                    if let Some(d) = gap(a, b) {
                        // A third rectangle that fills the whole gap leaves no notch.
                        let between = Rect::new(a.x1.min(b.x1).min(a.x0.max(b.x0)), a.y1.min(b.y1).min(a.y0.max(b.y0)),
                                                a.x0.max(b.x0).max(a.x1.min(b.x1)), a.y0.max(b.y0).max(a.y1.min(b.y1)));
                        if rs.iter().any(|r| r.contains(&between)) {
                            continue;
                        }
                        assert!(d >= min, "{}: {} rects {:?} and {:?} {} nm apart", c.name, layer.name, a, b, d);
                    }
                }
            }
        }
    }

    #[test]
    fn sweep_keeps_spacing() {
        for l in [130, 135, 300, 305, 500, 800, 1000, 1005, 1300, 1600, 2000, 5000, 10_000] {
            for w in [400, 405, 1000, 2000, 10_000] {
                for c in [nmos(&format!("n_{w}_{l}"), w, l, 1).unwrap(), pmos(&format!("p_{w}_{l}"), w, l, 1).unwrap(), nmos_iso(&format!("i_{w}_{l}"), w, l, 1).unwrap()] {
                    check_spacing(&c);
                    let g = gates(&c);
                    assert_eq!((g.len(), g[0].height(), g[0].width()), (1, w, l), "{} {w} {l}", c.name);
                    check_terminals(&c, &c.terminals.iter().map(|t| t.name.as_str()).collect::<Vec<_>>());
                }
            }
        }
        for w in [2400, 2405, 3000, 3700, 10_000, 75_000] {
            for l in [2400, 5005, 75_000] {
                let c = cap_cmim("c", w, l).unwrap();
                check_spacing(&c);
                check_terminals(&c, &["minus", "plus"]);
            }
        }
    }

    #[test]
    fn an_array_keeps_spacing_and_lands_as_one_unit() {
        for (w, l) in [(2400, 2400), (20_000, 20_000), (20_040, 5005), (30_000, 30_000)] {
            for units in [2, 3, 4, 5, 9] {
                let c = roundtrip(&cap_cmim_array(&format!("a_{w}_{l}_{units}"), w, l, units).unwrap());
                check_spacing(&c);
                check_terminals(&c, &["minus", "plus"]);
                assert_eq!(c.on(layers::MIM).count(), units as usize);
            }
        }
        let e = cap_cmim_array("a", 20_000, 20_000, MAX_UNITS + 1).unwrap_err().to_string();
        assert!(e.contains("units"), "{e}");
    }

    #[test]
    fn just_past_rules_fails() {
        let e = nmos("n", MOS_W_MIN - GRID, 1000, 1).unwrap_err().to_string();
        assert!(e.contains("below") && e.contains("Cnt"), "{e}");
        let e = pmos("p", 1000, GAT_A1 - GRID, 1).unwrap_err().to_string();
        assert!(e.contains("Gat.a1"), "{e}");
        let e = nmos_iso("i", 1002, 1000, 1).unwrap_err().to_string();
        assert!(e.contains("grid"), "{e}");
        let e = nmos("n", 1000, MOS_L_MAX + GRID, 1).unwrap_err().to_string();
        assert!(e.contains("above"), "{e}");
        let e = cap_cmim("c", CMIM_MIN_SIDE - GRID, 5000).unwrap_err().to_string();
        assert!(e.contains("TM1.a"), "{e}");
        let e = cap_cmim("c", 75_000, 75_005).unwrap_err().to_string();
        assert!(e.contains("MIM.g"), "{e}");
        assert!(nmos("n", MOS_W_MIN, GAT_A1, 1).is_ok());
        assert!(cap_cmim("c", CMIM_MIN_SIDE, CMIM_MIN_SIDE).is_ok());
    }

    /// Whether the rectangles form one piece (touching counts).
    fn one_piece(rs: &[Rect]) -> bool {
        let mut reached = vec![false; rs.len()];
        let mut todo = vec![0];
        reached[0] = true;
        while let Some(i) = todo.pop() {
            for j in 0..rs.len() {
                let r = &rs[i];
                let touch = r.x0 <= rs[j].x1 && rs[j].x0 <= r.x1 && r.y0 <= rs[j].y1 && rs[j].y0 <= r.y1;
                if !reached[j] && touch {
                    reached[j] = true;
                    todo.push(j);
                }
            }
        }
        reached.iter().all(|&r| r)
    }

    #[test]
    fn a_stack_is_one_activ_with_its_gates_gat_b_apart() {
        for (w, l, n) in [(5000, 1000, 3u32), (400, 130, 2), (400, 130, MAX_SEGMENTS), (10_000, 5000, 2), (2000, 3000, 4)] {
            let cells = [
                (nmos(&format!("sn_{w}_{l}_{n}"), w, l, n).unwrap(), vec!["b", "d", "g", "s"]),
                (pmos(&format!("sp_{w}_{l}_{n}"), w, l, n).unwrap(), vec!["b", "d", "g", "s"]),
                (nmos_iso(&format!("si_{w}_{l}_{n}"), w, l, n).unwrap(), vec!["ring", "d", "g", "s"]),
            ];
            for (c, names) in cells {
                let c = roundtrip(&c);
                check_spacing(&c);
                check_terminals(&c, &names);
                let mut g = gates(&c);
                g.sort_by_key(|r| r.x0);
                assert_eq!(g.len(), n as usize, "{}: gates", c.name);
                let dev: Vec<&Rect> = c.on(layers::ACTIV).filter(|a| g.iter().any(|x| a.contains(x))).collect();
                assert_eq!(dev.len(), 1, "{}: one Activ under every gate", c.name);
                for x in &g {
                    assert_eq!((x.width(), x.height()), (l, w), "{}: W and L of each segment", c.name);
                }
                for pair in g.windows(2) {
                    let space = pair[1].x0 - pair[0].x1;
                    assert_eq!(space, STACK_GATE_SPACE);
                    assert!(space >= GAT_B, "{}: gates {space} nm apart", c.name);
                }
                // Conts on the Activ only at its ends, Cnt.f from the outer gates.
                let (first, last) = (g[0], g[g.len() - 1]);
                for cont in c.on(layers::CONT).filter(|k| k.overlaps(dev[0])) {
                    assert!(cont.x1 + CNT_F <= first.x0 || cont.x0 >= last.x1 + CNT_F, "{}: Cont at x = {} between the gates", c.name, cont.x0);
                }
                // Every finger and the gate Cont on one piece of GatPoly.
                let poly: Vec<Rect> = c.on(layers::GATPOLY).copied().collect();
                assert!(one_piece(&poly), "{}: GatPoly in more than one piece", c.name);
                let gate_conts = c.on(layers::CONT).filter(|k| poly.iter().any(|p| enclosure(p, k) >= CNT_D)).count();
                assert_eq!(gate_conts, 1, "{}: gate Conts", c.name);
                // Source left of the strip's middle, drain right of it.
                let (s, d) = (c.terminal("s").unwrap().landing.0, c.terminal("d").unwrap().landing.0);
                assert!(s < first.x0 && d > last.x1, "{}: s at {s}, d at {d}", c.name);
                if names[0] == "ring" {
                    let hole = crate::layout::wells::iso_hole(&c).unwrap();
                    assert!(enclosure(&hole, dev[0]) >= NMOSI_C, "{}: the hole is not around the stack", c.name);
                }
            }
        }
    }

    #[test]
    fn a_stack_just_past_its_rules_fails() {
        let e = mos_stack("n", 1000, 1000, 3, GAT_B - GRID).err().unwrap().to_string();
        assert!(e.contains("below") && e.contains("Gat.b"), "{e}");
        assert!(mos_stack("n", 1000, 1000, 3, GAT_B).is_ok());
        for n in [0, MAX_SEGMENTS + 1] {
            let e = nmos("n", 1000, 1000, n).unwrap_err().to_string();
            assert!(e.contains("segments"), "{e}");
        }
        // Two 9.22 um segments end exactly LU.a / LU.b from the tap; 5 nm longer is past it.
        let reach = |c: &Cell| {
            let g = gates(c);
            let dev = c.on(layers::ACTIV).find(|a| a.contains(&g[0])).unwrap();
            dev.x1 - c.on(layers::ACTIV).filter(|a| a.x1 < dev.x0).map(|a| a.x1).max().unwrap()
        };
        assert_eq!(reach(&nmos("n", 1000, 9220, 2).unwrap()), LU_B);
        assert_eq!(reach(&nmos_iso("i", 1000, 9220, 2).unwrap()), LU_B);
        assert_eq!(reach(&pmos("p", 1000, 9220, 2).unwrap()), LU_A);
        for (e, rule) in [
            (nmos("n", 1000, 9225, 2).unwrap_err(), "LU.b"),
            (nmos_iso("i", 1000, 9225, 2).unwrap_err(), "LU.b"),
            (pmos("p", 1000, 9225, 2).unwrap_err(), "LU.a"),
        ] {
            assert!(e.to_string().contains(rule), "{e}");
        }
    }

    /// Index of the piece of `rs` (touching counts) that each rectangle belongs to.
    fn pieces(rs: &[Rect]) -> Vec<usize> {
        let mut id: Vec<usize> = (0..rs.len()).collect();
        let root = |id: &mut Vec<usize>, mut i: usize| {
            while id[i] != i {
                i = id[i];
            }
            i
        };
        for i in 0..rs.len() {
            for j in 0..i {
                let (a, b) = (&rs[i], &rs[j]);
                if a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1 {
                    let (ri, rj) = (root(&mut id, i), root(&mut id, j));
                    id[ri] = rj;
                }
            }
        }
        (0..rs.len()).map(|i| root(&mut id, i)).collect()
    }

    #[test]
    fn an_rppd_reads_back_as_straight_bars_joined_in_metal1() {
        for (w, l, n) in [(500, 20_000, 4u32), (500, 500, 1), (505, 2000, 2), (2000, 5000, 3), (500, 20_000, 63)] {
            let c = roundtrip(&rppd(&format!("r_{w}_{l}_{n}"), w, l, n).unwrap());
            check_spacing(&c);
            check_terminals(&c, &["b", "plus", "minus"]);
            let mut bars: Vec<Rect> = c.on(layers::GATPOLY).copied().collect();
            bars.sort_by_key(|r| r.x0);
            let mut bodies: Vec<Rect> = c.on(layers::POLYRES).copied().collect();
            bodies.sort_by_key(|r| r.x0);
            assert_eq!((bars.len(), bodies.len()), (n as usize, n as usize), "{}", c.name);
            let sal: Vec<&Rect> = c.on(layers::SALBLOCK).collect();
            let psd = c.on(layers::PSD).find(|p| p.contains(&bars[0])).unwrap();
            let ext: Vec<&Rect> = c.on(layers::EXTBLOCK).collect();
            assert_eq!((sal.len(), ext.len()), (1, 1));
            for (bar, body) in bars.iter().zip(&bodies) {
                // Exactly l of body between the heads, the SalBlock on the body alone
                assert_eq!((bar.width(), body.width(), body.height()), (w, w, l), "{}", c.name);
                assert_eq!((body.y0 - bar.y0, bar.y1 - body.y1), (RPPD_HEAD, RPPD_HEAD));
                assert_eq!((sal[0].y0, sal[0].y1), (body.y0, body.y1));
                assert!(sal[0].x0 <= bar.x0 - SAL_C && sal[0].x1 >= bar.x1 + SAL_C);
                assert!(enclosure(psd, bar) >= RPPD_B && enclosure(ext[0], bar) >= RPPD_D);
                // Conts: in the heads, RPPD_C from the SalBlock
                let conts: Vec<&Rect> = c.on(layers::CONT).filter(|k| bar.overlaps(k)).collect();
                assert!(conts.len() >= 2);
                for k in conts {
                    assert!(enclosure(bar, k) >= CNT_D);
                    assert!(k.y0 - sal[0].y1 == RPPD_C || sal[0].y0 - k.y1 == RPPD_C, "{}: Cont at {k:?}", c.name);
                }
            }
            for pair in bars.windows(2) {
                assert_eq!(pair[1].x0 - pair[0].x1, RPPD_SPACE);
            }
            // The tap's pSD keeps EXTB.c from the EXTBlock.
            for p in c.on(layers::PSD).filter(|p| !p.overlaps(ext[0])) {
                assert!(gap(p, ext[0]).unwrap() >= EXTB_C, "{}", c.name);
            }

            // Metal1 joins: bar k to k + 1 over the top for even k, the bottom for odd k
            let metal: Vec<Rect> = c.on(layers::METAL1).copied().collect();
            let piece = pieces(&metal);
            let at = |r: &Rect| piece[metal.iter().position(|m| m.contains(r)).expect("Cont under Metal1")];
            let end = |bar: &Rect, top: bool| -> usize {
                let k = c.on(layers::CONT).filter(|k| bar.overlaps(k) && (k.y0 > bar.cy()) == top).next().unwrap();
                at(k)
            };
            for k in 0..bars.len().saturating_sub(1) {
                let top = k % 2 == 0;
                assert_eq!(end(&bars[k], top), end(&bars[k + 1], top), "{}: bars {k} and {} not joined", c.name, k + 1);
                assert_ne!(end(&bars[k], !top), end(&bars[k + 1], !top), "{}: bars {k} and {} shorted", c.name, k + 1);
            }
            let pad_of = |name: &str| at(&c.terminal(name).unwrap().metal1);
            assert_eq!(pad_of("plus"), end(&bars[0], false));
            assert_eq!(pad_of("minus"), end(&bars[n as usize - 1], n % 2 == 1));
            assert_ne!(pad_of("plus"), pad_of("minus"));
            assert!(c.on(layers::ACTIV).all(|a| gap(a, ext[0]).is_some()));
        }
    }

    #[test]
    fn an_rppd_just_past_its_rules_fails() {
        let e = rppd("r", RPPD_A - GRID, 20_000, 4).unwrap_err().to_string();
        assert!(e.contains("below") && e.contains("Rppd.a"), "{e}");
        let e = rppd("r", 500, RPPD_E - GRID, 4).unwrap_err().to_string();
        assert!(e.contains("below") && e.contains("Rppd.e"), "{e}");
        let e = rppd("r", 502, 20_000, 4).unwrap_err().to_string();
        assert!(e.contains("grid"), "{e}");
        let e = rppd("r", 500, RPPD_MAX + GRID, 1).unwrap_err().to_string();
        assert!(e.contains("above"), "{e}");
        for n in [0, MAX_RPPD_SEGMENTS + 1] {
            let e = rppd("r", 500, 20_000, n).unwrap_err().to_string();
            assert!(e.contains("segments"), "{e}");
        }
        assert!(rppd("r", RPPD_A, RPPD_E, 1).is_ok());
        assert!(rppd("r", 500, 1000, MAX_RPPD_SEGMENTS).is_ok());
    }
}
