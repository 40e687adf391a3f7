import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# KIT LAYERS (rule_decks/layers_def.drc)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# KIT VALUES (rule_decks/sg13g2_tech_default.json)
LATCHUP_REACH = 20.0  # LU_b


@dataclass(frozen=True)
class Spacing:
    name: str
    layer: str
    wide: float  # line wider than this
    run: float  # parallel run longer than this
    space: float
    outside_inductors: bool = False


# Names as the kit's deck outputs them (beol/5_16_metal1.drc, 5_17_metaln.drc, 5_25_topmetal2.drc).
SPACINGS = (
    [Spacing("M1.e", "Metal1", 0.3, 1.0, 0.22)]
    + [Spacing(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
    + [Spacing(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(1, 6)]
    + [Spacing("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, outside_inductors=True)]
)

SEARCH = 4  # spaces up to this many limits away give the worst figure of a clean rule
DISK_POINTS = 256  # inscribed polygon, at most 1.6 nm short of a circle at 20 um


class LayoutError(Exception):
    pass


class Unmeasured(Exception):
    pass


@dataclass
class Result:
    rule: str
    violations: int | None
    text: str

    @property
    def passed(self):
        return self.violations == 0

    def line(self):
        if self.violations is None:
            return f"{self.rule}: not measured, {self.text}"
        plural = "" if self.violations == 1 else "s"
        return f"{self.rule}: {self.violations} violation{plural}, {self.text}"


# LAYOUT

def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path}: empty file")

    # KLayout reads several formats and takes some text files for an empty layout, so insist on GDS.
    with path.open("rb") as stream:
        head = stream.read(4)
    if head != b"\x00\x06\x00\x02":
        raise LayoutError(f"{path}: not a GDS file (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise LayoutError(f"{path}: unreadable GDS ({str(problem).splitlines()[0]})") from problem

    tops = list(layout.top_cells())
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise LayoutError(f"{path}: {len(tops)} top cells ({names}), expected one")
    top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"{path}: top cell {top.name} holds no shapes")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(layout, value):
    return round(value / layout.dbu)


# LU.b

def disk(radius):
    step = 2 * math.pi / DISK_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(DISK_POINTS)])


def beyond(nplus, ties, radius):
    """The N+ areas with a part farther than radius (database units) from every tie."""
    return nplus.not_inside(ties.minkowski_sum(disk(radius)).merged())


def farthest(nplus, ties, start):
    """Smallest radius in database units that reaches every part of every N+ area."""
    lower, upper = 0, start
    while not beyond(nplus, ties, upper).is_empty():
        lower, upper = upper, 2 * upper
    while upper - lower > 1:
        middle = (lower + upper) // 2
        if beyond(nplus, ties, middle).is_empty():
            upper = middle
        else:
            lower = middle
    return upper


def latchup(layout, top):
    digisub = shapes(layout, top, DIGISUB)
    gap = digisub - digisub.sized(-um(layout, 0.001))
    pwell = db.Region(top.bbox()) - shapes(layout, top, PWELL_BLOCK) - shapes(layout, top, NWELL) - gap

    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    nplus = ((activ - psd - shapes(layout, top, NSD_BLOCK)) & pwell).merged()
    ties = ((activ & psd) & pwell).merged().interacting(shapes(layout, top, CONT))
    if nplus.is_empty():
        # The core holds NMOS devices, so a layout without N+ Activ in PWell was not read as drawn.
        raise Unmeasured("no N+ Activ outside NWell in the layout")

    limit = f"(limit {LATCHUP_REACH:g} um)"
    if ties.is_empty():
        return Result("LU.b", nplus.count(), f"no substrate tie in the layout {limit}")

    # The kit's deck passes an N+ area once any part of it is within reach of a tie; here every part must be.
    reach = um(layout, LATCHUP_REACH)
    violations = beyond(nplus, ties, reach).count()
    worst = farthest(nplus, ties, reach) * layout.dbu
    return Result("LU.b", violations, f"worst {worst:.2f} um from a substrate tie {limit}")


# WIDE-METAL SPACING

def spacing(layout, top, rule):
    metal = shapes(layout, top, METALS[rule.layer])
    source = metal - shapes(layout, top, IND) if rule.outside_inductors else metal
    half = um(layout, rule.wide / 2)
    wide = source.sized(-half).sized(half)
    limit = f"(limit {rule.space:g} um)"
    if wide.is_empty():
        return Result(rule.name, 0, f"no {rule.layer} wider than {rule.wide:g} um {limit}")

    # Run taken as the kit's deck does, 1 nm beyond the figure
    def pairs(distance):
        run = um(layout, rule.run + 0.001)
        return metal.separation_check(wide, um(layout, distance), False, db.Region.Projection, None, run, None)

    # Two wide lines flag their gap from both sides, so count merged markers rather than edge pairs.
    found = pairs(rule.space).polygons().merged()
    nearby = pairs(SEARCH * rule.space)
    where = f"beside {rule.layer} wider than {rule.wide:g} um over a run above {rule.run:g} um"
    if nearby.is_empty():
        return Result(rule.name, 0, f"no space under {SEARCH * rule.space:g} um {where} {limit}")
    worst = min(pair.distance() for pair in nearby.each()) * layout.dbu
    return Result(rule.name, found.count(), f"worst {worst:.3f} um {where} {limit}")


# RUN

def measure(path):
    layout, top = load(path)
    results = []
    checks = [("LU.b", lambda: latchup(layout, top))]
    checks += [(rule.name, lambda rule=rule: spacing(layout, top, rule)) for rule in SPACINGS]
    for name, check in checks:
        try:
            results.append(check())
        except Unmeasured as problem:
            results.append(Result(name, None, str(problem)))
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python -m peaknull.rules LAYOUT.gds")
    try:
        results = measure(argv[0])
    except LayoutError as problem:
        sys.exit(f"rules: {problem}")

    for result in results:
        print(result.line())
    failed = [result.rule for result in results if not result.passed]
    for rule in failed:
        print(f"rules: {rule} failed", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
