use anyhow::{Context, Result, bail};
use clap::{Parser, Subcommand};
use etchphase::{assembly, cdl, cells, damage, drc, gds, layout::{Cell, Library}, lef, tech::Rules};
use std::io::Write;
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::sync::Mutex;
use std::sync::atomic::{AtomicI32, Ordering};
use std::time::{Duration, Instant};

/// A line on stdout. A closed pipe (`etchphase rules | head`) silences it; the run goes on.
macro_rules! say {
    ($($t:tt)*) => {{
        let _ = writeln!(std::io::stdout(), $($t)*);
    }};
}

/// A line on stderr; a closed stderr does not stop the run.
macro_rules! esay {
    ($($t:tt)*) => {{
        let _ = writeln!(std::io::stderr(), $($t)*);
    }};
}

/// An error whose one line is already on stderr (a flow script printed it): exit with this code.
#[derive(Debug)]
struct Quiet(u8);
impl std::fmt::Display for Quiet {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "exit {}", self.0)
    }
}
impl std::error::Error for Quiet {}

/// Output folders this run made (the topmost missing ancestor of each): removed again when the
/// run fails, so an error leaves no empty or half-filled folder behind.
static CREATED: Mutex<Vec<PathBuf>> = Mutex::new(Vec::new());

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
        #[arg(long, default_value = "4x3", allow_hyphen_values = true)]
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
    /// Characterise the adiabatic cells in ngspice (flow/char/char.py): corners in parallel, each
    /// corner's decks shared out to ngspice sessions on the cores, on Magic-extracted netlists. The cells it needs are generated
    /// and extracted first when their extraction is missing or stale. Paths are relative to where
    /// it runs; the flow scripts are found beside the executable or through $ETCHPHASE_ROOT.
    Char {
        /// Corners: typ, slow, fast, sf, fs (comma-separated).
        #[arg(long, default_value = "typ,slow", allow_hyphen_values = true)]
        corner: String,
        /// Cells (comma-separated; default every logic cell).
        #[arg(long, allow_hyphen_values = true)]
        cells: Option<String>,
        /// Power-clock frequencies in MHz (0.1 to 1000).
        #[arg(long, default_value = DEFAULT_FREQS, allow_hyphen_values = true)]
        freqs: String,
        /// Netlists: extracted (post-layout) or cdl (the hand-written schematic).
        #[arg(long, default_value = "extracted", value_parser = ["extracted", "cdl"])]
        netlist: String,
        /// Where decks, waveforms and logs go (locked for the run; each corner replaces the previous
        /// run's only when it finished).
        #[arg(long, default_value = "build/char")]
        out: PathBuf,
        /// The tables <TABLE>/<corner>.csv. Default lib/char for a full run (every cell, the standard
        /// frequencies, not --functional); a partial run writes tables only where told, and there it
        /// replaces the rows of its cells and frequencies and keeps every other row.
        #[arg(long, conflicts_with = "no_table")]
        table: Option<PathBuf>,
        /// Write no tables.
        #[arg(long)]
        no_table: bool,
        /// Extracted netlists: <DIR>/<cell>.spice, made or refreshed here when missing or stale.
        #[arg(long, default_value = "build/extract")]
        extract_dir: PathBuf,
        /// Use the extracted netlists as they are (no extraction; a missing one is an error).
        #[arg(long)]
        no_extract: bool,
        /// Functional check only (every input combination at the highest frequency).
        #[arg(long)]
        functional: bool,
        /// ngspice sessions per corner, side by side (0: the cores shared out among the corners).
        #[arg(long, default_value = "0", allow_hyphen_values = true)]
        jobs: String,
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
        /// Number of stages (a multiple of 4, at most 65536).
        #[arg(long, default_value_t = 32, allow_hyphen_values = true)]
        stages: usize,
        /// Power-clock phases (4: the only arrangement the generator ring makes).
        #[arg(long, default_value_t = 4, allow_hyphen_values = true)]
        phases: usize,
        /// Stages per adiabatic row. Default: 16, or more for long chains, so that the block is
        /// about square (at 16 stages per row the 8- and 32-stage chains are 88.8 um wide).
        #[arg(long, allow_hyphen_values = true)]
        per_row: Option<usize>,
        /// Clamp variant: ref (pcg_clamp_ref with the chain's pcg_ref) or gs.
        #[arg(long, default_value = "ref")]
        clamp: String,
        /// Driver of the generator: hv (pcg_drv_hv) or lv (pcg_drv).
        #[arg(long, default_value = "hv")]
        driver: String,
        /// Plant a fault (tests only): stage K (0-based, inside the chain) lands on the next phase's track.
        #[arg(long, allow_hyphen_values = true)]
        fault_stage: Option<usize>,
        /// The N-bit pipelined ripple-carry adder instead of the shift register (issue 14,
        /// src/adder.rs): placed and pre-wired like the chain (--per-row applies), no generator.
        #[arg(long, allow_hyphen_values = true)]
        adder: Option<usize>,
        /// The adder's family: ecrl or pfal.
        #[arg(long, default_value = "ecrl", requires = "adder")]
        family: String,
        /// Plant a fault (tests only): the adder's carry into bit K cut.
        #[arg(long, allow_hyphen_values = true, requires = "adder")]
        fault_carry_cut: Option<usize>,
        #[arg(long, default_value = "build/chain")]
        out: PathBuf,
    },
    /// The test chip (issue 12, flow/chip): the 32-stage chain with its generator and the kit
    /// CMOS reference register in the sg13g2_io pad ring, bond pads, the kit's seal ring and
    /// filler; writes OUT/chip_top.gds, its Verilog and CDL (from its description) and the pad
    /// table (docs/chip.md). Sign-off: make chip-signoff.
    Chip {
        /// The pad ring (sg13g2_io cells, corners, bond pads): the chip has no other form.
        #[arg(long)]
        pads: bool,
        /// The kit's seal ring around the die.
        #[arg(long)]
        seal: bool,
        /// Plant a fault (tests only): swap (two pads swapped) or noseal (the seal ring left out).
        #[arg(long)]
        fault: Option<String>,
        /// Take the blocks (chain/, ref/) from this earlier chip build instead of building them.
        #[arg(long)]
        reuse_blocks: Option<PathBuf>,
        /// Stop before the kit's filler (OUT/chip_nofill.gds): for the checks that look at the
        /// wiring only (pad check, seal check, LVS); the kit's density rules need the filler.
        #[arg(long)]
        no_fill: bool,
        #[arg(long, default_value = "build/chip")]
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
            esay!("etchphase: error: {first} (see etchphase --help)");
            return ExitCode::from(2);
        }
    };
    let res = run(cli);
    let code = match res {
        Ok(true) => 0,
        Ok(false) => 1,
        Err(e) => {
            remove_created();
            match e.downcast_ref::<Quiet>() {
                Some(Quiet(c)) => *c,
                None => {
                    esay!("etchphase: error: {e:#}");
                    2
                }
            }
        }
    };
    ExitCode::from(code)
}

fn remove_created() {
    for d in CREATED.lock().unwrap().drain(..) {
        let _ = std::fs::remove_dir_all(d);
    }
}

/// Make sure the output folder exists and is writable, once the work is done and only the
/// writing is left, so a bad folder or bad input fails with one line and leaves nothing behind
/// (a folder this run made is removed again on failure).
fn prepare_out(out: &Path) -> Result<()> {
    let mut top = None;
    let mut p = if out.is_absolute() { out.to_path_buf() } else { std::env::current_dir()?.join(out) };
    while !p.as_os_str().is_empty() && std::fs::symlink_metadata(&p).is_err() {
        top = Some(p.clone());
        if !p.pop() {
            break;
        }
    }
    if p.exists() && !p.is_dir() {
        bail!("output folder {}: {} is a file", out.display(), p.display());
    }
    std::fs::create_dir_all(out).with_context(|| format!("cannot create output folder {}", out.display()))?;
    if let Some(t) = top {
        CREATED.lock().unwrap().push(t);
    }
    let probe = out.join(format!(".etchphase-probe{}", std::process::id()));
    std::fs::write(&probe, b"").with_context(|| format!("output folder {} is not writable", out.display()))?;
    let _ = std::fs::remove_file(probe);
    Ok(())
}

/// Write a file atomically; a file that already holds these bytes is left alone (its date too,
/// so make's and etchphase char's extraction see an unchanged cell as unchanged).
fn write_file(path: &Path, bytes: &[u8]) -> Result<()> {
    if std::fs::read(path).is_ok_and(|old| old == bytes) {
        return Ok(());
    }
    gds::write_atomic(path, bytes)
}

// ---------------------------------------------------------------- flow scripts and signals

/// The folder holding the flow scripts (flow/char, flow/extract, flow/pcg, cdl): $ETCHPHASE_ROOT,
/// else the source tree the executable sits in (target/release/etchphase -> ../..), else
/// <prefix>/share/etchphase beside <prefix>/bin/etchphase. Never a path fixed at build time.
fn flow_root() -> Result<PathBuf> {
    let mark = Path::new("flow/char/char.py");
    if let Some(r) = std::env::var_os("ETCHPHASE_ROOT") {
        let r = PathBuf::from(r);
        if r.join(mark).is_file() {
            return Ok(r);
        }
        bail!("ETCHPHASE_ROOT={}: no {} there (it must name the etchphase source folder)", r.display(), mark.display());
    }
    let exe = std::env::current_exe().and_then(|e| e.canonicalize()).context("cannot locate the etchphase executable")?;
    for a in exe.ancestors().skip(1).take(3) {
        for cand in [a.to_path_buf(), a.join("share/etchphase")] {
            if cand.join(mark).is_file() {
                return Ok(cand);
            }
        }
    }
    bail!("cannot find the flow scripts ({}) near {}: set ETCHPHASE_ROOT to the etchphase source folder", mark.display(), exe.display())
}

/// `python3 SCRIPT` for a flow script, with the kit's environment: PDK_ROOT as the tool resolved
/// it, and PDK=ihp-sg13g2 whatever $PDK says (the kit's .spiceinit builds its OSDI paths from it).
/// Every flow script the tool starts is started through this.
fn flow_python(script: &Path) -> std::process::Command {
    let mut c = std::process::Command::new("python3");
    c.arg(script).env("PDK", etchphase::tech::PDK_NAME).env("PDK_ROOT", etchphase::tech::pdk_root());
    c
}

mod sys {
    unsafe extern "C" {
        pub fn signal(signum: i32, handler: usize) -> usize;
        pub fn kill(pid: i32, sig: i32) -> i32;
        pub fn flock(fd: i32, op: i32) -> i32;
    }
    pub const SIGHUP: i32 = 1;
    pub const SIGINT: i32 = 2;
    pub const SIGKILL: i32 = 9;
    pub const SIGTERM: i32 = 15;
    pub const LOCK_EX: i32 = 2;
    pub const LOCK_NB: i32 = 4;
}

/// The stop signal received (SIGTERM, SIGINT, SIGHUP), or 0.
static STOP_SIG: AtomicI32 = AtomicI32::new(0);

extern "C" fn on_stop_signal(sig: i32) {
    STOP_SIG.store(sig, Ordering::SeqCst);
}

/// From here on a stop signal is recorded instead of ending the process at once: it is passed
/// on to the running flow script's process group (the script and everything it started) and
/// etchphase exits 128 + signal once they have stopped.
fn catch_stop_signals() {
    for s in [sys::SIGHUP, sys::SIGINT, sys::SIGTERM] {
        unsafe {
            sys::signal(s, on_stop_signal as extern "C" fn(i32) as usize);
        }
    }
}

/// Exit now if a stop signal came (between steps, with no child running).
fn check_stop() -> Result<()> {
    match STOP_SIG.load(Ordering::SeqCst) {
        0 => Ok(()),
        s => Err(Quiet((128 + s) as u8).into()),
    }
}

/// Run a flow script in its own process group, passing stop signals on to the whole group.
/// -> its exit code (128 + signal when a signal ended it).
fn run_child(mut cmd: std::process::Command, what: &str) -> Result<i32> {
    use std::os::unix::process::{CommandExt, ExitStatusExt};
    check_stop()?;
    cmd.process_group(0);
    let mut child = cmd.spawn().with_context(|| format!("cannot start {what}"))?;
    let pgid = child.id() as i32;
    let mut forwarded: Option<(i32, Instant)> = None;
    loop {
        if let Some(st) = child.try_wait().with_context(|| format!("waiting for {what}"))? {
            let s = STOP_SIG.load(Ordering::SeqCst);
            if s != 0 {
                // Whatever the script's own code, a stopped run exits as stopped.
                return Ok(128 + s);
            }
            return Ok(st.code().unwrap_or_else(|| 128 + st.signal().unwrap_or(0)));
        }
        let s = STOP_SIG.load(Ordering::SeqCst);
        match forwarded {
            None if s != 0 => {
                unsafe { sys::kill(-pgid, s) };
                forwarded = Some((s, Instant::now()));
            }
            Some((_, t)) if t.elapsed() > Duration::from_secs(20) => {
                unsafe { sys::kill(-pgid, sys::SIGKILL) };
                forwarded = Some((sys::SIGKILL, Instant::now()));
            }
            _ => {}
        }
        std::thread::sleep(Duration::from_millis(50));
    }
}

/// A program on PATH?
fn on_path(prog: &str) -> bool {
    std::env::var_os("PATH").is_some_and(|p| std::env::split_paths(&p).any(|d| d.join(prog).is_file()))
}

/// An exclusive lock on a folder (flock on the folder itself; the kernel drops it when the
/// process ends). Waits for another holder, still answering stop signals.
/// (The open folder holds the lock until it is dropped.)
struct DirLock(#[allow(dead_code)] std::fs::File);
impl DirLock {
    fn take(dir: &Path, waiting: &str) -> Result<DirLock> {
        use std::os::fd::AsRawFd;
        let f = std::fs::File::open(dir).with_context(|| format!("cannot open {}", dir.display()))?;
        let mut told = false;
        while unsafe { sys::flock(f.as_raw_fd(), sys::LOCK_EX | sys::LOCK_NB) } != 0 {
            if !told {
                esay!("{waiting}");
                told = true;
            }
            check_stop()?;
            std::thread::sleep(Duration::from_millis(200));
        }
        Ok(DirLock(f))
    }
}

/// A placed block's files: the used cells' GDS and LEF (for the merge and the router), the
/// construction GDS, DEF, CDL and Verilog. Every view in memory first (an error leaves nothing
/// written), then the files; one summary line on stdout (flow/chain/run.py reads it).
fn write_block(mut lib: Library, ch: etchphase::block::BlockOut, out: &Path, t: Instant, progress: &mut dyn FnMut(&str)) -> Result<bool> {
    let n = ch.name.clone();
    let stamp = gds::Stamp::from_env()?;
    let mut files: Vec<(String, Vec<u8>)> = vec![];
    let mut cells_lib = Library::default();
    for u in &ch.used_cells {
        cells_lib.add(lib.get(u).unwrap().clone());
    }
    let mut holder = Cell::new("chain_cells", 0, 0, "x");
    for (i, u) in ch.used_cells.iter().enumerate() {
        holder.instance(u, &format!("c{i}"), etchphase::geom::Transform::IDENTITY);
    }
    cells_lib.add(holder);
    files.push(("chain_cells.gds".into(), gds::write_library(&cells_lib, "chain_cells", "etchphase", stamp)?));
    let lefs: Vec<&Cell> = ch.used_cells.iter().map(|u| lib.get(u).unwrap()).collect();
    files.push(("chain_cells.lef".into(), lef::library_text(&lefs)?.into_bytes()));
    lib.add(ch.top);
    progress(&format!("{n}: GDS"));
    files.push((format!("{n}_construct.gds"), gds::write_library(&lib, &n, "etchphase", stamp)?));
    files.push((format!("{n}.def"), ch.def.text().into_bytes()));
    files.push((format!("{n}.cdl"), ch.cdl.into_bytes()));
    files.push((format!("{n}.v"), ch.verilog.into_bytes()));
    let total: usize = files.iter().map(|f| f.1.len()).sum();
    progress(&format!("{n}: writing {} files, {:.1} MB, to {}", files.len(), total as f64 / 1e6, out.display()));
    prepare_out(out)?;
    for (f, b) in &files {
        write_file(&out.join(f), b)?;
    }
    say!("{}; {} ms -> {}", ch.summary, t.elapsed().as_millis(), out.display());
    Ok(true)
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
        esay!("  damage {}: {l}", rec.cell);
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
        esay!("{}: cell {name}{how}: {x}", file.display());
    }
    Ok(v.is_empty())
}

fn write_views(lib: &Library, name: &str, cdl_text: &str, out: &Path, with_lef: bool) -> Result<()> {
    let stamp = gds::Stamp::from_env()?;
    let bytes = gds::write_library(lib, name, "etchphase", stamp)?;
    write_file(&out.join(format!("{name}.gds")), &bytes)?;
    if !cdl_text.is_empty() {
        write_file(&out.join(format!("{name}.cdl")), cdl_text.as_bytes())?;
    }
    if with_lef {
        let text = lef::library_text(&[lib.get(name).unwrap()])?;
        write_file(&out.join(format!("{name}.lef")), text.as_bytes())?;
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

const DEFAULT_FREQS: &str = "1,3,10";

/// Is the extraction of `cell` in `dir` current: its netlist names the cell, and the GDS it was
/// extracted from (ports.json's "gds") holds today's bytes and is not newer than the netlist?
fn extraction_current(dir: &Path, cell: &str, gds_bytes: &[u8]) -> bool {
    let spice = dir.join(format!("{cell}.spice"));
    let Ok(text) = std::fs::read_to_string(&spice) else { return false };
    let head = format!(".subckt {} ", cell.to_ascii_lowercase());
    if !text.lines().any(|l| (l.to_ascii_lowercase() + " ").starts_with(&head)) {
        return false;
    }
    let Ok(side) = std::fs::read_to_string(dir.join(format!("{cell}.ports.json"))) else { return false };
    let Some(src) = serde_json::from_str::<serde_json::Value>(&side).ok().and_then(|v| v.get("gds").and_then(|g| g.as_str()).map(PathBuf::from)) else {
        return false;
    };
    let mtime = |p: &Path| std::fs::metadata(p).and_then(|m| m.modified()).ok();
    std::fs::read(&src).is_ok_and(|b| b == gds_bytes) && matches!((mtime(&src), mtime(&spice)), (Some(g), Some(n)) if g <= n)
}

/// The extracted netlists `need` in `dir`, made here when missing or stale: the cells' GDS into
/// <dir>/gds, Magic extraction with its check against the CDL (flow/extract/extract.py) into a
/// staging folder, and only a clean result moves into `dir`. The folder is locked meanwhile.
fn ensure_extracted(root: &Path, dir: &Path, need: &[String]) -> Result<()> {
    let rules = Rules::from_kit()?;
    let lib = build_library(&rules)?;
    let stamp = gds::Stamp::from_env()?;
    let mut bytes = std::collections::BTreeMap::new();
    for c in need {
        if lib.get(c).is_none() {
            bail!("cell {c} is not in the library");
        }
        bytes.insert(c.clone(), gds::write_library(&lib, c, "etchphase", stamp)?);
    }
    let stale: Vec<&String> = need.iter().filter(|c| !extraction_current(dir, c, &bytes[*c])).collect();
    if stale.is_empty() {
        say!("extraction: {} cell(s) current in {}", need.len(), dir.display());
        return Ok(());
    }
    for tool in ["magic", "netgen"] {
        if !on_path(tool) {
            bail!("{tool} not found on PATH: etchphase char extracts {} with Magic (or give --no-extract)", stale.iter().map(|s| s.as_str()).collect::<Vec<_>>().join(", "));
        }
    }
    let made = CREATED.lock().unwrap().len();
    prepare_out(dir)?;
    let _lock = DirLock::take(dir, &format!("etchphase: waiting for another run extracting into {}", dir.display()))?;
    // Another run may have refreshed them while this one waited.
    let stale: Vec<&String> = stale.into_iter().filter(|c| !extraction_current(dir, c, &bytes[*c])).collect();
    if stale.is_empty() {
        return Ok(());
    }
    let gds_dir = dir.join("gds");
    std::fs::create_dir_all(&gds_dir).with_context(|| format!("cannot create {}", gds_dir.display()))?;
    for c in &stale {
        write_file(&gds_dir.join(format!("{c}.gds")), &bytes[*c])?;
    }
    let staging = dir.join(format!(".extract-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&staging);
    let names: Vec<&str> = stale.iter().map(|s| s.as_str()).collect();
    say!("extraction: {} missing or stale in {}: {}", names.len(), dir.display(), names.join(", "));
    let mut cmd = flow_python(&root.join("flow/extract/extract.py"));
    cmd.arg("--gds-dir")
        .arg(&gds_dir)
        .args(["--cells", &names.join(","), "--check", "--cdl-dir"])
        .arg(root.join("cdl"))
        .arg("--out")
        .arg(&staging);
    let rc = run_child(cmd, "python3 flow/extract/extract.py");
    let res = match rc {
        Ok(0) => names.iter().flat_map(|c| ["spice", "ports.json"].map(|ext| format!("{c}.{ext}"))).try_for_each(|f| {
            std::fs::rename(staging.join(&f), dir.join(&f)).with_context(|| format!("cannot move {f} into {}", dir.display()))
        }),
        Ok(c) if c > 128 => Err(Quiet(c as u8).into()),
        Ok(c) => Err(anyhow::anyhow!(
            "extraction of {} failed (flow/extract/extract.py exited {c}, its lines above); {} unchanged",
            names.join(", "),
            dir.display()
        )),
        Err(e) => Err(e),
    };
    let _ = std::fs::remove_dir_all(&staging);
    if res.is_ok() {
        // A good extraction stays, whatever happens to the rest of the run.
        CREATED.lock().unwrap().truncate(made);
    }
    res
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
    write_file(&out.join("cells.json"), text.as_bytes())
}

impl Cmd {
    /// Does the command read the kit (its rule data, or a flow script that runs the kit's tools)?
    /// Every one but the cell list does.
    fn reads_kit(&self) -> bool {
        !matches!(self, Cmd::Cell { list: true, .. })
    }
}

fn run(cli: Cli) -> Result<bool> {
    // A wrong or missing kit: one line naming PDK_ROOT, before any work or folder.
    if cli.cmd.reads_kit() {
        etchphase::tech::check_kit()?;
    }
    match cli.cmd {
        Cmd::Char { corner, cells, freqs, netlist, out, table, no_table, extract_dir, no_extract, functional, jobs } => {
            // The benches, the runs and the measurements are flow scripts (Python around ngspice);
            // the tool finds them, extracts what they need, and hands them the request.
            catch_stop_signals();
            let root = flow_root()?;
            let script = root.join("flow/char/char.py");
            let full = cells.is_none() && freqs == DEFAULT_FREQS && !functional;
            let table = if no_table { None } else { table.or_else(|| full.then(|| PathBuf::from("lib/char"))) };
            let mut args: Vec<std::ffi::OsString> = vec![];
            for (k, v) in [("--corner", corner.as_str()), ("--freqs", freqs.as_str()), ("--netlist", netlist.as_str()), ("--jobs", jobs.as_str())] {
                args.push(k.into());
                args.push(v.into());
            }
            args.extend(["--out".into(), out.clone().into_os_string(), "--extract-dir".into(), extract_dir.clone().into_os_string()]);
            if let Some(c) = &cells {
                args.extend(["--cells".into(), c.into()]);
            }
            if let Some(t) = &table {
                args.extend(["--table".into(), t.clone().into_os_string()]);
            }
            if functional {
                args.push("--functional".into());
            }
            let py = |extra: &[&str]| {
                let mut c = flow_python(&script);
                c.args(&args).args(extra).env("ETCHPHASE_PROG", "etchphase char");
                c
            };
            // The request checked (bad input: one line, exit 2, nothing written) and the cells it needs.
            let plan = py(&["--plan"]).stdin(std::process::Stdio::null()).output().context("cannot run python3 (flow/char/char.py)")?;
            if !plan.status.success() {
                let _ = std::io::stderr().write_all(&plan.stderr);
                return Err(Quiet(plan.status.code().unwrap_or(2).clamp(1, 255) as u8).into());
            }
            let need: Vec<String> = serde_json::from_slice::<serde_json::Value>(&plan.stdout)
                .ok()
                .and_then(|v| v.get("need").cloned())
                .and_then(|v| serde_json::from_value(v).ok())
                .ok_or_else(|| anyhow::anyhow!("flow/char/char.py --plan gave no cell list"))?;
            check_stop()?;
            if netlist == "extracted" && !no_extract {
                ensure_extracted(&root, &extract_dir, &need)?;
            }
            match &table {
                Some(t) => say!("tables: {}/<corner>.csv, each when its corner finished", t.display()),
                None if !no_table => say!("tables: not written (a partial run: give --table DIR to write them)"),
                None => {}
            }
            match run_child(py(&[]), "python3 flow/char/char.py")? {
                0 => Ok(true),
                c @ 1..=255 => Err(Quiet(c as u8).into()),
                c => bail!("flow/char/char.py ended with code {c}"),
            }
        }
        Cmd::Pcg { what, args } => {
            if what != "eq2" {
                bail!("pcg {what:?}: known: eq2");
            }
            catch_stop_signals();
            let script = flow_root()?.join("flow/pcg/eq2.py");
            let mut cmd = flow_python(&script);
            cmd.args(&args);
            match run_child(cmd, "python3 flow/pcg/eq2.py")? {
                0 => Ok(true),
                c @ 1..=255 => Err(Quiet(c as u8).into()),
                c => bail!("flow/pcg/eq2.py ended with code {c}"),
            }
        }
        Cmd::Chip { pads, seal, fault, reuse_blocks, no_fill, out } => {
            if !pads {
                bail!("chip: give --pads (the chip is built in its pad ring)");
            }
            if let Some(f) = &fault {
                if f != "swap" && f != "noseal" {
                    bail!("--fault {f:?}: swap or noseal");
                }
            }
            catch_stop_signals();
            let script = flow_root()?.join("flow/chip/chip.py");
            let exe = std::env::current_exe().context("cannot locate the etchphase executable")?;
            let mut cmd = flow_python(&script);
            cmd.arg("build").arg("--pads").arg("--out").arg(&out).arg("--bin").arg(&exe);
            if seal {
                cmd.arg("--seal");
            }
            if let Some(f) = &fault {
                cmd.arg("--fault").arg(f);
            }
            if let Some(r) = &reuse_blocks {
                cmd.arg("--reuse-blocks").arg(r);
            }
            if no_fill {
                cmd.arg("--no-fill");
            }
            match run_child(cmd, "python3 flow/chip/chip.py")? {
                0 => Ok(true),
                c @ 1..=255 => Err(Quiet(c as u8).into()),
                c => bail!("flow/chip/chip.py ended with code {c}"),
            }
        }
        Cmd::Chain { adder: Some(bits), family, fault_carry_cut, per_row, fault_stage, out, .. } => {
            if fault_stage.is_some() {
                bail!("--fault-stage: the shift register's fault; the adder's is --fault-carry-cut");
            }
            let spec = etchphase::adder::AdderSpec { bits, family, fault_carry_cut, per_row };
            etchphase::adder::check_spec(&spec)?;
            let rules = Rules::from_kit()?;
            let lib = build_library(&rules)?;
            let t = Instant::now();
            let mut progress = |m: &str| esay!("[{:.1} s] {m}", t.elapsed().as_secs_f64());
            let b = etchphase::block::build_from(&lib, &rules, &etchphase::adder::describe(&spec), &mut progress)?;
            write_block(lib, b, &out, t, &mut progress)
        }
        Cmd::Chain { stages, phases, per_row, clamp, driver, fault_stage, out, .. } => {
            if phases != 4 {
                bail!("--phases {phases}: the generator ring makes four phases");
            }
            let clamp = match clamp.as_str() {
                "gs" => "pcg_clamp_gs",
                "ref" => "pcg_clamp_ref",
                c => bail!("--clamp {c:?}: gs or ref"),
            };
            let driver = match driver.as_str() {
                "hv" => "pcg_drv_hv",
                "lv" => "pcg_drv",
                d => bail!("--driver {d:?}: hv or lv"),
            };
            let spec = etchphase::chain::ChainSpec { stages, per_row, clamp, driver, fault_stage };
            etchphase::chain::check_spec(&spec)?;
            let rules = Rules::from_kit()?;
            let mut lib = build_library(&rules)?;
            etchphase::chain::add_cells(&mut lib, &rules)?;
            let t = Instant::now();
            // Progress on stderr (stdout holds the one summary line flow/chain/run.py reads).
            let mut progress = |m: &str| esay!("[{:.1} s] {m}", t.elapsed().as_secs_f64());
            let ch = etchphase::chain::build(&lib, &rules, &spec, &mut progress)?;
            write_block(lib, ch, &out, t, &mut progress)
        }
        Cmd::Rules => {
            let r = Rules::from_kit()?;
            say!("# rule values from {}", r.source.display());
            for name in etchphase::tech::USED_RULES {
                say!("{name:10} {}", r.raw(name)?);
            }
            Ok(true)
        }
        Cmd::Cell { name, all, list, out, damage, dump_shapes } => {
            if list {
                for c in cells::CELLS {
                    say!("{:16} {:9} {}", c.name, c.family, c.summary);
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
            let mut lib = build_library(&rules)?;
            if let Some(rp) = &damage {
                apply_damage(&mut lib, &rules, rp)?;
            }
            prepare_out(&out)?;
            let mut clean = true;
            let t_all = Instant::now();
            for (k, n) in names.iter().enumerate() {
                let t = Instant::now();
                let def = cells::find(n).unwrap();
                let ok = own_check(&lib, n, &rules, &out.join(format!("{n}.gds")))?;
                write_views(&lib, n, def.cdl, &out, true)?;
                if dump_shapes {
                    write_file(&out.join(format!("{n}.shapes.json")), shapes_json(lib.get(n).unwrap()).as_bytes())?;
                }
                let c = lib.get(n).unwrap();
                say!(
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
                say!("{} cells in {} ms -> {}", names.len(), t_all.elapsed().as_millis(), out.display());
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
            let mut lib = build_library(&rules)?;
            let t = Instant::now();
            let (top, summary) = assembly::array(&lib, ARRAY_NAME, &names, cols, rows, ARRAY_ROW_MAX)?;
            lib.add(top);
            prepare_out(&out)?;
            write_views(&lib, ARRAY_NAME, "", &out, false)?;
            say!("{summary}; {} ms -> {}", t.elapsed().as_millis(), out.join(format!("{ARRAY_NAME}.gds")).display());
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
                    esay!("{}: cell {n} in {top}: {x}", out.join(format!("{top}.gds")).display());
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
            write_file(&out.join("targets.json"), text.as_bytes())?;
            say!("{} sign-off targets -> {} ({summary})", targets.len(), out.display());
            Ok(clean)
        }
        Cmd::Row { cells: cs, name, out, damage } => {
            let rules = Rules::from_kit()?;
            rules.require(etchphase::tech::USED_RULES)?;
            let mut lib = build_library(&rules)?;
            if let Some(rp) = &damage {
                apply_damage(&mut lib, &rules, rp)?;
            }
            if lib.get(&name).is_some() {
                bail!("row name {name:?} is already a cell name");
            }
            let (top, cdl_text) = assembly::row(&lib, &name, &cs)?;
            lib.add(top);
            prepare_out(&out)?;
            let ok = own_check(&lib, &name, &rules, &out.join(format!("{name}.gds")))?;
            write_views(&lib, &name, &cdl_text, &out, false)?;
            say!("{name}: {} cells, own check {} -> {}", cs.len(), if ok { "clean" } else { "FAILED" }, out.display());
            Ok(ok)
        }
    }
}
