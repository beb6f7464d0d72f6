//! The gm/ID tables' reader, interpolator, per-length figures, sweep input and junction
//! reader: a missing file, a garbled line, a missing column and a lookup just past each
//! end of the range fail; a lookup on a stored point returns the stored values; n and
//! Ispec come back from points made with known values.

use std::path::Path;

use ilogsizer::gmid::isolbox;
use ilogsizer::gmid::sweep::{deck, Input, Job};
use ilogsizer::gmid::table::{derive, derive_stack, plateau, ut, Raw, Table};

fn good() -> Table { Table::read(Path::new("tests/cases/gmid/good/sg13_lv_nmos_tt_27.csv")).unwrap() }

fn err<T: std::fmt::Debug>(r: anyhow::Result<T>) -> String { format!("{:#}", r.expect_err("must fail")) }

#[test]
fn a_table_reads_with_its_name() {
    let t = good();
    assert_eq!((t.device.as_str(), t.corner.as_str(), t.temp_c), ("sg13_lv_nmos", "tt", 27.0));
    assert_eq!(t.lengths(), vec![1.0, 5.0]);
    assert_eq!(t.vds_values(), vec![0.2, 0.6]);
    assert_eq!(t.rows.len(), 16);
}

#[test]
fn missing_garbled_and_short_tables_fail() {
    assert!(err(Table::read(Path::new("tests/cases/gmid/good/sg13_lv_nmos_tt_m40.csv"))).contains("reading gm/ID table"));
    let e = err(Table::read(Path::new("tests/cases/gmid/bad/sg13_lv_nmos_tt_85.csv")));
    assert!(e.contains("holds 'abc', not a number"), "{e}");
    let e = err(Table::read(Path::new("tests/cases/gmid/bad/sg13_lv_nmos_ss_27.csv")));
    assert!(e.contains("missing: cgd_f"), "{e}");
    let e = err(Table::read(Path::new("tests/cases/gmid/bad/sg13_lv_nmos_ff_27.csv")));
    assert!(e.contains("10 fields where 15 are expected"), "{e}");
}

#[test]
fn a_lookup_on_a_stored_point_returns_the_stored_values() {
    let t = good();
    for r in &t.rows {
        let p = t.at_density(r.l_um, r.vds_v, r.id_w).unwrap();
        assert_eq!(p.vgs_v, r.vgs_v);
        assert_eq!(p.gm_id, r.gm_id);
        assert_eq!(p.ic, r.ic);
        assert_eq!(p.cgg_w, r.cgg_f / r.w_um);
    }
    assert_eq!(t.n(5.0).unwrap(), 1.2);
    assert_eq!(t.ispec(1.0).unwrap(), 1e-6);
}

#[test]
fn a_lookup_between_points_lies_between_them() {
    let t = good();
    let c = t.curve(5.0, 0.6);
    let mid = (c[1].id_w * c[2].id_w).sqrt();
    let p = t.at_density(5.0, 0.6, mid).unwrap();
    assert!(p.vgs_v > c[1].vgs_v && p.vgs_v < c[2].vgs_v);
    // Half way in ln(ID/W): half way in VGS for an exponential.
    assert!((p.vgs_v - 0.5 * (c[1].vgs_v + c[2].vgs_v)).abs() < 0.01, "{}", p.vgs_v);
    let q = t.at_density(2.0, 0.4, 1e-8).unwrap();
    assert!(q.gm_id > 0.0);
}

#[test]
fn a_lookup_just_past_each_end_fails() {
    let t = good();
    let c = t.curve(1.0, 0.2);
    let (lo, hi) = (c[0].id_w, c[c.len() - 1].id_w);
    assert!(t.at_density(1.0, 0.2, lo).is_ok() && t.at_density(1.0, 0.2, hi).is_ok());
    assert!(err(t.at_density(1.0, 0.2, lo * 0.999)).contains("outside the curve"));
    assert!(err(t.at_density(1.0, 0.2, hi * 1.001)).contains("outside the curve"));
    assert!(err(t.at_density(0.999, 0.2, 1e-8)).contains("L (um) = 0.999 is outside"));
    assert!(err(t.at_density(5.001, 0.2, 1e-8)).contains("L (um) = 5.001 is outside"));
    assert!(err(t.at_density(1.0, 0.199, 1e-8)).contains("VDS (V) = 0.199 is outside"));
    assert!(err(t.at_density(1.0, 0.601, 1e-8)).contains("VDS (V) = 0.601 is outside"));
    assert!(t.n(0.5).is_err() && t.ispec(20.0).is_err());
}

/// Points of an EKV device with known n and Ispec, and a leakage tail at the bottom.
fn ekv(n: f64, isq: f64, temp: f64) -> Vec<Raw> {
    let u = ut(temp);
    let mut out = Vec::new();
    for k in 0..=70 {
        let vgs = -0.2 + 0.02 * k as f64;
        let x = (vgs - 0.3) / (2.0 * n * u);
        let f = |x: f64| (x.exp().ln_1p()).powi(2);
        let ic = f(x);
        let (w, l) = (5.0, 5.0);
        let mut id = isq * w / l * ic;
        let mut gm = id / (n * u) * 2.0 / (1.0 + (1.0 + 4.0 * ic).sqrt());
        if k < 3 {
            // Leakage: the current no longer falls with VGS and gm turns negative.
            id = 1e-13 * (3 - k) as f64;
            gm = -1e-12;
        }
        out.push(Raw { l_um: l, w_um: w, vds_v: 0.6, vgs_v: vgs, id_a: id, gm_s: gm, gds_s: id * 0.01, cgg_f: 1e-14, cgs_f: 7e-15, cgd_f: 1e-15 });
    }
    out
}

#[test]
fn n_and_ispec_come_back_from_known_points() {
    for (n, isq) in [(1.2, 8e-7), (1.35, 2e-7)] {
        let rows = derive(&ekv(n, isq, 27.0), 27.0, 0.6, 0.005).unwrap();
        assert!((rows[0].n - n).abs() / n < 0.01, "n {} against {n}", rows[0].n);
        assert!((rows[0].ispec_a - isq).abs() / isq < 0.02, "Ispec {} against {isq}", rows[0].ispec_a);
    }
}

#[test]
fn a_sweep_that_stops_above_the_ic_floor_fails() {
    let raw: Vec<Raw> = ekv(1.2, 8e-7, 27.0).into_iter().filter(|r| r.vgs_v > 0.2).collect();
    let e = err(derive(&raw, 27.0, 0.6, 0.005));
    assert!(e.contains("above the floor 0.005"), "{e}");
    let e = err(derive(&ekv(1.2, 8e-7, 27.0), 27.0, 0.3, 0.005));
    assert!(e.contains("no point at the plateau VDS"), "{e}");
}

#[test]
fn the_plateau_ignores_a_leakage_tail_in_either_order_of_peaks() {
    let u = ut(27.0);
    // Walking down from the top: 5, 20, 31 (the plateau), 30.5, then leakage.
    let g = [-50.0, 300.0, 30.5, 31.0, 20.0, 5.0];
    assert_eq!(plateau(&g, u), Some((3, 31.0, 2)));
    let g = [-50.0, 300.0, 31.0, 30.5, 20.0, 5.0];
    assert_eq!(plateau(&g, u), Some((2, 31.0, 2)));
    assert_eq!(plateau(&[-1.0, -2.0], u), None);
}

fn input() -> String { std::fs::read_to_string("designs/gmid.toml").unwrap() }

#[test]
fn the_sweep_input_is_checked() {
    let i = Input::parse(&input()).unwrap();
    assert_eq!(i.points_per_table(), 6 * 5 * 71);
    assert!(err(Input::parse(&input().replace("kit = \"ihp-sg13g2\"", "kit = \"nokit\""))).contains("unknown kit 'nokit'"));
    assert!(err(Input::parse(&input().replace("vgs_step = 0.02", "vgs_step = 0.03"))).contains("does not divide"));
    assert!(err(Input::parse(&input().replace("plateau_vds = 0.6", "plateau_vds = 0.5"))).contains("not one of the swept"));
    assert!(err(Input::parse(&input().replace("corners = [\"tt\", \"ss\", \"ff\"]", "corners = [\"tt\", \"sf\"]"))).contains("corner sf"));
    assert!(err(Input::parse(&input().replace("workers = 4", "workers = 0"))).contains("at least 1"));
    assert!(err(Input::parse("kit = ")).contains("garbled gm/ID input"));
    assert!(err(Input::parse(&input().replace("widths_um = [0.4, 1.0, 2.0, 5.0, 8.0, 12.0, 20.0, 50.0]", "widths_um = [0.4, 1.0, 2.0, 8.0, 12.0, 20.0, 50.0]"))).contains("hold width_um"));
    assert!(err(Input::parse(&input().replace("width_vds = 0.3", "width_vds = 0.4"))).contains("width_vds 0.4 is not one of"));
}

#[test]
fn the_deck_sweeps_a_pmos_below_its_source() {
    let i = Input::parse(&input()).unwrap();
    let n = deck(&i, &Job { device: "sg13_lv_nmos".into(), corner: "ff".into(), temp_c: -40, stack: None });
    assert!(n.contains(".lib cornerMOSlv.lib mos_ff\n") && n.contains(".temp -40\n"));
    assert!(n.contains("dc vg -0.2 1.2 0.02\n") && n.contains("alter vd dc = 0.6\n"));
    assert!(n.contains("xm3 d g 0 0 sg13_lv_nmos w=5u l=5u ng=1 m=1\n"));
    let p = deck(&i, &Job { device: "sg13_lv_pmos".into(), corner: "tt".into(), temp_c: 27, stack: None });
    assert!(p.contains("dc vg 0.2 -1.2 -0.02\n") && p.contains("alter vd dc = -0.6\n"), "{p}");
    assert!(p.contains("@n.xm0.nsg13_lv_pmos[cgg]"));
}

#[test]
fn the_junction_is_read_from_each_corners_model() {
    let models = Path::new("tests/cases/gmid/models");
    let js = isolbox::read(models, &["tt".into(), "ss".into()]).unwrap();
    assert_eq!(js.len(), 2);
    assert_eq!((js[0].cj_f_um2, js[0].cjsw_f_um, js[0].mj, js[0].php_v), (1.0e-15, 0.5e-15, 0.5, 0.6));
    // Hand calculation: 100 um^2 and 40 um at 0 V: 100 fF + 20 fF; at 0.8 V the area part
    // falls by sqrt(2) and the side part by (1 + 0.8/0.6)^0.25.
    assert!((js[0].capacitance(100.0, 40.0, 0.0) - 120e-15).abs() < 1e-20);
    let c = js[0].capacitance(100.0, 40.0, 0.8);
    let hand = 100e-15 / 2f64.sqrt() + 20e-15 / (1.0f64 + 0.8 / 0.6).powf(0.25);
    assert!((c - hand).abs() < 1e-20);
    assert!(err(isolbox::read(models, &["ff".into()])).contains("no model dincaparea_mod"));
    assert!(err(isolbox::read(models, &["fs".into()])).contains("no section dio_fs"));
    assert!(err(isolbox::read(Path::new("tests/cases/gmid/nowhere"), &["tt".into()])).contains("cornerDIO.lib"));
}

#[test]
fn a_leakage_row_under_the_plateau_is_out_of_range() {
    let mut t = good();
    // Under the lowest point of one curve, a row whose gm/ID passes 1/UT: leakage.
    let c0 = *t.curve(5.0, 0.6)[0];
    let mut leak = c0;
    leak.vgs_v -= 0.1;
    leak.id_w = c0.id_w / 100.0;
    leak.id_a = leak.id_w * leak.w_um;
    leak.gm_id = 2.0 / ut(27.0);
    leak.gm_s = leak.gm_id * leak.id_a;
    t.rows.push(leak);
    let e = err(t.at_density(5.0, 0.6, c0.id_w / 10.0));
    assert!(e.contains("outside the curve"), "{e}");
    assert!(t.at_density(5.0, 0.6, c0.id_w).is_ok());
}

use ilogsizer::gmid::table::WidthTable;

fn widths() -> WidthTable { WidthTable::read(Path::new("tests/cases/gmid/widths/good.csv")).unwrap() }

#[test]
fn a_width_table_reads_interpolates_and_refuses_its_outside() {
    let w = widths();
    assert_eq!(w.ratio(1.0, 20.0, 0.1).unwrap(), 4.0);
    assert_eq!(w.ratio(5.0, 5.0, 0.3).unwrap(), 1.0);
    // Half way in ln W between 5 and 20 um (10 um): half way between 1 and 4.
    assert!((w.ratio(1.0, 10.0, 0.1).unwrap() - 2.5).abs() < 1e-12);
    // Half way in VGS between 0.2 and 0.3 V at 20 um: between 4 and 1.4.
    assert!((w.ratio(5.0, 20.0, 0.25).unwrap() - 2.7).abs() < 1e-12);
    assert!(err(w.ratio(1.0, 0.99, 0.1)).contains("W (um) = 0.99 is outside"));
    assert!(err(w.ratio(1.0, 20.01, 0.1)).contains("W (um) = 20.01 is outside"));
    assert!(err(w.ratio(0.99, 5.0, 0.1)).contains("L (um) = 0.99 is outside"));
    assert!(err(w.ratio(1.0, 5.0, 0.301)).contains("VGS (V) = 0.301 is outside"));
    assert!(err(WidthTable::read(Path::new("tests/cases/gmid/widths/garbled.csv"))).contains("garbled line"));
    assert!(err(WidthTable::read(Path::new("tests/cases/gmid/widths/none.csv"))).contains("reading width table"));
}

#[test]
fn a_device_at_the_reference_width_reads_the_table_and_a_wider_one_its_density_over_the_ratio() {
    let t = good();
    let w = widths();
    let c = t.curve(5.0, 0.6);
    // At 5 um the ratio is 1: the plain lookup.
    let id = c[1].id_w * 5.0;
    assert_eq!(t.at_device(&w, 5.0, 5.0, 0.6, id).unwrap().vgs_v, c[1].vgs_v);
    // At 20 um and VGS under 0.25 V the ratio is 4: the device's own density, over 4, is
    // the reference width's at the same VGS.
    let id20 = c[1].id_w * 4.0 * 20.0;
    let p = t.at_device(&w, 5.0, 20.0, 0.6, id20).unwrap();
    assert!((p.vgs_v - c[1].vgs_v).abs() < 1e-12, "{} against {}", p.vgs_v, c[1].vgs_v);
    assert_eq!(p.id_w, c[1].id_w * 4.0);
}

use ilogsizer::gmid::stack::{self, small_signal, Segment, Stack, StackTable, NMOS, PMOS};

fn stack_table() -> StackTable { StackTable::load(Path::new("tables"), 3, 1.0, "tt", 27).unwrap() }

#[test]
fn the_stack_table_reads_back() {
    let path = Path::new("tables/sg13_lv_nmos_s3x1_tt_27.csv");
    let t = Table::read(path).unwrap();
    assert_eq!(t.to_csv(), std::fs::read_to_string(path).unwrap());
    let s = stack_table();
    assert_eq!(s.table.device, "sg13_lv_nmos_s3x1");
    assert_eq!(s.table.lengths(), vec![1.0]);
    assert_eq!(s.table.rows.len(), 5 * 71);
    assert!(s.table.header.iter().any(|h| h.contains("stack of 3 sg13_lv_nmos segments of l = 1 um (3 um in all)")));
    assert!(s.n() > 1.1 && s.n() < 1.4, "n {}", s.n());
    assert!(s.ispec() > 0.3e-6 && s.ispec() < 2e-6, "Ispec {}", s.ispec());
    assert_eq!(s.squares(5.0), 5.0 / 3.0);
    // A stored point at the reference width: the stored values, IC on W/(3 l).
    let r = *s.table.curve(1.0, 0.6)[40];
    let p = s.at_device(5.0, 0.6, r.id_w * 5.0).unwrap();
    assert_eq!((p.vgs_v, p.gm_id, p.cgg_w), (r.vgs_v, r.gm_id, r.cgg_f / 5.0));
    assert!((r.ic - r.id_a / (s.ispec() * 5.0 / 3.0)).abs() < 1e-4 * r.ic);
}

#[test]
fn the_pmos_stack_table_reads_back() {
    let path = Path::new("tables/sg13_lv_pmos_s2x9_tt_27.csv");
    assert_eq!(Table::read(path).unwrap().to_csv(), std::fs::read_to_string(path).unwrap());
    let s = StackTable::load_device(Path::new("tables"), PMOS, 2, 9.0, "tt", 27).unwrap();
    assert_eq!(s.stack.name(), "sg13_lv_pmos_s2x9");
    assert_eq!(s.table.device, "sg13_lv_pmos_s2x9");
    assert_eq!(s.table.lengths(), vec![9.0]);
    assert_eq!(s.table.rows.len(), 5 * 71);
    assert!(s.table.header.iter().any(|h| h.contains("stack of 2 sg13_lv_pmos segments of l = 9 um (18 um in all)")));
    assert!(s.table.header.iter().any(|h| h.contains("magnitudes (VSG, VSD, |ID|)")));
    assert!(s.n() > 1.1 && s.n() < 1.4, "n {}", s.n());
    assert!(s.ispec() > 0.05e-6 && s.ispec() < 0.5e-6, "Ispec {}", s.ispec());
    assert!((s.squares(5.0) - 5.0 / 18.0).abs() < 1e-12);
    // VSG stored as a magnitude: the current rises with it.
    let c = s.table.curve(9.0, 0.6);
    assert!(c.windows(2).skip(30).all(|w| w[1].vgs_v > w[0].vgs_v && w[1].id_a > w[0].id_a));
    let r = *c[40];
    let p = s.at_device(5.0, 0.6, r.id_w * 5.0).unwrap();
    assert_eq!((p.vgs_v, p.gm_id, p.cgg_w), (r.vgs_v, r.gm_id, r.cgg_f / 5.0));
    assert!(s.widths.ratio(9.0, 20.0, 0.3).unwrap() > 0.0);
    // The nMOS stack is a table of its own, with a higher Ispec.
    let n = StackTable::load(Path::new("tables"), 3, 1.0, "tt", 27).unwrap();
    assert!(n.ispec() > 2.0 * s.ispec());
}

#[test]
fn a_stack_of_a_device_the_tables_do_not_cover_fails() {
    let e = err(StackTable::load_device(Path::new("tables"), "nokit", 2, 10.0, "tt", 27));
    assert!(e.contains("stack device nokit is not one of sg13_lv_nmos, sg13_lv_pmos"), "{e}");
    let e = err(StackTable::load_device(Path::new("tables"), PMOS, 3, 1.0, "tt", 27));
    assert!(e.contains("reading gm/ID table") && e.contains("sg13_lv_pmos_s3x1_tt_27.csv"), "{e}");
}

#[test]
fn a_stack_table_refuses_a_length_it_does_not_hold() {
    let s = stack_table();
    let e = err(s.table.at_density(3.0, 0.6, 1e-8));
    assert!(e.contains("L (um) = 3: the table holds L (um) = 1 only"), "{e}");
    assert!(err(s.table.at_density(0.999, 0.6, 1e-8)).contains("holds L (um) = 1 only"));
    assert!(err(s.widths.ratio(2.0, 5.0, 0.1)).contains("holds L (um) = 1 only"));
    assert!(s.table.n(1.0).is_ok() && s.table.n(1.001).is_err());
    let e = err(StackTable::load(Path::new("tests/cases/gmid/stack/wrong"), 3, 2.0, "tt", 27));
    assert!(e.contains("holds segment lengths [1.0] um, not 2 um alone"), "{e}");
}

#[test]
fn a_garbled_or_missing_stack_table_fails_to_load() {
    let e = err(StackTable::load(Path::new("tests/cases/gmid/stack/garbled"), 3, 1.0, "tt", 27));
    assert!(e.contains("column id_a holds 'abc', not a number"), "{e}");
    let e = err(StackTable::load(Path::new("tests/cases/gmid/stack/garbled"), 3, 1.0, "ss", -40));
    assert!(e.contains("reading gm/ID table") && e.contains("sg13_lv_nmos_s3x1_ss_m40.csv"), "{e}");
    let e = err(StackTable::load(Path::new("tests/cases/gmid/stack/widthless"), 3, 1.0, "tt", 27));
    assert!(e.contains("reading width table"), "{e}");
    assert!(err(StackTable::load(Path::new("tables"), 1, 3.0, "tt", 27)).contains("at least 2 segments"));
}

#[test]
fn the_stack_entries_of_the_input_are_checked() {
    let i = Input::parse(&input()).unwrap();
    let want = vec![Stack::new(NMOS, 2, 1.0), Stack::new(NMOS, 3, 1.0), Stack::new(NMOS, 4, 1.0), Stack::new(NMOS, 2, 2.0), Stack::new("sg13_lv_pmos", 2, 9.0)];
    assert_eq!(i.stacks, want);
    assert_eq!(i.stacks[1].name(), "sg13_lv_nmos_s3x1");
    assert_eq!(Stack::new(NMOS, 6, 0.5).name(), "sg13_lv_nmos_s6x0p5");
    let list = input().lines().skip_while(|l| !l.starts_with("stacks = [")).take_while(|l| *l != "]").collect::<Vec<_>>().join("\n") + "\n]";
    let with = |entry: &str| input().replace(&list, entry);
    assert_eq!(Input::parse(&with("stacks = [{ segments = 3, l_um = 1.0 }]")).unwrap().stacks.len(), 1);
    assert!(Input::parse(&with("")).unwrap().stacks.is_empty());
    assert!(err(Input::parse(&with("stacks = [{ segments = 0, l_um = 1.0 }]"))).contains("at least 2 segments, not 0"));
    assert!(err(Input::parse(&with("stacks = [{ segments = 1, l_um = 1.0 }]"))).contains("at least 2 segments, not 1"));
    assert!(err(Input::parse(&with("stacks = [{ segments = 3, l_um = -1.0 }]"))).contains("-1 um is outside the kit's 0.13 to 10 um"));
    assert!(err(Input::parse(&with("stacks = [{ segments = 3, l_um = 0.1 }]"))).contains("outside the kit's"));
    assert!(err(Input::parse(&with("stacks = [{ segments = 3, l_um = \"1u\" }]"))).contains("garbled gm/ID input"));
    assert!(err(Input::parse(&with("stacks = [{ segments = 3, l_um = 1.0, w_um = 5.0 }]"))).contains("unknown field `w_um`"));
    assert!(err(Input::parse(&with("stacks = [{ segments = 3 }]"))).contains("missing field `l_um`"));
    assert!(err(Input::parse(&with("stacks = [{ segments = 3, l_um = 1.0 }, { segments = 3, l_um = 1.0 }]"))).contains("listed twice"));
    let p = Input::parse(&with("stacks = [{ segments = 2, l_um = 10.0 }, { device = \"sg13_lv_pmos\", segments = 2, l_um = 10.0 }]")).unwrap();
    assert_eq!(p.stacks[1].device, PMOS);
    assert_eq!(p.stacks[1].name(), "sg13_lv_pmos_s2x10");
    assert_eq!(p.stacks[0].device, NMOS);
    let e = err(Input::parse(&with("stacks = [{ device = \"nokit\", segments = 2, l_um = 10.0 }]")));
    assert!(e.contains("stack device nokit is not one of sg13_lv_nmos, sg13_lv_pmos"), "{e}");
    assert!(err(Input::parse(&with("stacks = [{ device = 3, segments = 2, l_um = 10.0 }]"))).contains("garbled gm/ID input"));
    assert!(err(Input::parse(&with("stacks = [{ device = \"sg13_lv_pmos\", segments = 2, l_um = 20.0 }]"))).contains("outside the kit's"));
}

#[test]
fn the_deck_of_a_three_segment_stack_puts_them_in_series_with_the_bulk_on_the_source() {
    let i = Input::parse(&input()).unwrap();
    let s = Stack::new(NMOS, 3, 1.0);
    let job = Job { device: NMOS.into(), corner: "tt".into(), temp_c: 27, stack: Some(s.clone()) };
    assert_eq!(job.tag(), "sg13_lv_nmos_s3x1_tt_27");
    let d = stack::deck(&i, &s, &job);
    assert!(d.contains(
        "xs1 d g s1 0 sg13_lv_nmos w=5u l=1u ng=1 m=1\nxs2 s1 g s2 0 sg13_lv_nmos w=5u l=1u ng=1 m=1\nxs3 s2 g 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=1\n"
    ), "{d}");
    assert_eq!(d.lines().filter(|l| l.starts_with("xs")).count(), 3);
    // Every segment of every width's stack: gate on g, bulk on the grounded source.
    let segments: Vec<Vec<&str>> = d.lines().filter(|l| l.starts_with('x')).map(|l| l.split_whitespace().collect()).collect();
    assert_eq!(segments.len(), 3 * 8);
    assert!(segments.iter().all(|f| f[2] == "g" && f[4] == "0" && f[5] == "sg13_lv_nmos" && f[7] == "l=1u"));
    assert!(d.contains("xw7s3 w7s2 g 0 0 sg13_lv_nmos w=50u l=1u"));
    assert!(d.contains("@n.xs3.nsg13_lv_nmos[gmb]") && d.contains("wrdata width.txt @n.xw0s1.nsg13_lv_nmos[ids]"));
    assert!(d.contains(".lib cornerMOSlv.lib mos_tt\n") && d.contains("alter vd dc = 0.6\n"));
}

#[test]
fn the_deck_of_a_pmos_stack_sweeps_it_below_its_source() {
    let i = Input::parse(&input()).unwrap();
    let s = Stack::new(PMOS, 2, 10.0);
    let job = Job { device: PMOS.into(), corner: "ss".into(), temp_c: -40, stack: Some(s.clone()) };
    assert_eq!(job.tag(), "sg13_lv_pmos_s2x10_ss_m40");
    let d = stack::deck(&i, &s, &job);
    assert!(d.contains("xs1 d g s1 0 sg13_lv_pmos w=5u l=10u ng=1 m=1\nxs2 s1 g 0 0 sg13_lv_pmos w=5u l=10u ng=1 m=1\n"), "{d}");
    assert!(d.contains("dc vg 0.2 -1.2 -0.02\n") && d.contains("alter vd dc = -0.6\n") && d.contains("alter vd dc = -0.1\n"), "{d}");
    assert!(d.contains("@n.xs2.nsg13_lv_pmos[gmb]") && d.contains(".lib cornerMOSlv.lib mos_ss\n") && d.contains(".temp -40\n"));
    assert!(!d.contains("nsg13_lv_nmos"));
}

/// The instance lines of a SPICE deck, split into fields.
fn instances(deck: &str) -> Vec<Vec<String>> {
    deck.lines().filter(|l| l.starts_with(['x', 'X'])).map(|l| l.split_whitespace().map(str::to_lowercase).collect()).collect()
}

#[test]
fn the_pmos_stack_two_point_deck_is_two_segments_in_series_below_their_source() {
    let d = std::fs::read_to_string("tests/cases/gmid/pstack_two_point.sp").unwrap();
    let x = instances(&d);
    assert_eq!(x.len(), 2, "{x:?}");
    // Drain, gate, source, bulk: segment 1 at the drain, segment 2 at the stack's source.
    let source = &x[1][3];
    assert_eq!(source, "0");
    assert_eq!(x[0][3], x[1][1], "the segments are not in series");
    assert_ne!(x[0][3], "0");
    assert!(x.iter().all(|f| f[2] == "g" && &f[4] == source && f[5] == "sg13_lv_pmos" && f[6] == "w=5u" && f[7] == "l=9u"), "{x:?}");
    // Gate and drain below the source.
    assert!(d.lines().any(|l| l.trim() == "vd d 0 -0.6"));
    let sweep: Vec<f64> = d.lines().find_map(|l| l.strip_prefix("dc vg ")).unwrap().split_whitespace()
        .map(|v| v.trim_end_matches('m').parse::<f64>().unwrap() * if v.ends_with('m') { 1e-3 } else { 1.0 }).collect();
    assert!(sweep[0] <= 0.0 && sweep[1] < 0.0 && sweep[2] < 0.0, "{sweep:?}");
    assert!(d.contains(".lib cornerMOSlv.lib mos_tt") && d.contains(".temp 27"));
}

#[test]
fn the_stacks_gm_and_gds_come_from_the_chain_of_segments() {
    let seg = |gm: f64, gds: f64, gmb: f64| Segment { ids: 1e-6, gm, gds, gmb, cgg: 0.0, cgs: 0.0, cgd: 0.0 };
    assert_eq!(small_signal(&[seg(2e-5, 1e-7, 3e-6)]), (2e-5, 1e-7));
    // Hand calculation, top then bottom: gm = (gm0 gds1 + G0 gm1)/(gds1 + G0) and
    // gds = gds0 gds1/(gds1 + G0), with G0 = gm0 + gds0 + gmb0 = 1.21.
    let (gm, gds) = small_signal(&[seg(1.0, 0.01, 0.2), seg(0.5, 1.0, 0.3)]);
    assert!((gm - 1.605 / 2.21).abs() < 1e-12, "{gm}");
    assert!((gds - 0.01 / 2.21).abs() < 1e-12, "{gds}");
}

#[test]
fn a_stack_point_takes_the_top_segments_current_and_the_sum_of_the_gate_capacitances() {
    let dir = std::env::temp_dir().join(format!("ilogsizer-stack-parse-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let i = Input::parse(&input().replace("vgs_start = -0.2", "vgs_start = 0.0").replace("vgs_stop = 1.2", "vgs_stop = 0.02")).unwrap();
    let s = Stack::new(NMOS, 2, 1.0);
    // Per VGS: top segment (ids gm gds gmb cgg cgs cgd), then the bottom one.
    let line = |v: f64| format!("{v} 1e-8 3e-7 1e-9 4e-8 7e-15 2e-16 1e-18 1.0001e-8 3e-7 5e-7 0 8e-15 3e-16 2e-18\n");
    for k in 0..i.vds.len() {
        std::fs::write(dir.join(format!("vds{k}.txt")), line(0.0) + &line(0.02)).unwrap();
    }
    let (raw, split_vgs) = stack::parse(&i, &s, &dir).unwrap();
    assert_eq!(split_vgs, f64::NEG_INFINITY);
    assert_eq!(raw.len(), 2 * i.vds.len());
    let r = raw[1];
    assert_eq!((r.l_um, r.w_um, r.vgs_v, r.id_a), (1.0, 5.0, 0.02, 1e-8));
    assert!((r.cgg_f - 15e-15).abs() < 1e-27 && r.cgs_f == 3e-16 && r.cgd_f == 1e-18);
    let (gm, gds) = small_signal(&[
        Segment { ids: 1e-8, gm: 3e-7, gds: 1e-9, gmb: 4e-8, cgg: 0.0, cgs: 0.0, cgd: 0.0 },
        Segment { ids: 1e-8, gm: 3e-7, gds: 5e-7, gmb: 0.0, cgg: 0.0, cgs: 0.0, cgd: 0.0 },
    ]);
    assert_eq!((r.gm_s, r.gds_s), (gm, gds));

    // At the plateau's VDS (0.6 V, the fourth file) the bottom segment carries 3 % more at
    // VGS = 0: gate leakage into the inner node.
    let leaky = "0 1e-8 3e-7 1e-9 4e-8 7e-15 2e-16 1e-18 1.03e-8 3e-7 5e-7 0 8e-15 3e-16 2e-18\n".to_string() + &line(0.02);
    std::fs::write(dir.join("vds3.txt"), &leaky).unwrap();
    assert_eq!(stack::parse(&i, &s, &dir).unwrap().1, 0.0);
    std::fs::write(dir.join("vds0.txt"), &leaky).unwrap();
    std::fs::write(dir.join("vds3.txt"), line(0.0) + &line(0.02)).unwrap();
    assert_eq!(stack::parse(&i, &s, &dir).unwrap().1, f64::NEG_INFINITY);

    std::fs::write(dir.join("vds0.txt"), line(0.0)).unwrap();
    assert!(err(stack::parse(&i, &s, &dir)).contains("1 points where the sweep has 2"));
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn a_stacks_plateau_is_read_only_where_its_segments_carry_one_current() {
    // Under VGS = 0.1 V the top segment's gm/ID climbs towards 1/UT as leakage at the
    // inner node takes a growing share of the current.
    let mut raw = ekv(1.2, 8e-7, 27.0);
    for r in raw.iter_mut().filter(|r| r.vgs_v < 0.1 && r.vgs_v > -0.15) {
        r.gm_s *= 1.0 + 1.5 * (0.1 - r.vgs_v);
    }
    let all = derive_stack(&raw, 2, f64::NEG_INFINITY, 27.0, 0.6, 0.005).unwrap();
    assert!(all[0].n < 1.1, "n {}", all[0].n);
    let rows = derive_stack(&raw, 2, 0.1, 27.0, 0.6, 0.005).unwrap();
    assert!((rows[0].n - 1.2).abs() < 0.012, "n {}", rows[0].n);
    let e = err(derive_stack(&raw, 2, 0.3, 27.0, 0.6, 0.005));
    assert!(e.contains("above the floor 0.005"), "{e}");
}
