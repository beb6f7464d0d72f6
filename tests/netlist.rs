//! The design reader and the netlister: a good design netlists in the kit's terms; a
//! missing net, a duplicate device name, an unknown device type, a wrong kit, a garbled
//! file and an unknown block each fail with a clear error. Stacks netlist as segments in
//! series; a bad segment count, segments on a cap and a clashing inner net fail.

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

#[test]
fn a_stack_netlists_as_segments_in_series() {
    let d = Design::load(root(), "stack").unwrap();
    let text = netlist::subckt(&d, "test").unwrap();
    let lines: Vec<&str> = text.lines().collect();
    let want = [
        "XMS IN IN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1",
        "* MN: stacked sink",
        // nmos: bulk on the ground net
        "XMN_1 OUT IN MN_s1 VSS sg13_lv_nmos w=5u l=1u ng=1 m=1",
        "XMN_2 MN_s1 IN MN_s2 VSS sg13_lv_nmos w=5u l=1u ng=1 m=1",
        "XMN_3 MN_s2 IN VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=1",
        // nmos_iso: bulk on the device's source
        "XMI_1 VDD IN MI_s1 OUT sg13_lv_nmos w=5u l=1u ng=1 m=1",
        "XMI_2 MI_s1 IN MI_s2 OUT sg13_lv_nmos w=5u l=1u ng=1 m=1",
        "XMI_3 MI_s2 IN OUT OUT sg13_lv_nmos w=5u l=1u ng=1 m=1",
        // pmos: bulk on the supply
        "XMP_1 OUT A MP_s1 VDD sg13_lv_pmos w=5u l=1u ng=1 m=1",
        "XMP_2 MP_s1 A MP_s2 VDD sg13_lv_pmos w=5u l=1u ng=1 m=1",
        "XMP_3 MP_s2 A VDD VDD sg13_lv_pmos w=5u l=1u ng=1 m=1",
        ".ends stack",
    ];
    assert_eq!(&lines[2..], &want[..], "{text}");
    // The inner nets get no routing track.
    assert_eq!(d.nets().unwrap(), ["VDD", "VSS", "IN", "OUT", "A"]);
}

#[test]
fn one_segment_netlists_as_a_single_device() {
    let text = std::fs::read_to_string("tests/cases/designs/small.toml").unwrap();
    let given = text.replace("type = \"nmos\"\n", "type = \"nmos\"\nsegments = 1\n").replace("type = \"nmos_iso\"\n", "type = \"nmos_iso\"\nsegments = 1\n");
    assert_eq!(given.matches("segments = 1").count(), 3);
    let a = netlist::subckt(&Design::parse(&text).unwrap(), "test").unwrap();
    let b = netlist::subckt(&Design::parse(&given).unwrap(), "test").unwrap();
    assert_eq!(a, b);
    assert!(!a.contains("_s1") && !a.contains("XMREF_1"), "{a}");
}

#[test]
fn a_garbled_segment_count_fails() {
    let text = std::fs::read_to_string("tests/cases/designs/stack.toml").unwrap();
    for bad in ["0", "-1", "2.5", "17", "true"] {
        let t = text.replacen("segments = 3", &format!("segments = {bad}"), 1);
        let e = format!("{:#}", Design::parse(&t).expect_err(bad));
        assert!(e.contains(&format!("device MN: segments = {bad} is not a whole number from 1 to 16")), "{bad}: {e}");
    }
    assert_eq!(ilogsizer::design::MAX_SEGMENTS, 16);
    assert!(Design::parse(&text.replacen("segments = 3", "segments = 16", 1)).is_ok());
    // A count given by name: a sizer variable, which must be set and whole.
    let named = text.replacen("segments = 3", "segments = \"n_seg\"", 1);
    let e = format!("{:#}", Design::parse(&named).expect_err("no value"));
    assert!(e.contains("segments is the sizer variable 'n_seg', which has no value"), "{e}");
    let vars = |v: f64| std::collections::BTreeMap::from([("n_seg".to_string(), v)]);
    let e = format!("{:#}", Design::parse_with(&named, &vars(2.5)).expect_err("2.5"));
    assert!(e.contains("'n_seg' = 2.5, not a whole number"), "{e}");
    assert!(format!("{:#}", Design::parse_with(&named, &vars(17.0)).expect_err("17")).contains("segments = 17 is not a whole number from 1 to 16"));
    assert_eq!(Design::parse_with(&named, &vars(2.0)).unwrap().devices.iter().find(|d| d.name == "MN").unwrap().segments(), 2);
    assert_eq!(Design::variables(&named).unwrap().into_iter().collect::<Vec<_>>(), vec!["n_seg".to_string()]);
}

#[test]
fn segments_on_a_cap_fail() {
    assert!(err("stack_cap").contains("device C1: a cap_cmim has no segments"), "{}", err("stack_cap"));
}

#[test]
fn an_inner_net_that_clashes_with_a_net_fails() {
    let e = err("stack_clash");
    assert!(e.contains("device MN: the inner net MN_s2 of its stack clashes with the net mn_S2"), "{e}");
}

#[test]
fn a_width_scaled_with_the_unit_current_keeps_its_w_over_l() {
    let text = std::fs::read_to_string("tests/cases/designs/small.toml").unwrap();
    let scaled = text.replacen("w = 2.0\nl = 5.0\nrole = \"mirror input, diode\"", "w = \"2.0*k_i\"\nl = 5.0\nrole = \"mirror input, diode\"", 1);
    assert_ne!(scaled, text);
    let at = |k: f64| {
        let d = Design::parse_with(&scaled, &std::collections::BTreeMap::from([("k_i".to_string(), k)])).unwrap();
        let m = d.devices.iter().find(|x| x.name == "MREF").unwrap().clone();
        (m.w, m.l)
    };
    // Scaled on the 5 nm grid, rounded up.
    assert_eq!(at(1.0), (2.0, 5.0));
    assert_eq!(at(0.5), (1.0, 5.0));
    assert_eq!(at(0.3333), (0.67, 5.0));
    // Under the least width (0.4 um) the width holds and the length grows: 0.1 um at 5 um
    // becomes 0.4 um at 20 um, held at 10 um (the generators' longest single device).
    assert_eq!(at(0.1), (0.4, 10.0));
    assert_eq!(at(0.16), (0.4, 6.25));
    assert_eq!(Design::variables(&scaled).unwrap().into_iter().collect::<Vec<_>>(), vec!["k_i".to_string()]);
    // A garbled factor or a missing variable fails.
    for bad in ["\"x*k_i\"", "\"-1*k_i\"", "\"2.0*\""] {
        let t = scaled.replacen("\"2.0*k_i\"", bad, 1);
        let e = format!("{:#}", Design::parse_with(&t, &std::collections::BTreeMap::from([("k_i".to_string(), 1.0)])).expect_err(bad));
        assert!(e.contains("neither a sizer variable nor NUMBER*variable"), "{bad}: {e}");
    }
    let e = format!("{:#}", Design::parse(&scaled).expect_err("no k_i"));
    assert!(e.contains("'k_i', which has no value"), "{e}");
}
