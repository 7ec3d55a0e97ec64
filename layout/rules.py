# ----------------------------------------------------------------------------
# rules.py  substrate tie distance and wide-metal spacing
# ----------------------------------------------------------------------------
"""Rule LU.b and the wide-metal spacing rules of IHP SG13G2, measured on
one cell of a GDS file.  Prints one 'name = number' line a figure and then
one line a violation.  Exits 0 only when both rules hold, 1 on a violation
and 2 when the cell cannot be measured."""
import argparse
import dataclasses
import math
import pathlib
import sys

import klayout.db as db

# ============================================================================
# Layers and rules
# ============================================================================
# Layer numbers are those of the kit's layer properties (tech/sg13g2.lyp) and
# of its DRC layer definitions (drc/rule_decks/layers_def.drc).  Derived
# layers follow the deck's general derivations (drc/ihp-sg13g2.drc): N+ is
# Activ outside pSD and nSD.block, PWell is everything outside NWell and
# PWell.block, and a substrate tie (ptap) is P+ Activ in PWell.
LAYERS = {
    "Activ":       (1, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

# LU_b of drc/rule_decks/sg13g2_tech_default.json, rule 7.2 in the deck's
# rule table (drc/docs/main_rules.md)
LU_B_UM = 20.0


@dataclasses.dataclass(frozen=True)
class WideRule:
    name:      str
    layer:     str
    space_um:  float
    width_um:  float
    run_um:    float
    exclude:   str = ""

    @property
    def figure(self):
        return self.name.lower().replace(".", "_") + "_violations"


# M1_e, M1_f, Mn_e, Mn_f and TM2_bR of sg13g2_tech_default.json with their
# _w (width) and _cr (parallel run) companions, rules 5.16, 5.17 and 5.25 in
# main_rules.md.  Width and run are both strict lower bounds.
WIDE_RULES = (
    WideRule("M1.e",   "Metal1",    0.22,  0.30,  1.0),
    WideRule("M1.f",   "Metal1",    0.60, 10.0,  10.0),
    WideRule("M2.e",   "Metal2",    0.24,  0.39,  1.0),
    WideRule("M2.f",   "Metal2",    0.60, 10.0,  10.0),
    WideRule("M3.e",   "Metal3",    0.24,  0.39,  1.0),
    WideRule("M3.f",   "Metal3",    0.60, 10.0,  10.0),
    WideRule("M4.e",   "Metal4",    0.24,  0.39,  1.0),
    WideRule("M4.f",   "Metal4",    0.60, 10.0,  10.0),
    WideRule("M5.e",   "Metal5",    0.24,  0.39,  1.0),
    WideRule("M5.f",   "Metal5",    0.60, 10.0,  10.0),
    WideRule("TM2.bR", "TopMetal2", 5.00,  5.0,  50.0, exclude="IND"),
)

DISC_SIDES = 256


class RulesError(Exception):
    pass


@dataclasses.dataclass
class LubViolation:
    area:        db.DBox
    farthest:    db.DPoint
    distance_um: float

    def line(self):
        where = (f"N+ ({self.area.left:.3f}, {self.area.bottom:.3f})"
                 f"-({self.area.right:.3f}, {self.area.top:.3f}) um")
        if math.isinf(self.distance_um):
            return f"LU.b  {where}: no substrate tie in the cell"
        return (f"LU.b  {where}: farthest point ({self.farthest.x:.3f}, "
                f"{self.farthest.y:.3f}) um is {self.distance_um:.3f} um from a tie")


@dataclasses.dataclass
class SpaceViolation:
    rule:     WideRule
    place:    db.DPoint
    space_um: float
    run_um:   float

    def line(self):
        return (f"{self.rule.name}  ({self.place.x:.3f}, {self.place.y:.3f}) um: "
                f"space {self.space_um:.3f} um over {self.run_um:.3f} um beside "
                f"{self.rule.layer} wider than {self.rule.width_um:g} um, "
                f"needs {self.rule.space_um:.2f} um")


@dataclasses.dataclass
class Report:
    figures:    dict
    violations: list

    @property
    def passed(self):
        return not self.violations


# ============================================================================
# Input
# ============================================================================
def load(path, cell_name=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: KLayout cannot read it ({error})") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RulesError(f"{path}: no cell {cell_name}")
        return layout, cell

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise RulesError(f"{path}: {len(tops)} top cells ({names}), give --cell")
    return layout, tops[0]


def shapes(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def lub_layers(layout, cell):
    """N+ area in PWell and substrate ties, flattened and merged."""
    activ = shapes(layout, cell, "Activ")
    psd = shapes(layout, cell, "pSD")
    outside_pwell = shapes(layout, cell, "NWell") + shapes(layout, cell, "PWell.block")

    n_plus = (activ - psd - shapes(layout, cell, "nSD.block") - outside_pwell).merged()
    ties = ((activ & psd) - outside_pwell).merged()
    return n_plus, ties


# ============================================================================
# LU.b
# ============================================================================
def disc(radius):
    """Polygon inscribed in a circle of the radius, vertices rounded inwards.

    Offsets by it never reach past the true distance, so the distance found
    errs high by at most radius * (1 - cos(pi / DISC_SIDES)), 1.5 nm at 20 um.
    """
    points = []
    for k in range(DISC_SIDES):
        angle = 2.0 * math.pi * k / DISC_SIDES
        points.append(db.Point(math.trunc(radius * math.cos(angle)),
                               math.trunc(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(n_plus, ties, radius):
    """Parts of n_plus farther than the radius (dbu) from every tie."""
    return n_plus - ties.minkowski_sum(disc(radius))


def farthest_distance(n_plus, ties, low=0):
    """Largest distance in dbu from any point of n_plus to the nearest tie.

    Bisection on the offset radius; low must be a radius that still leaves
    part of n_plus uncovered.  Returns inf without ties and 0 without N+.
    """
    if n_plus.is_empty():
        return 0
    if ties.is_empty():
        return math.inf

    box = n_plus.bbox() + ties.bbox()
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / DISC_SIDES)) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(n_plus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def lub_check(n_plus, ties, dbu, limit_um=LU_B_UM):
    """Worst distance in um and one violation per N+ area past the limit."""
    limit = round(limit_um / dbu)
    worst = farthest_distance(n_plus, ties)
    violations = []
    if worst <= limit:
        return worst * dbu, violations

    for polygon in n_plus.each():
        area = db.Region(polygon)
        if not ties.is_empty() and uncovered(area, ties, limit).is_empty():
            continue
        distance = farthest_distance(area, ties, low=limit)
        if math.isinf(distance):
            farthest = polygon.bbox().center()
        else:
            farthest = uncovered(area, ties, distance - 1).bbox().center()
        violations.append(LubViolation(polygon.bbox().to_dtype(dbu),
                                       farthest.to_dtype(dbu),
                                       distance * dbu))

    violations.sort(key=lambda item: (-item.distance_um, item.area.left, item.area.bottom))
    return worst * dbu, violations


# ============================================================================
# Wide-metal spacing
# ============================================================================
def parallel_run(pair):
    """Length over which the two edges of a pair face each other."""
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0.0
    ux = (first.p2.x - first.p1.x) / length
    uy = (first.p2.y - first.p1.y) / length
    ends = sorted((point.x - first.p1.x) * ux + (point.y - first.p1.y) * uy
                  for point in (second.p1, second.p2))
    return max(0.0, min(length, ends[1]) - max(0.0, ends[0]))


def pair_key(pair):
    edges = []
    for edge in (pair.first, pair.second):
        ends = sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)))
        edges.append(tuple(ends))
    return tuple(sorted(edges))


def wide_space_check(metal, rule, dbu, exclude=None):
    """Spaces below the rule beside parts of metal wider than its width.

    The wide part is the opening of the layer by half the width, so a line of
    exactly the width drops out.  Its boundary edges are checked against every
    edge of the layer, without shielding.  The kit's deck checks the layer
    against its wide part with shielding on, and so passes two wide lines too
    close to each other and a notch between two wide arms of one polygon.
    """
    half_width = round(rule.width_um / dbu / 2)
    space = round(rule.space_um / dbu)
    run = round(rule.run_um / dbu)

    source = metal - exclude if exclude is not None else metal
    wide = source.sized(-half_width).sized(half_width).merged()
    if wide.is_empty():
        return []
    wide_edges = wide.edges() & metal.edges()

    pairs = wide_edges.separation_check(metal.edges(), space, False, db.Edges.Euclidian,
                                        None, run + 1, None)
    violations, seen = [], set()
    for pair in pairs.each():
        key = pair_key(pair)
        if key in seen:
            continue
        seen.add(key)
        violations.append(SpaceViolation(rule, pair.bbox().center().to_dtype(dbu),
                                         pair.distance() * dbu, parallel_run(pair) * dbu))
    return violations


# ============================================================================
# Report
# ============================================================================
def measure(layout, cell):
    dbu = layout.dbu
    n_plus, ties = lub_layers(layout, cell)
    metals = {rule.layer: shapes(layout, cell, rule.layer) for rule in WIDE_RULES}
    if n_plus.is_empty() and all(metal.is_empty() for metal in metals.values()):
        raise RulesError(f"cell {cell.name}: no N+ area and no metal, nothing to measure")

    worst_um, lub_violations = lub_check(n_plus, ties, dbu)
    figures = {
        "lub_n_plus_areas": n_plus.count(),
        "lub_ties":         ties.count(),
        "lub_worst_um":     worst_um,
        "lub_violations":   len(lub_violations),
    }

    space_violations = []
    for rule in WIDE_RULES:
        exclude = shapes(layout, cell, rule.exclude) if rule.exclude else None
        found = wide_space_check(metals[rule.layer], rule, dbu, exclude)
        found.sort(key=lambda item: (item.space_um, item.place.x, item.place.y))
        figures[rule.figure] = len(found)
        space_violations += found
    figures["wide_space_violations"] = len(space_violations)

    return Report(figures, lub_violations + space_violations)


def check_file(path, cell_name=None):
    layout, cell = load(path, cell_name)
    return measure(layout, cell)


def format_figure(value):
    if isinstance(value, int):
        return str(value)
    if math.isinf(value):
        return "inf"
    return f"{value:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)

    try:
        report = check_file(args.gds, args.cell)
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for name, value in report.figures.items():
        print(f"{name} = {format_figure(value)}")
    for violation in report.violations:
        print(violation.line())
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
