import math
import pathlib

import klayout.db as db

from insetcells import tech
from insetcells.draw import Canvas

# Routing layer names of the kit's technology LEF, in the order of tech.METALS
LAYER_NAMES = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
DIRECTIONS = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
USES = {"VDD": "POWER", "VSS": "GROUND"}


def _top_cell(layout):
    """The klayout layout and top cell of a Canvas or of a GDS file."""
    if isinstance(layout, Canvas):
        return layout.layout, layout.cell
    path = pathlib.Path(layout)
    if not path.is_file():
        raise FileNotFoundError(f"no layout at {path}")
    gds = db.Layout()
    gds.read(str(path))
    tops = gds.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise ValueError(f"{path.name} must hold exactly one top cell, not {names}")
    return gds, tops[0]


def _shapes(layout, cell, spec):
    index = layout.find_layer(spec[0], spec[1])
    if index is None:
        return db.Region(), db.Texts()
    return db.Region(cell.begin_shapes_rec(index)), db.Texts(cell.begin_shapes_rec(index))


def _rectangles(region):
    """Merged shapes of a region cut into as few rectangles as the decomposition finds."""
    parts = []
    for polygon in region.merged().each():
        across = polygon.decompose_convex(db.Polygon.PO_horizontal)
        upright = polygon.decompose_convex(db.Polygon.PO_vertical)
        parts.extend(across if len(across) <= len(upright) else upright)
    return sorted(parts, key=lambda part: (part.bbox().bottom, part.bbox().left, part.bbox().top, part.bbox().right))


def _label_pins(layout, cell, ports):
    """Pin shapes by port name and metal index; a pin shape belongs to the labels it holds."""
    names = {port.name for port in ports}
    pins = {name: {} for name in names}
    for metal, spec in enumerate(tech.PINS):
        region, texts = _shapes(layout, cell, spec)
        labels = [(text.string, db.Point() + text.trans.disp) for text in texts.each()]
        shapes = list(region.merged().each())
        for text, point in labels:
            if text not in names:
                raise ValueError(f"label {text!r} on {LAYER_NAMES[metal]} pin is no port of {cell.name}")
            if not any(polygon.inside(point) for polygon in shapes):
                raise ValueError(f"label {text!r} at {point.to_dtype(layout.dbu)} um of {cell.name} "
                                 f"is on no {LAYER_NAMES[metal]} pin shape")
        for polygon in shapes:
            held = {text for text, point in labels if polygon.inside(point)}
            if not held:
                raise ValueError(f"{LAYER_NAMES[metal]} pin shape at {polygon.bbox().to_dtype(layout.dbu)} um "
                                 f"of {cell.name} carries no label")
            if len(held) > 1:
                raise ValueError(f"{LAYER_NAMES[metal]} pin shape at {polygon.bbox().to_dtype(layout.dbu)} um "
                                 f"of {cell.name} carries several labels: {', '.join(sorted(held))}")
            pins[held.pop()].setdefault(metal, db.Region()).insert(polygon)
    return pins


def abstract(layout, ports):
    """LEF text of one cell as a block, from its layout and its ports."""
    return _abstract(*_top_cell(layout), ports)


def _abstract(layout, cell, ports):
    step = int(round(tech.GRID / layout.dbu))

    # PORTS
    seen = set()
    for port in ports:
        if port.direction not in DIRECTIONS:
            raise ValueError(f"port {port.name} of {cell.name} has direction {port.direction!r}; "
                             f"give one of {', '.join(DIRECTIONS)}")
        if port.name in seen:
            raise ValueError(f"port {port.name} of {cell.name} is given twice")
        seen.add(port.name)
    pins = _label_pins(layout, cell, ports)
    for port in ports:
        if not pins[port.name]:
            raise ValueError(f"port {port.name} of {cell.name} has no labelled pin shape")

    # METAL
    metals = [_shapes(layout, cell, spec)[0] for spec in tech.METALS]
    if all(region.is_empty() for region in metals):
        raise ValueError(f"{cell.name} holds no metal")

    def grid(value):
        return math.floor(value / step + 0.5) * step

    def number(value):
        return f"{grid(value) * layout.dbu:.3f}"

    def geometry(region, indent):
        lines = []
        for part in _rectangles(region):
            if part.is_box():
                box = part.bbox()
                lines.append(f"{indent}RECT {number(box.left)} {number(box.bottom)} "
                             f"{number(box.right)} {number(box.top)} ;")
            else:
                points = " ".join(f"{number(point.x)} {number(point.y)}" for point in part.each_point())
                lines.append(f"{indent}POLYGON {points} ;")
        return lines

    # The LEF keeps the GDS coordinates, and ORIGIN moves the lower left corner of
    # the bounding box onto the placement point. FOREIGN gives the GDS origin from
    # that same point, so it equals ORIGIN.
    box = cell.bbox()
    origin = f"{number(-grid(box.left))} {number(-grid(box.bottom))}"
    size = f"{number(grid(box.right) - grid(box.left))} BY {number(grid(box.top) - grid(box.bottom))}"

    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {origin} ;",
        f"  FOREIGN {cell.name} {origin} ;",
        f"  SIZE {size} ;",
    ]

    # PINS
    for port in ports:
        lines += [
            f"  PIN {port.name}",
            f"    DIRECTION {DIRECTIONS[port.direction]} ;",
            f"    USE {USES.get(port.name, 'SIGNAL')} ;",
            "    PORT",
        ]
        for metal, region in sorted(pins[port.name].items()):
            lines.append(f"      LAYER {LAYER_NAMES[metal]} ;")
            lines += geometry(region, "        ")
        lines += ["    END", f"  END {port.name}"]

    # OBSTRUCTIONS
    obstruction = []
    for metal, region in enumerate(metals):
        for shapes in pins.values():
            if metal in shapes:
                region = region - shapes[metal]
        if not region.is_empty():
            obstruction.append(f"    LAYER {LAYER_NAMES[metal]} ;")
            obstruction += geometry(region, "      ")
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]

    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(layout, ports, folder):
    """Write NAME.lef of one cell into `folder` and return its path."""
    layout, cell = _top_cell(layout)
    text = _abstract(layout, cell, ports)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.lef"
    path.write_text(text)
    return path
