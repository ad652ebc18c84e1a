use crate::cdl;
use crate::liberty_read::{Group, Liberty, Table};
use crate::logic::Expr;
use rust_decimal::Decimal;
use std::collections::BTreeMap;
use std::path::Path;

/// The clock pin of every domino cell.
const CLOCK: &str = "CLK";

/// Ports of the .SUBCKT line that the Verilog model leaves out.
const RAILS: [&str; 2] = ["VDD", "VSS"];

/// The part of cell.toml that the Verilog model needs.
#[derive(serde::Deserialize)]
struct Description {
    function: String,
}

/// One table entry, with the row and column it was taken from and their index values.
#[derive(Debug, Clone, PartialEq)]
pub struct Pick {
    pub value: Decimal,
    pub row: usize,
    pub column: usize,
    pub index_1: Decimal,
    pub index_2: Decimal,
}

impl Pick {
    fn at(table: &Table, row: usize, column: usize) -> Pick {
        Pick { value: table.values[row][column], row, column, index_1: table.index_1[row], index_2: table.index_2[column] }
    }

    /// Where the value came from, as the comment beside it says.
    fn point(&self) -> String {
        format!("index_1[{}] = {}, index_2[{}] = {}", self.row, self.index_1, self.column, self.index_2)
    }
}

/// The middle entry of a delay table: index_1[2] and index_2[2] of a 5 by 5 table.
pub fn middle(table: &Table) -> Pick {
    Pick::at(table, (table.index_1.len() - 1) / 2, (table.index_2.len() - 1) / 2)
}

/// The largest entry of a constraint table, the first in row order among equals.
pub fn largest(table: &Table) -> Pick {
    let mut best = Pick::at(table, 0, 0);
    for (row, values) in table.values.iter().enumerate() {
        for (column, value) in values.iter().enumerate() {
            if *value > best.value {
                best = Pick::at(table, row, column);
            }
        }
    }
    best
}

/// A value of the specify block with its comment.
struct Value {
    pick: Pick,
    comment: String,
}

impl Value {
    fn new(pick: Pick, what: &str) -> Value {
        let comment = format!("{what}, at {}", pick.point());
        Value { pick, comment }
    }
}

/// The timing of one data input: its arc to the output and its constraints against CLK.
struct Input {
    name: String,
    rise: Value,
    setup: Value,
    hold: Value,
}

/// Writes cells/CELL/CELL.v. A stale model is removed first, and none is left if this fails.
pub fn run(cell: &str, cells: &Path, lib: &Path) -> Result<(), String> {
    let path = cells.join(cell).join(format!("{cell}.v"));
    remove(&path)?;
    let text = generate(cell, cells, lib)?;
    crate::write_atomic(&path, |partial| std::fs::write(partial, &text).map_err(|e| format!("{}: {e}", partial.display())))
}

fn remove(path: &Path) -> Result<(), String> {
    match std::fs::remove_file(path) {
        Ok(()) => Ok(()),
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => Ok(()),
        Err(e) => Err(format!("{}: {e}", path.display())),
    }
}

/// The text of the Verilog model.
pub fn generate(cell: &str, cells: &Path, lib: &Path) -> Result<String, String> {
    let folder = cells.join(cell);
    let cdl_path = folder.join(format!("{cell}.cdl"));
    let subckt = cdl::read(&cdl_path).map_err(|e| e.to_string())?;
    if subckt.name != cell {
        return Err(format!("{} holds subcircuit {}, not {cell}", cdl_path.display(), subckt.name));
    }
    let toml_path = folder.join("cell.toml");
    let text = std::fs::read_to_string(&toml_path).map_err(|e| format!("{}: {e}", toml_path.display()))?;
    let description: Description = toml::from_str(&text).map_err(|e| format!("{}: {e}", toml_path.display()))?;

    // Ports in the order of the .SUBCKT line, without the rails.
    let ports: Vec<String> = subckt.ports.iter().filter(|p| !RAILS.contains(&p.as_str())).cloned().collect();
    let mut outputs = Vec::new();
    let mut inputs = Vec::new();
    for port in &ports {
        match subckt.pininfo.get(port) {
            Some('I') => inputs.push(port.clone()),
            Some('O') => outputs.push(port.clone()),
            Some(other) => return Err(format!("{}: port {port} has direction {other}; the model takes only I and O", cdl_path.display())),
            None => return Err(format!("{}: port {port} has no direction in *.PININFO", cdl_path.display())),
        }
    }
    let output = match outputs.as_slice() {
        [one] => one.clone(),
        _ => return Err(format!("{}: {} outputs; the model takes one", cdl_path.display(), outputs.len())),
    };
    if !inputs.iter().any(|p| p == CLOCK) {
        return Err(format!("{}: no input {CLOCK}", cdl_path.display()));
    }
    let data: Vec<String> = inputs.iter().filter(|p| *p != CLOCK).cloned().collect();
    let function = function_in_verilog(&description.function, &inputs).map_err(|e| format!("{}: function: {e}", toml_path.display()))?;

    let liberty = Liberty::read(lib)?;
    let lib_name = lib.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_else(|| lib.display().to_string());
    match liberty.library.attribute("time_unit") {
        Some(unit) if unit.text == "1ns" => {}
        Some(unit) => return Err(format!("{}:{}: time_unit is {}, and the model is in 1ns", liberty.file, unit.line, unit.text)),
        None => return Err(format!("{}: has no time_unit", liberty.file)),
    }
    let lib_cell = liberty.cell(cell)?;
    for port in &ports {
        liberty.pin(lib_cell, port)?;
    }
    let z = liberty.pin(lib_cell, &output)?;
    let delay = |related: &str, timing_type: &str, kind: &str, edge: &str| -> Result<Value, String> {
        let context = format!("cell {cell}, pin {output}, timing ({related}, {timing_type})");
        let table = liberty.table(liberty.timing(lib_cell, z, related, timing_type)?, kind, &context)?;
        Ok(Value::new(middle(&table), &format!("{edge}: {output} {kind}, related_pin {related}, {timing_type}, middle entry")))
    };
    let constraint = |pin: &Group, timing_type: &str, what: &str| -> Result<Value, String> {
        let context = format!("cell {cell}, pin {}, timing ({CLOCK}, {timing_type})", pin.name());
        let table = liberty.table(liberty.timing(lib_cell, pin, CLOCK, timing_type)?, "fall_constraint", &context)?;
        let count = table.index_1.len() * table.index_2.len();
        Ok(Value::new(largest(&table), &format!("{what}: {} fall_constraint, related_pin {CLOCK}, {timing_type}, largest of {count}", pin.name())))
    };
    let clock_rise = delay(CLOCK, "rising_edge", "cell_rise", "rise")?;
    let clock_fall = delay(CLOCK, "falling_edge", "cell_fall", "fall")?;
    let mut timed = Vec::new();
    for name in &data {
        let pin = liberty.pin(lib_cell, name)?;
        timed.push(Input {
            name: name.clone(),
            rise: delay(name, "combinational_rise", "cell_rise", "rise")?,
            setup: constraint(pin, "setup_rising", "setup")?,
            hold: constraint(pin, "hold_rising", "hold")?,
        });
    }

    let mut v = String::new();
    let line = |v: &mut String, text: &str| {
        v.push_str(text);
        v.push('\n');
    };
    line(&mut v, &format!("// Generated by `domino verilog` from cell.toml and {lib_name}. Do not edit."));
    line(&mut v, &format!("// {cell}: {output} is 0 while {CLOCK} is low and rises with {} while {CLOCK} is high.", description.function));
    line(&mut v, &format!("// Ports in the order of the .SUBCKT line of {cell}.cdl, without VDD and VSS."));
    line(&mut v, "// Delays are the middle entry of their Liberty table, setup and hold the largest entry of theirs.");
    line(&mut v, "`timescale 1ns/1ps");
    line(&mut v, "`celldefine");
    line(&mut v, &format!("module {cell} ({});", ports.join(", ")));
    line(&mut v, &format!("  output {output};"));
    line(&mut v, &format!("  input {};", inputs.join(", ")));
    line(&mut v, "");
    line(&mut v, &format!("  // DYN cannot recharge while {CLOCK} is high, so once {output} has risen it holds itself high until"));
    line(&mut v, &format!("  // {CLOCK} falls. The test {output} === 1'b1 keeps an unknown {output} at power-up from holding itself."));
    line(&mut v, &format!("  assign {output} = ({function}) | ({CLOCK} & ({output} === 1'b1));"));
    line(&mut v, "");
    line(&mut v, "  specify");
    let pair = |v: &mut String, head: &str, first: &Value, second: &Value| {
        let width = first.pick.value.to_string().len() + 1;
        line(v, &format!("    {head}"));
        line(v, &format!("      {:<width$} // {}", format!("{},", first.pick.value), first.comment));
        line(v, &format!("      {:<width$} // {}", second.pick.value, second.comment));
        line(v, "    );");
    };
    pair(&mut v, &format!("({CLOCK} => {output}) = ("), &clock_rise, &clock_fall);
    for input in &timed {
        line(&mut v, &format!("    ({} => {output}) = {}; // {}", input.name, input.rise.pick.value, input.rise.comment));
    }
    for input in &timed {
        pair(&mut v, &format!("$setuphold(posedge {CLOCK}, negedge {},", input.name), &input.setup, &input.hold);
    }
    line(&mut v, "  endspecify");
    line(&mut v, "endmodule");
    line(&mut v, "`endcelldefine");
    Ok(v)
}

/// A Boolean function of cell.toml in Verilog, after checking that it names only inputs and is 0
/// whenever CLK is low.
fn function_in_verilog(function: &str, inputs: &[String]) -> Result<String, String> {
    let expression = Expr::parse(function)?;
    let names = expression.pins();
    if let Some(name) = names.iter().find(|n| !inputs.contains(n)) {
        return Err(format!("'{function}' names {name}, which is not an input"));
    }
    let others: Vec<&String> = names.iter().filter(|n| *n != CLOCK).collect();
    if others.len() > 24 {
        return Err(format!("'{function}' has {} inputs besides {CLOCK}, too many to check", others.len()));
    }
    for vector in 0u32..(1 << others.len()) {
        let mut state: BTreeMap<String, bool> = others.iter().enumerate().map(|(bit, n)| (n.to_string(), vector >> bit & 1 == 1)).collect();
        state.insert(CLOCK.to_string(), false);
        if expression.eval(&state)? {
            let high: Vec<&str> = state.iter().filter(|(_, v)| **v).map(|(n, _)| n.as_str()).collect();
            return Err(format!("'{function}' is 1 while {CLOCK} is low, with {} high", high.join(", ")));
        }
    }
    Ok(function.replace('!', "~"))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;
    use std::str::FromStr;

    const CELL: &str = "domino_or4_fdl_1";

    fn repo() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn case_lib() -> String {
        std::fs::read_to_string(repo().join("tests/cases/verilog_or4/distinct_typ.lib")).unwrap()
    }

    fn d(text: &str) -> Decimal {
        Decimal::from_str(text).unwrap()
    }

    fn table(values: &[&[&str]]) -> Table {
        Table {
            index_1: (0..values.len()).map(|i| Decimal::from(i as i64 + 10)).collect(),
            index_2: (0..values[0].len()).map(|j| Decimal::from(j as i64 + 20)).collect(),
            values: values.iter().map(|row| row.iter().map(|v| d(v)).collect()).collect(),
            line: 1,
        }
    }

    /// Writes a Liberty text to a scratch file and runs the writer on the committed OR4.
    fn generate_with(name: &str, text: Option<&str>) -> (Result<String, String>, PathBuf) {
        let folder = std::env::temp_dir().join(format!("domino-verilog-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let lib = folder.join("typ.lib");
        if let Some(text) = text {
            std::fs::write(&lib, text).unwrap();
        }
        let result = generate(CELL, &repo().join("cells"), &lib);
        std::fs::remove_dir_all(&folder).unwrap();
        (result, lib)
    }

    #[test]
    fn middle_is_the_centre_of_a_five_by_five_table() {
        let rows: Vec<Vec<String>> = (0..5).map(|i| (0..5).map(|j| format!("0.{i}{j}1")).collect()).collect();
        let rows: Vec<Vec<&str>> = rows.iter().map(|r| r.iter().map(String::as_str).collect()).collect();
        let rows: Vec<&[&str]> = rows.iter().map(Vec::as_slice).collect();
        let pick = middle(&table(&rows));
        assert_eq!((pick.row, pick.column), (2, 2));
        assert_eq!(pick.value, d("0.221"));
        assert_eq!((pick.index_1, pick.index_2), (Decimal::from(12), Decimal::from(22)));
        assert_eq!(pick.point(), "index_1[2] = 12, index_2[2] = 22");
    }

    #[test]
    fn largest_is_found_in_either_order() {
        let rising = largest(&table(&[&["-0.05", "-0.03"], &["-0.02", "-0.01"]]));
        assert_eq!((rising.row, rising.column, rising.value), (1, 1, d("-0.01")));
        let falling = largest(&table(&[&["0.04", "0.03"], &["0.02", "0.01"]]));
        assert_eq!((falling.row, falling.column, falling.value), (0, 0, d("0.04")));
        let corner = largest(&table(&[&["0.01", "0.04"], &["0.03", "0.02"]]));
        assert_eq!((corner.row, corner.column, corner.value), (0, 1, d("0.04")));
        assert_eq!((corner.index_1, corner.index_2), (Decimal::from(10), Decimal::from(21)));
    }

    #[test]
    fn the_case_liberty_gives_its_entries() {
        let (result, _) = generate_with("case", Some(&case_lib()));
        let text = result.unwrap();
        assert!(text.starts_with("// Generated by `domino verilog` from cell.toml and typ.lib. Do not edit.\n"), "{text}");
        assert!(text.contains("module domino_or4_fdl_1 (Z, A, B, C, D, CLK);"));
        assert!(text.contains("  assign Z = (CLK & (A | B | C | D)) | (CLK & (Z === 1'b1));"));
        assert!(text.contains("      0.4952, // rise: Z cell_rise, related_pin CLK, rising_edge, middle entry, at index_1[2] = 0.3294"));
        assert!(text.contains("      0.9902  // fall: Z cell_fall, related_pin CLK, falling_edge, middle entry"));
        assert!(text.contains("    (B => Z) = 0.3316; // rise: Z cell_rise, related_pin B, combinational_rise, middle entry"));
        assert!(text.contains(
            "      -0.0370, // setup: B fall_constraint, related_pin CLK, setup_rising, largest of 4, at index_1[0] = 0.0186, index_2[1] = 0.3294"
        ));
        assert!(text.contains("      0.0650   // hold: B fall_constraint, related_pin CLK, hold_rising, largest of 4, at index_1[1] = 0.3294, index_2[0] = 0.0186"));
    }

    #[test]
    fn a_missing_arc_is_named() {
        let text = case_lib().replace("related_pin : \"C\";\n        timing_sense : positive_unate;\n        timing_type : combinational_rise;", "related_pin : \"C\";");
        let (result, lib) = generate_with("arc", Some(&text));
        assert_eq!(
            result.unwrap_err(),
            format!("{}: cell {CELL}, pin Z: no timing group with related_pin C and timing_type combinational_rise", lib.display())
        );
    }

    #[test]
    fn a_missing_constraint_or_table_is_named() {
        let text = case_lib().replacen("timing_type : hold_rising;", "timing_type : hold_falling;", 4);
        let (result, lib) = generate_with("constraint", Some(&text));
        assert_eq!(
            result.unwrap_err(),
            format!("{}: cell {CELL}, pin A: no timing group with related_pin CLK and timing_type hold_rising", lib.display())
        );
        let text = case_lib().replacen("cell_fall (delay_5x5)", "cell_rise (delay_5x5)", 1);
        let (result, lib) = generate_with("table", Some(&text));
        let err = result.unwrap_err();
        assert!(err.starts_with(&format!("{}:", lib.display())), "{err}");
        assert!(err.ends_with(&format!(": cell {CELL}, pin Z, timing (CLK, falling_edge): no cell_fall table")), "{err}");
        let (result, lib) = generate_with("cell", Some(&case_lib().replace("cell (domino_or4_fdl_1)", "cell (domino_or4_fdl_2)")));
        assert_eq!(result.unwrap_err(), format!("{}: has no cell {CELL}", lib.display()));
    }

    #[test]
    fn a_garbled_values_line_is_named_with_its_line() {
        let text = case_lib();
        let garbled = text.replacen("\"0.2252, 0.3602, 0.4952, 0.6302, 0.7652\"", "\"0.2252, 0.3602, 0.49S2, 0.6302, 0.7652\"", 1);
        assert_ne!(garbled, text);
        let line = text.lines().position(|l| l.starts_with("\"0.2252, 0.3602, 0.4952")).unwrap() + 1;
        let (result, lib) = generate_with("garbled", Some(&garbled));
        assert_eq!(
            result.unwrap_err(),
            format!(
                "{}:{line}: cell {CELL}, pin Z, timing (CLK, rising_edge), cell_rise: values row 3: entry 3 '0.49S2' is not a number",
                lib.display()
            )
        );
        let short = text.replacen("\"0.2252, 0.3602, 0.4952, 0.6302, 0.7652\", \\\n", "", 1);
        let (result, _) = generate_with("short", Some(&short));
        assert!(result.unwrap_err().ends_with("values has 4 rows for the 5 points of index_1"));
        let unclosed = text.replacen("\"0.2252, 0.3602, 0.4952, 0.6302, 0.7652\"", "\"0.2252, 0.3602, 0.4952, 0.6302, 0.7652", 1);
        let (result, lib) = generate_with("unclosed", Some(&unclosed));
        assert_eq!(result.unwrap_err(), format!("{}:{line}: string runs past the end of its line", lib.display()));
    }

    #[test]
    fn a_missing_liberty_file_is_named() {
        let (result, lib) = generate_with("absent", None);
        let err = result.unwrap_err();
        assert!(err.starts_with(&format!("{}: ", lib.display())), "{err}");
        assert!(err.contains("No such file"), "{err}");
    }

    #[test]
    fn a_function_must_be_0_while_clk_is_low() {
        let inputs: Vec<String> = ["A", "B", "CLK"].iter().map(|s| s.to_string()).collect();
        assert_eq!(function_in_verilog("CLK & !(A | B)", &inputs).unwrap(), "CLK & ~(A | B)");
        assert_eq!(function_in_verilog("CLK | A", &inputs).unwrap_err(), "'CLK | A' is 1 while CLK is low, with A high");
        assert_eq!(function_in_verilog("CLK & (A | E)", &inputs).unwrap_err(), "'CLK & (A | E)' names E, which is not an input");
        assert_eq!(function_in_verilog("CLK & (A + B)", &inputs).unwrap_err(), "function 'CLK & (A + B)': unexpected character '+'");
        assert_eq!(function_in_verilog("CLK & (A | B", &inputs).unwrap_err(), "function: a parenthesis is not closed");
    }
}
