use crate::cdl::Polarity;
use crate::problem::{Geometry, Problem};
use crate::tracks::{self, diffusion_gap, Level, NetUse, Nets, LEVELS, VIA_LEVELS};

/// Writes the placement and track problem as SMT-LIB2.
///
/// A finger sits in a slot of its row. Unflipped, its drain faces left and its source right.
/// Two fingers in neighbouring slots share their facing diffusion, so those nets must agree;
/// an empty slot is a diffusion break. Columns are half slots: contact column c of the slot
/// grid is column 2c, the gate of slot s is column 2s + 1.
///
/// The cell has six Metal1 levels. A node (level, column) holds one net, and two different nets
/// never hold neighbouring nodes of one level, so every wire keeps its Metal1 space by
/// construction. Each routed net runs along at most one stretch of each level. A jog joins two
/// neighbouring levels in one column, and a strap reaches the levels beside its row as far as
/// the nodes that its net holds. The bridge minimises `sites`, then `metal2`, then `wirelength`.
pub fn write(problem: &Problem) -> String {
    let nets = Nets::of(problem);
    let uses = tracks::net_uses(problem, &nets);
    let mut model = Model { problem, g: &problem.geometry, nets, uses, columns: 2 * problem.max_slots, risers_at: Vec::new(), metal2: Vec::new(), length: Vec::new(), out: String::new() };
    model.placement();
    model.levels_and_straps();
    model.stretches();
    model.pads();
    model.connection();
    model.pins();
    model.objectives();
    model.out
}

struct Model<'a> {
    problem: &'a Problem,
    g: &'a Geometry,
    nets: Nets,
    uses: Vec<NetUse>,
    columns: i64,
    risers_at: Vec<Vec<String>>,
    metal2: Vec<String>,
    length: Vec<String>,
    out: String,
}

/// One piece of a net's Metal1 in the connection graph: a stretch on a level, or a strap.
#[derive(Clone, PartialEq)]
enum Piece {
    Stretch(Level),
    Strap(Polarity, i64),
}

impl Piece {
    fn name(&self) -> String {
        match self {
            Piece::Stretch(level) => format!("t{}", level.index()),
            Piece::Strap(Polarity::Nmos, c) => format!("n{c}"),
            Piece::Strap(Polarity::Pmos, c) => format!("p{c}"),
        }
    }
}

fn tag(row: Polarity) -> &'static str {
    match row {
        Polarity::Nmos => "N",
        Polarity::Pmos => "P",
    }
}

impl<'a> Model<'a> {
    fn line(&mut self, text: String) {
        self.out.push_str(&text);
        self.out.push('\n');
    }

    fn row_of(&self, polarity: Polarity) -> Vec<usize> {
        (0..self.problem.fingers.len()).filter(|&i| self.problem.fingers[i].polarity == polarity).collect()
    }

    fn id(&self, net: &str) -> i64 {
        self.nets.id(self.problem, net)
    }

    fn slots_max(&self) -> i64 {
        self.problem.max_slots
    }

    /// The stretch of net n on a level covers column x, which may be a term.
    fn cover(&self, n: i64, level: Level, x: &str) -> String {
        if self.uses[(n - 1) as usize].levels().contains(&level) {
            let l = level.index();
            format!("(and u{n}_{l} (<= lo{n}_{l} {x}) (<= {x} hi{n}_{l}))")
        } else {
            "false".into()
        }
    }

    /// The jog variable of a gap in a column, where one may stand: over diffusion only in
    /// contact columns.
    fn jog(&self, gap: usize, k: i64) -> Option<String> {
        (diffusion_gap(gap).is_none() || k % 2 == 0).then(|| format!("v{gap}_{k}"))
    }

    /// Slots, sites, fingers, diffusion sharing and what each column of each row holds.
    fn placement(&mut self) {
        let (g, problem) = (self.g, self.problem);
        let slots_max = self.slots_max();
        self.line(format!("; placement and tracks of {} for domino", problem.cell));
        self.line("; objective sites metal2 wirelength".into());
        self.line("; placement-variables pos flip".into());
        self.line(format!("; lower-bound-sites {}", problem.lower_bound_sites));
        self.line(format!("; max-sites {}", g.sites_for(slots_max)));
        self.line("(set-logic QF_LIA)".into());
        for name in ["slots", "sites", "metal2", "wirelength"] {
            self.line(format!("(declare-const {name} Int)"));
        }
        self.line(format!("(assert (<= slots {slots_max}))"));

        // The program's own bound: the fuller row with its breaks, or the gate columns.
        self.line("; own lower bound".into());
        self.line(format!("(assert (>= slots {}))", problem.lower_bound_slots));
        self.line(format!("(assert (>= (* {} sites) (* {} (+ slots 1))))", g.site, g.slot_pitch));

        for i in 0..problem.fingers.len() {
            self.line(format!("(declare-const pos{i} Int)"));
            self.line(format!("(declare-const flip{i} Bool)"));
            self.line(format!("(assert (and (>= pos{i} 0) (< pos{i} slots)))"));
        }

        for polarity in [Polarity::Nmos, Polarity::Pmos] {
            let row = self.row_of(polarity);
            if row.len() > 1 {
                let names: Vec<String> = row.iter().map(|i| format!("pos{i}")).collect();
                self.line(format!("(assert (distinct {}))", names.join(" ")));
            }

            // Neighbours share diffusion only where the facing nets agree.
            for &a in &row {
                for &b in &row {
                    if a == b {
                        continue;
                    }
                    let (fa, fb) = (&problem.fingers[a], &problem.fingers[b]);
                    let mut allowed = Vec::new();
                    for flip_a in [false, true] {
                        for flip_b in [false, true] {
                            let right_a = if flip_a { &fa.drain } else { &fa.source };
                            let left_b = if flip_b { &fb.source } else { &fb.drain };
                            if right_a == left_b {
                                allowed.push(format!("(and {} {})", literal(a, flip_a), literal(b, flip_b)));
                            }
                        }
                    }
                    let condition = match allowed.len() {
                        0 => "false".to_string(),
                        4 => continue,
                        _ => format!("(or {})", allowed.join(" ")),
                    };
                    self.line(format!("(assert (=> (= pos{b} (+ pos{a} 1)) {condition}))"));
                }
            }
        }

        // Symmetry breaking: fingers of a device and interchangeable devices keep their order.
        for chain in &problem.ordered {
            for pair in chain.windows(2) {
                self.line(format!("(assert (< pos{} pos{}))", pair[0], pair[1]));
            }
        }

        // Every layout has a mirror image, which the orders above allow once the chains are
        // renumbered, so a finger in no chain stays in the left half.
        let chained: Vec<usize> = problem.ordered.iter().flatten().copied().collect();
        if let Some(i) = (0..problem.fingers.len()).find(|i| !chained.contains(i)) {
            self.line("; mirror image".into());
            self.line(format!("(assert (<= (+ (* 2 pos{i}) 1) slots))"));
        }

        // What each slot and contact column of each row holds, as net numbers (0 for nothing),
        // and the widths that the straps and pads depend on.
        for polarity in [Polarity::Nmos, Polarity::Pmos] {
            let t = tag(polarity);
            let row = self.row_of(polarity);
            let row_pad = tracks::row_pad_max_finger(g, polarity);
            let split = tracks::split_max_finger(g, polarity);
            for s in 0..slots_max {
                let mut gate = "0".to_string();
                for &i in row.iter().rev() {
                    gate = format!("(ite (= pos{i} {s}) {} {gate})", self.id(&problem.fingers[i].gate));
                }
                self.line(format!("(declare-const g{t}{s} Int)"));
                self.line(format!("(assert (= g{t}{s} {gate}))"));

                // Fingers in slots s - 1 to s + 1 wider than a pad beside them allows.
                for (name, limit) in [("rowpad", row_pad), ("split", split)] {
                    let wide: Vec<String> = row
                        .iter()
                        .filter(|&&i| problem.fingers[i].w > limit)
                        .map(|&i| format!("(and (distinct pos{i} {}) (distinct pos{i} {s}) (distinct pos{i} {}))", int(s - 1), s + 1))
                        .collect();
                    self.line(format!("(declare-const {name}{t}{s} Bool)"));
                    self.line(format!("(assert (= {name}{t}{s} {}))", all(&wide)));
                }
            }
            for c in 0..=slots_max {
                let mut net = "0".to_string();
                let (mut full, mut pin) = (Vec::new(), Vec::new());
                for &i in row.iter().rev() {
                    let f = &problem.fingers[i];
                    let (left, right) = (self.id(&f.drain), self.id(&f.source));
                    net = format!("(ite (= pos{i} {c}) (ite flip{i} {right} {left}) (ite (= pos{i} {}) (ite flip{i} {left} {right}) {net}))", int(c - 1));
                    let touches = format!("(or (= pos{i} {c}) (= pos{i} {}))", int(c - 1));
                    if !tracks::strap_stops_short(g, f) {
                        full.push(touches.clone());
                    }
                    if tracks::strap_holds_pin(g, f) {
                        pin.push(touches);
                    }
                }
                for (name, value) in [("c", net), ("full", any(&full)), ("pinstrap", any(&pin))] {
                    let sort = if name == "c" { "Int" } else { "Bool" };
                    self.line(format!("(declare-const {name}{t}{c} {sort})"));
                    self.line(format!("(assert (= {name}{t}{c} {value}))"));
                }
            }
        }
    }

    /// Nodes, jogs and the straps' reach. A wide strap that leaves its row level to another
    /// net is cut back and holds one contact above the inner track, so it must cross that track.
    fn levels_and_straps(&mut self) {
        let columns = self.columns;
        let top = self.nets.power;
        let signal = self.nets.names.len();
        for level in LEVELS {
            let l = level.index();
            for k in 0..=columns {
                self.line(format!("(declare-const o{l}_{k} Int)"));
                self.line(format!("(assert (and (>= o{l}_{k} 0) (<= o{l}_{k} {top})))"));
            }
            for k in 0..columns {
                self.line(format!("(assert (or (= o{l}_{k} 0) (= o{l}_{} 0) (= o{l}_{k} o{l}_{})))", k + 1, k + 1));
            }
        }

        // A jog holds a signal net and both nodes that it joins. Over the diffusion it stands
        // only in a column with no diffusion of that row.
        for gap in 0..LEVELS.len() - 1 {
            for k in 0..=columns {
                if let Some(v) = self.jog(gap, k) {
                    self.line(format!("(declare-const {v} Int)"));
                }
            }
        }
        for gap in 0..LEVELS.len() - 1 {
            for k in 0..=columns {
                let Some(v) = self.jog(gap, k) else { continue };
                self.line(format!("(assert (and (>= {v} 0) (<= {v} {signal})))"));
                self.line(format!("(assert (=> (distinct {v} 0) (and (= o{gap}_{k} {v}) (= o{}_{k} {v}))))", gap + 1));
                if let Some(row) = diffusion_gap(gap) {
                    self.line(format!("(assert (=> (distinct {v} 0) (= c{}{} 0)))", tag(row), k / 2));
                }
                if diffusion_gap(gap).is_none() && k < columns {
                    self.line(format!("(assert (or (= {v} 0) (= v{gap}_{} 0) (= {v} v{gap}_{})))", k + 1, k + 1));
                }
                self.length.push(format!("(ite (= {v} 0) 0 1)"));
            }
        }

        for row in [Polarity::Nmos, Polarity::Pmos] {
            let t = tag(row);
            let rail = self.nets.rail(row);
            let (inner, level) = (Level::inner(row).index(), Level::row(row).index());
            for c in 0..=self.slots_max() {
                let k = 2 * c;
                self.line(format!(
                    "(assert (=> (and (distinct c{t}{c} 0) (or (= c{t}{c} {rail}) full{t}{c} (distinct o{level}_{k} c{t}{c}))) (= o{inner}_{k} c{t}{c})))"
                ));
            }
        }
    }

    /// Stretches on the levels that each routed net may use.
    fn stretches(&mut self) {
        let columns = self.columns;
        for index in 0..self.uses.len() {
            let use_ = self.uses[index].clone();
            let n = index as i64 + 1;
            if use_.stack_node() || !use_.routed() {
                continue;
            }
            self.line(format!("; stretches of {}", self.nets.names[index]));
            let levels = use_.levels();
            for &level in &levels {
                let l = level.index();
                self.line(format!("(declare-const u{n}_{l} Bool)"));
                self.line(format!("(declare-const lo{n}_{l} Int)"));
                self.line(format!("(declare-const hi{n}_{l} Int)"));
                self.line(format!("(assert (=> u{n}_{l} (and (<= 0 lo{n}_{l}) (<= lo{n}_{l} hi{n}_{l}) (<= hi{n}_{l} (* 2 slots)))))"));
                self.line(format!("(assert (=> (not u{n}_{l}) (and (= lo{n}_{l} 0) (= hi{n}_{l} 0))))"));
                for k in 0..=columns {
                    let cover = self.cover(n, level, &k.to_string());
                    self.line(format!("(assert (=> {cover} (= o{l}_{k} {n})))"));
                }
                self.length.push(format!("(- hi{n}_{l} lo{n}_{l})"));

                // A stretch of one node is under the Metal1 area rule unless a jog or a strap
                // joins it there.
                let mut joined = Vec::new();
                for k in 0..=columns {
                    let mut here = Vec::new();
                    for gap in [l.checked_sub(1), level.gap_above()].into_iter().flatten() {
                        if let Some(v) = self.jog(gap, k) {
                            here.push(format!("(= {v} {n})"));
                        }
                    }
                    for (piece, condition) in self.pieces_at(n, level, k) {
                        if let Piece::Strap(..) = piece {
                            here.push(condition);
                        }
                    }
                    if !here.is_empty() {
                        joined.push(format!("(and (= lo{n}_{l} {k}) {})", any(&here)));
                    }
                }
                self.line(format!("(assert (=> (and u{n}_{l} (= lo{n}_{l} hi{n}_{l})) {}))", any(&joined)));
            }
            let used: Vec<String> = levels.iter().map(|level| format!("u{n}_{}", level.index())).collect();
            self.line(format!("(assert (or {}))", used.join(" ")));
        }
    }

    /// Gate pads. Each gate has a pad on a level that its net's stretch covers: an NMOS gate on
    /// its row level or a channel level, a PMOS gate likewise. A pad on a row level needs narrow
    /// fingers around it. Two gates of one net in a column share a pad; two of different nets
    /// sit apart, on the channel levels only with one pad moved toward its row.
    fn pads(&mut self) {
        let problem = self.problem;
        for (i, f) in problem.fingers.iter().enumerate() {
            let n = self.id(&f.gate);
            let levels = match f.polarity {
                Polarity::Nmos => [Level::NmosRow, Level::Lower, Level::Upper],
                Polarity::Pmos => [Level::Lower, Level::Upper, Level::PmosRow],
            };
            let x = format!("(+ (* 2 pos{i}) 1)");
            self.line(format!("(declare-const pad{i} Int)"));
            let choices: Vec<String> = levels.iter().map(|level| format!("(= pad{i} {})", level.index())).collect();
            self.line(format!("(assert {})", any(&choices)));
            for level in levels {
                let cover = self.cover(n, level, &x);
                self.line(format!("(assert (=> (= pad{i} {}) {cover}))", level.index()));
            }
        }

        for s in 0..self.slots_max() {
            let k = 2 * s + 1;
            for row in [Polarity::Nmos, Polarity::Pmos] {
                let t = tag(row);
                self.line(format!("(declare-const pad{t}{s} Int)"));
                for i in self.row_of(row) {
                    self.line(format!("(assert (=> (= pos{i} {s}) (= pad{t}{s} pad{i})))"));
                }
                let level = Level::row(row).index();
                self.line(format!("(assert (=> (and (distinct g{t}{s} 0) (= pad{t}{s} {level})) rowpad{t}{s}))"));
            }

            let (lower, upper) = (Level::Lower.index(), Level::Upper.index());
            let clear = |level: Level| -> String {
                let l = level.index();
                let nodes: Vec<String> = [k - 1, k, k + 1].iter().map(|j| format!("(= o{l}_{j} 0)")).collect();
                all(&nodes)
            };
            let moved_p = format!("(and splitP{s} {})", clear(Level::PmosRow));
            let moved_n = format!("(and splitN{s} {})", clear(Level::NmosRow));
            self.line(format!(
                "(assert (=> (and (distinct gN{s} 0) (distinct gP{s} 0)) (ite (= gN{s} gP{s}) (= padN{s} padP{s}) (and (<= padN{s} {lower}) (>= padP{s} {upper}) (=> (and (= padN{s} {lower}) (= padP{s} {upper})) (or {moved_p} {moved_n}))))))"
            ));
        }
    }

    /// Pieces of a net's Metal1 at a node, each with the condition that it is there.
    fn pieces_at(&self, n: i64, level: Level, k: i64) -> Vec<(Piece, String)> {
        let use_ = &self.uses[(n - 1) as usize];
        let l = level.index();
        let mut pieces = Vec::new();
        if use_.levels().contains(&level) {
            pieces.push((Piece::Stretch(level), self.cover(n, level, &k.to_string())));
        }
        if k % 2 == 0 {
            for row in [Polarity::Nmos, Polarity::Pmos] {
                if use_.diffusion(row) && (level == Level::inner(row) || level == Level::row(row)) {
                    pieces.push((Piece::Strap(row, k / 2), format!("(and (= c{}{} {n}) (= o{l}_{k} {n}))", tag(row), k / 2)));
                }
            }
        }
        pieces
    }

    /// Stretches, risers and the connection of every routed net, then the reasons for which a
    /// node may hold a net.
    fn connection(&mut self) {
        let columns = self.columns;
        let problem = self.problem;
        let mut risers_at: Vec<Vec<String>> = vec![Vec::new(); (columns + 1) as usize];
        let mut riser_ends: Vec<(i64, Level, i64, String)> = Vec::new();
        for index in 0..self.uses.len() {
            let use_ = self.uses[index].clone();
            let n = index as i64 + 1;
            let name = self.nets.names[index].clone();
            if use_.stack_node() {
                let ends: Vec<String> = problem
                    .fingers
                    .iter()
                    .enumerate()
                    .flat_map(|(i, f)| {
                        let mut ends = Vec::new();
                        if f.drain == name {
                            ends.push(format!("(ite flip{i} (+ (* 2 pos{i}) 2) (* 2 pos{i}))"));
                        }
                        if f.source == name {
                            ends.push(format!("(ite flip{i} (* 2 pos{i}) (+ (* 2 pos{i}) 2))"));
                        }
                        ends
                    })
                    .collect();
                self.line(format!("; net {name}, shared diffusion only"));
                self.line(format!("(assert (= {} {}))", ends[0], ends[1]));
                continue;
            }
            if !use_.routed() {
                continue;
            }
            self.line(format!("; net {name}"));

            let levels = use_.levels();
            // A jog ends on a piece of its net at each end, or goes on through the next gap.
            for gap in 0..LEVELS.len() - 1 {
                for k in 0..=columns {
                    let Some(v) = self.jog(gap, k) else { continue };
                    let mut ends = Vec::new();
                    for (level, next) in [(LEVELS[gap], gap.checked_sub(1)), (LEVELS[gap + 1], Some(gap + 1).filter(|&g| g < LEVELS.len() - 1))] {
                        let mut reasons: Vec<String> = self.pieces_at(n, level, k).into_iter().map(|(_, condition)| condition).collect();
                        if let Some(other) = next.and_then(|g| self.jog(g, k)) {
                            reasons.push(format!("(= {other} {n})"));
                        }
                        ends.push(any(&reasons));
                    }
                    self.line(format!("(assert (=> (= {v} {n}) (and {})))", ends.join(" ")));
                }
            }

            // Edges of the net's connection graph: two pieces and the condition that joins them.
            let mut edges: Vec<(Piece, Piece, String)> = Vec::new();
            for k in 0..=columns {
                let here: Vec<Vec<(Piece, String)>> = LEVELS.iter().map(|&level| self.pieces_at(n, level, k)).collect();

                // Pieces that meet at one node.
                for pieces in &here {
                    for (a, (pa, ca)) in pieces.iter().enumerate() {
                        for (pb, cb) in &pieces[a + 1..] {
                            edges.push((pa.clone(), pb.clone(), format!("(and {ca} {cb})")));
                        }
                    }
                }

                // Pieces on two levels joined by jogs in every gap between them.
                for low in 0..LEVELS.len() {
                    let mut chain = Vec::new();
                    for high in low + 1..LEVELS.len() {
                        let Some(v) = self.jog(high - 1, k) else { break };
                        chain.push(format!("(= {v} {n})"));
                        for (pa, ca) in &here[low] {
                            for (pb, cb) in &here[high] {
                                if pa != pb {
                                    edges.push((pa.clone(), pb.clone(), format!("(and {ca} {cb} {})", chain.join(" "))));
                                }
                            }
                        }
                    }
                }

                // Metal2 risers between via levels that no jog joins directly.
                for (a, &low) in VIA_LEVELS.iter().enumerate() {
                    for &high in VIA_LEVELS.iter().skip(a + 2) {
                        let (ends_low, ends_high) = (&here[low.index()], &here[high.index()]);
                        if ends_low.is_empty() || ends_high.is_empty() {
                            continue;
                        }
                        let var = format!("r{n}_{}_{}_{k}", low.index(), high.index());
                        self.line(format!("(declare-const {var} Bool)"));
                        self.line(format!("(assert (=> {var} (and {} {})))", any(&ends_low.iter().map(|(_, c)| c.clone()).collect::<Vec<_>>()), any(&ends_high.iter().map(|(_, c)| c.clone()).collect::<Vec<_>>())));
                        self.metal2.push(format!("(ite {var} 1 0)"));
                        risers_at[k as usize].push(var.clone());
                        riser_ends.push((n, low, k, var.clone()));
                        riser_ends.push((n, high, k, var.clone()));
                        for (pa, ca) in ends_low {
                            for (pb, cb) in ends_high {
                                if pa != pb {
                                    edges.push((pa.clone(), pb.clone(), format!("(and {var} {ca} {cb})")));
                                }
                            }
                        }
                    }
                }
            }

            // Connection: every used stretch and every strap of the net reaches the root, the
            // first used stretch in the order lower, upper, NMOS row, PMOS row, NMOS inner, PMOS
            // inner, through parents of smaller depth.
            let order: Vec<Level> = [Level::Lower, Level::Upper, Level::NmosRow, Level::PmosRow, Level::NmosInner, Level::PmosInner]
                .into_iter()
                .filter(|l| levels.contains(l))
                .collect();
            let mut nodes: Vec<(Piece, String)> = Vec::new();
            let mut roots = Vec::new();
            for (position, level) in order.iter().enumerate() {
                let l = level.index();
                let earlier: Vec<String> = order[..position].iter().map(|e| format!("u{n}_{}", e.index())).collect();
                roots.push(format!("(assert (=> (and u{n}_{l} (not {})) (= d{n}_t{l} 0)))", any(&earlier)));
                let active = if position == 0 { "false".to_string() } else { format!("(and u{n}_{l} {})", any(&earlier)) };
                nodes.push((Piece::Stretch(*level), active));
            }
            for row in [Polarity::Nmos, Polarity::Pmos] {
                if use_.diffusion(row) {
                    for c in 0..=self.slots_max() {
                        nodes.push((Piece::Strap(row, c), format!("(= c{}{c} {n})", tag(row))));
                    }
                }
            }
            let depth_limit = nodes.len() as i64;
            for (piece, _) in &nodes {
                let name = piece.name();
                self.line(format!("(declare-const d{n}_{name} Int)"));
                self.line(format!("(assert (and (>= d{n}_{name} 0) (<= d{n}_{name} {depth_limit})))"));
            }
            for root in roots {
                self.line(root);
            }
            for (piece, active) in &nodes {
                let name = piece.name();
                let parents: Vec<String> = edges
                    .iter()
                    .filter_map(|(a, b, condition)| {
                        let other = if a == piece { b } else if b == piece { a } else { return None };
                        Some(format!("(and {condition} (< d{n}_{} d{n}_{name}))", other.name()))
                    })
                    .collect();
                self.line(format!("(assert (=> {active} (and (>= d{n}_{name} 1) {})))", any(&parents)));
            }
        }

        // Risers keep the Metal2 pitch: one in any two neighbouring columns.
        for k in 0..risers_at.len() {
            let end = (k + 2).min(risers_at.len());
            let terms: Vec<String> = risers_at[k..end].iter().flatten().map(|v| format!("(ite {v} 1 0)")).collect();
            if terms.len() > 1 {
                self.line(format!("(assert (<= (+ {}) 1))", terms.join(" ")));
            }
        }
        self.risers_at = risers_at;

        // A node holds a net only for a reason: a stretch over it, a strap that reaches it, a
        // jog or a riser that ends on it. Nodes held for no reason would only multiply the
        // solver's search.
        for level in LEVELS {
            let l = level.index();
            for k in 0..=columns {
                let mut candidates: Vec<(i64, String)> = Vec::new();
                if k % 2 == 0 {
                    for row in [Polarity::Nmos, Polarity::Pmos] {
                        if level == Level::inner(row) || level == Level::row(row) {
                            let rail = self.nets.rail(row);
                            candidates.push((rail, format!("(= c{}{} {rail})", tag(row), k / 2)));
                        }
                    }
                }
                for index in 0..self.uses.len() {
                    let use_ = &self.uses[index];
                    let n = index as i64 + 1;

                    // The diffusion shared inside a series stack still has its strap, which
                    // carries its contacts and the plan's label.
                    if use_.stack_node() {
                        if k % 2 == 0 {
                            for row in [Polarity::Nmos, Polarity::Pmos] {
                                if use_.diffusion(row) && (level == Level::inner(row) || level == Level::row(row)) {
                                    candidates.push((n, format!("(= c{}{} {n})", tag(row), k / 2)));
                                }
                            }
                        }
                        continue;
                    }
                    if !use_.routed() {
                        continue;
                    }
                    let mut reasons: Vec<String> = self.pieces_at(n, level, k).into_iter().map(|(piece, condition)| match piece {
                        Piece::Stretch(_) => condition,
                        Piece::Strap(row, c) => format!("(= c{}{c} {n})", tag(row)),
                    }).collect();
                    for gap in [l.checked_sub(1), level.gap_above()].into_iter().flatten() {
                        if let Some(v) = self.jog(gap, k) {
                            reasons.push(format!("(= {v} {n})"));
                        }
                    }
                    for (m, end, column, var) in &riser_ends {
                        if *m == n && *end == level && *column == k {
                            reasons.push(var.clone());
                        }
                    }
                    if !reasons.is_empty() {
                        candidates.push((n, any(&reasons)));
                    }
                }
                let mut domain = vec![format!("(= o{l}_{k} 0)")];
                for (n, reason) in candidates {
                    domain.push(format!("(= o{l}_{k} {n})"));
                    self.line(format!("(assert (=> (= o{l}_{k} {n}) {reason}))"));
                }
                self.line(format!("(assert {})", any(&domain)));
            }
        }
    }

    /// True where no riser stands in columns first to last.
    fn no_riser(&self, first: i64, last: i64) -> String {
        let vars: Vec<String> = (first.max(0)..=last.min(self.columns)).flat_map(|k| self.risers_at[k as usize].iter().map(|v| format!("(not {v})"))).collect();
        all(&vars)
    }

    /// A pin is any of its net's Metal1. The router needs two Via1 positions on it, which a
    /// stretch of a via level one column long, a jog or a strap of a wide enough finger holds,
    /// with no riser near enough for its Metal2 to close them: a Via1 pad lengthened along
    /// Metal2 keeps the Metal2 space to a riser two columns away, but not to one in the next.
    fn pins(&mut self) {
        let mut ports = Vec::new();
        for index in 0..self.uses.len() {
            let use_ = self.uses[index].clone();
            if !use_.port || !use_.routed() {
                continue;
            }
            let n = index as i64 + 1;
            // Each way to hold two Via1 positions, with the columns from the first to the last:
            // a stretch of a via level, a jog or a strap.
            let mut holds: Vec<(String, i64, i64)> = Vec::new();
            for level in VIA_LEVELS {
                if use_.levels().contains(&level) {
                    let l = level.index();
                    for j in 0..self.columns {
                        holds.push((format!("(and u{n}_{l} (<= lo{n}_{l} {j}) (< {j} hi{n}_{l}) {})", self.no_riser(j - 1, j + 2)), j, j + 1));
                    }
                }
            }
            for k in 0..=self.columns {
                let mut here = Vec::new();
                for gap in 0..LEVELS.len() - 1 {
                    if let Some(v) = self.jog(gap, k) {
                        here.push(format!("(= {v} {n})"));
                    }
                }
                if k % 2 == 0 {
                    for row in [Polarity::Nmos, Polarity::Pmos] {
                        if use_.diffusion(row) {
                            let (t, level, c) = (tag(row), Level::row(row).index(), k / 2);
                            here.push(format!("(and (= c{t}{c} {n}) (or pinstrap{t}{c} (= o{level}_{k} {n})))"));
                        }
                    }
                }
                holds.push((format!("(and {} {})", any(&here), self.no_riser(k - 1, k + 1)), k, k));
            }

            // The pin claims its access columns and the one after, which no other pin may claim.
            for j in 0..=self.columns + 1 {
                self.line(format!("(declare-const claim{n}_{j} Bool)"));
            }
            let choices: Vec<String> = holds
                .iter()
                .map(|(condition, first, last)| {
                    let claims: Vec<String> = (*first..=last + 1).map(|j| format!("claim{n}_{j}")).collect();
                    format!("(and {condition} {})", claims.join(" "))
                })
                .collect();
            self.line(format!("; pin {}", self.nets.names[index]));
            self.line(format!("(assert {})", any(&choices)));
            ports.push(n);
        }

        // The router's vias on two pins must keep the Metal2 space with their pads lengthened to
        // the area rule, which two columns between their access points give.
        for j in 0..=self.columns + 1 {
            for (a, &n) in ports.iter().enumerate() {
                for &m in &ports[a + 1..] {
                    self.line(format!("(assert (not (and claim{n}_{j} claim{m}_{j})))"));
                }
            }
        }
    }

    fn objectives(&mut self) {
        // A cell with spare slots could shift everything sideways by a slot. Something sits in
        // the first two columns and in the last two, which leaves one layout of each shape and
        // fixes slots to the columns in use.
        let mut first = Vec::new();
        let mut last = Vec::new();
        for i in 0..self.problem.fingers.len() {
            first.push(format!("(= pos{i} 0)"));
            last.push(format!("(= pos{i} (- slots 1))"));
        }
        for (index, use_) in self.uses.iter().enumerate() {
            if use_.routed() && !use_.stack_node() {
                let n = index + 1;
                for level in use_.levels() {
                    let l = level.index();
                    first.push(format!("(and u{n}_{l} (<= lo{n}_{l} 1))"));
                    last.push(format!("(and u{n}_{l} (>= hi{n}_{l} (- (* 2 slots) 1)))"));
                }
            }
        }
        let (first, last) = (any(&first), any(&last));
        self.line(format!("(assert {first})"));
        self.line(format!("(assert {last})"));

        // Nothing beyond the cell's columns.
        for level in LEVELS {
            let l = level.index();
            for k in 0..=self.columns {
                self.line(format!("(assert (=> (> {k} (* 2 slots)) (= o{l}_{k} 0)))"));
            }
        }

        let metal2 = sum(&self.metal2);
        let length = sum(&self.length);
        self.line(format!("(assert (= metal2 {metal2}))"));
        self.line(format!("(assert (= wirelength {length}))"));
    }
}

/// An integer in SMT-LIB2 form, where a negative value is written as a negation.
fn int(value: i64) -> String {
    if value < 0 {
        format!("(- {})", -value)
    } else {
        value.to_string()
    }
}

fn literal(finger: usize, flipped: bool) -> String {
    if flipped {
        format!("flip{finger}")
    } else {
        format!("(not flip{finger})")
    }
}

fn any(terms: &[String]) -> String {
    match terms.len() {
        0 => "false".into(),
        1 => terms[0].clone(),
        _ => format!("(or {})", terms.join(" ")),
    }
}

fn all(terms: &[String]) -> String {
    match terms.len() {
        0 => "true".into(),
        1 => terms[0].clone(),
        _ => format!("(and {})", terms.join(" ")),
    }
}

fn sum(terms: &[String]) -> String {
    match terms.len() {
        0 => "0".into(),
        _ => format!("(+ 0 {})", terms.join(" ")),
    }
}
