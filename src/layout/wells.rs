//! The isolated p-wells of a block: each nMOS in its own well, with the well's hole as the
//! tiler draws it, and the stand-in that puts the wells' junctions into an extracted
//! netlist (Magic's extraction leaves them out: design review R11).

use anyhow::{anyhow, bail, Result};

use super::block::draw_device;
use super::geom::{Cell, Rect};
use crate::design::{Design, Kind};
use crate::gmid::isolbox::Junction;
use crate::kit::layers;

/// One isolated well: its device, the net it sits on (the device's source), and its hole.
#[derive(Debug, Clone, PartialEq)]
pub struct Well {
    pub device: String,
    pub net: String,
    pub area_um2: f64,
    pub perimeter_um: f64,
}

/// The hole of an isolated-well cell: the inside of its NWell ring (four rectangles).
pub fn iso_hole(c: &Cell) -> Option<Rect> {
    let nw: Vec<Rect> = c.on(layers::NWELL).copied().collect();
    if nw.len() != 4 {
        return None;
    }
    let bb = nw.iter().skip(1).fold(nw[0], |a, r| a.union(r));
    // The left and right sides span the hole's height; the bottom and top its width.
    let side = |r: &&Rect| r.y0 > bb.y0 && r.y1 < bb.y1;
    let left = nw.iter().filter(side).find(|r| r.x0 == bb.x0).copied()?;
    let right = nw.iter().filter(side).find(|r| r.x1 == bb.x1).copied()?;
    Some(Rect::new(left.x1, left.y0, right.x0, left.y1))
}

/// Every isolated well of a design, drawn by the same generators as the block.
pub fn wells(d: &Design) -> Result<Vec<Well>> {
    let mut out = Vec::new();
    for dev in d.devices.iter().filter(|x| x.kind == Kind::NmosIso) {
        let cell = draw_device(dev)?;
        let h = iso_hole(&cell).ok_or_else(|| anyhow!("device {}: its cell has no NWell ring with a hole", dev.name))?;
        out.push(Well {
            device: dev.name.clone(),
            net: dev.s.clone().unwrap_or_default(),
            area_um2: h.area_nm2() as f64 * 1e-6,
            perimeter_um: 2.0 * (h.width() + h.height()) as f64 * 1e-3,
        });
    }
    Ok(out)
}

/// The nets of a flat extracted subcircuit: every node of its element lines.
fn nets_of(netlist: &str) -> Vec<String> {
    let mut out = Vec::new();
    for l in netlist.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        let Some(first) = t.first() else { continue };
        let c = first.chars().next().unwrap().to_ascii_uppercase();
        let nodes: &[&str] = match c {
            'C' | 'R' if t.len() >= 3 => &t[1..3],
            'X' => {
                let end = t.iter().position(|w| w.contains('=')).unwrap_or(t.len()).saturating_sub(1);
                &t[1..end.max(1)]
            }
            '.' if first.eq_ignore_ascii_case(".subckt") && t.len() > 2 => &t[2..],
            _ => &[],
        };
        out.extend(nodes.iter().map(|n| n.to_string()));
    }
    out
}

/// Magic's extracted netlist with one capacitor per isolated well added, from the well's
/// net to `supply` (its NWell ring and nBuLay): the kit's isolbox junction at the reverse
/// bias `supply_v - V(net)`, V(net) from `bias`. A well whose net is not in the netlist,
/// a net with no bias, or a netlist without `.ends` is an error.
pub fn add_junctions(
    extracted: &str,
    ws: &[Well],
    j: &Junction,
    supply: &str,
    supply_v: f64,
    bias: impl Fn(&str) -> Option<f64>,
    note: &str,
) -> Result<String> {
    let nets = nets_of(extracted);
    let find = |n: &str| nets.iter().find(|m| m.eq_ignore_ascii_case(n)).cloned();
    let sup = find(supply).ok_or_else(|| anyhow!("the extracted netlist has no net {supply}"))?;
    let end = extracted.rfind(".ends").ok_or_else(|| anyhow!("the extracted netlist has no .ends"))?;
    let mut add = format!("* {note}\n");
    for w in ws {
        let net = find(&w.net).ok_or_else(|| anyhow!("well of {}: net {} is not in the extracted netlist", w.device, w.net))?;
        let v = bias(&w.net).ok_or_else(|| anyhow!("well of {}: no bias for net {}", w.device, w.net))?;
        let vr = supply_v - v;
        if !(vr >= 0.0) {
            bail!("well of {}: net {} at {v} V is not under {supply}", w.device, w.net);
        }
        let c = j.capacitance(w.area_um2, w.perimeter_um, vr);
        add.push_str(&format!(
            "* well of {}: isolbox junction, A {:.2} um2, P {:.2} um, VR {vr:.3} V\nCwell_{} {net} {sup} {c:.4e}\n",
            w.device, w.area_um2, w.perimeter_um, w.device
        ));
    }
    Ok(format!("{}{}{}", &extracted[..end], add, &extracted[end..]))
}
