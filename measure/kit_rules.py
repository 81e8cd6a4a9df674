# Kit rule checks on drawn GDS

import argparse
import math
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

# GDS layer and datatype of every layer that a check reads
LAYERS = {
    "Activ": (1, 0), "nSD.block": (7, 21), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "IND": (27, 0), "Metal3": (30, 0), "NWell": (31, 0), "PWell.block": (46, 21), "Metal4": (50, 0),
    "DigiSub": (60, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}

SPACING_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# Largest distance from N+ active outside a well to a substrate tie, in um
LU_B_REACH = 20.0

# Wide-line spacing tiers as (rule, layer, space, width above, run above), in um
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
] + [
    (f"M{number}.{tier}", f"Metal{number}", space, width, run)
    for number in range(2, 6)
    for tier, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]


class KitRuleError(Exception):
    pass


@dataclass
class Violation:
    rule: str
    layer: str
    box: db.DBox
    value: float
    limit: float

    def describe(self):
        where = f"({self.box.left:.3f}, {self.box.bottom:.3f}; {self.box.right:.3f}, {self.box.top:.3f}) um"
        if self.rule == "LU.b" and math.isinf(self.value):
            return f"LU.b N+ area has no substrate tie at all, at {where}"
        if self.rule == "LU.b":
            return f"LU.b N+ area reaches {self.value:.3f} um from a tie, above {self.limit:g} um, at {where}"
        return f"{self.rule} space {self.value:.3f} um below {self.limit:g} um on {self.layer} at {where}"


@dataclass
class RuleResult:
    name: str
    checked: int
    what: str
    violations: list = field(default_factory=list)


@dataclass
class RegionSet:
    regions: dict
    dbu: float = 0.001


def read_gds(path):
    """Read one GDS file into a RegionSet of the layers the checks read, merged over all top cells."""
    if not os.path.isfile(path):
        raise KitRuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise KitRuleError(f"{path}: unreadable ({str(error).splitlines()[0]})") from None
    if not layout.top_cells():
        raise KitRuleError(f"{path}: holds no cell")
    return region_set(layout)


def region_set(layout):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region()
        for top in layout.top_cells():
            region.insert(db.Region(top.begin_shapes_rec(index)))
        if not region.is_empty():
            regions[name] = region.merged()
    return RegionSet(regions, layout.dbu)


def as_region_set(source):
    if isinstance(source, RegionSet):
        return source
    if isinstance(source, db.Layout):
        return region_set(source)
    raise KitRuleError(f"expected a klayout.db.Layout or RegionSet, got {type(source).__name__}")


def layer(shapes, name):
    return shapes.regions.get(name, db.Region())


def extent(shapes):
    total = db.Box()
    for region in shapes.regions.values():
        total += region.bbox()
    return db.Region(total)


def disc(radius):
    # Use enough vertices that the inscribed polygon falls short of the circle by under half a grid step
    count = 8
    while radius * (1 - math.cos(math.pi / count)) > 0.5:
        count *= 2
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * index / count)),
                                round(radius * math.sin(2 * math.pi * index / count)))
                       for index in range(count)])


def point_distance(point, polygon):
    if polygon.inside(point):
        return 0.0
    best = math.inf
    for edge in polygon.each_edge():
        dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
        length = dx * dx + dy * dy
        along = 0.0
        if length:
            along = max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
        best = min(best, math.hypot(point.x - edge.p1.x - along * dx, point.y - edge.p1.y - along * dy))
    return best


def farthest_distance(area, ties, low):
    """Return how far the farthest part of area lies from ties, in dbu, given that it lies beyond low."""
    if ties.is_empty():
        return math.inf

    # Bound it from above by the corners of the area box, which holds for a convex tie. A tie of
    # another shape can break the bound, so it is doubled until the area is covered.
    box = area.bbox()
    corners = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]
    high = max(low, min(max(point_distance(corner, tie) for corner in corners) for tie in ties.each()))
    for _ in range(30):
        nearby = ties.interacting(db.Region(box.enlarged(math.ceil(high), math.ceil(high))))
        if (area - nearby.minkowski_sum(disc(high))).is_empty():
            break
        high *= 2

    # Bisect to two grid steps
    while high - low > 2:
        middle = (low + high) / 2
        if (area - nearby.minkowski_sum(disc(middle))).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_latchup(source, reach=LU_B_REACH):
    """LU.b: return the N+ areas outside a well that have any part beyond reach um of a substrate tie."""
    shapes = as_region_set(source)
    if "Activ" not in shapes.regions:
        raise KitRuleError("LU.b needs Activ shapes and there are none")

    # Derive the wells, N+ active and ties
    activ, psd, nwell = layer(shapes, "Activ"), layer(shapes, "pSD"), layer(shapes, "NWell")
    digisub = layer(shapes, "DigiSub")
    digisub_edge = digisub - digisub.sized(-1)
    pwell = extent(shapes) - layer(shapes, "PWell.block") - nwell - digisub_edge
    n_plus = (activ - (psd + layer(shapes, "nSD.block"))) & pwell
    ties = (activ & psd) & pwell

    # Cover the reach around every tie
    covered = ties.minkowski_sum(disc(reach / shapes.dbu)).merged() if not ties.is_empty() else db.Region()

    # Flag every N+ area that leaves the cover, with the distance of its farthest part
    violations = []
    for area in n_plus.each():
        outside = db.Region(area) - covered
        if outside.is_empty():
            continue
        distance = farthest_distance(db.Region(area), ties, reach / shapes.dbu)
        violations.append(Violation("LU.b", "Activ", outside.bbox().to_dtype(shapes.dbu),
                                    distance * shapes.dbu, reach))
    return RuleResult("LU.b", n_plus.count(), "N+ areas outside a well", violations)


def wide_space_errors(metal, space, width, run):
    """Return the edge pairs where a part of metal wider than width has a neighbour closer than space
    over a run above run, all in dbu."""
    # Open by half the width, so only parts wider than width stay. An odd width keeps lines of exactly
    # that width too, which flags more rather than less.
    half = width // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return db.EdgePairs()
    narrow = metal - wide
    errors = wide.space_check(space, False, db.Region.Euclidian, None, run + 1, None)
    errors += wide.separation_check(narrow, space, False, db.Region.Euclidian, None, run + 1, None)
    return errors


def check_wide_spacing(source, tiers=WIDE_SPACING):
    """Return the spaces beside wide lines on Metal1 to Metal5 and TopMetal2 that fall below their tier."""
    shapes = as_region_set(source)
    present = [name for name in SPACING_LAYERS if name in shapes.regions]
    if not present:
        raise KitRuleError("wide-line spacing needs Metal1 to Metal5 or TopMetal2 shapes and there are none")

    def dbu(value):
        return round(value / shapes.dbu)

    violations = []
    for rule, name, space, width, run in tiers:
        if name not in shapes.regions:
            continue
        metal = shapes.regions[name]

        # Keep TopMetal2 inside inductor regions out of its check
        if name == "TopMetal2":
            metal = metal - layer(shapes, "IND")

        for pair in wide_space_errors(metal, dbu(space), dbu(width), dbu(run)).each():
            violations.append(Violation(rule, name, pair.bbox().to_dtype(shapes.dbu),
                                        pair.distance() * shapes.dbu, space))
    checked = sum(shapes.regions[name].merged().count() for name in present)
    return RuleResult("wide-line spacing", checked, "metal shapes on " + ", ".join(present), violations)


RULES = {"lu_b": check_latchup, "wide_spacing": check_wide_spacing}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.kit_rules",
                                     description="Check LU.b and wide-line spacing on GDS files.",
                                     epilog="The exit status is 0 when every check passes, 1 on a violation "
                                            "and 2 when a check cannot run.")
    parser.add_argument("gds", nargs="+", help="GDS files to check")
    parser.add_argument("--rule", action="append", choices=sorted(RULES),
                        help="check only this rule (repeatable, default every rule)")
    options = parser.parse_args(argv)
    rules = options.rule or list(RULES)

    failed = broken = 0
    for path in options.gds:
        print(path, flush=True)
        try:
            shapes = read_gds(path)
        except KitRuleError as error:
            print(f"  error: {error}", flush=True)
            broken += 1
            continue
        for rule in rules:
            try:
                result = RULES[rule](shapes)
            except KitRuleError as error:
                print(f"  error: {error}", flush=True)
                broken += 1
                continue
            print(f"  {result.name}: {result.checked} {result.what} checked, "
                  f"{len(result.violations)} violations", flush=True)
            for violation in result.violations:
                print(f"    {violation.describe()}", flush=True)
            failed += bool(result.violations)

    # Report a check that could not run ahead of any violation
    if broken:
        print(f"kit_rules: {broken} checks could not run, {failed} checks found violations")
        return 2
    if failed:
        print(f"kit_rules: {failed} checks found violations")
        return 1
    print("kit_rules: every check passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
