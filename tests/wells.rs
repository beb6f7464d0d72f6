//! The isolated wells' stand-in: the hole of each well as the tiler draws it, and the
//! capacitor added per well to an extracted netlist, against a hand calculation; a well
//! whose net is missing, a net with no bias and a netlist without .ends fail.

use std::path::Path;

use ilogsizer::design::Design;
use ilogsizer::gmid::isolbox::Junction;
use ilogsizer::layout::wells::{add_junctions, wells, Well};

fn junction() -> Junction {
    Junction { corner: "tt".into(), cj_f_um2: 1.0e-15, cjsw_f_um: 0.5e-15, mj: 0.5, mjsw: 0.25, vj_v: 0.8, php_v: 0.6 }
}

#[test]
fn the_wells_of_a_design_are_its_isolated_devices() {
    let d = Design::load(Path::new("tests/cases"), "small").unwrap();
    let ws = wells(&d).unwrap();
    assert_eq!(ws.len(), 1);
    assert_eq!((ws[0].device.as_str(), ws[0].net.as_str()), ("MISO", "OUT"));
    // W/L = 2.5/5: the hole is the device's Activ and its tap grown by nmosi.c, as drawn.
    assert!(ws[0].area_um2 > 2.5 * 5.0 && ws[0].area_um2 < 100.0, "{:?}", ws[0]);
}

const NET: &str = "* test\n.subckt small VDD VSS IN OUT\nX0 out in VSS VSS sg13_lv_nmos w=2u l=5u\nCw0 out VSS 1e-15\n.ends small\n";

#[test]
fn a_junction_is_added_per_well_as_the_hand_calculation_gives() {
    let w = Well { device: "MISO".into(), net: "OUT".into(), area_um2: 100.0, perimeter_um: 40.0 };
    let text = add_junctions(NET, &[w], &junction(), "VDD", 1.2, |n| (n == "OUT").then_some(0.4), "note").unwrap();
    // VR = 0.8 V: 100 fF / sqrt(2) + 20 fF / (1 + 0.8/0.6)^0.25 = 70.71 + 16.07 fF.
    let hand = 100e-15 / 2f64.sqrt() + 20e-15 / (1.0f64 + 0.8 / 0.6).powf(0.25);
    let line = text.lines().find(|l| l.starts_with("Cwell_MISO")).unwrap();
    let t: Vec<&str> = line.split_whitespace().collect();
    assert!(t[1].eq_ignore_ascii_case("out") && t[2] == "VDD", "{line}");
    let c: f64 = t[3].parse().unwrap();
    assert!((c - hand).abs() < 1e-3 * hand, "{c} against {hand}");
    assert!(text.trim_end().ends_with(".ends small"));
}

#[test]
fn a_missing_net_a_missing_bias_and_a_missing_ends_fail() {
    let w = |net: &str| vec![Well { device: "M".into(), net: net.into(), area_um2: 10.0, perimeter_um: 10.0 }];
    let e = add_junctions(NET, &w("NOPE"), &junction(), "VDD", 1.2, |_| Some(0.1), "").unwrap_err();
    assert!(format!("{e}").contains("net NOPE is not in the extracted netlist"));
    let e = add_junctions(NET, &w("OUT"), &junction(), "VDD", 1.2, |_| None, "").unwrap_err();
    assert!(format!("{e}").contains("no bias for net OUT"));
    let e = add_junctions(&NET.replace(".ends small", ""), &w("OUT"), &junction(), "VDD", 1.2, |_| Some(0.1), "").unwrap_err();
    assert!(format!("{e}").contains("no .ends"));
    let e = add_junctions(NET, &w("OUT"), &junction(), "VDD", 1.2, |_| Some(1.5), "").unwrap_err();
    assert!(format!("{e}").contains("is not under VDD"));
}

#[test]
fn the_well_of_a_stack_is_around_the_whole_stack_for_the_sizer_too() {
    use ilogsizer::sizer::first_order::{well_hole, Dev};
    let d = Design::load(Path::new("tests/cases"), "stack").unwrap();
    let ws = wells(&d).unwrap();
    assert_eq!(ws.len(), 1);
    assert_eq!((ws[0].device.as_str(), ws[0].net.as_str()), ("MI", "OUT"));
    let (a3, p3) = well_hole(Dev { w: 5.0, l: 1.0, segments: 3 }).unwrap();
    assert_eq!((ws[0].area_um2, ws[0].perimeter_um), (a3, p3));
    // Three 1 um segments and two gaps reach past one segment by more than 2 um.
    let (a1, p1) = well_hole(Dev { w: 5.0, l: 1.0, segments: 1 }).unwrap();
    assert!(p3 - p1 > 2.0 * 2.0 && a3 > a1, "{a1} {p1} against {a3} {p3}");
}
