use std::collections::BTreeMap;
use std::fmt::Write;

use crate::cdl::Polarity;
use crate::problem::Problem;

/// Writes the placement problem as SMT-LIB2.
///
/// A finger sits in a slot of its row. Unflipped, its drain faces left and its source right.
/// Two fingers in neighbouring slots share their facing diffusion, so those nets must agree;
/// an empty slot is a diffusion break. Positions are in half slots: contact column k is 2k,
/// the gate of slot s is 2s + 1. The bridge minimises `sites`, then `splits`, then `wirelength`.
pub fn write(problem: &Problem) -> String {
    let mut out = String::new();
    let g = &problem.geometry;
    let _ = writeln!(out, "; placement of {} for domino", problem.cell);
    let _ = writeln!(out, "; objective sites splits wirelength");
    let _ = writeln!(out, "; lower-bound-sites {}", problem.lower_bound_sites);
    let _ = writeln!(out, "; max-sites {}", g.sites_for(problem.max_slots));
    let _ = writeln!(out, "(set-logic QF_LIA)");
    let _ = writeln!(out, "(declare-const slots Int)");
    let _ = writeln!(out, "(declare-const sites Int)");
    let _ = writeln!(out, "(declare-const splits Int)");
    let _ = writeln!(out, "(declare-const wirelength Int)");
    let _ = writeln!(out, "(assert (<= slots {}))", problem.max_slots);

    // The program's own bound: fingers in the fuller row plus the breaks forced by odd nets.
    let _ = writeln!(out, "; own lower bound");
    let _ = writeln!(out, "(assert (>= slots {}))", problem.lower_bound_slots);
    let _ = writeln!(out, "(assert (>= (* {} sites) (* {} (+ slots 1))))", g.site, g.slot_pitch);

    for (i, _) in problem.fingers.iter().enumerate() {
        let _ = writeln!(out, "(declare-const pos{i} Int)");
        let _ = writeln!(out, "(declare-const flip{i} Bool)");
        let _ = writeln!(out, "(assert (and (>= pos{i} 0) (< pos{i} slots)))");
    }

    for polarity in [Polarity::Nmos, Polarity::Pmos] {
        let row: Vec<usize> = (0..problem.fingers.len()).filter(|&i| problem.fingers[i].polarity == polarity).collect();
        if row.len() > 1 {
            let names: Vec<String> = row.iter().map(|i| format!("pos{i}")).collect();
            let _ = writeln!(out, "(assert (distinct {}))", names.join(" "));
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
                let _ = writeln!(out, "(assert (=> (= pos{b} (+ pos{a} 1)) {condition}))");
            }
        }
    }

    // A finger too narrow for a via on its strap shares its signal diffusion with a neighbour,
    // so the net can leave the row on Metal2 from the wider strap.
    let via_finger = 2 * (g.via / 2 + g.m1_via_endcap) + 2 * (g.activ_enclosure - g.m1_endcap);
    for (a, fa) in problem.fingers.iter().enumerate() {
        if fa.w >= via_finger {
            continue;
        }
        let row: Vec<usize> = (0..problem.fingers.len()).filter(|&b| b != a && problem.fingers[b].polarity == fa.polarity).collect();
        for (side, flipped_net, plain_net) in [("right", &fa.drain, &fa.source), ("left", &fa.source, &fa.drain)] {
            for (flipped, net) in [(true, flipped_net), (false, plain_net)] {
                if *net == problem.power || *net == problem.ground {
                    continue;
                }
                let neighbours: Vec<String> = row
                    .iter()
                    .map(|b| if side == "right" { format!("(= pos{b} (+ pos{a} 1))") } else { format!("(= (+ pos{b} 1) pos{a})") })
                    .collect();
                let any = if neighbours.is_empty() { "false".to_string() } else { format!("(or {})", neighbours.join(" ")) };
                let _ = writeln!(out, "(assert (=> {} {any}))", literal(a, flipped));
            }
        }
    }

    // Symmetry breaking: fingers of a device and interchangeable devices keep their order.
    for chain in &problem.ordered {
        for pair in chain.windows(2) {
            let _ = writeln!(out, "(assert (< pos{} pos{}))", pair[0], pair[1]);
        }
    }

    // Split gate columns: an NMOS and a PMOS gate of different nets share a column, so their
    // poly is cut in the channel and both contacts crowd it.
    // A split costs more for each of its four diffusions whose net must cross the channel,
    // because the straps of such nets climb past the crowded contacts.
    let mut rows_of: BTreeMap<&str, (bool, bool)> = BTreeMap::new();
    for f in &problem.fingers {
        for net in [&f.drain, &f.source] {
            let entry = rows_of.entry(net.as_str()).or_insert((false, false));
            match f.polarity {
                Polarity::Nmos => entry.0 = true,
                Polarity::Pmos => entry.1 = true,
            }
        }
    }
    let crossing = |net: &str| -> i64 { i64::from(rows_of.get(net).map_or(false, |(n, p)| *n && *p)) };
    let mut split_terms = Vec::new();
    for (a, fa) in problem.fingers.iter().enumerate() {
        for (b, fb) in problem.fingers.iter().enumerate() {
            if fa.polarity == Polarity::Nmos && fb.polarity == Polarity::Pmos && fa.gate != fb.gate {
                let weight = 1 + crossing(&fa.drain) + crossing(&fa.source) + crossing(&fb.drain) + crossing(&fb.source);
                split_terms.push(format!("(ite (= pos{a} pos{b}) {weight} 0)"));
            }
        }
    }
    let splits = if split_terms.is_empty() { "0".to_string() } else { format!("(+ 0 {})", split_terms.join(" ")) };
    let _ = writeln!(out, "(assert (= splits {splits}))");

    // Wire length: the span of every signal net over its terminals, in half slots.
    let mut terminals: BTreeMap<&str, Vec<String>> = BTreeMap::new();
    for (i, f) in problem.fingers.iter().enumerate() {
        terminals.entry(&f.gate).or_default().push(format!("(+ (* 2 pos{i}) 1)"));
        terminals.entry(&f.drain).or_default().push(format!("(ite flip{i} (+ (* 2 pos{i}) 2) (* 2 pos{i}))"));
        terminals.entry(&f.source).or_default().push(format!("(ite flip{i} (* 2 pos{i}) (+ (* 2 pos{i}) 2))"));
    }
    let mut spans = Vec::new();
    for (k, (net, xs)) in terminals.iter().enumerate() {
        if *net == problem.power || *net == problem.ground || xs.len() < 2 {
            continue;
        }
        let _ = writeln!(out, "; net {net}");
        let _ = writeln!(out, "(declare-const low{k} Int)");
        let _ = writeln!(out, "(declare-const high{k} Int)");
        for x in xs {
            let _ = writeln!(out, "(assert (<= low{k} {x}))");
            let _ = writeln!(out, "(assert (>= high{k} {x}))");
        }
        spans.push(format!("(- high{k} low{k})"));
    }
    let total = if spans.is_empty() { "0".to_string() } else { format!("(+ 0 {})", spans.join(" ")) };
    let _ = writeln!(out, "(assert (= wirelength {total}))");
    out
}

fn literal(finger: usize, flipped: bool) -> String {
    if flipped {
        format!("flip{finger}")
    } else {
        format!("(not flip{finger})")
    }
}
