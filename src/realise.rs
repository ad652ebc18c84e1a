use std::collections::BTreeMap;

use crate::cdl::Polarity;
use crate::problem::{Geometry, Problem};
use crate::shapes::{access_points, pieces, union_area, Layer, Rect, Shape, GRID, MIN_ACCESS};
use crate::tracks::{self, level_y, node_half_width, wire_half, Level, Nets, Site, LEVELS};

/// The solver's answer, read back by name.
#[derive(Debug, Clone)]
pub struct Solved {
    pub slots: i64,
    pub sites: i64,
    pub width: i64,
    pub origin: i64,
    pub fingers: Vec<(i64, bool)>,
    pub stretches: BTreeMap<(String, Level), (i64, i64)>,
    pub pins: BTreeMap<String, Level>,
    pub access: BTreeMap<String, i64>,
    pub risers: Vec<(String, i64, Site, Site)>,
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

        let (slots, sites) = (int("slots")?, int("sites")?);
        let width = sites * g.site;
        if width < g.slot_pitch * (slots + 1) {
            return Err(format!("{sites} sites cannot hold {slots} slots"));
        }
        let origin = ((width - g.slot_pitch * slots) / 2).div_euclid(GRID) * GRID;
        let mut fingers = Vec::new();
        for i in 0..problem.fingers.len() {
            fingers.push((int(&format!("pos{i}"))?, boolean(&format!("flip{i}"))?));
        }

        let mut stretches = BTreeMap::new();
        let mut pins = BTreeMap::new();
        let mut access = BTreeMap::new();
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
            if use_.port {
                pins.insert(name.clone(), if boolean(&format!("pin{n}"))? { Level::Lower } else { Level::Upper });
                access.insert(name.clone(), int(&format!("access{n}"))?);
            }
            for (low, high) in tracks::riser_pairs() {
                for k in 0..=2 * slots {
                    let var = format!("r{n}_{}{}_{k}", low.tag(), high.tag());
                    if values.get(&var).and_then(|v| v.as_bool()) == Some(true) {
                        risers.push((name.clone(), k, low, high));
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
        Ok(Solved { slots, sites, width, origin, fingers, stretches, pins, access, risers, occupancy })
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
    pub pins: BTreeMap<String, Rect>,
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
    builder.gates()?;
    builder.risers()?;
    builder.devices();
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

    /// True where a column's strap reaches across its row's inner track: a rail strap, or one
    /// whose contacts would not fit above the track.
    fn full(&self, row: Polarity, info: &Column) -> bool {
        info.net == self.rail(row) || !tracks::contacts_clear_inner_track(self.g, row, info.contact_bottom, info.contact_top)
    }

    /// A column's strap over its diffusion, before it is joined to anything.
    fn strap(&self, row: Polarity, column: i64) -> Rect {
        let g = self.g;
        let info = &self.columns[&(row, column)];
        let half = g.via / 2 + g.m1_via_enclosure;
        let inset = g.activ_enclosure - g.m1_endcap;
        let mut rect = Rect::new(self.x(column) - half, info.bottom + inset, self.x(column) + half, info.top - inset);
        if !self.full(row, info) {
            let end = tracks::short_strap_end(g, row);
            match row {
                Polarity::Nmos => rect.y0 = rect.y0.max(end),
                Polarity::Pmos => rect.y1 = rect.y1.min(end),
            }
        }
        rect
    }

    /// Straps, joined to their rail or to the tracks that the solution gives their net.
    fn straps(&mut self) -> Result<(), String> {
        let g = self.g;
        let half = g.via / 2 + g.m1_via_enclosure;
        let keys: Vec<(Polarity, i64)> = self.columns.keys().copied().collect();
        for (row, column) in keys {
            let net = self.columns[&(row, column)].net.clone();
            let mut rect = self.strap(row, column);
            let x = self.x(column);
            if net == self.rail(row) {
                match row {
                    Polarity::Nmos => rect.y0 = 0,
                    Polarity::Pmos => rect.y1 = g.height,
                }
                self.add(Layer::Metal1, rect, &net);
                continue;
            }
            if net == self.problem.power || net == self.problem.ground {
                return Err(format!("{net} reaches the wrong row at column {column}"));
            }
            self.add(Layer::Metal1, rect, &net);

            // Down to the inner track, up to the near level, and through it to the far one.
            let inner = Level::inner(row);
            if self.solved.covers(&net, inner, column) {
                let y = level_y(g, inner);
                self.add(Layer::Metal1, Rect::new(x - half, y, x + half, if row == Polarity::Nmos { rect.y0 } else { rect.y1 }), &net);
            }
            let near_y = level_y(g, Level::near(row));
            let edge = if row == Polarity::Nmos { rect.y1 } else { rect.y0 };
            if self.solved.covers(&net, Level::near(row), column) {
                self.add(Layer::Metal1, Rect::new(x - half, edge, x + half, near_y), &net);
            }
            if self.solved.covers(&net, Level::far(row), column) && self.occupant(Level::near(row), column) == Some(net.clone()) {
                self.add(Layer::Metal1, Rect::new(x - half, edge, x + half, level_y(g, Level::far(row))), &net);
            }
        }
        Ok(())
    }

    fn occupant(&self, level: Level, column: i64) -> Option<String> {
        let id = *self.solved.occupancy.get(&(level, column))?;
        (id != 0).then(|| self.nets.name(self.problem, id))
    }

    /// Every stretch as one wire, and a jog where the two channel levels of a net overlap.
    fn stretches(&mut self) {
        let g = self.g;
        let reach = node_half_width(g);
        let stretches: Vec<((String, Level), (i64, i64))> = self.solved.stretches.iter().map(|(k, v)| (k.clone(), *v)).collect();
        for ((net, level), (lo, hi)) in &stretches {
            let (y, half) = (level_y(g, *level), wire_half(g, *level));
            self.add(Layer::Metal1, Rect::new(self.x(*lo) - reach, y - half, self.x(*hi) + reach, y + half), net);
            if *level == Level::Lower {
                if let Some(&(up_lo, up_hi)) = self.solved.stretches.get(&(net.clone(), Level::Upper)) {
                    let first = (*lo).max(up_lo);
                    if first <= (*hi).min(up_hi) {
                        let x = self.x(first);
                        let half = g.via / 2 + g.m1_via_enclosure;
                        self.add(Layer::Metal1, Rect::new(x - half, level_y(g, Level::Lower), x + half, level_y(g, Level::Upper)), net);
                    }
                }
            }
        }
    }

    /// Poly of every gate column and its pads. A split column's pads sit on both levels, and
    /// one moves off its level toward its own row, on the side whose fingers are narrow.
    fn gates(&mut self) -> Result<(), String> {
        let g = self.g;
        let (lower, upper) = (level_y(g, Level::Lower), level_y(g, Level::Upper));
        let pad = g.contact / 2 + g.poly_enclosure;
        let offset = tracks::split_offset(g);
        for slot in 0..self.solved.slots {
            let column = 2 * slot + 1;
            let x = self.x(column);
            let n = self.gates.get(&(Polarity::Nmos, column)).copied();
            let p = self.gates.get(&(Polarity::Pmos, column)).copied();
            let finger = |i: usize| &self.problem.fingers[i];
            let place = |what: &str| format!("the gate of {what} in column {column}");
            let bottom = g.n_activ_bottom - g.gate_endcap;
            let top = g.p_activ_top + g.gate_endcap;
            let mut pads: Vec<(i64, String)> = Vec::new();
            let mut poly: Vec<(i64, i64, i64, String)> = Vec::new();
            match (n, p) {
                (None, None) => continue,
                (Some(a), Some(b)) if finger(a).gate == finger(b).gate => {
                    let net = finger(a).gate.clone();
                    let y = self.pad_level(&net, column, &[Level::Lower, Level::Upper]).ok_or_else(|| format!("{} reaches no stretch of {net}", place(&finger(a).device)))?;
                    pads.push((y, net.clone()));
                    poly.push((bottom, top, finger(a).l.max(finger(b).l), net));
                }
                (Some(a), Some(b)) => {
                    let (na, nb) = (finger(a).gate.clone(), finger(b).gate.clone());
                    if !self.solved.covers(&na, Level::Lower, column) || !self.solved.covers(&nb, Level::Upper, column) {
                        return Err(format!("split column {column}: {na} needs the lower level and {nb} the upper"));
                    }
                    let (n_y, p_y) = if self.narrow_around(Polarity::Pmos, slot) {
                        (lower, upper + offset)
                    } else if self.narrow_around(Polarity::Nmos, slot) {
                        (lower - offset, upper)
                    } else {
                        return Err(format!("split column {column} between {na} and {nb} has wide fingers on both sides"));
                    };
                    pads.push((n_y, na.clone()));
                    pads.push((p_y, nb.clone()));
                    poly.push((bottom, n_y, finger(a).l, na));
                    poly.push((p_y, top, finger(b).l, nb));
                }
                (Some(a), None) => {
                    let net = finger(a).gate.clone();
                    let y = self.pad_level(&net, column, &[Level::Lower, Level::Upper]).ok_or_else(|| format!("{} reaches no stretch of {net}", place(&finger(a).device)))?;
                    pads.push((y, net.clone()));
                    poly.push((bottom, y, finger(a).l, net));
                }
                (None, Some(b)) => {
                    let net = finger(b).gate.clone();
                    let y = self.pad_level(&net, column, &[Level::Upper, Level::Lower]).ok_or_else(|| format!("{} reaches no stretch of {net}", place(&finger(b).device)))?;
                    pads.push((y, net.clone()));
                    poly.push((y, top, finger(b).l, net));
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

    fn pad_level(&self, net: &str, column: i64, order: &[Level]) -> Option<i64> {
        order.iter().find(|&&level| self.solved.covers(net, level, column)).map(|&level| level_y(self.g, level))
    }

    /// True where the fingers of a row in a slot and its two neighbours are all narrow enough
    /// for a moved pad.
    fn narrow_around(&self, row: Polarity, slot: i64) -> bool {
        let limit = tracks::split_max_finger(self.g, row);
        self.problem.fingers.iter().zip(&self.solved.fingers).all(|(f, &(s, _))| f.polarity != row || (s - slot).abs() > 1 || f.w <= limit)
    }

    /// Metal2 risers with a Via1 at each end, and a via bump where one lands on an inner track.
    fn risers(&mut self) -> Result<(), String> {
        let g = self.g;
        let risers = self.solved.risers.clone();
        for (net, column, low, high) in risers {
            let x = self.x(column);
            let clear = g.via / 2 + g.m2_via_endcap + g.m2_space + g.via / 2 + g.m2_via_enclosure;
            let blocked = self.solved.access.iter().find(|(_, &track)| (track * g.metal2_pitch - x).abs() < clear);
            if let Some((pin, _)) = blocked {
                return Err(format!("a riser of {net} in column {column} passes the access track of pin {pin}"));
            }
            let mut ys = Vec::new();
            for place in [low, high] {
                let y = match place {
                    Site::Track(level) => {
                        if !self.solved.covers(&net, level, column) {
                            return Err(format!("a riser of {net} in column {column} lands off its stretch on {}", level.name()));
                        }
                        if matches!(level, Level::NmosInner | Level::PmosInner) {
                            self.add(Layer::Metal1, Rect::around(x, level_y(g, level), node_half_width(g), g.node_half_height), &net);
                        }
                        level_y(g, level)
                    }
                    Site::Strap(row) => {
                        let info = self.columns.get(&(row, column)).filter(|info| info.net == net);
                        if info.is_none() {
                            return Err(format!("a riser of {net} in column {column} lands on no strap of its net"));
                        }
                        let strap = self.strap(row, column);
                        let y = ((strap.y0 + strap.y1) / 2).div_euclid(GRID) * GRID;
                        let reach = g.via / 2 + g.m1_via_endcap;
                        if y - reach < strap.y0 || y + reach > strap.y1 {
                            return Err(format!("the strap of {net} in column {column} is too short for a via"));
                        }
                        y
                    }
                };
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
    fn devices(&mut self) {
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
    }

    /// Each pin is its stretch on the pin level, which a Metal2 track crosses where a via fits.
    fn pins(&mut self) -> Result<BTreeMap<String, Rect>, String> {
        let g = self.g;
        let mut pins = BTreeMap::new();
        for (net, &level) in &self.solved.pins {
            let &(lo, hi) = self.solved.stretches.get(&(net.clone(), level)).ok_or_else(|| format!("pin {net} has no stretch on {}", level.name()))?;
            let track = self.solved.access[net] * g.metal2_pitch;
            if track < self.x(lo) || track > self.x(hi) {
                return Err(format!("pin {net} is not crossed by the Metal2 track at {track} nm where a via fits"));
            }
            let (y, half) = (level_y(g, level), wire_half(g, level));
            pins.insert(net.clone(), Rect::new(self.x(lo) - node_half_width(g), y - half, self.x(hi) + node_half_width(g), y + half));
        }
        for port in &self.problem.ports {
            if *port != self.problem.power && *port != self.problem.ground && !pins.contains_key(port) {
                return Err(format!("port {port} has no pin"));
            }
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
    fn check_access(&self, pins: &BTreeMap<String, Rect>) -> Result<BTreeMap<String, usize>, String> {
        let metal2: Vec<Rect> = self.shapes.iter().filter(|s| s.layer == Layer::Metal2).map(|s| s.rect).collect();
        let mut access = BTreeMap::new();
        for (port, pin) in pins {
            let count = access_points(self.g, &[*pin], &metal2);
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
