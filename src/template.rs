use std::path::Path;

/// The row frame measured from the kit's cells by template/measure.py.
#[derive(Debug, Clone, serde::Serialize, serde::Deserialize)]
pub struct Template {
    pub height: i64,
    pub site: String,
    pub site_width: i64,
    pub rail_width: i64,
    pub nwell_bottom: i64,
    pub nwell_top: i64,
    pub nwell_overhang: i64,
    pub tap_psd_bottom: i64,
    pub tap_psd_top: i64,
    pub tap_psd_overhang: i64,
    pub pmos_psd_bottom: i64,
    pub pmos_psd_top: i64,
    pub pmos_psd_overhang: i64,
    pub vss_tap_bottom: i64,
    pub vss_tap_top: i64,
    pub vdd_tap_bottom: i64,
    pub vdd_tap_top: i64,
    pub tap_contact_pitch: i64,
    pub tap_contact_first_x: i64,
    pub tap_contact_size: i64,
    pub metal1_pitch: i64,
    pub metal2_pitch: i64,
}

fn get(table: &toml::Value, section: &str, key: &str) -> Result<i64, String> {
    table
        .get(section)
        .and_then(|s| s.get(key))
        .and_then(|v| v.as_integer())
        .ok_or_else(|| format!("template has no integer [{section}] {key}"))
}

/// The pSD overhang is one key, or one key for each strip where the kit's cells differ.
fn overhang(table: &toml::Value, which: &str) -> Result<i64, String> {
    get(table, "psd", &format!("{which}_side_overhang_nm")).or_else(|_| get(table, "psd", "side_overhang_nm"))
}

impl Template {
    pub fn load(path: &Path) -> Result<Template, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("template {}: {}", path.display(), e))?;
        Template::parse(&text).map_err(|e| format!("template {}: {}", path.display(), e))
    }

    pub fn parse(text: &str) -> Result<Template, String> {
        let table: toml::Value = text.parse().map_err(|e: toml::de::Error| e.to_string())?;
        let site = table
            .get("row")
            .and_then(|s| s.get("site"))
            .and_then(|v| v.as_str())
            .ok_or("template has no [row] site")?
            .to_string();
        Ok(Template {
            height: get(&table, "row", "height_nm")?,
            site,
            site_width: get(&table, "row", "site_width_nm")?,
            rail_width: get(&table, "rails", "width_nm")?,
            nwell_bottom: get(&table, "nwell", "y_bottom_nm")?,
            nwell_top: get(&table, "nwell", "y_top_nm")?,
            nwell_overhang: get(&table, "nwell", "side_overhang_nm")?,
            tap_psd_bottom: get(&table, "psd", "tap_y_bottom_nm")?,
            tap_psd_top: get(&table, "psd", "tap_y_top_nm")?,
            tap_psd_overhang: overhang(&table, "tap")?,
            pmos_psd_bottom: get(&table, "psd", "pmos_y_bottom_nm")?,
            pmos_psd_top: get(&table, "psd", "pmos_y_top_nm")?,
            pmos_psd_overhang: overhang(&table, "pmos")?,
            vss_tap_bottom: get(&table, "taps", "vss_activ_y_bottom_nm")?,
            vss_tap_top: get(&table, "taps", "vss_activ_y_top_nm")?,
            vdd_tap_bottom: get(&table, "taps", "vdd_activ_y_bottom_nm")?,
            vdd_tap_top: get(&table, "taps", "vdd_activ_y_top_nm")?,
            tap_contact_pitch: get(&table, "taps", "contact_pitch_nm")?,
            tap_contact_first_x: get(&table, "taps", "contact_first_x_nm")?,
            tap_contact_size: get(&table, "taps", "contact_size_nm")?,
            metal1_pitch: get(&table, "routing", "metal1_pitch_nm")?,
            metal2_pitch: get(&table, "routing", "metal2_pitch_nm")?,
        })
    }
}
