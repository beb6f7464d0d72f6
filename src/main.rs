//! ilogsizer's command line.

use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::Result;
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
            lef::write(&b, &d.supply, &d.ground, &l)?;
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
        Cmd::Kit { name } => {
            ilogsizer::kit::check_kit(&name)?;
            println!("{name}: known");
        }
    }
    Ok(())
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
