import argparse
import gzip
import pathlib
import sys

import klayout.db as db

from insetcells import tech

GDS_HEADER = b"\x00\x06\x00\x02"    # first record of every GDS stream
GZIP_MAGIC = b"\x1f\x8b"
MATCH_LABEL = "match"
CONDUCTORS = [tech.CONT, tech.METAL1, tech.VIA1, tech.METAL2, tech.VIA2, tech.METAL3, tech.VIA3,
              tech.METAL4, tech.VIA4, tech.METAL5, tech.TOPVIA1, tech.TOPMETAL1, tech.TOPVIA2, tech.TOPMETAL2]


class ReadError(Exception):
    pass


def check(path):
    """Problems found in one GDS file, one string each; an unreadable file is a problem too."""
    path = pathlib.Path(path)
    try:
        layout, top = read(path)
    except ReadError as error:
        return [f"{path}: {error}"]
    return check_cell(layout, top)


# READING
def read(path):
    if not path.exists():
        raise ReadError("file not found")
    if not path.is_file():
        raise ReadError("not a regular file")
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
        if head.startswith(GZIP_MAGIC):
            with gzip.open(path, "rb") as stream:
                head = stream.read(4)
    except (OSError, EOFError) as error:
        raise ReadError(f"cannot read the file ({error})") from None
    if not head:
        raise ReadError("file is empty")
    if head != GDS_HEADER:
        raise ReadError("not a GDS stream (no GDS header record at the start)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise ReadError(f"garbled GDS ({reason})") from None
    tops = list(layout.top_cells())
    if not tops:
        raise ReadError("GDS holds no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise ReadError(f"GDS holds {len(tops)} top cells ({names}), the check needs exactly one")
    return layout, tops[0]


# CELL
def check_cell(layout, top):
    name = top.name
    if top.bbox().empty():
        return [f"{name}: top cell holds no shapes"]
    layers = Layers(layout, top)
    problems = []
    problems += [f"{name}: {reason} at {where(box, layout.dbu)}" for reason, box in device_problems(layers)]
    problems += [f"{name}: {reason} at {where(box, layout.dbu)}" for reason, box in row_problems(layers)]
    return problems


def where(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


class Layers:
    """Flat regions of the top cell and the nets drawn on them."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.activ = self.region(tech.ACTIV)
        self.poly = self.region(tech.GATPOLY)
        self.psd = self.region(tech.PSD)
        self.nwell = self.region(tech.NWELL)
        self.cont = self.region(tech.CONT)
        self.metal1 = self.region(tech.METAL1)
        self.gates = (self.activ & self.poly).merged()
        self.diffusion = (self.activ - self.poly).merged()
        self.markers = db.Texts(top.begin_shapes_rec(layout.layer(*tech.MATCH_MARKER)))
        self._netlist = None

    def region(self, spec):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*spec))).merged()

    def nets(self):
        if self._netlist is None:
            self._netlist = Nets(self.layout, self.top)
        return self._netlist


class Nets:
    """Connectivity from diffusion and poly up through the metal stack."""

    def __init__(self, layout, top):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        activ = l2n.make_layer(layout.layer(*tech.ACTIV), "activ")
        self.poly = l2n.make_layer(layout.layer(*tech.GATPOLY), "poly")
        self.diffusion = activ - self.poly
        l2n.register(self.diffusion, "diffusion")
        stack = [l2n.make_layer(layout.layer(*spec), f"layer{index}") for index, spec in enumerate(CONDUCTORS)]

        for layer in [self.diffusion, self.poly] + stack:
            l2n.connect(layer)
        l2n.connect(self.diffusion, stack[0])
        l2n.connect(self.poly, stack[0])
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        l2n.extract_netlist()
        self.l2n = l2n

    def net(self, layer, polygon):
        found = self.l2n.probe_net(layer, interior_point(polygon))
        return None if found is None else found.cluster_id


def interior_point(polygon):
    # The vertex mean of a convex piece lies inside it, whatever the shape of the whole.
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return db.Point(x, y)


def holes(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]


# RINGS
def device_problems(layers):
    taps = layers.activ - layers.poly
    rings = {
        "p": closed_rings(layers, (taps & layers.psd) - layers.nwell),
        "n": closed_rings(layers, (taps - layers.psd) & layers.nwell),
    }
    problems = []
    for gate in layers.gates.each():
        single = db.Region(gate)
        box = gate.bbox()
        if (single - layers.psd).is_empty():
            kind, needed = "PMOS", "n"
            if not (single - layers.nwell).is_empty():
                problems.append(("PMOS gate not inside NWell", box))
        elif (single & layers.psd).is_empty():
            kind, needed = "NMOS", "p"
            if not (single & layers.nwell).is_empty():
                problems.append(("NMOS gate inside NWell", box))
        else:
            problems.append(("gate partly under pSD, neither NMOS nor PMOS", box))
            continue
        if not any(not single.inside(inner).is_empty() for inner in rings[needed]):
            description = "p+ in the substrate" if needed == "p" else "n+ in NWell"
            problems.append((f"{kind} gate not enclosed by a closed tap ring ({description})", box))
    return problems


def closed_rings(layers, taps):
    """Areas enclosed by a tap ring whose Activ and Metal1 both close and which carries contacts."""
    areas = []
    for ring in taps.merged().each():
        activ_holes = holes(ring)
        if not activ_holes:
            continue
        band = db.Region(ring)
        metal = layers.metal1 & band
        if (layers.cont & metal).is_empty():
            continue
        metal_holes = [hole for polygon in metal.merged().each() for hole in holes(polygon)]
        for activ_hole in activ_holes:
            for metal_hole in metal_holes:
                inner = activ_hole & metal_hole
                if not inner.is_empty():
                    areas.append(inner)
    return areas


# MATCHED ROWS
def row_problems(layers):
    problems = []
    rows = []
    for text in layers.markers.each():
        position = text.position()
        box = db.Box(position, position)
        if text.string != MATCH_LABEL:
            problems.append((f"unknown label '{text.string}' on the marker layer", box))
            continue
        row = next((polygon for polygon in layers.activ.each() if polygon.inside(position)), None)
        if row is None:
            problems.append(("match label on no Activ", box))
        elif row not in rows:
            rows.append(row)

    for row in rows:
        problems += end_problems(layers, row)
    return problems


def end_problems(layers, row):
    region = db.Region(row)
    gates = list((region & layers.poly).merged().each())
    if not gates:
        return [("matched row has no gate", row.bbox())]

    centres = [gate.bbox().center() for gate in gates]
    across_x = max(c.x for c in centres) - min(c.x for c in centres)
    across_y = max(c.y for c in centres) - min(c.y for c in centres)
    if across_x >= across_y:
        ends = (("left", min(gates, key=lambda g: g.bbox().center().x)),
                ("right", max(gates, key=lambda g: g.bbox().center().x)))
    else:
        ends = (("bottom", min(gates, key=lambda g: g.bbox().center().y)),
                ("top", max(gates, key=lambda g: g.bbox().center().y)))

    if len(gates) == 1:
        ends = ends[:1]
    pieces = (region - layers.poly).merged()
    return [(f"{side} end finger of a matched row is not a dummy", gate.bbox())
            for side, gate in ends if not is_dummy(layers, gate, pieces)]


def is_dummy(layers, gate, pieces):
    neighbours = list(pieces.interacting(db.Region(gate)).each())
    if len(neighbours) != 2:
        return False
    nets = layers.nets()
    found = {nets.net(nets.poly, gate)} | {nets.net(nets.diffusion, piece) for piece in neighbours}
    return len(found) == 1 and None not in found


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m insetcells.checks.layout",
        description="Report MOS devices without a closed tap ring of their kind and matched rows without end dummies.")
    parser.add_argument("gds", nargs="+", help="GDS file with a single top cell")
    arguments = parser.parse_args(argv)

    count = 0
    for path in arguments.gds:
        try:
            problems = check(path)
        except Exception as error:
            problems = [f"{path}: check failed ({type(error).__name__}: {error})"]
        for line in problems:
            print(line)
        count += len(problems)
    print(f"layout check: {count} problems in {len(arguments.gds)} files")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
