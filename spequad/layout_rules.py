# ======================================================================
# layout_rules.py  Latch-up and wide-metal space figures of a GDS
# ======================================================================

import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db


class LayoutError(Exception):
    """A layout from which a rule figure cannot be formed."""


# ----------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------

# Layer and datatype numbers from the layer definitions of the kit's
# KLayout DRC deck, which agree with the kit's KLayout layer properties.
LAYERS = {
    "Activ":       (1, 0),
    "nSD:block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell:block": (46, 21),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

LATCHUP_LAYERS = ("Activ", "pSD", "NWell")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")

# Space beside wide lines, SG13G2 Layout Rules sections 5.16, 5.17 and 5.25,
# with the values of the kit's DRC deck
WideRule = namedtuple("WideRule", "rule figure layer width run space")

WIDE_RULES = (
    WideRule("M1.e",   "metal1_wide",     "Metal1",     0.30,  1.0, 0.22),
    WideRule("M1.f",   "metal1_wide10",   "Metal1",    10.00, 10.0, 0.60),
    WideRule("M2.e",   "metal2_wide",     "Metal2",     0.39,  1.0, 0.24),
    WideRule("M2.f",   "metal2_wide10",   "Metal2",    10.00, 10.0, 0.60),
    WideRule("M3.e",   "metal3_wide",     "Metal3",     0.39,  1.0, 0.24),
    WideRule("M3.f",   "metal3_wide10",   "Metal3",    10.00, 10.0, 0.60),
    WideRule("M4.e",   "metal4_wide",     "Metal4",     0.39,  1.0, 0.24),
    WideRule("M4.f",   "metal4_wide10",   "Metal4",    10.00, 10.0, 0.60),
    WideRule("M5.e",   "metal5_wide",     "Metal5",     0.39,  1.0, 0.24),
    WideRule("M5.f",   "metal5_wide10",   "Metal5",    10.00, 10.0, 0.60),
    WideRule("TM2.bR", "topmetal2_wide",  "TopMetal2",  5.00, 50.0, 5.00),
)

# Neighbours are looked for this far beyond the required space only, so a
# wide edge with nothing that close gives no margin of its own.
WINDOW_UM = 1.0

# Sides of the polygons that stand in for the circle of the tie distance,
# coarse to fine. Their corners lie on the circle, so the distance found
# is never low and at most 0.008 % plus one grid step high.
CIRCLE_SIDES = (16, 64, 256)


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

GDS_HEADER = b"\x00\x06\x00\x02"


def read_layout(path):
    path = Path(path)
    if not path.exists():
        raise LayoutError(f"{path}: file not found")
    if not path.is_file():
        raise LayoutError(f"{path}: not a file")
    try:
        with path.open("rb") as stream:
            start = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise LayoutError(f"{path}: cannot be read ({error.strerror})") from None
    if not start:
        raise LayoutError(f"{path}: empty file")
    if start != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise LayoutError(f"{path}: unreadable GDS ({reason})") from None
    return layout


def find_cell(layout, path, name):
    if name is None:
        tops = sorted(cell.name for cell in layout.top_cells())
        if len(tops) != 1:
            raise LayoutError(
                f"{path}: {len(tops)} top cells ({' '.join(tops) or 'none'}), so --cell is needed")
        name = tops[0]
    cell = layout.cell(name)
    if cell is None:
        tops = " ".join(sorted(cell.name for cell in layout.top_cells()))
        raise LayoutError(f"{path}: no cell '{name}' (top cells: {tops or 'none'})")
    return cell


class Shapes:
    """Flat, merged regions of one cell, looked up by layer name."""

    def __init__(self, layout, cell, path):
        self.layout = layout
        self.cell = cell
        self.path = path
        self.dbu = layout.dbu
        self.regions = {}

    def region(self, name):
        if name not in self.regions:
            layer, datatype = LAYERS[name]
            index = self.layout.find_layer(layer, datatype)
            region = db.Region()
            if index is not None:
                region = db.Region(self.cell.begin_shapes_rec(index))
                region.merge()
            self.regions[name] = region
        return self.regions[name]

    def require(self, needs):
        """Fail on the layers, name to check, that have no shapes in the cell."""
        missing = [f"{name} ({LAYERS[name][0]}/{LAYERS[name][1]}) for {check}"
                   for name, check in needs.items() if self.region(name).is_empty()]
        if missing:
            raise LayoutError(
                f"{self.path}: cell {self.cell.name} has no shapes on {', '.join(missing)}")

    def to_dbu(self, microns):
        return int(round(microns / self.dbu))


# ----------------------------------------------------------------------
# LU.b, distance of N+ Activ to substrate ties (section 7.2)
# ----------------------------------------------------------------------

def circle(radius, sides):
    angles = [2 * math.pi * k / sides for k in range(sides)]
    return db.Polygon([db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle)))
                       for angle in angles])


def bisect(low, high, covered):
    """Least integer in (low, high] for which covered holds, high assumed."""
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def farthest_point(targets, ties):
    """Largest distance (dbu) from a point of targets to ties, and that point."""
    rest = targets - ties

    # Square sizing reaches between 1 and sqrt(2) times as far as a circle,
    # so its answer brackets the distance cheaply.
    extent = targets.bbox() + ties.bbox()
    top = math.ceil(math.hypot(extent.width(), extent.height())) + 2
    square = bisect(0, top, lambda size: (rest - ties.sized(size)).is_empty())
    low = square - 1
    high = math.ceil(square * math.sqrt(2) / math.cos(math.pi / CIRCLE_SIDES[0])) + 2
    rest = rest - ties.sized(max(0, math.floor(low / math.sqrt(2)) - 1))

    # A radius that leaves part of the targets uncovered keeps only that
    # part, which holds the farthest point, and grows only the ties in reach.
    state = {"rest": rest}

    def covered(radius, sides):
        near = ties.interacting(state["rest"].sized(radius + 1))
        outside = state["rest"] - near.minkowski_sum(circle(radius, sides))
        if outside.is_empty():
            return True
        state["rest"] = outside
        return False

    # Coarse polygons narrow the bracket first. A finer one holds every
    # corner of the coarser, so the upper end carries over, while the lower
    # end falls back by the coarse polygon's shortfall.
    for sides in CIRCLE_SIDES:
        distance = bisect(low, high, lambda radius: covered(radius, sides))
        low = max(0, math.floor((distance - 1) * math.cos(math.pi / sides)) - 1)
        high = distance

    # One grid step short leaves only slivers at the farthest points. Take
    # the place of one, because several far spots can lie anywhere.
    covered(distance - 1, CIRCLE_SIDES[-1])
    sliver = next(state["rest"].each())
    return distance, sliver.bbox().center()


def latchup(shapes):
    activ = shapes.region("Activ")
    psd = shapes.region("pSD")
    substrate = (shapes.region("NWell") + shapes.region("PWell:block")).merged()

    nplus = (activ - psd - shapes.region("nSD:block")) - substrate
    ties = (activ & psd) - substrate
    if nplus.is_empty():
        raise LayoutError(
            f"{shapes.path}: cell {shapes.cell.name} has no N+ Activ outside NWell, "
            f"so LU.b has nothing to measure")
    if ties.is_empty():
        raise LayoutError(
            f"{shapes.path}: cell {shapes.cell.name} has no substrate tie "
            f"(P+ Activ outside NWell), so LU.b cannot be measured")

    # Every point of the N+ area is measured, where the kit's deck only
    # asks that some part of it lie within reach of a tie.
    distance, point = farthest_point(nplus, ties)
    return [
        ("lub_distance_um", distance * shapes.dbu),
        ("lub_x_um",        point.x * shapes.dbu),
        ("lub_y_um",        point.y * shapes.dbu),
        ("lub_nplus_areas", nplus.count()),
        ("lub_ties",        ties.count()),
    ]


# ----------------------------------------------------------------------
# Space beside wide lines
# ----------------------------------------------------------------------

def wide_space(shapes, rule):
    """Wide-line edges checked and least space beside them (um, or None)."""
    metal = shapes.region(rule.layer)
    candidates = metal

    # TM2.bR is not checked over inductors
    if rule.layer == "TopMetal2":
        candidates = metal - shapes.region("IND")

    half = shapes.to_dbu(rule.width / 2)
    wide = candidates.sized(-half).sized(half)
    run = shapes.to_dbu(rule.run) + 1
    reach = shapes.to_dbu(rule.space + WINDOW_UM)

    # Each wide line is measured against the other lines only, because the
    # rules give the space between lines and leave notches to M1.b and
    # Mn.b. The wide part keeps whole edges where a narrow branch leaves
    # it, so a short stub does not split a parallel run.
    count = 0
    distances = []
    for polygon in metal.interacting(wide).each():
        line = db.Region(polygon)
        edges = (wide & line).edges().merged().with_length(run, None, False)
        if edges.is_empty():
            continue
        count += edges.count()
        others = metal.interacting(line.sized(reach)) - line
        pairs = edges.separation_check(others.edges(), reach, False, db.Metrics.Euclidian,
                                       None, run, None)
        distances += [pair.distance() for pair in pairs.each()]

    space = min(distances) * shapes.dbu if distances else None
    return count, space


def wide_spaces(shapes, metals):
    figures = []
    notes = []
    total = 0
    margins = []
    for rule in WIDE_RULES:
        if rule.layer not in metals:
            continue
        count, space = wide_space(shapes, rule)
        total += count
        figures.append((f"{rule.figure}_edges", count))
        if space is not None:
            margin = space - rule.space
            margins.append(margin)
            figures.append((f"{rule.figure}_margin_um", margin))
        elif count:
            notes.append(f"{rule.rule}: no {rule.layer} within {rule.space + WINDOW_UM:g} um "
                         f"of the {count} wide edges, so no margin")

    figures.append(("wide_edges_checked", total))
    if margins:
        figures.append(("wide_space_margin_um", min(margins)))
    elif total:
        notes.append("no metal beside any wide edge, so no wide_space_margin_um")
    else:
        notes.append("no wide line on the checked layers, so no wide_space_margin_um")
    return figures, notes


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def measure(path, cell_name=None, metals=METALS, netlist=None):
    layout = read_layout(path)
    cell = find_cell(layout, path, cell_name)
    if netlist is not None:
        check_ports(layout, cell, path, netlist)
    shapes = Shapes(layout, cell, path)
    shapes.require({**dict.fromkeys(LATCHUP_LAYERS, "LU.b"),
                    **dict.fromkeys(metals, "the space check")})
    figures = latchup(shapes)
    space_figures, notes = wide_spaces(shapes, metals)
    return figures + space_figures, notes


# ----------------------------------------------------------------------
# Extracted netlist of the same cell
# ----------------------------------------------------------------------

def subckt_ports(path, cell_name):
    """Port names of .subckt cell_name in a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: netlist not found")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell_name:
            return [word for word in words[2:] if "=" not in word]
    raise LayoutError(f"{path}: no .subckt {cell_name}")


def check_ports(layout, cell, path, netlist):
    """Fail unless the cell's port labels are the ports of its extraction."""
    labels = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string)
    ports = set(subckt_ports(netlist, cell.name))
    if labels != ports:
        missing = " ".join(sorted(ports - labels)) or "none"
        extra = " ".join(sorted(labels - ports)) or "none"
        raise LayoutError(
            f"{path}: labels of cell {cell.name} are not the ports of {netlist} "
            f"(not labelled: {missing}; labels that are no port: {extra})")


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{round(value, 4) + 0.0:.7g}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m spequad.layout_rules",
        description="Print the LU.b tie distance and the wide-metal space margins of a GDS "
                    "as 'name = number' lines.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check, by default the only top cell")
    parser.add_argument("--metals", nargs="+", choices=METALS, default=list(METALS),
                        help="metal layers of the space check, all by default")
    parser.add_argument("--netlist",
                        help="extracted netlist of the cell, whose ports the labels must be")
    arguments = parser.parse_args(argv)

    try:
        figures, notes = measure(Path(arguments.gds), arguments.cell, tuple(arguments.metals),
                                 arguments.netlist)
    except LayoutError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"{parser.prog}: {note}", file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
