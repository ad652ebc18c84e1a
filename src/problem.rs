use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use serde::{Deserialize, Serialize};

use crate::cdl::{self, Polarity};
use crate::rules::Rules;
use crate::shapes::find;
use crate::template::Template;
use crate::tracks;

/// Every length the later stages need, in nanometres, derived from the kit's rules and the row template.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Geometry {
    pub height: i64,
    pub site: i64,
    pub slot_pitch: i64,
    pub rail_half: i64,
    pub contact: i64,
    pub contact_space: i64,
    pub activ_enclosure: i64,
    pub poly_enclosure: i64,
    pub activ_space: i64,
    pub gate_endcap: i64,
    pub poly_space: i64,
    pub poly_to_activ: i64,
    pub contact_to_gate_activ: i64,
    pub poly_area: i64,
    pub m1_space: i64,
    pub m1_endcap: i64,
    pub m1_area: i64,
    pub m1_wide_space: i64,
    pub m1_wire_half: i64,
    pub via: i64,
    pub via_space: i64,
    pub m1_via_enclosure: i64,
    pub m1_via_endcap: i64,
    pub m2_width: i64,
    pub m2_space: i64,
    pub m2_via_enclosure: i64,
    pub m2_via_endcap: i64,
    pub m2_area: i64,
    pub node_half_height: i64,
    pub n_activ_bottom: i64,
    pub p_activ_top: i64,
    pub n_max_finger: i64,
    pub p_max_finger: i64,
    pub levels: Vec<i64>,
    pub metal1_pitch: i64,
    pub metal2_pitch: i64,
}

fn round_down(value: i64, grid: i64) -> i64 {
    value.div_euclid(grid) * grid
}

/// Metal1 tracks between the rows. Every track bought for the channel costs both rows a
/// track pitch of finger width, so the channel is chosen for the devices: two levels, placed
/// where the narrower of the two rows' finger limits is widest. Two levels are the fewest that
/// let an NMOS and a PMOS gate pad of different nets share a column (the Row template section of
/// the plan, and R12 of its design review).
pub const CHANNEL_LEVELS: usize = 2;

fn channel(tracks: &[i64], n_room: &dyn Fn(i64) -> i64, p_room: &dyn Fn(i64) -> i64, smallest: i64) -> Result<Vec<i64>, String> {
    let mut best: Option<(i64, &[i64])> = None;
    for window in tracks.windows(CHANNEL_LEVELS) {
        let limit = n_room(window[0]).min(p_room(window[CHANNEL_LEVELS - 1]));
        if limit >= smallest && best.map_or(true, |(widest, _)| limit > widest) {
            best = Some((limit, window));
        }
    }
    best.map(|(_, window)| window.to_vec())
        .ok_or_else(|| format!("no {CHANNEL_LEVELS} Metal1 tracks leave room for a contacted finger in both rows"))
}

impl Geometry {
    pub fn derive(rules: &Rules, template: &Template) -> Result<Geometry, String> {
        let contact = rules.nm("Cnt_a")?;
        let activ_enclosure = rules.nm("Cnt_c")?;
        let m1_space = rules.nm("M1_b")?;
        let m1_endcap = rules.nm("M1_c1")?;
        let via = rules.nm("V1_a")?;
        let m1_via_enclosure = rules.nm("V1_c")?;
        let rail_half = template.rail_width / 2;
        let poly_pad_half = contact / 2 + rules.nm("Cnt_d")?;

        // Two ways to step from one contact column to the next; the wider sets the slot.
        let gate_step = rules.nm("Gat_a")? + 2 * rules.nm("Cnt_f")? + contact;
        let break_step = contact + 2 * activ_enclosure + rules.nm("Act_b")?;
        let slot_pitch = gate_step.max(break_step);

        // The rows sit as close to the rails as the pSD gate rules and the strap-to-rail space allow.
        let n_activ_bottom = (template.tap_psd_top + rules.nm("pSD_j")?)
            .max(template.tap_psd_top + rules.nm("pSD_d")?)
            .max(rail_half + m1_space - activ_enclosure + m1_endcap);
        let p_activ_top = (template.pmos_psd_top - rules.nm("pSD_i")?)
            .min(template.height - rail_half - m1_space + activ_enclosure - m1_endcap);

        // Channel levels are Metal1 tracks with room for a contacted finger on both sides.
        let node_half_height = via / 2 + m1_via_enclosure;
        let smallest_finger = 2 * activ_enclosure + contact;
        let n_room = |y: i64| -> i64 {
            let metal = y - node_half_height - m1_space - m1_endcap + activ_enclosure;
            let poly = y - poly_pad_half - rules.nm("Gat_d").unwrap_or(i64::MAX);
            let contact_on_poly = y - contact / 2 - rules.nm("Cnt_e").unwrap_or(i64::MAX);
            metal.min(poly).min(contact_on_poly) - n_activ_bottom
        };
        let p_room = |y: i64| -> i64 {
            let metal = y + node_half_height + m1_space + m1_endcap - activ_enclosure;
            let poly = y + poly_pad_half + rules.nm("Gat_d").unwrap_or(i64::MAX);
            let contact_on_poly = y + contact / 2 + rules.nm("Cnt_e").unwrap_or(i64::MAX);
            p_activ_top - metal.max(poly).max(contact_on_poly)
        };
        let pitch = template.metal1_pitch;
        let tracks: Vec<i64> = (1..template.height / pitch).map(|j| j * pitch).collect();
        let levels = channel(&tracks, &n_room, &p_room, smallest_finger)?;
        let n_max_finger = round_down(n_room(levels[0]), 5);
        let p_max_finger = round_down(p_room(*levels.last().unwrap()), 5);

        Ok(Geometry {
            height: template.height,
            site: template.site_width,
            slot_pitch,
            rail_half,
            contact,
            contact_space: rules.nm("Cnt_b")?,
            activ_enclosure,
            poly_enclosure: rules.nm("Cnt_d")?,
            activ_space: rules.nm("Act_b")?,
            gate_endcap: rules.nm("Gat_c")?,
            poly_space: rules.nm("Gat_b")?,
            poly_to_activ: rules.nm("Gat_d")?,
            contact_to_gate_activ: rules.nm("Cnt_e")?,
            poly_area: rules.nm2("Gat_e")?,
            m1_space,
            m1_endcap,
            m1_area: rules.nm2("M1_d")?,
            m1_wide_space: rules.nm("M1_e")?,
            m1_wire_half: (rules.nm("M1_a")? + 9) / 10 * 5,
            via,
            via_space: rules.nm("V1_b")?,
            m1_via_enclosure,
            m1_via_endcap: rules.nm("V1_c1")?,
            m2_width: rules.nm("Mn_a")?,
            m2_space: rules.nm("Mn_b")?,
            m2_via_enclosure: rules.nm("Vn_c")?,
            m2_via_endcap: rules.nm("Vn_c1")?,
            m2_area: rules.nm2("Mn_d")?,
            node_half_height,
            n_activ_bottom,
            p_activ_top,
            n_max_finger,
            p_max_finger,
            levels,
            metal1_pitch: template.metal1_pitch,
            metal2_pitch: template.metal2_pitch,
        })
    }

    /// Sites needed for a given number of slots: half a slot of margin on each side.
    pub fn sites_for(&self, slots: i64) -> i64 {
        let width = self.slot_pitch * (slots + 1);
        (width + self.site - 1) / self.site
    }
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Finger {
    pub device: String,
    pub index: i64,
    pub polarity: Polarity,
    pub w: i64,
    pub l: i64,
    pub drain: String,
    pub gate: String,
    pub source: String,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Problem {
    pub cell: String,
    pub kit: String,
    pub ports: Vec<String>,
    pub directions: BTreeMap<String, char>,
    pub labels: Vec<String>,
    pub power: String,
    pub ground: String,
    pub devices: Vec<cdl::Device>,
    pub fingers: Vec<Finger>,
    /// Chains of fingers whose order is fixed: fingers of one device, and interchangeable devices.
    pub ordered: Vec<Vec<usize>>,
    /// Slots that the fuller row needs with its diffusion breaks.
    pub row_bound_slots: i64,
    /// Slots that the gate pads need.
    pub pad_bound_slots: i64,
    pub lower_bound_slots: i64,
    pub lower_bound_sites: i64,
    pub max_slots: i64,
    pub geometry: Geometry,
}

/// The parts of a cell's cell.toml that the generator reads. Its function, style, drive,
/// nearest kit gate and release are there for the Verilog and datasheet writers.
#[derive(Debug, Clone, Deserialize)]
pub struct CellDescription {
    pub keeper: Vec<String>,
    #[serde(default)]
    pub interchangeable: Vec<Vec<String>>,
}

impl CellDescription {
    pub fn load(path: &Path) -> Result<CellDescription, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
        toml::from_str(&text).map_err(|e| format!("{}: {}", path.display(), e))
    }
}

const LABELS: [&str; 2] = ["DYN", "N_FOOT"];

pub fn build(
    subckt: &cdl::Subckt,
    description: &CellDescription,
    kit: &str,
    geometry: Geometry,
) -> Result<Problem, String> {
    let cell = &subckt.name;
    let power = "VDD".to_string();
    let ground = "VSS".to_string();
    for rail in [&power, &ground] {
        if subckt.pininfo.get(rail.as_str()) != Some(&'B') {
            return Err(format!("{cell}: port {rail} must be present with direction B"));
        }
    }
    for label in LABELS {
        let used = subckt.devices.iter().any(|d| [&d.drain, &d.gate, &d.source].iter().any(|n| n.as_str() == label));
        if !used {
            return Err(format!("{cell}: the schematic has no net {label}"));
        }
    }
    for keeper in &description.keeper {
        if !subckt.devices.iter().any(|d| &d.name == keeper) {
            return Err(format!("{cell}: keeper device {keeper} is not in the schematic"));
        }
    }

    // Fold devices into fingers that fit their row.
    let mut fingers = Vec::new();
    let mut ordered = Vec::new();
    let mut first_finger: BTreeMap<String, usize> = BTreeMap::new();
    for device in &subckt.devices {
        let (body, limit) = match device.polarity {
            Polarity::Nmos => (&ground, geometry.n_max_finger),
            Polarity::Pmos => (&power, geometry.p_max_finger),
        };
        if &device.body != body {
            return Err(format!("{cell}: device {} has body {}, not {}", device.name, device.body, body));
        }
        let count = device.ng.max((device.w_nm + limit - 1) / limit);
        let narrowest = 2 * geometry.activ_enclosure + geometry.contact;
        if device.w_nm / count < narrowest {
            return Err(format!("{cell}: device {} has fingers of {} nm, narrower than a contacted {} nm", device.name, device.w_nm / count, narrowest));
        }
        let finger_w = device.w_nm / count;
        let (bottom, top) = tracks::span(&geometry, device.polarity, finger_w);
        if !tracks::contacts_below_row_cut(&geometry, device.polarity, bottom, top) {
            return Err(format!("{cell}: device {} has fingers of {finger_w} nm, which hold no contact below the row level", device.name));
        }
        if device.w_nm % (5 * count) != 0 {
            return Err(format!("{cell}: device {} of {} nm does not fold into {} fingers on the 5 nm grid", device.name, device.w_nm, count));
        }
        let mut chain = Vec::new();
        for index in 0..count {
            chain.push(fingers.len());
            fingers.push(Finger {
                device: device.name.clone(),
                index,
                polarity: device.polarity,
                w: device.w_nm / count,
                l: device.l_nm,
                drain: device.drain.clone(),
                gate: device.gate.clone(),
                source: device.source.clone(),
            });
        }
        first_finger.insert(device.name.clone(), chain[0]);
        if chain.len() > 1 {
            ordered.push(chain);
        }
    }

    // Interchangeable devices keep their order, which breaks the pigeonhole symmetry.
    let class_of = |gate: &str| -> Option<usize> {
        description.interchangeable.iter().position(|group| group.iter().any(|p| p == gate))
    };
    let mut classes: BTreeMap<String, Vec<&cdl::Device>> = BTreeMap::new();
    for device in &subckt.devices {
        let mut terminals = [device.drain.clone(), device.source.clone()];
        terminals.sort();
        let gate_key = match class_of(&device.gate) {
            Some(group) => format!("group{group}"),
            None => format!("net:{}", device.gate),
        };
        let key = format!(
            "{:?}/{}/{}/{}/{}/{}/{}",
            device.polarity, device.w_nm, device.l_nm, device.ng, terminals[0], terminals[1], gate_key
        );
        classes.entry(key).or_default().push(device);
    }
    for members in classes.values() {
        if members.len() > 1 {
            ordered.push(members.iter().map(|d| first_finger[&d.name]).collect());
        }
    }

    let mut problem = Problem {
        cell: cell.clone(),
        kit: kit.to_string(),
        ports: subckt.ports.clone(),
        directions: subckt.pininfo.clone(),
        labels: LABELS.iter().map(|s| s.to_string()).collect(),
        power,
        ground,
        devices: subckt.devices.clone(),
        fingers,
        ordered,
        row_bound_slots: 0,
        pad_bound_slots: 0,
        lower_bound_slots: 0,
        lower_bound_sites: 0,
        max_slots: 0,
        geometry,
    };

    // The model searches up to half as many slots again as the bound, which no cell of the
    // library has needed; a cell that needs more fails to solve and names its stage.
    problem.row_bound_slots = lower_bound(&problem.fingers);
    problem.pad_bound_slots = tracks::pad_bound(&problem);
    problem.lower_bound_slots = problem.row_bound_slots.max(problem.pad_bound_slots);
    problem.lower_bound_sites = problem.geometry.sites_for(problem.lower_bound_slots);
    problem.max_slots = problem.lower_bound_slots + (problem.lower_bound_slots + 1) / 2;
    Ok(problem)
}

/// Slots that a row needs at least: its fingers, plus one break between every two diffusion
/// chains. A connected diffusion graph with k odd-degree nets needs max(1, k / 2) chains.
pub fn row_lower_bound(fingers: &[&Finger]) -> i64 {
    if fingers.is_empty() {
        return 0;
    }
    let mut nets: BTreeSet<&str> = BTreeSet::new();
    for f in fingers {
        nets.insert(&f.drain);
        nets.insert(&f.source);
    }
    let nets: Vec<&str> = nets.into_iter().collect();
    let index = |n: &str| nets.iter().position(|m| *m == n).unwrap();
    let mut parent: Vec<usize> = (0..nets.len()).collect();
    let mut degree = vec![0i64; nets.len()];
    let mut used = vec![false; nets.len()];
    for f in fingers {
        let (a, b) = (index(&f.drain), index(&f.source));
        degree[a] += 1;
        degree[b] += 1;
        used[a] = true;
        used[b] = true;
        let (ra, rb) = (find(&mut parent, a), find(&mut parent, b));
        parent[ra] = rb;
    }
    let mut odd: BTreeMap<usize, i64> = BTreeMap::new();
    for i in 0..nets.len() {
        if used[i] {
            let root = find(&mut parent, i);
            *odd.entry(root).or_insert(0) += degree[i] % 2;
        }
    }
    let chains: i64 = odd.values().map(|k| (k / 2).max(1)).sum();
    fingers.len() as i64 + chains - 1
}

pub fn lower_bound(fingers: &[Finger]) -> i64 {
    [Polarity::Nmos, Polarity::Pmos]
        .iter()
        .map(|p| row_lower_bound(&fingers.iter().filter(|f| f.polarity == *p).collect::<Vec<_>>()))
        .max()
        .unwrap_or(0)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    fn finger(drain: &str, source: &str) -> Finger {
        Finger {
            device: "M".into(),
            index: 0,
            polarity: Polarity::Nmos,
            w: 500,
            l: 130,
            drain: drain.into(),
            gate: "G".into(),
            source: source.into(),
        }
    }

    #[test]
    fn one_chain_needs_no_break() {
        // Z-VSS, VSS-NF twice, NF-DYN four times: odd nets Z and VSS only.
        let mut row = vec![finger("Z", "VSS"), finger("NF", "VSS"), finger("NF", "VSS")];
        for _ in 0..4 {
            row.push(finger("DYN", "NF"));
        }
        let refs: Vec<&Finger> = row.iter().collect();
        assert_eq!(row_lower_bound(&refs), 7);
    }

    #[test]
    fn odd_nets_force_breaks() {
        // Three separate devices: three components, each a chain of its own.
        let row = [finger("A", "B"), finger("C", "D"), finger("E", "F")];
        let refs: Vec<&Finger> = row.iter().collect();
        assert_eq!(row_lower_bound(&refs), 5);

        // A star of three devices on X has four odd nets, so two chains and one break.
        let star = [finger("X", "A"), finger("X", "B"), finger("X", "C")];
        let refs: Vec<&Finger> = star.iter().collect();
        assert_eq!(row_lower_bound(&refs), 4);
    }

    #[test]
    fn sites_round_up_just_past_a_site() {
        let g = Geometry { slot_pitch: 510, site: 480, ..test_geometry() };
        // 7 slots need 8 pitches, 4080 nm: 8.5 sites, so 9.
        assert_eq!(g.sites_for(7), 9);
        // 15 slots need 8160 nm, exactly 17 sites.
        assert_eq!(g.sites_for(15), 17);
        // One slot more needs 8670 nm, just past 18 sites (8640 nm).
        assert_eq!(g.sites_for(16), 19);
    }

    #[test]
    fn channel_takes_the_window_with_the_wider_narrow_row() {
        let tracks = [420, 840, 1260, 1680];
        // Room grows away from each row: the middle window balances the two rows.
        let n_room = |y: i64| y - 400;
        let p_room = |y: i64| 2000 - y;
        assert_eq!(channel(&tracks, &n_room, &p_room, 300).unwrap(), vec![840, 1260]);

        // Unequal limits in both orders: the window whose narrower row is wider wins.
        let p_high = |y: i64| 2400 - y;
        assert_eq!(channel(&tracks, &n_room, &p_high, 300).unwrap(), vec![1260, 1680]);
        let n_high = |y: i64| y + 1000;
        assert_eq!(channel(&tracks, &n_high, &p_room, 300).unwrap(), vec![420, 840]);
    }

    #[test]
    fn channel_needs_a_contacted_finger_in_both_rows() {
        let tracks = [420, 840, 1260];
        let n_room = |y: i64| y - 400;
        let p_room = |y: i64| 1700 - y;
        // The best window leaves 440 nm in the narrower row: refused just past it.
        assert_eq!(channel(&tracks, &n_room, &p_room, 440).unwrap(), vec![840, 1260]);
        assert!(channel(&tracks, &n_room, &p_room, 445).is_err());
    }

    /// Clearances of a finger of width w to the nearest channel level, as drawn: the strap to
    /// the level's Metal1, the gate pad's poly and its contact to the diffusion.
    fn finger_clearances(rules: &Rules, g: &Geometry, row: Polarity, w: i64) -> [(i64, i64); 3] {
        let strap_inset = g.activ_enclosure - g.m1_endcap;
        let pad_half = g.contact / 2 + g.poly_enclosure;
        let (edge, level) = match row {
            Polarity::Nmos => (g.n_activ_bottom + w, g.levels[0]),
            Polarity::Pmos => (g.p_activ_top - w, *g.levels.last().unwrap()),
        };
        let distance = |a: i64| (a - edge).abs();
        let toward = |d: i64| match row {
            Polarity::Nmos => level - d,
            Polarity::Pmos => level + d,
        };
        let metal = distance(toward(g.node_half_height)) + strap_inset;
        [
            (metal, rules.nm("M1_b").unwrap()),
            (distance(toward(pad_half)), rules.nm("Gat_d").unwrap()),
            (distance(toward(g.contact / 2)), rules.nm("Cnt_e").unwrap()),
        ]
    }

    #[test]
    fn rows_hold_their_finger_limit_and_fail_just_past_it() {
        let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set for this test");
        let rules = Rules::load(Path::new(&root), "ihp-sg13g2").unwrap();
        let template = Template::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/template/sg13g2.toml"))).unwrap();
        let g = Geometry::derive(&rules, &template).unwrap();
        assert_eq!(g.levels.len(), CHANNEL_LEVELS);
        for (row, limit) in [(Polarity::Nmos, g.n_max_finger), (Polarity::Pmos, g.p_max_finger)] {
            for (clearance, rule) in finger_clearances(&rules, &g, row, limit) {
                assert!(clearance >= rule, "{row:?} at {limit} nm: {clearance} under {rule}");
            }
            let past = finger_clearances(&rules, &g, row, limit + 5);
            assert!(past.iter().any(|(clearance, rule)| clearance < rule), "{row:?} still fits at {} nm", limit + 5);
        }
    }

    pub fn test_geometry() -> Geometry {
        Geometry {
            height: 3780,
            site: 480,
            slot_pitch: 510,
            rail_half: 220,
            contact: 160,
            contact_space: 180,
            activ_enclosure: 70,
            poly_enclosure: 70,
            activ_space: 210,
            gate_endcap: 180,
            poly_space: 180,
            poly_to_activ: 70,
            contact_to_gate_activ: 140,
            poly_area: 90000,
            m1_space: 180,
            m1_endcap: 50,
            m1_area: 90000,
            m1_wide_space: 220,
            m1_wire_half: 80,
            via: 190,
            via_space: 220,
            m1_via_enclosure: 10,
            m1_via_endcap: 50,
            m2_width: 200,
            m2_space: 210,
            m2_via_enclosure: 5,
            m2_via_endcap: 50,
            m2_area: 144000,
            node_half_height: 105,
            n_activ_bottom: 480,
            p_activ_top: 3300,
            n_max_finger: 515,
            p_max_finger: 515,
            levels: vec![1680, 2100],
            metal1_pitch: 420,
            metal2_pitch: 480,
        }
    }
}
