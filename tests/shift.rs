//! MSH1's bootstrapped input capacitance against an AC run of the input level shift.

mod common;

use std::path::{Path, PathBuf};

use ilogsizer::design::Design;
use ilogsizer::sizer::first_order::{check, Kit, Spec};
use ilogsizer::sizer::track;

fn pdk() -> PathBuf { PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set: the check needs the kit")) }

fn sized_point() -> ilogsizer::sizer::first_order::Checked {
    let text = common::lowpass1_database();
    let vars = common::lowpass1_point(1.0, 55.615);
    let spec = Spec::from_design(&Design::parse_with(&text, &vars).unwrap()).unwrap();
    let kit = Kit::load(Path::new("."), &text, &spec, &pdk().join("ihp-sg13g2/libs.tech/ngspice/models")).unwrap();
    check(&text, &spec, &kit, &vars).unwrap()
}

#[test]
fn the_bootstrapped_input_capacitance_agrees_with_an_ac_run() {
    // tests/cases/sizer/shift_admittance.sp: the FVF of XMSH1 at tt 27 degC, IIN driven at
    // the sizer's 0.3587 V. Ran 2026-12-23: C_in = 3.40 fF at 10 kHz, 3.33 fF at 100 kHz
    // and -3.42 fF at 1 MHz; XMSH1 at 84.2 nA and VGS 0.210 V with Cgg 82.5 fF, Cgs 61.4 fF,
    // Cgd 0.029 fF, Cgb 21.1 fF (PSP's intrinsic values, with 1.2 fF of overlap at source
    // and drain on top). The sizer, which counts Cgd and the drain overlap whole and the rest
    // of Cgg with the source overlap by gds / (gm + gds), gives 3.15 fF; its first model,
    // Cgg - Cgs, gave 19.4 fF. 30 % holds a good model and rejects a factor of 2.
    let log = common::ngspice("tests/cases/sizer/shift_admittance.sp");
    let deck = track::printed(&log, "cin_100k_ff").unwrap();
    let cgg = track::printed(&log, "cgg_ff").unwrap();
    let overlap = track::printed(&log, "cgdol_ff").unwrap() / 2.0;
    let id = track::printed(&log, "id_msh1_na").unwrap();

    let c = sized_point();
    let f = c.corners.iter().find(|f| f.process == "tt" && f.temp_c == 27).unwrap();
    let sizer = f.c_in_msh1 * 1e15;
    eprintln!("MSH1 input capacitance at tt 27 degC: deck {deck:.3} fF (Cgg {cgg:.2} fF), sizer {sizer:.3} fF");
    assert!(deck > 0.0 && deck < 0.5 * cgg, "deck {deck} fF against Cgg {cgg} fF");
    assert!((sizer - deck).abs() <= 0.3 * deck, "deck {deck} fF, sizer {sizer} fF");
    // The followers' bias: XMPB1 mirrors the IF3 diode, 84.2 nA in the run.
    assert!((f.i_fvf * 1e9 - id).abs() <= 0.05 * id, "followers' bias: deck {id} nA, sizer {} nA", f.i_fvf * 1e9);
    // The sizer's overlap per um of width, against PSP's Cgdol of the 2 um follower.
    let own = ilogsizer::sizer::first_order::OVERLAP_F_PER_UM * 1e15;
    assert!((own - overlap).abs() <= 0.1 * overlap, "overlap: deck {overlap} fF/um, sizer {own} fF/um");
}

#[test]
fn a_log_without_the_capacitance_fails() {
    let log = "cin_10k_ff = 3.40163800e+00\ncgg_ff = 8.25464124e+01\n";
    assert!(track::printed(log, "cin_100k_ff").is_err());
    assert!(track::printed("cin_100k_ff = nan\n", "cin_100k_ff").is_err());
    assert_eq!(track::printed(log, "cin_10k_ff").unwrap(), 3.401638);
}
