mod cdl;
mod draw;
mod model;
mod problem;
mod route;
mod rules;
mod template;

use std::path::{Path, PathBuf};
use std::process::Command;

const USAGE: &str = "\
usage: domino STAGE CELL... [--kit KIT] [--rlimit N] [--min-sites N] [--cells DIR] [--build DIR]
  STAGE is parse, model, solve, draw or build (all four in turn).
  CELL is a folder name under cells/, or 'all'.
  CELL is read from DIR/CELL (default cells/) and its stages go to build/CELL.
  The kit is read from $PDK_ROOT, which must be set; the kit name defaults to ihp-sg13g2.";

#[derive(Clone)]
struct Options {
    kit: String,
    pdk_root: Option<PathBuf>,
    rlimit: Option<u64>,
    min_sites: Option<u64>,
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
    let mut options = Options {
        kit: "ihp-sg13g2".into(),
        pdk_root: std::env::var_os("PDK_ROOT").filter(|path| !path.is_empty()).map(PathBuf::from),
        rlimit: None,
        min_sites: None,
        cells: PathBuf::from("cells"),
        build: PathBuf::from("build"),
    };
    let mut iter = args.iter();
    while let Some(arg) = iter.next() {
        match arg.as_str() {
            "--kit" => options.kit = iter.next().ok_or("--kit needs a value")?.clone(),
            "--rlimit" => {
                let value = iter.next().ok_or("--rlimit needs a value")?;
                options.rlimit = Some(value.parse().map_err(|_| format!("--rlimit {value} is not a count"))?);
            }
            "--min-sites" => {
                let value = iter.next().ok_or("--min-sites needs a value")?;
                options.min_sites = Some(value.parse().map_err(|_| format!("--min-sites {value} is not a count"))?);
            }
            "--cells" => options.cells = PathBuf::from(iter.next().ok_or("--cells needs a value")?),
            "--build" => options.build = PathBuf::from(iter.next().ok_or("--build needs a value")?),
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
    let stage = positional[0].as_str();
    let mut cells: Vec<String> = positional[1..].to_vec();
    if cells == ["all"] {
        cells = all_cells(&options.cells)?;
    }
    for cell in &cells {
        match stage {
            "build" => build(cell, &options)?,
            "parse" | "model" | "solve" | "draw" => run_stage(stage, cell, &options).map_err(|e| format!("{cell}: {stage}: {e}"))?,
            _ => return Err(format!("unknown stage '{stage}'\n{USAGE}")),
        }
    }
    Ok(())
}

/// The kit's folder, which parse and draw need and model and solve do not.
fn pdk_root(options: &Options) -> Result<&Path, String> {
    options.pdk_root.as_deref().ok_or_else(|| "PDK_ROOT is not set; it must name the folder that holds the kit".into())
}

/// Placements tried per cell before the build fails. A placement that the router cannot
/// complete is excluded and the model solved again, so the proven optimum holds among the
/// placements that route.
const PLACEMENT_TRIES: usize = 24;

/// Placements tried at one width before the build asks the solver for a cell one site wider.
const WIDTH_TRIES: usize = 4;

fn build(cell: &str, options: &Options) -> Result<(), String> {
    for step in ["parse", "model"] {
        run_stage(step, cell, options).map_err(|e| format!("{cell}: {step}: {e}"))?;
    }
    let blocked_path = options.build.join(cell).join("blocked.json");
    let mut blocked: Vec<serde_json::Value> = Vec::new();
    write_json(&blocked_path, &blocked)?;
    let mut options = options.clone();
    let mut failed_at_width = 0;
    let mut last = String::new();
    for _ in 0..PLACEMENT_TRIES {
        run_stage("solve", cell, &options).map_err(|e| format!("{cell}: solve: {e}"))?;
        match run_stage("draw", cell, &options) {
            Ok(()) => return Ok(()),
            Err(e) if e.starts_with("routing: ") => {
                let solution: serde_json::Value = read_json(&options.build.join(cell).join("solution.json"))?;
                blocked.push(solution["values"].clone());
                write_json(&blocked_path, &blocked)?;
                eprintln!("{cell}: placement at {} sites did not route: {}", solution["values"]["sites"], &e["routing: ".len()..]);
                failed_at_width += 1;
                if failed_at_width == WIDTH_TRIES {
                    let sites = solution["values"]["sites"].as_u64().ok_or("solution has no sites")?;
                    options.min_sites = Some(sites + 1);
                    failed_at_width = 0;
                }
                last = e;
            }
            Err(e) => return Err(format!("{cell}: draw: {e}")),
        }
    }
    Err(format!("{cell}: draw: no placement routed in {PLACEMENT_TRIES} tries; last {last}"))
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

fn run_stage(stage: &str, cell: &str, options: &Options) -> Result<(), String> {
    let dir = options.build.join(cell);
    std::fs::create_dir_all(&dir).map_err(|e| format!("{}: {e}", dir.display()))?;
    let problem_path = dir.join("problem.json");
    let model_path = dir.join("model.smt2");
    let solution_path = dir.join("solution.json");
    match stage {
        "parse" => {
            let rules = rules::Rules::load(pdk_root(options)?, &options.kit)?;
            let template = template::Template::load(Path::new("template/sg13g2.toml"))?;
            let geometry = problem::Geometry::derive(&rules, &template)?;
            let cdl_path = options.cells.join(cell).join(format!("{cell}.cdl"));
            let subckt = cdl::read(&cdl_path).map_err(|e| e.to_string())?;
            if subckt.name != cell {
                return Err(format!("{} holds subcircuit {}, not {}", cdl_path.display(), subckt.name, cell));
            }
            let description = problem::CellDescription::load(&options.cells.join(cell).join("cell.toml"))?;
            let problem = problem::build(&subckt, &description, &options.kit, geometry)?;
            write_json(&problem_path, &problem)
        }
        "model" => {
            let problem: problem::Problem = read_json(&problem_path)?;
            let text = model::write(&problem);
            std::fs::write(&model_path, text).map_err(|e| format!("{}: {e}", model_path.display()))
        }
        "solve" => {
            let python = std::env::var("DOMINO_PYTHON").unwrap_or_else(|_| {
                if Path::new(".venv/bin/python").exists() { ".venv/bin/python".into() } else { "python3".into() }
            });
            let mut command = Command::new(&python);
            command.arg("solve/z3_bridge.py").arg(&model_path).arg(&solution_path).arg("--cell").arg(cell);
            let blocked = dir.join("blocked.json");
            if blocked.exists() {
                command.arg("--blocked").arg(&blocked);
            }
            if let Some(rlimit) = options.rlimit {
                command.arg("--rlimit").arg(rlimit.to_string());
            }
            if let Some(sites) = options.min_sites {
                command.arg("--min-sites").arg(sites.to_string());
            }
            let _ = std::fs::remove_file(&solution_path);
            let status = command.status().map_err(|e| format!("cannot run {python}: {e}"))?;
            if !status.success() {
                return Err("the solver did not decide the model".into());
            }
            Ok(())
        }
        "draw" => {
            let rules = rules::Rules::load(pdk_root(options)?, &options.kit)?;
            let template = template::Template::load(Path::new("template/sg13g2.toml"))?;
            let problem: problem::Problem = read_json(&problem_path)?;
            let solution: serde_json::Value = read_json(&solution_path)?;
            let placement = route::Placement::from_solution(&problem, &solution)?;
            let routed = route::route(&problem, &placement).map_err(|e| format!("routing: {e}"))?;
            let report = serde_json::json!({
                "layers": if routed.metal2 { "Metal1 and Metal2" } else { "Metal1" },
                "passes": routed.passes,
                "access": routed.access,
                "metal2_nm2": routed.metal2_areas(),
            });
            write_json(&dir.join("route.json"), &report)?;
            let layout = draw::Layout::build(&problem, &template, &placement, &routed)?;
            let (gds, lef) = (options.build.join("gds"), options.build.join("lef"));
            for dir in [&gds, &lef] {
                std::fs::create_dir_all(dir).map_err(|e| format!("{}: {e}", dir.display()))?;
            }
            layout.write_gds(&rules, &gds.join(format!("{cell}.gds")))?;
            layout.write_lef(&template, &lef.join(format!("{cell}.lef")))
        }
        _ => Err(format!("unknown stage {stage}")),
    }
}

fn write_json<T: serde::Serialize>(path: &Path, value: &T) -> Result<(), String> {
    let text = serde_json::to_string_pretty(value).map_err(|e| e.to_string())?;
    std::fs::write(path, text + "\n").map_err(|e| format!("{}: {e}", path.display()))
}

fn read_json<T: serde::de::DeserializeOwned>(path: &Path) -> Result<T, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    serde_json::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unset_pdk_root_is_refused() {
        let mut options = Options {
            kit: "ihp-sg13g2".into(),
            pdk_root: None,
            rlimit: None,
            min_sites: None,
            cells: PathBuf::from("cells"),
            build: PathBuf::from("build"),
        };
        let err = pdk_root(&options).unwrap_err();
        assert!(err.starts_with("PDK_ROOT is not set"), "{err}");
        options.pdk_root = Some(PathBuf::from("kits"));
        assert_eq!(pdk_root(&options).unwrap(), Path::new("kits"));
    }
}
