//! The design reader and the netlister: a good design netlists in the kit's terms; a
//! missing net, a duplicate device name, an unknown device type, a wrong kit, a garbled
//! file and an unknown block each fail with a clear error.

use std::path::Path;

use ilogsizer::design::Design;
use ilogsizer::netlist;

fn root() -> &'static Path { Path::new("tests/cases") }

fn err(block: &str) -> String {
    format!("{:#}", Design::load(root(), block).expect_err("the design must be refused"))
}

#[test]
fn small_netlists_in_the_kits_terms() {
    let d = Design::load(root(), "small").unwrap();
    let text = netlist::subckt(&d, "test").unwrap();
    assert!(text.contains(".subckt small VDD VSS IN OUT\n"), "{text}");
    assert!(text.contains("XMREF IN IN VSS VSS sg13_lv_nmos w=2u l=5u ng=1 m=1\n"), "{text}");
    // The isolated-well device has its bulk on its source.
    assert!(text.contains("XMISO VDD IN OUT OUT sg13_lv_nmos w=2.5u l=5u ng=1 m=1\n"), "{text}");
    // cap_cmim: top plate first.
    assert!(text.contains("XC1 OUT VSS cap_cmim w=10u l=10u\n"), "{text}");
    assert!(text.trim_end().ends_with(".ends small"));
}

#[test]
fn sizes_print_to_the_nanometre() {
    assert_eq!(netlist::um(0.35), "0.35u");
    assert_eq!(netlist::um(10.0), "10u");
    assert_eq!(netlist::um(1.005), "1.005u");
}

#[test]
fn a_missing_net_fails() {
    assert!(err("missing_net").contains("DANGLING reaches only one terminal"), "{}", err("missing_net"));
    assert!(err("no_drain").contains("terminal d has no net"), "{}", err("no_drain"));
}

#[test]
fn a_duplicate_device_name_fails() {
    assert!(err("duplicate").contains("MREF is used twice"), "{}", err("duplicate"));
}

#[test]
fn an_unknown_device_type_fails() {
    assert!(err("unknown_type").contains("unknown variant `npn13g2`"), "{}", err("unknown_type"));
}

#[test]
fn a_kit_named_nokit_fails() {
    assert!(err("nokit").contains("unknown kit 'nokit'"), "{}", err("nokit"));
    assert!(ilogsizer::kit::check_kit("nokit").is_err());
    assert!(ilogsizer::kit::check_kit("ihp-sg13g2").is_ok());
}

#[test]
fn a_garbled_file_and_an_unknown_block_fail() {
    assert!(err("garbled").contains("garbled design file"), "{}", err("garbled"));
    assert!(err("nosuchblock").contains("unknown block 'nosuchblock'"), "{}", err("nosuchblock"));
    assert!(err("../small").contains("is not a block name"), "{}", err("../small"));
}
