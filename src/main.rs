mod cdl;
mod char;
mod datasheet;
mod draw;
mod liberty;
mod liberty_read;
mod logic;
mod model;
mod problem;
mod realise;
mod rules;
mod shapes;
mod template;
mod tracks;
mod verilog;

use std::path::{Path, PathBuf};
use std::process::Command;

const USAGE: &str = "\
usage: domino STAGE CELL... [--kit KIT] [--rlimit N] [--min-sites N] [--root DIR] [--cells DIR] [--build DIR]
       domino char CELL... [--corner NAME]... [--jobs N] [--max-step-ps N] [--root DIR] [--cells DIR] [--build DIR]
       domino verilog CELL... [--lib FILE] [--root DIR] [--cells DIR]
       domino datasheet CELL... [--spec FILE] [--spec-rows FILE] [--out DIR] [--root DIR] [--cells DIR] [--build DIR]
  STAGE is parse, model, solve, draw or build (all four in turn).
  char characterises the netlists in BUILD/extracted into BUILD/lib/domino_CORNER.lib, at every
  corner unless --corner names some, with at most N ngspice processes (default: one a core).
  verilog writes DIR/CELL/CELL.v from cell.toml and the typical Liberty (default
  ROOT/lib/domino_typ_1p20V_25C.lib).
  datasheet writes DIR/CELL.md and DIR/CELL_clk_z.svg (default ROOT/doc/datasheets) from cell.toml, the
  CDL, ROOT/lef, ROOT/lib and the specification table of the last signoff run (default
  BUILD/signoff/domino/spec/table.md), whose rows are those of ROOT/signoff/domino.limits.toml.
  CELL is a folder name under cells/, or 'all'.
  The project root holds template/ and solve/; by default it is the nearest folder above the
  executable that holds template/sg13g2.toml. CELL is read from DIR/CELL (default ROOT/cells)
  and its stages go to DIR/CELL (default ROOT/build).
  The kit is read from $PDK_ROOT, which must be set; the kit name defaults to ihp-sg13g2.";

/// The stages in order. Each one's output is the next one's input.
const STAGES: [&str; 4] = ["parse", "model", "solve", "draw"];

/// The file by which the project root is recognised.
const TEMPLATE: &str = "template/sg13g2.toml";

#[derive(Clone)]
struct Options {
    kit: String,
    pdk_root: Option<PathBuf>,
    rlimit: Option<u64>,
    min_sites: Option<u64>,
    root: PathBuf,
    cells: PathBuf,
    build: PathBuf,
}

fn main() {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => {}
        Err(message) => {
            eprintln!("domino: {message}");
            std::process::exit(1);
        }
    }
}

fn run(args: &[String]) -> Result<(), String> {
    let mut positional = Vec::new();
    let mut root = None;
    let mut cells = None;
    let mut build_folder = None;
    let mut lib = None;
    let mut spec_table = None;
    let mut spec_rows = None;
    let mut out = None;
    let mut options = Options {
        kit: "ihp-sg13g2".into(),
        pdk_root: std::env::var_os("PDK_ROOT").filter(|path| !path.is_empty()).map(PathBuf::from),
        rlimit: None,
        min_sites: None,
        root: PathBuf::new(),
        cells: PathBuf::new(),
        build: PathBuf::new(),
    };
    let mut corners = Vec::new();
    let mut jobs = None;
    let mut step_cap_ns = char::STEP_CAP_NS;
    let mut iter = args.iter();
    while let Some(arg) = iter.next() {
        match arg.as_str() {
            "--corner" => corners.push(iter.next().ok_or("--corner needs a value")?.clone()),
            "--jobs" => {
                let value = iter.next().ok_or("--jobs needs a value")?;
                jobs = Some(value.parse::<usize>().ok().filter(|n| *n > 0).ok_or_else(|| format!("--jobs {value} is not a count"))?);
            }
            "--max-step-ps" => {
                let value = iter.next().ok_or("--max-step-ps needs a value")?;
                let ps = value.parse::<f64>().ok().filter(|ps| *ps > 0.0).ok_or_else(|| format!("--max-step-ps {value} is not a time"))?;
                step_cap_ns = ps / 1000.0;
            }
            "--kit" => options.kit = iter.next().ok_or("--kit needs a value")?.clone(),
            "--rlimit" => {
                let value = iter.next().ok_or("--rlimit needs a value")?;
                options.rlimit = Some(value.parse().map_err(|_| format!("--rlimit {value} is not a count"))?);
            }
            "--min-sites" => {
                let value = iter.next().ok_or("--min-sites needs a value")?;
                options.min_sites = Some(value.parse().map_err(|_| format!("--min-sites {value} is not a count"))?);
            }
            "--root" => root = Some(PathBuf::from(iter.next().ok_or("--root needs a value")?)),
            "--cells" => cells = Some(PathBuf::from(iter.next().ok_or("--cells needs a value")?)),
            "--build" => build_folder = Some(PathBuf::from(iter.next().ok_or("--build needs a value")?)),
            "--lib" => lib = Some(PathBuf::from(iter.next().ok_or("--lib needs a value")?)),
            "--spec" => spec_table = Some(PathBuf::from(iter.next().ok_or("--spec needs a value")?)),
            "--spec-rows" => spec_rows = Some(PathBuf::from(iter.next().ok_or("--spec-rows needs a value")?)),
            "--out" => out = Some(PathBuf::from(iter.next().ok_or("--out needs a value")?)),
            "-h" | "--help" => {
                println!("{USAGE}");
                return Ok(());
            }
            _ => positional.push(arg.clone()),
        }
    }
    if positional.len() < 2 {
        return Err(USAGE.into());
    }
    options.root = match root {
        Some(root) if root.join(TEMPLATE).is_file() => root,
        Some(root) => return Err(format!("--root {} holds no {TEMPLATE}", root.display())),
        None => {
            let executable = std::env::current_exe().map_err(|e| format!("cannot locate the executable: {e}"))?;
            project_root(&executable)?
        }
    };
    options.cells = cells.unwrap_or_else(|| options.root.join("cells"));
    options.build = build_folder.unwrap_or_else(|| options.root.join("build"));
    let lib = lib.unwrap_or_else(|| options.root.join("lib/domino_typ_1p20V_25C.lib"));
    let stage = positional[0].as_str();
    let mut cells: Vec<String> = positional[1..].to_vec();
    if cells == ["all"] {
        cells = all_cells(&options.cells)?;
    }
    if stage == "char" {
        let mut chosen = Vec::new();
        for name in &corners {
            chosen.push(char::CORNERS.iter().find(|c| c.name == name).ok_or_else(|| {
                let known: Vec<&str> = char::CORNERS.iter().map(|c| c.name).collect();
                format!("unknown corner '{name}'; the corners are {}", known.join(", "))
            })?);
        }
        if chosen.is_empty() {
            chosen = char::CORNERS.iter().collect();
        }
        let cores = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
        let char_options = char::Options {
            root: options.root.clone(),
            cells: options.cells.clone(),
            build: options.build.clone(),
            pdk_root: pdk_root(&options)?.to_path_buf(),
            corners: chosen,
            jobs: jobs.unwrap_or(cores),
            step_cap_ns,
        };
        return char::run(&cells, &char_options);
    }
    for cell in &cells {
        match stage {
            "build" => build(cell, &options)?,
            "parse" | "model" | "solve" | "draw" => run_stage(stage, cell, &options).map_err(|e| format!("{cell}: {stage}: {e}"))?,
            "verilog" => verilog::run(cell, &options.cells, &lib).map_err(|e| format!("{cell}: verilog: {e}"))?,
            "datasheet" => {
                let sources = datasheet::Sources {
                    root: options.root.clone(),
                    cells: options.cells.clone(),
                    spec_table: spec_table.clone().unwrap_or_else(|| options.build.join("signoff/domino/spec/table.md")),
                    spec_rows: spec_rows.clone().unwrap_or_else(|| options.root.join("signoff/domino.limits.toml")),
                    out: out.clone().unwrap_or_else(|| options.root.join("doc/datasheets")),
                };
                datasheet::run(cell, &sources).map_err(|e| format!("{cell}: datasheet: {e}"))?
            }
            _ => return Err(format!("unknown stage '{stage}'\n{USAGE}")),
        }
    }
    Ok(())
}

/// The nearest folder above the executable that holds the row template.
fn project_root(executable: &Path) -> Result<PathBuf, String> {
    executable
        .ancestors()
        .skip(1)
        .find(|folder| folder.join(TEMPLATE).is_file())
        .map(Path::to_path_buf)
        .ok_or_else(|| format!("no folder above {} holds {TEMPLATE}; name the project root with --root", executable.display()))
}

/// The kit's folder, which parse and draw need and model and solve do not.
fn pdk_root(options: &Options) -> Result<&Path, String> {
    options.pdk_root.as_deref().ok_or_else(|| "PDK_ROOT is not set; it must name the folder that holds the kit".into())
}

/// Runs every stage of one cell and reports its width beside its floor, the solver's largest
/// check and the time taken.
fn build(cell: &str, options: &Options) -> Result<(), String> {
    let start = std::time::Instant::now();
    for stage in STAGES {
        run_stage(stage, cell, options).map_err(|e| format!("{cell}: {stage}: {e}"))?;
    }
    let report: serde_json::Value = read_json(&options.build.join(cell).join("report.json"))?;
    println!(
        "{cell}: {} sites, floor {} sites; {} Metal2 risers; z3 {} units at most a check; {:.1} s",
        report["sites"],
        report["floor_sites"],
        report["metal2_risers"],
        report["largest_check"],
        start.elapsed().as_secs_f64()
    );
    Ok(())
}

fn all_cells(dir: &Path) -> Result<Vec<String>, String> {
    let mut cells = Vec::new();
    for entry in std::fs::read_dir(dir).map_err(|e| format!("{}: {e}", dir.display()))? {
        let entry = entry.map_err(|e| e.to_string())?;
        if entry.path().join("cell.toml").exists() {
            cells.push(entry.file_name().to_string_lossy().into_owned());
        }
    }
    cells.sort();
    Ok(cells)
}

/// The files that a stage writes.
fn outputs(stage: &str, cell: &str, options: &Options) -> Vec<PathBuf> {
    let dir = options.build.join(cell);
    match stage {
        "parse" => vec![dir.join("problem.json")],
        "model" => vec![dir.join("model.smt2")],
        "solve" => vec![dir.join("solution.json")],
        "draw" => vec![
            dir.join("report.json"),
            options.build.join("gds").join(format!("{cell}.gds")),
            options.build.join("lef").join(format!("{cell}.lef")),
        ],
        _ => Vec::new(),
    }
}

/// Removes the output of a stage and of every stage after it, so that no view outlives the
/// inputs it was made from.
fn clear_from(stage: &str, cell: &str, options: &Options) -> Result<(), String> {
    let first = STAGES.iter().position(|s| *s == stage).ok_or_else(|| format!("unknown stage {stage}"))?;
    for later in &STAGES[first..] {
        for path in outputs(later, cell, options) {
            match std::fs::remove_file(&path) {
                Ok(()) => {}
                Err(e) if e.kind() == std::io::ErrorKind::NotFound => {}
                Err(e) => return Err(format!("{}: {e}", path.display())),
            }
        }
    }
    Ok(())
}

/// Runs one stage on a clean slate. A stage that fails leaves none of its own or later output.
fn run_stage(stage: &str, cell: &str, options: &Options) -> Result<(), String> {
    clear_from(stage, cell, options)?;
    let result = stage_work(stage, cell, options);
    if result.is_err() {
        clear_from(stage, cell, options)?;
    }
    result
}

fn stage_work(stage: &str, cell: &str, options: &Options) -> Result<(), String> {
    let dir = options.build.join(cell);
    let problem_path = dir.join("problem.json");
    let model_path = dir.join("model.smt2");
    let solution_path = dir.join("solution.json");
    let template_path = options.root.join(TEMPLATE);
    match stage {
        "parse" => {
            let cdl_path = options.cells.join(cell).join(format!("{cell}.cdl"));
            let subckt = cdl::read(&cdl_path).map_err(|e| e.to_string())?;
            if subckt.name != cell {
                return Err(format!("{} holds subcircuit {}, not {}", cdl_path.display(), subckt.name, cell));
            }
            let description = problem::CellDescription::load(&options.cells.join(cell).join("cell.toml"))?;
            let rules = rules::Rules::load(pdk_root(options)?, &options.kit)?;
            let template = template::Template::load(&template_path)?;
            let geometry = problem::Geometry::derive(&rules, &template)?;
            let problem = problem::build(&subckt, &description, &options.kit, geometry)?;
            write_json(&problem_path, &problem)
        }
        "model" => {
            let problem: problem::Problem = read_json(&problem_path)?;
            write_atomic(&model_path, |path| std::fs::write(path, model::write(&problem)).map_err(|e| e.to_string()))
        }
        "solve" => {
            let venv = options.root.join(".venv/bin/python");
            let python = std::env::var_os("DOMINO_PYTHON")
                .map(PathBuf::from)
                .unwrap_or_else(|| if venv.exists() { venv } else { PathBuf::from("python3") });
            let bridge = options.root.join("solve/z3_bridge.py");
            write_atomic(&solution_path, |partial| {
                let mut command = Command::new(&python);
                command.arg(&bridge).arg(&model_path).arg(partial).arg("--cell").arg(cell);
                if let Some(rlimit) = options.rlimit {
                    command.arg("--rlimit").arg(rlimit.to_string());
                }
                if let Some(sites) = options.min_sites {
                    command.arg("--min-sites").arg(sites.to_string());
                }
                let status = command.status().map_err(|e| format!("cannot run {}: {e}", python.display()))?;
                if !status.success() {
                    return Err("the solver did not decide the model".into());
                }
                Ok(())
            })
        }
        "draw" => {
            let rules = rules::Rules::load(pdk_root(options)?, &options.kit)?;
            let template = template::Template::load(&template_path)?;
            let problem: problem::Problem = read_json(&problem_path)?;
            let solution: serde_json::Value = read_json(&solution_path)?;
            let solved = realise::Solved::read(&problem, &solution).map_err(|e| format!("{}: {e}", solution_path.display()))?;
            let drawn = realise::draw(&problem, &solved)?;
            let largest = solution["checks"].as_array().and_then(|checks| checks.iter().filter_map(|c| c["rlimit_used"].as_u64()).max());
            let report = serde_json::json!({
                "sites": solved.sites,
                "slots": solved.slots,
                "floor_sites": problem.lower_bound_sites,
                "floor_slots": problem.lower_bound_slots,
                "row_bound_slots": problem.row_bound_slots,
                "pad_bound_slots": problem.pad_bound_slots,
                "metal2_risers": solved.risers.len(),
                "largest_check": largest,
                "access": drawn.access,
                "metal2_nm2": drawn.metal2_areas(),
            });
            write_json(&dir.join("report.json"), &report)?;
            let layout = draw::Layout::build(&problem, &template, &solved, &drawn)?;
            let views = outputs("draw", cell, options);
            write_atomic(&views[1], |path| layout.write_gds(&rules, path))?;
            write_atomic(&views[2], |path| layout.write_lef(&template, path))
        }
        _ => Err(format!("unknown stage {stage}")),
    }
}

/// Writes a file under a temporary name beside it and renames it once complete, so that a
/// reader never sees half a file. The folder is made here, not before, so that a stage that
/// fails early leaves no empty folder.
fn write_atomic(path: &Path, write: impl FnOnce(&Path) -> Result<(), String>) -> Result<(), String> {
    let folder = path.parent().ok_or_else(|| format!("{} has no folder", path.display()))?;
    std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    let name = path.file_name().ok_or_else(|| format!("{} has no file name", path.display()))?;
    let partial = folder.join(format!("{}.partial", name.to_string_lossy()));
    let result = write(&partial).and_then(|()| std::fs::rename(&partial, path).map_err(|e| format!("{}: {e}", path.display())));
    if result.is_err() {
        let _ = std::fs::remove_file(&partial);
    }
    result
}

fn write_json<T: serde::Serialize>(path: &Path, value: &T) -> Result<(), String> {
    let text = serde_json::to_string_pretty(value).map_err(|e| e.to_string())?;
    write_atomic(path, |partial| std::fs::write(partial, text + "\n").map_err(|e| format!("{}: {e}", partial.display())))
}

fn read_json<T: serde::de::DeserializeOwned>(path: &Path) -> Result<T, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    serde_json::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn options(build: &Path) -> Options {
        Options {
            kit: "ihp-sg13g2".into(),
            pdk_root: None,
            rlimit: None,
            min_sites: None,
            root: PathBuf::from("."),
            cells: PathBuf::from("cells"),
            build: build.to_path_buf(),
        }
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("domino-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        folder
    }

    #[test]
    fn unset_pdk_root_is_refused() {
        let mut options = options(Path::new("build"));
        let err = pdk_root(&options).unwrap_err();
        assert!(err.starts_with("PDK_ROOT is not set"), "{err}");
        options.pdk_root = Some(PathBuf::from("kits"));
        assert_eq!(pdk_root(&options).unwrap(), Path::new("kits"));
    }

    #[test]
    fn root_is_the_nearest_folder_with_the_template() {
        let folder = scratch("root");
        let executable = folder.join("target/release/domino");
        std::fs::create_dir_all(executable.parent().unwrap()).unwrap();
        let err = project_root(&executable).unwrap_err();
        assert!(err.ends_with("name the project root with --root"), "{err}");

        std::fs::create_dir_all(folder.join("template")).unwrap();
        std::fs::write(folder.join(TEMPLATE), "").unwrap();
        assert_eq!(project_root(&executable).unwrap(), folder);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_stage_clears_its_own_and_later_output_only() {
        let build = scratch("clear");
        let options = options(&build);
        let all: Vec<PathBuf> = STAGES.iter().flat_map(|s| outputs(s, "cell", &options)).collect();
        for path in &all {
            std::fs::create_dir_all(path.parent().unwrap()).unwrap();
            std::fs::write(path, "old").unwrap();
        }
        clear_from("solve", "cell", &options).unwrap();
        let kept: Vec<&PathBuf> = all.iter().filter(|p| p.exists()).collect();
        assert_eq!(kept, [&build.join("cell/problem.json"), &build.join("cell/model.smt2")]);

        // A failing stage leaves the earlier output alone and nothing of its own.
        let err = run_stage("model", "cell", &options).unwrap_err();
        assert!(err.contains("problem.json"), "{err}");
        assert!(build.join("cell/problem.json").exists());
        assert!(!build.join("cell/model.smt2").exists());
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn a_failed_write_leaves_no_file() {
        let folder = scratch("atomic");
        let path = folder.join("out/view.lef");
        let err = write_atomic(&path, |partial| {
            std::fs::write(partial, "half").unwrap();
            Err("stopped".into())
        });
        assert_eq!(err.unwrap_err(), "stopped");
        assert_eq!(std::fs::read_dir(folder.join("out")).unwrap().count(), 0);

        write_atomic(&path, |partial| std::fs::write(partial, "whole").map_err(|e| e.to_string())).unwrap();
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "whole");
        assert_eq!(std::fs::read_dir(folder.join("out")).unwrap().count(), 1);
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
