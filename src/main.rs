use anyhow::{Context, Result, bail};
use clap::{Parser, Subcommand};
use etchphase::{assembly, cdl, cells, damage, drc, gds, layout::{Cell, Library}, lef, tech::Rules};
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
    /// Generate the abutment array: every cell in a COLSxROWS block of itself, and rows holding
    /// every ordered pair of cells as neighbours, rows alternately flipped, adb_tap at row ends.
    Array {
        /// All cells of the library.
        #[arg(long)]
        all: bool,
        /// Or these cells (comma-separated).
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// Block size COLSxROWS.
        #[arg(long, default_value = "4x3")]
        abut: String,
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Write the kit sign-off set: every cell in its context (tapless cells between adb_tap
    /// cells), with the CDL of each, the abutment array, and targets.json for flow/signoff.
    SignoffSet {
        #[arg(long, default_value = "build/signoff")]
        out: PathBuf,
    },
    /// Characterise the adiabatic cells in ngspice (flow/char/char.py): one ngspice session per
    /// corner, corners in parallel, extracted netlists from build/extract (make extract).
    Char {
        /// Corners: typ, slow, fast, sf, fs (comma-separated).
        #[arg(long, default_value = "typ,slow")]
        corner: String,
        /// Cells (comma-separated; default every logic cell).
        #[arg(long)]
        cells: Option<String>,
        /// Power-clock frequencies in MHz.
        #[arg(long, default_value = "1,3,10")]
        freqs: String,
        /// Netlists: extracted (post-layout) or cdl (the hand-written schematic).
        #[arg(long, default_value = "extracted")]
        netlist: String,
        /// Where decks, waveforms and logs go.
        #[arg(long, default_value = "build/char")]
        out: PathBuf,
        /// Write the tables <TABLE>/<corner>.csv (the committed ones are lib/char).
        #[arg(long)]
        table: Option<PathBuf>,
        /// Functional check only (every input combination at the highest frequency).
        #[arg(long)]
        functional: bool,
    },
    /// The power-clock generator (flow/pcg): `etchphase pcg eq2 [--corner typ|slow] [--L H] [--Ce F]`
    /// recomputes Eq. (2) of the source paper with r_ds from pcg_drv's operating point.
    Pcg {
        /// What to run: eq2.
        what: String,
        /// Further arguments for the flow script (e.g. --corner slow --L 0.7e-3).
        #[arg(trailing_var_arg = true, allow_hyphen_values = true)]
        args: Vec<String>,
    },
    /// The chain: a PFAL shift register of N stages with if_sync, if_sense and the four-phase
    /// generator's drivers and clamps, placed and pre-wired by construction; writes the DEF for
    /// OpenROAD to route (flow/chain), the CDL and Verilog from its description, and the views.
    Chain {
        /// Number of stages (a multiple of 4).
        #[arg(long, default_value_t = 32)]
        stages: usize,
        /// Power-clock phases (4: the only arrangement the generator ring makes).
        #[arg(long, default_value_t = 4)]
        phases: usize,
        /// Stages per adiabatic row.
        #[arg(long, default_value_t = 16)]
        per_row: usize,
        /// Clamp variant: gs or ref.
        #[arg(long, default_value = "gs")]
        clamp: String,
        /// Plant a fault (tests only): stage K's power clock lands on the next phase's track.
        #[arg(long)]
        fault_stage: Option<usize>,
        #[arg(long, default_value = "build/chain")]
        out: PathBuf,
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

/// Run the own checker on a cell; print violations; true when clean. Tapless cells are checked
/// where they live, between two adb_tap cells (alone, their wells and thin frame parts are not
/// complete: a 1-site filler's NWell is narrower than NW.a until it abuts).
fn own_check(lib: &Library, name: &str, rules: &Rules, file: &Path) -> Result<bool> {
    let def = cells::find(name);
    let (top, ctx) = if def.is_some_and(|d| d.tapless) {
        let mut l2 = lib.clone();
        let row_name = format!("ctx_{name}");
        let (row, _) = assembly::row(lib, &row_name, &["adb_tap".into(), name.into(), "adb_tap".into()])?;
        l2.add(row);
        (l2, row_name)
    } else {
        (lib.clone(), name.to_string())
    };
    let v = drc::check(&top, top.get(&ctx).unwrap(), rules);
    for x in &v {
        let how = if ctx != name { " (between two adb_tap)" } else { "" };
        eprintln!("{}: cell {name}{how}: {x}", file.display());
    }
    Ok(v.is_empty())
}

fn write_views(lib: &Library, name: &str, cdl_text: &str, out: &Path, with_lef: bool) -> Result<()> {
    let stamp = gds::Stamp::from_env()?;
    let bytes = gds::write_library(lib, name, "etchphase", stamp)?;
    gds::write_atomic(&out.join(format!("{name}.gds")), &bytes)?;
    if !cdl_text.is_empty() {
        gds::write_atomic(&out.join(format!("{name}.cdl")), cdl_text.as_bytes())?;
    }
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

const ARRAY_NAME: &str = "adb_array";
/// Longest stretch of cells between the taps at a row's two ends: every diffusion then lies within
/// half of it (18 um) of a tie, inside LU.a / LU.b's 20 um.
const ARRAY_ROW_MAX: i64 = 36_000;

fn parse_abut(s: &str) -> Result<(usize, usize)> {
    let (a, b) = s.split_once(['x', 'X']).ok_or_else(|| anyhow::anyhow!("--abut {s:?}: expected COLSxROWS, e.g. 4x3"))?;
    let (c, r): (usize, usize) = (a.parse().map_err(|_| anyhow::anyhow!("--abut {s:?}: bad column count"))?, b.parse().map_err(|_| anyhow::anyhow!("--abut {s:?}: bad row count"))?);
    if c == 0 || r == 0 || c > 64 || r > 64 {
        bail!("--abut {s:?}: columns and rows must be 1..64");
    }
    Ok((c, r))
}

/// cells.json: name, family, size, area and device count of each cell (for reports).
fn write_summary(lib: &Library, names: &[String], out: &Path) -> Result<()> {
    let rows: Vec<_> = names
        .iter()
        .filter_map(|n| {
            let def = cells::find(n)?;
            let c = lib.get(n)?;
            Some(serde_json::json!({
                "name": n, "family": def.family, "summary": def.summary,
                "width_um": c.size.0 as f64 / 1000.0, "height_um": c.size.1 as f64 / 1000.0,
                "area_um2": (c.size.0 as f64 * c.size.1 as f64 / 1e6 * 1e4).round() / 1e4,
                "devices": cdl::devices(def.cdl, n).len(), "tapless": def.tapless,
            }))
        })
        .collect();
    let text = serde_json::to_string_pretty(&serde_json::json!({"cells": rows})).unwrap();
    gds::write_atomic(&out.join("cells.json"), text.as_bytes())
}

fn run(cli: Cli) -> Result<bool> {
    match cli.cmd {
        Cmd::Char { corner, cells, freqs, netlist, out, table, functional } => {
            // The benches, the runs and the measurements are flow scripts (Python around ngspice);
            // the tool only hands them the request.
            let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("flow/char/char.py");
            if !script.is_file() {
                bail!("{} is missing: run etchphase from its source tree", script.display());
            }
            let mut cmd = std::process::Command::new("python3");
            cmd.arg(&script).args(["--corner", &corner, "--freqs", &freqs, "--netlist", &netlist]).arg("--out").arg(&out);
            if let Some(c) = cells {
                cmd.args(["--cells", &c]);
            }
            if let Some(t) = table {
                cmd.arg("--table").arg(t);
            }
            if functional {
                cmd.arg("--functional");
            }
            let status = cmd.status().with_context(|| "cannot run python3 for flow/char/char.py")?;
            match status.code() {
                Some(0) => Ok(true),
                Some(1) => Ok(false),
                _ => bail!("flow/char/char.py failed ({status})"),
            }
        }
        Cmd::Pcg { what, args } => {
            if what != "eq2" {
                bail!("pcg {what:?}: known: eq2");
            }
            let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("flow/pcg/eq2.py");
            let status = std::process::Command::new("python3")
                .arg(&script)
                .args(&args)
                .status()
                .with_context(|| format!("cannot run python3 {}", script.display()))?;
            Ok(status.success())
        }
        Cmd::Chain { stages, phases, per_row, clamp, fault_stage, out } => {
            if phases != 4 {
                bail!("--phases {phases}: the generator ring makes four phases");
            }
            let clamp = match clamp.as_str() {
                "gs" => "pcg_clamp_gs",
                "ref" => "pcg_clamp_ref",
                c => bail!("--clamp {c:?}: gs or ref"),
            };
            let rules = Rules::from_kit()?;
            prepare_out(&out)?;
            let mut lib = build_library(&rules)?;
            let t = Instant::now();
            let ch = etchphase::chain::build(&lib, &rules, &etchphase::chain::ChainSpec { stages, per_row, clamp, fault_stage })?;
            let n = ch.name.clone();
            let stamp = gds::Stamp::from_env()?;
            // The used cells' GDS (macro layouts for the merge) and LEF (for the router).
            let mut cells_lib = Library::default();
            for u in &ch.used_cells {
                cells_lib.add(lib.get(u).unwrap().clone());
            }
            let mut holder = Cell::new("chain_cells", 0, 0, "x");
            for (i, u) in ch.used_cells.iter().enumerate() {
                holder.instance(u, &format!("c{i}"), etchphase::geom::Transform::IDENTITY);
            }
            cells_lib.add(holder);
            gds::write_atomic(&out.join("chain_cells.gds"), &gds::write_library(&cells_lib, "chain_cells", "etchphase", stamp)?)?;
            let lefs: Vec<&Cell> = ch.used_cells.iter().map(|u| lib.get(u).unwrap()).collect();
            gds::write_atomic(&out.join("chain_cells.lef"), lef::library_text(&lefs)?.as_bytes())?;
            lib.add(ch.top.clone());
            gds::write_atomic(&out.join(format!("{n}_construct.gds")), &gds::write_library(&lib, &n, "etchphase", stamp)?)?;
            gds::write_atomic(&out.join(format!("{n}.def")), ch.def.text().as_bytes())?;
            gds::write_atomic(&out.join(format!("{n}.cdl")), ch.cdl.as_bytes())?;
            gds::write_atomic(&out.join(format!("{n}.v")), ch.verilog.as_bytes())?;
            println!("{}; {} ms -> {}", ch.summary, t.elapsed().as_millis(), out.display());
            Ok(true)
        }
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
                let ok = own_check(&lib, n, &rules, &out.join(format!("{n}.gds")))?;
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
                write_summary(&lib, &names, &out)?;
                println!("{} cells in {} ms -> {}", names.len(), t_all.elapsed().as_millis(), out.display());
            }
            Ok(clean)
        }
        Cmd::Array { all, cells: cs, abut, out } => {
            let rules = Rules::from_kit()?;
            let (cols, rows) = parse_abut(&abut)?;
            let names: Vec<String> = match (all, cs.is_empty()) {
                (true, true) => {
                    let lib = build_library(&rules)?;
                    cells::names().iter().filter(|n| lib.get(n).is_some_and(|c| c.site == etchphase::template::SITE_NAME)).map(|s| s.to_string()).collect()
                }
                (false, false) => cs,
                _ => bail!("give --all or --cells, one of them"),
            };
            prepare_out(&out)?;
            let mut lib = build_library(&rules)?;
            let t = Instant::now();
            let (top, summary) = assembly::array(&lib, ARRAY_NAME, &names, cols, rows, ARRAY_ROW_MAX)?;
            lib.add(top);
            write_views(&lib, ARRAY_NAME, "", &out, false)?;
            println!("{summary}; {} ms -> {}", t.elapsed().as_millis(), out.join(format!("{ARRAY_NAME}.gds")).display());
            Ok(true)
        }
        Cmd::SignoffSet { out } => {
            let rules = Rules::from_kit()?;
            rules.require(etchphase::tech::USED_RULES)?;
            prepare_out(&out)?;
            let mut lib = build_library(&rules)?;
            let names: Vec<String> = cells::names().iter().map(|s| s.to_string()).collect();
            let mut targets = vec![];
            let mut clean = true;
            for n in &names {
                let def = cells::find(n).unwrap();
                if !def.tapless {
                    // A complete cell (adb_tap, and single-height CMOS cells that carry their own
                    // ties like the kit's): signed off alone; LVS when it has devices.
                    write_views(&lib, n, def.cdl, &out, false)?;
                    let lvs = !cdl::devices(def.cdl, n).is_empty();
                    targets.push(serde_json::json!({"top": n, "cell": n, "gds": format!("{n}.gds"), "cdl": format!("{n}.cdl"), "drc": true, "lvs": lvs}));
                    continue;
                }
                let ctx = assembly::context(n);
                let top = format!("tap_{n}");
                let (row, cdl_text) = assembly::row(&lib, &top, &ctx)?;
                let mut l2 = lib.clone();
                l2.add(row);
                let v = drc::check(&l2, l2.get(&top).unwrap(), &rules);
                for x in &v {
                    eprintln!("{}: cell {n} in {top}: {x}", out.join(format!("{top}.gds")).display());
                }
                clean &= v.is_empty();
                write_views(&l2, &top, &cdl_text, &out, false)?;
                targets.push(serde_json::json!({"top": top, "cell": n, "gds": format!("{top}.gds"), "cdl": format!("{top}.cdl"), "context": ctx, "drc": true, "lvs": true}));
            }
            // The abutment array holds the double-height cells (single-height cells abut in kit rows).
            let adb: Vec<String> = names.iter().filter(|n| lib.get(n).is_some_and(|c| c.site == etchphase::template::SITE_NAME)).cloned().collect();
            let (top, summary) = assembly::array(&lib, ARRAY_NAME, &adb, 4, 3, ARRAY_ROW_MAX)?;
            lib.add(top);
            write_views(&lib, ARRAY_NAME, "", &out, false)?;
            targets.push(serde_json::json!({"top": ARRAY_NAME, "cell": "abutment array 4x3 + all pairs", "gds": format!("{ARRAY_NAME}.gds"), "drc": true, "lvs": false, "summary": summary}));
            write_summary(&lib, &names, &out)?;
            let text = serde_json::to_string_pretty(&serde_json::json!({"targets": targets})).unwrap();
            gds::write_atomic(&out.join("targets.json"), text.as_bytes())?;
            println!("{} sign-off targets -> {} ({summary})", targets.len(), out.display());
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
            let ok = own_check(&lib, &name, &rules, &out.join(format!("{name}.gds")))?;
            write_views(&lib, &name, &cdl_text, &out, false)?;
            println!("{name}: {} cells, own check {} -> {}", cs.len(), if ok { "clean" } else { "FAILED" }, out.display());
            Ok(ok)
        }
    }
}
