use std::cmp::Reverse;
use std::collections::{BTreeMap, BTreeSet, BinaryHeap};

use crate::cdl::Polarity;
use crate::problem::{Geometry, Problem};

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn around(x: i64, y: i64, half_width: i64, half_height: i64) -> Rect {
        Rect::new(x - half_width, y - half_height, x + half_width, y + half_height)
    }

    /// Euclidean distance between two rectangles; zero when they touch or overlap.
    pub fn distance(&self, other: &Rect) -> f64 {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0) as f64;
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0) as f64;
        (dx * dx + dy * dy).sqrt()
    }

    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    pub fn area(&self) -> i64 {
        (self.x1 - self.x0) * (self.y1 - self.y0)
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && other.x1 <= self.x1 && self.y0 <= other.y0 && other.y1 <= self.y1
    }

    /// The common part of two rectangles, where it has an area.
    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let (x0, x1) = (self.x0.max(other.x0), self.x1.min(other.x1));
        let (y0, y1) = (self.y0.max(other.y0), self.y1.min(other.y1));
        (x0 < x1 && y0 < y1).then(|| Rect::new(x0, y0, x1, y1))
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Activ,
    Poly,
    Contact,
    Metal1,
    Via1,
    Metal2,
}

#[derive(Debug, Clone)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: String,
    pub fixed: bool,
}

#[derive(Debug, Clone, Copy)]
pub struct Placed {
    pub slot: i64,
    pub flipped: bool,
}

/// Where the solver put each finger, and the cell's frame in nanometres.
#[derive(Debug, Clone)]
pub struct Placement {
    pub slots: i64,
    pub width: i64,
    pub origin: i64,
    pub fingers: Vec<Placed>,
}

impl Placement {
    pub fn from_solution(problem: &Problem, solution: &serde_json::Value) -> Result<Placement, String> {
        let values = solution.get("values").ok_or("solution has no values")?;
        let int = |name: &str| -> Result<i64, String> {
            values.get(name).and_then(|v| v.as_i64()).ok_or_else(|| format!("solution has no integer {name}"))
        };
        let boolean = |name: &str| -> Result<bool, String> {
            values.get(name).and_then(|v| v.as_bool()).ok_or_else(|| format!("solution has no boolean {name}"))
        };
        let g = &problem.geometry;
        let slots = int("slots")?;
        let sites = int("sites")?;
        let width = sites * g.site;
        if width < g.slot_pitch * (slots + 1) {
            return Err(format!("{sites} sites cannot hold {slots} slots"));
        }
        let mut fingers = Vec::new();
        for i in 0..problem.fingers.len() {
            fingers.push(Placed { slot: int(&format!("pos{i}"))?, flipped: boolean(&format!("flip{i}"))? });
        }
        let spare = width - g.slot_pitch * slots;
        let origin = (spare / 2).div_euclid(5) * 5;
        Ok(Placement { slots, width, origin, fingers })
    }

    /// x of a half-slot column: even columns hold contacts, odd ones gates.
    pub fn column_x(&self, g: &Geometry, column: i64) -> i64 {
        self.origin + column * g.slot_pitch / 2
    }
}

#[derive(Debug, Clone)]
pub struct Routed {
    pub shapes: Vec<Shape>,
    pub pins: BTreeMap<String, Rect>,
    pub labels: BTreeMap<String, (i64, i64)>,
    pub access: BTreeMap<String, usize>,
    pub metal2: bool,
    pub passes: usize,
}

impl Routed {
    /// Metal2 area of each net that uses it, in square nanometres.
    pub fn metal2_areas(&self) -> BTreeMap<String, i64> {
        let mut by_net: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
        for shape in self.shapes.iter().filter(|s| s.layer == Layer::Metal2) {
            by_net.entry(shape.net.clone()).or_default().push(shape.rect);
        }
        by_net.into_iter().map(|(net, rects)| (net, union_area(&rects))).collect()
    }
}

/// Via1 positions that every signal pin keeps clear of the cell's Metal2. One position can be
/// taken by a neighbour's route, so the block router needs a second.
pub const MIN_ACCESS: usize = 2;

/// The manufacturing grid of the kit, on which every shape and via lies.
const GRID: i64 = 5;

/// A diffusion contact column of one row: its net and the height its fingers share.
#[derive(Debug, Clone)]
struct Column {
    net: String,
    bottom: i64,
    top: i64,
    contact_bottom: i64,
    contact_top: i64,
}

#[derive(Debug, Clone)]
enum Terminal {
    Strap { row: Polarity, column: i64 },
    Gate { column: i64, rows: Vec<Polarity> },
    Pin,
}

/// A routing node: layer, half-slot column and level (0 the NMOS row, then the channel, last the PMOS row).
type Node = (Layer, i64, usize);

struct Grid<'a> {
    g: &'a Geometry,
    placement: &'a Placement,
    columns: i64,
    level_y: Vec<i64>,
    n_columns: BTreeMap<i64, Column>,
    p_columns: BTreeMap<i64, Column>,
    gates: BTreeMap<(Polarity, i64), (String, i64)>,
    power: String,
    ground: String,
    metal2: bool,
}

#[derive(Clone)]
struct State {
    shapes: Vec<Shape>,
    nodes: BTreeMap<String, Vec<(Node, Vec<(Layer, Rect)>)>>,
    pins: BTreeMap<String, Rect>,
}

type Options = Vec<(usize, i64, Vec<(Layer, Rect)>)>;

/// Passes of negotiation per placement and layer set. The OR4's routed placement settles in 8
/// passes, and the placements that it excludes did not settle in 1000 either.
const ITERATIONS: usize = 200;
const CONFLICT_COST: i64 = 60;

/// Routes on Metal1 alone where the placement allows it, and otherwise with Metal2 as well.
pub fn route(problem: &Problem, placement: &Placement) -> Result<Routed, String> {
    match route_on(problem, placement, false) {
        Ok(routed) => Ok(routed),
        Err(metal1) => route_on(problem, placement, true).map_err(|metal2| format!("on Metal1 alone, {metal1}; with Metal2, {metal2}")),
    }
}

/// The centres of the Metal1 tracks over the diffusion. They run along the rails for more than
/// a micrometre, so they keep the wide-line space (M1.e) from them, and they are drawn at the
/// least Metal1 width so that the straps that stop short of them keep two contacts.
fn inner_tracks(g: &Geometry) -> (i64, i64) {
    let offset = g.rail_half + g.m1_wide_space + g.m1_wire_half;
    (offset, g.height - offset)
}

/// The span in which a column's contacts keep their diffusion enclosure.
fn contact_range(g: &Geometry, info: &Column) -> (i64, i64) {
    (info.contact_bottom + g.activ_enclosure, info.contact_top - g.activ_enclosure)
}

/// Where a strap ends when it leaves the inner track at y = inner free, or None where the
/// shortened strap would hold no contact in the span (low, high).
fn short_strap_end(g: &Geometry, row: Polarity, (low, high): (i64, i64), inner: i64) -> Option<i64> {
    let clear = g.m1_wire_half + g.m1_space;
    let (end, room) = match row {
        Polarity::Nmos => (inner + clear, high - low.max(inner + clear + g.m1_endcap)),
        Polarity::Pmos => (inner - clear, high.min(inner - clear - g.m1_endcap) - low),
    };
    (room >= g.contact).then_some(end)
}

fn route_on(problem: &Problem, placement: &Placement, metal2: bool) -> Result<Routed, String> {
    let g = &problem.geometry;
    let mut grid = Grid {
        g,
        placement,
        columns: 2 * placement.slots,
        level_y: Vec::new(),
        n_columns: BTreeMap::new(),
        p_columns: BTreeMap::new(),
        gates: BTreeMap::new(),
        power: problem.power.clone(),
        ground: problem.ground.clone(),
        metal2,
    };

    // Each row has a Metal1 track over its diffusion, next to its rail, and a strap level where
    // a via fits on a strap that stops short of that track.
    let via_reach = g.via / 2 + g.m1_via_endcap;
    let (n_inner, p_inner) = inner_tracks(g);
    grid.level_y.push(n_inner);
    grid.level_y.push(n_inner + g.node_half_height + g.m1_space + via_reach);
    grid.level_y.extend(g.levels.iter().copied());
    grid.level_y.push(p_inner - g.node_half_height - g.m1_space - via_reach);
    grid.level_y.push(p_inner);

    // Diffusion columns and gates of both rows.
    for (i, finger) in problem.fingers.iter().enumerate() {
        let placed = placement.fingers[i];
        let (left, right) = if placed.flipped { (&finger.source, &finger.drain) } else { (&finger.drain, &finger.source) };
        let (bottom, top) = match finger.polarity {
            Polarity::Nmos => (g.n_activ_bottom, g.n_activ_bottom + finger.w),
            Polarity::Pmos => (g.p_activ_top - finger.w, g.p_activ_top),
        };
        let columns = match finger.polarity {
            Polarity::Nmos => &mut grid.n_columns,
            Polarity::Pmos => &mut grid.p_columns,
        };
        for (column, net) in [(2 * placed.slot, left), (2 * placed.slot + 2, right)] {
            let entry = columns.entry(column).or_insert(Column { net: net.clone(), bottom, top, contact_bottom: bottom, contact_top: top });
            if &entry.net != net {
                return Err(format!("slot {} shares diffusion between {} and {}", placed.slot, entry.net, net));
            }
            entry.bottom = entry.bottom.min(bottom);
            entry.top = entry.top.max(top);
            entry.contact_bottom = entry.contact_bottom.max(bottom);
            entry.contact_top = entry.contact_top.min(top);
        }
        if grid.gates.insert((finger.polarity, 2 * placed.slot + 1), (finger.gate.clone(), finger.l)).is_some() {
            return Err(format!("two fingers in slot {} of one row", placed.slot));
        }
    }

    // Terminals of every signal net.
    let mut terminals: BTreeMap<String, Vec<Terminal>> = BTreeMap::new();
    for (row, columns) in [(Polarity::Nmos, &grid.n_columns), (Polarity::Pmos, &grid.p_columns)] {
        for (&column, info) in columns {
            let rail = if row == Polarity::Nmos { &problem.ground } else { &problem.power };
            if &info.net == rail {
                continue;
            }
            if info.net == problem.power || info.net == problem.ground {
                return Err(format!("{} reaches the wrong row at column {}", info.net, column));
            }
            terminals.entry(info.net.clone()).or_default().push(Terminal::Strap { row, column });
        }
    }
    let gate_columns: BTreeSet<i64> = grid.gates.keys().map(|(_, c)| *c).collect();
    for column in gate_columns {
        let n = grid.gates.get(&(Polarity::Nmos, column)).map(|(net, _)| net.clone());
        let p = grid.gates.get(&(Polarity::Pmos, column)).map(|(net, _)| net.clone());
        for net in [&n, &p].into_iter().flatten() {
            if *net == problem.power || *net == problem.ground {
                return Err(format!("gate tied to {net} at column {column} is not supported"));
            }
        }
        match (n, p) {
            (Some(a), Some(b)) if a == b => {
                terminals.entry(a).or_default().push(Terminal::Gate { column, rows: vec![Polarity::Nmos, Polarity::Pmos] })
            }
            (n, p) => {
                if let Some(a) = n {
                    terminals.entry(a).or_default().push(Terminal::Gate { column, rows: vec![Polarity::Nmos] });
                }
                if let Some(b) = p {
                    terminals.entry(b).or_default().push(Terminal::Gate { column, rows: vec![Polarity::Pmos] });
                }
            }
        }
    }
    for port in &problem.ports {
        if *port == problem.power || *port == problem.ground {
            continue;
        }
        terminals.get_mut(port).ok_or_else(|| format!("port {port} touches no device"))?.push(Terminal::Pin);
    }

    let base = grid.fixed_shapes(problem)?;
    let nets: Vec<String> = terminals.keys().cloned().collect();

    // Negotiated congestion: nets may overlap at a price that grows each pass, and places that
    // stay contested grow dearer, until every net keeps its spacing to every other.
    let mut order: Vec<usize> = (0..nets.len()).collect();
    order.sort_by_key(|&i| Reverse(terminals[&nets[i]].len()));
    let mut state = State { shapes: base, nodes: BTreeMap::new(), pins: BTreeMap::new() };
    let mut history: BTreeMap<Node, i64> = BTreeMap::new();
    let mut present = 1;
    let mut last_error = String::new();
    for pass in 0..ITERATIONS {
        for &i in &order {
            let net = &nets[i];
            state.shapes.retain(|s| s.fixed || &s.net != net);
            state.nodes.remove(net);
            state.pins.remove(net);
            grid.route_net(&mut state, net, &terminals[net], &history, present).map_err(|e| format!("net {net}: {e}"))?;
        }
        let contested = grid.contested(&state);
        if contested.is_empty() {
            match grid.finish(problem, state.clone()) {
                Ok(mut routed) => {
                    routed.passes = pass + 1;
                    return Ok(routed);
                }
                Err(e) => last_error = e,
            }
        } else {
            let mut pairs = BTreeSet::new();
            for (net, nodes) in &state.nodes {
                for (_, shapes) in nodes {
                    for other in grid.clashes(&state, net, shapes).unwrap_or_default() {
                        pairs.insert(format!("{net}/{other}"));
                    }
                }
            }
            last_error = format!("{} contested places between {}", contested.len(), pairs.into_iter().collect::<Vec<_>>().join(" "));
        }
        for node in contested {
            *history.entry(node).or_insert(0) += 40;
        }
        present += 1;
    }
    Err(format!("no routing after {ITERATIONS} passes; last: {last_error}"))
}

impl<'a> Grid<'a> {
    fn x(&self, column: i64) -> i64 {
        self.placement.column_x(self.g, column)
    }

    fn channel(&self, level: usize) -> bool {
        level >= 2 && level <= self.g.levels.len() + 1
    }

    fn channel_levels(&self) -> std::ops::RangeInclusive<usize> {
        2..=self.g.levels.len() + 1
    }

    /// The level of a row's straps.
    fn row_level(&self, row: Polarity) -> usize {
        match row {
            Polarity::Nmos => 1,
            Polarity::Pmos => self.level_y.len() - 2,
        }
    }

    /// The level of the track over a row's diffusion.
    fn inner_level(&self, row: Polarity) -> usize {
        match row {
            Polarity::Nmos => 0,
            Polarity::Pmos => self.level_y.len() - 1,
        }
    }

    fn inner(&self, level: usize) -> bool {
        level == 0 || level == self.level_y.len() - 1
    }

    fn strap_level(&self, level: usize) -> bool {
        level == 1 || level == self.level_y.len() - 2
    }

    fn column(&self, row: Polarity, column: i64) -> Option<&Column> {
        match row {
            Polarity::Nmos => self.n_columns.get(&column),
            Polarity::Pmos => self.p_columns.get(&column),
        }
    }

    /// A column's Metal1 strap. It stops short of the row's inner track where a contact still
    /// fits, so that other nets can pass along that track; a rail's strap never does.
    fn strap(&self, row: Polarity, column: i64) -> Rect {
        let g = self.g;
        let info = self.column(row, column).expect("strap on a diffusion column");
        let half = g.via / 2 + g.m1_via_enclosure;
        let inset = g.activ_enclosure - g.m1_endcap;
        let mut rect = Rect::new(self.x(column) - half, info.bottom + inset, self.x(column) + half, info.top - inset);
        let rail = match row {
            Polarity::Nmos => &self.ground,
            Polarity::Pmos => &self.power,
        };
        if &info.net == rail {
            return rect;
        }
        let inner = self.level_y[self.inner_level(row)];
        match (row, short_strap_end(g, row, contact_range(g, info), inner)) {
            (Polarity::Nmos, Some(end)) => rect.y0 = rect.y0.max(end),
            (Polarity::Pmos, Some(end)) => rect.y1 = rect.y1.min(end),
            (_, None) => {}
        }
        rect
    }

    /// Metal shapes of a node, drawn the same whether a via lands on it or not.
    fn node_rect(&self, node: Node) -> Rect {
        let (layer, column, level) = node;
        let x = self.x(column);
        let y = self.level_y[level];
        let reach = self.g.via / 2 + self.g.m1_via_endcap;
        match layer {
            Layer::Metal1 => Rect::around(x, y, reach, self.g.node_half_height),
            _ => Rect::around(x, y, self.g.via / 2 + self.g.m2_via_endcap, self.g.via / 2 + self.g.m2_via_endcap),
        }
    }

    /// The Metal1 at a node that a wire reaches: the full node, except on the inner tracks,
    /// which stay at the least width until a via lands.
    fn wire_end(&self, node: Node) -> Rect {
        let (_, column, level) = node;
        if self.inner(level) {
            Rect::around(self.x(column), self.level_y[level], self.g.via / 2 + self.g.m1_via_endcap, self.g.m1_wire_half)
        } else {
            self.node_rect(node)
        }
    }

    fn fixed_shapes(&self, problem: &Problem) -> Result<Vec<Shape>, String> {
        let g = self.g;
        let mut shapes = Vec::new();
        let width = self.placement.width;
        shapes.push(Shape { layer: Layer::Metal1, rect: Rect::new(0, -g.rail_half, width, g.rail_half), net: self.ground.clone(), fixed: true });
        shapes.push(Shape { layer: Layer::Metal1, rect: Rect::new(0, g.height - g.rail_half, width, g.height + g.rail_half), net: self.power.clone(), fixed: true });
        for (row, columns) in [(Polarity::Nmos, &self.n_columns), (Polarity::Pmos, &self.p_columns)] {
            for (&column, info) in columns {
                let mut rect = self.strap(row, column);
                if row == Polarity::Nmos && info.net == problem.ground {
                    rect.y0 = 0;
                }
                if row == Polarity::Pmos && info.net == problem.power {
                    rect.y1 = g.height;
                }
                shapes.push(Shape { layer: Layer::Metal1, rect, net: info.net.clone(), fixed: true });
            }
        }
        for (&(row, column), (net, length)) in &self.gates {
            let x = self.x(column);
            let rect = match row {
                Polarity::Nmos => Rect::new(x - length / 2, g.n_activ_bottom - g.gate_endcap, x + length / 2, self.n_top(column) + g.gate_endcap),
                Polarity::Pmos => Rect::new(x - length / 2, self.p_bottom(column) - g.gate_endcap, x + length / 2, g.p_activ_top + g.gate_endcap),
            };
            shapes.push(Shape { layer: Layer::Poly, rect, net: net.clone(), fixed: true });
        }
        Ok(shapes)
    }

    fn finger_span(&self, row: Polarity, column: i64) -> (i64, i64) {
        let left = self.column(row, column - 1);
        let right = self.column(row, column + 1);
        match (left, right) {
            (Some(a), Some(b)) => (a.bottom.min(b.bottom), a.top.max(b.top)),
            (Some(a), None) | (None, Some(a)) => (a.bottom, a.top),
            (None, None) => (self.g.n_activ_bottom, self.g.n_activ_bottom),
        }
    }

    fn n_top(&self, column: i64) -> i64 {
        self.finger_span(Polarity::Nmos, column).1
    }

    fn p_bottom(&self, column: i64) -> i64 {
        self.finger_span(Polarity::Pmos, column).0
    }

    /// Other nets whose routed shapes the new shapes come too close to, or None where the
    /// shapes break a rule against the cell's fixed shapes or frame.
    fn clashes(&self, state: &State, net: &str, new: &[(Layer, Rect)]) -> Option<BTreeSet<String>> {
        let g = self.g;
        let width = self.placement.width;
        let mut nets = BTreeSet::new();
        for (layer, rect) in new {
            let (space, margin) = self.spacing(*layer);
            if rect.x0 < margin || rect.x1 > width - margin {
                return None;
            }
            if *layer == Layer::Metal2 {
                for (pin_net, pin) in &state.pins {
                    if self.keepout(pin).distance(rect) < g.m2_space as f64 {
                        nets.insert(pin_net.clone());
                    }
                }
            }
            if *layer == Layer::Metal1 && state.pins.get(net) == Some(rect) {
                nets.extend(self.keepout_clashes(state, rect));
            }
            for shape in &state.shapes {
                if shape.layer != *layer {
                    continue;
                }
                let same = shape.net == net && (*layer != Layer::Via1 || shape.rect == *rect);
                if !same && shape.rect.distance(rect) < space as f64 {
                    if shape.fixed {
                        return None;
                    }
                    nets.insert(shape.net.clone());
                }
            }
            let pad = 2 * (g.contact / 2 + g.poly_enclosure);
            if *layer == Layer::Poly && rect.x1 - rect.x0 >= pad {
                // Contact pads keep their distance from diffusion; gate runs cross their own.
                for columns in [&self.n_columns, &self.p_columns] {
                    for (&column, info) in columns {
                        let half = g.contact / 2 + g.activ_enclosure;
                        let activ = Rect::new(self.x(column) - half, info.bottom, self.x(column) + half, info.top);
                        if activ.distance(rect) < g.poly_to_activ as f64 {
                            return None;
                        }
                    }
                }
            }
        }
        Some(nets)
    }

    /// The Metal2 that a pin keeps clear: the pads of two Via1 positions, one at the track
    /// crossing that the window is centred on and one a grid step beside it.
    fn keepout(&self, pin: &Rect) -> Rect {
        let pad = self.g.via / 2 + self.g.m2_via_endcap;
        let (x, y) = ((pin.x0 + pin.x1) / 2, (pin.y0 + pin.y1) / 2);
        Rect::new(x - pad, y - pad, x + pad + GRID, y + pad)
    }

    /// Nets whose Metal2 comes into a pin window's keep-out. The pin's own net counts as well,
    /// since its Metal2 is an obstruction in the LEF like any other.
    fn keepout_clashes(&self, state: &State, pin: &Rect) -> BTreeSet<String> {
        let keepout = self.keepout(pin);
        state
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Metal2 && keepout.distance(&s.rect) < self.g.m2_space as f64)
            .map(|s| s.net.clone())
            .collect()
    }

    fn spacing(&self, layer: Layer) -> (i64, i64) {
        let g = self.g;
        match layer {
            Layer::Metal1 => (g.m1_space, g.m1_space / 2),
            Layer::Metal2 => (g.m2_space, g.m2_space / 2),
            Layer::Poly => (g.poly_space, g.poly_space / 2),
            Layer::Via1 => (g.via_space, g.via_space / 2),
            Layer::Contact => (g.contact_space, 0),
            Layer::Activ => (g.activ_space, g.activ_space / 2),
        }
    }

    fn legal(&self, state: &State, net: &str, new: &[(Layer, Rect)]) -> bool {
        self.clashes(state, net, new).map_or(false, |nets| nets.is_empty())
    }

    fn price(&self, state: &State, net: &str, new: &[(Layer, Rect)], present: i64) -> Option<i64> {
        self.clashes(state, net, new).map(|nets| nets.len() as i64 * CONFLICT_COST * present)
    }

    /// Nodes whose shapes come too close to another net's routed shapes.
    fn contested(&self, state: &State) -> Vec<Node> {
        let mut out = Vec::new();
        for (net, nodes) in &state.nodes {
            for (node, shapes) in nodes {
                let clash = self.clashes(state, net, shapes).map_or(true, |nets| !nets.is_empty());
                if clash {
                    out.push(*node);
                }
            }
        }
        out
    }

    /// Shapes that a gate contact at a channel level adds: the poly run from the row and the pad.
    fn gate_shapes(&self, column: i64, rows: &[Polarity], level: usize) -> Vec<(Layer, Rect)> {
        let g = self.g;
        let x = self.x(column);
        let y = self.level_y[level];
        let pad = g.contact / 2 + g.poly_enclosure;
        let length = rows.iter().filter_map(|r| self.gates.get(&(*r, column))).map(|(_, l)| *l).max().unwrap_or(130);
        let mut shapes = vec![(Layer::Poly, Rect::around(x, y, pad, pad)), (Layer::Contact, Rect::around(x, y, g.contact / 2, g.contact / 2))];
        if rows.len() == 2 {
            shapes.push((Layer::Poly, Rect::new(x - length / 2, self.n_top(column), x + length / 2, self.p_bottom(column))));
        } else if rows[0] == Polarity::Nmos {
            shapes.push((Layer::Poly, Rect::new(x - length / 2, self.n_top(column), x + length / 2, y)));
        } else {
            shapes.push((Layer::Poly, Rect::new(x - length / 2, y, x + length / 2, self.p_bottom(column))));
        }
        shapes.push((Layer::Metal1, self.node_rect((Layer::Metal1, column, level))));
        shapes
    }

    /// The cheapest pin window at a channel node: a Metal1 bar centred on a Metal2 track, long
    /// enough for the Metal1 area rule, on a level that lies on a Metal1 track.
    fn pin_window(&self, state: &State, net: &str, column: i64, level: usize, present: i64) -> Option<(Rect, Rect, i64)> {
        let g = self.g;
        let y = self.level_y[level];
        if y % g.metal1_pitch != 0 {
            return None;
        }
        let half_height = g.node_half_height;
        let half_width = ((g.m1_area + 2 * half_height - 1) / (2 * half_height) + 9) / 10 * 5;
        let half_width = half_width.max(g.via / 2 + g.m1_via_endcap);
        let x = self.x(column);
        let node = self.node_rect((Layer::Metal1, column, level));
        let reach = 2 * g.metal2_pitch;
        let mut best: Option<(Rect, Rect, i64)> = None;
        for k in (x - reach).div_euclid(g.metal2_pitch)..=(x + reach).div_euclid(g.metal2_pitch) + 1 {
            let centre = k * g.metal2_pitch;
            let window = Rect::around(centre, y, half_width, half_height);
            if !window.touches(&node) {
                continue;
            }
            let hull = Rect::new(window.x0.min(node.x0), window.y0, window.x1.max(node.x1), window.y1);
            if let Some(price) = self.price(state, net, &[(Layer::Metal1, hull)], present) {
                let covering = self.keepout_clashes(state, &window).len() as i64;
                let cost = price + covering * CONFLICT_COST * present + (centre - x).abs() / 100;
                if best.map_or(true, |(_, _, c)| cost < c) {
                    best = Some((window, hull, cost));
                }
            }
        }
        best
    }

    fn neighbours(&self, node: Node) -> Vec<(Node, i64, Vec<(Layer, Rect)>)> {
        let g = self.g;
        let (layer, column, level) = node;
        let mut out = Vec::new();
        let top = self.level_y.len() - 1;
        let x = self.x(column);
        let y = self.level_y[level];
        let half_m1 = g.via / 2 + g.m1_via_enclosure;
        let half_m2 = g.m2_width / 2;
        match layer {
            Layer::Metal1 => {
                if self.channel(level) || self.inner(level) {
                    for next in [column - 1, column + 1] {
                        if next >= 0 && next <= self.columns {
                            let to = (Layer::Metal1, next, level);
                            let half = if self.inner(level) { g.m1_wire_half } else { g.node_half_height };
                            let wire = Rect::new(x, y - half, self.x(next), y + half);
                            out.push((to, 10, vec![(Layer::Metal1, wire), (Layer::Metal1, self.wire_end(to))]));
                        }
                    }
                    for next in [level - 1, level + 1] {
                        if self.channel(level) && self.channel(next) {
                            let to = (Layer::Metal1, column, next);
                            let wire = Rect::new(x - half_m1, y, x + half_m1, self.level_y[next]);
                            out.push((to, 12, vec![(Layer::Metal1, wire), (Layer::Metal1, self.node_rect(to))]));
                        }
                    }
                }

                // A strap reaches down to its row's inner track, or the track up to the strap.
                for row in [Polarity::Nmos, Polarity::Pmos] {
                    if self.column(row, column).is_none() {
                        continue;
                    }
                    let strap = self.strap(row, column);
                    let (row_level, inner_level) = (self.row_level(row), self.inner_level(row));
                    let inner_y = self.level_y[inner_level];
                    let extension = match row {
                        Polarity::Nmos => Rect::new(x - half_m1, inner_y, x + half_m1, strap.y0.max(inner_y)),
                        Polarity::Pmos => Rect::new(x - half_m1, strap.y1.min(inner_y), x + half_m1, inner_y),
                    };
                    // A full-height strap already crosses the track and needs no extension.
                    let extension: Vec<(Layer, Rect)> =
                        if extension.y1 > extension.y0 { vec![(Layer::Metal1, extension)] } else { Vec::new() };
                    if level == row_level {
                        let to = (Layer::Metal1, column, inner_level);
                        let mut shapes = extension;
                        shapes.push((Layer::Metal1, self.wire_end(to)));
                        out.push((to, 12, shapes));
                    } else if level == inner_level {
                        out.push(((Layer::Metal1, column, row_level), 12, extension));
                    }
                }

                // A strap climbs into the channel, or a channel node drops onto a strap below.
                let (first, last) = (*self.channel_levels().start(), *self.channel_levels().end());
                for (row, row_level, channel_level) in [(Polarity::Nmos, 1, first), (Polarity::Pmos, top - 1, last)] {
                    if self.column(row, column).is_none() {
                        continue;
                    }
                    let strap = self.strap(row, column);
                    if level == row_level {
                        let to = (Layer::Metal1, column, channel_level);
                        let wire = match row {
                            Polarity::Nmos => Rect::new(x - half_m1, strap.y1, x + half_m1, self.level_y[channel_level]),
                            Polarity::Pmos => Rect::new(x - half_m1, self.level_y[channel_level], x + half_m1, strap.y0),
                        };
                        out.push((to, 12, vec![(Layer::Metal1, wire), (Layer::Metal1, self.node_rect(to))]));
                    } else if level == channel_level {
                        let to = (Layer::Metal1, column, row_level);
                        let wire = match row {
                            Polarity::Nmos => Rect::new(x - half_m1, strap.y1, x + half_m1, y),
                            Polarity::Pmos => Rect::new(x - half_m1, y, x + half_m1, strap.y0),
                        };
                        out.push((to, 12, vec![(Layer::Metal1, wire)]));
                    }
                }

                // Via up: on channel nodes, or on a strap that holds it.
                let via = Rect::around(x, y, g.via / 2, g.via / 2);
                let row_ok = |row: Polarity| -> bool {
                    self.column(row, column).map_or(false, |_| {
                        let strap = self.strap(row, column);
                        strap.y0 <= y - g.via / 2 - g.m1_via_endcap && strap.y1 >= y + g.via / 2 + g.m1_via_endcap
                    })
                };
                let allowed = self.metal2
                    && (self.channel(level)
                        || self.inner(level)
                        || (level == 1 && row_ok(Polarity::Nmos))
                        || (level == top - 1 && row_ok(Polarity::Pmos)));
                if allowed {
                    let to = (Layer::Metal2, column, level);
                    let mut shapes = vec![(Layer::Via1, via), (Layer::Metal2, self.node_rect(to))];
                    if self.inner(level) {
                        shapes.push((Layer::Metal1, self.node_rect(node)));
                    }
                    out.push((to, 40, shapes));
                }
            }
            Layer::Metal2 => {
                for next in [column - 1, column + 1] {
                    if next >= 0 && next <= self.columns {
                        let to = (Layer::Metal2, next, level);
                        let wire = Rect::new(x, y - half_m2, self.x(next), y + half_m2);
                        out.push((to, 30, vec![(Layer::Metal2, wire), (Layer::Metal2, self.node_rect(to))]));
                    }
                }
                for next in [level as i64 - 1, level as i64 + 1] {
                    if next >= 0 && next as usize <= top {
                        let to = (Layer::Metal2, column, next as usize);
                        let wire = Rect::new(x - half_m2, y, x + half_m2, self.level_y[next as usize]);
                        out.push((to, 30, vec![(Layer::Metal2, wire), (Layer::Metal2, self.node_rect(to))]));
                    }
                }
                let m1 = (Layer::Metal1, column, level);
                let strap_level = self.strap_level(level);
                if strap_level {
                    let row = if level == 1 { Polarity::Nmos } else { Polarity::Pmos };
                    let holds = self.column(row, column).map_or(false, |_| {
                        let strap = self.strap(row, column);
                        strap.y0 <= y - g.via / 2 - g.m1_via_endcap && strap.y1 >= y + g.via / 2 + g.m1_via_endcap
                    });
                    if !holds {
                        return out;
                    }
                }
                let mut shapes = vec![(Layer::Via1, Rect::around(x, y, g.via / 2, g.via / 2))];
                if !strap_level {
                    shapes.push((Layer::Metal1, self.node_rect(m1)));
                }
                out.push((m1, 40, shapes));
            }
            _ => {}
        }
        out
    }

    fn route_net(&self, state: &mut State, net: &str, terminals: &[Terminal], history: &BTreeMap<Node, i64>, present: i64) -> Result<(), String> {
        let mut tree: BTreeSet<Node> = BTreeSet::new();
        let mut pending: Vec<&Terminal> = terminals.iter().collect();
        let mut placed: Vec<(Node, Vec<(Layer, Rect)>)> = Vec::new();

        // Start from a strap if the net has one; its node is fixed.
        if let Some(i) = pending.iter().position(|t| matches!(t, Terminal::Strap { .. })) {
            if let Terminal::Strap { row, column } = pending.remove(i) {
                tree.insert((Layer::Metal1, *column, self.row_level(*row)));
            }
        }

        while !pending.is_empty() {
            let mut targets: BTreeMap<Node, Options> = BTreeMap::new();
            for (i, terminal) in pending.iter().enumerate() {
                for (node, bias, shapes) in self.accesses(state, net, terminal) {
                    if let Some(price) = self.price(state, net, &shapes, present) {
                        let past = history.get(&node).copied().unwrap_or(0);
                        targets.entry(node).or_default().push((i, bias + price + past, shapes));
                    }
                }
            }

            // Sources: the tree, or, for a net with no strap, every access of its first terminal.
            let mut sources: Vec<(Node, i64, Option<(usize, Vec<(Layer, Rect)>)>)> = tree.iter().map(|n| (*n, 0, None)).collect();
            if tree.is_empty() {
                for (node, options) in &targets {
                    for (i, cost, shapes) in options {
                        if *i == 0 {
                            sources.push((*node, *cost, Some((0, shapes.clone()))));
                        }
                    }
                }
            }
            if sources.is_empty() || targets.is_empty() {
                return Err("a terminal has no access".into());
            }

            let (path, reached, start) = self.search(state, net, &sources, &targets, &tree, history, present)?;
            let mut done: Vec<usize> = Vec::new();
            if let Some((i, shapes)) = start {
                self.commit(state, net, pending[i], path[0].0, shapes, &mut placed);
                done.push(i);
            }
            for (node, shapes) in &path {
                if tree.contains(node) {
                    continue;
                }
                for (layer, rect) in shapes {
                    state.shapes.push(Shape { layer: *layer, rect: *rect, net: net.to_string(), fixed: false });
                }
                placed.push((*node, shapes.clone()));
                tree.insert(*node);
            }
            let (i, shapes) = reached;
            if !done.contains(&i) {
                self.commit(state, net, pending[i], path.last().unwrap().0, shapes, &mut placed);
                done.push(i);
            }
            done.sort();
            for i in done.into_iter().rev() {
                pending.remove(i);
            }
        }
        state.nodes.insert(net.to_string(), placed);
        Ok(())
    }

    /// Every way of reaching a terminal: the node, a preference cost and the shapes it adds.
    fn accesses(&self, state: &State, net: &str, terminal: &Terminal) -> Vec<(Node, i64, Vec<(Layer, Rect)>)> {
        let mut out = Vec::new();
        match terminal {
            Terminal::Strap { row, column } => out.push(((Layer::Metal1, *column, self.row_level(*row)), 0, Vec::new())),
            Terminal::Gate { column, rows } => {
                for level in self.channel_levels() {
                    let bias = match rows.as_slice() {
                        [Polarity::Nmos] => (level - self.channel_levels().start()) as i64,
                        [Polarity::Pmos] => (self.channel_levels().end() - level) as i64,
                        _ => 0,
                    };
                    out.push(((Layer::Metal1, *column, level), 3 * bias, self.gate_shapes(*column, rows, level)));
                }
            }
            Terminal::Pin => {
                for level in self.channel_levels() {
                    for column in 0..=self.columns {
                        if let Some((window, hull, cost)) = self.pin_window(state, net, column, level, 1) {
                            out.push(((Layer::Metal1, column, level), 2 + cost, vec![(Layer::Metal1, window), (Layer::Metal1, hull)]));
                        }
                    }
                }
            }
        }
        out
    }

    fn commit(&self, state: &mut State, net: &str, terminal: &Terminal, node: Node, shapes: Vec<(Layer, Rect)>, placed: &mut Vec<(Node, Vec<(Layer, Rect)>)>) {
        for (layer, rect) in &shapes {
            state.shapes.push(Shape { layer: *layer, rect: *rect, net: net.to_string(), fixed: false });
        }
        if let Terminal::Pin = terminal {
            if let Some((_, rect)) = shapes.first() {
                state.pins.insert(net.to_string(), *rect);
            }
        }
        placed.push((node, shapes));
    }

    #[allow(clippy::type_complexity, clippy::too_many_arguments)]
    fn search(
        &self,
        state: &State,
        net: &str,
        sources: &[(Node, i64, Option<(usize, Vec<(Layer, Rect)>)>)],
        targets: &BTreeMap<Node, Options>,
        tree: &BTreeSet<Node>,
        history: &BTreeMap<Node, i64>,
        present: i64,
    ) -> Result<(Vec<(Node, Vec<(Layer, Rect)>)>, (usize, Vec<(Layer, Rect)>), Option<(usize, Vec<(Layer, Rect)>)>), String> {
        let mut best: BTreeMap<Node, i64> = BTreeMap::new();
        let mut previous: BTreeMap<Node, (Node, Vec<(Layer, Rect)>)> = BTreeMap::new();
        let mut origin: BTreeMap<Node, usize> = BTreeMap::new();
        let mut heap = BinaryHeap::new();
        for (k, (node, cost, _)) in sources.iter().enumerate() {
            if best.get(node).map_or(true, |&c| *cost < c) {
                best.insert(*node, *cost);
                origin.insert(*node, k);
                heap.push(Reverse((*cost, *node)));
            }
        }
        while let Some(Reverse((cost, node))) = heap.pop() {
            if best.get(&node).map_or(false, |&c| cost > c) {
                continue;
            }
            let source = origin[&node];
            if let Some(options) = targets.get(&node) {
                // A target of the terminal that the search started from does not count.
                let chosen = options
                    .iter()
                    .filter(|(i, _, _)| sources[source].2.as_ref().map_or(true, |(first, _)| first != i))
                    .min_by_key(|(_, c, _)| *c)
                    .cloned();
                if let Some((i, _, shapes)) = chosen {
                    // Each step carries the shapes of the edge that leads into its node.
                    let mut path = Vec::new();
                    let mut walk = node;
                    loop {
                        match previous.get(&walk) {
                            Some((prev, edge)) => {
                                path.push((walk, edge.clone()));
                                walk = *prev;
                            }
                            None => {
                                path.push((walk, Vec::new()));
                                break;
                            }
                        }
                    }
                    path.reverse();
                    return Ok((path, (i, shapes), sources[source].2.clone()));
                }
            }
            for (next, step, shapes) in self.neighbours(node) {
                if tree.contains(&next) {
                    continue;
                }
                let strap_node = next.0 == Layer::Metal1 && self.strap_level(next.2);
                if strap_node && !targets.contains_key(&next) {
                    continue;
                }
                let Some(price) = self.price(state, net, &shapes, present) else { continue };
                let total = cost + step + price + history.get(&next).copied().unwrap_or(0);
                if best.get(&next).map_or(true, |&c| total < c) {
                    best.insert(next, total);
                    origin.insert(next, source);
                    previous.insert(next, (node, shapes));
                    heap.push(Reverse((total, next)));
                }
            }
        }
        Err("no path to the remaining terminals".into())
    }

    /// Fills gaps narrower than the spacing between shapes of one net, then checks areas.
    fn finish(&self, problem: &Problem, mut state: State) -> Result<Routed, String> {
        let g = self.g;
        for (layer, space) in [(Layer::Metal1, g.m1_space), (Layer::Metal2, g.m2_space), (Layer::Poly, g.poly_space)] {
            let mut filled: BTreeSet<(usize, usize)> = BTreeSet::new();
            for round in 0.. {
                if round == 200 {
                    return Err(format!("gaps on {layer:?} keep appearing after 200 fills"));
                }
                let mut filler = None;
                'outer: for (i, a) in state.shapes.iter().enumerate() {
                    if a.layer != layer {
                        continue;
                    }
                    for (j, b) in state.shapes.iter().enumerate().skip(i + 1) {
                        if b.layer != layer || b.net != a.net || filled.contains(&(i, j)) {
                            continue;
                        }
                        let d = a.rect.distance(&b.rect);
                        if d > 0.0 && d < space as f64 {
                            let (r, q) = (a.rect, b.rect);
                            let x_overlap = r.x0.max(q.x0) < r.x1.min(q.x1);
                            let y_overlap = r.y0.max(q.y0) < r.y1.min(q.y1);
                            // A diagonal gap gets a box that reaches into both shapes.
                            let reach = if !x_overlap && !y_overlap { space / 2 } else { 0 };
                            let (x0, x1) = if x_overlap { (r.x0.max(q.x0), r.x1.min(q.x1)) } else { (r.x1.min(q.x1) - reach, r.x0.max(q.x0) + reach) };
                            let (y0, y1) = if y_overlap { (r.y0.max(q.y0), r.y1.min(q.y1)) } else { (r.y1.min(q.y1) - reach, r.y0.max(q.y0) + reach) };
                            let gap = Rect::new(x0, y0, x1, y1);
                            filled.insert((i, j));
                            let own: Vec<Rect> = state.shapes.iter().filter(|s| s.layer == layer && s.net == a.net).map(|s| s.rect).collect();
                            if covered(&gap, &own) {
                                continue;
                            }
                            filler = Some((gap, a.net.clone()));
                            break 'outer;
                        }
                    }
                }
                let Some((gap, net)) = filler else { break };
                if !self.legal(&state, &net, &[(layer, gap)]) {
                    return Err(format!("a gap in net {net} on {layer:?} cannot be filled"));
                }
                state.shapes.push(Shape { layer, rect: gap, net, fixed: false });
            }
        }

        // Minimum areas of every connected piece of metal and poly.
        for (layer, area) in [(Layer::Metal1, g.m1_area), (Layer::Metal2, g.m2_area), (Layer::Poly, g.poly_area)] {
            for piece in pieces(&state.shapes, layer) {
                let total = union_area(&piece);
                if total < area {
                    return Err(format!("a {layer:?} piece has {total} nm2, under {area}"));
                }
            }
        }

        // Via1 positions of every signal pin, clear of the cell's Metal2.
        let metal2: Vec<Rect> = state.shapes.iter().filter(|s| s.layer == Layer::Metal2).map(|s| s.rect).collect();
        let mut access = BTreeMap::new();
        for port in problem.ports.iter().filter(|p| **p != problem.power && **p != problem.ground) {
            let metal1: Vec<Rect> = state.shapes.iter().filter(|s| s.layer == Layer::Metal1 && &s.net == port).map(|s| s.rect).collect();
            let count = access_points(g, &metal1, &metal2);
            if count < MIN_ACCESS {
                return Err(format!("pin {port} keeps {count} Via1 positions clear of Metal2, fewer than {MIN_ACCESS}"));
            }
            access.insert(port.clone(), count);
        }

        state.shapes.extend(self.device_shapes(problem));

        let mut labels = BTreeMap::new();
        for label in &problem.labels {
            let column = self
                .n_columns
                .iter()
                .chain(self.p_columns.iter())
                .find(|(_, info)| &info.net == label)
                .map(|(c, _)| *c);
            let column = column.ok_or_else(|| format!("net {label} has no diffusion to label"))?;
            let row = if self.n_columns.get(&column).map_or(false, |i| &i.net == label) { Polarity::Nmos } else { Polarity::Pmos };
            let strap = self.strap(row, column);
            labels.insert(label.clone(), ((strap.x0 + strap.x1) / 2, (strap.y0 + strap.y1) / 2));
        }
        Ok(Routed { shapes: state.shapes, pins: state.pins, labels, access, metal2: self.metal2, passes: 0 })
    }
}

impl<'a> Grid<'a> {
    /// Diffusion of every finger and the contacts of every diffusion column.
    fn device_shapes(&self, problem: &Problem) -> Vec<Shape> {
        let g = self.g;
        let mut shapes = Vec::new();
        let half = g.contact / 2 + g.activ_enclosure;
        let span = |i: usize| -> (i64, i64) {
            let f = &problem.fingers[i];
            match f.polarity {
                Polarity::Nmos => (g.n_activ_bottom, g.n_activ_bottom + f.w),
                Polarity::Pmos => (g.p_activ_top - f.w, g.p_activ_top),
            }
        };
        let at = |polarity: Polarity, slot: i64| -> Option<usize> {
            (0..problem.fingers.len()).find(|&j| problem.fingers[j].polarity == polarity && self.placement.fingers[j].slot == slot)
        };
        for (i, finger) in problem.fingers.iter().enumerate() {
            let slot = self.placement.fingers[i].slot;
            let (bottom, top) = span(i);
            let mut left = self.x(2 * slot) - half;
            let mut right = self.x(2 * slot + 2) + half;

            // Where a narrower neighbour shares the diffusion, the part of this finger beyond the
            // neighbour's height stops short of the neighbour's gate by the poly-to-Activ space.
            for (side, neighbour) in [(-1i64, at(finger.polarity, slot - 1)), (1, at(finger.polarity, slot + 1))] {
                let Some(j) = neighbour else { continue };
                let (nb, nt) = span(j);
                if nt - nb >= top - bottom {
                    continue;
                }
                let gate_x = self.x(2 * (slot + side) + 1);
                let stop = g.poly_to_activ + problem.fingers[j].l / 2;
                let (inner_left, inner_right) = if side < 0 { (gate_x + stop, right) } else { (left, gate_x - stop) };
                shapes.push(Shape { layer: Layer::Activ, rect: Rect::new(inner_left, bottom, inner_right, top), net: finger.device.clone(), fixed: true });
                shapes.push(Shape { layer: Layer::Activ, rect: Rect::new(left.min(inner_left), nb, right.max(inner_right), nt), net: finger.device.clone(), fixed: true });
                if side < 0 {
                    left = inner_left;
                } else {
                    right = inner_right;
                }
            }
            shapes.push(Shape { layer: Layer::Activ, rect: Rect::new(left, bottom, right, top), net: finger.device.clone(), fixed: true });
        }
        for (row, columns) in [(Polarity::Nmos, &self.n_columns), (Polarity::Pmos, &self.p_columns)] {
            for (&column, info) in columns {
                let strap = self.strap(row, column);
                let (low, high) = contact_range(g, info);
                let (low, high) = (low.max(strap.y0 + g.m1_endcap), high.min(strap.y1 - g.m1_endcap));
                let count = (high - low - g.contact) / (g.contact + g.contact_space) + 1;
                let used = count * g.contact + (count - 1) * g.contact_space;
                let start = low + (high - low - used) / 2;
                let start = start.div_euclid(5) * 5;
                for k in 0..count {
                    let y = start + k * (g.contact + g.contact_space);
                    let x = self.x(column);
                    let rect = Rect::new(x - g.contact / 2, y, x + g.contact / 2, y + g.contact);
                    shapes.push(Shape { layer: Layer::Contact, rect, net: info.net.clone(), fixed: true });
                }
            }
        }
        shapes
    }
}

/// Via1 positions on the 5 nm grid that a pin's Metal1 encloses and whose Metal2 pad keeps its
/// spacing to the given Metal2. Both enclosures take the wide side either way, as the kit's
/// Via1 definitions do.
pub fn access_points(g: &Geometry, metal1: &[Rect], metal2: &[Rect]) -> usize {
    let Some(first) = metal1.first() else { return 0 };
    let bounds = metal1.iter().fold(*first, |b, r| Rect::new(b.x0.min(r.x0), b.y0.min(r.y0), b.x1.max(r.x1), b.y1.max(r.y1)));
    let x0 = bounds.x0.div_euclid(GRID) * GRID;
    let y0 = bounds.y0.div_euclid(GRID) * GRID;
    let nx = ((bounds.x1 - x0 + GRID - 1) / GRID) as usize;
    let ny = ((bounds.y1 - y0 + GRID - 1) / GRID) as usize;

    // Grid squares wholly inside the pin's metal, summed for box queries.
    let mut sum = vec![0i64; (nx + 1) * (ny + 1)];
    for i in 0..nx {
        for j in 0..ny {
            let cell = Rect::new(x0 + i as i64 * GRID, y0 + j as i64 * GRID, x0 + (i as i64 + 1) * GRID, y0 + (j as i64 + 1) * GRID);
            let inside = metal1.iter().any(|r| r.contains(&cell));
            sum[(i + 1) * (ny + 1) + j + 1] = inside as i64 + sum[i * (ny + 1) + j + 1] + sum[(i + 1) * (ny + 1) + j] - sum[i * (ny + 1) + j];
        }
    }
    let full = |r: &Rect| -> bool {
        if r.x0 < x0 || r.y0 < y0 || (r.x0 - x0) % GRID != 0 || (r.y0 - y0) % GRID != 0 || (r.x1 - x0) % GRID != 0 || (r.y1 - y0) % GRID != 0 {
            return false;
        }
        let (i0, j0, i1, j1) = (((r.x0 - x0) / GRID) as usize, ((r.y0 - y0) / GRID) as usize, ((r.x1 - x0) / GRID) as usize, ((r.y1 - y0) / GRID) as usize);
        if i1 > nx || j1 > ny {
            return false;
        }
        let total = sum[i1 * (ny + 1) + j1] - sum[i0 * (ny + 1) + j1] - sum[i1 * (ny + 1) + j0] + sum[i0 * (ny + 1) + j0];
        total == ((i1 - i0) * (j1 - j0)) as i64
    };

    let half = g.via / 2;
    let (m1_narrow, m1_wide) = (half + g.m1_via_enclosure, half + g.m1_via_endcap);
    let (m2_narrow, m2_wide) = (half + g.m2_via_enclosure, half + g.m2_via_endcap);
    let clear = |pad: &Rect| metal2.iter().all(|r| r.distance(pad) >= g.m2_space as f64);
    let mut count = 0;
    let mut x = x0;
    while x <= bounds.x1 {
        let mut y = y0;
        while y <= bounds.y1 {
            let enclosed = full(&Rect::around(x, y, m1_wide, m1_narrow)) || full(&Rect::around(x, y, m1_narrow, m1_wide));
            if enclosed && (clear(&Rect::around(x, y, m2_wide, m2_narrow)) || clear(&Rect::around(x, y, m2_narrow, m2_wide))) {
                count += 1;
            }
            y += GRID;
        }
        x += GRID;
    }
    count
}

/// Groups the shapes of one layer into touching pieces.
fn pieces(shapes: &[Shape], layer: Layer) -> Vec<Vec<Rect>> {
    let rects: Vec<Rect> = shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect();
    let mut group: Vec<usize> = (0..rects.len()).collect();
    fn find(group: &mut Vec<usize>, i: usize) -> usize {
        let mut i = i;
        while group[i] != i {
            group[i] = group[group[i]];
            i = group[i];
        }
        i
    }
    for i in 0..rects.len() {
        for j in i + 1..rects.len() {
            if rects[i].touches(&rects[j]) {
                let (a, b) = (find(&mut group, i), find(&mut group, j));
                group[a] = b;
            }
        }
    }
    let mut out: BTreeMap<usize, Vec<Rect>> = BTreeMap::new();
    for i in 0..rects.len() {
        let root = find(&mut group, i);
        out.entry(root).or_default().push(rects[i]);
    }
    out.into_values().collect()
}

/// True if the rectangles together cover the whole of the target.
fn covered(target: &Rect, rects: &[Rect]) -> bool {
    let clipped: Vec<Rect> = rects.iter().filter_map(|r| r.intersection(target)).collect();
    union_area(&clipped) == target.area()
}

/// Area of a union of rectangles, by coordinate compression.
pub fn union_area(rects: &[Rect]) -> i64 {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    let mut total = 0;
    for i in 0..xs.len().saturating_sub(1) {
        for j in 0..ys.len().saturating_sub(1) {
            let cell = Rect::new(xs[i], ys[j], xs[i + 1], ys[j + 1]);
            if rects.iter().any(|r| r.contains(&cell)) {
                total += cell.area();
            }
        }
    }
    total
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn distance_is_euclidean_between_corners() {
        let a = Rect::new(0, 0, 100, 100);
        assert_eq!(a.distance(&Rect::new(130, 140, 200, 200)), 50.0);
        assert_eq!(a.distance(&Rect::new(100, 0, 200, 100)), 0.0);
        assert_eq!(a.distance(&Rect::new(50, 180, 60, 200)), 80.0);
    }

    #[test]
    fn spacing_holds_at_the_rule_and_fails_just_under() {
        let a = Rect::new(0, 0, 160, 500);
        assert!(a.distance(&Rect::new(340, 0, 500, 500)) >= 180.0);
        assert!(a.distance(&Rect::new(335, 0, 500, 500)) < 180.0);
        assert!(Rect::new(340, 0, 500, 500).distance(&a) >= 180.0);
        assert!(Rect::new(335, 0, 500, 500).distance(&a) < 180.0);
    }

    #[test]
    fn coverage_needs_every_part_of_the_target() {
        let target = Rect::new(0, 0, 100, 100);
        assert!(covered(&target, &[Rect::new(0, 0, 60, 100), Rect::new(50, 0, 100, 100)]));
        assert!(!covered(&target, &[Rect::new(0, 0, 60, 100), Rect::new(65, 0, 100, 100)]));
        assert!(!covered(&target, &[]));
    }

    use crate::problem::tests::test_geometry;

    // A bar 210 nm high holds a Via1 only with the wide enclosure along it: 290 nm gives one
    // position, 295 nm two.
    #[test]
    fn access_counts_positions_along_a_bar() {
        let g = test_geometry();
        assert_eq!(access_points(&g, &[Rect::new(0, 0, 290, 210)], &[]), 1);
        assert_eq!(access_points(&g, &[Rect::new(0, 0, 295, 210)], &[]), 2);
        assert_eq!(access_points(&g, &[Rect::new(0, 0, 285, 210)], &[]), 0);
        assert_eq!(access_points(&g, &[Rect::new(0, 0, 145, 210), Rect::new(145, 0, 295, 210)], &[]), 2);
        assert_eq!(access_points(&g, &[], &[]), 0);
    }

    // The narrow side of the pad of a via at x = 150 reaches x = 250, so Metal2 from x = 460
    // clears both positions and Metal2 from x = 455 only the one at x = 145.
    #[test]
    fn access_needs_metal2_spacing_from_the_pad() {
        let g = test_geometry();
        let bar = [Rect::new(0, 0, 295, 210)];
        assert_eq!(access_points(&g, &bar, &[Rect::new(460, -500, 700, 700)]), 2);
        assert_eq!(access_points(&g, &bar, &[Rect::new(455, -500, 700, 700)]), 1);
        assert_eq!(access_points(&g, &bar, &[Rect::new(-700, -500, -160, 700), Rect::new(460, -500, 700, 700)]), 1);
        assert_eq!(access_points(&g, &bar, &[Rect::new(460, -500, 700, 700), Rect::new(-700, -500, -160, 700)]), 1);
        assert_eq!(access_points(&g, &bar, &[Rect::new(0, 0, 295, 210)]), 0);
    }

    // With the inner track at 520 nm the NMOS strap ends at 780 nm and its contacts start at
    // 830 nm, so a contact span up to 990 nm holds one and up to 985 nm none.
    #[test]
    fn strap_stops_short_only_where_a_contact_stays() {
        let g = test_geometry();
        assert_eq!(short_strap_end(&g, Polarity::Nmos, (550, 990), 520), Some(780));
        assert_eq!(short_strap_end(&g, Polarity::Nmos, (550, 985), 520), None);
        assert_eq!(short_strap_end(&g, Polarity::Pmos, (2790, 3260), 3260), Some(3000));
        assert_eq!(short_strap_end(&g, Polarity::Pmos, (2795, 3260), 3260), None);
    }

    #[test]
    fn union_area_counts_overlap_once() {
        let rects = [Rect::new(0, 0, 100, 100), Rect::new(50, 0, 150, 100)];
        assert_eq!(union_area(&rects), 15000);
        assert_eq!(union_area(&[]), 0);
    }
}
