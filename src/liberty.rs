use crate::char::{Cell, Corner, CONSTRAINT_SLEWS, LOADS, SLEWS, SLEW_SHARE};
use std::collections::BTreeMap;
use std::fmt::Write;

/// A characterised table by its row and column indices.
#[derive(Clone, Debug, Default)]
pub struct Table {
    values: BTreeMap<(usize, usize), f64>,
}

impl Table {
    pub fn new() -> Table {
        Table::default()
    }

    pub fn set(&mut self, row: usize, column: usize, value: f64) {
        self.values.insert((row, column), value);
    }

    pub fn get(&self, row: usize, column: usize) -> f64 {
        self.values[&(row, column)]
    }

    pub fn value(&self, row: usize, column: usize) -> Option<f64> {
        self.values.get(&(row, column)).copied()
    }

    fn rows(&self, rows: usize, columns: usize, decimals: usize) -> Result<Vec<String>, String> {
        let mut lines = Vec::new();
        for row in 0..rows {
            let mut cells = Vec::new();
            for column in 0..columns {
                let value = self.values.get(&(row, column)).ok_or_else(|| format!("no value at row {row}, column {column}"))?;
                cells.push(fixed(*value, decimals));
            }
            lines.push(cells.join(", "));
        }
        Ok(lines)
    }
}

#[derive(Clone, Debug)]
pub struct ClockArcs {
    pub rise_state: String,
    pub fall_state: String,
    pub candidates: Vec<(String, f64, f64)>,
    pub delay_rise: Table,
    pub slew_rise: Table,
    pub power_rise: Table,
    pub delay_fall: Table,
    pub slew_fall: Table,
    pub power_fall: Table,
}

#[derive(Clone, Debug)]
pub struct InputArc {
    pub state: String,
    pub delay: Table,
    pub slew: Table,
    pub power: Table,
}

/// A setup or hold table, each entry the worst over the Z loads, with the load that gave it.
#[derive(Clone, Debug)]
pub struct Constraint {
    pub values: Table,
    pub loads: Table,
}

#[derive(Clone, Debug)]
pub struct PinPower {
    pub pin: String,
    pub capacitance: f64,
    pub rise: Vec<f64>,
    pub fall: Vec<f64>,
}

/// Everything measured of one cell at one corner.
pub struct CellTables {
    pub clock: Option<ClockArcs>,
    pub inputs: Vec<Option<InputArc>>,
    pub setup: Option<Constraint>,
    pub hold: Vec<Option<Constraint>>,
    pub pins: Vec<PinPower>,
    pub leakage: Vec<(String, f64)>,
}

impl CellTables {
    pub fn new(inputs: usize) -> CellTables {
        CellTables { clock: None, inputs: vec![None; inputs], setup: None, hold: vec![None; inputs], pins: Vec::new(), leakage: Vec::new() }
    }
}

/// Decimals of each kind of figure: ns to 0.1 ps, pF to 0.01 fF, pJ to 1 aJ, pW to 1 fW.
const TIME: usize = 4;
const CAPACITANCE: usize = 5;
const ENERGY: usize = 6;
const LEAKAGE: usize = 3;

/// A number with fixed decimals, and no minus sign on a value that rounds to zero, so that the
/// file is the same on every run.
pub fn fixed(value: f64, decimals: usize) -> String {
    let text = format!("{value:.decimals$}");
    if text.trim_start_matches('-').chars().all(|c| c == '0' || c == '.') {
        text.trim_start_matches('-').to_string()
    } else {
        text
    }
}

fn index(values: &[f64]) -> String {
    values.iter().map(|v| format!("{v}")).collect::<Vec<_>>().join(", ")
}

fn table(out: &mut String, indent: &str, group: &str, template: &str, first: &[f64], second: Option<&[f64]>, rows: Vec<String>) {
    let _ = writeln!(out, "{indent}{group} ({template}) {{");
    let _ = writeln!(out, "{indent}  index_1 (\"{}\");", index(first));
    if let Some(second) = second {
        let _ = writeln!(out, "{indent}  index_2 (\"{}\");", index(second));
    }
    let _ = writeln!(out, "{indent}  values ( \\");
    let count = rows.len();
    for (i, row) in rows.iter().enumerate() {
        let end = if i + 1 < count { ", \\" } else { " \\" };
        let _ = writeln!(out, "{indent}    \"{row}\"{end}");
    }
    let _ = writeln!(out, "{indent}  );");
    let _ = writeln!(out, "{indent}}}");
}

fn grid(out: &mut String, indent: &str, group: &str, template: &str, values: &Table, decimals: usize) -> Result<(), String> {
    let rows = values.rows(SLEWS.len(), LOADS.len(), decimals).map_err(|e| format!("{group}: {e}"))?;
    table(out, indent, group, template, &SLEWS, Some(&LOADS), rows);
    Ok(())
}

fn constraint(out: &mut String, indent: &str, values: &Constraint) -> Result<(), String> {
    let size = CONSTRAINT_SLEWS.len();
    let mut loads = Vec::new();
    for row in 0..size {
        for column in 0..size {
            loads.push(format!("{}", values.loads.value(row, column).ok_or_else(|| format!("fall_constraint: no load at row {row}, column {column}"))?));
        }
    }
    let _ = writeln!(out, "{indent}/* the greatest over the Z loads of the delay index, at {} pF in row order */", loads.join(", "));
    let rows = values.values.rows(size, size, TIME).map_err(|e| format!("fall_constraint: {e}"))?;
    table(out, indent, "fall_constraint", "constraint_2x2", &CONSTRAINT_SLEWS, Some(&CONSTRAINT_SLEWS), rows);
    Ok(())
}

fn row(out: &mut String, indent: &str, group: &str, values: &[f64]) {
    let line = values.iter().map(|v| fixed(*v, ENERGY)).collect::<Vec<_>>().join(", ");
    table(out, indent, group, "energy_5", &SLEWS, None, vec![line]);
}

fn header(out: &mut String, corner: &Corner) {
    let lower = (100.0 * (1.0 - SLEW_SHARE) / 2.0).round();
    let upper = 100.0 - lower;
    let _ = writeln!(out, "/* Generated by `domino char` from the netlists that signoff extract wrote. Do not edit; run make lib. */");
    let _ = writeln!(out, "library (domino_{}) {{", corner.name);
    for line in [
        "delay_model : table_lookup;".to_string(),
        "capacitive_load_unit (1,pf);".into(),
        "current_unit : \"1uA\";".into(),
        "leakage_power_unit : \"1pW\";".into(),
        "pulling_resistance_unit : \"1kohm\";".into(),
        "time_unit : \"1ns\";".into(),
        "voltage_unit : \"1V\";".into(),
        "input_threshold_pct_fall : 50;".into(),
        "input_threshold_pct_rise : 50;".into(),
        "output_threshold_pct_fall : 50;".into(),
        "output_threshold_pct_rise : 50;".into(),
        "slew_derate_from_library : 1;".into(),
        format!("slew_lower_threshold_pct_fall : {lower};"),
        format!("slew_lower_threshold_pct_rise : {lower};"),
        format!("slew_upper_threshold_pct_fall : {upper};"),
        format!("slew_upper_threshold_pct_rise : {upper};"),
        format!("default_max_transition : {};", SLEWS[SLEWS.len() - 1]),
        "nom_process : 1;".into(),
        format!("nom_temperature : {};", corner.temp),
        format!("nom_voltage : {};", corner.vdd),
    ] {
        let _ = writeln!(out, "  {line}");
    }
    let _ = writeln!(out, "  operating_conditions ({}) {{", corner.name);
    let _ = writeln!(out, "    process : 1;");
    let _ = writeln!(out, "    temperature : {};", corner.temp);
    let _ = writeln!(out, "    voltage : {};", corner.vdd);
    let _ = writeln!(out, "  }}");
    let _ = writeln!(out, "  default_operating_conditions : {};", corner.name);
    for (kind, name, first, second, variables) in [
        ("lu_table_template", "delay_5x5", &SLEWS[..], Some(&LOADS[..]), ["input_net_transition", "total_output_net_capacitance"]),
        ("lu_table_template", "constraint_2x2", &CONSTRAINT_SLEWS[..], Some(&CONSTRAINT_SLEWS[..]), ["constrained_pin_transition", "related_pin_transition"]),
        ("power_lut_template", "energy_5x5", &SLEWS[..], Some(&LOADS[..]), ["input_transition_time", "total_output_net_capacitance"]),
        ("power_lut_template", "energy_5", &SLEWS[..], None, ["input_transition_time", ""]),
    ] {
        let _ = writeln!(out, "  {kind} ({name}) {{");
        let _ = writeln!(out, "    variable_1 : {};", variables[0]);
        if second.is_some() {
            let _ = writeln!(out, "    variable_2 : {};", variables[1]);
        }
        let _ = writeln!(out, "    index_1 (\"{}\");", index(first));
        if let Some(second) = second {
            let _ = writeln!(out, "    index_2 (\"{}\");", index(second));
        }
        let _ = writeln!(out, "  }}");
    }
}

fn cell_group(out: &mut String, cell: &Cell, tables: &CellTables) -> Result<(), String> {
    let clock = tables.clock.as_ref().ok_or("no CLK arcs")?;
    let setup = tables.setup.as_ref().ok_or("no setup table")?;
    if tables.leakage.is_empty() {
        return Err("no leakage states".into());
    }
    let pin_power = |pin: &str| tables.pins.iter().find(|p| p.pin == pin).ok_or_else(|| format!("no capacitance or energy of {pin}"));

    let _ = writeln!(out, "  cell ({}) {{", cell.name);
    let _ = writeln!(out, "    area : {};", fixed(cell.area_um2, 4));
    let mean = tables.leakage.iter().map(|(_, v)| v).sum::<f64>() / tables.leakage.len() as f64;
    let _ = writeln!(out, "    cell_leakage_power : {};", fixed(mean, LEAKAGE));
    for (when, value) in &tables.leakage {
        let _ = writeln!(out, "    leakage_power () {{");
        let _ = writeln!(out, "      when : \"{when}\";");
        let _ = writeln!(out, "      value : {};", fixed(*value, LEAKAGE));
        let _ = writeln!(out, "    }}");
    }

    // CLK
    let power = pin_power(&cell.clock)?;
    let _ = writeln!(out, "    pin ({}) {{", cell.clock);
    let _ = writeln!(out, "      direction : input;");
    let _ = writeln!(out, "      clock : true;");
    let _ = writeln!(out, "      capacitance : {};", fixed(power.capacitance, CAPACITANCE));
    let _ = writeln!(out, "      internal_power () {{");
    row(out, "        ", "rise_power", &power.rise);
    row(out, "        ", "fall_power", &power.fall);
    let _ = writeln!(out, "      }}");
    let _ = writeln!(out, "    }}");

    // Inputs
    for (i, pin) in cell.inputs.iter().enumerate() {
        let power = pin_power(pin)?;
        let hold = tables.hold[i].as_ref().ok_or_else(|| format!("no hold table of {pin}"))?;
        let _ = writeln!(out, "    pin ({pin}) {{");
        let _ = writeln!(out, "      direction : input;");
        let _ = writeln!(out, "      capacitance : {};", fixed(power.capacitance, CAPACITANCE));
        for (kind, values) in [("setup_rising", setup), ("hold_rising", hold)] {
            let _ = writeln!(out, "      timing () {{");
            let _ = writeln!(out, "        related_pin : \"{}\";", cell.clock);
            let _ = writeln!(out, "        timing_type : {kind};");
            constraint(out, "        ", values)?;
            let _ = writeln!(out, "      }}");
        }
        let _ = writeln!(out, "      internal_power () {{");
        row(out, "        ", "rise_power", &power.rise);
        row(out, "        ", "fall_power", &power.fall);
        let _ = writeln!(out, "      }}");
        let _ = writeln!(out, "    }}");
    }

    // Z
    let _ = writeln!(out, "    pin ({}) {{", cell.output);
    let _ = writeln!(out, "      direction : output;");
    let _ = writeln!(out, "      function : \"{}\";", cell.function_text);
    let _ = writeln!(out, "      max_capacitance : {};", LOADS[LOADS.len() - 1]);
    let rise_note = format!("inputs {}, the slowest of {} states", clock.rise_state, clock.candidates.len());
    let fall_note = format!("inputs {}, the slowest of {} states", clock.fall_state, clock.candidates.len());
    arc(out, &cell.clock, "rising_edge", &rise_note, [("cell_rise", &clock.delay_rise), ("rise_transition", &clock.slew_rise)])?;
    arc(out, &cell.clock, "falling_edge", &fall_note, [("cell_fall", &clock.delay_fall), ("fall_transition", &clock.slew_fall)])?;
    for (i, pin) in cell.inputs.iter().enumerate() {
        let input = tables.inputs[i].as_ref().ok_or_else(|| format!("no arc from {pin}"))?;
        let note = format!("other inputs {}", input.state);
        arc(out, pin, "combinational_rise", &note, [("cell_rise", &input.delay), ("rise_transition", &input.slew)])?;
    }
    let _ = writeln!(out, "      internal_power () {{");
    let _ = writeln!(out, "        related_pin : \"{}\";", cell.clock);
    grid(out, "        ", "rise_power", "energy_5x5", &clock.power_rise, ENERGY)?;
    grid(out, "        ", "fall_power", "energy_5x5", &clock.power_fall, ENERGY)?;
    let _ = writeln!(out, "      }}");
    for (i, pin) in cell.inputs.iter().enumerate() {
        let arc = tables.inputs[i].as_ref().ok_or_else(|| format!("no arc from {pin}"))?;
        let _ = writeln!(out, "      internal_power () {{");
        let _ = writeln!(out, "        related_pin : \"{pin}\";");
        grid(out, "        ", "rise_power", "energy_5x5", &arc.power, ENERGY)?;
        let _ = writeln!(out, "      }}");
    }
    let _ = writeln!(out, "    }}");
    let _ = writeln!(out, "  }}");
    Ok(())
}

/// A timing group of Z with its delay and transition tables, and a comment naming its side state.
fn arc(out: &mut String, related: &str, kind: &str, note: &str, tables: [(&str, &Table); 2]) -> Result<(), String> {
    let _ = writeln!(out, "      timing () {{");
    let _ = writeln!(out, "        related_pin : \"{related}\";");
    if kind == "combinational_rise" {
        let _ = writeln!(out, "        timing_sense : positive_unate;");
    }
    let _ = writeln!(out, "        timing_type : {kind};");
    let _ = writeln!(out, "        /* {note} */");
    for (group, values) in tables {
        grid(out, "        ", group, "delay_5x5", values, TIME)?;
    }
    let _ = writeln!(out, "      }}");
    Ok(())
}

/// A whole library of one corner.
pub fn write(corner: &Corner, cells: &[(&Cell, CellTables)]) -> Result<String, String> {
    let mut out = String::new();
    header(&mut out, corner);
    for (cell, tables) in cells {
        cell_group(&mut out, cell, tables).map_err(|e| format!("{}, {}: {e}", cell.name, corner.name))?;
    }
    out.push_str("}\n");
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fixed_drops_the_sign_of_a_zero() {
        assert_eq!(fixed(-0.00000004, 6), "0.000000");
        assert_eq!(fixed(-0.0000014, 6), "-0.000001");
        assert_eq!(fixed(0.14185, 4), "0.1419");
    }

    #[test]
    fn a_table_with_a_hole_is_refused() {
        let mut table = Table::new();
        table.set(0, 0, 1.0);
        assert!(table.rows(2, 2, 4).is_err());
        table.set(0, 1, 1.0);
        table.set(1, 0, 1.0);
        table.set(1, 1, 1.0);
        assert_eq!(table.rows(2, 2, 4).unwrap(), ["1.0000, 1.0000", "1.0000, 1.0000"]);
    }
}
