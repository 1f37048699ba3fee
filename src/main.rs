use anyhow::{Context, Result, bail};
use clap::{Parser, Subcommand};
use etchphase::{assembly, cdl, cells, damage, drc, gds, layout::Library, lef, tech::Rules};
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

#[derive(Parser)]
#[command(name = "etchphase", version, about = "Adiabatic-logic cell library generator for IHP SG13G2")]
struct Cli {
    #[command(subcommand)]
    cmd: Cmd,
}

#[derive(Subcommand)]
enum Cmd {
    /// Generate one cell (or all): GDS, CDL (the hand-written schematic) and LEF.
    Cell {
        /// Cell name (see --list).
        name: Option<String>,
        /// Generate every cell of the library.
        #[arg(long)]
        all: bool,
        /// List the cells and exit.
        #[arg(long)]
        list: bool,
        /// Output folder (created if missing).
        #[arg(long, default_value = "build")]
        out: PathBuf,
        /// Apply a damage recipe (tests/cases/*.toml) before writing: a planted fault.
        #[arg(long)]
        damage: Option<PathBuf>,
        /// Also write <cell>.shapes.json: the in-memory shapes, for the GDS read-back test.
        #[arg(long)]
        dump_shapes: bool,
    },
    /// Generate a row of abutting cells (e.g. a tapless cell between two adb_tap) with its CDL.
    Row {
        /// Comma-separated cell names, left to right.
        #[arg(long, value_delimiter = ',', required = true)]
        cells: Vec<String>,
        /// Name of the row's top cell.
        #[arg(long)]
        name: String,
        #[arg(long, default_value = "build")]
        out: PathBuf,
        #[arg(long)]
        damage: Option<PathBuf>,
    },
    /// Print the kit rule values the generator uses, with their source file.
    Rules,
}

fn main() -> ExitCode {
    let cli = match Cli::try_parse() {
        Ok(c) => c,
        Err(e) => {
            use clap::error::ErrorKind;
            if matches!(e.kind(), ErrorKind::DisplayHelp | ErrorKind::DisplayVersion | ErrorKind::DisplayHelpOnMissingArgumentOrSubcommand) {
                let _ = e.print();
                return if e.kind() == ErrorKind::DisplayHelpOnMissingArgumentOrSubcommand { ExitCode::from(2) } else { ExitCode::SUCCESS };
            }
            // One line: clap's first line, without the usage block.
            let text = e.render().to_string();
            let first = text.lines().next().unwrap_or("bad arguments").trim_start_matches("error: ");
            eprintln!("etchphase: error: {first} (see etchphase --help)");
            return ExitCode::from(2);
        }
    };
    match run(cli) {
        Ok(true) => ExitCode::SUCCESS,
        Ok(false) => ExitCode::from(1),
        Err(e) => {
            eprintln!("etchphase: error: {e:#}");
            ExitCode::from(2)
        }
    }
}

/// Make sure the output folder exists and is writable before any work, so a bad folder fails
/// with one line and nothing half-written.
fn prepare_out(out: &Path) -> Result<()> {
    std::fs::create_dir_all(out).with_context(|| format!("cannot create output folder {}", out.display()))?;
    let probe = out.join(format!(".etchphase-probe{}", std::process::id()));
    std::fs::write(&probe, b"").with_context(|| format!("output folder {} is not writable", out.display()))?;
    let _ = std::fs::remove_file(probe);
    Ok(())
}

fn build_library(rules: &Rules) -> Result<Library> {
    let mut lib = Library::default();
    for def in cells::CELLS {
        let c = (def.build)(rules).with_context(|| format!("cell {}", def.name))?;
        cdl::check_against_layout(&c, def.cdl, &format!("cdl/{}.cdl", def.name))?;
        lib.add(c);
    }
    Ok(lib)
}

fn apply_damage(lib: &mut Library, rules: &Rules, recipe: &Path) -> Result<String> {
    let rec = damage::load(recipe)?;
    let cell = lib
        .cells
        .get_mut(&rec.cell)
        .ok_or_else(|| anyhow::anyhow!("{}: unknown cell {:?}", recipe.display(), rec.cell))?;
    for l in damage::apply(cell, &rec, rules, &recipe.display().to_string())? {
        eprintln!("  damage {}: {l}", rec.cell);
    }
    Ok(rec.cell)
}

/// Run the own checker on a cell; print violations; true when clean.
fn own_check(lib: &Library, name: &str, rules: &Rules, file: &Path) -> bool {
    let v = drc::check(lib, lib.get(name).unwrap(), rules);
    for x in &v {
        eprintln!("{}: cell {name}: {x}", file.display());
    }
    v.is_empty()
}

fn write_views(lib: &Library, name: &str, cdl_text: &str, out: &Path, with_lef: bool) -> Result<()> {
    let stamp = gds::Stamp::from_env()?;
    let bytes = gds::write_library(lib, name, "etchphase", stamp)?;
    gds::write_atomic(&out.join(format!("{name}.gds")), &bytes)?;
    gds::write_atomic(&out.join(format!("{name}.cdl")), cdl_text.as_bytes())?;
    if with_lef {
        let text = lef::library_text(&[lib.get(name).unwrap()])?;
        gds::write_atomic(&out.join(format!("{name}.lef")), text.as_bytes())?;
    }
    Ok(())
}

/// The cell's own shapes, labels and instances as JSON (layer/datatype, closed point lists).
fn shapes_json(c: &etchphase::layout::Cell) -> String {
    use etchphase::layout::Geometry;
    let shapes: Vec<_> = c
        .shapes
        .iter()
        .map(|s| {
            let pts: Vec<[i64; 2]> = match &s.geom {
                Geometry::Rect(r) => r.corners().iter().map(|p| [p.x, p.y]).collect(),
                Geometry::Polygon(p) => p.pts.iter().map(|p| [p.x, p.y]).collect(),
            };
            serde_json::json!({"layer": s.layer.gds_layer(), "datatype": s.layer.gds_datatype(s.purpose), "points": pts})
        })
        .collect();
    let labels: Vec<_> = c
        .labels
        .iter()
        .map(|l| serde_json::json!({"layer": l.layer.gds_layer(), "datatype": l.layer.gds_datatype(etchphase::tech::Purpose::Text), "text": l.text, "at": [l.at.x, l.at.y]}))
        .collect();
    let insts: Vec<_> = c
        .instances
        .iter()
        .map(|i| serde_json::json!({"cell": i.cell, "orient": i.xf.orient.name(), "at": [i.xf.dx, i.xf.dy]}))
        .collect();
    serde_json::to_string_pretty(&serde_json::json!({"cell": c.name, "dbu_um": 0.001, "shapes": shapes, "labels": labels, "instances": insts})).unwrap()
}

fn run(cli: Cli) -> Result<bool> {
    match cli.cmd {
        Cmd::Rules => {
            let r = Rules::from_kit()?;
            println!("# rule values from {}", r.source.display());
            for name in etchphase::tech::USED_RULES {
                println!("{name:10} {}", r.raw(name)?);
            }
            Ok(true)
        }
        Cmd::Cell { name, all, list, out, damage, dump_shapes } => {
            if list {
                for c in cells::CELLS {
                    println!("{:16} {:9} {}", c.name, c.family, c.summary);
                }
                return Ok(true);
            }
            let names: Vec<String> = match (name, all) {
                (Some(_), true) => bail!("give a cell name or --all, not both"),
                (Some(n), false) => {
                    if cells::find(&n).is_none() {
                        bail!("unknown cell {n:?}; known cells: {}", cells::names().join(", "));
                    }
                    vec![n]
                }
                (None, true) => cells::names().iter().map(|s| s.to_string()).collect(),
                (None, false) => bail!("give a cell name, --all or --list"),
            };
            let rules = Rules::from_kit()?;
            rules.require(etchphase::tech::USED_RULES)?;
            prepare_out(&out)?;
            let mut lib = build_library(&rules)?;
            if let Some(rp) = &damage {
                apply_damage(&mut lib, &rules, rp)?;
            }
            let mut clean = true;
            let t_all = Instant::now();
            for (k, n) in names.iter().enumerate() {
                let t = Instant::now();
                let def = cells::find(n).unwrap();
                let ok = own_check(&lib, n, &rules, &out.join(format!("{n}.gds")));
                write_views(&lib, n, def.cdl, &out, true)?;
                if dump_shapes {
                    gds::write_atomic(&out.join(format!("{n}.shapes.json")), shapes_json(lib.get(n).unwrap()).as_bytes())?;
                }
                let c = lib.get(n).unwrap();
                println!(
                    "[{}/{}] {n}: {:.2} x {:.2} um, {} devices, own check {}, {} ms",
                    k + 1,
                    names.len(),
                    c.size.0 as f64 / 1000.0,
                    c.size.1 as f64 / 1000.0,
                    cdl::devices(def.cdl, n).len(),
                    if ok { "clean" } else { "FAILED" },
                    t.elapsed().as_millis()
                );
                clean &= ok;
            }
            if names.len() > 1 {
                println!("{} cells in {} ms -> {}", names.len(), t_all.elapsed().as_millis(), out.display());
            }
            Ok(clean)
        }
        Cmd::Row { cells: cs, name, out, damage } => {
            let rules = Rules::from_kit()?;
            rules.require(etchphase::tech::USED_RULES)?;
            prepare_out(&out)?;
            let mut lib = build_library(&rules)?;
            if let Some(rp) = &damage {
                apply_damage(&mut lib, &rules, rp)?;
            }
            if lib.get(&name).is_some() {
                bail!("row name {name:?} is already a cell name");
            }
            let (top, cdl_text) = assembly::row(&lib, &name, &cs)?;
            lib.add(top);
            let ok = own_check(&lib, &name, &rules, &out.join(format!("{name}.gds")));
            write_views(&lib, &name, &cdl_text, &out, false)?;
            println!("{name}: {} cells, own check {} -> {}", cs.len(), if ok { "clean" } else { "FAILED" }, out.display());
            Ok(ok)
        }
    }
}
