use crate::cdl;
use crate::liberty::{self, CellTables, ClockArcs, Constraint, InputArc, PinPower, Table};
use crate::logic::Expr;
use std::collections::{BTreeMap, VecDeque};
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::sync::atomic::{AtomicBool, Ordering};
use std::sync::Mutex;

pub struct Corner {
    pub name: &'static str,
    pub section: &'static str,
    pub vdd: f64,
    pub temp: f64,
}

pub const CORNERS: [Corner; 2] = [
    Corner { name: "typ_1p20V_25C", section: "mos_tt", vdd: 1.2, temp: 25.0 },
    Corner { name: "slow_1p08V_125C", section: "mos_ss", vdd: 1.08, temp: 125.0 },
];

/// Index of the delay and energy tables: input or CLK slew (ns) by Z load (pF). The points are
/// the kit's own, five of its seven, so that our tables and the kit's meet on a common grid.
pub const SLEWS: [f64; 5] = [0.0186, 0.0966, 0.3294, 1.263, 2.5074];
pub const LOADS: [f64; 5] = [0.001, 0.0234, 0.0648, 0.18, 0.3];

/// Index of the constraint tables: input slew by CLK slew (ns). The keeper's gate is Z, so both
/// constraints move with the Z load. Each entry is searched at every load of LOADS, and the
/// Liberty takes the greatest, which a light load sets for the setup and a heavy one for the hold.
pub const CONSTRAINT_SLEWS: [f64; 2] = [0.0186, 0.3294];

/// Liberty slews run from 20 % to 80 % of the swing, and each source is a straight ramp, so its
/// whole edge takes the slew over this share.
pub const SLEW_SHARE: f64 = 0.6;

/// Setup holds while Z stays below this share of VDD; hold holds once Z ends above the other.
const SETUP_Z_LIMIT: f64 = 0.1;
const HOLD_Z_LIMIT: f64 = 0.9;

/// The first constraint point searches a wide bracket in enough steps for 1 ps. Its upper edge
/// grows with the Z load, since a heavy load holds the keeper on for longer and so lengthens the
/// hold. The other points start from the point beside them, and their bracket widens with the
/// change of ramp.
const FIRST_BRACKET_NS: (f64, f64) = (-0.5, 0.5);
const BRACKET_NS_PER_PF: f64 = 4.0;
const RESOLUTION_NS: f64 = 0.001;
const NEIGHBOUR_HALF_WIDTH_NS: f64 = 0.1;
const NEIGHBOUR_STEPS: u32 = 8;

/// The transient step follows the fastest source edge, a fifth of it, and never exceeds 10 ps.
/// At the slow corner a 10 ps step moved CLK to Z by under 0.5 ps against a 1 ps step (the
/// plan's Budgets section), and tests/test_char.py compares one delay at both.
pub const STEP_CAP_NS: f64 = 0.010;

pub struct Options {
    pub root: PathBuf,
    pub cells: PathBuf,
    pub build: PathBuf,
    pub pdk_root: PathBuf,
    pub corners: Vec<&'static Corner>,
    pub jobs: usize,
    pub step_cap_ns: f64,
}

/// What the characteriser knows of a cell: its ports as the extracted netlist orders them, its
/// data inputs in CDL order, and its function.
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub clock: String,
    pub output: String,
    pub function: Expr,
    pub function_text: String,
    pub area_um2: f64,
    pub netlist: PathBuf,
}

/// Input levels, one per data input in the order of Cell::inputs.
pub type State = Vec<bool>;

impl Cell {
    pub fn load(name: &str, options: &Options) -> Result<Cell, String> {
        let folder = options.cells.join(name);
        let subckt = cdl::read(&folder.join(format!("{name}.cdl"))).map_err(|e| e.to_string())?;
        let description = read_toml(&folder.join("cell.toml"))?;
        let function_text = description
            .get("function")
            .and_then(|value| value.as_str())
            .ok_or_else(|| format!("{}: no function", folder.join("cell.toml").display()))?
            .to_string();
        let function = Expr::parse(&function_text)?;
        let direction = |port: &String| subckt.pininfo.get(port).copied();
        let clock = "CLK".to_string();
        if direction(&clock) != Some('I') {
            return Err(format!("{name}: the CDL has no input CLK"));
        }
        let inputs: Vec<String> =
            subckt.ports.iter().filter(|port| direction(port) == Some('I') && **port != clock).cloned().collect();
        let outputs: Vec<String> = subckt.ports.iter().filter(|port| direction(port) == Some('O')).cloned().collect();
        let output = match outputs.as_slice() {
            [one] => one.clone(),
            _ => return Err(format!("{name}: the CDL has {} outputs, and a domino cell has one", outputs.len())),
        };
        for pin in function.pins() {
            if pin != clock && !inputs.contains(&pin) {
                return Err(format!("{name}: the function names {pin}, which is not an input of the CDL"));
            }
        }
        // ngspice runs in each deck's own folder, so the deck names the netlist by its whole path.
        let netlist = options.build.join("extracted").join(format!("{name}.spice"));
        let ports = netlist_ports(&netlist, name)?;
        let netlist = std::path::absolute(&netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;
        let area_um2 = lef_area(&options.build.join("lef").join(format!("{name}.lef")))?;
        Ok(Cell { name: name.into(), ports, inputs, clock, output, function, function_text, area_um2, netlist })
    }

    pub fn value(&self, clock: bool, state: &[bool]) -> Result<bool, String> {
        let mut values: BTreeMap<String, bool> = self.inputs.iter().cloned().zip(state.iter().copied()).collect();
        values.insert(self.clock.clone(), clock);
        self.function.eval(&values)
    }

    fn states(&self) -> impl Iterator<Item = State> + '_ {
        let count = self.inputs.len();
        (0..1u64 << count).map(move |bits| (0..count).map(|i| bits >> (count - 1 - i) & 1 == 1).collect())
    }

    /// Every state in which Z rises on the CLK rise: the candidates of the CLK arcs.
    pub fn clock_states(&self) -> Result<Vec<State>, String> {
        let mut states = Vec::new();
        for state in self.states() {
            if self.value(true, &state)? {
                states.push(state);
            }
        }
        Ok(states)
    }

    /// The states of the other inputs in which this input alone decides Z while CLK is high: the
    /// candidates of its input arc and of its hold. The input itself is low in each.
    pub fn input_states(&self, input: usize) -> Result<Vec<State>, String> {
        let mut states = Vec::new();
        for state in self.states().filter(|state| !state[input]) {
            let mut high = state.clone();
            high[input] = true;
            if !self.value(true, &state)? && self.value(true, &high)? {
                states.push(state);
            }
        }
        Ok(states)
    }

    /// The three leakage states of the plan: precharge, evaluate with every input low, and
    /// evaluate with Z high in the state with the fewest inputs high.
    pub fn leakage_states(&self) -> Result<Vec<(bool, State)>, String> {
        let low = vec![false; self.inputs.len()];
        if self.value(true, &low)? {
            return Err(format!("{}: Z is high in evaluate with every input low", self.name));
        }
        let high = self
            .clock_states()?
            .into_iter()
            .min_by_key(|state| state.iter().filter(|bit| **bit).count())
            .ok_or_else(|| format!("{}: no input state makes Z high", self.name))?;
        Ok(vec![(false, low.clone()), (true, low), (true, high)])
    }

    pub fn when(&self, clock: bool, state: &[bool]) -> String {
        let mut terms = vec![if clock { self.clock.clone() } else { format!("!{}", self.clock) }];
        for (pin, high) in self.inputs.iter().zip(state) {
            terms.push(if *high { pin.clone() } else { format!("!{pin}") });
        }
        terms.join("&")
    }

    pub fn describe(&self, state: &[bool]) -> String {
        self.inputs.iter().zip(state).map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect::<Vec<_>>().join(" ")
    }
}

fn read_toml(path: &Path) -> Result<toml::Value, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    text.parse::<toml::Value>().map_err(|e| format!("{}: {e}", path.display()))
}

/// The port order of the .subckt line that signoff extract wrote.
fn netlist_ports(path: &Path, cell: &str) -> Result<Vec<String>, String> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| format!("{}: {e}; run signoff extract first", path.display()))?;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() > 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            return Ok(words[2..].iter().map(|w| w.to_string()).collect());
        }
    }
    Err(format!("{}: no .subckt {cell} line", path.display()))
}

/// Cell area from the LEF's SIZE statement, in um².
fn lef_area(path: &Path) -> Result<f64, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() == Some(&"SIZE") && words.len() >= 4 && words[2] == "BY" {
            let width: f64 = words[1].parse().map_err(|_| format!("{}: SIZE width '{}'", path.display(), words[1]))?;
            let height: f64 =
                words[3].trim_end_matches(';').parse().map_err(|_| format!("{}: SIZE height '{}'", path.display(), words[3]))?;
            return Ok(width * height);
        }
    }
    Err(format!("{}: no SIZE statement", path.display()))
}

// Searches and choices

/// Bisects for the least time at which `passes` holds, between lo (where it must fail) and hi
/// (where it must pass). A result at either edge of the bracket could lie outside it, so both
/// edges are simulated first and either one on the wrong side is an error. Returns the passing
/// end of the last interval.
pub fn search(lo: f64, hi: f64, steps: u32, mut passes: impl FnMut(f64) -> Result<bool, String>) -> Result<f64, String> {
    if passes(lo)? {
        return Err(format!("the search ends at the low edge of its bracket: it already holds at {lo:.4} ns"));
    }
    if !passes(hi)? {
        return Err(format!("the search ends at the high edge of its bracket: it still fails at {hi:.4} ns"));
    }
    let (mut failing, mut passing) = (lo, hi);
    for _ in 0..steps {
        let middle = (failing + passing) / 2.0;
        if passes(middle)? {
            passing = middle;
        } else {
            failing = middle;
        }
    }
    Ok(passing)
}

/// The first bracket of a constraint search at a Z load (pF): its edges (ns) and halvings.
fn first_bracket(load_pf: f64) -> (f64, f64, u32) {
    let (low, high) = (FIRST_BRACKET_NS.0, FIRST_BRACKET_NS.1 + BRACKET_NS_PER_PF * load_pf);
    (low, high, ((high - low) / RESOLUTION_NS).log2().ceil() as u32)
}

/// Each entry of a constraint table as the greatest over the tables of the loads (pF), with the
/// load that gave it. The first load of equals is named.
pub fn worst_over_loads(tables: &[(f64, Table)]) -> Result<Constraint, String> {
    if tables.is_empty() {
        return Err("no constraint table at any load".into());
    }
    let (mut values, mut loads) = (Table::new(), Table::new());
    for row in 0..CONSTRAINT_SLEWS.len() {
        for column in 0..CONSTRAINT_SLEWS.len() {
            let mut worst: Option<(f64, f64)> = None;
            for (load, table) in tables {
                let value = table.value(row, column).ok_or_else(|| format!("the table at {load} pF has no value at row {row}, column {column}"))?;
                if worst.map_or(true, |(w, _)| value > w) {
                    worst = Some((value, *load));
                }
            }
            let (value, load) = worst.expect("at least one table");
            values.set(row, column, value);
            loads.set(row, column, load);
        }
    }
    Ok(Constraint { values, loads })
}

/// The index of the slowest candidate: the greatest figure, the first of equals.
pub fn slowest(figures: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, figure) in figures.iter().enumerate() {
        if best.map_or(true, |b| *figure > figures[b]) {
            best = Some(index);
        }
    }
    best
}

// Measure lines

/// Reads the measures of one point from ngspice's output. Every expected measure must appear
/// once with a number; an error line, a failed measure or a value that does not parse is an
/// error.
pub fn parse_measures(text: &str, expected: &[String]) -> Result<BTreeMap<String, f64>, String> {
    let mut values = BTreeMap::new();
    for raw in text.lines() {
        let line = raw.trim();
        if line.is_empty() || is_prompt(line) {
            continue;
        }
        let lower = line.to_ascii_lowercase();
        if let Some(name) = expected.iter().find(|name| mentions_failure(&lower, name)) {
            return Err(format!("measure {name} failed: {line}"));
        }
        if is_error(&lower) {
            return Err(format!("ngspice: {line}"));
        }
        let Some((left, right)) = line.split_once('=') else { continue };
        let name = left.trim().to_ascii_lowercase();
        if !expected.contains(&name) {
            continue;
        }
        let word = right.split_whitespace().next().unwrap_or("");
        let value: f64 = word.parse().map_err(|_| format!("measure {name}: cannot read '{line}'"))?;
        if !value.is_finite() {
            return Err(format!("measure {name}: '{line}' is not a finite number"));
        }
        if values.insert(name.clone(), value).is_some() {
            return Err(format!("measure {name} is printed twice"));
        }
    }
    for name in expected {
        if !values.contains_key(name) {
            return Err(format!("measure {name} is missing from ngspice's output"));
        }
    }
    Ok(values)
}

/// The first line of ngspice's output that reads as an error, with the line after it, which
/// often names the parameter or file; else the last lines.
fn first_error(text: &str) -> String {
    let lines: Vec<&str> = text.lines().map(str::trim).filter(|l| !l.is_empty() && !is_prompt(l)).collect();
    let found = lines.iter().position(|line| {
        let lower = line.to_ascii_lowercase();
        is_error(&lower) || lower.contains("undefined") || lower.contains("could not")
    });
    match found {
        Some(index) => lines[index..(index + 2).min(lines.len())].join(" "),
        None => lines[lines.len().saturating_sub(3)..].join(" "),
    }
}

fn is_prompt(line: &str) -> bool {
    line.starts_with("ngspice ") && line.contains("->")
}

fn mentions_failure(lower: &str, name: &str) -> bool {
    lower.contains("failed") && lower.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).any(|word| word == name)
}

fn is_error(lower: &str) -> bool {
    const MARKS: [&str; 9] = [
        "error",
        "fatal",
        "timestep too small",
        "aborted",
        "interrupted",
        "unable to find definition",
        "no such command",
        "could not find",
        "cannot open",
    ];
    MARKS.iter().any(|mark| lower.contains(mark))
}

/// The measure names of a deck, in the order of its .meas lines.
pub fn deck_measures(deck: &str) -> Vec<String> {
    deck.lines()
        .filter_map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            match words.as_slice() {
                [meas, _, name, ..] if meas.eq_ignore_ascii_case(".meas") || meas.eq_ignore_ascii_case(".measure") => {
                    Some(name.to_ascii_lowercase())
                }
                _ => None,
            }
        })
        .collect()
}

// Decks and ngspice

/// One deck's ngspice process in pipe mode. Each point sets parameters with alterparam,
/// reloads the circuit and runs the deck's transient, whose .meas lines then print.
struct Simulator {
    child: Child,
    input: ChildStdin,
    output: BufReader<ChildStdout>,
    log: std::fs::File,
    measures: Vec<String>,
    points: usize,
}

impl Simulator {
    fn start(folder: &Path, deck: &str) -> Result<Simulator, String> {
        std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
        let path = folder.join("deck.sp");
        std::fs::write(&path, deck).map_err(|e| format!("{}: {e}", path.display()))?;
        let log_path = folder.join("deck.log");
        let log = std::fs::File::create(&log_path).map_err(|e| format!("{}: {e}", log_path.display()))?;
        // Line buffering keeps ngspice's answer whole before the marker that ends it, and its
        // messages on stderr in their place among the measures.
        let mut child = Command::new("sh")
            .arg("-c")
            .arg("exec stdbuf -oL -eL ngspice -p deck.sp 2>&1")
            .current_dir(folder)
            .env("SPICE_USERINIT_DIR", folder)
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .spawn()
            .map_err(|e| format!("cannot start ngspice: {e}"))?;
        let input = child.stdin.take().ok_or("ngspice has no input")?;
        let output = BufReader::new(child.stdout.take().ok_or("ngspice has no output")?);
        let mut simulator = Simulator { child, input, output, log, measures: deck_measures(deck), points: 0 };
        let loaded = simulator.exchange(&[])?;
        if let Some(line) = loaded.lines().map(str::trim).filter(|l| !is_prompt(l)).find(|l| is_error(&l.to_ascii_lowercase())) {
            return Err(format!("ngspice: {line}"));
        }
        Ok(simulator)
    }

    /// Sends commands and an echo of a marker, and returns what ngspice printed before the marker.
    fn exchange(&mut self, commands: &[String]) -> Result<String, String> {
        self.points += 1;
        let marker = format!("@@point{}", self.points);
        let mut script = commands.join("\n");
        script.push_str(&format!("\necho {marker}\n"));
        self.input.write_all(script.as_bytes()).and_then(|_| self.input.flush()).map_err(|e| format!("ngspice stopped: {e}"))?;
        let mut text = String::new();
        loop {
            let mut line = String::new();
            let read = self.output.read_line(&mut line).map_err(|e| format!("reading ngspice: {e}"))?;
            if read == 0 {
                return Err(format!("ngspice ended before the point finished: {}", first_error(&text)));
            }
            let _ = self.log.write_all(line.as_bytes());
            if line.trim() == marker {
                return Ok(text);
            }
            // ngspice asks on the terminal after a deck error, and would take our next
            // commands as its answer.
            if line.contains("y/n") {
                let _ = self.child.kill();
                return Err(format!("ngspice: {}", first_error(&text)));
            }
            text.push_str(&line);
        }
    }

    fn point(&mut self, parameters: &[(String, f64)]) -> Result<BTreeMap<String, f64>, String> {
        let mut commands: Vec<String> = parameters.iter().map(|(name, value)| format!("alterparam {name}={value:e}")).collect();
        commands.push("reset".into());
        commands.push("run".into());
        let text = self.exchange(&commands)?;
        let measures = self.measures.clone();
        parse_measures(&text, &measures)
    }
}

impl Drop for Simulator {
    fn drop(&mut self) {
        let _ = self.input.write_all(b"quit\n");
        let _ = self.input.flush();
        let _ = self.child.wait();
    }
}

/// The .spiceinit of a run folder: one thread, and the kit's OSDI device models.
fn spice_init(pdk_root: &Path) -> Result<String, String> {
    let folder = pdk_root.join("ihp-sg13g2/libs.tech/ngspice/osdi");
    let mut models: Vec<PathBuf> = std::fs::read_dir(&folder)
        .map_err(|e| format!("{}: {e}", folder.display()))?
        .filter_map(|entry| entry.ok().map(|e| e.path()))
        .filter(|path| path.extension().is_some_and(|ext| ext == "osdi"))
        .collect();
    models.sort();
    if models.is_empty() {
        return Err(format!("{} holds no OSDI models", folder.display()));
    }
    let mut text = String::from("set num_threads=1\n");
    for model in models {
        text.push_str(&format!("osdi '{}'\n", model.display()));
    }
    Ok(text)
}

/// Fills a deck template for one cell at one corner.
pub fn fill(template: &str, cell: &Cell, corner: &Corner, pdk_root: &Path, pin_source: &str) -> String {
    let models = pdk_root.join("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib");
    let header = format!(
        ".lib {} {}\n.temp {}\n.param vdd={}\n.include {}",
        models.display(),
        corner.section,
        corner.temp,
        corner.vdd,
        cell.netlist.display()
    );
    let mut inputs = String::new();
    let mut parameters = Vec::new();
    for pin in &cell.inputs {
        let net = pin.to_ascii_lowercase();
        inputs.push_str(&format!("B{pin} {net} 0 V={{high_{net}*vdd}} + {{move_{net}}}*v(drive)\n"));
        parameters.push(format!("high_{net}=0 move_{net}=0"));
    }
    inputs.push_str(&format!(".param {}", parameters.join(" ")));
    let nets: Vec<String> = cell
        .ports
        .iter()
        .map(|port| match port.as_str() {
            "VDD" => "vdd".to_string(),
            "VSS" => "0".to_string(),
            other => other.to_ascii_lowercase(),
        })
        .collect();
    let instance = format!("XCELL {} {}", nets.join(" "), cell.name);
    let input_current: String = cell.inputs.iter().map(|pin| format!(" - {{high_{}}}*i(B{pin})", pin.to_ascii_lowercase())).collect();
    template
        .replace("@HEADER@", &header)
        .replace("@INPUTS@", &inputs)
        .replace("@CELL@", &instance)
        .replace("@PIN_SOURCE@", pin_source)
        .replace("@INPUT_CURRENT@", &input_current)
}

fn state_parameters(cell: &Cell, state: &[bool], moving: &[usize]) -> Vec<(String, f64)> {
    let mut parameters = Vec::new();
    for (index, pin) in cell.inputs.iter().enumerate() {
        let net = pin.to_ascii_lowercase();
        let moves = moving.contains(&index);
        parameters.push((format!("high_{net}"), if !moves && state[index] { 1.0 } else { 0.0 }));
        parameters.push((format!("move_{net}"), if moves { 1.0 } else { 0.0 }));
    }
    parameters
}

fn ns(value: f64) -> f64 {
    value * 1e-9
}

fn ramp(slew_ns: f64) -> f64 {
    slew_ns / SLEW_SHARE
}

/// Time for Z to settle after an edge (ns): a margin, the edge itself and the load's share.
fn settle(ramp_ns: f64, load_pf: f64) -> f64 {
    1.5 + ramp_ns + 15.0 * load_pf
}

/// Lines of the constraint report: one a load, naming the constraint.
fn constraint_lines(name: &str, tables: &[(f64, Table)]) -> String {
    let mut lines = String::new();
    for (load, table) in tables {
        let mut entries = Vec::new();
        for row in 0..CONSTRAINT_SLEWS.len() {
            for column in 0..CONSTRAINT_SLEWS.len() {
                entries.push(table.value(row, column).map_or("missing".to_string(), |v| format!("{v:.4}")));
            }
        }
        lines.push_str(&format!("{name}  {load}  {}\n", entries.join("  ")));
    }
    lines
}

// Jobs

struct Job<'a> {
    cell: &'a Cell,
    corner: &'static Corner,
    folder: PathBuf,
    step_cap_ns: f64,
}

impl Job<'_> {
    fn step(&self, fastest_ramp_ns: f64) -> f64 {
        ns((fastest_ramp_ns / 5.0).min(self.step_cap_ns))
    }
}

enum Outcome {
    Clock(ClockArcs),
    Input(usize, InputArc),
    Setup(usize, Table),
    Hold(usize, usize, Table),
    Pins(Vec<PinPower>),
    Leakage(Vec<(String, f64)>),
}

fn clock_job(job: &Job, simulator: &mut Simulator) -> Result<Outcome, String> {
    let cell = job.cell;
    let vdd = job.corner.vdd;
    let point = |simulator: &mut Simulator, state: &[bool], slew: f64, load: f64| {
        let edge = ramp(slew);
        let rise_at = 0.5 + edge;
        let fall_at = rise_at + settle(edge, load);
        let stop = fall_at + settle(edge, load);
        let mut parameters = state_parameters(cell, state, &[]);
        parameters.extend([
            ("clock_ramp".to_string(), ns(edge)),
            ("load".to_string(), load * 1e-12),
            ("step".to_string(), job.step(edge)),
            ("stop".to_string(), ns(stop)),
            ("rise_at".to_string(), ns(rise_at)),
            ("fall_at".to_string(), ns(fall_at)),
        ]);
        let m = simulator.point(&parameters)?;
        let rise_window = fall_at - rise_at;
        let fall_window = stop - fall_at + edge;
        let leak_rise = vdd * (m["current_before"] + m["current_between"]) / 2.0 * ns(rise_window);
        let leak_fall = vdd * (m["current_between"] + m["current_after"]) / 2.0 * ns(fall_window);
        Ok::<_, String>([
            m["delay_rise"] * 1e9,
            m["slew_rise"] * 1e9,
            (m["energy_rise"] - leak_rise - load * 1e-12 * vdd * vdd) * 1e12,
            m["delay_fall"] * 1e9,
            m["slew_fall"] * 1e9,
            (m["energy_fall"] - leak_fall) * 1e12,
        ])
    };

    let candidates = cell.clock_states()?;
    let mut rises = Vec::new();
    let mut falls = Vec::new();
    for state in &candidates {
        let figures = point(simulator, state, SLEWS[2], LOADS[2]).map_err(|e| format!("{} in state {}: {e}", "choosing the side state", cell.describe(state)))?;
        rises.push(figures[0]);
        falls.push(figures[3]);
    }
    let rise_state = candidates[slowest(&rises).ok_or("no state makes Z rise")?].clone();
    let fall_state = candidates[slowest(&falls).ok_or("no state makes Z rise")?].clone();

    let mut rise = [Table::new(), Table::new(), Table::new()];
    let mut fall = [Table::new(), Table::new(), Table::new()];
    for (i, slew) in SLEWS.iter().enumerate() {
        for (j, load) in LOADS.iter().enumerate() {
            let figures = point(simulator, &rise_state, *slew, *load)?;
            for k in 0..3 {
                rise[k].set(i, j, figures[k]);
            }
            if fall_state == rise_state {
                for k in 0..3 {
                    fall[k].set(i, j, figures[k + 3]);
                }
            }
        }
    }
    if fall_state != rise_state {
        for (i, slew) in SLEWS.iter().enumerate() {
            for (j, load) in LOADS.iter().enumerate() {
                let figures = point(simulator, &fall_state, *slew, *load)?;
                for k in 0..3 {
                    fall[k].set(i, j, figures[k + 3]);
                }
            }
        }
    }
    let [delay_rise, slew_rise, power_rise] = rise;
    let [delay_fall, slew_fall, power_fall] = fall;
    Ok(Outcome::Clock(ClockArcs {
        rise_state: cell.describe(&rise_state),
        fall_state: cell.describe(&fall_state),
        candidates: candidates.iter().zip(rises.iter().zip(&falls)).map(|(s, (r, f))| (cell.describe(s), *r, *f)).collect(),
        delay_rise,
        slew_rise,
        power_rise,
        delay_fall,
        slew_fall,
        power_fall,
    }))
}

fn input_job(job: &Job, simulator: &mut Simulator, input: usize) -> Result<Outcome, String> {
    let cell = job.cell;
    let vdd = job.corner.vdd;
    let point = |simulator: &mut Simulator, state: &[bool], slew: f64, load: f64| {
        let edge = ramp(slew);
        let rise_at = 1.0 + edge;
        let stop = rise_at + settle(edge, load);
        let mut parameters = state_parameters(cell, state, &[input]);
        parameters.extend([
            ("input_ramp".to_string(), ns(edge)),
            ("load".to_string(), load * 1e-12),
            ("step".to_string(), job.step(edge.min(0.05))),
            ("stop".to_string(), ns(stop)),
            ("rise_at".to_string(), ns(rise_at)),
        ]);
        let m = simulator.point(&parameters)?;
        let leak = vdd * (m["current_before"] + m["current_after"]) / 2.0 * ns(stop - rise_at + edge);
        Ok::<_, String>([m["delay_rise"] * 1e9, m["slew_rise"] * 1e9, (m["energy_rise"] - leak - load * 1e-12 * vdd * vdd) * 1e12])
    };

    let candidates = cell.input_states(input)?;
    let mut delays = Vec::new();
    for state in &candidates {
        delays.push(point(simulator, state, SLEWS[2], LOADS[2])?[0]);
    }
    let state = candidates[slowest(&delays).ok_or_else(|| format!("no state lets {} decide Z", cell.inputs[input]))?].clone();
    let mut tables = [Table::new(), Table::new(), Table::new()];
    for (i, slew) in SLEWS.iter().enumerate() {
        for (j, load) in LOADS.iter().enumerate() {
            let figures = point(simulator, &state, *slew, *load)?;
            for k in 0..3 {
                tables[k].set(i, j, figures[k]);
            }
        }
    }
    let [delay, slew, power] = tables;
    Ok(Outcome::Input(input, InputArc { state: cell.describe(&state), delay, slew, power }))
}

/// Searches a 2 by 2 constraint table at one Z load (pF). `passes(offset, input_slew, clock_slew)`
/// runs one point.
fn constraint_table(load: f64, mut passes: impl FnMut(f64, f64, f64) -> Result<bool, String>) -> Result<Table, String> {
    let mut table = Table::new();
    let order = [(0, 0, None), (0, 1, Some((0, 0))), (1, 0, Some((0, 0))), (1, 1, Some((0, 1)))];
    for (i, j, neighbour) in order {
        let (input_slew, clock_slew) = (CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j]);
        let result = match neighbour {
            None => {
                let (low, high, steps) = first_bracket(load);
                search(low, high, steps, |t| passes(t, input_slew, clock_slew))
            }
            Some((a, b)) => {
                let centre = table.get(a, b);
                let change = (ramp(input_slew) - ramp(CONSTRAINT_SLEWS[a])).abs() + (ramp(clock_slew) - ramp(CONSTRAINT_SLEWS[b])).abs();
                let half = NEIGHBOUR_HALF_WIDTH_NS + 0.5 * change;
                search(centre - half, centre + half, NEIGHBOUR_STEPS, |t| passes(t, input_slew, clock_slew))
            }
        }
        .map_err(|e| format!("at input slew {input_slew} ns and CLK slew {clock_slew} ns: {e}"))?;
        table.set(i, j, result);
    }
    Ok(table)
}

/// Times of a constraint point (ns): CLK rises at `clock_at`, the moving inputs fall at
/// `fall_at`, and the run stops once Z has settled after the later of the two.
fn constraint_times(offset: f64, input_slew: f64, clock_slew: f64, load: f64, setup: bool) -> (f64, f64, f64) {
    let (input_edge, clock_edge) = (ramp(input_slew), ramp(clock_slew));
    let (low, high, _) = first_bracket(load);
    let clock_at = 1.0 + high.max(-low) + input_edge + clock_edge + offset.abs();
    let fall_at = if setup { clock_at - offset } else { clock_at + offset };
    let stop = clock_at.max(fall_at) + input_edge.max(clock_edge) + settle(0.0, load) + 1.5;
    (clock_at, fall_at, stop)
}

struct ConstraintPoint<'a> {
    state: &'a [bool],
    moving: &'a [usize],
    load: f64,
    setup: bool,
}

fn constraint_parameters(job: &Job, point: &ConstraintPoint, offset: f64, input_slew: f64, clock_slew: f64) -> Vec<(String, f64)> {
    let ConstraintPoint { state, moving, load, setup } = *point;
    let (clock_at, fall_at, stop) = constraint_times(offset, input_slew, clock_slew, load, setup);
    let mut parameters = state_parameters(job.cell, state, moving);
    parameters.extend([
        ("input_ramp".to_string(), ns(ramp(input_slew))),
        ("clock_ramp".to_string(), ns(ramp(clock_slew))),
        ("load".to_string(), load * 1e-12),
        ("step".to_string(), job.step(ramp(input_slew).min(ramp(clock_slew)))),
        ("stop".to_string(), ns(stop)),
        ("clock_at".to_string(), ns(clock_at)),
        ("fall_at".to_string(), ns(fall_at)),
    ]);
    parameters
}

/// Setup with every input falling together, which the plan takes as the worst case.
fn setup_job(job: &Job, simulator: &mut Simulator, load: usize) -> Result<Outcome, String> {
    let vdd = job.corner.vdd;
    let all: Vec<usize> = (0..job.cell.inputs.len()).collect();
    let state = vec![false; all.len()];
    let point = ConstraintPoint { state: &state, moving: &all, load: LOADS[load], setup: true };
    let table = constraint_table(LOADS[load], |offset, input_slew, clock_slew| {
        let m = simulator.point(&constraint_parameters(job, &point, offset, input_slew, clock_slew))?;
        Ok(m["z_peak"] < SETUP_Z_LIMIT * vdd)
    })?;
    Ok(Outcome::Setup(load, table))
}

fn hold_job(job: &Job, simulator: &mut Simulator, input: usize, load: usize) -> Result<Outcome, String> {
    let vdd = job.corner.vdd;
    let candidates = job.cell.input_states(input)?;
    let mut best: Option<(f64, Table)> = None;
    for state in &candidates {
        let point = ConstraintPoint { state, moving: &[input], load: LOADS[load], setup: false };
        let table = constraint_table(LOADS[load], |offset, input_slew, clock_slew| {
            let m = simulator.point(&constraint_parameters(job, &point, offset, input_slew, clock_slew))?;
            Ok(m["z_end"] >= HOLD_Z_LIMIT * vdd)
        })
        .map_err(|e| format!("in state {}: {e}", job.cell.describe(state)))?;
        let first = table.get(0, 0);
        if best.as_ref().map_or(true, |(b, _)| first > *b) {
            best = Some((first, table));
        }
    }
    let (_, table) = best.ok_or_else(|| format!("no state lets {} decide Z", job.cell.inputs[input]))?;
    Ok(Outcome::Hold(input, load, table))
}

/// Capacitance and energy of each pin, in the state where its edges move no output: CLK with
/// every input low, and each input in precharge with the others low. The capacitance is the
/// larger charge over swing of the rise and the fall at the middle slew, so that a driver is
/// never timed against less load than the pin shows.
fn pin_job(job: &Job, pin_decks: &mut [(String, Simulator)]) -> Result<Outcome, String> {
    let cell = job.cell;
    let vdd = job.corner.vdd;
    let low = vec![false; cell.inputs.len()];
    let mut pins = Vec::new();
    for (index, (pin, simulator)) in pin_decks.iter_mut().enumerate() {
        let is_clock = *pin == cell.clock;
        let mut rise = Vec::new();
        let mut fall = Vec::new();
        let mut capacitance = 0.0;
        for (i, slew) in SLEWS.iter().enumerate() {
            let edge = ramp(*slew);
            let rise_at = 0.5 + edge;
            let fall_at = rise_at + settle(edge, LOADS[0]);
            let stop = fall_at + settle(edge, LOADS[0]);
            let moving: Vec<usize> = if is_clock { vec![] } else { vec![index - 1] };
            let mut parameters = state_parameters(cell, &low, &moving);
            parameters.extend([
                ("pin_ramp".to_string(), ns(edge)),
                ("load".to_string(), LOADS[0] * 1e-12),
                ("step".to_string(), job.step(edge)),
                ("stop".to_string(), ns(stop)),
                ("rise_at".to_string(), ns(rise_at)),
                ("fall_at".to_string(), ns(fall_at)),
                ("clock_level".to_string(), 0.0),
                ("clock_move".to_string(), if is_clock { 1.0 } else { 0.0 }),
            ]);
            let m = simulator.point(&parameters).map_err(|e| format!("pin {pin}: {e}"))?;
            let leak_rise = vdd * (m["current_before"] + m["current_between"]) / 2.0 * ns(fall_at - rise_at);
            let leak_fall = vdd * (m["current_between"] + m["current_after"]) / 2.0 * ns(stop - fall_at + edge);
            rise.push((m["energy_rise"] - leak_rise) * 1e12);
            fall.push((m["energy_fall"] - leak_fall) * 1e12);
            if i == 2 {
                capacitance = m["charge_rise"].max(-m["charge_fall"]) / vdd * 1e12;
            }
        }
        pins.push(PinPower { pin: pin.clone(), capacitance, rise, fall });
    }
    Ok(Outcome::Pins(pins))
}

fn leakage_job(job: &Job, simulator: &mut Simulator) -> Result<Outcome, String> {
    let cell = job.cell;
    let mut states = Vec::new();
    for (clock, state) in cell.leakage_states()? {
        let mut parameters = state_parameters(cell, &state, &[]);
        parameters.push(("clock_level".to_string(), if clock { 1.0 } else { 0.0 }));
        let m = simulator.point(&parameters)?;
        states.push((cell.when(clock, &state), m["current"] * job.corner.vdd * 1e12));
    }
    Ok(Outcome::Leakage(states))
}

// The run

#[derive(Clone, Copy, PartialEq, Debug)]
enum Kind {
    Clock,
    Input(usize),
    Setup(usize),
    Hold(usize, usize),
    Pins,
    Leakage,
}

impl Kind {
    fn deck(&self) -> &'static str {
        match self {
            Kind::Clock => "clock",
            Kind::Input(_) => "input",
            Kind::Setup(_) => "setup",
            Kind::Hold(..) => "hold",
            Kind::Pins => "pin",
            Kind::Leakage => "leakage",
        }
    }

    fn label(&self, cell: &Cell) -> String {
        match self {
            Kind::Input(i) => format!("{} ({})", self.deck(), cell.inputs[*i]),
            Kind::Setup(load) => format!("{} ({} pF)", self.deck(), LOADS[*load]),
            Kind::Hold(i, load) => format!("{} ({}, {} pF)", self.deck(), cell.inputs[*i], LOADS[*load]),
            _ => self.deck().to_string(),
        }
    }
}

fn read_deck(options: &Options, name: &str) -> Result<String, String> {
    let path = options.root.join("char/decks").join(format!("{name}.sp"));
    std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))
}

fn run_kind(kind: Kind, cell: &Cell, corner: &'static Corner, options: &Options, init: &str) -> Result<Outcome, String> {
    let template = read_deck(options, kind.deck())?;
    let base = options.build.join("char").join(&cell.name).join(corner.name);
    let label = match kind {
        Kind::Input(i) => format!("{}_{}", kind.deck(), cell.inputs[i]),
        Kind::Setup(load) => format!("{}_{}pF", kind.deck(), LOADS[load]),
        Kind::Hold(i, load) => format!("{}_{}_{}pF", kind.deck(), cell.inputs[i], LOADS[load]),
        _ => kind.deck().to_string(),
    };
    let start = |folder: PathBuf, source: &str| -> Result<Simulator, String> {
        std::fs::create_dir_all(&folder).map_err(|e| format!("{}: {e}", folder.display()))?;
        std::fs::write(folder.join(".spiceinit"), init).map_err(|e| format!("{}: {e}", folder.display()))?;
        Simulator::start(&folder, &fill(&template, cell, corner, &options.pdk_root, source))
    };
    let job = Job { cell, corner, folder: base.join(&label), step_cap_ns: options.step_cap_ns };
    match kind {
        Kind::Pins => {
            let mut decks = Vec::new();
            let mut pins = vec![cell.clock.clone()];
            pins.extend(cell.inputs.iter().cloned());
            for pin in pins {
                let source = if pin == cell.clock { "BCLK".to_string() } else { format!("B{pin}") };
                let simulator = start(job.folder.join(&pin), &source)?;
                decks.push((pin, simulator));
            }
            pin_job(&job, &mut decks)
        }
        _ => {
            let mut simulator = start(job.folder.clone(), "")?;
            match kind {
                Kind::Clock => clock_job(&job, &mut simulator),
                Kind::Input(i) => input_job(&job, &mut simulator, i),
                Kind::Setup(load) => setup_job(&job, &mut simulator, load),
                Kind::Hold(i, load) => hold_job(&job, &mut simulator, i, load),
                Kind::Leakage => leakage_job(&job, &mut simulator),
                Kind::Pins => unreachable!(),
            }
        }
    }
}

/// Runs tasks on at most `workers` threads, in order of submission. The first error stops the
/// hand-out of further tasks and is returned once the running ones end.
fn run_pool<T: Send>(tasks: Vec<Box<dyn FnOnce() -> Result<T, String> + Send + '_>>, workers: usize) -> Result<Vec<T>, String> {
    let count = tasks.len();
    let queue: Mutex<VecDeque<(usize, Box<dyn FnOnce() -> Result<T, String> + Send + '_>)>> =
        Mutex::new(tasks.into_iter().enumerate().collect());
    let results: Mutex<Vec<Option<T>>> = Mutex::new((0..count).map(|_| None).collect());
    let failure: Mutex<Option<(usize, String)>> = Mutex::new(None);
    let stop = AtomicBool::new(false);
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1).min(count.max(1)) {
            scope.spawn(|| loop {
                if stop.load(Ordering::SeqCst) {
                    return;
                }
                let Some((index, task)) = queue.lock().unwrap().pop_front() else { return };
                match task() {
                    Ok(value) => results.lock().unwrap()[index] = Some(value),
                    Err(message) => {
                        stop.store(true, Ordering::SeqCst);
                        let mut first = failure.lock().unwrap();
                        if first.as_ref().map_or(true, |(i, _)| index < *i) {
                            *first = Some((index, message));
                        }
                    }
                }
            });
        }
    });
    if let Some((_, message)) = failure.into_inner().unwrap() {
        return Err(message);
    }
    Ok(results.into_inner().unwrap().into_iter().map(|r| r.expect("every task ran")).collect())
}

pub fn run(cell_names: &[String], options: &Options) -> Result<(), String> {
    let init = spice_init(&options.pdk_root)?;
    let mut cells = Vec::new();
    for name in cell_names {
        cells.push(Cell::load(name, options)?);
    }
    for corner in &options.corners {
        let path = options.build.join("lib").join(format!("domino_{}.lib", corner.name));
        match std::fs::remove_file(&path) {
            Ok(()) => {}
            Err(e) if e.kind() == std::io::ErrorKind::NotFound => {}
            Err(e) => return Err(format!("{}: {e}", path.display())),
        }
    }

    let mut tasks: Vec<Box<dyn FnOnce() -> Result<(usize, usize, Outcome), String> + Send + '_>> = Vec::new();
    for (c, corner) in options.corners.iter().enumerate() {
        let corner: &'static Corner = corner;
        for (n, cell) in cells.iter().enumerate() {
            // The clock deck is short and goes first, so that a broken template stops the run within
            // seconds. The constraint searches are the longest jobs and follow.
            let mut kinds = vec![Kind::Clock];
            kinds.extend((0..LOADS.len()).rev().flat_map(|load| (0..cell.inputs.len()).map(move |i| Kind::Hold(i, load))));
            kinds.extend((0..LOADS.len()).map(Kind::Setup));
            kinds.extend((0..cell.inputs.len()).map(Kind::Input));
            kinds.extend([Kind::Pins, Kind::Leakage]);
            for kind in kinds {
                let init = init.as_str();
                tasks.push(Box::new(move || {
                    run_kind(kind, cell, corner, options, init)
                        .map(|outcome| (c, n, outcome))
                        .map_err(|e| format!("{}, {}, deck {}: {e}", cell.name, corner.name, kind.label(cell)))
                }));
            }
        }
    }
    let outcomes = run_pool(tasks, options.jobs)?;

    for (c, corner) in options.corners.iter().enumerate() {
        let mut tables = Vec::new();
        for (n, cell) in cells.iter().enumerate() {
            let mut parts = CellTables::new(cell.inputs.len());
            let mut setups = Vec::new();
            let mut holds = vec![Vec::new(); cell.inputs.len()];
            for (_, _, outcome) in outcomes.iter().filter(|(oc, on, _)| *oc == c && *on == n) {
                match outcome {
                    Outcome::Clock(arcs) => parts.clock = Some(arcs.clone()),
                    Outcome::Input(i, arc) => parts.inputs[*i] = Some(arc.clone()),
                    Outcome::Setup(load, table) => setups.push((LOADS[*load], table.clone())),
                    Outcome::Hold(i, load, table) => holds[*i].push((LOADS[*load], table.clone())),
                    Outcome::Pins(pins) => parts.pins = pins.clone(),
                    Outcome::Leakage(states) => parts.leakage = states.clone(),
                }
            }
            setups.sort_by(|a, b| a.0.total_cmp(&b.0));
            for list in &mut holds {
                list.sort_by(|a, b| a.0.total_cmp(&b.0));
            }
            let mut report = String::from("# Setup and hold (ns) at each Z load (pF), the 2 by 2 entries in row order\n");
            report.push_str(&constraint_lines("setup", &setups));
            for (i, list) in holds.iter().enumerate() {
                report.push_str(&constraint_lines(&format!("hold {}", cell.inputs[i]), list));
            }
            let path = options.build.join("char").join(&cell.name).join(corner.name).join("constraint_loads.txt");
            std::fs::write(&path, report).map_err(|e| format!("{}: {e}", path.display()))?;
            parts.setup = Some(worst_over_loads(&setups).map_err(|e| format!("{}, {}, setup: {e}", cell.name, corner.name))?);
            for (i, list) in holds.iter().enumerate() {
                let worst = worst_over_loads(list).map_err(|e| format!("{}, {}, hold of {}: {e}", cell.name, corner.name, cell.inputs[i]))?;
                parts.hold[i] = Some(worst);
            }
            tables.push((cell, parts));
        }
        for (cell, parts) in &tables {
            if let Some(clock) = &parts.clock {
                let mut report = String::from("# CLK to Z delays (ns) at the middle of the table, in each candidate state\n");
                for (state, rise, fall) in &clock.candidates {
                    report.push_str(&format!("{state}  rise {rise:.4}  fall {fall:.4}\n"));
                }
                let path = options.build.join("char").join(&cell.name).join(corner.name).join("clock_states.txt");
                std::fs::write(&path, report).map_err(|e| format!("{}: {e}", path.display()))?;
            }
        }
        let text = liberty::write(corner, &tables)?;
        let path = options.build.join("lib").join(format!("domino_{}.lib", corner.name));
        crate::write_atomic(&path, |partial| std::fs::write(partial, &text).map_err(|e| e.to_string()))?;
        println!("{}", path.display());
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    const POINT: &str = "\
ngspice 7 -> run
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Node                                   Voltage
z                                  1.28612e-07
  Measurements for Transient Analysis
delay_rise          =  2.544771e-10 targ=  1.254477e-09 trig=  1.000000e-09
slew_rise           =  3.100000e-11 targ=  1.3e-09 trig=  1.2e-09
";

    #[test]
    fn measures_are_read_by_name() {
        let values = parse_measures(POINT, &names(&["delay_rise", "slew_rise"])).unwrap();
        assert_eq!(values["delay_rise"], 2.544771e-10);
        assert_eq!(values["slew_rise"], 3.1e-11);
    }

    #[test]
    fn a_missing_measure_fails() {
        let error = parse_measures(POINT, &names(&["delay_rise", "slew_rise", "delay_fall"])).unwrap_err();
        assert!(error.contains("delay_fall is missing"), "{error}");
    }

    #[test]
    fn a_failed_measure_fails() {
        let text = format!("{POINT} meas tran delay_fall trig v(clk) val=0.6 fall=1 targ v(z) val=0.6 fall=1 failed!\n");
        let error = parse_measures(&text, &names(&["delay_rise", "slew_rise", "delay_fall"])).unwrap_err();
        assert!(error.contains("delay_fall failed"), "{error}");
    }

    #[test]
    fn a_garbled_measure_line_fails() {
        let text = POINT.replace("3.100000e-11", "3.1q0e-11");
        let error = parse_measures(&text, &names(&["delay_rise", "slew_rise"])).unwrap_err();
        assert!(error.contains("cannot read"), "{error}");
    }

    #[test]
    fn an_ngspice_error_fails() {
        let text = format!("Error on line 12 :\n{POINT}");
        let error = parse_measures(&text, &names(&["delay_rise", "slew_rise"])).unwrap_err();
        assert!(error.starts_with("ngspice: Error on line 12"), "{error}");
        let text = format!("{POINT}doAnalyses: TRAN:  Timestep too small; time = 1.2e-09\n");
        assert!(parse_measures(&text, &names(&["delay_rise", "slew_rise"])).is_err());
    }

    #[test]
    fn a_measure_printed_twice_fails() {
        let text = format!("{POINT}delay_rise = 1e-10\n");
        assert!(parse_measures(&text, &names(&["delay_rise", "slew_rise"])).is_err());
    }

    #[test]
    fn the_first_error_is_reported_with_its_detail() {
        let text = "Circuit: * hold\nNetlist line no. 24:\nUndefined parameter [clock_ramp2]\nCannot compute substitute\n";
        assert_eq!(first_error(text), "Undefined parameter [clock_ramp2] Cannot compute substitute");
        assert_eq!(first_error("a\nb\nc\nd\n"), "b c d");
    }

    #[test]
    fn deck_measures_are_named_in_order() {
        let deck = ".tran {step} {stop}\n.meas tran delay_rise trig v(clk) val=0.6\n.MEAS tran Z_peak max v(z)\n* .meas tran comment\n";
        assert_eq!(deck_measures(deck), ["delay_rise", "z_peak"]);
    }

    /// A made-up cell whose output passes when the offset reaches `crossing`.
    fn crossing_at(crossing: f64) -> impl FnMut(f64) -> Result<bool, String> {
        move |t| Ok(t >= crossing)
    }

    #[test]
    fn search_finds_a_negative_crossing() {
        let result = search(-0.5, 0.5, 10, crossing_at(-0.018)).unwrap();
        assert!(result >= -0.018 && result - -0.018 < 0.001, "{result}");
    }

    #[test]
    fn search_finds_a_positive_crossing() {
        let result = search(-0.5, 0.5, 10, crossing_at(0.231)).unwrap();
        assert!(result >= 0.231 && result - 0.231 < 0.001, "{result}");
    }

    #[test]
    fn search_just_inside_either_edge_passes() {
        let near_low = search(-0.5, 0.5, 10, crossing_at(-0.499)).unwrap();
        assert!(near_low >= -0.499 && near_low < -0.497, "{near_low}");
        let near_high = search(-0.5, 0.5, 10, crossing_at(0.4995)).unwrap();
        assert!(near_high >= 0.4995 && near_high <= 0.5, "{near_high}");
    }

    #[test]
    fn search_at_either_edge_fails() {
        let below = search(-0.5, 0.5, 10, crossing_at(-0.5)).unwrap_err();
        assert!(below.contains("low edge"), "{below}");
        let above = search(-0.5, 0.5, 10, crossing_at(0.5001)).unwrap_err();
        assert!(above.contains("high edge"), "{above}");
    }

    #[test]
    fn search_stops_on_a_simulator_error() {
        let error = search(-0.5, 0.5, 8, |_| Err("measure z_peak failed".to_string())).unwrap_err();
        assert!(error.contains("z_peak"));
    }

    #[test]
    fn the_first_bracket_resolves_1_ps_at_every_load() {
        for load in LOADS {
            let (low, high, steps) = first_bracket(load);
            assert!((high - low) / 2f64.powi(steps as i32) <= RESOLUTION_NS, "{load} pF");
            assert!((high - low) / 2f64.powi(steps as i32 - 1) > RESOLUTION_NS, "{load} pF");
        }
        assert_eq!(first_bracket(0.0), (-0.5, 0.5, 10));
        assert_eq!(first_bracket(0.3).2, 12);
    }

    fn square(values: [f64; 4]) -> Table {
        let mut table = Table::new();
        for (k, value) in values.into_iter().enumerate() {
            table.set(k / 2, k % 2, value);
        }
        table
    }

    #[test]
    fn each_entry_takes_its_greatest_load_in_either_order() {
        let light = (0.001, square([-0.0305, -0.1100, 0.0898, 0.2000]));
        let heavy = (0.3, square([-0.0412, -0.1003, 0.3890, 0.1999]));
        for tables in [vec![light.clone(), heavy.clone()], vec![heavy, light]] {
            let worst = worst_over_loads(&tables).unwrap();
            let values: Vec<f64> = (0..4).map(|k| worst.values.get(k / 2, k % 2)).collect();
            let loads: Vec<f64> = (0..4).map(|k| worst.loads.get(k / 2, k % 2)).collect();
            assert_eq!(values, [-0.0305, -0.1003, 0.3890, 0.2000]);
            assert_eq!(loads, [0.001, 0.3, 0.3, 0.001]);
        }
    }

    #[test]
    fn equal_entries_name_the_first_load() {
        let tables = [(0.0234, square([0.1; 4])), (0.18, square([0.1; 4]))];
        assert_eq!(worst_over_loads(&tables).unwrap().loads.get(1, 1), 0.0234);
    }

    #[test]
    fn a_missing_load_table_or_entry_fails() {
        assert!(worst_over_loads(&[]).unwrap_err().contains("no constraint table"));
        let mut partial = Table::new();
        partial.set(0, 0, 0.1);
        let error = worst_over_loads(&[(0.001, square([0.1; 4])), (0.18, partial)]).unwrap_err();
        assert!(error.contains("0.18 pF") && error.contains("row 0, column 1"), "{error}");
    }

    #[test]
    fn the_slowest_state_is_picked_in_either_order() {
        assert_eq!(slowest(&[0.141, 0.158]), Some(1));
        assert_eq!(slowest(&[0.158, 0.141]), Some(0));
        assert_eq!(slowest(&[0.15, 0.15]), Some(0));
        assert_eq!(slowest(&[]), None);
    }

    fn or4() -> Cell {
        Cell {
            name: "domino_or4_fdl_1".into(),
            ports: names(&["Z", "A", "B", "C", "D", "CLK", "VDD", "VSS"]),
            inputs: names(&["A", "B", "C", "D"]),
            clock: "CLK".into(),
            output: "Z".into(),
            function: Expr::parse("CLK & (A | B | C | D)").unwrap(),
            function_text: "CLK & (A | B | C | D)".into(),
            area_um2: 21.7728,
            netlist: PathBuf::from("build/extracted/domino_or4_fdl_1.spice"),
        }
    }

    fn ao22() -> Cell {
        Cell {
            name: "domino_ao22_fdl_1".into(),
            ports: names(&["Z", "A1", "A2", "B1", "B2", "CLK", "VDD", "VSS"]),
            inputs: names(&["A1", "A2", "B1", "B2"]),
            clock: "CLK".into(),
            output: "Z".into(),
            function: Expr::parse("CLK & (A1 & A2 | B1 & B2)").unwrap(),
            function_text: "CLK & (A1 & A2 | B1 & B2)".into(),
            area_um2: 0.0,
            netlist: PathBuf::new(),
        }
    }

    #[test]
    fn or4_side_states() {
        let cell = or4();
        assert_eq!(cell.clock_states().unwrap().len(), 15);
        assert_eq!(cell.input_states(0).unwrap(), vec![vec![false; 4]]);
        let leakage = cell.leakage_states().unwrap();
        let whens: Vec<String> = leakage.iter().map(|(clock, state)| cell.when(*clock, state)).collect();
        assert_eq!(whens, ["!CLK&!A&!B&!C&!D", "CLK&!A&!B&!C&!D", "CLK&!A&!B&!C&D"]);
    }

    #[test]
    fn ao22_input_states_keep_the_other_half_off() {
        let cell = ao22();
        let states: Vec<String> = cell.input_states(0).unwrap().iter().map(|s| cell.describe(s)).collect();
        assert_eq!(states, ["A1=0 A2=1 B1=0 B2=0", "A1=0 A2=1 B1=0 B2=1", "A1=0 A2=1 B1=1 B2=0"]);
    }

    /// R6: the A1 arc of the AO22 is slowest with the other half partly on.
    #[test]
    fn ao22_side_state_is_the_half_on_one_in_either_order() {
        let cell = ao22();
        let delay = |state: &State| if state[2] && !state[3] { 0.158 } else if state[3] { 0.141 } else { 0.137 };
        let mut states = cell.input_states(0).unwrap();
        for _ in 0..2 {
            let delays: Vec<f64> = states.iter().map(delay).collect();
            let pick = &states[slowest(&delays).unwrap()];
            assert_eq!(cell.describe(pick), "A1=0 A2=1 B1=1 B2=0");
            states.reverse();
        }
    }

    #[test]
    fn the_deck_is_filled_with_the_cell_and_corner() {
        let deck = fill("@HEADER@\n@INPUTS@\n@CELL@\n.meas tran q integ i(@PIN_SOURCE@)\n.meas tran i find par('-i(VDD)@INPUT_CURRENT@')\n", &or4(), &CORNERS[1], Path::new("/kit"), "BA");
        assert!(deck.contains(".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss\n.temp 125\n.param vdd=1.08\n"));
        assert!(deck.contains("BA a 0 V={high_a*vdd} + {move_a}*v(drive)\n"));
        assert!(deck.contains("XCELL z a b c d clk vdd 0 domino_or4_fdl_1\n"));
        assert!(deck.contains("integ i(BA)"));
        assert!(deck.contains("par('-i(VDD) - {high_a}*i(BA) - {high_b}*i(BB) - {high_c}*i(BC) - {high_d}*i(BD)')"));
    }

    #[test]
    fn the_pool_returns_results_in_order_and_the_first_error() {
        let tasks: Vec<Box<dyn FnOnce() -> Result<usize, String> + Send>> = (0..6usize).map(|i| Box::new(move || Ok(i * i)) as Box<_>).collect();
        assert_eq!(run_pool(tasks, 3).unwrap(), [0, 1, 4, 9, 16, 25]);
        let tasks: Vec<Box<dyn FnOnce() -> Result<usize, String> + Send>> = (0..4usize)
            .map(|i| Box::new(move || if i == 2 { Err("deck hold (C) failed".to_string()) } else { Ok(i) }) as Box<_>)
            .collect();
        assert_eq!(run_pool(tasks, 1).unwrap_err(), "deck hold (C) failed");
    }
}
