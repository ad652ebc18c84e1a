#!/usr/bin/env python3
"""Measure the sg13g2 row frame from the kit's own cells and write template/sg13g2.toml.

Run with a python that has the KLayout module (``import klayout.db``):

    $PYTHON_EXE template/measure.py            # measure and write template/sg13g2.toml
    $PYTHON_EXE template/measure.py --check    # measure and compare with the committed file
    $PYTHON_EXE template/measure.py --print    # measure and print the TOML, write nothing

Sources (all under $PDK_ROOT/ihp-sg13g2):
  libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds   cell layouts (override with --gds)
  libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef   SITE CoreSite, MACRO SIZE/SITE
  libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef      MANUFACTURINGGRID, Metal1/Metal2 DIRECTION, PITCH, OFFSET
  libs.tech/klayout/tech/sg13g2.lyp                layer name -> GDS layer/datatype

No GDS layer number appears in this script: every layer is looked up by its name in the .lyp.

The frame is measured from each named cell separately (by default sg13g2_inv_1, sg13g2_or4_1 and
sg13g2_a22oi_1). Shapes on a layer are merged before they are measured, so duplicated or overlapping
shapes count as the area they cover. If a cell's frame is malformed, or the cells disagree on any item,
the script names the cell and the item and exits non-zero without writing anything.

Every length is an integer number of nanometres and must lie on the kit's manufacturing grid.
"""

import argparse
import os
import re
import sys
import xml.etree.ElementTree as ET
from decimal import Decimal
from fractions import Fraction
from pathlib import Path

try:
    import tomllib
except ModuleNotFoundError:  # Python < 3.11
    try:
        import tomli as tomllib
    except ModuleNotFoundError:
        tomllib = None

try:
    import klayout.db as db
except ImportError as exc:
    sys.exit(f"measure.py: error: cannot import klayout.db ({exc}); "
             "run with a python that has the klayout module (pip install klayout)")


SCRIPT_DIR = Path(__file__).resolve().parent
DEFAULT_TEMPLATE = SCRIPT_DIR / "sg13g2.toml"
DEFAULT_CELLS = ["sg13g2_inv_1", "sg13g2_or4_1", "sg13g2_a22oi_1"]

KIT_DIR = "ihp-sg13g2"
REL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
REL_CELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
REL_TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
REL_LYP = "libs.tech/klayout/tech/sg13g2.lyp"

SITE_NAME = "CoreSite"
RAIL_LAYER = "Metal1"
ROUTING_LAYERS = ("Metal1", "Metal2")

# Layer names as they appear in the .lyp (<name>...</name>).
LYP_NAMES = {
    "boundary": "prBoundary.boundary",
    "metal1": f"{RAIL_LAYER}.drawing",
    "nwell": "NWell.drawing",
    "psd": "pSD.drawing",
    "activ": "Activ.drawing",
    "cont": "Cont.drawing",
}


class MeasureError(Exception):
    """A problem that stops the measurement; the message is printed as is."""


# --------------------------------------------------------------------------------------------
# Kit files
# --------------------------------------------------------------------------------------------

def kit_paths(gds_override):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set; it must point at the directory that holds ihp-sg13g2")
    kit = Path(pdk_root) / KIT_DIR
    paths = {
        "gds": Path(gds_override) if gds_override else kit / REL_GDS,
        "cell_lef": kit / REL_CELL_LEF,
        "tech_lef": kit / REL_TECH_LEF,
        "lyp": kit / REL_LYP,
    }
    missing = [p for p in paths.values() if not p.is_file()]
    if missing:
        lines = "\n".join(f"  missing kit file: {p}" for p in missing)
        raise MeasureError(f"cannot measure the row frame (PDK_ROOT={pdk_root}):\n{lines}")
    return paths


def read_lyp(path):
    """Return {layer name: (layer, datatype)} from a KLayout layer properties file."""
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as exc:
        raise MeasureError(f"{path}: not a readable layer properties file ({exc})")
    table = {}
    for props in root.iter("properties"):
        name = (props.findtext("name") or "").strip()
        source = (props.findtext("source") or "").strip()
        m = re.match(r"^(\d+)/(\d+)(?:@\S+)?$", source)
        if not name or not m:
            continue
        ld = (int(m.group(1)), int(m.group(2)))
        if name in table and table[name] != ld:
            raise MeasureError(f"{path}: layer name {name!r} has two sources, "
                               f"{table[name][0]}/{table[name][1]} and {ld[0]}/{ld[1]}")
        table[name] = ld
    return table


def lookup_layers(lyp_path):
    table = read_lyp(lyp_path)
    layers = {}
    for key, name in LYP_NAMES.items():
        if name not in table:
            raise MeasureError(f"{lyp_path}: no layer named {name!r}")
        layers[key] = table[name]
    return layers


def _strip_lef_comments(text):
    return re.sub(r"#[^\n]*", "", text)


def _lef_blocks(text, keyword):
    """{name: body} for top-level 'KEYWORD name' ... 'END name' blocks."""
    pat = re.compile(rf"^[ \t]*{keyword}[ \t]+(\S+)[ \t]*\n(.*?)^[ \t]*END[ \t]+\1\b",
                     re.M | re.S)
    return {m.group(1): m.group(2) for m in pat.finditer(text)}


def _lef_statements(body):
    """Split a block body into statements (lists of tokens). Nested blocks (PIN, OBS) are not
    separated out; the callers only read keywords that do not occur inside them."""
    return [s.split() for s in body.split(";") if s.split()]


def um_to_nm(text, where):
    nm = Decimal(text) * 1000
    if nm != nm.to_integral_value():
        raise MeasureError(f"{where}: {text} um is not a whole number of nanometres")
    return int(nm)


def read_tech_lef(path):
    text = _strip_lef_comments(path.read_text())
    m = re.search(r"^\s*MANUFACTURINGGRID\s+(\S+)\s*;", text, re.M)
    if not m:
        raise MeasureError(f"{path}: no MANUFACTURINGGRID statement")
    grid = um_to_nm(m.group(1), f"{path}: MANUFACTURINGGRID")
    blocks = _lef_blocks(text, "LAYER")
    routing = {}
    for name in ROUTING_LAYERS:
        if name not in blocks:
            raise MeasureError(f"{path}: no LAYER {name} block")
        info = {}
        for st in _lef_statements(blocks[name]):
            key = st[0].upper()
            if key == "DIRECTION":
                info["direction"] = st[1].lower()
            elif key == "PITCH":
                vals = {um_to_nm(v, f"{path}: LAYER {name} PITCH") for v in st[1:]}
                if len(vals) != 1:
                    raise MeasureError(f"{path}: LAYER {name} has different x and y PITCH "
                                       f"{' '.join(st[1:])}; the template expects one pitch")
                info["pitch"] = vals.pop()
            elif key == "OFFSET":
                vals = {um_to_nm(v, f"{path}: LAYER {name} OFFSET") for v in st[1:]}
                info["offset"] = max(vals, key=abs)
        for key in ("direction", "pitch"):
            if key not in info:
                raise MeasureError(f"{path}: LAYER {name} has no {key.upper()}")
        # The plan puts tracks at x = pitch*k and y = pitch*j, i.e. the kit's OFFSET must be 0.
        if info.get("offset", 0) != 0:
            raise MeasureError(f"{path}: LAYER {name} OFFSET is {info['offset']} nm; "
                               "the template assumes tracks at whole multiples of the pitch (OFFSET 0)")
        routing[name] = info
    return grid, routing


def read_cell_lef(path):
    text = _strip_lef_comments(path.read_text())
    sites = {}
    for name, body in _lef_blocks(text, "SITE").items():
        for st in _lef_statements(body):
            if st[0].upper() == "SIZE" and len(st) == 4 and st[2].upper() == "BY":
                sites[name] = (um_to_nm(st[1], f"{path}: SITE {name} SIZE"),
                               um_to_nm(st[3], f"{path}: SITE {name} SIZE"))
    macros = {}
    for name, body in _lef_blocks(text, "MACRO").items():
        info = {}
        for st in _lef_statements(body):
            key = st[0].upper()
            if key == "SIZE" and len(st) == 4 and st[2].upper() == "BY" and "size" not in info:
                info["size"] = (um_to_nm(st[1], f"{path}: MACRO {name} SIZE"),
                                um_to_nm(st[3], f"{path}: MACRO {name} SIZE"))
            elif key == "SITE" and len(st) >= 2 and "site" not in info:
                info["site"] = st[1]
            elif key == "ORIGIN" and len(st) == 3 and "origin" not in info:
                info["origin"] = (um_to_nm(st[1], f"{path}: MACRO {name} ORIGIN"),
                                  um_to_nm(st[2], f"{path}: MACRO {name} ORIGIN"))
        macros[name] = info
    return sites, macros


# --------------------------------------------------------------------------------------------
# Geometry helpers (all in database units; converted to nm at the end)
# --------------------------------------------------------------------------------------------

def layer_region(layout, cell, ld, merged=True):
    """Region of one layer/datatype in a cell, hierarchy flattened; merged unless told not to."""
    li = layout.find_layer(ld[0], ld[1])
    region = db.Region()
    if li is not None:
        region = db.Region(cell.begin_shapes_rec(li))
    if merged:
        region.merge()
    else:
        region.merged_semantics = False
    return region


def polygons(region):
    return [p for p in region.each()]


def is_box(poly):
    return poly.is_box()


def full_width_bands(region, x0, x1):
    """Maximal y intervals over which `region` covers the whole x range [x0, x1]."""
    ys = set()
    for poly in region.each():
        for pt in poly.each_point_hull():
            ys.add(pt.y)
        for h in range(poly.holes()):
            for pt in poly.each_point_hole(h):
                ys.add(pt.y)
    ys = sorted(ys)
    bands = []
    for ya, yb in zip(ys, ys[1:]):
        strip = db.Region(db.Box(x0, ya, x1, yb))
        if (strip - region).is_empty():
            if bands and bands[-1][1] == ya:
                bands[-1][1] = yb
            else:
                bands.append([ya, yb])
    return [tuple(b) for b in bands]


def _runs_past_sides(region, W, H, lo, hi):
    """True if `region` has area left of x = 0 or right of x = W within the band lo..hi."""
    outside = db.Region(db.Box(-H, lo, 0, hi)) + db.Region(db.Box(W, lo, W + H, hi))
    return not (region & outside).is_empty()


# --------------------------------------------------------------------------------------------
# Per-cell measurement
# --------------------------------------------------------------------------------------------

class CellFrame:
    """Items measured in one cell. `items` maps 'table.key' to an int/str, or None when the cell has
    no such feature; `problems` lists items whose shape breaks the frame's own assumptions."""

    def __init__(self, name):
        self.name = name
        self.items = {}
        self.problems = []
        self.notes = []

    def problem(self, item, text):
        self.problems.append(f"{self.name}: {item}: {text}")

    def note(self, item, text):
        self.notes.append(f"{self.name}: {item}: {text}")


def measure_cell(layout, cell_name, layers, nm, macros, sites):
    frame = CellFrame(cell_name)
    it = frame.items
    cell = layout.cell(cell_name)
    if cell is None:
        raise MeasureError(f"{cell_name}: no such cell in the GDS")

    # ---- boundary, height, site -------------------------------------------------------------
    bnd = polygons(layer_region(layout, cell, layers["boundary"]))
    if len(bnd) != 1 or not bnd[0].is_box():
        frame.problem("row.boundary", f"expected one {LYP_NAMES['boundary']} rectangle, found "
                      f"{len(bnd)} shape(s)")
        for key in ("row.height_nm", "row.site"):
            it[key] = None
        return frame
    box = bnd[0].bbox()
    if box.left != 0 or box.bottom != 0:
        frame.problem("row.boundary", f"{LYP_NAMES['boundary']} box starts at "
                      f"({nm(box.left)}, {nm(box.bottom)}) nm, not at the origin")
    W, H = box.right, box.top
    it["row.height_nm"] = nm(H)

    macro = macros.get(cell_name)
    if macro is None:
        frame.problem("row.site", "no MACRO of this name in the cell LEF")
        it["row.site"] = None
    else:
        it["row.site"] = macro.get("site")
        if macro.get("size") != (nm(W), nm(H)):
            frame.problem("row.height_nm", f"LEF MACRO SIZE {macro.get('size')} nm differs from the "
                          f"{LYP_NAMES['boundary']} box ({nm(W)}, {nm(H)}) nm")
        if macro.get("origin", (0, 0)) != (0, 0):
            frame.problem("row.boundary", f"LEF MACRO ORIGIN is {macro['origin']} nm, not (0, 0)")
        site = sites.get(macro.get("site"))
        if site is not None:
            if site[1] != nm(H):
                frame.problem("row.height_nm", f"cell height {nm(H)} nm differs from SITE "
                              f"{macro.get('site')} height {site[1]} nm")
            if nm(W) % site[0] != 0:
                frame.problem("row.site_width_nm", f"cell width {nm(W)} nm is not a whole number "
                              f"of {site[0]} nm sites")

    # ---- Metal1 rails -----------------------------------------------------------------------
    m1 = layer_region(layout, cell, layers["metal1"])
    bands = full_width_bands(m1, 0, W)
    rails = {}
    for rail, y in (("VSS", 0), ("VDD", H)):
        hits = [b for b in bands if b[0] <= y <= b[1]]
        if not hits:
            frame.problem("rails.width_nm", f"no {RAIL_LAYER} shape covers the full cell width "
                          f"at y = {nm(y)} nm ({rail} rail)")
            continue
        lo, hi = hits[0]
        rails[rail] = (lo, hi)
        if (lo + hi) != 2 * y:
            frame.problem("rails.width_nm", f"{rail} rail spans y {nm(lo)}..{nm(hi)} nm, "
                          f"not centred on y = {nm(y)} nm")
        if _runs_past_sides(m1, W, H, lo, hi):
            frame.problem("rails.width_nm", f"{rail} rail {RAIL_LAYER} runs past a side edge "
                          "of the cell")
    widths = {nm(hi - lo) for lo, hi in rails.values()}
    if len(rails) == 2 and len(widths) != 1:
        frame.problem("rails.width_nm", f"VSS rail is {nm(rails['VSS'][1] - rails['VSS'][0])} nm "
                      f"wide, VDD rail {nm(rails['VDD'][1] - rails['VDD'][0])} nm")
    it["rails.layer"] = RAIL_LAYER if rails else None
    it["rails.width_nm"] = nm(rails["VSS"][1] - rails["VSS"][0]) if "VSS" in rails else None

    # ---- NWell ------------------------------------------------------------------------------
    nw = polygons(layer_region(layout, cell, layers["nwell"]))
    for key in ("nwell.y_bottom_nm", "nwell.y_top_nm", "nwell.side_overhang_nm"):
        it[key] = None
    if len(nw) > 1:
        frame.problem("nwell", f"{len(nw)} separate NWell shapes, expected one")
    elif len(nw) == 1:
        b = nw[0].bbox()
        if not nw[0].is_box():
            frame.problem("nwell", "NWell is not a rectangle")
        it["nwell.y_bottom_nm"] = nm(b.bottom)
        it["nwell.y_top_nm"] = nm(b.top)
        left, right = -b.left, b.right - W
        if left != right:
            frame.problem("nwell.side_overhang_nm", f"NWell overhangs the left edge by {nm(left)} nm "
                          f"and the right edge by {nm(right)} nm")
        it["nwell.side_overhang_nm"] = nm(left)

    # ---- pSD: tap strip under VSS and PMOS area ---------------------------------------------
    psd = polygons(layer_region(layout, cell, layers["psd"]))
    for part in ("tap", "pmos"):
        for key in ("y_bottom_nm", "y_top_nm", "side_overhang_nm"):
            it[f"psd.{part}_{key}"] = None
    tap = [p for p in psd if p.bbox().bottom <= 0 <= p.bbox().top]
    pmos = [p for p in psd if not (p.bbox().bottom <= 0 <= p.bbox().top)]
    for part, found in (("tap", tap), ("pmos", pmos)):
        what = "tap strip (on y = 0)" if part == "tap" else "PMOS area (off y = 0)"
        if len(found) != 1:
            if found:
                frame.problem(f"psd.{part}", f"{len(found)} separate pSD shapes in the {what}, "
                              "expected one")
            continue
        p = found[0]
        b = p.bbox()
        if not p.is_box():
            frame.problem(f"psd.{part}", f"pSD {what} is not a rectangle")
        it[f"psd.{part}_y_bottom_nm"] = nm(b.bottom)
        it[f"psd.{part}_y_top_nm"] = nm(b.top)
        left, right = -b.left, b.right - W
        if left != right:
            frame.problem(f"psd.{part}_side_overhang_nm", f"pSD {what} overhangs the left edge by "
                          f"{nm(left)} nm and the right edge by {nm(right)} nm")
        it[f"psd.{part}_side_overhang_nm"] = nm(left)
        # Say so when the drawn shapes are not the merged one (e.g. a second, shorter box inside it).
        raw = [r.bbox() for r in layer_region(layout, cell, layers["psd"], merged=False).each()
               if r.bbox().overlaps(b)]
        if len(raw) > 1:
            drawn = "; ".join(f"x {nm(r.left)}..{nm(r.right)}, y {nm(r.bottom)}..{nm(r.top)}"
                              for r in sorted(raw, key=lambda r: (r.left, r.right)))
            frame.note(f"psd.{part}", f"{len(raw)} overlapping pSD shapes ({drawn} nm) merge into "
                       f"x {nm(b.left)}..{nm(b.right)}, y {nm(b.bottom)}..{nm(b.top)} nm; "
                       "the merged shape is measured")

    # ---- taps: Activ strips under the rails and their contacts --------------------------------
    # The tap strip is the full-width band of Activ on the rail line. In some kit cells the strip
    # merges with a transistor's source diffusion; the band ignores such attached areas.
    activ = layer_region(layout, cell, layers["activ"])
    activ_bands = full_width_bands(activ, 0, W)
    cont = polygons(layer_region(layout, cell, layers["cont"]))
    for key in ("vss_activ_y_bottom_nm", "vss_activ_y_top_nm", "vdd_activ_y_bottom_nm",
                "vdd_activ_y_top_nm", "contact_pitch_nm", "contact_first_x_nm", "contact_size_nm"):
        it[f"taps.{key}"] = None
    contact_rows = {}
    for rail, y in (("vss", 0), ("vdd", H)):
        hits = [b for b in activ_bands if b[0] <= y <= b[1]]
        if not hits:
            frame.problem(f"taps.{rail}_activ", f"no Activ strip covers the full cell width at "
                          f"y = {nm(y)} nm ({rail.upper()} rail)")
            continue
        lo, hi = hits[0]
        if lo + hi != 2 * y:
            frame.problem(f"taps.{rail}_activ", f"Activ strip y {nm(lo)}..{nm(hi)} nm is not "
                          f"centred on the rail at y = {nm(y)} nm")
        if _runs_past_sides(activ, W, H, lo, hi):
            frame.problem(f"taps.{rail}_activ", f"Activ strip under the {rail.upper()} rail runs "
                          "past a side edge of the cell")
        it[f"taps.{rail}_activ_y_bottom_nm"] = nm(lo)
        it[f"taps.{rail}_activ_y_top_nm"] = nm(hi)
        band = db.Region(db.Box(0, lo, W, hi))
        row = [c.bbox() for c in cont if (db.Region(c) - band).is_empty()]
        row.sort(key=lambda cb: cb.left)
        contact_rows[rail] = row

    if contact_rows:
        sizes = {(cb.width(), cb.height()) for row in contact_rows.values() for cb in row}
        if len(sizes) > 1 or any(w != h for w, h in sizes):
            frame.problem("taps.contact_size_nm", "tap contacts are not all squares of one size: "
                          + ", ".join(f"{nm(w)}x{nm(h)}" for w, h in sorted(sizes)))
        if sizes:
            it["taps.contact_size_nm"] = nm(min(sizes)[0])
        xs = {rail: [cb.left for cb in row] for rail, row in contact_rows.items()}
        for rail, row in contact_rows.items():
            y = 0 if rail == "vss" else H
            if not row:
                frame.problem("taps.contact_pitch_nm", f"no contacts in the {rail.upper()} tap strip")
            for cb in row:
                if cb.bottom + cb.top != 2 * y:
                    frame.problem("taps.contact_size_nm", f"{rail.upper()} tap contact at x = "
                                  f"{nm(cb.left)} nm is not centred on y = {nm(y)} nm")
        ref = xs.get("vss") or xs.get("vdd") or []
        if len(xs) == 2 and xs["vss"] != xs["vdd"]:
            frame.problem("taps.contact_first_x_nm", "VSS and VDD tap contacts are at different x: "
                          f"{[nm(x) for x in xs['vss']]} vs {[nm(x) for x in xs['vdd']]} nm")
        if ref:
            it["taps.contact_first_x_nm"] = nm(ref[0])
        steps = {b - a for a, b in zip(ref, ref[1:])}
        if len(steps) > 1:
            frame.problem("taps.contact_pitch_nm", "tap contacts are not evenly spaced: x = "
                          f"{[nm(x) for x in ref]} nm")
        if len(steps) == 1:
            pitch = steps.pop()
            it["taps.contact_pitch_nm"] = nm(pitch)
            # One contact per pitch along the whole cell, as many as fit inside it.
            size = contact_rows["vss" if "vss" in xs and xs["vss"] else "vdd"][0].width()
            expected = [x for x in range(ref[0], W, pitch) if x + size <= W]
            if ref != expected:
                frame.problem("taps.contact_pitch_nm", f"contacts at x = {[nm(x) for x in ref]} nm do "
                              f"not fill the cell width {nm(W)} nm at one per {nm(pitch)} nm")

    return frame


# --------------------------------------------------------------------------------------------
# Whole measurement
# --------------------------------------------------------------------------------------------

def measure(cells, gds_override=None):
    paths = kit_paths(gds_override)
    layers = lookup_layers(paths["lyp"])
    grid, routing = read_tech_lef(paths["tech_lef"])
    sites, macros = read_cell_lef(paths["cell_lef"])
    if SITE_NAME not in sites:
        raise MeasureError(f"{paths['cell_lef']}: no SITE {SITE_NAME} with a SIZE")

    layout = db.Layout()
    try:
        layout.read(str(paths["gds"]))
    except Exception as exc:  # klayout raises RuntimeError with its own text
        raise MeasureError(f"{paths['gds']}: cannot read GDS ({exc})")
    dbu_nm = Fraction(str(layout.dbu)) * 1000

    def nm(v):
        x = dbu_nm * v
        if x.denominator != 1:
            raise MeasureError(f"{paths['gds']}: coordinate {v} dbu is not a whole number of nm")
        return int(x)

    absent = [c for c in cells if layout.cell(c) is None]
    if absent:
        raise MeasureError(f"{paths['gds']}: no cell named {', '.join(absent)}")
    frames = [measure_cell(layout, c, layers, nm, macros, sites) for c in cells]
    for f in frames:
        for n in f.notes:
            print(f"measure.py: note: {n}", file=sys.stderr)

    problems = [p for f in frames for p in f.problems]
    # Cross-cell agreement: every item must have the same value in every cell.
    ref = frames[0]
    for f in frames[1:]:
        for item in sorted(set(ref.items) | set(f.items)):
            a, b = ref.items.get(item), f.items.get(item)
            if a != b:
                show = lambda v: "absent" if v is None else repr(v)
                problems.append(f"{f.name}: {item}: {show(b)}, but {ref.name} has {show(a)}")
    missing = [k for k, v in ref.items.items() if v is None]
    if not problems and missing:
        problems.append(f"{', '.join(cells)}: none of the cells has " + ", ".join(missing))
    if problems:
        raise MeasureError("the cells do not give one row frame:\n"
                           + "\n".join(f"  {p}" for p in problems))

    v = dict(ref.items)
    site_w, site_h = sites[SITE_NAME]
    if v["row.site"] != SITE_NAME:
        raise MeasureError(f"{ref.name}: row.site: LEF SITE is {v['row.site']}, expected {SITE_NAME}")

    m1, m2 = routing["Metal1"], routing["Metal2"]
    data = {
        "row": {"height_nm": v["row.height_nm"], "site": v["row.site"], "site_width_nm": site_w},
        "rails": {"layer": v["rails.layer"], "width_nm": v["rails.width_nm"]},
        "nwell": {"y_bottom_nm": v["nwell.y_bottom_nm"], "y_top_nm": v["nwell.y_top_nm"],
                  "side_overhang_nm": v["nwell.side_overhang_nm"]},
        "psd": {"tap_y_bottom_nm": v["psd.tap_y_bottom_nm"], "tap_y_top_nm": v["psd.tap_y_top_nm"],
                "pmos_y_bottom_nm": v["psd.pmos_y_bottom_nm"],
                "pmos_y_top_nm": v["psd.pmos_y_top_nm"]},
        "taps": {k: v[f"taps.{k}"] for k in (
            "vss_activ_y_bottom_nm", "vss_activ_y_top_nm", "vdd_activ_y_bottom_nm",
            "vdd_activ_y_top_nm", "contact_pitch_nm", "contact_first_x_nm", "contact_size_nm")},
        "routing": {"metal1_direction": m1["direction"], "metal1_pitch_nm": m1["pitch"],
                    "metal1_tracks": v["row.height_nm"] // m1["pitch"],
                    "metal2_direction": m2["direction"], "metal2_pitch_nm": m2["pitch"]},
    }
    tap_oh, pmos_oh = v["psd.tap_side_overhang_nm"], v["psd.pmos_side_overhang_nm"]
    if tap_oh == pmos_oh:
        data["psd"]["side_overhang_nm"] = tap_oh
    else:
        data["psd"]["tap_side_overhang_nm"] = tap_oh
        data["psd"]["pmos_side_overhang_nm"] = pmos_oh

    off_grid = [f"{t}.{k} = {x}" for t, kv in data.items() for k, x in kv.items()
                if k.endswith("_nm") and x % grid != 0]
    if off_grid:
        raise MeasureError(f"lengths off the {grid} nm manufacturing grid: " + ", ".join(off_grid))
    return data


# --------------------------------------------------------------------------------------------
# TOML
# --------------------------------------------------------------------------------------------

def render(data, cells):
    if len(cells) > 1:
        names = ", ".join(cells[:-1]) + " and " + cells[-1]
    else:
        names = cells[0]
    h = data["row"]["height_nm"]
    p1 = data["routing"]["metal1_pitch_nm"]
    n1 = data["routing"]["metal1_tracks"]
    if h % p1 == 0:
        tracks_note = (f"floor(height / pitch); y = j*pitch, j = 0..{n1}: j = 0 and {n1} on the "
                       f"rails, {n1 - 1} strictly between")
    else:
        tracks_note = (f"floor(height / pitch); y = j*pitch, j = 0..{n1}: j = 0 on the VSS rail, "
                       f"{n1} strictly between")
    comments = {
        ("row", "site_width_nm"): "LEF SITE SIZE",
        ("rails", "width_nm"): "centred on y = 0 and y = height, full cell width",
        ("nwell", "side_overhang_nm"): "past both side edges of the cell",
        ("psd", "tap_y_bottom_nm"): "strip under VSS",
        ("psd", "pmos_y_bottom_nm"): "PMOS area",
        ("psd", "side_overhang_nm"): "past both side edges, tap strip and PMOS area alike",
        ("psd", "tap_side_overhang_nm"): "tap strip, past both side edges",
        ("psd", "pmos_side_overhang_nm"): "PMOS area, past both side edges",
        ("taps", "vss_activ_y_bottom_nm"): "Activ strip under VSS, full cell width",
        ("taps", "vdd_activ_y_bottom_nm"): "Activ strip under VDD, full cell width",
        ("taps", "contact_pitch_nm"): "contacts along each tap strip, one per pitch",
        ("taps", "contact_first_x_nm"): "left edge of the first tap contact",
        ("taps", "contact_size_nm"): "square, centred on the rail",
        ("routing", "metal1_pitch_nm"): "LEF PITCH, OFFSET 0",
        ("routing", "metal1_tracks"): tracks_note,
        ("routing", "metal2_pitch_nm"): "LEF PITCH, OFFSET 0",
    }
    out = [f"# Generated by template/measure.py from the kit's {names}. "
           "Do not edit by hand; rerun the script.", ""]
    for table, kv in data.items():
        out.append(f"[{table}]")
        for key, value in kv.items():
            text = f'"{value}"' if isinstance(value, str) else str(value)
            line = f"{key} = {text}"
            note = comments.get((table, key))
            if note:
                line = f"{line:<32}# {note}"
            out.append(line)
        out.append("")
    return "\n".join(out)


def flatten(data):
    return {f"{t}.{k}": v for t, kv in data.items() if isinstance(kv, dict) for k, v in kv.items()}


def check(data, template_path):
    if tomllib is None:
        raise MeasureError("--check needs tomllib (Python 3.11+) or the tomli package")
    if not template_path.is_file():
        raise MeasureError(f"{template_path}: no such template to check")
    try:
        committed = tomllib.loads(template_path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise MeasureError(f"{template_path}: not valid TOML ({exc})")
    fresh, old = flatten(data), flatten(committed)
    loose = [t for t, kv in committed.items() if not isinstance(kv, dict)]
    diffs = [f"  {k}: not a table in the file" for k in loose]
    for key in sorted(set(fresh) | set(old)):
        if key not in old:
            diffs.append(f"  {key}: missing from the file, measured {fresh[key]!r}")
        elif key not in fresh:
            diffs.append(f"  {key}: in the file ({old[key]!r}) but not measured")
        elif fresh[key] != old[key] or type(fresh[key]) is not type(old[key]):
            diffs.append(f"  {key}: file has {old[key]!r}, measured {fresh[key]!r}")
    return diffs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    mode = ap.add_mutually_exclusive_group()
    mode.add_argument("--check", action="store_true",
                      help="compare a fresh measurement with the template file; exit 1 if they differ")
    mode.add_argument("--print", action="store_true", dest="print_only",
                      help="print the generated TOML instead of writing it")
    ap.add_argument("--template", type=Path, default=DEFAULT_TEMPLATE,
                    help=f"template file to write or check (default {DEFAULT_TEMPLATE})")
    ap.add_argument("--cells", nargs="+", default=DEFAULT_CELLS, metavar="CELL",
                    help="cells to measure (default: %(default)s)")
    ap.add_argument("--gds", type=Path, default=None,
                    help="read cell layouts from this GDS instead of the kit's sg13g2_stdcell.gds")
    args = ap.parse_args(argv)

    try:
        data = measure(args.cells, args.gds)
        text = render(data, args.cells)
        if args.check:
            diffs = check(data, args.template)
            if diffs:
                print(f"{args.template} differs from a fresh measurement:")
                print("\n".join(diffs))
                return 1
            print(f"{args.template} matches a fresh measurement of {', '.join(args.cells)}")
            return 0
        if args.print_only:
            sys.stdout.write(text)
            return 0
        args.template.write_text(text)
        print(f"wrote {args.template}")
        return 0
    except MeasureError as exc:
        print(f"measure.py: error: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
