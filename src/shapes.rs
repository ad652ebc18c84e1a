use std::collections::BTreeMap;

use crate::problem::Geometry;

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
}

/// Via1 positions that every signal pin keeps clear of the cell's Metal2. One position can be
/// taken by a neighbour's route, so the block router needs a second.
pub const MIN_ACCESS: usize = 2;

/// The manufacturing grid of the kit, on which every shape and via lies.
pub const GRID: i64 = 5;

/// Via1 positions on the 5 nm grid that a pin's Metal1 encloses and whose Metal2 pad, lengthened
/// along y to the Metal2 area rule, keeps its spacing to the given Metal2. The Metal1 enclosure
/// takes the wide side either way, as the kit's Via1 definitions do. The Metal2 pad takes the
/// narrow enclosure across x and the endcap along y, as a vertical Metal2 wire does.
///
/// The block router's wire or fill may lengthen the pad up or down, so we judge each side whose
/// lengthened pad stays inside the cell's height and require all of them to be clear. A position
/// with neither side inside counts nothing.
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

    // Via and pad sizes
    let half = g.via / 2;
    let (m1_narrow, m1_wide) = (half + g.m1_via_enclosure, half + g.m1_via_endcap);
    let (m2_side, m2_end) = (half + g.m2_via_enclosure, half + g.m2_via_endcap);

    // Length for the area rule
    let area_length = (g.m2_area + g.m2_width - 1) / g.m2_width;
    let length = ((area_length + GRID - 1) / GRID * GRID).max(2 * m2_end);

    let mut count = 0;
    let mut x = x0;
    while x <= bounds.x1 {
        // Metal2 near this column
        let near: Vec<Rect> = metal2.iter().filter(|r| (r.x0 - (x + m2_side)).max(x - m2_side - r.x1) < g.m2_space).copied().collect();
        let clear = |pad: &Rect| near.iter().all(|r| r.distance(pad) >= g.m2_space as f64);

        let mut y = y0;
        while y <= bounds.y1 {
            let enclosed = full(&Rect::around(x, y, m1_wide, m1_narrow)) || full(&Rect::around(x, y, m1_narrow, m1_wide));
            if enclosed {
                let up = Rect::new(x - m2_side, y - m2_end, x + m2_side, y - m2_end + length);
                let down = Rect::new(x - m2_side, y + m2_end - length, x + m2_side, y + m2_end);
                let (up_inside, down_inside) = (up.y0 >= 0 && up.y1 <= g.height, down.y0 >= 0 && down.y1 <= g.height);
                if (up_inside || down_inside) && (!up_inside || clear(&up)) && (!down_inside || clear(&down)) {
                    count += 1;
                }
            }
            y += GRID;
        }
        x += GRID;
    }
    count
}

/// The representative of a member of a union-find forest, halving the path on the way.
pub fn find(parent: &mut [usize], i: usize) -> usize {
    let mut i = i;
    while parent[i] != i {
        parent[i] = parent[parent[i]];
        i = parent[i];
    }
    i
}

/// Groups the shapes of one layer into touching pieces.
pub fn pieces(shapes: &[Shape], layer: Layer) -> Vec<Vec<Rect>> {
    let rects: Vec<Rect> = shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect();
    let mut group: Vec<usize> = (0..rects.len()).collect();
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

    use crate::problem::tests::test_geometry;

    // A bar 210 nm high holds a Via1 only with the wide enclosure along it: 290 nm gives one
    // position, 295 nm two. The bars start at y = 1000 rather than at the cell's bottom edge, so
    // that both lengthened pads of the via at y = 1105 (960 to 1680 and 530 to 1250) fit in the cell.
    #[test]
    fn access_counts_positions_along_a_bar() {
        let g = test_geometry();
        assert_eq!(access_points(&g, &[Rect::new(0, 1000, 290, 1210)], &[]), 1);
        assert_eq!(access_points(&g, &[Rect::new(0, 1000, 295, 1210)], &[]), 2);
        assert_eq!(access_points(&g, &[Rect::new(0, 1000, 285, 1210)], &[]), 0);
        assert_eq!(access_points(&g, &[Rect::new(0, 1000, 145, 1210), Rect::new(145, 1000, 295, 1210)], &[]), 2);
    }

    // The side of the pad of a via at x = 150 reaches x = 250, so Metal2 from x = 460 clears both
    // positions and Metal2 from x = 455 only the one at x = 145.
    #[test]
    fn access_needs_metal2_spacing_from_the_pad() {
        let g = test_geometry();
        let bar = [Rect::new(0, 1000, 295, 1210)];
        assert_eq!(access_points(&g, &bar, &[Rect::new(460, 0, 700, 3780)]), 2);
        assert_eq!(access_points(&g, &bar, &[Rect::new(455, 0, 700, 3780)]), 1);
        assert_eq!(access_points(&g, &bar, &[Rect::new(-700, 0, -160, 3780), Rect::new(460, 0, 700, 3780)]), 1);
        assert_eq!(access_points(&g, &bar, &[Rect::new(460, 0, 700, 3780), Rect::new(-700, 0, -160, 3780)]), 1);
        assert_eq!(access_points(&g, &bar, &[Rect::new(0, 1000, 295, 1210)]), 0);
    }

    // The via at (145, 1105) has its pad from y = 960 to 1250. Lengthened upward to 720 nm it
    // reaches y = 1680, so Metal2 from y = 1890 keeps the 210 nm space and from y = 1885 does not,
    // although both clear the short pad by more than 600 nm.
    #[test]
    fn access_judges_the_pad_lengthened_upward() {
        let g = test_geometry();
        let bar = [Rect::new(0, 1000, 290, 1210)];
        assert_eq!(access_points(&g, &bar, &[Rect::new(45, 1890, 245, 2400)]), 1);
        assert_eq!(access_points(&g, &bar, &[Rect::new(45, 1885, 245, 2400)]), 0);
    }

    // Lengthened downward, the same pad reaches y = 530, so Metal2 up to y = 320 keeps the space
    // and Metal2 up to y = 325 does not.
    #[test]
    fn access_judges_the_pad_lengthened_downward() {
        let g = test_geometry();
        let bar = [Rect::new(0, 1000, 290, 1210)];
        assert_eq!(access_points(&g, &bar, &[Rect::new(45, 0, 245, 320)]), 1);
        assert_eq!(access_points(&g, &bar, &[Rect::new(45, 0, 245, 325)]), 0);
    }

    // A via at y = 570 lengthened downward would reach y = -5, outside the cell, so only its
    // upward pad from y = 425 is judged. Metal2 up to y = 215 keeps the space to it and Metal2
    // up to y = 220 does not. Five nanometres higher, at y = 575, the downward pad reaches y = 0,
    // stays inside and runs over the Metal2 below.
    #[test]
    fn access_skips_a_side_that_leaves_the_cell() {
        let g = test_geometry();
        let low = [Rect::new(0, 465, 290, 675)];
        assert_eq!(access_points(&g, &low, &[Rect::new(45, 0, 245, 215)]), 1);
        assert_eq!(access_points(&g, &low, &[Rect::new(45, 0, 245, 220)]), 0);
        assert_eq!(access_points(&g, &[Rect::new(0, 470, 290, 680)], &[Rect::new(45, 0, 245, 215)]), 0);
    }

    // In a cell 1000 nm high a via at y = 500 would reach y = 1075 upward and y = -75 downward.
    // At the kit's height a via at y = 105 already has its short pad below the cell, from y = -40.
    #[test]
    fn access_needs_one_side_inside_the_cell() {
        let mut g = test_geometry();
        assert_eq!(access_points(&g, &[Rect::new(0, 0, 290, 210)], &[]), 0);
        g.height = 1000;
        assert_eq!(access_points(&g, &[Rect::new(0, 395, 290, 605)], &[]), 0);
    }

    // The wide Metal2 from y = 1890 clears the upward pad of the via at (145, 1105). The narrow
    // Metal2 below clears the downward pad when it ends at y = 320 and spoils it at y = 325,
    // whichever shape comes first.
    #[test]
    fn access_is_independent_of_the_order_of_metal2() {
        let g = test_geometry();
        let bar = [Rect::new(0, 1000, 290, 1210)];
        let above = Rect::new(-700, 1890, 900, 3780);
        for (below, count) in [(Rect::new(100, 0, 190, 320), 1), (Rect::new(100, 0, 190, 325), 0)] {
            assert_eq!(access_points(&g, &bar, &[above, below]), count);
            assert_eq!(access_points(&g, &bar, &[below, above]), count);
        }
    }

    #[test]
    fn access_of_no_metal1_is_zero() {
        let g = test_geometry();
        assert_eq!(access_points(&g, &[], &[]), 0);
        assert_eq!(access_points(&g, &[], &[Rect::new(0, 0, 200, 720)]), 0);
    }

    #[test]
    fn union_area_counts_overlap_once() {
        let rects = [Rect::new(0, 0, 100, 100), Rect::new(50, 0, 150, 100)];
        assert_eq!(union_area(&rects), 15000);
        assert_eq!(union_area(&[]), 0);
    }
}
