use std::collections::BTreeMap;

use crate::cdl::Polarity;
use crate::problem::{Finger, Geometry, Problem};

/// The four horizontal Metal1 tracks that nets may run along: one over each row's diffusion,
/// next to its rail, and the two channel levels between the rows.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Level {
    NmosInner,
    Lower,
    Upper,
    PmosInner,
}

pub const LEVELS: [Level; 4] = [Level::NmosInner, Level::Lower, Level::Upper, Level::PmosInner];

impl Level {
    pub fn index(self) -> usize {
        self as usize
    }

    pub fn name(self) -> &'static str {
        match self {
            Level::NmosInner => "the NMOS inner track",
            Level::Lower => "the lower channel level",
            Level::Upper => "the upper channel level",
            Level::PmosInner => "the PMOS inner track",
        }
    }

    pub fn inner(row: Polarity) -> Level {
        match row {
            Polarity::Nmos => Level::NmosInner,
            Polarity::Pmos => Level::PmosInner,
        }
    }

    /// The channel level next to a row, which its straps reach first.
    pub fn near(row: Polarity) -> Level {
        match row {
            Polarity::Nmos => Level::Lower,
            Polarity::Pmos => Level::Upper,
        }
    }

    pub fn far(row: Polarity) -> Level {
        match row {
            Polarity::Nmos => Level::Upper,
            Polarity::Pmos => Level::Lower,
        }
    }
}

/// The places in one column where a vertical Metal2 riser may land, from bottom to top: the
/// NMOS inner track, the NMOS strap, the two channel levels, the PMOS strap and the PMOS inner
/// track.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Site {
    Track(Level),
    Strap(Polarity),
}

pub const SITES: [Site; 6] = [
    Site::Track(Level::NmosInner),
    Site::Strap(Polarity::Nmos),
    Site::Track(Level::Lower),
    Site::Track(Level::Upper),
    Site::Strap(Polarity::Pmos),
    Site::Track(Level::PmosInner),
];

impl Site {
    pub fn tag(self) -> &'static str {
        match self {
            Site::Track(Level::NmosInner) => "ni",
            Site::Strap(Polarity::Nmos) => "ns",
            Site::Track(Level::Lower) => "lo",
            Site::Track(Level::Upper) => "up",
            Site::Strap(Polarity::Pmos) => "ps",
            Site::Track(Level::PmosInner) => "pi",
        }
    }
}

/// The pairs of sites that a riser joins. A riser between the two channel levels would be
/// under the Metal2 area rule, and Metal1 joins them anyway. A strap meets its row's inner
/// track and its near level in Metal1, through the same nodes that a riser would need.
pub fn riser_pairs() -> Vec<(Site, Site)> {
    let mut pairs = Vec::new();
    for (i, &low) in SITES.iter().enumerate() {
        for &high in &SITES[i + 1..] {
            let skip = matches!(
                (low, high),
                (Site::Track(Level::Lower), Site::Track(Level::Upper))
                    | (Site::Track(Level::NmosInner), Site::Strap(Polarity::Nmos))
                    | (Site::Strap(Polarity::Pmos), Site::Track(Level::PmosInner))
                    | (Site::Strap(Polarity::Nmos), Site::Track(Level::Lower))
                    | (Site::Track(Level::Upper), Site::Strap(Polarity::Pmos))
            );
            if !skip {
                pairs.push((low, high));
            }
        }
    }
    pairs
}

/// Whole-cell facts that the model and draw must agree on.
#[derive(Debug, Clone)]
pub struct Nets {
    /// Signal nets in a fixed order; a net's number in the model is its index plus one.
    pub names: Vec<String>,
    pub ground: i64,
    pub power: i64,
}

impl Nets {
    pub fn of(problem: &Problem) -> Nets {
        let mut names: Vec<String> = Vec::new();
        for f in &problem.fingers {
            for net in [&f.drain, &f.gate, &f.source] {
                if *net != problem.power && *net != problem.ground && !names.contains(net) {
                    names.push(net.clone());
                }
            }
        }
        names.sort();
        let count = names.len() as i64;
        Nets { names, ground: count + 1, power: count + 2 }
    }

    pub fn id(&self, problem: &Problem, net: &str) -> i64 {
        if net == problem.ground {
            self.ground
        } else if net == problem.power {
            self.power
        } else {
            self.names.iter().position(|n| n == net).map(|i| i as i64 + 1).expect("net of the problem")
        }
    }

    pub fn name(&self, problem: &Problem, id: i64) -> String {
        if id == self.ground {
            problem.ground.clone()
        } else if id == self.power {
            problem.power.clone()
        } else {
            self.names[(id - 1) as usize].clone()
        }
    }
}

/// What the model knows of one signal net before placement.
#[derive(Debug, Clone, Default)]
pub struct NetUse {
    pub gates: Vec<usize>,
    pub nmos_terminals: usize,
    pub pmos_terminals: usize,
    pub port: bool,
}

impl NetUse {
    pub fn diffusion(&self, row: Polarity) -> bool {
        match row {
            Polarity::Nmos => self.nmos_terminals > 0,
            Polarity::Pmos => self.pmos_terminals > 0,
        }
    }

    /// A net whose only terminals are two diffusions of one row, such as the node inside a
    /// series stack, is left unrouted: the model makes its two fingers share that diffusion.
    pub fn stack_node(&self) -> bool {
        !self.port && self.gates.is_empty() && self.nmos_terminals + self.pmos_terminals == 2 && (self.nmos_terminals == 0 || self.pmos_terminals == 0)
    }

    pub fn routed(&self) -> bool {
        !self.stack_node() && (self.port || self.gates.len() + self.nmos_terminals + self.pmos_terminals > 1)
    }

    /// The levels that the net may use. The inner tracks are reached through straps only.
    pub fn levels(&self) -> Vec<Level> {
        let mut levels = Vec::new();
        if self.diffusion(Polarity::Nmos) {
            levels.push(Level::NmosInner);
        }
        levels.push(Level::Lower);
        levels.push(Level::Upper);
        if self.diffusion(Polarity::Pmos) {
            levels.push(Level::PmosInner);
        }
        levels
    }
}

pub fn net_uses(problem: &Problem, nets: &Nets) -> Vec<NetUse> {
    let mut uses = vec![NetUse::default(); nets.names.len()];
    for (i, f) in problem.fingers.iter().enumerate() {
        for (net, gate) in [(&f.drain, false), (&f.gate, true), (&f.source, false)] {
            if *net == problem.power || *net == problem.ground {
                continue;
            }
            let entry = &mut uses[(nets.id(problem, net) - 1) as usize];
            if gate {
                entry.gates.push(i);
            } else if f.polarity == Polarity::Nmos {
                entry.nmos_terminals += 1;
            } else {
                entry.pmos_terminals += 1;
            }
        }
    }
    for port in &problem.ports {
        if *port != problem.power && *port != problem.ground {
            if let Some(index) = nets.names.iter().position(|n| n == port) {
                uses[index].port = true;
            }
        }
    }
    uses
}

/// The y of each level's centre line.
pub fn level_y(g: &Geometry, level: Level) -> i64 {
    match level {
        Level::NmosInner => inner_offset(g),
        Level::Lower => g.levels[0],
        Level::Upper => *g.levels.last().expect("two channel levels"),
        Level::PmosInner => g.height - inner_offset(g),
    }
}

/// The inner tracks run along the rails for more than a micrometre, so they keep the wide-line
/// space (M1.e) from them, and they are drawn at the least Metal1 width so that the straps that
/// stop short of them still hold a contact.
pub fn inner_offset(g: &Geometry) -> i64 {
    g.rail_half + g.m1_wide_space + g.m1_wire_half
}

/// Half the height of a wire on a level.
pub fn wire_half(g: &Geometry, level: Level) -> i64 {
    match level {
        Level::NmosInner | Level::PmosInner => g.m1_wire_half,
        Level::Lower | Level::Upper => g.node_half_height,
    }
}

/// Half the width of the Metal1 at a node, where a via or a gate contact may land.
pub fn node_half_width(g: &Geometry) -> i64 {
    g.via / 2 + g.m1_via_endcap
}

/// The activ span of a finger.
pub fn finger_span(g: &Geometry, f: &Finger) -> (i64, i64) {
    match f.polarity {
        Polarity::Nmos => (g.n_activ_bottom, g.n_activ_bottom + f.w),
        Polarity::Pmos => (g.p_activ_top - f.w, g.p_activ_top),
    }
}

/// Where a strap that leaves its row's inner track free ends: the track's wire, then the
/// Metal1 space.
pub fn short_strap_end(g: &Geometry, row: Polarity) -> i64 {
    let clear = g.m1_wire_half + g.m1_space;
    match row {
        Polarity::Nmos => level_y(g, Level::NmosInner) + clear,
        Polarity::Pmos => level_y(g, Level::PmosInner) - clear,
    }
}

/// True where a finger's contacts still fit on a strap that stops short of the inner track.
pub fn strap_stops_short(g: &Geometry, f: &Finger) -> bool {
    let (bottom, top) = finger_span(g, f);
    contacts_clear_inner_track(g, f.polarity, bottom, top)
}

/// True where diffusion shared from bottom to top still holds a contact on a strap that stops
/// short of its row's inner track.
pub fn contacts_clear_inner_track(g: &Geometry, row: Polarity, bottom: i64, top: i64) -> bool {
    let (low, high) = (bottom + g.activ_enclosure, top - g.activ_enclosure);
    let end = short_strap_end(g, row);
    let room = match row {
        Polarity::Nmos => high - low.max(end + g.m1_endcap),
        Polarity::Pmos => high.min(end - g.m1_endcap) - low,
    };
    room >= g.contact
}

/// True where a Via1 fits on the strap over a finger's diffusion, for a strap that crosses the
/// inner track (full) or one that stops short of it.
pub fn strap_holds_via(g: &Geometry, f: &Finger, full: bool) -> bool {
    let (bottom, top) = finger_span(g, f);
    let inset = g.activ_enclosure - g.m1_endcap;
    let (low, high) = (bottom + inset, top - inset);
    let length = match (f.polarity, full) {
        (_, true) => high - low,
        (Polarity::Nmos, false) => high - short_strap_end(g, f.polarity),
        (Polarity::Pmos, false) => short_strap_end(g, f.polarity) - low,
    };
    length >= g.via + 2 * g.m1_via_endcap
}

/// A split gate column holds an NMOS and a PMOS gate of different nets. The two pads cannot
/// both sit on the channel levels, which are closer than two pads and the poly space, so one
/// pad moves off its level, away from the other, by this much.
pub fn split_offset(g: &Geometry) -> i64 {
    let pad = 2 * (g.contact / 2 + g.poly_enclosure);
    let levels = level_y(g, Level::Upper) - level_y(g, Level::Lower);
    (pad + g.poly_space - levels).max(0)
}

/// The widest finger beside a split column's moved pad. The moved pad's Metal1 comes within a
/// few nanometres of the neighbouring straps across, so those straps must end a full Metal1
/// space short of it; the poly and contact rules to the diffusion also hold at this width.
pub fn split_max_finger(g: &Geometry, row: Polarity) -> i64 {
    let pad_half = g.contact / 2 + g.poly_enclosure;
    let inset = g.activ_enclosure - g.m1_endcap;
    let offset = split_offset(g);
    match row {
        Polarity::Pmos => {
            let y = level_y(g, Level::Upper) + offset;
            let bottom = (y + g.node_half_height + g.m1_space - inset)
                .max(y + pad_half + g.poly_to_activ)
                .max(y + g.contact / 2 + rule_cnt_e(g));
            g.p_activ_top - bottom
        }
        Polarity::Nmos => {
            let y = level_y(g, Level::Lower) - offset;
            let top = (y - g.node_half_height - g.m1_space + inset)
                .min(y - pad_half - g.poly_to_activ)
                .min(y - g.contact / 2 - rule_cnt_e(g));
            top - g.n_activ_bottom
        }
    }
}

fn rule_cnt_e(g: &Geometry) -> i64 {
    g.contact_to_gate_activ
}

/// The fewest slots that the gate columns need. A column holds one net's gates, or in a split
/// column an NMOS and a PMOS gate of different nets where the fingers around the moved pad are
/// narrow enough. Each PMOS gate either shares a column with an NMOS gate of its own net, or,
/// if narrow, splits a column with any NMOS gate, or has a column of its own (R12 of the design
/// review: the pads, not the fingers, bind a wide OR).
pub fn pad_bound(problem: &Problem) -> i64 {
    let g = &problem.geometry;
    let narrow_p = split_max_finger(g, Polarity::Pmos);
    let narrow_n = split_max_finger(g, Polarity::Nmos);
    let row = |p: Polarity| -> Vec<&Finger> { problem.fingers.iter().filter(|f| f.polarity == p).collect() };
    let (nmos, pmos) = (row(Polarity::Nmos), row(Polarity::Pmos));

    // Same-net pairs first, then splits, which any narrow finger on either side can make.
    let mut gates: BTreeMap<&str, (i64, i64)> = BTreeMap::new();
    for f in &nmos {
        gates.entry(&f.gate).or_default().0 += 1;
    }
    for f in &pmos {
        gates.entry(&f.gate).or_default().1 += 1;
    }
    let same: i64 = gates.values().map(|(n, p)| n.min(p)).sum();
    let (n_total, p_total) = (nmos.len() as i64, pmos.len() as i64);
    let p_narrow = pmos.iter().filter(|f| f.w <= narrow_p).count() as i64;
    let n_narrow = nmos.iter().filter(|f| f.w <= narrow_n).count() as i64;
    let splits = (p_narrow + n_narrow).min((n_total - same).min(p_total - same));
    n_total.max(p_total).max(n_total + p_total - same - splits)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::problem::tests::test_geometry;

    fn finger(polarity: Polarity, w: i64, gate: &str) -> Finger {
        Finger { device: "M".into(), index: 0, polarity, w, l: 130, drain: "X".into(), gate: gate.into(), source: "VSS".into() }
    }

    fn channel_geometry() -> Geometry {
        Geometry { levels: vec![1680, 2100], n_activ_bottom: 480, p_activ_top: 3300, ..test_geometry() }
    }

    fn problem(fingers: Vec<Finger>) -> Problem {
        Problem {
            cell: "probe".into(),
            kit: "ihp-sg13g2".into(),
            ports: Vec::new(),
            directions: BTreeMap::new(),
            labels: Vec::new(),
            power: "VDD".into(),
            ground: "VSS".into(),
            devices: Vec::new(),
            fingers,
            ordered: Vec::new(),
            row_bound_slots: 0,
            pad_bound_slots: 0,
            lower_bound_slots: 0,
            lower_bound_sites: 0,
            max_slots: 0,
            geometry: channel_geometry(),
        }
    }

    #[test]
    fn moved_pad_limits_match_a_hand_count() {
        let g = channel_geometry();
        // Pads of 300 nm and the 180 nm poly space need 480 nm, and the levels are 420 apart.
        assert_eq!(split_offset(&g), 60);
        // PMOS pad at 2160 nm: its Metal1 ends at 2265, the strap 180 further, the activ 20 below
        // that, at 2425, so 3300 - 2425. The NMOS side mirrors it about the channel.
        assert_eq!(split_max_finger(&g, Polarity::Pmos), 875);
        assert_eq!(split_max_finger(&g, Polarity::Nmos), 875);
    }

    #[test]
    fn pad_bound_counts_the_or4_by_hand() {
        // The OR4: seven NMOS gates (A to D, two footer fingers on CLK, the inverter on DYN) and
        // four PMOS (precharge on CLK, keeper on Z, two inverter fingers on DYN). DYN and CLK
        // pair one PMOS gate each with an NMOS gate of their own net. The precharge (500 nm) and
        // keeper (300 nm) are narrow and the inverter NMOS (500 nm) too, so the two PMOS gates left
        // may split columns: 7 + 4 - 2 - 2 = 7.
        let mut fingers = Vec::new();
        for gate in ["A", "B", "C", "D", "CLK", "CLK"] {
            fingers.push(finger(Polarity::Nmos, 930, gate));
        }
        fingers.push(finger(Polarity::Nmos, 500, "DYN"));
        fingers.push(finger(Polarity::Pmos, 500, "CLK"));
        fingers.push(finger(Polarity::Pmos, 300, "Z"));
        fingers.push(finger(Polarity::Pmos, 930, "DYN"));
        fingers.push(finger(Polarity::Pmos, 930, "DYN"));
        assert_eq!(pad_bound(&problem(fingers.clone())), 7);

        // Wide fingers everywhere leave no split: the second inverter finger and the keeper need
        // columns of their own, 7 + 4 - 2 = 9.
        for f in fingers.iter_mut() {
            f.w = 930;
        }
        assert_eq!(pad_bound(&problem(fingers)), 9);
    }

    #[test]
    fn pad_bound_takes_the_fuller_row_in_either_order() {
        // Same-net pairs only: the bound is the fuller row, whichever row that is.
        let n: Vec<Finger> = (0..3).map(|_| finger(Polarity::Nmos, 930, "A")).collect();
        let p: Vec<Finger> = (0..5).map(|_| finger(Polarity::Pmos, 930, "A")).collect();
        assert_eq!(pad_bound(&problem(n.iter().chain(&p).cloned().collect())), 5);
        let n: Vec<Finger> = (0..5).map(|_| finger(Polarity::Nmos, 930, "A")).collect();
        let p: Vec<Finger> = (0..3).map(|_| finger(Polarity::Pmos, 930, "A")).collect();
        assert_eq!(pad_bound(&problem(n.iter().chain(&p).cloned().collect())), 5);
    }

    #[test]
    fn a_finger_just_past_the_limit_cannot_split() {
        let limit = split_max_finger(&channel_geometry(), Polarity::Pmos);
        let fingers = |w: i64| vec![finger(Polarity::Nmos, 930, "A"), finger(Polarity::Pmos, w, "B")];
        assert_eq!(pad_bound(&problem(fingers(limit))), 1);
        assert_eq!(pad_bound(&problem(fingers(limit + 5))), 2);
    }

    #[test]
    fn strap_stops_short_from_its_limit_on() {
        let g = test_geometry();
        // The NMOS strap ends at 520 + 80 + 180 = 780 nm and its contacts start at 830 nm, so a
        // contact span up to 990 nm (a 580 nm finger) holds one and a 575 nm finger none.
        assert!(strap_stops_short(&g, &finger(Polarity::Nmos, 580, "A")));
        assert!(!strap_stops_short(&g, &finger(Polarity::Nmos, 575, "A")));
        assert!(strap_stops_short(&g, &finger(Polarity::Pmos, 580, "A")));
        assert!(!strap_stops_short(&g, &finger(Polarity::Pmos, 575, "A")));
    }

    #[test]
    fn strap_holds_a_via_from_its_limit_on() {
        let g = test_geometry();
        // From 780 nm to the activ top less 20 nm: a 610 nm finger leaves the 290 nm a via needs.
        for polarity in [Polarity::Nmos, Polarity::Pmos] {
            assert!(strap_holds_via(&g, &finger(polarity, 610, "A"), false));
            assert!(!strap_holds_via(&g, &finger(polarity, 605, "A"), false));
            // A strap over the whole finger loses only the two 20 nm insets.
            assert!(strap_holds_via(&g, &finger(polarity, 330, "A"), true));
            assert!(!strap_holds_via(&g, &finger(polarity, 325, "A"), true));
        }
    }
}
