use std::collections::BTreeMap;
use std::path::Path;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinShape, LefPinUse, LefPoint, LefPort, LefShape, LefSymmetry,
};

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

    pub fn write_lef(&self, template: &Template, path: &Path) -> Result<(), String> {
        let um = |nm: i64| LefDecimal::new(nm, 3).normalize();
        let rect = |r: &Rect| LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))));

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

        let mut cell = LefMacro::new(&self.cell);
        cell.class = Some(LefMacroClass::Core { tp: None });
        cell.foreign = Some(LefForeign { cell_name: self.cell.clone(), pt: Some(LefPoint::new(0, 0)), orient: Default::default() });
        cell.origin = Some(LefPoint::new(0, 0));
        cell.size = Some((um(self.width), um(self.height)));
        cell.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
        cell.site = Some(template.site.clone());

        // Pins in the schematic's port order, then every other net's metal as an obstruction.
        let mut internal = Vec::new();
        for (net, rects) in &by_net {
            if !self.ports.iter().any(|(p, _)| p == net) {
                internal.extend(rects.iter().map(rect));
            }
        }
        for (net, direction) in &self.ports {
            let net = net.as_str();
            let Some(rects) = by_net.get(net) else {
                return Err(format!("port {net} has no Metal1"));
            };
            let mut pin = LefPin { name: net.to_string(), ..Default::default() };
            pin.direction = Some(match direction {
                'I' => LefPinDirection::Input,
                'O' => LefPinDirection::Output { tristate: false },
                _ => LefPinDirection::Inout,
            });
            pin.use_ = Some(if net == self.power {
                LefPinUse::Power
            } else if net == self.ground {
                LefPinUse::Ground
            } else if net == "CLK" {
                LefPinUse::Clock
            } else {
                LefPinUse::Signal
            });
            if net == self.power || net == self.ground {
                pin.shape = Some(LefPinShape::Abutment);
            }
            pin.ports.push(LefPort {
                class: None,
                layers: vec![LefLayerGeometries { layer_name: "Metal1".into(), geometries: rects.iter().map(rect).collect(), ..Default::default() }],
            });
            cell.pins.push(pin);
        }
        if !internal.is_empty() {
            cell.obs.push(LefLayerGeometries { layer_name: "Metal1".into(), geometries: internal, ..Default::default() });
        }
        if !metal2.is_empty() {
            metal2.sort();
            metal2.dedup();
            cell.obs.push(LefLayerGeometries { layer_name: "Metal2".into(), geometries: metal2.iter().map(rect).collect(), ..Default::default() });
        }

        let mut library = LefLibrary::new();
        library.version = Some(LefDecimal::new(58, 1));
        library.bus_bit_chars = Some(('[', ']'));
        library.divider_char = Some('/');
        library.macros.push(cell);
        library.save(path).map_err(|e| format!("{}: {:?}", path.display(), e))
    }
}

fn fixed_dates() -> gds21::GdsDateTimes {
    let epoch = chrono::NaiveDate::from_ymd_opt(2000, 1, 1).and_then(|d| d.and_hms_opt(0, 0, 0)).expect("fixed date");
    gds21::GdsDateTimes { modified: epoch, accessed: epoch }
}
