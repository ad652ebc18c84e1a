use std::collections::BTreeMap;
use std::fmt;
use std::path::Path;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash, serde::Serialize, serde::Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Polarity {
    Nmos,
    Pmos,
}

#[derive(Debug, Clone, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub polarity: Polarity,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub w_nm: i64,
    pub l_nm: i64,
    pub ng: i64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub pininfo: BTreeMap<String, char>,
    pub devices: Vec<Device>,
}

/// A fault in a CDL file, at a line where one can be named.
#[derive(Debug, Clone, PartialEq)]
pub struct CdlError {
    pub file: String,
    pub line: Option<usize>,
    pub message: String,
}

impl fmt::Display for CdlError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self.line {
            Some(line) => write!(f, "{}:{}: {}", self.file, line, self.message),
            None => write!(f, "{}: {}", self.file, self.message),
        }
    }
}

impl std::error::Error for CdlError {}

const MODELS: [(&str, Polarity); 2] = [("sg13_lv_nmos", Polarity::Nmos), ("sg13_lv_pmos", Polarity::Pmos)];

/// Drain, gate, source and body.
const NODES: usize = 4;

fn polarity_of(model: &str) -> Option<Polarity> {
    MODELS.iter().find(|(name, _)| *name == model).map(|(_, polarity)| *polarity)
}

fn known_models() -> String {
    MODELS.iter().map(|(name, _)| *name).collect::<Vec<_>>().join(", ")
}

pub fn read(path: &Path) -> Result<Subckt, CdlError> {
    let file = path.display().to_string();
    let bytes = std::fs::read(path).map_err(|e| CdlError { file: file.clone(), line: None, message: e.to_string() })?;
    let text = String::from_utf8(bytes).map_err(|e| {
        let offset = e.utf8_error().valid_up_to();
        let line = e.as_bytes()[..offset].iter().filter(|&&b| b == b'\n').count() + 1;
        CdlError { file: file.clone(), line: Some(line), message: format!("not a text file: byte {offset} is not UTF-8") }
    })?;
    parse(&text, &file)
}

/// Reads the single subcircuit of a cell's CDL. Continuation lines start with '+'.
pub fn parse(text: &str, file: &str) -> Result<Subckt, CdlError> {
    let error = |line: usize, message: String| CdlError { file: file.to_string(), line: Some(line), message };

    // Join continuation lines, keeping the number of the first line.
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let trimmed = raw.trim();
        if let Some(rest) = trimmed.strip_prefix('+') {
            match lines.last_mut() {
                Some((_, previous)) if !previous.starts_with('*') => {
                    previous.push(' ');
                    previous.push_str(rest.trim());
                }
                _ => return Err(error(number, "continuation line with nothing to continue".into())),
            }
        } else {
            lines.push((number, trimmed.to_string()));
        }
    }

    let mut subckt: Option<Subckt> = None;
    let mut subckt_line = 0;
    let mut ended = false;
    for (number, line) in lines {
        if line.is_empty() {
            continue;
        }
        let upper = line.to_ascii_uppercase();
        if let Some(rest) = upper.strip_prefix("*.PININFO") {
            let cell = subckt.as_mut().ok_or_else(|| error(number, "PININFO outside a subcircuit".into()))?;
            let original = &line[line.len() - rest.len()..];
            for item in original.split_whitespace() {
                let (pin, direction) = item
                    .rsplit_once(':')
                    .ok_or_else(|| error(number, format!("PININFO item '{item}' has no direction")))?;
                let direction = match direction.to_ascii_uppercase().as_str() {
                    "I" => 'I',
                    "O" => 'O',
                    "B" => 'B',
                    other => return Err(error(number, format!("PININFO direction '{other}' of {pin} is not I, O or B"))),
                };
                if !cell.ports.iter().any(|p| p == pin) {
                    return Err(error(number, format!("PININFO names {pin}, which is not a port")));
                }
                cell.pininfo.insert(pin.to_string(), direction);
            }
            continue;
        }
        if line.starts_with('*') {
            continue;
        }
        if ended {
            return Err(error(number, "text after .ENDS".into()));
        }
        let fields: Vec<&str> = line.split_whitespace().collect();
        let keyword = fields[0].to_ascii_uppercase();
        if keyword == ".SUBCKT" {
            if subckt.is_some() {
                return Err(error(number, "a second .SUBCKT; one cell per file".into()));
            }
            if fields.len() < 2 {
                return Err(error(number, ".SUBCKT without a name".into()));
            }
            let ports: Vec<String> = fields[2..].iter().map(|s| s.to_string()).collect();
            if ports.iter().any(|p| p.contains('=')) {
                return Err(error(number, "parameters on .SUBCKT are not supported".into()));
            }
            subckt = Some(Subckt { name: fields[1].to_string(), ports, pininfo: BTreeMap::new(), devices: Vec::new() });
            subckt_line = number;
        } else if keyword == ".ENDS" {
            if subckt.is_none() {
                return Err(error(number, ".ENDS without .SUBCKT".into()));
            }
            ended = true;
        } else if keyword.starts_with('M') {
            let cell = subckt.as_mut().ok_or_else(|| error(number, "device outside a subcircuit".into()))?;
            cell.devices.push(parse_device(&fields).map_err(|m| error(number, m))?);
        } else {
            return Err(error(number, format!("cannot read '{}'", fields[0])));
        }
    }
    let cell = subckt.ok_or_else(|| CdlError { file: file.to_string(), line: None, message: "no .SUBCKT".into() })?;
    if !ended {
        return Err(error(subckt_line, format!("subcircuit {} has no .ENDS", cell.name)));
    }
    if cell.devices.is_empty() {
        return Err(error(subckt_line, format!("subcircuit {} has no devices", cell.name)));
    }
    for port in &cell.ports {
        if !cell.pininfo.contains_key(port) {
            return Err(error(subckt_line, format!("port {port} has no PININFO direction")));
        }
    }
    Ok(cell)
}

/// "one too few", "2 too many" and the like, for a count that should be `wanted`.
fn miscount(count: usize, wanted: usize) -> String {
    let (difference, side) = if count < wanted { (wanted - count, "few") } else { (count - wanted, "many") };
    let amount = if difference == 1 { "one".to_string() } else { difference.to_string() };
    format!("{amount} too {side}")
}

/// A MOS line reads name, drain, gate, source, body, model, then key=value parameters. The
/// model is the last field before the first parameter, so a missing or extra node is told
/// apart from a wrong model name.
fn parse_device(fields: &[&str]) -> Result<Device, String> {
    let name = fields[0];
    let first_parameter = fields.iter().skip(1).position(|f| f.contains('=')).map_or(fields.len(), |p| p + 1);
    let positional = &fields[1..first_parameter];
    let (model, polarity) = match positional.split_last() {
        Some((last, nodes)) if polarity_of(last).is_some() => {
            if nodes.len() != NODES {
                return Err(format!(
                    "device {name} has {} nodes before model {last}, {} for drain, gate, source and body",
                    nodes.len(),
                    miscount(nodes.len(), NODES)
                ));
            }
            (*last, polarity_of(last).unwrap())
        }
        Some((last, nodes)) if nodes.len() == NODES => {
            return Err(format!("device {name} has unknown model '{last}' (known: {})", known_models()));
        }
        _ => {
            return Err(format!(
                "device {name} has {} fields before its parameters and no model among them, {} for drain, gate, source, body and a model ({})",
                positional.len(),
                miscount(positional.len(), NODES + 1),
                known_models()
            ));
        }
    };
    let mut params: BTreeMap<String, String> = BTreeMap::new();
    for item in &fields[first_parameter..] {
        let (key, value) = item
            .split_once('=')
            .ok_or_else(|| format!("device {name}: '{}' is not key=value", item))?;
        params.insert(key.to_ascii_lowercase(), value.to_string());
    }
    for key in params.keys() {
        if !["w", "l", "ng", "m"].contains(&key.as_str()) {
            return Err(format!("device {name}: unknown parameter '{}'", key));
        }
    }
    if let Some(m) = params.get("m") {
        if m != "1" {
            return Err(format!("device {name}: m={} is not supported; draw the devices apart", m));
        }
    }
    let length = |key: &str| -> Result<i64, String> {
        let value = params.get(key).ok_or_else(|| format!("device {name} has no {key}"))?;
        to_nm(value).ok_or_else(|| format!("device {name}: cannot read {}={}", key, value))
    };
    let ng = match params.get("ng") {
        Some(v) => v.parse::<i64>().map_err(|_| format!("device {name}: cannot read ng={}", v))?,
        None => 1,
    };
    if ng < 1 {
        return Err(format!("device {name}: ng={} must be at least 1", ng));
    }
    Ok(Device {
        name: name.to_string(),
        model: model.to_string(),
        polarity,
        drain: fields[1].to_string(),
        gate: fields[2].to_string(),
        source: fields[3].to_string(),
        body: fields[4].to_string(),
        w_nm: length("w")?,
        l_nm: length("l")?,
        ng,
    })
}

/// Converts a SPICE length such as 0.6u, 600n or 6e-7 to whole nanometres.
pub fn to_nm(value: &str) -> Option<i64> {
    let lower = value.to_ascii_lowercase();
    let (number, scale) = if let Some(n) = lower.strip_suffix('u') {
        (n, 1e3)
    } else if let Some(n) = lower.strip_suffix('n') {
        (n, 1.0)
    } else if let Some(n) = lower.strip_suffix('p') {
        (n, 1e-3)
    } else {
        (lower.as_str(), 1e9)
    };
    let nm = number.parse::<f64>().ok()? * scale;
    let rounded = nm.round();
    if !nm.is_finite() || rounded <= 0.0 || (nm - rounded).abs() > 1e-6 {
        return None;
    }
    Some(rounded as i64)
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "\
.SUBCKT inv Z A VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
MP Z A VDD VDD sg13_lv_pmos m=1 w=1.2u l=0.13u ng=2
MN Z A VSS VSS sg13_lv_nmos w=500n
+ l=130n
.ENDS
";

    #[test]
    fn reads_devices_and_continuations() {
        let cell = parse(GOOD, "inv.cdl").unwrap();
        assert_eq!(cell.ports, ["Z", "A", "VDD", "VSS"]);
        assert_eq!(cell.devices[0].w_nm, 1200);
        assert_eq!(cell.devices[0].ng, 2);
        assert_eq!(cell.devices[1].l_nm, 130);
        assert_eq!(cell.devices[1].polarity, Polarity::Nmos);
        assert_eq!(cell.pininfo["Z"], 'O');
    }

    #[test]
    fn garbled_line_names_file_and_line() {
        let text = GOOD.replace("MN Z A VSS VSS", "MN Z A VSS VSS sg13_lv_nmos w=0.5u l=0.13u oops\nXQ");
        let err = parse(&text, "cells/inv/inv.cdl").unwrap_err();
        assert_eq!(err.file, "cells/inv/inv.cdl");
        assert_eq!(err.line, Some(4));
        assert!(err.to_string().starts_with("cells/inv/inv.cdl:4: "), "{err}");
    }

    #[test]
    fn unknown_device_names_file_and_line() {
        let text = GOOD.replace("sg13_lv_nmos", "sg13_hv_nmos");
        let err = parse(&text, "x.cdl").unwrap_err();
        assert_eq!(err.line, Some(4));
        assert_eq!(err.message, format!("device MN has unknown model 'sg13_hv_nmos' (known: {})", known_models()));
        for (model, _) in MODELS {
            assert!(err.message.contains(model), "{err}");
        }
    }

    #[test]
    fn a_node_short_or_over_is_not_a_model_error() {
        let short = GOOD.replace("MN Z A VSS VSS", "MN Z A VSS");
        let err = parse(&short, "x.cdl").unwrap_err();
        assert_eq!(err.line, Some(4));
        assert_eq!(err.message, "device MN has 3 nodes before model sg13_lv_nmos, one too few for drain, gate, source and body");

        let over = GOOD.replace("MN Z A VSS VSS", "MN Z A VSS VSS VSS");
        let err = parse(&over, "x.cdl").unwrap_err();
        assert_eq!(err.message, "device MN has 5 nodes before model sg13_lv_nmos, one too many for drain, gate, source and body");
    }

    #[test]
    fn a_line_without_model_reads_as_too_few_nodes() {
        let text = GOOD.replace("MN Z A VSS VSS sg13_lv_nmos w=500n", "MNB DYN B N_FOOT w=0.9x3u ((");
        let err = parse(&text, "x.cdl").unwrap_err();
        assert_eq!(err.line, Some(4));
        assert!(err.message.starts_with("device MNB has 3 fields before its parameters and no model among them, 2 too few"), "{err}");
        assert!(err.message.ends_with(&format!("({})", known_models())), "{err}");
    }

    #[test]
    fn missing_ends_points_at_its_subckt() {
        let text = format!("* header\n{}", GOOD.replace(".ENDS\n", ""));
        let err = parse(&text, "x.cdl").unwrap_err();
        assert_eq!(err.to_string(), "x.cdl:2: subcircuit inv has no .ENDS");

        let err = parse("* nothing here\n", "x.cdl").unwrap_err();
        assert_eq!(err.to_string(), "x.cdl: no .SUBCKT");
    }

    #[test]
    fn binary_file_names_the_file_and_line() {
        let path = std::env::temp_dir().join(format!("domino-binary-{}.cdl", std::process::id()));
        std::fs::write(&path, b".SUBCKT inv Z A VDD VSS\n\xff\xfe\x00\x01\n").unwrap();
        let err = read(&path).unwrap_err();
        std::fs::remove_file(&path).unwrap();
        assert_eq!(err.to_string(), format!("{}:2: not a text file: byte 24 is not UTF-8", path.display()));

        let err = read(Path::new("nosuch/nosuch.cdl")).unwrap_err();
        assert!(err.to_string().starts_with("nosuch/nosuch.cdl: "), "{err}");
    }

    #[test]
    fn unknown_element_is_refused() {
        let text = GOOD.replace(".ENDS", "R1 Z A 1k\n.ENDS");
        let err = parse(&text, "x.cdl").unwrap_err();
        assert_eq!(err.line, Some(6));
    }

    #[test]
    fn missing_pininfo_is_refused() {
        let text = GOOD.replace(" VSS:B", "");
        assert!(parse(&text, "x.cdl").unwrap_err().message.contains("VSS"));
    }

    #[test]
    fn lengths_convert_to_nanometres() {
        assert_eq!(to_nm("0.6u"), Some(600));
        assert_eq!(to_nm("130.00n"), Some(130));
        assert_eq!(to_nm("1.2e-6"), Some(1200));
        assert_eq!(to_nm("0.1234n"), None);
        assert_eq!(to_nm("abc"), None);
    }
}
