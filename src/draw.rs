use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::problem::Problem;
use crate::realise::{Drawn, Solved};
use crate::rules::Rules;
use crate::shapes::{union_area, Layer, Rect};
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
    pub fn build(problem: &Problem, template: &Template, solved: &Solved, drawn: &Drawn) -> Result<Layout, String> {
        let width = solved.width;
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

        for shape in &drawn.shapes {
            shapes.push((layer_name(shape.layer), shape.rect, shape.net.clone()));
        }

        // Pin shapes and labels: signal pins at their windows, rails over the whole rail.
        let mut texts = Vec::new();
        for (net, rects) in &drawn.pins {
            for rect in rects {
                shapes.push(("Metal1.pin", *rect, net.clone()));
            }
            let label = rects.iter().max_by_key(|r| r.area()).ok_or_else(|| format!("port {net} has no pin"))?;
            texts.push(("Metal1.text", net.clone(), (label.x0 + label.x1) / 2, (label.y0 + label.y1) / 2));
        }
        let half = template.rail_width / 2;
        for (net, y) in [(&problem.ground, 0), (&problem.power, height)] {
            shapes.push(("Metal1.pin", Rect::new(0, y - half, width, y + half), net.clone()));
            texts.push(("Metal1.text", net.clone(), width / 2, y));
        }
        for (net, (x, y)) in &drawn.labels {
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

    fn rects_on(&self, layer: &str) -> impl Iterator<Item = (&Rect, &String)> {
        let layer = layer.to_string();
        self.shapes.iter().filter(move |(l, _, _)| *l == layer).map(|(_, rect, net)| (rect, net))
    }

    /// Gate area on each net, poly over diffusion, in square nanometres.
    pub fn gate_areas(&self) -> BTreeMap<String, i64> {
        let activ: Vec<Rect> = self.rects_on("Activ.drawing").map(|(r, _)| *r).collect();
        let mut channels: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
        for (poly, net) in self.rects_on("GatPoly.drawing") {
            for a in &activ {
                if let Some(channel) = poly.intersection(a) {
                    channels.entry(net.clone()).or_default().push(channel);
                }
            }
        }
        channels.into_iter().map(|(net, rects)| (net, union_area(&rects))).collect()
    }

    /// Source and drain diffusion of each net, in square nanometres: the pieces of Activ
    /// outside every gate, each named by the contacts that it holds. A piece without a
    /// contact, such as the node inside a series stack, belongs to no net.
    pub fn diffusion_areas(&self) -> Result<BTreeMap<String, i64>, String> {
        let activ: Vec<Rect> = self.rects_on("Activ.drawing").map(|(r, _)| *r).collect();
        let poly: Vec<Rect> = self.rects_on("GatPoly.drawing").map(|(r, _)| *r).collect();
        let edges = |x: bool| -> Vec<i64> {
            let mut edges: Vec<i64> = activ.iter().chain(&poly).flat_map(|r| if x { [r.x0, r.x1] } else { [r.y0, r.y1] }).collect();
            edges.sort();
            edges.dedup();
            edges
        };
        let (xs, ys) = (edges(true), edges(false));
        let (columns, rows) = (xs.len().saturating_sub(1), ys.len().saturating_sub(1));

        // Cells of the grid that these edges cut, marked where diffusion lies outside the gates.
        let cell = |i: usize, j: usize| Rect::new(xs[i], ys[j], xs[i + 1], ys[j + 1]);
        let mut open = vec![false; columns * rows];
        for i in 0..columns {
            for j in 0..rows {
                let c = cell(i, j);
                open[i * rows + j] = activ.iter().any(|r| r.contains(&c)) && !poly.iter().any(|r| r.contains(&c));
            }
        }

        // Pieces by flood fill, each named by its contacts.
        let contacts: Vec<(&Rect, &String)> = self.rects_on("Cont.drawing").collect();
        let mut seen = vec![false; columns * rows];
        let mut areas: BTreeMap<String, i64> = BTreeMap::new();
        for start in 0..columns * rows {
            if !open[start] || seen[start] {
                continue;
            }
            seen[start] = true;
            let (mut stack, mut piece) = (vec![start], Vec::new());
            while let Some(k) = stack.pop() {
                let (i, j) = (k / rows, k % rows);
                piece.push(cell(i, j));
                let neighbours = [(i.wrapping_sub(1), j), (i + 1, j), (i, j.wrapping_sub(1)), (i, j + 1)];
                for (a, b) in neighbours {
                    if a < columns && b < rows && open[a * rows + b] && !seen[a * rows + b] {
                        seen[a * rows + b] = true;
                        stack.push(a * rows + b);
                    }
                }
            }
            let nets: BTreeSet<&String> = contacts
                .iter()
                .filter(|(contact, _)| piece.iter().any(|c| c.intersection(contact).is_some()))
                .map(|(_, net)| *net)
                .collect();
            let mut nets = nets.into_iter();
            match (nets.next(), nets.next()) {
                (Some(net), None) => *areas.entry(net.clone()).or_default() += piece.iter().map(Rect::area).sum::<i64>(),
                (None, _) => {}
                (Some(a), Some(b)) => return Err(format!("one piece of diffusion holds contacts of {a} and {b}")),
            }
        }
        Ok(areas)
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
        let gate_areas = self.gate_areas();
        let diffusion_areas = self.diffusion_areas()?;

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

            // Antenna data in the kit's form: gate area on inputs, drain diffusion on outputs.
            match (direction, gate_areas.get(net), diffusion_areas.get(net)) {
                ("INPUT", Some(&area), _) => {
                    line(2, "ANTENNAMODEL OXIDE1 ;".into());
                    line(3, format!("ANTENNAGATEAREA {} LAYER Metal1 ;", um2(area)));
                }
                ("OUTPUT", _, Some(&area)) => line(2, format!("ANTENNADIFFAREA {} LAYER Metal1 ;", um2(area))),
                ("INPUT", None, _) => return Err(format!("input {net} reaches no gate")),
                ("OUTPUT", _, None) => return Err(format!("output {net} reaches no diffusion")),
                _ => {}
            }
            line(2, "PORT".into());
            line(3, "LAYER Metal1 ;".into());
            for r in outermost(rects) {
                line(4, rect(&r));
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
                for r in outermost(rects) {
                    line(3, rect(&r));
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

/// The rectangles that no other one contains, each once, in order.
fn outermost(rects: &[Rect]) -> Vec<Rect> {
    let mut rects = rects.to_vec();
    rects.sort();
    rects.dedup();
    rects.iter().filter(|r| !rects.iter().any(|other| other != *r && other.contains(r))).copied().collect()
}

/// A count of 10^-places units as a decimal without trailing zeros.
fn decimal(value: i64, places: u32) -> String {
    let scale = 10i64.pow(places);
    let sign = if value < 0 { "-" } else { "" };
    let (whole, part) = (value.abs() / scale, value.abs() % scale);
    if part == 0 {
        format!("{sign}{whole}")
    } else {
        let digits = format!("{part:0width$}", width = places as usize);
        format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
    }
}

/// A length in nanometres as micrometres.
fn um(nm: i64) -> String {
    decimal(nm, 3)
}

/// An area in square nanometres as square micrometres.
fn um2(nm2: i64) -> String {
    decimal(nm2, 6)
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
            shapes: vec![
                ("Metal1.pin", pin, "A".into()),
                ("Metal2.drawing", Rect::new(100, 500, 300, 900), String::new()),
                ("Activ.drawing", Rect::new(100, 500, 600, 900), "MA".into()),
                ("GatPoly.drawing", Rect::new(300, 320, 430, 1080), "A".into()),
            ],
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

    fn layout(shapes: Vec<(&'static str, Rect, &str)>) -> Layout {
        Layout {
            cell: "probe".into(),
            width: 2000,
            height: 3780,
            shapes: shapes.into_iter().map(|(layer, rect, net)| (layer, rect, net.to_string())).collect(),
            texts: Vec::new(),
            ports: Vec::new(),
            power: "VDD".into(),
            ground: "VSS".into(),
        }
    }

    /// Two fingers in series, X | A | inner | B | Y, on one strip of diffusion drawn as two
    /// overlapping rectangles, with a third gate on net A in a strip of its own.
    fn stack() -> Layout {
        layout(vec![
            ("Activ.drawing", Rect::new(0, 0, 800, 500), "MA"),
            ("Activ.drawing", Rect::new(600, 0, 1100, 500), "MB"),
            ("Activ.drawing", Rect::new(0, 1000, 400, 1300), "MC"),
            ("GatPoly.drawing", Rect::new(300, -180, 430, 680), "A"),
            ("GatPoly.drawing", Rect::new(700, -180, 830, 680), "B"),
            ("GatPoly.drawing", Rect::new(150, 820, 280, 1480), "A"),
            ("Cont.drawing", Rect::new(70, 170, 230, 330), "X"),
            ("Cont.drawing", Rect::new(900, 170, 1060, 330), "Y"),
            ("Cont.drawing", Rect::new(300, 1500, 430, 1660), "A"),
            ("Cont.drawing", Rect::new(320, 1070, 380, 1130), "Y"),
        ])
    }

    #[test]
    fn gate_area_is_poly_over_diffusion_once() {
        let areas = stack().gate_areas();
        // A: 130 x 500 in the strip and 130 x 300 in the other; B: 130 x 500 over both rectangles.
        assert_eq!(areas["A"], 130 * 500 + 130 * 300);
        assert_eq!(areas["B"], 130 * 500);
        assert_eq!(areas.len(), 2);
    }

    #[test]
    fn diffusion_is_named_by_its_contacts() {
        let areas = stack().diffusion_areas().unwrap();
        // X left of A, Y right of B and right of the third gate; the inner node has no contact.
        assert_eq!(areas["X"], 300 * 500);
        assert_eq!(areas["Y"], 270 * 500 + 120 * 300);
        assert_eq!(areas.len(), 2);
        assert!(!areas.contains_key("A"));
    }

    #[test]
    fn diffusion_with_two_nets_is_refused() {
        let mut shorted = stack();
        shorted.shapes.push(("Cont.drawing", Rect::new(480, 170, 640, 330), "Z".into()));
        shorted.shapes.push(("Cont.drawing", Rect::new(500, 340, 560, 400), "W".into()));
        let err = shorted.diffusion_areas().unwrap_err();
        assert_eq!(err, "one piece of diffusion holds contacts of W and Z");
    }

    #[test]
    fn pins_carry_antenna_data_in_the_kit_form() {
        let mut probe = stack();
        probe.ports = vec![("A".into(), 'I'), ("Y".into(), 'O')];
        probe.shapes.push(("Metal1.pin", Rect::new(0, 1500, 500, 1700), "A".into()));
        probe.shapes.push(("Metal1.drawing", Rect::new(880, 150, 1080, 350), "Y".into()));
        let template = Template::load(Path::new("template/sg13g2.toml")).unwrap();
        let path = std::env::temp_dir().join(format!("domino-antenna-{}.lef", std::process::id()));
        probe.write_lef(&template, &path).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::remove_file(&path).unwrap();
        assert!(text.contains("    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA 0.104 LAYER Metal1 ;\n    PORT\n"), "{text}");
        assert!(text.contains("    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA 0.171 LAYER Metal1 ;\n    PORT\n"), "{text}");

        // An input that reaches no gate is refused rather than written without its area.
        probe.ports.push(("D".into(), 'I'));
        probe.shapes.push(("Metal1.pin", Rect::new(0, 2000, 500, 2200), "D".into()));
        let err = probe.write_lef(&template, &path).unwrap_err();
        assert_eq!(err, "input D reaches no gate");
    }

    #[test]
    fn contained_rectangles_are_left_out_in_either_order() {
        let outer = Rect::new(0, 0, 500, 200);
        let inner = Rect::new(100, 0, 400, 200);
        let beside = Rect::new(450, 0, 700, 200);
        assert_eq!(outermost(&[outer, inner, beside, outer]), [outer, beside]);
        assert_eq!(outermost(&[beside, inner, outer]), [outer, beside]);
        // Sharing an edge is not containing.
        assert_eq!(outermost(&[Rect::new(0, 0, 100, 100), Rect::new(100, 0, 200, 100)]).len(), 2);
    }

    #[test]
    fn areas_print_as_square_micrometres() {
        assert_eq!(um2(120_900), "0.1209");
        assert_eq!(um2(523_400), "0.5234");
        assert_eq!(um2(5), "0.000005");
        assert_eq!(um2(2_000_000), "2");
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
