use std::collections::BTreeMap;
use std::path::Path;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::problem::Problem;
use crate::route::{Layer, Placement, Rect, Routed};
use crate::rules::Rules;
use crate::template::Template;

/// Every shape of a cell, by the kit's layer names.
pub struct Layout {
    pub cell: String,
    pub width: i64,
    pub height: i64,
    pub shapes: Vec<(&'static str, Rect, String)>,
    pub texts: Vec<(&'static str, String, i64, i64)>,
    pub ports: Vec<(String, char)>,
    pub power: String,
    pub ground: String,
}

fn layer_name(layer: Layer) -> &'static str {
    match layer {
        Layer::Activ => "Activ.drawing",
        Layer::Poly => "GatPoly.drawing",
        Layer::Contact => "Cont.drawing",
        Layer::Metal1 => "Metal1.drawing",
        Layer::Via1 => "Via1.drawing",
        Layer::Metal2 => "Metal2.drawing",
    }
}

impl Layout {
    pub fn build(problem: &Problem, template: &Template, placement: &Placement, routed: &Routed) -> Result<Layout, String> {
        let width = placement.width;
        let height = template.height;
        let mut shapes: Vec<(&'static str, Rect, String)> = Vec::new();
        let none = String::new();

        // Row frame from the template.
        shapes.push(("prBoundary.boundary", Rect::new(0, 0, width, height), none.clone()));
        let nwell = template.nwell_overhang;
        shapes.push(("NWell.drawing", Rect::new(-nwell, template.nwell_bottom, width + nwell, template.nwell_top), none.clone()));
        let tap = template.tap_psd_overhang;
        shapes.push(("pSD.drawing", Rect::new(-tap, template.tap_psd_bottom, width + tap, template.tap_psd_top), none.clone()));
        let pmos = template.pmos_psd_overhang;
        shapes.push(("pSD.drawing", Rect::new(-pmos, template.pmos_psd_bottom, width + pmos, template.pmos_psd_top), none.clone()));
        for (bottom, top, net) in [
            (template.vss_tap_bottom, template.vss_tap_top, &problem.ground),
            (template.vdd_tap_bottom, template.vdd_tap_top, &problem.power),
        ] {
            shapes.push(("Activ.drawing", Rect::new(0, bottom, width, top), net.clone()));
            let size = template.tap_contact_size;
            let y = (bottom + top - size) / 2;
            let mut x = template.tap_contact_first_x;
            while x + size <= width - template.tap_contact_first_x + size / 2 {
                shapes.push(("Cont.drawing", Rect::new(x, y, x + size, y + size), net.clone()));
                x += template.tap_contact_pitch;
            }
        }

        for shape in &routed.shapes {
            shapes.push((layer_name(shape.layer), shape.rect, shape.net.clone()));
        }

        // Pin shapes and labels: signal pins at their windows, rails over the whole rail.
        let mut texts = Vec::new();
        for (net, rect) in &routed.pins {
            shapes.push(("Metal1.pin", *rect, net.clone()));
            texts.push(("Metal1.text", net.clone(), (rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2));
        }
        let half = template.rail_width / 2;
        for (net, y) in [(&problem.ground, 0), (&problem.power, height)] {
            shapes.push(("Metal1.pin", Rect::new(0, y - half, width, y + half), net.clone()));
            texts.push(("Metal1.text", net.clone(), width / 2, y));
        }
        for (net, (x, y)) in &routed.labels {
            texts.push(("Metal1.text", net.clone(), *x, *y));
        }
        for port in &problem.ports {
            if !texts.iter().any(|(_, name, _, _)| name == port) {
                return Err(format!("port {port} has no pin"));
            }
        }

        Ok(Layout {
            cell: problem.cell.clone(),
            width,
            height,
            shapes,
            texts,
            ports: problem.ports.iter().map(|p| (p.clone(), problem.directions[p])).collect(),
            power: problem.power.clone(),
            ground: problem.ground.clone(),
        })
    }

    pub fn write_gds(&self, rules: &Rules, path: &Path) -> Result<(), String> {
        let mut cell = GdsStruct::new(&self.cell);
        cell.dates = fixed_dates();
        for (layer, rect, _) in &self.shapes {
            let (number, datatype) = rules.layer(layer)?;
            let xy = [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)]
                .iter()
                .map(|&(x, y)| GdsPoint::new(x as i32, y as i32))
                .collect();
            cell.elems.push(GdsElement::GdsBoundary(GdsBoundary { layer: number, datatype, xy, ..Default::default() }));
        }
        for (layer, text, x, y) in &self.texts {
            let (number, texttype) = rules.layer(layer)?;
            cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: text.clone(),
                layer: number,
                texttype,
                xy: GdsPoint::new(*x as i32, *y as i32),
                ..Default::default()
            }));
        }
        let mut library = GdsLibrary::new("domino");
        library.dates = fixed_dates();
        library.units = GdsUnits::new(1e-3, 1e-9);
        library.structs.push(cell);
        library.save(path).map_err(|e| format!("{}: {:?}", path.display(), e))
    }

    /// Writes the abstract as LEF 5.8 text. lef21 (0.2.0, and 3.0.0-pre.2 alike) puts a semicolon
    /// after the MACRO name, which LEF does not allow and OpenROAD refuses, so we write it ourselves.
    pub fn write_lef(&self, template: &Template, path: &Path) -> Result<(), String> {
        let mut by_net: BTreeMap<&str, Vec<Rect>> = BTreeMap::new();
        let mut metal2 = Vec::new();
        for (layer, r, net) in &self.shapes {
            match *layer {
                "Metal1.drawing" | "Metal1.pin" => by_net.entry(net.as_str()).or_default().push(*r),
                "Metal2.drawing" => metal2.push(*r),
                _ => {}
            }
        }
        for rects in by_net.values_mut() {
            rects.sort();
            rects.dedup();
        }
        metal2.sort();
        metal2.dedup();

        let mut text = String::new();
        let mut line = |indent: usize, content: String| {
            text.push_str(&" ".repeat(2 * indent));
            text.push_str(&content);
            text.push('\n');
        };
        let rect = |r: &Rect| format!("RECT {} {} {} {} ;", um(r.x0), um(r.y0), um(r.x1), um(r.y1));

        line(0, "VERSION 5.8 ;".into());
        line(0, "BUSBITCHARS \"[]\" ;".into());
        line(0, "DIVIDERCHAR \"/\" ;".into());
        line(0, String::new());
        line(0, format!("MACRO {}", self.cell));
        line(1, "CLASS CORE ;".into());
        line(1, "ORIGIN 0 0 ;".into());
        line(1, format!("FOREIGN {} 0 0 ;", self.cell));
        line(1, format!("SIZE {} BY {} ;", um(self.width), um(self.height)));
        line(1, "SYMMETRY X Y ;".into());
        line(1, format!("SITE {} ;", template.site));

        // Pins in the schematic's port order, then every other net's metal as an obstruction.
        for (net, direction) in &self.ports {
            let net = net.as_str();
            let Some(rects) = by_net.get(net) else {
                return Err(format!("port {net} has no Metal1"));
            };
            let direction = match direction {
                'I' => "INPUT",
                'O' => "OUTPUT",
                _ => "INOUT",
            };
            let usage = if net == self.power {
                "POWER"
            } else if net == self.ground {
                "GROUND"
            } else if net == "CLK" {
                "CLOCK"
            } else {
                "SIGNAL"
            };
            line(1, format!("PIN {net}"));
            line(2, format!("DIRECTION {direction} ;"));
            line(2, format!("USE {usage} ;"));
            if net == self.power || net == self.ground {
                line(2, "SHAPE ABUTMENT ;".into());
            }
            line(2, "PORT".into());
            line(3, "LAYER Metal1 ;".into());
            for r in rects {
                line(4, rect(r));
            }
            line(2, "END".into());
            line(1, format!("END {net}"));
        }
        let internal: Vec<Rect> = by_net
            .iter()
            .filter(|(net, _)| !self.ports.iter().any(|(p, _)| p == *net))
            .flat_map(|(_, rects)| rects.iter().copied())
            .collect();
        if !internal.is_empty() || !metal2.is_empty() {
            line(1, "OBS".into());
            for (layer, rects) in [("Metal1", &internal), ("Metal2", &metal2)] {
                if rects.is_empty() {
                    continue;
                }
                line(2, format!("LAYER {layer} ;"));
                for r in rects {
                    line(3, rect(r));
                }
            }
            line(1, "END".into());
        }
        line(0, format!("END {}", self.cell));
        line(0, String::new());
        line(0, "END LIBRARY".into());
        std::fs::write(path, text).map_err(|e| format!("{}: {e}", path.display()))
    }
}

/// A length in nanometres as micrometres, without trailing zeros.
fn um(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let (whole, part) = (nm.abs() / 1000, nm.abs() % 1000);
    if part == 0 {
        format!("{sign}{whole}")
    } else {
        format!("{sign}{whole}.{}", format!("{part:03}").trim_end_matches('0'))
    }
}

fn fixed_dates() -> gds21::GdsDateTimes {
    let epoch = chrono::NaiveDate::from_ymd_opt(2000, 1, 1).and_then(|d| d.and_hms_opt(0, 0, 0)).expect("fixed date");
    gds21::GdsDateTimes { modified: epoch, accessed: epoch }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn macro_line_has_no_semicolon() {
        let template = Template::load(Path::new("template/sg13g2.toml")).unwrap();
        let pin = Rect::new(100, 1575, 530, 1785);
        let layout = Layout {
            cell: "probe".into(),
            width: 960,
            height: template.height,
            shapes: vec![("Metal1.pin", pin, "A".into()), ("Metal2.drawing", Rect::new(100, 500, 300, 900), String::new())],
            texts: Vec::new(),
            ports: vec![("A".into(), 'I')],
            power: "VDD".into(),
            ground: "VSS".into(),
        };
        let path = std::env::temp_dir().join(format!("domino-probe-{}.lef", std::process::id()));
        layout.write_lef(&template, &path).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::remove_file(&path).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert!(lines.contains(&"MACRO probe"), "{text}");
        assert!(lines.contains(&"        RECT 0.1 1.575 0.53 1.785 ;"), "{text}");
        assert!(lines.contains(&"      RECT 0.1 0.5 0.3 0.9 ;"), "{text}");
        assert_eq!(lines[lines.len() - 3..], ["END probe", "", "END LIBRARY"]);
    }

    #[test]
    fn lengths_print_as_micrometres() {
        assert_eq!(um(0), "0");
        assert_eq!(um(4320), "4.32");
        assert_eq!(um(3780), "3.78");
        assert_eq!(um(-220), "-0.22");
        assert_eq!(um(5), "0.005");
        assert_eq!(um(2000), "2");
    }
}
