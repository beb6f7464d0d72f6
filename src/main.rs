//! ilogsizer's command line.

use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::{Context, Result};
use clap::{Parser, Subcommand};

use ilogsizer::design::Design;
use ilogsizer::layout::{block, gds, lef};
use ilogsizer::netlist;

#[derive(Parser)]
#[command(name = "ilogsizer", version, about = "Sizes and draws current-mode log-domain filters on IHP SG13G2")]
struct Cli {
    /// The project's root (where designs/ lies).
    #[arg(long, default_value = ".")]
    root: PathBuf,
    #[command(subcommand)]
    cmd: Cmd,
}

#[derive(Subcommand)]
enum Cmd {
    /// Writes OUT/netlist/BLOCK.spice from designs/BLOCK.toml.
    Netlist {
        block: String,
        /// Folder that receives netlist/ (default: the root, i.e. the committed view).
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Writes build/gds/BLOCK.gds and OUT/lef/BLOCK.lef from designs/BLOCK.toml.
    Layout {
        block: String,
        /// Folder that receives lef/ (default: the root, i.e. the committed view).
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Compiles designs/BLOCK.toml's state space into the design database
    /// build/BLOCK/design.toml, with the report OUT/docs/BLOCK-compiled.md and, where the
    /// compiler sets the capacitors, the predictions build/BLOCK/predict.csv.
    Compile {
        block: String,
        /// Folder that receives docs/ (default: the root, i.e. the committed report).
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Sweeps the kit's devices in ngspice and writes OUT/tables/*.csv (gm/ID tables) and
    /// OUT/tables/isolbox.csv (the isolated p-well's junction).
    Gmid {
        /// The sweep's input.
        #[arg(long, default_value = "designs/gmid.toml")]
        input: PathBuf,
        /// Folder that receives tables/ (default: the root, i.e. the committed tables).
        #[arg(long)]
        out: Option<PathBuf>,
        /// ngspice runs at once (default: the input's `workers`).
        #[arg(long)]
        workers: Option<usize>,
    },
    /// Sizes BLOCK from its specification: writes build/BLOCK/sizing.json,
    /// build/BLOCK/predict.csv and OUT/docs/BLOCK-sizing.md.
    Size {
        block: String,
        /// Folder that receives docs/ (default: the root, i.e. the committed report).
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// The post step of BLOCK's ac bench: reads the run's log in $SIGNOFF_DIR and the
    /// sizer's prediction at $SIGNOFF_PROCESS and $SIGNOFF_TEMP, and prints fc_ratio,
    /// gain_err_db, fc_ratio_low and gain_err_x2_db.
    Track { block: String },
    /// The stand-in for the isolated wells' junctions that Magic leaves out: writes OUT,
    /// the extracted netlist EXTRACTED with one capacitor per well (the kit's isolbox
    /// junction at the sizer's predicted bias at PROCESS and TEMP).
    Wells {
        block: String,
        #[arg(long)]
        extracted: PathBuf,
        #[arg(long)]
        out: PathBuf,
        #[arg(long, default_value = "tt")]
        process: String,
        #[arg(long, default_value_t = 27, allow_hyphen_values = true)]
        temp: i32,
    },
    /// Builds the mirror arrays of designs/NAME.toml: sizes the units left to the sizer and
    /// writes OUT/netlist/NAME.spice, OUT/placement/NAME.txt, build/gds/NAME.gds,
    /// OUT/lef/NAME.lef and, for sized units, OUT/docs/NAME-sizing.md.
    Array {
        name: String,
        /// Folder that receives the views (default: the root, i.e. the committed views).
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Checks the arrays of a GDS against designs/NAME.toml, placed as `ilogsizer array`
    /// places them: every dummy in its slot with its gate, source and drain on the array's
    /// rail, and a closed guard ring of tap Activ with its implant on that rail.
    CheckArray {
        name: String,
        /// The GDS to check (default: build/gds/NAME.gds under the root).
        #[arg(long)]
        gds: Option<PathBuf>,
    },
    /// Checks the kit name given (only ihp-sg13g2 is known).
    Kit { name: String },
}

fn run(cli: Cli) -> Result<()> {
    match cli.cmd {
        Cmd::Netlist { block, out } => {
            let d = Design::load(&cli.root, &block)?;
            let path = out.unwrap_or_else(|| cli.root.clone()).join("netlist").join(format!("{block}.spice"));
            netlist::write(&d, &path, &format!("ilogsizer netlist {block}"))?;
            println!("wrote {}", path.display());
        }
        Cmd::Layout { block: name, out } => {
            let g = cli.root.join("build").join("gds").join(format!("{name}.gds"));
            // A failed build leaves no GDS of an earlier one where a later step would read it.
            let built = Design::load(&cli.root, &name).and_then(|d| block::build(&d).map(|b| (d, b)));
            let (d, b) = match built {
                Ok(x) => x,
                Err(e) => {
                    let _ = std::fs::remove_file(&g);
                    return Err(e);
                }
            };
            let l = out.unwrap_or_else(|| cli.root.clone()).join("lef").join(format!("{name}.lef"));
            gds::write(&b.cell, &g)?;
            lef::write(&b, &d.supply, &d.ground, &l, &format!("ilogsizer layout {name}"))?;
            let bb = b.bbox();
            println!(
                "wrote {} and {}: {:.3} um x {:.3} um, {:.1} um^2",
                g.display(),
                l.display(),
                bb.width() as f64 / 1000.0,
                bb.height() as f64 / 1000.0,
                b.area_um2()
            );
        }
        Cmd::Compile { block, out } => {
            let (_, text) = Design::source(&cli.root, &block)?;
            let models = std::env::var("PDK_ROOT").ok().map(|p| PathBuf::from(p).join("ihp-sg13g2/libs.tech/ngspice/models"));
            // A failed compile leaves no database or prediction of an earlier one.
            let path = Design::database_path(&cli.root, &block);
            let pred = cli.root.join("build").join(&block).join("predict.csv");
            let c = match ilogsizer::compile::compile(&text, &cli.root, models.as_deref()) {
                Ok(c) => c,
                Err(e) => {
                    let _ = std::fs::remove_file(&path);
                    let _ = std::fs::remove_file(&pred);
                    return Err(e.context(format!("compiling designs/{block}.toml")));
                }
            };
            anyhow::ensure!(c.source.name == block, "designs/{block}.toml names the block '{}'", c.source.name);
            let db = c.database(&block)?;
            // Sizes left to the sizer are read at 1 here: the database must parse and validate.
            let vars = match &c.sizes {
                Some(v) => v.clone(),
                None => Design::variables(&db)?.into_iter().map(|k| (k, 1.0)).collect(),
            };
            Design::parse_with(&db, &vars).with_context(|| format!("the database of {block}"))?;
            ilogsizer::write_atomic(&path, |tmp| Ok(std::fs::write(tmp, &db)?))?;
            let rep = out.unwrap_or_else(|| cli.root.clone()).join("docs").join(format!("{block}-compiled.md"));
            let text = c.report(&block);
            ilogsizer::write_atomic(&rep, |tmp| Ok(std::fs::write(tmp, &text)?))?;
            let mut wrote = vec![path.display().to_string(), rep.display().to_string()];
            if !c.predictions.is_empty() {
                let text = c.predict_csv(&block, &ilogsizer::fingerprint(db.as_bytes()));
                ilogsizer::write_atomic(&pred, |tmp| Ok(std::fs::write(tmp, &text)?))?;
                wrote.push(pred.display().to_string());
            }
            println!("wrote {}: {} devices, {} loops", wrote.join(", "), c.devices.len(), c.loops.len());
        }
        Cmd::Gmid { input, out, workers } => {
            let mut i = ilogsizer::gmid::sweep::Input::load(&cli.root.join(&input))?;
            if let Some(w) = workers {
                anyhow::ensure!(w >= 1, "--workers must be at least 1");
                i.workers = w;
            }
            let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").map_err(|_| anyhow::anyhow!("PDK_ROOT is not set"))?);
            let out = out.unwrap_or_else(|| cli.root.clone()).join("tables");
            let runs = cli.root.join("build").join("gmid");
            let command = "ilogsizer gmid";
            let paths = ilogsizer::gmid::sweep::run_all(&i, &pdk_root, &runs, &out, command)?;
            let models = pdk_root.join("ihp-sg13g2/libs.tech/ngspice/models");
            let js = ilogsizer::gmid::isolbox::read(&models, &i.corners)?;
            let header = vec![
                format!("generated by `{command}` from the kit's cornerDIO.lib (sections dio_CORNER) and the model dincaparea_mod it includes; do not edit by hand"),
                format!("kit {}", ilogsizer::gmid::sweep::kit_version(&pdk_root)?),
                "isolated p-well junction of the isolbox device: C = cj A / (1 + VR/vj)^mj + cjsw P / (1 + VR/php)^mjsw, A in um^2, P in um".to_string(),
            ];
            let iso = out.join("isolbox.csv");
            let text = ilogsizer::gmid::isolbox::to_csv(&js, &header);
            ilogsizer::write_atomic(&iso, |tmp| Ok(std::fs::write(tmp, &text)?))?;
            println!("wrote {} tables and {}", paths.len(), iso.display());
        }
        Cmd::Size { block, out } => {
            let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").map_err(|_| anyhow::anyhow!("PDK_ROOT is not set"))?);
            let models = pdk_root.join("ihp-sg13g2/libs.tech/ngspice/models");
            let (sizing, _) = ilogsizer::sizer::first_order::size(&cli.root, &block, &models)?;
            let p = sizing.write(&cli.root)?;
            let d0 = ilogsizer::design::Design::load(&cli.root, &block)?;
            let spec = ilogsizer::sizer::first_order::Spec::from_design(&d0)?;
            let pred = cli.root.join("build").join(&block).join("predict.csv");
            let text = ilogsizer::sizer::first_order::predict_csv(&sizing);
            ilogsizer::write_atomic(&pred, |tmp| Ok(std::fs::write(tmp, &text)?))?;
            let rep = out.unwrap_or_else(|| cli.root.clone()).join("docs").join(format!("{block}-sizing.md"));
            let text = ilogsizer::sizer::first_order::report(&sizing, &spec);
            ilogsizer::write_atomic(&rep, |tmp| Ok(std::fs::write(tmp, &text)?))?;
            println!("wrote {}, {} and {}: {:?}, {:.0} um^2", p.display(), pred.display(), rep.display(), sizing.vars, sizing.area_um2);
        }
        Cmd::Track { block } => {
            let env = |k: &str| std::env::var(k).map_err(|_| anyhow::anyhow!("{k} is not set: run as a signoff bench's post step"));
            let dir = PathBuf::from(env("SIGNOFF_DIR")?);
            let process = env("SIGNOFF_PROCESS")?;
            let temp: f64 = env("SIGNOFF_TEMP")?.parse().map_err(|_| anyhow::anyhow!("SIGNOFF_TEMP is not a number"))?;
            let log = std::fs::read_to_string(dir.join("run.log")).map_err(|e| anyhow::anyhow!("reading {}: {e}", dir.join("run.log").display()))?;
            let (_, text) = ilogsizer::design::Design::text(&cli.root, &block)?;
            let pred = cli.root.join("build").join(&block).join("predict.csv");
            let temp = temp.round() as i32;
            let d = Design::load(&cli.root, &block)?;
            // A compiled block with its own predictions: f3db over the prediction from the ac
            // bench, at typical RC only; the loop devices' IC from the op bench.
            let figures = if d.predictions.is_empty() {
                let p = ilogsizer::sizer::track::prediction(&pred, &text, &process, temp)?;
                ilogsizer::sizer::track::figures(&log, &p)?
            } else if log.lines().any(|l| l.trim_start().starts_with("ids_")) {
                ilogsizer::compile::track::inversion(&log, &d, &cli.root.join("tables"), &process, temp)?
            } else {
                let corner = env("SIGNOFF_CORNER")?;
                let limits = cli.root.join("signoff").join(format!("{block}.limits.toml"));
                let spec = std::fs::read_to_string(&limits).with_context(|| format!("reading {}", limits.display()))?;
                let measured = ilogsizer::sizer::track::printed(&log, "f3db_khz")?;
                if ilogsizer::compile::track::typical_rc(&spec, &corner)? {
                    vec![("f3db_ratio".to_string(), measured / ilogsizer::compile::track::predicted_f3db(&pred, &text, &process, temp)?)]
                } else {
                    vec![]
                }
            };
            for (k, v) in figures {
                println!("{k} = {v:.6e}");
            }
        }
        Cmd::Wells { block, extracted, out, process, temp } => {
            let d = ilogsizer::design::Design::load(&cli.root, &block)?;
            let (_, text) = ilogsizer::design::Design::text(&cli.root, &block)?;
            let sizing = ilogsizer::sizer::sizing::Sizing::load_for(&cli.root, &block, &text)?;
            let js = ilogsizer::gmid::isolbox::read_csv(&cli.root.join("tables/isolbox.csv"))?;
            let j = js.iter().find(|j| j.corner == process).ok_or_else(|| anyhow::anyhow!("tables/isolbox.csv has no corner {process}"))?;
            let ws = ilogsizer::layout::wells::wells(&d)?;
            let net = std::fs::read_to_string(&extracted).map_err(|e| anyhow::anyhow!("reading {}: {e}", extracted.display()))?;
            let vdd = match d.sizing.as_ref().and_then(|s| s.get("vdd")).and_then(|v| v.as_float()) {
                Some(v) => v,
                None => anyhow::bail!("designs/{block}.toml gives no vdd in [sizing]"),
            };
            let bias = |n: &str| {
                sizing.nodes.iter().find(|(p, t, k, _)| p == &process && *t == temp && k.eq_ignore_ascii_case(n)).map(|x| x.3)
                    .or_else(|| (n == d.ground).then_some(0.0))
            };
            let note = format!(
                "junctions of the isolated p-wells, added by `ilogsizer wells {block}`: kit isolbox model at {process}, bias of the sizer's {process} {temp} degC point"
            );
            let text = ilogsizer::layout::wells::add_junctions(&net, &ws, j, &d.supply, vdd, bias, &note)?;
            ilogsizer::write_atomic(&out, |tmp| Ok(std::fs::write(tmp, &text)?))?;
            println!("wrote {} with {} well junctions", out.display(), ws.len());
        }
        Cmd::Array { name, out } => {
            let g = cli.root.join("build").join("gds").join(format!("{name}.gds"));
            let built = build_arrays(&cli.root, &name);
            let (d, placements, report, b) = match built {
                Ok(x) => x,
                Err(e) => {
                    let _ = std::fs::remove_file(&g);
                    return Err(e);
                }
            };
            let out = out.unwrap_or_else(|| cli.root.clone());
            let command = format!("ilogsizer array {name}");
            let net = out.join("netlist").join(format!("{name}.spice"));
            let text = ilogsizer::array::netlist::subckt(&d, &placements, &command)?;
            ilogsizer::write_atomic(&net, |tmp| Ok(std::fs::write(tmp, &text)?))?;
            let view = out.join("placement").join(format!("{name}.txt"));
            let mut text = format!("# {name}: generated by `{command}` from designs/{name}.toml; do not edit by hand.\n");
            for (a, p) in d.arrays.iter().zip(&placements) {
                text.push_str(&ilogsizer::array::place::view(a, p));
            }
            ilogsizer::write_atomic(&view, |tmp| Ok(std::fs::write(tmp, &text)?))?;
            if !report.units.is_empty() {
                let rep = out.join("docs").join(format!("{name}-sizing.md"));
                ilogsizer::write_atomic(&rep, |tmp| Ok(std::fs::write(tmp, &report.markdown)?))?;
            }
            let l = out.join("lef").join(format!("{name}.lef"));
            gds::write(&b.cell, &g)?;
            lef::write(&b, &d.supply, &d.ground, &l, &command)?;
            let bb = b.bbox();
            println!(
                "wrote {}, {}, {} and {}: {:.3} um x {:.3} um, {:.1} um^2",
                net.display(),
                view.display(),
                g.display(),
                l.display(),
                bb.width() as f64 / 1000.0,
                bb.height() as f64 / 1000.0,
                b.area_um2()
            );
        }
        Cmd::CheckArray { name, gds } => {
            let (d, _) = ilogsizer::sizer::unit::load(&cli.root, &name)?;
            let placements = ilogsizer::layout::array::place_all(&d)?;
            let drawing = ilogsizer::layout::array::draw(&d, &placements)?;
            let path = gds.unwrap_or_else(|| cli.root.join("build").join("gds").join(format!("{name}.gds")));
            anyhow::ensure!(path.is_file(), "no GDS at {}: build it with `ilogsizer array {name}`", path.display());
            let cell = gds::read(&path, &d.name)?;
            let outcomes = ilogsizer::checks::array::check(&cell, &d, &placements, &drawing.frames)?;
            for o in &outcomes {
                for line in o.lines() {
                    println!("{line}");
                }
            }
            let failed: Vec<&str> = outcomes.iter().filter(|o| !o.passed()).map(|o| o.array.as_str()).collect();
            anyhow::ensure!(failed.is_empty(), "{}: the array check fails on {}", path.display(), failed.join(" and "));
        }
        Cmd::Kit { name } => {
            ilogsizer::kit::check_kit(&name)?;
            println!("{name}: known");
        }
    }
    Ok(())
}

/// An array description read, its units sized, placed and drawn.
fn build_arrays(
    root: &std::path::Path,
    name: &str,
) -> Result<(ilogsizer::array::Description, Vec<ilogsizer::array::place::Placement>, ilogsizer::sizer::unit::UnitReport, block::Block)> {
    let (d, report) = ilogsizer::sizer::unit::load(root, name)?;
    let placements = ilogsizer::layout::array::place_all(&d)?;
    let b = ilogsizer::layout::array::build(&d, &placements)?;
    Ok((d, placements, report, b))
}

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("ilogsizer: error: {e:#}");
            ExitCode::FAILURE
        }
    }
}
