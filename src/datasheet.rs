use crate::cdl::{self, Device, Polarity, Subckt};
use crate::char::{Corner, CORNERS};
use crate::liberty_read::{Group, Liberty, Table};
use crate::logic::Expr;
use crate::template::Template;
use crate::verilog::{largest, middle, Pick};
use rust_decimal::prelude::ToPrimitive;
use rust_decimal::Decimal;
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::str::FromStr;

/// The clock pin of every domino cell.
const CLOCK: &str = "CLK";

/// The header and rule of the table that `signoff run` writes to spec/table.md.
const SPEC_HEADER: &str = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |";
const SPEC_COLUMNS: usize = 8;

/// Where the stage reads its inputs and writes the page.
pub struct Sources {
    pub root: PathBuf,
    pub cells: PathBuf,
    /// spec/table.md from the last `signoff run`.
    pub spec_table: PathBuf,
    /// The file whose [[spec]] rows that table lists, in the same order.
    pub spec_rows: PathBuf,
    pub out: PathBuf,
}

/// The page and its plot.
pub struct Sheet {
    pub page: String,
    pub plot: String,
}

/// The files that the stage writes for a cell.
pub fn outputs(cell: &str, out: &Path) -> (PathBuf, PathBuf) {
    (out.join(format!("{cell}.md")), out.join(format!("{cell}_clk_z.svg")))
}

/// Writes doc/datasheets/CELL.md and its plot. Both are generated before either is written, so a
/// failure leaves the committed page as it was.
pub fn run(cell: &str, sources: &Sources) -> Result<(), String> {
    let sheet = generate(cell, sources)?;
    let (page, plot) = outputs(cell, &sources.out);
    crate::write_atomic(&plot, |partial| std::fs::write(partial, &sheet.plot).map_err(|e| format!("{}: {e}", partial.display())))?;
    crate::write_atomic(&page, |partial| std::fs::write(partial, &sheet.page).map_err(|e| format!("{}: {e}", partial.display())))
}

/// The part of cell.toml that the page shows.
#[derive(serde::Deserialize)]
struct Description {
    function: String,
    style: String,
    drive: i64,
    nearest_kit_gate: String,
    #[serde(default)]
    keeper: Vec<String>,
}

pub fn generate(cell: &str, sources: &Sources) -> Result<Sheet, String> {
    let root = &sources.root;
    let folder = sources.cells.join(cell);

    // Schematic and description
    let cdl_path = folder.join(format!("{cell}.cdl"));
    let cdl_name = shown(&cdl_path, root);
    let subckt = cdl::read(&cdl_path).map_err(|e| e.to_string())?;
    if subckt.name != cell {
        return Err(format!("{} holds subcircuit {}, not {cell}", cdl_path.display(), subckt.name));
    }
    let toml_path = folder.join("cell.toml");
    let text = std::fs::read_to_string(&toml_path).map_err(|e| format!("{}: {e}", toml_path.display()))?;
    let description: Description = toml::from_str(&text).map_err(|e| format!("{}: {e}", toml_path.display()))?;
    if description.keeper.is_empty() {
        return Err(format!("{}: names no keeper devices", toml_path.display()));
    }
    let ratio = keeper_ratio(&subckt, &description.keeper, &cdl_path.display().to_string())?;
    let cdl_text = std::fs::read_to_string(&cdl_path).map_err(|e| format!("{}: {e}", cdl_path.display()))?;
    let (stated, stated_line) = stated_ratio(&cdl_text, &cdl_path.display().to_string())?;
    let kr = ratio.value(stated.scale());
    if kr != stated {
        return Err(format!(
            "{}:{stated_line}: the header states KR = {stated}, and the devices give {} / {} = {}",
            cdl_path.display(),
            ratio.keeper_nm,
            ratio.evaluation_nm,
            ratio.value(4)
        ));
    }
    let inputs: Vec<String> = subckt.ports.iter().filter(|p| subckt.pininfo.get(*p) == Some(&'I')).cloned().collect();
    if !inputs.iter().any(|p| p == CLOCK) {
        return Err(format!("{}: no input {CLOCK}", cdl_path.display()));
    }
    let data: Vec<String> = inputs.iter().filter(|p| *p != CLOCK).cloned().collect();
    let driven: Vec<String> = subckt.ports.iter().filter(|p| subckt.pininfo.get(*p) == Some(&'O')).cloned().collect();
    let output = match driven.as_slice() {
        [one] => one.clone(),
        _ => return Err(format!("{}: {} outputs; the page takes one", cdl_path.display(), driven.len())),
    };
    let function = Expr::parse(&description.function).map_err(|e| format!("{}: {e}", toml_path.display()))?;

    // Abstract
    let lef_path = root.join("lef").join(format!("{cell}.lef"));
    let lef_text = std::fs::read_to_string(&lef_path).map_err(|e| format!("{}: {e}", lef_path.display()))?;
    let lef = read_lef(&lef_text, &lef_path.display().to_string(), cell)?;
    let template_path = root.join(crate::TEMPLATE);
    let template = Template::load(&template_path)?;
    let size = Size::of(&lef, &template, &lef_path.display().to_string())?;
    for port in &subckt.ports {
        let direction = match subckt.pininfo.get(port) {
            Some('I') => "INPUT",
            Some('O') => "OUTPUT",
            Some(_) => "INOUT",
            None => return Err(format!("{}: port {port} has no direction in *.PININFO", cdl_path.display())),
        };
        let pin = lef.pins.iter().find(|p| &p.name == port).ok_or_else(|| format!("{}: MACRO {cell} has no PIN {port}", lef_path.display()))?;
        if pin.direction != direction {
            return Err(format!("{}: PIN {port} is {}, and the CDL makes it {direction}", lef_path.display(), pin.direction));
        }
    }

    // Liberty of each corner
    let mut views = Vec::new();
    for corner in CORNERS.iter() {
        let path = root.join("lib").join(format!("domino_{}.lib", corner.name));
        let view = CornerView::read(&path, root, corner, cell, &output, &data, &subckt)?;
        if !same_function(&view.function, &function, &inputs)? {
            return Err(format!("{}: Z has function '{}', and cell.toml says '{}'", view.file, view.function_text, description.function));
        }
        if view.area != size.area() {
            return Err(format!("{}: area is {}, and the LEF gives {} um²", view.file, view.area, size.area()));
        }
        views.push(view);
    }
    let leakage_states = leakage_states(&views, &function, &inputs)?;

    // Specification rows
    let table_text = std::fs::read_to_string(&sources.spec_table).map_err(|e| match e.kind() {
        std::io::ErrorKind::NotFound => {
            format!("{}: the specification table is missing; `make signoff` (or `make`) writes it", sources.spec_table.display())
        }
        _ => format!("{}: {e}", sources.spec_table.display()),
    })?;
    let table = read_spec_table(&table_text, &sources.spec_table.display().to_string())?;
    let rows_text = std::fs::read_to_string(&sources.spec_rows).map_err(|e| format!("{}: {e}", sources.spec_rows.display()))?;
    let rows = read_spec_rows(&rows_text, &sources.spec_rows.display().to_string())?;
    let spec = rows_of_cell(&rows, &table, cell, &sources.spec_table.display().to_string(), &sources.spec_rows.display().to_string())?;

    let inputs_named = Named {
        toml: shown(&toml_path, root),
        cdl: cdl_name,
        lef: shown(&lef_path, root),
        template: shown(&template_path, root),
        spec_table: shown(&sources.spec_table, root),
        spec_rows: shown(&sources.spec_rows, root),
    };
    let plot_name = outputs(cell, Path::new("")).1.display().to_string();
    let page = write_page(&Page {
        cell,
        named: &inputs_named,
        description: &description,
        subckt: &subckt,
        output: &output,
        data: &data,
        lef: &lef,
        size: &size,
        ratio: &ratio,
        kr,
        views: &views,
        leakage_states: &leakage_states,
        spec: &spec,
        plot_name: &plot_name,
    })?;
    let plot = write_plot(cell, &views)?;
    Ok(Sheet { page, plot })
}

/// A path as the page names it: relative to the project root, and never absolute.
fn shown(path: &Path, root: &Path) -> String {
    let full = std::fs::canonicalize(path).unwrap_or_else(|_| path.to_path_buf());
    let base = std::fs::canonicalize(root).unwrap_or_else(|_| root.to_path_buf());
    match full.strip_prefix(&base) {
        Ok(relative) => relative.display().to_string(),
        Err(_) => path.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default(),
    }
}

/// A number in the page's unit, with every digit that it has and at least `places` decimals,
/// and a true minus sign.
fn show(value: Decimal, places: u32) -> String {
    let value = value.normalize();
    let text = format!("{:.*}", value.scale().max(places) as usize, value);
    match text.strip_prefix('-') {
        Some(rest) => format!("\u{2212}{rest}"),
        None => text,
    }
}

fn cell_text(text: &str) -> String {
    text.replace('|', "\\|")
}

// Keeper ratio

/// The keeper devices and evaluation transistors of a cell, for KR = Wkeeper / Weval.
#[derive(Debug, Clone, PartialEq)]
pub struct KeeperRatio {
    pub keepers: Vec<Device>,
    pub evaluation: Vec<Device>,
    pub keeper_nm: i64,
    pub evaluation_nm: i64,
}

impl KeeperRatio {
    pub fn value(&self, places: u32) -> Decimal {
        (Decimal::from(self.keeper_nm) / Decimal::from(self.evaluation_nm)).round_dp(places)
    }
}

/// Wkeeper is the width of the keeper devices that cell.toml names, together, and Weval the width
/// of one evaluation transistor, an NMOS whose gate is a data input. The evaluation transistors
/// must all have one width, since the plan defines KR by one of them.
pub fn keeper_ratio(subckt: &Subckt, keepers: &[String], file: &str) -> Result<KeeperRatio, String> {
    let mut found = Vec::new();
    for name in keepers {
        let device = subckt
            .devices
            .iter()
            .find(|d| &d.name == name)
            .ok_or_else(|| format!("{file}: has no device {name}, which cell.toml names as a keeper"))?;
        found.push(device.clone());
    }
    let data: Vec<&String> = subckt.ports.iter().filter(|p| subckt.pininfo.get(*p) == Some(&'I') && *p != CLOCK).collect();
    let evaluation: Vec<Device> = subckt.devices.iter().filter(|d| d.polarity == Polarity::Nmos && data.contains(&&d.gate)).cloned().collect();
    let widths: BTreeSet<i64> = evaluation.iter().map(|d| d.w_nm).collect();
    let evaluation_nm = match widths.len() {
        1 => *widths.iter().next().unwrap(),
        0 => return Err(format!("{file}: no NMOS has its gate on a data input, so there is no Weval")),
        _ => {
            let listed: Vec<String> = evaluation.iter().map(|d| format!("{} {} nm", d.name, d.w_nm)).collect();
            return Err(format!("{file}: the evaluation transistors differ in width ({}), and KR takes one Weval", listed.join(", ")));
        }
    };
    let keeper_nm = found.iter().map(|d| d.w_nm).sum();
    Ok(KeeperRatio { keepers: found, evaluation, keeper_nm, evaluation_nm })
}

/// The KR that a CDL's header states, the last number on its one "KR =" comment line, with that line.
pub fn stated_ratio(text: &str, file: &str) -> Result<(Decimal, usize), String> {
    let mut found = text.lines().enumerate().filter(|(_, line)| line.trim_start().starts_with('*') && line.contains("KR ="));
    let (index, line) = found.next().ok_or_else(|| format!("{file}: the header states no KR"))?;
    if let Some((again, _)) = found.next() {
        return Err(format!("{file}:{}: a second KR line", again + 1));
    }
    let last = line.rsplit('=').next().unwrap_or("").trim();
    let value = Decimal::from_str(last).map_err(|_| format!("{file}:{}: KR '{last}' is not a number", index + 1))?;
    Ok((value, index + 1))
}

// LEF

#[derive(Debug, Clone, PartialEq)]
pub struct Abstract {
    pub width: Decimal,
    pub height: Decimal,
    pub site: String,
    pub pins: Vec<LefPin>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct LefPin {
    pub name: String,
    pub direction: String,
    pub usage: String,
}

/// The size, site and pins of one MACRO. Shapes are skipped.
pub fn read_lef(text: &str, file: &str, cell: &str) -> Result<Abstract, String> {
    let mut words: Vec<(usize, String)> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.split('#').next().unwrap_or("").replace(';', " ; ");
        words.extend(line.split_whitespace().map(|w| (index + 1, w.to_string())));
    }
    let word = |at: usize| words.get(at).map(|(_, w)| w.as_str());
    let line_of = |at: usize| words.get(at).or(words.last()).map(|(l, _)| *l).unwrap_or(1);
    let statement = |at: usize| -> Result<(Vec<String>, usize), String> {
        let mut args = Vec::new();
        let mut next = at + 1;
        loop {
            match word(next) {
                Some(";") => return Ok((args, next + 1)),
                Some(w) => args.push(w.to_string()),
                None => return Err(format!("{file}:{}: {} has no ';'", line_of(at), word(at).unwrap_or(""))),
            }
            next += 1;
        }
    };

    let start = (0..words.len()).find(|&i| word(i) == Some("MACRO") && word(i + 1) == Some(cell));
    let start = start.ok_or_else(|| format!("{file}: has no MACRO {cell}"))?;
    let mut size = None;
    let mut site = None;
    let mut pins = Vec::new();
    let mut at = start + 2;
    loop {
        match word(at) {
            None => return Err(format!("{file}:{}: MACRO {cell} is not closed", line_of(start))),
            Some("END") if word(at + 1) == Some(cell) => break,
            Some("END") => return Err(format!("{file}:{}: END {} inside MACRO {cell}", line_of(at), word(at + 1).unwrap_or(""))),
            Some("SIZE") => {
                let (args, next) = statement(at)?;
                let number = |text: &str| Decimal::from_str(text).ok().filter(|n| *n > Decimal::ZERO);
                size = match args.as_slice() {
                    [w, by, h] if by == "BY" => number(w).zip(number(h)),
                    _ => None,
                };
                if size.is_none() {
                    return Err(format!("{file}:{}: SIZE '{}' is not 'WIDTH BY HEIGHT'", line_of(at), args.join(" ")));
                }
                at = next;
            }
            Some("SITE") => {
                let (args, next) = statement(at)?;
                site = args.first().cloned();
                at = next;
            }
            Some("PIN") => {
                let name = word(at + 1).ok_or_else(|| format!("{file}:{}: PIN has no name", line_of(at)))?.to_string();
                let opened = at;
                let mut direction = None;
                let mut usage = "SIGNAL".to_string();
                at += 2;
                loop {
                    match word(at) {
                        None => return Err(format!("{file}:{}: PIN {name} is not closed", line_of(opened))),
                        Some("END") if word(at + 1) == Some(name.as_str()) => {
                            at += 2;
                            break;
                        }
                        Some("END") => return Err(format!("{file}:{}: END {} inside PIN {name}", line_of(at), word(at + 1).unwrap_or(""))),
                        Some("PORT") => {
                            at += 1;
                            while word(at) != Some("END") {
                                if word(at).is_none() {
                                    return Err(format!("{file}:{}: a PORT of PIN {name} is not closed", line_of(opened)));
                                }
                                at = statement(at)?.1;
                            }
                            at += 1;
                        }
                        Some(key) => {
                            let key = key.to_string();
                            let (args, next) = statement(at)?;
                            match (key.as_str(), args.as_slice()) {
                                ("DIRECTION", [value]) => direction = Some(value.clone()),
                                ("USE", [value]) => usage = value.clone(),
                                ("DIRECTION" | "USE", _) => {
                                    return Err(format!("{file}:{}: PIN {name}: {key} '{}' is not one word", line_of(at), args.join(" ")))
                                }
                                _ => {}
                            }
                            at = next;
                        }
                    }
                }
                let direction = direction.ok_or_else(|| format!("{file}:{}: PIN {name} has no DIRECTION", line_of(opened)))?;
                pins.push(LefPin { name, direction, usage });
            }
            Some("OBS") => {
                at += 1;
                while word(at) != Some("END") {
                    if word(at).is_none() {
                        return Err(format!("{file}: the OBS of MACRO {cell} is not closed"));
                    }
                    at = statement(at)?.1;
                }
                at += 1;
            }
            Some(_) => at = statement(at)?.1,
        }
    }
    let (width, height) = size.ok_or_else(|| format!("{file}:{}: MACRO {cell} has no SIZE", line_of(start)))?;
    let site = site.ok_or_else(|| format!("{file}:{}: MACRO {cell} has no SITE", line_of(start)))?;
    Ok(Abstract { width, height, site, pins })
}

/// The cell's outline in whole sites of the row template.
struct Size {
    width: Decimal,
    height: Decimal,
    site: String,
    site_width: Decimal,
    sites: i64,
}

impl Size {
    fn of(lef: &Abstract, template: &Template, file: &str) -> Result<Size, String> {
        let nm = Decimal::from(1000);
        let site_width = Decimal::from(template.site_width) / nm;
        if lef.site != template.site {
            return Err(format!("{file}: SITE {} is not the row's {}", lef.site, template.site));
        }
        if lef.height * nm != Decimal::from(template.height) {
            return Err(format!("{file}: the height {} um is not the row's {} nm", lef.height, template.height));
        }
        let sites = lef.width / site_width;
        if sites.fract() != Decimal::ZERO {
            return Err(format!("{file}: the width {} um is not a whole number of {} um sites", lef.width, site_width));
        }
        let sites = sites.to_i64().ok_or_else(|| format!("{file}: the width {} um is out of range", lef.width))?;
        Ok(Size { width: lef.width, height: lef.height, site: lef.site.clone(), site_width, sites })
    }

    fn area(&self) -> Decimal {
        (self.width * self.height).normalize()
    }
}

// Liberty

/// Factors from a Liberty file's units to the page's: ps, fF and pW.
struct Units {
    time: Decimal,
    load: Decimal,
    leakage: Decimal,
}

impl Units {
    fn of(liberty: &Liberty) -> Result<Units, String> {
        let file = &liberty.file;
        let simple = |name: &str| liberty.library.attribute(name).ok_or_else(|| format!("{file}: has no {name}"));
        let time = match simple("time_unit")?.text.as_str() {
            "1ns" => Decimal::from(1000),
            "1ps" => Decimal::ONE,
            other => return Err(format!("{file}:{}: time_unit {other} is neither 1ns nor 1ps", simple("time_unit")?.line)),
        };
        let leakage = match simple("leakage_power_unit")?.text.as_str() {
            "1pW" => Decimal::ONE,
            "1nW" => Decimal::from(1000),
            "1uW" => Decimal::from(1_000_000),
            other => return Err(format!("{file}:{}: leakage_power_unit {other} is not 1pW, 1nW or 1uW", simple("leakage_power_unit")?.line)),
        };
        let load_args = liberty.library.complex("capacitive_load_unit").ok_or_else(|| format!("{file}: has no capacitive_load_unit"))?;
        let words: Vec<String> = load_args.iter().map(|w| w.text.to_ascii_lowercase()).collect();
        let load = match words.iter().map(String::as_str).collect::<Vec<_>>().as_slice() {
            ["1", "pf"] => Decimal::from(1000),
            ["1", "ff"] => Decimal::ONE,
            _ => {
                let line = load_args.first().map(|w| w.line).unwrap_or(liberty.library.line);
                return Err(format!("{file}:{line}: capacitive_load_unit ({}) is neither (1,pf) nor (1,ff)", words.join(",")));
            }
        };
        Ok(Units { time, load, leakage })
    }
}

/// One axis of a table: what it indexes and the factor to the page's unit.
#[derive(Clone)]
struct Axis {
    words: &'static str,
    factor: Decimal,
    unit: &'static str,
}

/// A value that the page shows, in its unit, with the point of the table that it came from.
#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub value: Decimal,
    pub point: String,
}

impl Entry {
    fn from_pick(pick: &Pick, factor: Decimal, axes: &(Axis, Axis)) -> Entry {
        let (first, second) = axes;
        let point = format!(
            "{} of {} {} (index_1[{}]) and {} of {} {} (index_2[{}])",
            first.words,
            show(pick.index_1 * first.factor, 1),
            first.unit,
            pick.row,
            second.words,
            show(pick.index_2 * second.factor, 1),
            second.unit,
            pick.column
        );
        Entry { value: pick.value * factor, point }
    }
}

/// The variables of the lu_table_template that a table names, as axes.
fn axes(liberty: &Liberty, units: &Units, timing: &Group, kind: &str, context: &str) -> Result<(Axis, Axis), String> {
    let file = &liberty.file;
    let group = timing.groups(kind).next().ok_or_else(|| format!("{file}:{}: {context}: no {kind} table", timing.line))?;
    let name = group.name();
    let template = liberty
        .library
        .groups("lu_table_template")
        .find(|t| t.name() == name)
        .ok_or_else(|| format!("{file}:{}: {context}, {kind}: no lu_table_template ({name})", group.line))?;
    let axis = |variable: &str| -> Result<Axis, String> {
        let word = template.attribute(variable).ok_or_else(|| format!("{file}:{}: lu_table_template ({name}) has no {variable}", template.line))?;
        Ok(match word.text.as_str() {
            "input_net_transition" => Axis { words: "an input slew", factor: units.time, unit: "ps" },
            "total_output_net_capacitance" => Axis { words: "a load", factor: units.load, unit: "fF" },
            "constrained_pin_transition" => Axis { words: "an input slew", factor: units.time, unit: "ps" },
            "related_pin_transition" => Axis { words: "a CLK slew", factor: units.time, unit: "ps" },
            other => return Err(format!("{file}:{}: lu_table_template ({name}): {variable} {other} is not one the page knows", word.line)),
        })
    };
    Ok((axis("variable_1")?, axis("variable_2")?))
}

/// What the page takes from one corner's Liberty.
struct CornerView {
    corner: &'static Corner,
    /// The file as messages name it, and as the page does.
    file: String,
    name: String,
    function: Expr,
    function_text: String,
    area: Decimal,
    /// Input capacitance in fF, by pin.
    capacitance: BTreeMap<String, Decimal>,
    /// Largest load of the output in fF.
    max_load: Decimal,
    evaluate: Entry,
    precharge: Entry,
    arcs: Vec<(String, Entry)>,
    setup: Vec<(String, Entry)>,
    hold: Vec<(String, Entry)>,
    /// The plotted rows: the input slew in ps, and (load in fF, delay in ps) along it.
    slew: Decimal,
    evaluate_row: Vec<(Decimal, Decimal)>,
    precharge_row: Vec<(Decimal, Decimal)>,
    /// `when` and leakage in pW, in file order.
    leakage: Vec<(String, Decimal, usize)>,
}

impl CornerView {
    fn read(
        path: &Path,
        root: &Path,
        corner: &'static Corner,
        cell: &str,
        output: &str,
        data: &[String],
        subckt: &Subckt,
    ) -> Result<CornerView, String> {
        let liberty = Liberty::read(path)?;
        let file = liberty.file.clone();
        let units = Units::of(&liberty)?;
        let lib_cell = liberty.cell(cell)?;
        let area = lib_cell.attribute("area").ok_or_else(|| format!("{file}:{}: cell {cell} has no area", lib_cell.line))?;
        let area = Decimal::from_str(&area.text).map_err(|_| format!("{file}:{}: area '{}' is not a number", area.line, area.text))?.normalize();

        // Pins, in the order of the .SUBCKT line
        let mut capacitance = BTreeMap::new();
        let mut max_load = None;
        for port in &subckt.ports {
            let wanted = match subckt.pininfo.get(port) {
                Some('I') => "input",
                Some('O') => "output",
                _ => continue,
            };
            let pin = liberty.pin(lib_cell, port)?;
            let number = |name: &str| -> Result<Decimal, String> {
                let word = pin.attribute(name).ok_or_else(|| format!("{file}:{}: cell {cell}, pin {port} has no {name}", pin.line))?;
                Decimal::from_str(&word.text).map_err(|_| format!("{file}:{}: {name} '{}' is not a number", word.line, word.text))
            };
            match pin.attribute("direction") {
                Some(d) if d.text == wanted => {}
                Some(d) => return Err(format!("{file}:{}: pin {port} is {}, and the CDL makes it {wanted}", d.line, d.text)),
                None => return Err(format!("{file}:{}: cell {cell}, pin {port} has no direction", pin.line)),
            }
            if wanted == "input" {
                capacitance.insert(port.clone(), number("capacitance")? * units.load);
            } else {
                max_load = Some(number("max_capacitance")? * units.load);
            }
        }
        let max_load = max_load.ok_or_else(|| format!("{}: the CDL has no output", subckt.name))?;

        // Function of the output
        let z = liberty.pin(lib_cell, output)?;
        let function_word = z.attribute("function").ok_or_else(|| format!("{file}:{}: cell {cell}, pin {output} has no function", z.line))?;
        let function = Expr::parse(&function_word.text).map_err(|e| format!("{file}:{}: {e}", function_word.line))?;

        // Delays at the middle of their tables
        let delay = |related: &str, timing_type: &str, kind: &str| -> Result<(Table, Entry, (Axis, Axis)), String> {
            let context = format!("cell {cell}, pin {output}, timing ({related}, {timing_type})");
            let timing = liberty.timing(lib_cell, z, related, timing_type)?;
            let table = liberty.table(timing, kind, &context)?;
            let axes = axes(&liberty, &units, timing, kind, &context)?;
            let entry = Entry::from_pick(&middle(&table), units.time, &axes);
            Ok((table, entry, axes))
        };
        let (rise_table, evaluate, rise_axes) = delay(CLOCK, "rising_edge", "cell_rise")?;
        let (fall_table, precharge, _) = delay(CLOCK, "falling_edge", "cell_fall")?;
        let mut arcs = Vec::new();
        for input in data {
            arcs.push((input.clone(), delay(input, "combinational_rise", "cell_rise")?.1));
        }

        // Setup and hold at the largest entry of their tables
        let mut setup = Vec::new();
        let mut hold = Vec::new();
        for input in data {
            let pin = liberty.pin(lib_cell, input)?;
            for (timing_type, list) in [("setup_rising", &mut setup), ("hold_rising", &mut hold)] {
                let context = format!("cell {cell}, pin {input}, timing ({CLOCK}, {timing_type})");
                let timing = liberty.timing(lib_cell, pin, CLOCK, timing_type)?;
                let table = liberty.table(timing, "fall_constraint", &context)?;
                let axes = axes(&liberty, &units, timing, "fall_constraint", &context)?;
                list.push((input.clone(), Entry::from_pick(&largest(&table), units.time, &axes)));
            }
        }

        // The plotted rows: both CLK edges at the middle input slew
        let row = middle(&rise_table).row;
        let slew = rise_table.index_1[row] * rise_axes.0.factor;
        let along = |table: &Table, what: &str| -> Result<Vec<(Decimal, Decimal)>, String> {
            if table.index_1.get(row).map(|s| *s * rise_axes.0.factor) != Some(slew) {
                return Err(format!("{file}:{}: the {what} table has no row at the evaluate table's input slew {slew} ps", table.line));
            }
            Ok(table.index_2.iter().zip(&table.values[row]).map(|(load, delay)| (*load * rise_axes.1.factor, *delay * units.time)).collect())
        };
        let evaluate_row = along(&rise_table, "cell_rise")?;
        let precharge_row = along(&fall_table, "cell_fall")?;

        // Leakage states
        let mut leakage = Vec::new();
        for group in lib_cell.groups("leakage_power") {
            let when = group.attribute("when").ok_or_else(|| format!("{file}:{}: a leakage_power group has no when", group.line))?;
            let value = group.attribute("value").ok_or_else(|| format!("{file}:{}: a leakage_power group has no value", group.line))?;
            let number =
                Decimal::from_str(&value.text).map_err(|_| format!("{file}:{}: leakage value '{}' is not a number", value.line, value.text))?;
            leakage.push((when.text.clone(), number * units.leakage, when.line));
        }
        if leakage.is_empty() {
            return Err(format!("{file}:{}: cell {cell} has no leakage_power group", lib_cell.line));
        }

        Ok(CornerView {
            corner,
            file,
            name: shown(path, root),
            function,
            function_text: function_word.text.clone(),
            area,
            capacitance,
            max_load,
            evaluate,
            precharge,
            arcs,
            setup,
            hold,
            slew,
            evaluate_row,
            precharge_row,
            leakage,
        })
    }
}

/// Whether two functions agree on every state of the inputs.
fn same_function(first: &Expr, second: &Expr, inputs: &[String]) -> Result<bool, String> {
    for state in states(inputs)? {
        if first.eval(&state)? != second.eval(&state)? {
            return Ok(false);
        }
    }
    Ok(true)
}

fn states(inputs: &[String]) -> Result<Vec<BTreeMap<String, bool>>, String> {
    if inputs.len() > 20 {
        return Err(format!("{} inputs are too many to enumerate", inputs.len()));
    }
    Ok((0u32..(1 << inputs.len())).map(|v| inputs.iter().enumerate().map(|(bit, n)| (n.clone(), v >> bit & 1 == 1)).collect()).collect())
}

/// Names each leakage state by what the cell is doing in it, after checking that both corners
/// list the same states.
fn leakage_states(views: &[CornerView], function: &Expr, inputs: &[String]) -> Result<Vec<(String, String)>, String> {
    let first = &views[0];
    for other in &views[1..] {
        let mine: Vec<&String> = first.leakage.iter().map(|(w, _, _)| w).collect();
        let theirs: Vec<&String> = other.leakage.iter().map(|(w, _, _)| w).collect();
        if mine != theirs {
            return Err(format!("{} and {} list different leakage states", first.file, other.file));
        }
    }
    let mut named = Vec::new();
    for (when, _, line) in &first.leakage {
        let condition = Expr::parse(when).map_err(|e| format!("{}:{line}: when: {e}", first.file))?;
        let mut clock = BTreeSet::new();
        let mut output = BTreeSet::new();
        for state in states(inputs)? {
            if condition.eval(&state).map_err(|e| format!("{}:{line}: when: {e}", first.file))? {
                clock.insert(state[CLOCK]);
                output.insert(function.eval(&state)?);
            }
        }
        let words = match (clock.iter().collect::<Vec<_>>().as_slice(), output.iter().collect::<Vec<_>>().as_slice()) {
            ([], _) => return Err(format!("{}:{line}: when '{when}' holds in no state", first.file)),
            ([false], _) => "precharge",
            ([true], [false]) => "evaluate, Z low",
            ([true], [true]) => "evaluate, Z high",
            _ => "mixed",
        };
        named.push((words.to_string(), when.clone()));
    }
    Ok(named)
}

// Specification

/// A [[spec]] row of the limits file.
#[derive(Debug, Clone, PartialEq)]
pub struct SpecRow {
    pub name: String,
    pub about: String,
    pub unit: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
}

/// A row of spec/table.md, with its line.
#[derive(Debug, Clone, PartialEq)]
pub struct TableRow {
    pub line: usize,
    pub row: String,
    pub limit: String,
    pub worst: Option<f64>,
    pub worst_text: String,
    pub unit: String,
    pub place: String,
    pub status: String,
}

pub fn read_spec_rows(text: &str, file: &str) -> Result<Vec<SpecRow>, String> {
    let value: toml::Value = text.parse().map_err(|e: toml::de::Error| format!("{file}: {e}"))?;
    let entries = match value.get("spec") {
        Some(toml::Value::Array(entries)) => entries,
        Some(_) => return Err(format!("{file}: spec is not an array of tables")),
        None => return Err(format!("{file}: has no [[spec]] row")),
    };
    let mut rows = Vec::new();
    for (index, entry) in entries.iter().enumerate() {
        let text = |key: &str| entry.get(key).and_then(|v| v.as_str()).map(str::to_string);
        let number = |key: &str| -> Result<Option<f64>, String> {
            match entry.get(key) {
                None => Ok(None),
                Some(toml::Value::Integer(n)) => Ok(Some(*n as f64)),
                Some(toml::Value::Float(x)) => Ok(Some(*x)),
                Some(_) => Err(format!("{file}: [[spec]] row {}: {key} is not a number", index + 1)),
            }
        };
        let name = text("name").ok_or_else(|| format!("{file}: [[spec]] row {} has no name", index + 1))?;
        rows.push(SpecRow {
            about: text("about").unwrap_or_default(),
            unit: text("unit").unwrap_or_default(),
            min: number("min")?,
            max: number("max")?,
            name,
        });
    }
    Ok(rows)
}

/// The cells of a Markdown table line, with "\|" kept inside a cell.
fn table_cells(line: &str) -> Option<Vec<String>> {
    let inner = line.strip_prefix("| ")?.strip_suffix(" |")?;
    let mut cells = Vec::new();
    let mut current = String::new();
    let mut chars = inner.chars().peekable();
    while let Some(c) = chars.next() {
        match c {
            '\\' if chars.peek() == Some(&'|') => {
                current.push('|');
                chars.next();
            }
            '|' => {
                cells.push(current.trim().to_string());
                current.clear();
            }
            _ => current.push(c),
        }
    }
    cells.push(current.trim().to_string());
    Some(cells)
}

pub fn read_spec_table(text: &str, file: &str) -> Result<Vec<TableRow>, String> {
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, line)) if line == SPEC_HEADER => {}
        _ => return Err(format!("{file}:1: is not the table of `signoff run`, whose first line is '{SPEC_HEADER}'")),
    }
    match lines.next() {
        Some((_, line)) if line == "|---".repeat(SPEC_COLUMNS) + "|" => {}
        _ => return Err(format!("{file}:2: the header has no rule line")),
    }
    let mut rows = Vec::new();
    for (index, line) in lines {
        let number = index + 1;
        let cells = table_cells(line).filter(|c| c.len() == SPEC_COLUMNS);
        let cells = cells.ok_or_else(|| format!("{file}:{number}: '{line}' is not a row of {SPEC_COLUMNS} cells"))?;
        let worst = match cells[2].as_str() {
            "" => None,
            text => Some(text.parse::<f64>().map_err(|_| format!("{file}:{number}: the worst value '{text}' is not a number"))?),
        };
        let status = cells[7].clone();
        let base = status.strip_suffix(" (stretch)").unwrap_or(&status);
        let base = base.strip_suffix(" on the schematic").unwrap_or(base);
        if !["not measured", "measured", "met", "missed"].contains(&base) {
            return Err(format!("{file}:{number}: status '{status}' is not one that signoff writes"));
        }
        if worst.is_none() != (base == "not measured") {
            return Err(format!("{file}:{number}: status '{status}' with a worst value of '{}'", cells[2]));
        }
        rows.push(TableRow {
            line: number,
            row: cells[0].clone(),
            limit: cells[1].clone(),
            worst,
            worst_text: cells[2].clone(),
            unit: cells[3].clone(),
            place: cells[4].clone(),
            status,
        });
    }
    Ok(rows)
}

/// The bounds that a Limit cell states: "at least A", "at most B", both, or "no limit".
fn limits_of(text: &str) -> Option<(Option<f64>, Option<f64>)> {
    if text == "no limit" {
        return Some((None, None));
    }
    let mut bounds = (None, None);
    for part in text.split(", ") {
        if let Some(value) = part.strip_prefix("at least ") {
            bounds.0 = Some(value.parse().ok()?);
        } else if let Some(value) = part.strip_prefix("at most ") {
            bounds.1 = Some(value.parse().ok()?);
        } else {
            return None;
        }
    }
    Some(bounds)
}

/// signoff prints a limit to seven significant digits.
fn same_bound(table: Option<f64>, row: Option<f64>) -> bool {
    match (table, row) {
        (None, None) => true,
        (Some(a), Some(b)) => (a - b).abs() <= 1e-6 * b.abs().max(1e-30),
        _ => false,
    }
}

/// The table lists the rows in the order of the limits file but names each by its `about`, which
/// many rows share, so each line is paired with the row at its place and checked against it.
/// A cell's rows are those whose name ends in its name without the "domino_" prefix.
pub fn rows_of_cell(rows: &[SpecRow], table: &[TableRow], cell: &str, table_file: &str, rows_file: &str) -> Result<Vec<(SpecRow, TableRow)>, String> {
    if rows.len() != table.len() {
        return Err(format!("{table_file}: {} rows, and {rows_file} has {}; run `make signoff` again", table.len(), rows.len()));
    }
    for (row, line) in rows.iter().zip(table) {
        let named = if row.about.is_empty() { &row.name } else { &row.about };
        if &line.row != named || line.unit != row.unit {
            return Err(format!("{table_file}:{}: '{}' in {} is not row {} ('{named}', {})", line.line, line.row, line.unit, row.name, row.unit));
        }
        match limits_of(&line.limit) {
            Some((least, most)) if same_bound(least, row.min) && same_bound(most, row.max) => {}
            _ => return Err(format!("{table_file}:{}: limit '{}' is not that of row {}", line.line, line.limit, row.name)),
        }
    }
    let suffix = format!("_{}", cell.strip_prefix("domino_").unwrap_or(cell));
    let mine: Vec<(SpecRow, TableRow)> =
        rows.iter().zip(table).filter(|(row, _)| row.name.ends_with(&suffix)).map(|(r, t)| (r.clone(), t.clone())).collect();
    if mine.is_empty() {
        return Err(format!("{rows_file}: no [[spec]] row name ends in {suffix}"));
    }
    Ok(mine)
}

// Page

struct Named {
    toml: String,
    cdl: String,
    lef: String,
    template: String,
    spec_table: String,
    spec_rows: String,
}

struct Page<'a> {
    cell: &'a str,
    named: &'a Named,
    description: &'a Description,
    subckt: &'a Subckt,
    output: &'a str,
    data: &'a [String],
    lef: &'a Abstract,
    size: &'a Size,
    ratio: &'a KeeperRatio,
    kr: Decimal,
    views: &'a [CornerView],
    leakage_states: &'a [(String, String)],
    spec: &'a [(SpecRow, TableRow)],
    plot_name: &'a str,
}

/// The point of a column of entries, when they share one, and the cell text of each entry.
fn column(entries: &[&Entry], unit: &str) -> (Option<String>, Vec<String>) {
    let points: BTreeSet<&String> = entries.iter().map(|e| &e.point).collect();
    if points.len() == 1 {
        let point = (*points.iter().next().unwrap()).clone();
        (Some(point), entries.iter().map(|e| format!("{} {unit}", show(e.value, 1))).collect())
    } else {
        (None, entries.iter().map(|e| format!("{} {unit} at {}", show(e.value, 1), e.point)).collect())
    }
}

fn microns(nm: i64) -> String {
    show(Decimal::from(nm) / Decimal::from(1000), 2)
}

fn names(items: &[&str]) -> String {
    match items {
        [] => String::new(),
        [one] => one.to_string(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    }
}

fn write_page(p: &Page) -> Result<String, String> {
    let cell = p.cell;
    let corners: Vec<&str> = p.views.iter().map(|v| v.corner.name).collect();
    let mut s = String::new();
    let mut line = |text: &str| {
        s.push_str(text);
        s.push('\n');
    };
    let row = |cells: &[String]| format!("| {} |", cells.join(" | "));
    let rule = |count: usize| "|---".repeat(count) + "|";

    line(&format!("# {cell}"));
    line("");
    let table = format!("the specification table {}", p.named.spec_table);
    let mut read = vec![p.named.toml.as_str(), p.named.cdl.as_str(), p.named.lef.as_str(), p.named.template.as_str()];
    read.extend(p.views.iter().map(|v| v.name.as_str()));
    read.push(&table);
    line(&format!(
        "This page is generated by `domino datasheet` (src/datasheet.rs), and `make datasheets` writes it again, so do not edit it. \
         It is read from {}, whose rows are named in {}.",
        names(&read),
        p.named.spec_rows
    ));
    line("");

    // Function
    line("## Function");
    line("");
    line(&row(&["function of Z".into(), "style".into(), "drive".into(), "nearest kit gate".into()]));
    line(&rule(4));
    line(&row(&[
        cell_text(&p.description.function),
        p.description.style.clone(),
        p.description.drive.to_string(),
        p.description.nearest_kit_gate.clone(),
    ]));
    line("");
    line(&format!(
        "CLK low precharges the dynamic node and holds {z} low. CLK high evaluates, and {z} rises once the function is true. \
         An input may rise at any time while CLK is high, and it then stays high until CLK falls. \
         An input that is high in precharge may fall before its setup time ahead of the CLK rise or after its hold time past it, \
         and {z} then keeps the value it evaluated to until CLK falls.",
        z = p.output
    ));
    line("");

    // Pins
    line("## Pins");
    line("");
    let mut header = vec!["pin".to_string(), "direction".to_string()];
    header.extend(corners.iter().map(|c| format!("capacitance, {c}")));
    line(&row(&header));
    line(&rule(header.len()));
    for port in &p.subckt.ports {
        let pin = p.lef.pins.iter().find(|pin| &pin.name == port).ok_or_else(|| format!("no LEF pin {port}"))?;
        let direction = match (pin.direction.as_str(), pin.usage.as_str()) {
            (_, "POWER") => "power".to_string(),
            (_, "GROUND") => "ground".to_string(),
            (direction, "CLOCK") => format!("{}, clock", direction.to_ascii_lowercase()),
            (direction, _) => direction.to_ascii_lowercase(),
        };
        let mut cells = vec![port.clone(), direction];
        for view in p.views {
            cells.push(view.capacitance.get(port).map(|c| format!("{} fF", show(*c, 2))).unwrap_or_default());
        }
        line(&row(&cells));
    }
    line("");
    let loads: BTreeSet<Decimal> = p.views.iter().map(|v| v.max_load.normalize()).collect();
    if loads.len() == 1 {
        line(&format!("{} drives at most {} fF at both corners, the max_capacitance of its Liberty.", p.output, show(p.views[0].max_load, 0)));
    } else {
        let each: Vec<String> = p.views.iter().map(|v| format!("{} fF at {}", show(v.max_load, 0), v.corner.name)).collect();
        line(&format!("{} drives at most {}, the max_capacitance of its Liberty.", p.output, each.join(" and ")));
    }
    line("");

    // Size
    line("## Size");
    line("");
    line(&row(&["width".into(), "height".into(), "sites".into(), "area".into()]));
    line(&rule(4));
    line(&row(&[
        format!("{} um", show(p.size.width, 2)),
        format!("{} um", show(p.size.height, 2)),
        format!("{} ({}, {} um)", p.size.sites, p.size.site, show(p.size.site_width, 2)),
        format!("{} um²", show(p.size.area(), 2)),
    ]));
    line("");

    // Keeper
    line("## Keeper");
    line("");
    let keepers: Vec<String> = p.ratio.keepers.iter().map(|d| format!("{} ({} um, gate {})", d.name, microns(d.w_nm), d.gate)).collect();
    let keepers: Vec<&str> = keepers.iter().map(String::as_str).collect();
    let evaluation: Vec<&str> = p.ratio.evaluation.iter().map(|d| d.name.as_str()).collect();
    let keeper_words = if p.ratio.keepers.len() == 1 {
        format!("The keeper is {}.", keepers[0])
    } else {
        format!("The keeper devices are {}, {} um together.", names(&keepers), microns(p.ratio.keeper_nm))
    };
    line(&format!(
        "{keeper_words} Each evaluation transistor ({}) is {} um wide, so KR = Wkeeper / Weval = {}.",
        names(&evaluation),
        microns(p.ratio.evaluation_nm),
        show(p.kr, 2)
    ));
    line("");

    // Delays
    line("## Timing");
    line("");
    let mut arcs: Vec<(String, Vec<&Entry>)> = vec![
        (format!("CLK to {}, evaluate (rising_edge, cell_rise)", p.output), p.views.iter().map(|v| &v.evaluate).collect()),
        (format!("CLK to {}, precharge (falling_edge, cell_fall)", p.output), p.views.iter().map(|v| &v.precharge).collect()),
    ];
    for (index, input) in p.data.iter().enumerate() {
        arcs.push((format!("{input} to {} (combinational_rise, cell_rise)", p.output), p.views.iter().map(|v| &v.arcs[index].1).collect()));
    }
    let every: Vec<&Entry> = arcs.iter().flat_map(|(_, e)| e.iter().copied()).collect();
    let (point, texts) = column(&every, "ps");
    match &point {
        Some(point) => line(&format!("Each delay is the middle entry of its Liberty table, at {point}.")),
        None => line("Each delay is the middle entry of its Liberty table, at the point given beside it."),
    }
    line("");
    let mut header = vec!["arc".to_string()];
    header.extend(corners.iter().map(|c| c.to_string()));
    line(&row(&header));
    line(&rule(header.len()));
    let width = p.views.len();
    for (index, (name, _)) in arcs.iter().enumerate() {
        let mut cells = vec![name.clone()];
        cells.extend(texts[index * width..(index + 1) * width].iter().cloned());
        line(&row(&cells));
    }
    line("");
    line(&format!("![CLK to {z} against load at both corners]({})", p.plot_name, z = p.output));
    line("");
    line(&format!(
        "The plot shows CLK to {} against the load at a CLK slew of {} ps, the middle row of the CLK tables, for both edges at both corners.",
        p.output,
        show(p.views[0].slew, 1)
    ));
    line("");

    // Constraints
    line("### Setup and hold");
    line("");
    let setups: Vec<&Entry> = p.data.iter().enumerate().flat_map(|(i, _)| p.views.iter().map(move |v| &v.setup[i].1)).collect();
    let holds: Vec<&Entry> = p.data.iter().enumerate().flat_map(|(i, _)| p.views.iter().map(move |v| &v.hold[i].1)).collect();
    let (setup_point, setup_texts) = column(&setups, "ps");
    let (hold_point, hold_texts) = column(&holds, "ps");
    line(&format!(
        "Both constrain a falling input against the rising CLK (setup_rising and hold_rising, fall_constraint). \
         Each entry of a table is the greatest over the Z loads of the delay tables, so it holds at any load up to max_capacitance. \
         Each value here is the largest entry of its table, as in the Verilog model. {} {} \
         A negative setup means that the input may still fall that long after CLK rises.",
        match &setup_point {
            Some(point) => format!("The setup values lie at {point}."),
            None => "Each setup value is given with its point.".to_string(),
        },
        match &hold_point {
            Some(point) => format!("The hold values lie at {point}."),
            None => "Each hold value is given with its point.".to_string(),
        }
    ));
    line("");
    let mut header = vec!["input".to_string()];
    header.extend(corners.iter().map(|c| format!("setup, {c}")));
    header.extend(corners.iter().map(|c| format!("hold, {c}")));
    line(&row(&header));
    line(&rule(header.len()));
    for (index, input) in p.data.iter().enumerate() {
        let mut cells = vec![input.clone()];
        cells.extend(setup_texts[index * width..(index + 1) * width].iter().cloned());
        cells.extend(hold_texts[index * width..(index + 1) * width].iter().cloned());
        line(&row(&cells));
    }
    line("");

    // Leakage
    line("## Leakage");
    line("");
    line("Each state is one leakage_power group of the Liberty.");
    line("");
    let mut header = vec!["state".to_string(), "when".to_string()];
    header.extend(corners.iter().map(|c| c.to_string()));
    line(&row(&header));
    line(&rule(header.len()));
    for (index, (words, when)) in p.leakage_states.iter().enumerate() {
        let mut cells = vec![words.clone(), format!("`{}`", cell_text(when))];
        cells.extend(p.views.iter().map(|v| format!("{} pW", show(v.leakage[index].1, 1))));
        line(&row(&cells));
    }
    line("");

    // Specification
    line("## Specification");
    line("");
    line(&format!(
        "These rows are those of {cell} in the specification table of the last `signoff run signoff/domino.toml`. \
         The worst value is the one nearest its limit over the corners, and a row without one was not measured in that run."
    ));
    line("");
    line(&row(&["row".into(), "limit".into(), "worst".into(), "at".into(), "status".into()]));
    line(&rule(5));
    for (spec, found) in p.spec {
        let unit = |text: String| if spec.unit.is_empty() || text.is_empty() { text } else { format!("{text} {}", spec.unit) };
        let limit = if found.limit == "no limit" { found.limit.clone() } else { unit(found.limit.clone()) };
        let worst = unit(found.worst_text.replace('-', "\u{2212}"));
        let named = if spec.about.is_empty() { format!("`{}`", spec.name) } else { format!("{} (`{}`)", cell_text(&spec.about), spec.name) };
        line(&row(&[named, limit, worst, found.place.clone(), found.status.clone()]));
    }
    Ok(s)
}

// Plot

/// A step of 1, 2 or 5 times a power of ten that divides the span into at most `count` parts.
pub fn tick_step(span: f64, count: usize) -> f64 {
    let raw = span / count as f64;
    let power = 10f64.powf(raw.log10().floor());
    [1.0, 2.0, 5.0, 10.0].iter().map(|m| m * power).find(|step| *step >= raw * (1.0 - 1e-9)).unwrap_or(10.0 * power)
}

fn tick_label(value: f64, step: f64) -> String {
    let places = (-step.log10().floor()).max(0.0) as usize;
    format!("{value:.places$}")
}

fn write_plot(cell: &str, views: &[CornerView]) -> Result<String, String> {
    const WIDTH: f64 = 640.0;
    const HEIGHT: f64 = 400.0;
    const LEFT: f64 = 70.0;
    const RIGHT: f64 = 20.0;
    const TOP: f64 = 40.0;
    const BOTTOM: f64 = 55.0;
    const COLOURS: [&str; 3] = ["#1f5fa8", "#c23b22", "#2e8b57"];

    let number = |d: &Decimal| d.to_f64().ok_or_else(|| format!("{d} does not fit a float"));
    let mut series = Vec::new();
    for (index, view) in views.iter().enumerate() {
        let colour = COLOURS[index % COLOURS.len()];
        for (edge, row, dashes) in [("evaluate", &view.evaluate_row, ""), ("precharge", &view.precharge_row, "6 4")] {
            let points: Result<Vec<(f64, f64)>, String> = row.iter().map(|(x, y)| Ok((number(x)?, number(y)?))).collect();
            series.push((format!("{edge}, {}", view.corner.name), points?, colour, dashes));
        }
    }
    let x_top = series.iter().flat_map(|(_, p, _, _)| p.iter().map(|(x, _)| *x)).fold(0.0, f64::max);
    let y_top = series.iter().flat_map(|(_, p, _, _)| p.iter().map(|(_, y)| *y)).fold(0.0, f64::max);
    if x_top <= 0.0 || y_top <= 0.0 {
        return Err("the plotted loads and delays are not positive".into());
    }
    let x_step = tick_step(x_top, 6);
    let y_step = tick_step(y_top, 6);
    let x_end = (x_top / x_step).ceil() * x_step;
    let y_end = (y_top / y_step).ceil() * y_step;
    let plot_width = WIDTH - LEFT - RIGHT;
    let plot_height = HEIGHT - TOP - BOTTOM;
    let x_at = |x: f64| LEFT + x / x_end * plot_width;
    let y_at = |y: f64| TOP + plot_height - y / y_end * plot_height;

    let mut s = String::new();
    let mut line = |text: String| {
        s.push_str(&text);
        s.push('\n');
    };
    let libs: Vec<&str> = views.iter().map(|v| v.name.as_str()).collect();
    line(format!(
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{WIDTH}\" height=\"{HEIGHT}\" viewBox=\"0 0 {WIDTH} {HEIGHT}\" font-family=\"sans-serif\" font-size=\"12\">"
    ));
    line(format!("<!-- Generated by `domino datasheet` from {}. Do not edit. `make datasheets` writes it again. -->", libs.join(" and ")));
    line(format!("<rect width=\"{WIDTH}\" height=\"{HEIGHT}\" fill=\"white\"/>"));
    line(format!(
        "<text x=\"{:.1}\" y=\"22\" text-anchor=\"middle\" font-size=\"14\">{cell}, CLK to Z at a CLK slew of {} ps</text>",
        LEFT + plot_width / 2.0,
        show(views[0].slew, 1)
    ));

    // Grid and ticks
    let mut tick = 0.0;
    while tick <= x_end + x_step * 1e-9 {
        let x = x_at(tick);
        line(format!("<line x1=\"{x:.1}\" y1=\"{TOP:.1}\" x2=\"{x:.1}\" y2=\"{:.1}\" stroke=\"#dddddd\"/>", TOP + plot_height));
        line(format!("<text x=\"{x:.1}\" y=\"{:.1}\" text-anchor=\"middle\">{}</text>", TOP + plot_height + 16.0, tick_label(tick, x_step)));
        tick += x_step;
    }
    let mut tick = 0.0;
    while tick <= y_end + y_step * 1e-9 {
        let y = y_at(tick);
        line(format!("<line x1=\"{LEFT:.1}\" y1=\"{y:.1}\" x2=\"{:.1}\" y2=\"{y:.1}\" stroke=\"#dddddd\"/>", LEFT + plot_width));
        line(format!("<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"end\">{}</text>", LEFT - 6.0, y + 4.0, tick_label(tick, y_step)));
        tick += y_step;
    }
    line(format!("<rect x=\"{LEFT:.1}\" y=\"{TOP:.1}\" width=\"{plot_width:.1}\" height=\"{plot_height:.1}\" fill=\"none\" stroke=\"black\"/>"));
    line(format!("<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">load on Z (fF)</text>", LEFT + plot_width / 2.0, HEIGHT - 14.0));
    line(format!(
        "<text x=\"18\" y=\"{y:.1}\" text-anchor=\"middle\" transform=\"rotate(-90 18 {y:.1})\">CLK to Z (ps)</text>",
        y = TOP + plot_height / 2.0
    ));

    // Curves
    for (_, points, colour, dashes) in &series {
        let path: Vec<String> = points.iter().map(|(x, y)| format!("{:.1},{:.1}", x_at(*x), y_at(*y))).collect();
        let dash = if dashes.is_empty() { String::new() } else { format!(" stroke-dasharray=\"{dashes}\"") };
        line(format!("<polyline points=\"{}\" fill=\"none\" stroke=\"{colour}\" stroke-width=\"2\"{dash}/>", path.join(" ")));
        for (x, y) in points {
            line(format!("<circle cx=\"{:.1}\" cy=\"{:.1}\" r=\"3\" fill=\"{colour}\"/>", x_at(*x), y_at(*y)));
        }
    }

    // Legend
    for (index, (label, _, colour, dashes)) in series.iter().enumerate() {
        let y = TOP + 16.0 + 18.0 * index as f64;
        let dash = if dashes.is_empty() { String::new() } else { format!(" stroke-dasharray=\"{dashes}\"") };
        line(format!(
            "<line x1=\"{:.1}\" y1=\"{y:.1}\" x2=\"{:.1}\" y2=\"{y:.1}\" stroke=\"{colour}\" stroke-width=\"2\"{dash}/>",
            LEFT + 12.0,
            LEFT + 40.0
        ));
        line(format!("<text x=\"{:.1}\" y=\"{:.1}\">{label}</text>", LEFT + 46.0, y + 4.0));
    }
    line("</svg>".to_string());
    Ok(s)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CELL: &str = "domino_or4_fdl_1";

    fn repo() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn d(text: &str) -> Decimal {
        Decimal::from_str(text).unwrap()
    }

    fn table(rows: usize, columns: usize) -> Table {
        Table {
            index_1: (0..rows).map(|i| Decimal::from(i as i64 + 10)).collect(),
            index_2: (0..columns).map(|j| Decimal::from(j as i64 + 20)).collect(),
            values: (0..rows).map(|i| (0..columns).map(|j| Decimal::from((i * 10 + j) as i64)).collect()).collect(),
            line: 1,
        }
    }

    fn sources(folder: &Path) -> Sources {
        let cases = repo().join("tests/cases/datasheet");
        Sources {
            root: repo(),
            cells: repo().join("cells"),
            spec_table: cases.join("table.md"),
            spec_rows: cases.join("limits.toml"),
            out: folder.to_path_buf(),
        }
    }

    /// Runs the stage with one input replaced by a scratch copy that `change` edits.
    fn generate_with(name: &str, input: &str, change: impl Fn(String) -> String) -> (Result<Sheet, String>, PathBuf) {
        let folder = std::env::temp_dir().join(format!("domino-datasheet-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let mut sources = sources(&folder);
        let copy = folder.join(Path::new(input).file_name().unwrap());
        match input {
            "table.md" => sources.spec_table = copy.clone(),
            "limits.toml" => sources.spec_rows = copy.clone(),
            _ => {
                // Liberty, LEF and CDL are read from a copied root or cells folder.
                std::fs::create_dir_all(folder.join("lib")).unwrap();
                std::fs::create_dir_all(folder.join("lef")).unwrap();
                std::fs::create_dir_all(folder.join("template")).unwrap();
                std::fs::create_dir_all(folder.join("cells").join(CELL)).unwrap();
                for file in ["lib/domino_typ_1p20V_25C.lib", "lib/domino_slow_1p08V_125C.lib", &format!("lef/{CELL}.lef"), "template/sg13g2.toml"] {
                    std::fs::copy(repo().join(file), folder.join(file)).unwrap();
                }
                for file in ["cell.toml", &format!("{CELL}.cdl")] {
                    std::fs::copy(repo().join("cells").join(CELL).join(file), folder.join("cells").join(CELL).join(file)).unwrap();
                }
                sources.root = folder.clone();
                sources.cells = folder.join("cells");
            }
        }
        let original = match input {
            "table.md" | "limits.toml" => repo().join("tests/cases/datasheet").join(input),
            _ => repo().join(input),
        };
        let target = match input {
            "table.md" | "limits.toml" => copy,
            _ => folder.join(input),
        };
        std::fs::write(&target, change(std::fs::read_to_string(original).unwrap())).unwrap();
        let result = generate(CELL, &sources);
        std::fs::remove_dir_all(&folder).unwrap();
        (result, target)
    }

    #[test]
    fn the_middle_of_an_odd_and_an_even_count() {
        let odd = middle(&table(5, 3));
        assert_eq!((odd.row, odd.column), (2, 1));
        assert_eq!((odd.index_1, odd.index_2, odd.value), (d("12"), d("21"), d("21")));
        // With an even count the lower of the two middle points is taken, and the page names it.
        let even = middle(&table(4, 6));
        assert_eq!((even.row, even.column), (1, 2));
        assert_eq!((even.index_1, even.index_2, even.value), (d("11"), d("22"), d("12")));
        let single = middle(&table(1, 2));
        assert_eq!((single.row, single.column), (0, 0));
    }

    #[test]
    fn an_entry_names_its_point_in_the_page_units() {
        let axes = (Axis { words: "an input slew", factor: d("1000"), unit: "ps" }, Axis { words: "a load", factor: d("1000"), unit: "fF" });
        let pick = Pick { value: d("0.2712"), row: 2, column: 2, index_1: d("0.3294"), index_2: d("0.0648") };
        let entry = Entry::from_pick(&pick, d("1000"), &axes);
        assert_eq!(show(entry.value, 1), "271.2");
        assert_eq!(entry.point, "an input slew of 329.4 ps (index_1[2]) and a load of 64.8 fF (index_2[2])");
        assert_eq!(show(d("-0.0361") * d("1000"), 1), "\u{2212}36.1");
        assert_eq!(show(d("0.2700") * d("1000"), 1), "270.0");
        assert_eq!(show(d("0.00134") * d("1000"), 2), "1.34");
        assert_eq!(show(d("133.728"), 1), "133.728");
    }

    fn or4() -> (Subckt, String) {
        let path = repo().join("cells").join(CELL).join(format!("{CELL}.cdl"));
        (cdl::read(&path).unwrap(), std::fs::read_to_string(&path).unwrap())
    }

    #[test]
    fn the_keeper_ratio_of_the_or4() {
        let (subckt, text) = or4();
        let ratio = keeper_ratio(&subckt, &["MPKEEP".to_string()], "or4.cdl").unwrap();
        assert_eq!((ratio.keeper_nm, ratio.evaluation_nm), (300, 930));
        let evaluation: Vec<&str> = ratio.evaluation.iter().map(|d| d.name.as_str()).collect();
        assert_eq!(evaluation, ["MNA", "MNB", "MNC", "MND"]);
        assert_eq!(ratio.value(2), d("0.32"));
        assert_eq!(ratio.value(4), d("0.3226"));
        assert_eq!(stated_ratio(&text, "or4.cdl").unwrap(), (d("0.32"), 3));
    }

    #[test]
    fn two_keepers_add_up_and_unequal_evaluation_widths_are_refused() {
        let (subckt, text) = or4();
        let two = text.replace("MPPRE DYN CLK VDD VDD sg13_lv_pmos m=1 w=0.50u", "MPPRE DYN Z VDD VDD sg13_lv_pmos m=1 w=0.50u");
        let two = cdl::parse(&two, "two.cdl").unwrap();
        let ratio = keeper_ratio(&two, &["MPKEEP".to_string(), "MPPRE".to_string()], "two.cdl").unwrap();
        assert_eq!(ratio.keeper_nm, 800);
        assert_eq!(ratio.value(2), d("0.86"));

        let err = keeper_ratio(&subckt, &["MPK2".to_string()], "or4.cdl").unwrap_err();
        assert_eq!(err, "or4.cdl: has no device MPK2, which cell.toml names as a keeper");
        // A wider C device, and a narrower one, are both refused.
        for width in ["1.00u", "0.80u"] {
            let wide = text.replace("MNC DYN C N_FOOT VSS sg13_lv_nmos m=1 w=0.93u", &format!("MNC DYN C N_FOOT VSS sg13_lv_nmos m=1 w={width}"));
            let wide = cdl::parse(&wide, "wide.cdl").unwrap();
            let err = keeper_ratio(&wide, &["MPKEEP".to_string()], "wide.cdl").unwrap_err();
            assert!(err.starts_with("wide.cdl: the evaluation transistors differ in width (MNA 930 nm, MNB 930 nm, MNC "), "{err}");
        }
    }

    #[test]
    fn a_missing_or_garbled_kr_line_is_named() {
        let (_, text) = or4();
        let none = text.replace("* KR = Wkeeper / Weval = 0.30u / 0.93u = 0.32\n", "");
        assert_eq!(stated_ratio(&none, "or4.cdl").unwrap_err(), "or4.cdl: the header states no KR");
        let garbled = text.replace("= 0.32\n", "= O.32\n");
        assert_eq!(stated_ratio(&garbled, "or4.cdl").unwrap_err(), "or4.cdl:3: KR 'O.32' is not a number");
        let (result, cdl) = generate_with("kr", &format!("cells/{CELL}/{CELL}.cdl"), |t| t.replace("= 0.32\n", "= 0.33\n"));
        assert_eq!(result.err().unwrap(), format!("{}:3: the header states KR = 0.33, and the devices give 300 / 930 = 0.3226", cdl.display()));
    }

    const TABLE: &str = "\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| unity noise gain | at least 0.45 | 0.5123 | V | slow_1p08V_125C | 0.5123 | 0.5871 | met |
| spread a \\| b | at most 10 |  | % |  |  |  | not measured |
| ratio | at most 1 | 0.899 |  | typ_1p20V_25C | 0.899 | 0.901 | measured (stretch) |
";

    #[test]
    fn reads_the_rows_of_a_spec_table() {
        let rows = read_spec_table(TABLE, "table.md").unwrap();
        assert_eq!(rows.len(), 3);
        assert_eq!(
            rows[0],
            TableRow {
                line: 3,
                row: "unity noise gain".into(),
                limit: "at least 0.45".into(),
                worst: Some(0.5123),
                worst_text: "0.5123".into(),
                unit: "V".into(),
                place: "slow_1p08V_125C".into(),
                status: "met".into(),
            }
        );
        assert_eq!((rows[1].row.as_str(), rows[1].worst, rows[1].status.as_str()), ("spread a | b", None, "not measured"));
        assert_eq!(rows[2].status, "measured (stretch)");
        assert_eq!(limits_of("at least 0.45, at most 2"), Some((Some(0.45), Some(2.0))));
        assert_eq!(limits_of("no limit"), Some((None, None)));
        assert_eq!(limits_of("below 3"), None);
        // signoff prints seven digits, so a limit that differs in the eighth is the same row.
        assert!(same_bound(Some(0.45), Some(0.45000001)));
        assert!(!same_bound(Some(0.45), Some(0.4500005)));
        assert!(!same_bound(None, Some(0.45)) && !same_bound(Some(0.45), None));
    }

    #[test]
    fn a_garbled_spec_table_row_is_named_with_its_line() {
        let short = TABLE.replace("| V | slow_1p08V_125C | 0.5123 | 0.5871 | met |", "| V | slow_1p08V_125C | met |");
        let err = read_spec_table(&short, "table.md").unwrap_err();
        assert!(err.starts_with("table.md:3: '| unity noise gain |"), "{err}");
        assert!(err.ends_with("' is not a row of 8 cells"), "{err}");
        let number = TABLE.replace("| 0.5123 | V |", "| 0.5l23 | V |");
        assert_eq!(read_spec_table(&number, "table.md").unwrap_err(), "table.md:3: the worst value '0.5l23' is not a number");
        let status = TABLE.replace("| met |", "| passed |");
        assert_eq!(read_spec_table(&status, "table.md").unwrap_err(), "table.md:3: status 'passed' is not one that signoff writes");
        let value = TABLE.replace("| % |  |  |  | not measured |", "| % |  |  |  | met |");
        assert_eq!(read_spec_table(&value, "table.md").unwrap_err(), "table.md:4: status 'met' with a worst value of ''");
        let header = TABLE.replacen("| Row |", "| Name |", 1);
        assert!(read_spec_table(&header, "table.md").unwrap_err().starts_with("table.md:1: is not the table of `signoff run`"));
    }

    fn rows() -> Vec<SpecRow> {
        let row = |name: &str, about: &str, unit: &str, min: Option<f64>, max: Option<f64>| SpecRow {
            name: name.into(),
            about: about.into(),
            unit: unit.into(),
            min,
            max,
        };
        vec![
            row("ung_or4_fdl_1", "unity noise gain", "V", Some(0.45), None),
            row("hold_or4_fdl_1", "spread a | b", "%", None, Some(10.0)),
            row("kit_or8_ckl_1", "ratio", "", None, Some(1.0)),
        ]
    }

    #[test]
    fn each_table_line_is_checked_against_the_row_at_its_place() {
        let table = read_spec_table(TABLE, "table.md").unwrap();
        let mine = rows_of_cell(&rows(), &table, CELL, "table.md", "limits.toml").unwrap();
        let names: Vec<&str> = mine.iter().map(|(r, _)| r.name.as_str()).collect();
        assert_eq!(names, ["ung_or4_fdl_1", "hold_or4_fdl_1"]);

        // Two rows in the other order, a changed limit, a missing line and a cell with no rows.
        let mut swapped = rows();
        swapped.swap(0, 1);
        let err = rows_of_cell(&swapped, &table, CELL, "table.md", "limits.toml").unwrap_err();
        assert_eq!(err, "table.md:3: 'unity noise gain' in V is not row hold_or4_fdl_1 ('spread a | b', %)");
        let mut tighter = rows();
        tighter[0].min = Some(0.5);
        let err = rows_of_cell(&tighter, &table, CELL, "table.md", "limits.toml").unwrap_err();
        assert_eq!(err, "table.md:3: limit 'at least 0.45' is not that of row ung_or4_fdl_1");
        let err = rows_of_cell(&rows(), &table[..2], CELL, "table.md", "limits.toml").unwrap_err();
        assert_eq!(err, "table.md: 2 rows, and limits.toml has 3; run `make signoff` again");
        let err = rows_of_cell(&rows(), &table, "domino_and4_fdl_1", "table.md", "limits.toml").unwrap_err();
        assert_eq!(err, "limits.toml: no [[spec]] row name ends in _and4_fdl_1");
    }

    #[test]
    fn a_missing_spec_table_names_what_to_run() {
        let folder = std::env::temp_dir().join(format!("domino-datasheet-absent-{}", std::process::id()));
        let mut sources = sources(&folder);
        sources.spec_table = folder.join("spec/table.md");
        let err = generate(CELL, &sources).err().unwrap();
        assert_eq!(err, format!("{}: the specification table is missing; `make signoff` (or `make`) writes it", sources.spec_table.display()));
        assert!(!folder.exists());
    }

    #[test]
    fn reads_the_size_site_and_pins_of_the_lef() {
        let text = std::fs::read_to_string(repo().join("lef").join(format!("{CELL}.lef"))).unwrap();
        let lef = read_lef(&text, "or4.lef", CELL).unwrap();
        assert_eq!((lef.width, lef.height, lef.site.as_str()), (d("4.8"), d("3.78"), "CoreSite"));
        let pins: Vec<(&str, &str, &str)> = lef.pins.iter().map(|p| (p.name.as_str(), p.direction.as_str(), p.usage.as_str())).collect();
        assert_eq!(
            pins,
            [
                ("Z", "OUTPUT", "SIGNAL"),
                ("A", "INPUT", "SIGNAL"),
                ("B", "INPUT", "SIGNAL"),
                ("C", "INPUT", "SIGNAL"),
                ("D", "INPUT", "SIGNAL"),
                ("CLK", "INPUT", "CLOCK"),
                ("VDD", "INOUT", "POWER"),
                ("VSS", "INOUT", "GROUND")
            ]
        );
        let template = Template::load(&repo().join(crate::TEMPLATE)).unwrap();
        let size = Size::of(&lef, &template, "or4.lef").unwrap();
        assert_eq!((size.sites, size.area()), (10, d("18.144")));
    }

    #[test]
    fn a_garbled_or_missing_lef_part_is_named() {
        let text = std::fs::read_to_string(repo().join("lef").join(format!("{CELL}.lef"))).unwrap();
        let line = text.lines().position(|l| l.contains("SIZE 4.8 BY 3.78")).unwrap() + 1;
        let err = read_lef(&text.replace("SIZE 4.8 BY 3.78", "SIZE 4.8 3.78"), "or4.lef", CELL).unwrap_err();
        assert_eq!(err, format!("or4.lef:{line}: SIZE '4.8 3.78' is not 'WIDTH BY HEIGHT'"));
        let err = read_lef(&text, "or4.lef", "domino_or8_fdl_1").unwrap_err();
        assert_eq!(err, "or4.lef: has no MACRO domino_or8_fdl_1");
        let err = read_lef(&text.replace("  END Z\n", ""), "or4.lef", CELL).unwrap_err();
        assert!(err.ends_with("END A inside PIN Z"), "{err}");
        let err = read_lef(&text.replace("    DIRECTION OUTPUT ;\n", ""), "or4.lef", CELL).unwrap_err();
        assert!(err.ends_with("PIN Z has no DIRECTION"), "{err}");
        let (result, lef) = generate_with("lef", &format!("lef/{CELL}.lef"), |t| t.replace("SIZE 4.8 BY", "SIZE 4.805 BY"));
        assert_eq!(result.err().unwrap(), format!("{}: the width 4.805 um is not a whole number of 0.48 um sites", lef.display()));
        let (result, lef) = generate_with("lef-direction", &format!("lef/{CELL}.lef"), |t| t.replacen("DIRECTION INPUT", "DIRECTION OUTPUT", 1));
        assert_eq!(result.err().unwrap(), format!("{}: PIN A is OUTPUT, and the CDL makes it INPUT", lef.display()));
    }

    #[test]
    fn a_missing_or_garbled_liberty_group_is_named_with_its_file() {
        let typ = "lib/domino_typ_1p20V_25C.lib";
        let (result, lib) = generate_with("falling", typ, |t| t.replace("timing_type : falling_edge;", "timing_type : rising_edge;"));
        let err = result.err().unwrap();
        assert!(err.starts_with(&format!("{}:", lib.display())), "{err}");
        assert!(err.ends_with("a second timing group with related_pin CLK and timing_type rising_edge"), "{err}");
        let (result, lib) = generate_with("leakage", "lib/domino_slow_1p08V_125C.lib", |t| t.replace("leakage_power ()", "leakage_power_x ()"));
        let err = result.err().unwrap();
        assert!(err.starts_with(&format!("{}:", lib.display())) && err.ends_with(&format!("cell {CELL} has no leakage_power group")), "{err}");
        let (result, lib) = generate_with("template", typ, |t| t.replace("lu_table_template (constraint_2x2)", "lu_table_template (other_2x2)"));
        let err = result.err().unwrap();
        assert!(err.starts_with(&format!("{}:", lib.display())) && err.ends_with("fall_constraint: no lu_table_template (constraint_2x2)"), "{err}");
        let (result, lib) = generate_with("area", typ, |t| t.replace("area : 18.1440;", "area : 18.6240;"));
        assert_eq!(result.err().unwrap(), format!("{}: area is 18.624, and the LEF gives 18.144 um²", lib.display()));
        let (result, lib) =
            generate_with("function", typ, |t| t.replace("function : \"CLK & (A | B | C | D)\";", "function : \"CLK & (A | B | C)\";"));
        let err = result.err().unwrap();
        assert!(err.ends_with("Z has function 'CLK & (A | B | C)', and cell.toml says 'CLK & (A | B | C | D)'"), "{err} {}", lib.display());
        let (result, lib) = generate_with("unit", typ, |t| t.replace("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,nf);"));
        assert_eq!(result.err().unwrap(), format!("{}:4: capacitive_load_unit (1,nf) is neither (1,pf) nor (1,ff)", lib.display()));
        let (result, lib) = generate_with("garbled", typ, |t| t.replacen("\"0.1435, 0.1953, 0.2712,", "\"0.1435, 0.1953, 0.27l2,", 1));
        let err = result.err().unwrap();
        assert!(err.starts_with(&format!("{}:", lib.display())) && err.ends_with("values row 3: entry 3 '0.27l2' is not a number"), "{err}");
    }

    #[test]
    fn leakage_states_are_named_by_clk_and_z() {
        let inputs: Vec<String> = ["A", "B", "CLK"].iter().map(|s| s.to_string()).collect();
        let function = Expr::parse("CLK & (A | B)").unwrap();
        let view = |states: &[&str]| CornerView {
            corner: &CORNERS[0],
            file: "typ.lib".into(),
            name: "typ.lib".into(),
            function: function.clone(),
            function_text: String::new(),
            area: Decimal::ONE,
            capacitance: BTreeMap::new(),
            max_load: Decimal::ONE,
            evaluate: Entry { value: Decimal::ONE, point: String::new() },
            precharge: Entry { value: Decimal::ONE, point: String::new() },
            arcs: vec![],
            setup: vec![],
            hold: vec![],
            slew: Decimal::ONE,
            evaluate_row: vec![],
            precharge_row: vec![],
            leakage: states.iter().enumerate().map(|(i, w)| (w.to_string(), Decimal::ONE, i + 1)).collect(),
        };
        let states = ["!CLK&!A&!B", "CLK&!A&!B", "CLK&!A&B", "A", "CLK&!CLK"];
        let err = leakage_states(&[view(&states)], &function, &inputs).unwrap_err();
        assert_eq!(err, "typ.lib:5: when 'CLK&!CLK' holds in no state");
        let named = leakage_states(&[view(&states[..4])], &function, &inputs).unwrap();
        let words: Vec<&str> = named.iter().map(|(w, _)| w.as_str()).collect();
        assert_eq!(words, ["precharge", "evaluate, Z low", "evaluate, Z high", "mixed"]);
        let err = leakage_states(&[view(&states[..2]), view(&states[1..3])], &function, &inputs).unwrap_err();
        assert_eq!(err, "typ.lib and typ.lib list different leakage states");
    }

    #[test]
    fn tick_steps_are_one_two_or_five() {
        assert_eq!(tick_step(300.0, 6), 50.0);
        assert_eq!(tick_step(1900.0, 6), 500.0);
        assert_eq!(tick_step(1.2, 6), 0.2);
        assert_eq!(tick_step(600.0, 6), 100.0);
        assert_eq!(tick_label(0.4, 0.2), "0.4");
        assert_eq!(tick_label(150.0, 50.0), "150");
    }
}
