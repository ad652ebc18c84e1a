use crate::cdl::Polarity;
use crate::problem::{Finger, Geometry, Problem};

/// The six horizontal Metal1 levels of a cell, from the bottom: the inner track beside the VSS
/// rail, the level over the NMOS row's inner edge (j = 3), the two channel levels (j = 4 and
/// j = 5), the level over the PMOS row's inner edge (j = 6) and the inner track beside VDD.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Level {
    NmosInner,
    NmosRow,
    Lower,
    Upper,
    PmosRow,
    PmosInner,
}

pub const LEVELS: [Level; 6] = [Level::NmosInner, Level::NmosRow, Level::Lower, Level::Upper, Level::PmosRow, Level::PmosInner];

/// The levels that hold a Via1 along their whole length, and so a pin or a riser's end.
pub const VIA_LEVELS: [Level; 4] = [Level::NmosRow, Level::Lower, Level::Upper, Level::PmosRow];

impl Level {
    pub fn index(self) -> usize {
        self as usize
    }

    pub fn name(self) -> &'static str {
        match self {
            Level::NmosInner => "the NMOS inner track",
            Level::NmosRow => "the NMOS row level",
            Level::Lower => "the lower channel level",
            Level::Upper => "the upper channel level",
            Level::PmosRow => "the PMOS row level",
            Level::PmosInner => "the PMOS inner track",
        }
    }

    pub fn inner(row: Polarity) -> Level {
        match row {
            Polarity::Nmos => Level::NmosInner,
            Polarity::Pmos => Level::PmosInner,
        }
    }

    /// The level over a row's inner edge, which a strap reaches or ends short of.
    pub fn row(row: Polarity) -> Level {
        match row {
            Polarity::Nmos => Level::NmosRow,
            Polarity::Pmos => Level::PmosRow,
        }
    }

    /// The gap between this level and the next one up, or None for the top level.
    pub fn gap_above(self) -> Option<usize> {
        (self.index() + 1 < LEVELS.len()).then(|| self.index())
    }
}

/// The gaps between neighbouring levels over a row's diffusion, where only a strap or a jog in
/// a column without diffusion may run.
pub fn diffusion_gap(gap: usize) -> Option<Polarity> {
    match gap {
        0 => Some(Polarity::Nmos),
        g if g == LEVELS.len() - 2 => Some(Polarity::Pmos),
        _ => None,
    }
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

    pub fn rail(&self, row: Polarity) -> i64 {
        match row {
            Polarity::Nmos => self.ground,
            Polarity::Pmos => self.power,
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

    /// The levels that the net may use. An inner track only serves a net with diffusion in its
    /// row.
    pub fn levels(&self) -> Vec<Level> {
        LEVELS
            .into_iter()
            .filter(|&level| match level {
                Level::NmosInner => self.diffusion(Polarity::Nmos),
                Level::PmosInner => self.diffusion(Polarity::Pmos),
                _ => true,
            })
            .collect()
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

/// The y of each level's centre line. The row levels lie one Metal1 pitch outside the channel.
pub fn level_y(g: &Geometry, level: Level) -> i64 {
    match level {
        Level::NmosInner => inner_offset(g),
        Level::NmosRow => g.levels[0] - g.metal1_pitch,
        Level::Lower => g.levels[0],
        Level::Upper => g.levels[1],
        Level::PmosRow => g.levels[1] + g.metal1_pitch,
        Level::PmosInner => g.height - inner_offset(g),
    }
}

/// The inner tracks run along the rails for more than a micrometre, so they keep the wide-line
/// space (M1.e) from them, and they are drawn at the least Metal1 width so that the straps that
/// stop short of them still hold a contact.
pub fn inner_offset(g: &Geometry) -> i64 {
    g.rail_half + g.m1_wide_space + g.m1_wire_half
}

/// Half the height of a wire on a level. Every level but the inner tracks holds a Via1.
pub fn wire_half(g: &Geometry, level: Level) -> i64 {
    match level {
        Level::NmosInner | Level::PmosInner => g.m1_wire_half,
        _ => g.node_half_height,
    }
}

/// Half the width of the Metal1 at a node, where a via or a gate contact may land.
pub fn node_half_width(g: &Geometry) -> i64 {
    g.via / 2 + g.m1_via_endcap
}

/// Half the width of a strap or a jog, a Via1 with its narrow enclosure.
pub fn strap_half(g: &Geometry) -> i64 {
    g.via / 2 + g.m1_via_enclosure
}

/// The activ span of a finger.
pub fn finger_span(g: &Geometry, f: &Finger) -> (i64, i64) {
    span(g, f.polarity, f.w)
}

/// The activ span of a finger of a given width in a row.
pub fn span(g: &Geometry, row: Polarity, w: i64) -> (i64, i64) {
    match row {
        Polarity::Nmos => (g.n_activ_bottom, g.n_activ_bottom + w),
        Polarity::Pmos => (g.p_activ_top - w, g.p_activ_top),
    }
}

/// How far a strap's Metal1 stays inside its diffusion: the contact enclosure less the Metal1
/// end cap.
fn strap_inset(g: &Geometry) -> i64 {
    g.activ_enclosure - g.m1_endcap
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

/// Where a strap that leaves its row level free ends: the level's wire, then the Metal1 space.
pub fn row_cut(g: &Geometry, row: Polarity) -> i64 {
    let clear = wire_half(g, Level::row(row)) + g.m1_space;
    match row {
        Polarity::Nmos => level_y(g, Level::NmosRow) - clear,
        Polarity::Pmos => level_y(g, Level::PmosRow) + clear,
    }
}

/// True where diffusion shared from bottom to top still holds a contact on a strap that stops
/// short of its row's inner track and runs to the diffusion's far edge.
pub fn contacts_clear_inner_track(g: &Geometry, row: Polarity, bottom: i64, top: i64) -> bool {
    let (low, high) = (bottom + g.activ_enclosure, top - g.activ_enclosure);
    let end = short_strap_end(g, row);
    let room = match row {
        Polarity::Nmos => high - low.max(end + g.m1_endcap),
        Polarity::Pmos => high.min(end - g.m1_endcap) - low,
    };
    room >= g.contact
}

/// True where a finger's contacts still fit on a strap that stops short of the inner track.
pub fn strap_stops_short(g: &Geometry, f: &Finger) -> bool {
    let (bottom, top) = finger_span(g, f);
    contacts_clear_inner_track(g, f.polarity, bottom, top)
}

/// True where a strap from the inner track to the row level's cut holds a contact on diffusion
/// shared from bottom to top.
pub fn contacts_below_row_cut(g: &Geometry, row: Polarity, bottom: i64, top: i64) -> bool {
    let (low, high) = (bottom + g.activ_enclosure, top - g.activ_enclosure);
    let cut = row_cut(g, row);
    let room = match row {
        Polarity::Nmos => high.min(cut - g.m1_endcap) - low,
        Polarity::Pmos => high - low.max(cut + g.m1_endcap),
    };
    room >= g.contact
}

/// True where a finger's strap, drawn over its diffusion alone, holds two Via1 positions
/// along it, as a pin needs.
pub fn strap_holds_pin(g: &Geometry, f: &Finger) -> bool {
    f.w - 2 * strap_inset(g) >= g.via + 2 * g.m1_via_endcap + crate::shapes::GRID
}

/// The widest finger beside a gate pad on a row level: the pad's poly keeps Gat.d and its
/// contact Cnt.e from the diffusion.
pub fn row_pad_max_finger(g: &Geometry, row: Polarity) -> i64 {
    let pad_half = g.contact / 2 + g.poly_enclosure;
    let y = level_y(g, Level::row(row));
    match row {
        Polarity::Nmos => (y - pad_half - g.poly_to_activ).min(y - g.contact / 2 - g.contact_to_gate_activ) - g.n_activ_bottom,
        Polarity::Pmos => g.p_activ_top - (y + pad_half + g.poly_to_activ).max(y + g.contact / 2 + g.contact_to_gate_activ),
    }
}

/// A split gate column holds an NMOS and a PMOS gate of different nets on the two channel
/// levels. The levels are closer than two pads and the poly space, so one pad moves off its
/// level, away from the other, by this much.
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
    let inset = strap_inset(g);
    let offset = split_offset(g);
    match row {
        Polarity::Pmos => {
            let y = level_y(g, Level::Upper) + offset;
            let bottom = (y + g.node_half_height + g.m1_space - inset)
                .max(y + pad_half + g.poly_to_activ)
                .max(y + g.contact / 2 + g.contact_to_gate_activ);
            g.p_activ_top - bottom
        }
        Polarity::Nmos => {
            let y = level_y(g, Level::Lower) - offset;
            let top = (y - g.node_half_height - g.m1_space + inset)
                .min(y - pad_half - g.poly_to_activ)
                .min(y - g.contact / 2 - g.contact_to_gate_activ);
            top - g.n_activ_bottom
        }
    }
}

/// True where an NMOS and a PMOS gate of different nets may share a gate column: on the two
/// channel levels with a moved pad, or with one pad on its row level, each of which asks for a
/// narrow finger on one side. The neighbours' widths are left out, so this only bounds.
pub fn may_share_column(g: &Geometry, nmos: &Finger, pmos: &Finger) -> bool {
    nmos.gate == pmos.gate
        || nmos.w <= split_max_finger(g, Polarity::Nmos)
        || pmos.w <= split_max_finger(g, Polarity::Pmos)
        || nmos.w <= row_pad_max_finger(g, Polarity::Nmos)
        || pmos.w <= row_pad_max_finger(g, Polarity::Pmos)
}

/// The fewest slots that the gate columns need. A column holds at most one NMOS and one PMOS
/// gate, and only pairs that may share a column do, so the columns are the gates less the
/// largest set of pairs, found as a bipartite matching. A wide finger that no gate of the other
/// row can join, such as the second finger of the OR4's output PMOS once MNOUT has the first,
/// takes a column of its own.
pub fn pad_bound(problem: &Problem) -> i64 {
    let g = &problem.geometry;
    let row = |p: Polarity| -> Vec<&Finger> { problem.fingers.iter().filter(|f| f.polarity == p).collect() };
    let (nmos, pmos) = (row(Polarity::Nmos), row(Polarity::Pmos));
    let pairs: Vec<Vec<usize>> = nmos.iter().map(|n| (0..pmos.len()).filter(|&j| may_share_column(g, n, pmos[j])).collect()).collect();

    // Augmenting paths from each NMOS gate in turn.
    let mut partner: Vec<Option<usize>> = vec![None; pmos.len()];
    fn augment(i: usize, pairs: &[Vec<usize>], partner: &mut [Option<usize>], seen: &mut [bool]) -> bool {
        for &j in &pairs[i] {
            if seen[j] {
                continue;
            }
            seen[j] = true;
            if partner[j].map_or(true, |k| augment(k, pairs, partner, seen)) {
                partner[j] = Some(i);
                return true;
            }
        }
        false
    }
    let mut matched = 0;
    for i in 0..nmos.len() {
        let mut seen = vec![false; pmos.len()];
        if augment(i, &pairs, &mut partner, &mut seen) {
            matched += 1;
        }
    }
    (nmos.len() + pmos.len() - matched) as i64
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;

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
    fn levels_and_cuts_match_a_hand_count() {
        let g = channel_geometry();
        // The inner tracks: rail half 220, M1.e 220 and a 160 nm wire, centred 520 nm in.
        // The row levels lie one 420 nm pitch outside the channel levels at 1680 and 2100.
        let ys: Vec<i64> = LEVELS.iter().map(|&l| level_y(&g, l)).collect();
        assert_eq!(ys, vec![520, 1260, 1680, 2100, 2520, 3260]);

        // Neighbouring wires keep M1.b: the row level's 210 nm wire ends 1365, the lower
        // channel level starts 1575, and the inner track ends 600 against 1155.
        for pair in LEVELS.windows(2) {
            let space = level_y(&g, pair[1]) - wire_half(&g, pair[1]) - level_y(&g, pair[0]) - wire_half(&g, pair[0]);
            assert!(space >= g.m1_space, "{:?} to {:?}: {space}", pair[0], pair[1]);
        }

        // A strap clear of the row level ends at 1260 - 105 - 180 = 975 nm (2805 for PMOS), and a
        // strap clear of the inner track starts at 520 + 80 + 180 = 780 nm (3000 for PMOS).
        assert_eq!(row_cut(&g, Polarity::Nmos), 975);
        assert_eq!(row_cut(&g, Polarity::Pmos), 2805);
        assert_eq!(short_strap_end(&g, Polarity::Nmos), 780);
        assert_eq!(short_strap_end(&g, Polarity::Pmos), 3000);

        // Between the two there is no contact: 830 to 925 nm is under the 160 nm contact, so a
        // strap leaves at most one of the two levels beside its row free.
        assert!(!(row_cut(&g, Polarity::Nmos) - g.m1_endcap - (short_strap_end(&g, Polarity::Nmos) + g.m1_endcap) >= g.contact));

        // From the inner track to the cut: contacts from 550 to 925 nm hold one contact, on a
        // 0.93 um finger and on the narrowest one alike.
        for w in [300, 930] {
            let (bottom, top) = (g.n_activ_bottom, g.n_activ_bottom + w);
            assert!(contacts_below_row_cut(&g, Polarity::Nmos, bottom, top));
            assert!(contacts_below_row_cut(&g, Polarity::Pmos, g.p_activ_top - w, g.p_activ_top));
        }
    }

    #[test]
    fn a_row_level_too_close_to_the_inner_track_leaves_no_contact() {
        // With the channel one pitch lower, the NMOS row level lies at 840 nm and its cut at
        // 555 nm, so contacts from 550 nm end at 505 nm: none fits, on any finger. The PMOS row
        // level, now at 2100 nm, still leaves its row a contact. The kit's rows hold one (see above).
        let g = Geometry { levels: vec![1260, 1680], ..channel_geometry() };
        assert_eq!(row_cut(&g, Polarity::Nmos), 555);
        let (bottom, top) = span(&g, Polarity::Nmos, 930);
        assert!(!contacts_below_row_cut(&g, Polarity::Nmos, bottom, top));
        let (bottom, top) = span(&g, Polarity::Pmos, 930);
        assert!(contacts_below_row_cut(&g, Polarity::Pmos, bottom, top));
    }

    #[test]
    fn row_pad_limit_matches_a_hand_count() {
        let g = channel_geometry();
        // The pad on y = 1260 has poly from 1110 nm and its contact from 1180 nm, so Gat.d (70)
        // and Cnt.e (140) both end the diffusion at 1040 nm: 1040 - 480 = 560 nm.
        assert_eq!(row_pad_max_finger(&g, Polarity::Nmos), 560);
        assert_eq!(row_pad_max_finger(&g, Polarity::Pmos), 560);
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

    fn or4_fingers(inverter_nmos: i64) -> Vec<Finger> {
        let mut fingers = Vec::new();
        for gate in ["A", "B", "C", "D", "CLK", "CLK"] {
            fingers.push(finger(Polarity::Nmos, 930, gate));
        }
        fingers.push(finger(Polarity::Nmos, inverter_nmos, "DYN"));
        fingers.push(finger(Polarity::Pmos, 500, "CLK"));
        fingers.push(finger(Polarity::Pmos, 300, "Z"));
        fingers.push(finger(Polarity::Pmos, 930, "DYN"));
        fingers.push(finger(Polarity::Pmos, 930, "DYN"));
        fingers
    }

    #[test]
    fn pad_bound_counts_the_or4_by_hand() {
        // The OR4: seven NMOS gates (A to D, two footer fingers on CLK, MNOUT on DYN) and four
        // PMOS (precharge on CLK, keeper on Z, two output fingers on DYN). The precharge and the
        // keeper are narrow and may join any NMOS gate. The first output finger joins MNOUT, its
        // own net, but the second is 930 nm and every NMOS gate left is 930 nm of another net,
        // so it takes a column of its own: 7 + 4 - 3 = 8.
        assert_eq!(pad_bound(&problem(or4_fingers(500))), 8);
    }

    #[test]
    fn pad_bound_counts_the_ao22_stand_in_by_hand() {
        // The AO22 stand-in has the OR4's rows with A1, A2, B1 and B2 for A to D, and the same
        // count of 8. With MNOUT at 0.93 um as well nothing narrow is left in the NMOS row, and
        // the precharge and keeper still pair: 8 again, since MNOUT pairs with the first output
        // finger by net.
        let rename = |mut fingers: Vec<Finger>| {
            for (f, name) in fingers.iter_mut().zip(["A1", "A2", "B1", "B2"]) {
                f.gate = name.into();
            }
            fingers
        };
        assert_eq!(pad_bound(&problem(rename(or4_fingers(500)))), 8);
        assert_eq!(pad_bound(&problem(rename(or4_fingers(930)))), 8);
    }

    #[test]
    fn pad_bound_pairs_a_wide_finger_with_a_narrow_one_of_another_net() {
        // A 930 nm PMOS gate beside a narrow NMOS gate of another net shares its column: one
        // column. The NMOS finger just past both narrow limits cannot, so two.
        let g = channel_geometry();
        let limit = split_max_finger(&g, Polarity::Nmos).max(row_pad_max_finger(&g, Polarity::Nmos));
        let fingers = |w: i64| vec![finger(Polarity::Nmos, w, "A"), finger(Polarity::Pmos, 930, "B")];
        assert_eq!(pad_bound(&problem(fingers(limit))), 1);
        assert_eq!(pad_bound(&problem(fingers(limit + 5))), 2);
        // And with the rows' roles swapped.
        let swapped = |w: i64| vec![finger(Polarity::Pmos, w, "A"), finger(Polarity::Nmos, 930, "B")];
        assert_eq!(pad_bound(&problem(swapped(limit))), 1);
        assert_eq!(pad_bound(&problem(swapped(limit + 5))), 2);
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
    fn pad_bound_finds_the_matching_that_a_greedy_pairing_misses() {
        // The narrow PMOS gate P1 may join either NMOS gate and the wide P2 only N1, by net.
        // Taking N1 for P1 first would leave P2 alone; the matching gives two pairs in either
        // order of the PMOS fingers.
        let n = vec![finger(Polarity::Nmos, 930, "N1"), finger(Polarity::Nmos, 930, "N2")];
        let p1 = finger(Polarity::Pmos, 300, "P1");
        let p2 = finger(Polarity::Pmos, 930, "N1");
        assert_eq!(pad_bound(&problem(n.iter().cloned().chain([p1.clone(), p2.clone()]).collect())), 2);
        assert_eq!(pad_bound(&problem(n.iter().cloned().chain([p2, p1]).collect())), 2);
    }

    #[test]
    fn strap_holds_a_pin_from_its_limit_on() {
        let g = test_geometry();
        // 335 nm less two 20 nm insets leaves 295 nm, a 290 nm via span and one grid step more.
        assert!(strap_holds_pin(&g, &finger(Polarity::Nmos, 335, "A")));
        assert!(!strap_holds_pin(&g, &finger(Polarity::Nmos, 330, "A")));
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
}
