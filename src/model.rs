
use crate::cdl::Polarity;
use crate::problem::Problem;
use crate::tracks::{self, Level, NetUse, Nets, Site, LEVELS};

/// Writes the placement and track problem as SMT-LIB2.
///
/// A finger sits in a slot of its row. Unflipped, its drain faces left and its source right.
/// Two fingers in neighbouring slots share their facing diffusion, so those nets must agree;
/// an empty slot is a diffusion break. Columns are half slots: contact column c of the slot
/// grid is column 2c, the gate of slot s is column 2s + 1.
///
/// Each routed net runs along at most one stretch of each level, from column lo to column hi.
/// A node (column, level) holds one net, and two different nets never hold neighbouring nodes
/// of one level, so every wire keeps its Metal1 space by construction. The bridge minimises
/// `sites`, then `metal2`, then `wirelength`.
pub fn write(problem: &Problem) -> String {
    let mut out = String::new();
    let g = &problem.geometry;
    let nets = Nets::of(problem);
    let uses = tracks::net_uses(problem, &nets);
    let slots_max = problem.max_slots;
    let columns = 2 * slots_max;
    let mut line = |text: String| {
        out.push_str(&text);
        out.push('\n');
    };

    line(format!("; placement and tracks of {} for domino", problem.cell));
    line("; objective sites metal2 wirelength".into());
    line("; placement-variables pos flip".into());
    line(format!("; lower-bound-sites {}", problem.lower_bound_sites));
    line(format!("; max-sites {}", g.sites_for(slots_max)));
    line("(set-logic QF_LIA)".into());
    for name in ["slots", "sites", "metal2", "wirelength"] {
        line(format!("(declare-const {name} Int)"));
    }
    line(format!("(assert (<= slots {slots_max}))"));

    // The program's own bound: the fuller row with its breaks, or the gate columns.
    line("; own lower bound".into());
    line(format!("(assert (>= slots {}))", problem.lower_bound_slots));
    line(format!("(assert (>= (* {} sites) (* {} (+ slots 1))))", g.site, g.slot_pitch));

    // Draw centres the slots in the cell on the 5 nm grid, so origin = 5 floor((W - slots p) / 10).
    let (half, track) = (g.slot_pitch / 2, g.metal2_pitch);
    line("(declare-const origin Int)".into());
    line("(declare-const origin_steps Int)".into());
    line("(assert (= origin (* 5 origin_steps)))".into());
    line(format!("(assert (<= (* 10 origin_steps) (- (* {} sites) (* {} slots))))", g.site, g.slot_pitch));
    line(format!("(assert (< (- (* {} sites) (* {} slots)) (+ (* 10 origin_steps) 10)))", g.site, g.slot_pitch));

    for i in 0..problem.fingers.len() {
        line(format!("(declare-const pos{i} Int)"));
        line(format!("(declare-const flip{i} Bool)"));
        line(format!("(assert (and (>= pos{i} 0) (< pos{i} slots)))"));
    }

    let row_of = |polarity: Polarity| -> Vec<usize> { (0..problem.fingers.len()).filter(|&i| problem.fingers[i].polarity == polarity).collect() };
    let id = |net: &str| nets.id(problem, net);
    let left = |i: usize| {
        let f = &problem.fingers[i];
        format!("(ite flip{i} {} {})", id(&f.source), id(&f.drain))
    };
    let right = |i: usize| {
        let f = &problem.fingers[i];
        format!("(ite flip{i} {} {})", id(&f.drain), id(&f.source))
    };

    for polarity in [Polarity::Nmos, Polarity::Pmos] {
        let row = row_of(polarity);
        if row.len() > 1 {
            let names: Vec<String> = row.iter().map(|i| format!("pos{i}")).collect();
            line(format!("(assert (distinct {}))", names.join(" ")));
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
                line(format!("(assert (=> (= pos{b} (+ pos{a} 1)) {condition}))"));
            }
        }
    }

    // Symmetry breaking: fingers of a device and interchangeable devices keep their order.
    for chain in &problem.ordered {
        for pair in chain.windows(2) {
            line(format!("(assert (< pos{} pos{}))", pair[0], pair[1]));
        }
    }

    // What each slot and contact column of each row holds, as net numbers (0 for nothing).
    for (polarity, tag) in [(Polarity::Nmos, "N"), (Polarity::Pmos, "P")] {
        let row = row_of(polarity);
        for s in 0..slots_max {
            let mut gate = "0".to_string();
            for &i in row.iter().rev() {
                gate = format!("(ite (= pos{i} {s}) {} {gate})", id(&problem.fingers[i].gate));
            }
            line(format!("(declare-const g{tag}{s} Int)"));
            line(format!("(assert (= g{tag}{s} {gate}))"));
        }
        for c in 0..=slots_max {
            let mut net = "0".to_string();
            let mut full = Vec::new();
            let mut via = Vec::new();
            for &i in row.iter().rev() {
                net = format!("(ite (= pos{i} {c}) {} (ite (= pos{i} {}) {} {net}))", left(i), int(c - 1), right(i));
                let touches = format!("(or (= pos{i} {c}) (= pos{i} {}))", int(c - 1));
                let f = &problem.fingers[i];
                if !tracks::strap_stops_short(g, f) {
                    full.push(touches.clone());
                }
                if tracks::strap_holds_via(g, f, false) {
                    via.push(touches);
                } else if tracks::strap_holds_via(g, f, true) {
                    via.push(format!("(and full{tag}{c} {touches})"));
                }
            }
            line(format!("(declare-const c{tag}{c} Int)"));
            line(format!("(assert (= c{tag}{c} {net}))"));
            line(format!("(declare-const full{tag}{c} Bool)"));
            line(format!("(assert (= full{tag}{c} {}))", any(&full)));
            line(format!("(declare-const via{tag}{c} Bool)"));
            line(format!("(assert (= via{tag}{c} {}))", any(&via)));
        }
    }

    // Split gate columns: the fingers around the moved pad must be narrow on one side.
    for s in 0..slots_max {
        line(format!("(declare-const split{s} Bool)"));
        line(format!("(assert (= split{s} (and (distinct gN{s} 0) (distinct gP{s} 0) (distinct gN{s} gP{s}))))"));
        let mut sides = Vec::new();
        for polarity in [Polarity::Nmos, Polarity::Pmos] {
            let limit = tracks::split_max_finger(g, polarity);
            let wide: Vec<String> = row_of(polarity)
                .into_iter()
                .filter(|&i| problem.fingers[i].w > limit)
                .map(|i| format!("(and (distinct pos{i} {}) (distinct pos{i} {s}) (distinct pos{i} {}))", int(s - 1), s + 1))
                .collect();
            sides.push(all(&wide));
        }
        line(format!("(assert (=> split{s} (or {})))", sides.join(" ")));
    }
    for i in 0..problem.fingers.len() {
        line(format!("(declare-const split_at{i} Bool)"));
        for s in 0..slots_max {
            line(format!("(assert (=> (= pos{i} {s}) (= split_at{i} split{s})))"));
        }
    }

    // Occupancy of every node, and the space between nets on each level.
    for level in LEVELS {
        let l = level.index();
        for k in 0..=columns {
            line(format!("(declare-const o{l}_{k} Int)"));
            line(format!("(assert (and (>= o{l}_{k} 0) (<= o{l}_{k} {})))", nets.power));
        }
        for k in 0..columns {
            line(format!("(assert (or (= o{l}_{k} 0) (= o{l}_{} 0) (= o{l}_{k} o{l}_{})))", k + 1, k + 1));
        }
    }

    // Rail straps and straps too short to stop before the inner track cross that track.
    for (tag, rail, level) in [("N", nets.ground, Level::NmosInner), ("P", nets.power, Level::PmosInner)] {
        let l = level.index();
        for c in 0..=slots_max {
            let k = 2 * c;
            line(format!("(assert (=> (= c{tag}{c} {rail}) (= o{l}_{k} {rail})))"));
            line(format!("(assert (=> (and full{tag}{c} (distinct c{tag}{c} 0)) (= o{l}_{k} c{tag}{c})))"));
        }
    }

    let cover = |n: i64, use_: &NetUse, level: Level, x: &str| -> String {
        if use_.levels().contains(&level) {
            let l = level.index();
            format!("(and u{n}_{l} (<= lo{n}_{l} {x}) (<= {x} hi{n}_{l}))")
        } else {
            "false".into()
        }
    };
    let mut metal2_terms = Vec::new();
    let mut risers_at: Vec<Vec<String>> = vec![Vec::new(); (columns + 1) as usize];
    let mut span_terms = Vec::new();
    for (index, use_) in uses.iter().enumerate() {
        let n = index as i64 + 1;
        let name = &nets.names[index];
        if use_.stack_node() {
            let ends: Vec<String> = problem
                .fingers
                .iter()
                .enumerate()
                .flat_map(|(i, f)| {
                    let mut ends = Vec::new();
                    if f.drain == *name {
                        ends.push(format!("(ite flip{i} (+ (* 2 pos{i}) 2) (* 2 pos{i}))"));
                    }
                    if f.source == *name {
                        ends.push(format!("(ite flip{i} (* 2 pos{i}) (+ (* 2 pos{i}) 2))"));
                    }
                    ends
                })
                .collect();
            line(format!("; net {name}, shared diffusion only"));
            line(format!("(assert (= {} {}))", ends[0], ends[1]));
            continue;
        }
        if !use_.routed() {
            continue;
        }
        line(format!("; net {name}"));

        // Stretches on the levels that the net may use.
        let levels = use_.levels();
        for &level in &levels {
            let l = level.index();
            line(format!("(declare-const u{n}_{l} Bool)"));
            line(format!("(declare-const lo{n}_{l} Int)"));
            line(format!("(declare-const hi{n}_{l} Int)"));
            line(format!("(assert (=> u{n}_{l} (and (<= 0 lo{n}_{l}) (<= lo{n}_{l} hi{n}_{l}) (<= hi{n}_{l} (* 2 slots)))))"));
            line(format!("(assert (=> (not u{n}_{l}) (and (= lo{n}_{l} 0) (= hi{n}_{l} 0))))"));
            for k in 0..=columns {
                line(format!("(assert (=> {} (= o{l}_{k} {n})))", cover(n, use_, level, &k.to_string())));
            }
            span_terms.push(format!("(- hi{n}_{l} lo{n}_{l})"));
        }
        let used: Vec<String> = levels.iter().map(|level| format!("u{n}_{}", level.index())).collect();
        line(format!("(assert (or {}))", used.join(" ")));

        // A pin is a stretch of a channel level at least one column long, which holds a row
        // of Via1 positions, and one of them lies on a Metal2 track, numbered access.
        if use_.port {
            let (lower, upper) = (Level::Lower.index(), Level::Upper.index());
            line(format!("(declare-const pin{n} Bool)"));
            line(format!("(declare-const access{n} Int)"));
            line(format!(
                "(assert (ite pin{n} (and u{n}_{lower} (>= (- hi{n}_{lower} lo{n}_{lower}) 1)) (and u{n}_{upper} (>= (- hi{n}_{upper} lo{n}_{upper}) 1))))"
            ));
            line(format!(
                "(assert (and (<= (+ origin (* {half} (ite pin{n} lo{n}_{lower} lo{n}_{upper}))) (* {track} access{n})) (<= (* {track} access{n}) (+ origin (* {half} (ite pin{n} hi{n}_{lower} hi{n}_{upper}))))))"
            ));
        }

        // Gates reach a pad on either channel level, except in a split column.
        for &i in &use_.gates {
            let x = format!("(+ (* 2 pos{i}) 1)");
            let (own, other) = match problem.fingers[i].polarity {
                Polarity::Nmos => (Level::Lower, Level::Upper),
                Polarity::Pmos => (Level::Upper, Level::Lower),
            };
            line(format!("(assert (or {} (and {} (not split_at{i}))))", cover(n, use_, own, &x), cover(n, use_, other, &x)));
        }

        // Where a riser of this net may land in column k, as a condition.
        let site = |place: Site, k: i64| -> Option<String> {
            match place {
                Site::Track(level) if levels.contains(&level) => {
                    let reach = cover(n, use_, level, &k.to_string());
                    match level {
                        // A via bump on an inner track comes within the Metal1 space of a
                        // strap that stops short above it, so only a column without another
                        // net's diffusion takes one.
                        Level::NmosInner if k % 2 == 0 => Some(format!("(and {reach} (or (= cN{} 0) (= cN{} {n})))", k / 2, k / 2)),
                        Level::PmosInner if k % 2 == 0 => Some(format!("(and {reach} (or (= cP{} 0) (= cP{} {n})))", k / 2, k / 2)),
                        Level::NmosInner | Level::PmosInner => None,
                        _ => Some(reach),
                    }
                }
                Site::Strap(row) if use_.diffusion(row) && k % 2 == 0 => {
                    let tag = if row == Polarity::Nmos { "N" } else { "P" };
                    Some(format!("(and (= c{tag}{} {n}) via{tag}{})", k / 2, k / 2))
                }
                _ => None,
            }
        };
        let node = |place: Site, k: i64| -> String {
            match place {
                Site::Track(level) => format!("t{}", level.index()),
                Site::Strap(Polarity::Nmos) => format!("n{}", k / 2),
                Site::Strap(Polarity::Pmos) => format!("p{}", k / 2),
            }
        };

        // Edges of the net's connection graph: a node pair and the condition that joins them.
        let mut edges: Vec<(String, String, String)> = Vec::new();

        // Metal2 risers.
        for (low, high) in tracks::riser_pairs() {
            for k in 0..=columns {
                let (Some(a), Some(b)) = (site(low, k), site(high, k)) else { continue };
                let var = format!("r{n}_{}{}_{k}", low.tag(), high.tag());
                line(format!("(declare-const {var} Bool)"));
                line(format!("(assert (=> {var} (and {a} {b})))"));
                metal2_terms.push(format!("(ite {var} 1 0)"));
                risers_at[k as usize].push(var.clone());
                edges.push((node(low, k), node(high, k), var));
            }
        }

        // The two channel levels meet where their stretches overlap.
        let (lower, upper) = (Level::Lower.index(), Level::Upper.index());
        edges.push((
            format!("t{lower}"),
            format!("t{upper}"),
            format!("(and u{n}_{lower} u{n}_{upper} (<= lo{n}_{lower} hi{n}_{upper}) (<= lo{n}_{upper} hi{n}_{lower}))"),
        ));

        // Straps reach the inner track, the near level, or the far level by a Metal1 climb
        // through the near level.
        for row in [Polarity::Nmos, Polarity::Pmos] {
            if !use_.diffusion(row) {
                continue;
            }
            let tag = if row == Polarity::Nmos { "N" } else { "P" };
            for c in 0..=slots_max {
                let k = 2 * c;
                let on = format!("(= c{tag}{c} {n})");
                for level in [Level::inner(row), Level::near(row), Level::far(row)] {
                    let reach = cover(n, use_, level, &k.to_string());
                    let condition = if level == Level::far(row) {
                        format!("(and {on} {reach} (= o{}_{k} {n}))", Level::near(row).index())
                    } else {
                        format!("(and {on} {reach})")
                    };
                    edges.push((node(Site::Strap(row), k), format!("t{}", level.index()), condition));
                }
            }
        }

        // A stretch of a single node is only a pad, under the Metal1 area rule, unless a strap
        // climbs into it or it meets the other channel level.
        for (level, other, row, across) in [(Level::Lower, Level::Upper, Polarity::Nmos, Polarity::Pmos), (Level::Upper, Level::Lower, Polarity::Pmos, Polarity::Nmos)] {
            let l = level.index();
            let mut reasons = vec![cover(n, use_, other, &format!("lo{n}_{l}"))];
            let (tag, across_tag) = (if row == Polarity::Nmos { "N" } else { "P" }, if across == Polarity::Nmos { "N" } else { "P" });
            for c in 0..=slots_max {
                let k = 2 * c;
                if use_.diffusion(row) {
                    reasons.push(format!("(and (= lo{n}_{l} {k}) (= c{tag}{c} {n}))"));
                }
                if use_.diffusion(across) {
                    reasons.push(format!("(and (= lo{n}_{l} {k}) (= c{across_tag}{c} {n}) (= o{}_{k} {n}))", other.index()));
                }
            }
            line(format!("(assert (=> (and u{n}_{l} (= lo{n}_{l} hi{n}_{l})) (or {})))", reasons.join(" ")));
        }

        // Connection: every used stretch and every strap of the net reaches the root, the
        // first used stretch in the order lower, upper, NMOS inner, PMOS inner, through
        // parents of smaller depth.
        let order: Vec<Level> = [Level::Lower, Level::Upper, Level::NmosInner, Level::PmosInner].into_iter().filter(|l| levels.contains(l)).collect();
        let mut nodes: Vec<(String, String)> = Vec::new();
        let mut roots = Vec::new();
        for (position, level) in order.iter().enumerate() {
            let l = level.index();
            let earlier: Vec<String> = order[..position].iter().map(|e| format!("u{n}_{}", e.index())).collect();
            roots.push(format!("(assert (=> (and u{n}_{l} (not {})) (= d{n}_t{l} 0)))", any(&earlier)));
            let active = if position == 0 { "false".to_string() } else { format!("(and u{n}_{l} {})", any(&earlier)) };
            nodes.push((format!("t{l}"), active));
        }
        for row in [Polarity::Nmos, Polarity::Pmos] {
            if use_.diffusion(row) {
                let (tag, upper_tag) = if row == Polarity::Nmos { ("n", "N") } else { ("p", "P") };
                for c in 0..=slots_max {
                    nodes.push((format!("{tag}{c}"), format!("(= c{upper_tag}{c} {n})")));
                }
            }
        }
        let depth_limit = nodes.len() as i64;
        for (name, _) in &nodes {
            line(format!("(declare-const d{n}_{name} Int)"));
            line(format!("(assert (and (>= d{n}_{name} 0) (<= d{n}_{name} {depth_limit})))"));
        }
        for root in roots {
            line(root);
        }
        for (name, active) in &nodes {
            let parents: Vec<String> = edges
                .iter()
                .filter_map(|(a, b, condition)| {
                    let other = if a == name { b } else if b == name { a } else { return None };
                    Some(format!("(and {condition} (< d{n}_{other} d{n}_{name}))"))
                })
                .collect();
            line(format!("(assert (=> {active} (and (>= d{n}_{name} 1) {})))", any(&parents)));
        }
    }

    // A node holds a net only for a reason: a stretch over it, a strap that climbs through it
    // to the far level, or a strap that crosses an inner track. Nodes held for no reason would
    // only multiply the solver's search.
    for level in LEVELS {
        let l = level.index();
        for k in 0..=columns {
            let mut candidates = Vec::new();
            for row in [Polarity::Nmos, Polarity::Pmos] {
                if level == Level::inner(row) && k % 2 == 0 {
                    let (tag, rail) = if row == Polarity::Nmos { ("N", nets.ground) } else { ("P", nets.power) };
                    candidates.push((rail, format!("(= c{tag}{} {rail})", k / 2)));
                }
            }
            for (index, use_) in uses.iter().enumerate() {
                let n = index as i64 + 1;
                if !use_.routed() || !use_.levels().contains(&level) {
                    continue;
                }
                let mut reasons = vec![cover(n, use_, level, &k.to_string())];
                for row in [Polarity::Nmos, Polarity::Pmos] {
                    if !use_.diffusion(row) || k % 2 != 0 {
                        continue;
                    }
                    let (tag, c) = (if row == Polarity::Nmos { "N" } else { "P" }, k / 2);
                    if level == Level::near(row) {
                        reasons.push(format!("(and (= c{tag}{c} {n}) {})", cover(n, use_, Level::far(row), &k.to_string())));
                    }
                    if level == Level::inner(row) {
                        reasons.push(format!("(and full{tag}{c} (= c{tag}{c} {n}))"));
                    }
                }
                candidates.push((n, any(&reasons)));
            }
            let mut domain = vec![format!("(= o{l}_{k} 0)")];
            for (n, reason) in candidates {
                domain.push(format!("(= o{l}_{k} {n})"));
                line(format!("(assert (=> (= o{l}_{k} {n}) {reason}))"));
            }
            line(format!("(assert {})", any(&domain)));
        }
    }

    // Pins take Metal2 tracks of their own, because the router lengthens the Metal2 over each
    // access via to the Metal2 area rule along the track, which would reach a second pin's via.
    let ports: Vec<i64> = uses.iter().enumerate().filter(|(_, u)| u.port && u.routed()).map(|(i, _)| i as i64 + 1).collect();
    if ports.len() > 1 {
        let tracks: Vec<String> = ports.iter().map(|p| format!("access{p}")).collect();
        line(format!("(assert (distinct {}))", tracks.join(" ")));
    }

    // One riser in any two neighbouring columns, and none within the Metal2 space of the
    // block router's via at a pin's access track, on whichever level it ends.
    let clear = g.via / 2 + g.m2_via_endcap + g.m2_space + g.via / 2 + g.m2_via_enclosure;
    for k in 0..risers_at.len() {
        let end = (k + 2).min(risers_at.len());
        let terms: Vec<String> = risers_at[k..end].iter().flatten().map(|v| format!("(ite {v} 1 0)")).collect();
        if terms.len() > 1 {
            line(format!("(assert (<= (+ {}) 1))", terms.join(" ")));
        }
    }
    for (k, vars) in risers_at.iter().enumerate() {
        for (index, use_) in uses.iter().enumerate() {
            if !use_.port || !use_.routed() {
                continue;
            }
            let p = index as i64 + 1;
            for var in vars {
                let x = format!("(+ origin {})", k as i64 * half);
                line(format!("(assert (=> {var} (or (>= (- {x} (* {track} access{p})) {clear}) (>= (- (* {track} access{p}) {x}) {clear}))))"));
            }
        }
    }

    // A cell with spare slots could shift everything sideways by a slot. Something sits in the
    // first two columns and in the last two, which leaves one layout of each shape and fixes
    // slots to the columns in use.
    let mut first = Vec::new();
    let mut last = Vec::new();
    for i in 0..problem.fingers.len() {
        first.push(format!("(= pos{i} 0)"));
        last.push(format!("(= pos{i} (- slots 1))"));
    }
    for (index, use_) in uses.iter().enumerate() {
        if use_.routed() && !use_.stack_node() {
            let n = index + 1;
            for level in use_.levels() {
                let l = level.index();
                first.push(format!("(and u{n}_{l} (<= lo{n}_{l} 1))"));
                last.push(format!("(and u{n}_{l} (>= hi{n}_{l} (- (* 2 slots) 1)))"));
            }
        }
    }
    line(format!("(assert {})", any(&first)));
    line(format!("(assert {})", any(&last)));

    line(format!("(assert (= metal2 {}))", sum(&metal2_terms)));
    line(format!("(assert (= wirelength {}))", sum(&span_terms)));
    out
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
