use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const KITS: [&str; 1] = ["ihp-sg13g2"];

/// Rule values of the kit's KLayout deck, in nanometres, and its layer numbers by name.
#[derive(Debug, Clone)]
pub struct Rules {
    values: BTreeMap<String, f64>,
    layers: BTreeMap<String, (i16, i16)>,
    pub rule_file: PathBuf,
    pub layer_file: PathBuf,
}

pub fn kit_dir(pdk_root: &Path, kit: &str) -> Result<PathBuf, String> {
    if !KITS.contains(&kit) {
        return Err(format!("kit '{}' is not supported; domino knows {}", kit, KITS.join(", ")));
    }
    Ok(pdk_root.join(kit))
}

impl Rules {
    pub fn load(pdk_root: &Path, kit: &str) -> Result<Rules, String> {
        let dir = kit_dir(pdk_root, kit)?.join("libs.tech/klayout/tech");
        let rule_file = dir.join("drc/rule_decks/sg13g2_tech_default.json");
        let layer_file = dir.join("sg13g2.lyp");
        let rule_text = std::fs::read_to_string(&rule_file)
            .map_err(|e| format!("rule file {}: {}", rule_file.display(), e))?;
        let layer_text = std::fs::read_to_string(&layer_file)
            .map_err(|e| format!("layer map {}: {}", layer_file.display(), e))?;
        let values = parse_rules(&rule_text).map_err(|e| format!("rule file {}: {}", rule_file.display(), e))?;
        let layers = parse_layers(&layer_text).map_err(|e| format!("layer map {}: {}", layer_file.display(), e))?;
        Ok(Rules { values, layers, rule_file, layer_file })
    }

    /// A length rule such as "M1_b", rounded to whole nanometres.
    pub fn nm(&self, name: &str) -> Result<i64, String> {
        let value = self
            .values
            .get(name)
            .ok_or_else(|| format!("rule {} is not in {}", name, self.rule_file.display()))?;
        Ok((value * 1000.0).round() as i64)
    }

    /// An area rule such as "M1_d", in square nanometres.
    pub fn nm2(&self, name: &str) -> Result<i64, String> {
        let value = self
            .values
            .get(name)
            .ok_or_else(|| format!("rule {} is not in {}", name, self.rule_file.display()))?;
        Ok((value * 1e6).round() as i64)
    }

    /// A layer by its name in the kit's layer properties, such as "Metal1.pin".
    pub fn layer(&self, name: &str) -> Result<(i16, i16), String> {
        self.layers
            .get(name)
            .copied()
            .ok_or_else(|| format!("layer {} is not in {}", name, self.layer_file.display()))
    }
}

pub fn parse_rules(text: &str) -> Result<BTreeMap<String, f64>, String> {
    let json: serde_json::Value = serde_json::from_str(text).map_err(|e| e.to_string())?;
    let table = json
        .get("drc_rules")
        .and_then(|v| v.as_object())
        .ok_or("no drc_rules table")?;
    let mut values = BTreeMap::new();
    for (name, value) in table {
        if let Some(number) = value.as_f64() {
            values.insert(name.clone(), number);
        }
    }
    if values.is_empty() {
        return Err("drc_rules holds no numbers".into());
    }
    Ok(values)
}

/// Reads name and source ("8/0" or "8/0@1") of each entry of a KLayout .lyp file.
pub fn parse_layers(text: &str) -> Result<BTreeMap<String, (i16, i16)>, String> {
    let mut layers = BTreeMap::new();
    for block in text.split("<properties>").skip(1) {
        let name = between(block, "<name>", "</name>");
        let source = between(block, "<source>", "</source>");
        let (Some(name), Some(source)) = (name, source) else { continue };
        let source = source.split('@').next().unwrap_or("");
        let Some((layer, datatype)) = source.split_once('/') else { continue };
        let (Ok(layer), Ok(datatype)) = (layer.trim().parse::<i16>(), datatype.trim().parse::<i16>()) else {
            return Err(format!("layer {} has source '{}'", name, source));
        };
        layers.insert(name.trim().to_string(), (layer, datatype));
    }
    if layers.is_empty() {
        return Err("no layers".into());
    }
    Ok(layers)
}

fn between<'a>(text: &'a str, open: &str, close: &str) -> Option<&'a str> {
    let start = text.find(open)? + open.len();
    let end = text[start..].find(close)? + start;
    Some(&text[start..end])
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unknown_kit_is_refused() {
        let err = Rules::load(Path::new("kits"), "nokit").unwrap_err();
        assert!(err.contains("kit 'nokit' is not supported"), "{err}");
    }

    #[test]
    fn missing_rule_file_is_named() {
        let empty = std::env::temp_dir().join(format!("domino-norules-{}", std::process::id()));
        std::fs::create_dir_all(&empty).unwrap();
        let err = Rules::load(&empty, "ihp-sg13g2").unwrap_err();
        assert!(err.starts_with("rule file ") && err.contains("sg13g2_tech_default.json"), "{err}");
    }

    #[test]
    fn rules_without_table_are_refused() {
        assert!(parse_rules("{\"other\": {}}").is_err());
        assert!(parse_rules("not json").is_err());
    }

    #[test]
    fn layer_sources_are_read() {
        let text = "<layer-properties><properties><name>Metal1.pin</name><source>8/2@1</source></properties>\
                    <properties><name>Activ.drawing</name><source>1/0</source></properties></layer-properties>";
        let layers = parse_layers(text).unwrap();
        assert_eq!(layers["Metal1.pin"], (8, 2));
        assert_eq!(layers["Activ.drawing"], (1, 0));
        assert!(parse_layers("<properties><name>X</name><source>a/b</source></properties>").is_err());
    }
}
