use std::collections::BTreeMap;

use crate::cdl::Polarity;
use crate::problem::{Geometry, Problem};
use crate::shapes::{access_points, pieces, union_area, Layer, Rect, Shape, GRID, MIN_ACCESS};
use crate::tracks::{self, level_y, node_half_width, wire_half, Level, Nets, LEVELS, VIA_LEVELS};

/// The solver's answer, read back by name.
#[derive(Debug, Clone)]
pub struct Solved {
    pub slots: i64,
    pub sites: i64,
    pub width: i64,
    pub origin: i64,
    pub fingers: Vec<(i64, bool)>,
    pub pads: Vec<Level>,
    pub stretches: BTreeMap<(String, Level), (i64, i64)>,
    pub risers: Vec<(String, i64, Level, Level)>,
    pub jogs: Vec<(String, usize, i64)>,
    occupancy: BTreeMap<(Level, i64), i64>,
}

impl Solved {
    pub fn read(problem: &Problem, solution: &serde_json::Value) -> Result<Solved, String> {
        let values = solution.get("values").and_then(|v| v.as_object()).ok_or("solution has no values")?;
        let int = |name: &str| -> Result<i64, String> { values.get(name).and_then(|v| v.as_i64()).ok_or_else(|| format!("solution has no integer {name}")) };
        let boolean = |name: &str| -> Result<bool, String> { values.get(name).and_then(|v| v.as_bool()).ok_or_else(|| format!("solution has no boolean {name}")) };
        let g = &problem.geometry;
        let nets = Nets::of(problem);
        let uses = tracks::net_uses(problem, &nets);
        let level = |index: i64| -> Result<Level, String> { LEVELS.get(index as usize).copied().ok_or_else(|| format!("solution names level {index}, which the cell does not have")) };

        let (slots, sites) = (int("slots")?, int("sites")?);
        let width = sites * g.site;
        if width < g.slot_pitch * (slots + 1) {
            return Err(format!("{sites} sites cannot hold {slots} slots"));
        }
        let origin = ((width - g.slot_pitch * slots) / 2).div_euclid(GRID) * GRID;
        let mut fingers = Vec::new();
        let mut pads = Vec::new();
        for i in 0..problem.fingers.len() {
            fingers.push((int(&format!("pos{i}"))?, boolean(&format!("flip{i}"))?));
            pads.push(level(int(&format!("pad{i}"))?)?);
        }

        let mut stretches = BTreeMap::new();
        let mut risers = Vec::new();
        for (index, use_) in uses.iter().enumerate() {
            if !use_.routed() {
                continue;
            }
            let (n, name) = (index + 1, &nets.names[index]);
            for level in use_.levels() {
                let l = level.index();
                if boolean(&format!("u{n}_{l}"))? {
                    stretches.insert((name.clone(), level), (int(&format!("lo{n}_{l}"))?, int(&format!("hi{n}_{l}"))?));
                }
            }
            for (a, &low) in VIA_LEVELS.iter().enumerate() {
                for &high in VIA_LEVELS.iter().skip(a + 2) {
                    for k in 0..=2 * slots {
                        let var = format!("r{n}_{}_{}_{k}", low.index(), high.index());
                        if values.get(&var).and_then(|v| v.as_bool()) == Some(true) {
                            risers.push((name.clone(), k, low, high));
                        }
                    }
                }
            }
        }
        let mut occupancy = BTreeMap::new();
        for level in LEVELS {
            for k in 0..=2 * slots {
                occupancy.insert((level, k), int(&format!("o{}_{k}", level.index()))?);
            }
        }
        let mut jogs = Vec::new();
        for gap in 0..LEVELS.len() - 1 {
            for k in 0..=2 * slots {
                if let Some(id) = values.get(&format!("v{gap}_{k}")).and_then(|v| v.as_i64()) {
                    if id != 0 {
                        jogs.push((nets.name(problem, id), gap, k));
                    }
                }
            }
        }
        Ok(Solved { slots, sites, width, origin, fingers, pads, stretches, risers, jogs, occupancy })
    }

    /// x of a column: even columns hold contacts, odd ones gates.
    pub fn x(&self, g: &Geometry, column: i64) -> i64 {
        self.origin + column * g.slot_pitch / 2
    }

    pub fn covers(&self, net: &str, level: Level, column: i64) -> bool {
        self.stretches.get(&(net.to_string(), level)).map_or(false, |&(lo, hi)| lo <= column && column <= hi)
    }
}

/// A diffusion contact column of one row: its net and the height its fingers share.
#[derive(Debug, Clone)]
struct Column {
    net: String,
    bottom: i64,
    top: i64,
    contact_bottom: i64,
    contact_top: i64,
}

/// The drawn cell before it is written: shapes by layer, pins, labels and the access count of
/// each pin.
pub struct Drawn {
    pub shapes: Vec<Shape>,
    pub pins: BTreeMap<String, Vec<Rect>>,
    pub labels: BTreeMap<String, (i64, i64)>,
    pub access: BTreeMap<String, usize>,
}

impl Drawn {
    /// Metal2 area of each net that uses it, in square nanometres.
    pub fn metal2_areas(&self) -> BTreeMap<String, i64> {
        let mut by_net: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
        for shape in self.shapes.iter().filter(|s| s.layer == Layer::Metal2) {
            by_net.entry(shape.net.clone()).or_default().push(shape.rect);
        }
        by_net.into_iter().map(|(net, rects)| (net, union_area(&rects))).collect()
    }
}

struct Builder<'a> {
    problem: &'a Problem,
    g: &'a Geometry,
    solved: &'a Solved,
    nets: Nets,
    columns: BTreeMap<(Polarity, i64), Column>,
    gates: BTreeMap<(Polarity, i64), usize>,
    shapes: Vec<Shape>,
}

/// Draws the solved cell. Nothing here chooses: every shape follows from the placement and
/// the tracks, and a solution that cannot be drawn is a defect of the model, reported with the
/// net and the place.
pub fn draw(problem: &Problem, solved: &Solved) -> Result<Drawn, String> {
    let mut builder = Builder { problem, g: &problem.geometry, solved, nets: Nets::of(problem), columns: BTreeMap::new(), gates: BTreeMap::new(), shapes: Vec::new() };
    builder.collect()?;
    builder.rails();
    builder.straps()?;
    builder.stretches();
    builder.jogs()?;
    builder.gates()?;
    builder.risers()?;
    builder.devices()?;
    builder.fill_notches()?;
    builder.check_spacing()?;
    let pins = builder.pins()?;
    builder.check_areas()?;
    let access = builder.check_access(&pins)?;
    let labels = builder.labels()?;
    Ok(Drawn { shapes: builder.shapes, pins, labels, access })
}

impl<'a> Builder<'a> {
    fn x(&self, column: i64) -> i64 {
        self.solved.x(self.g, column)
    }

    fn add(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(Shape { layer, rect, net: net.to_string() });
    }

    /// Diffusion columns and gates of both rows, from the placement.
    fn collect(&mut self) -> Result<(), String> {
        let g = self.g;
        for (i, finger) in self.problem.fingers.iter().enumerate() {
            let (slot, flipped) = self.solved.fingers[i];
            let (left, right) = if flipped { (&finger.source, &finger.drain) } else { (&finger.drain, &finger.source) };
            let (bottom, top) = tracks::finger_span(g, finger);
            for (column, net) in [(2 * slot, left), (2 * slot + 2, right)] {
                let entry = self.columns.entry((finger.polarity, column)).or_insert(Column { net: net.clone(), bottom, top, contact_bottom: bottom, contact_top: top });
                if &entry.net != net {
                    return Err(format!("column {column} shares diffusion between {} and {net}", entry.net));
                }
                entry.bottom = entry.bottom.min(bottom);
                entry.top = entry.top.max(top);
                entry.contact_bottom = entry.contact_bottom.max(bottom);
                entry.contact_top = entry.contact_top.min(top);
            }
            if self.gates.insert((finger.polarity, 2 * slot + 1), i).is_some() {
                return Err(format!("two fingers in slot {slot} of one row"));
            }
        }
        Ok(())
    }

    fn rails(&mut self) {
        let (g, width) = (self.g, self.solved.width);
        let (ground, power) = (self.problem.ground.clone(), self.problem.power.clone());
        self.add(Layer::Metal1, Rect::new(0, -g.rail_half, width, g.rail_half), &ground);
        self.add(Layer::Metal1, Rect::new(0, g.height - g.rail_half, width, g.height + g.rail_half), &power);
    }

    fn rail(&self, row: Polarity) -> &str {
        match row {
            Polarity::Nmos => &self.problem.ground,
            Polarity::Pmos => &self.problem.power,
        }
    }

    fn occupant(&self, level: Level, column: i64) -> Option<String> {
        let id = *self.solved.occupancy.get(&(level, column))?;
        (id != 0).then(|| self.nets.name(self.problem, id))
    }

    fn holds(&self, net: &str, level: Level, column: i64) -> bool {
        self.occupant(level, column).as_deref() == Some(net)
    }

    /// A column's strap: from its rail, or from the inner track where its net holds that node,
    /// or else from just clear of it; up to its row level where its net holds that node, or
    /// else to the end of its diffusion, cut back to clear the row level.
    fn strap(&self, row: Polarity, column: i64) -> Rect {
        let g = self.g;
        let info = &self.columns[&(row, column)];
        let half = tracks::strap_half(g);
        let inset = g.activ_enclosure - g.m1_endcap;
        let rail = info.net == self.rail(row);
        let crosses = rail || self.holds(&info.net, Level::inner(row), column);
        let reaches = self.holds(&info.net, Level::row(row), column);
        let (level, cut) = (level_y(g, Level::row(row)), tracks::row_cut(g, row));
        let reach = wire_half(g, Level::row(row));
        let (y0, y1) = match row {
            Polarity::Nmos => (
                if rail { 0 } else if crosses { info.bottom + inset } else { tracks::short_strap_end(g, row) },
                if reaches { (info.top - inset).max(level + reach) } else { (info.top - inset).min(cut) },
            ),
            Polarity::Pmos => (
                if reaches { (info.bottom + inset).min(level - reach) } else { (info.bottom + inset).max(cut) },
                if rail { g.height } else if crosses { info.top - inset } else { tracks::short_strap_end(g, row) },
            ),
        };
        Rect::new(self.x(column) - half, y0, self.x(column) + half, y1)
    }

    /// Straps of every diffusion column.
    fn straps(&mut self) -> Result<(), String> {
        let keys: Vec<(Polarity, i64)> = self.columns.keys().copied().collect();
        for (row, column) in keys {
            let net = self.columns[&(row, column)].net.clone();
            if net != self.rail(row) && (net == self.problem.power || net == self.problem.ground) {
                return Err(format!("{net} reaches the wrong row at column {column}"));
            }
            let rect = self.strap(row, column);
            self.add(Layer::Metal1, rect, &net);
        }
        Ok(())
    }

    /// Every stretch as one wire.
    fn stretches(&mut self) {
        let g = self.g;
        let reach = node_half_width(g);
        let stretches: Vec<((String, Level), (i64, i64))> = self.solved.stretches.iter().map(|(k, v)| (k.clone(), *v)).collect();
        for ((net, level), (lo, hi)) in &stretches {
            let (y, half) = (level_y(g, *level), wire_half(g, *level));
            self.add(Layer::Metal1, Rect::new(self.x(*lo) - reach, y - half, self.x(*hi) + reach, y + half), net);
        }
    }

    /// A jog from one level's centre line to the next, where its net holds both nodes.
    fn jogs(&mut self) -> Result<(), String> {
        let g = self.g;
        let half = tracks::strap_half(g);
        for (net, gap, column) in self.solved.jogs.clone() {
            let (low, high) = (LEVELS[gap], LEVELS[gap + 1]);
            if !self.holds(&net, low, column) || !self.holds(&net, high, column) {
                return Err(format!("a jog of {net} in column {column} joins {} and {}, which {net} does not hold there", low.name(), high.name()));
            }
            let x = self.x(column);
            self.add(Layer::Metal1, Rect::new(x - half, level_y(g, low), x + half, level_y(g, high)), &net);
        }
        Ok(())
    }

    /// Poly of every gate column and its pads. Two gates of different nets on the two channel
    /// levels move one pad off its level, toward its own row, on the side whose fingers are
    /// narrow and whose row level is clear.
    fn gates(&mut self) -> Result<(), String> {
        let g = self.g;
        let pad = g.contact / 2 + g.poly_enclosure;
        let offset = tracks::split_offset(g);
        for slot in 0..self.solved.slots {
            let column = 2 * slot + 1;
            let x = self.x(column);
            let n = self.gates.get(&(Polarity::Nmos, column)).copied();
            let p = self.gates.get(&(Polarity::Pmos, column)).copied();
            let finger = |i: usize| &self.problem.fingers[i];
            let bottom = g.n_activ_bottom - g.gate_endcap;
            let top = g.p_activ_top + g.gate_endcap;

            // Each gate's pad on the level that the solution gives it, on its net's stretch.
            for i in [n, p].into_iter().flatten() {
                let (net, level) = (&finger(i).gate, self.solved.pads[i]);
                if !self.solved.covers(net, level, column) {
                    return Err(format!("the gate of {} in column {column} reaches no stretch of {net} on {}", finger(i).device, level.name()));
                }
                let row = finger(i).polarity;
                if level == Level::row(row) && !self.narrow_around(row, slot, tracks::row_pad_max_finger(g, row)) {
                    return Err(format!("the pad of {} on {} in column {column} lies beside a finger too wide for it", finger(i).device, level.name()));
                }
            }

            let mut pads: Vec<(i64, String)> = Vec::new();
            let mut poly: Vec<(i64, i64, i64, String)> = Vec::new();
            let y = |i: usize| level_y(g, self.solved.pads[i]);
            match (n, p) {
                (None, None) => continue,
                (Some(a), Some(b)) if finger(a).gate == finger(b).gate => {
                    if self.solved.pads[a] != self.solved.pads[b] {
                        return Err(format!("the gates of {} and {} in column {column} share a net but not a pad", finger(a).device, finger(b).device));
                    }
                    pads.push((y(a), finger(a).gate.clone()));
                    poly.push((bottom, top, finger(a).l.max(finger(b).l), finger(a).gate.clone()));
                }
                (Some(a), Some(b)) => {
                    let (na, nb) = (finger(a).gate.clone(), finger(b).gate.clone());
                    let (la, lb) = (self.solved.pads[a], self.solved.pads[b]);
                    if la > Level::Lower || lb < Level::Upper {
                        return Err(format!("the pads of {na} and {nb} in column {column} cross, on {} and {}", la.name(), lb.name()));
                    }
                    let (mut n_y, mut p_y) = (y(a), y(b));
                    if (la, lb) == (Level::Lower, Level::Upper) {
                        let clear = |level: Level| (column - 1..=column + 1).all(|k| self.occupant(level, k).is_none());
                        if self.narrow_around(Polarity::Pmos, slot, tracks::split_max_finger(g, Polarity::Pmos)) && clear(Level::PmosRow) {
                            p_y += offset;
                        } else if self.narrow_around(Polarity::Nmos, slot, tracks::split_max_finger(g, Polarity::Nmos)) && clear(Level::NmosRow) {
                            n_y -= offset;
                        } else {
                            return Err(format!("split column {column} between {na} and {nb} has no side to move a pad to"));
                        }
                    }
                    pads.push((n_y, na.clone()));
                    pads.push((p_y, nb.clone()));
                    poly.push((bottom, n_y, finger(a).l, na));
                    poly.push((p_y, top, finger(b).l, nb));
                }
                (Some(a), None) => {
                    pads.push((y(a), finger(a).gate.clone()));
                    poly.push((bottom, y(a), finger(a).l, finger(a).gate.clone()));
                }
                (None, Some(b)) => {
                    pads.push((y(b), finger(b).gate.clone()));
                    poly.push((y(b), top, finger(b).l, finger(b).gate.clone()));
                }
            }
            for (y0, y1, length, net) in poly {
                self.add(Layer::Poly, Rect::new(x - length / 2, y0, x + length / 2, y1), &net);
            }
            for (y, net) in pads {
                self.add(Layer::Poly, Rect::around(x, y, pad, pad), &net);
                self.add(Layer::Contact, Rect::around(x, y, g.contact / 2, g.contact / 2), &net);
                self.add(Layer::Metal1, Rect::around(x, y, node_half_width(g), g.node_half_height), &net);
            }
        }
        Ok(())
    }

    /// True where the fingers of a row in a slot and its two neighbours are all at most the
    /// given width.
    fn narrow_around(&self, row: Polarity, slot: i64, limit: i64) -> bool {
        self.problem.fingers.iter().zip(&self.solved.fingers).all(|(f, &(s, _))| f.polarity != row || (s - slot).abs() > 1 || f.w <= limit)
    }

    /// Metal2 risers with a Via1 at each end, on nodes that their net holds.
    fn risers(&mut self) -> Result<(), String> {
        let g = self.g;
        for (net, column, low, high) in self.solved.risers.clone() {
            let x = self.x(column);
            let mut ys = Vec::new();
            for level in [low, high] {
                if !self.holds(&net, level, column) {
                    return Err(format!("a riser of {net} in column {column} lands on {}, which {net} does not hold there", level.name()));
                }
                let y = level_y(g, level);
                self.add(Layer::Metal1, Rect::around(x, y, node_half_width(g), g.node_half_height), &net);
                self.add(Layer::Via1, Rect::around(x, y, g.via / 2, g.via / 2), &net);
                ys.push(y);
            }
            // The pads take their endcaps across the riser, so that its ends stay clear of a
            // pin's via on the next level.
            let (across, along) = (g.via / 2 + g.m2_via_endcap, g.via / 2 + g.m2_via_enclosure);
            for &y in &ys {
                self.add(Layer::Metal2, Rect::around(x, y, across, along), &net);
            }
            self.add(Layer::Metal2, Rect::new(x - g.m2_width / 2, ys[0], x + g.m2_width / 2, ys[1]), &net);
        }
        Ok(())
    }

    /// Diffusion of every finger and the contacts of every diffusion column.
    fn devices(&mut self) -> Result<(), String> {
        let g = self.g;
        let half = g.contact / 2 + g.activ_enclosure;
        let problem = self.problem;
        let at = |polarity: Polarity, slot: i64| -> Option<usize> {
            (0..problem.fingers.len()).find(|&j| problem.fingers[j].polarity == polarity && self.solved.fingers[j].0 == slot)
        };
        let mut shapes = Vec::new();
        for (i, finger) in problem.fingers.iter().enumerate() {
            let slot = self.solved.fingers[i].0;
            let (bottom, top) = tracks::finger_span(g, finger);
            let mut left = self.x(2 * slot) - half;
            let mut right = self.x(2 * slot + 2) + half;

            // Where a narrower neighbour shares the diffusion, the part of this finger beyond the
            // neighbour's height stops short of the neighbour's gate by the poly-to-Activ space.
            for (side, neighbour) in [(-1i64, at(finger.polarity, slot - 1)), (1, at(finger.polarity, slot + 1))] {
                let Some(j) = neighbour else { continue };
                let (nb, nt) = tracks::finger_span(g, &problem.fingers[j]);
                if nt - nb >= top - bottom {
                    continue;
                }
                let gate_x = self.x(2 * (slot + side) + 1);
                let stop = g.poly_to_activ + problem.fingers[j].l / 2;
                let (inner_left, inner_right) = if side < 0 { (gate_x + stop, right) } else { (left, gate_x - stop) };
                shapes.push((Layer::Activ, Rect::new(inner_left, bottom, inner_right, top), finger.device.clone()));
                shapes.push((Layer::Activ, Rect::new(left.min(inner_left), nb, right.max(inner_right), nt), finger.device.clone()));
                if side < 0 {
                    left = inner_left;
                } else {
                    right = inner_right;
                }
            }
            shapes.push((Layer::Activ, Rect::new(left, bottom, right, top), finger.device.clone()));
        }
        for (&(row, column), info) in &self.columns {
            let strap = self.strap(row, column);
            let (low, high) = (info.contact_bottom + g.activ_enclosure, info.contact_top - g.activ_enclosure);
            let (low, high) = (low.max(strap.y0 + g.m1_endcap), high.min(strap.y1 - g.m1_endcap));
            if high - low < g.contact {
                return Err(format!("the strap of {} in column {column} holds no contact", info.net));
            }
            let count = (high - low - g.contact) / (g.contact + g.contact_space) + 1;
            let used = count * g.contact + (count - 1) * g.contact_space;
            let start = (low + (high - low - used) / 2).div_euclid(GRID) * GRID;
            for k in 0..count {
                let y = start + k * (g.contact + g.contact_space);
                let x = self.x(column);
                shapes.push((Layer::Contact, Rect::new(x - g.contact / 2, y, x + g.contact / 2, y + g.contact), info.net.clone()));
            }
        }
        for (layer, rect, net) in shapes {
            self.add(layer, rect, &net);
        }
        Ok(())
    }

    fn metal1(&self) -> Vec<(Rect, String)> {
        self.shapes.iter().filter(|s| s.layer == Layer::Metal1).map(|s| (s.rect, s.net.clone())).collect()
    }

    fn fill_notches(&mut self) -> Result<(), String> {
        for (rect, net) in notch_fills(&self.metal1(), self.g.m1_space)? {
            self.add(Layer::Metal1, rect, &net);
        }
        Ok(())
    }

    fn check_spacing(&self) -> Result<(), String> {
        check_spacing(&self.metal1(), self.g.m1_space)
    }

    /// Each pin is all of its net's Metal1: stretches, straps, jogs and pads.
    fn pins(&mut self) -> Result<BTreeMap<String, Vec<Rect>>, String> {
        let mut pins = BTreeMap::new();
        for port in &self.problem.ports {
            if *port == self.problem.power || *port == self.problem.ground {
                continue;
            }
            let rects: Vec<Rect> = self.shapes.iter().filter(|s| s.layer == Layer::Metal1 && &s.net == port).map(|s| s.rect).collect();
            if rects.is_empty() {
                return Err(format!("port {port} has no pin"));
            }
            pins.insert(port.clone(), rects);
        }
        Ok(pins)
    }

    /// Every connected piece of Metal1, Metal2 and poly meets its area rule.
    fn check_areas(&self) -> Result<(), String> {
        let g = self.g;
        for (layer, area) in [(Layer::Metal1, g.m1_area), (Layer::Metal2, g.m2_area), (Layer::Poly, g.poly_area)] {
            for piece in pieces(&self.shapes, layer) {
                let total = union_area(&piece);
                if total < area {
                    let at = piece[0];
                    let net = self.shapes.iter().find(|s| s.layer == layer && s.rect == at).map(|s| s.net.clone()).unwrap_or_default();
                    return Err(format!("a {layer:?} piece of {net} at ({}, {}) has {total} nm2, under {area}", at.x0, at.y0));
                }
            }
        }
        Ok(())
    }

    /// Via1 positions of every signal pin, clear of the cell's Metal2.
    fn check_access(&self, pins: &BTreeMap<String, Vec<Rect>>) -> Result<BTreeMap<String, usize>, String> {
        let metal2: Vec<Rect> = self.shapes.iter().filter(|s| s.layer == Layer::Metal2).map(|s| s.rect).collect();
        let mut access = BTreeMap::new();
        for (port, pin) in pins {
            let count = access_points(self.g, pin, &metal2);
            if count < MIN_ACCESS {
                return Err(format!("pin {port} keeps {count} Via1 positions clear of Metal2, fewer than {MIN_ACCESS}"));
            }
            access.insert(port.clone(), count);
        }
        Ok(access)
    }

    /// The plan's internal nets are labelled on a strap of their own.
    fn labels(&self) -> Result<BTreeMap<String, (i64, i64)>, String> {
        let mut labels = BTreeMap::new();
        for label in &self.problem.labels {
            let (&(row, column), _) = self.columns.iter().find(|(_, info)| &info.net == label).ok_or_else(|| format!("net {label} has no diffusion to label"))?;
            let strap = self.strap(row, column);
            labels.insert(label.clone(), ((strap.x0 + strap.x1) / 2, (strap.y0 + strap.y1) / 2));
        }
        Ok(labels)
    }
}

/// Two pieces of one net's Metal1 closer than the Metal1 space, such as a strap and a jog in
/// neighbouring columns, leave a notch that the space rule refuses, so the gap between them is
/// filled. Nothing of another net can lie there, since it would be as close to both.
fn notch_fills(metal: &[(Rect, String)], space: i64) -> Result<Vec<(Rect, String)>, String> {
    let mut fills = Vec::new();
    for (i, (a, net)) in metal.iter().enumerate() {
        for (b, other) in &metal[i + 1..] {
            if net != other || a.touches(b) || a.distance(b) >= space as f64 {
                continue;
            }
            let (x0, x1) = (a.x0.max(b.x0), a.x1.min(b.x1));
            let (y0, y1) = (a.y0.max(b.y0), a.y1.min(b.y1));

            // The gap may lie inside a third piece of the net, which joins the two already.
            let gap = Rect::new(x0.min(x1), y0.min(y1), x0.max(x1), y0.max(y1));
            if metal.iter().any(|(r, n)| n == net && r.contains(&gap)) {
                continue;
            }
            let fill = if y0 < y1 {
                Rect::new(a.x1.min(b.x1), y0, a.x0.max(b.x0), y1)
            } else if x0 < x1 {
                Rect::new(x0, a.y1.min(b.y1), x1, a.y0.max(b.y0))
            } else {
                return Err(format!("two pieces of {net} meet only at their corners, {a:?} and {b:?}"));
            };
            if let Some((_, foreign)) = metal.iter().find(|(r, n)| n != net && r.distance(&fill) < space as f64) {
                return Err(format!("the notch between two pieces of {net} near ({}, {}) lies within the Metal1 space of {foreign}", fill.x0, fill.y0));
            }
            fills.push((fill, net.clone()));
        }
    }
    Ok(fills)
}

/// No two nets' Metal1 comes within the Metal1 space, which the model's nodes promise.
fn check_spacing(metal: &[(Rect, String)], space: i64) -> Result<(), String> {
    for (i, (a, net)) in metal.iter().enumerate() {
        for (b, other) in &metal[i + 1..] {
            let distance = a.distance(b);
            if net != other && distance < space as f64 {
                let (x, y) = (a.x0.max(b.x0), a.y0.max(b.y0));
                return Err(format!("Metal1 of {net} and {other} comes within {} nm of each other at ({x}, {y})", distance.round()));
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn piece(x0: i64, y0: i64, x1: i64, y1: i64, net: &str) -> (Rect, String) {
        (Rect::new(x0, y0, x1, y1), net.to_string())
    }

    #[test]
    fn nets_apart_by_the_space_pass_and_a_step_closer_fail() {
        // A strap 210 nm wide and a wire 180 nm to its right, then 175 nm, in both orders.
        let strap = piece(0, 0, 210, 900, "DYN");
        assert!(check_spacing(&[strap.clone(), piece(390, 0, 600, 210, "Z")], 180).is_ok());
        let close = piece(385, 0, 600, 210, "Z");
        for metal in [vec![strap.clone(), close.clone()], vec![close.clone(), strap.clone()]] {
            let error = check_spacing(&metal, 180).unwrap_err();
            assert!(error.contains("DYN") && error.contains("Z") && error.contains("175 nm"), "{error}");
        }
        // One net may come as close as it likes.
        assert!(check_spacing(&[strap, piece(215, 0, 600, 210, "DYN")], 180).is_ok());
    }

    #[test]
    fn a_notch_between_pieces_of_one_net_is_filled() {
        // A strap and a jog in neighbouring columns, 45 nm apart over 300 nm of height.
        let strap = piece(0, 500, 210, 1390, "DYN");
        let jog = piece(255, 1090, 465, 1680, "DYN");
        assert_eq!(notch_fills(&[strap.clone(), jog.clone()], 180).unwrap(), vec![piece(210, 1090, 255, 1390, "DYN")]);

        // Pieces a full space apart, and pieces of two nets, are left alone.
        assert!(notch_fills(&[strap.clone(), piece(390, 1090, 600, 1680, "DYN")], 180).unwrap().is_empty());
        assert!(notch_fills(&[strap.clone(), piece(255, 1090, 465, 1680, "Z")], 180).unwrap().is_empty());
    }

    #[test]
    fn a_notch_inside_a_third_piece_needs_no_fill() {
        // Two jogs leave a level's wire in opposite directions from neighbouring columns.
        let wire = piece(0, 1155, 800, 1365, "DYN");
        let down = piece(255, 520, 465, 1260, "DYN");
        let up = piece(0, 1260, 210, 1680, "DYN");
        assert!(notch_fills(&[down.clone(), up.clone(), wire], 180).unwrap().is_empty());

        // Without the wire they meet only at their corners, which draw refuses.
        assert!(notch_fills(&[down, up], 180).unwrap_err().contains("corners"));
    }

    #[test]
    fn a_fill_near_another_net_is_refused() {
        let strap = piece(0, 500, 210, 1390, "DYN");
        let jog = piece(255, 1090, 465, 1680, "DYN");
        let foreign = piece(0, 1500, 150, 1700, "Z");
        let error = notch_fills(&[strap, jog, foreign], 180).unwrap_err();
        assert!(error.contains("Metal1 space of Z"), "{error}");
    }
}
