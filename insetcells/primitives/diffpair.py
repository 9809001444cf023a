from dataclasses import dataclass

from insetcells import devices, draw, tech
from insetcells.devices import MosRow, draw_column, draw_tracks
from insetcells.primitives import guardring
from insetcells.views.xschem import Port, mos

ROW_GAP = 0.30          # Metal1 and Metal2 clearance between the two rows
COLUMN_PITCH = 0.44
COLUMN_OFFSET = 0.60    # first Metal3 column from the rows' extent
RING_MARGIN = 0.40      # rows and columns to the ring's inner edge
MAX_FINGERS = 15
MAX_DUMMIES = 4


@dataclass(frozen=True)
class DiffPair:
    """Matched pair as a cross-coupled quad: dummy, A, common source, B, dummy over its mirror.

    With an odd count of fingers the drains take the row's end strips and the dummies sit on
    them. With an even count every drain strip lies between two of its own gates, the row ends
    in the common source and the dummies sit on it, so no drain carries a dummy."""

    kind: str = "nmos"
    w: float = 1.0          # finger width, um
    l: float = 0.13         # gate length, um
    fingers: int = 1        # fingers of each side in each row
    dummies: int = 1        # dummy fingers at each end of each row

    def __post_init__(self):
        if self.kind not in ("nmos", "pmos"):
            raise ValueError(f"kind must be 'nmos' or 'pmos', not {self.kind!r}")
        object.__setattr__(self, "w", tech.length("w", self.w, devices.W_MIN, devices.W_MAX))
        object.__setattr__(self, "l", tech.length("l", self.l, devices.L_MIN, devices.L_MAX))
        tech.count("fingers", self.fingers, 1, MAX_FINGERS)
        tech.count("dummies", self.dummies, 1, MAX_DUMMIES)

    @property
    def rail(self):
        return "VSS" if self.kind == "nmos" else "VDD"

    @property
    def name(self):
        return f"diffpair_{self.kind[0]}_w{tech.tag(self.w)}_l{tech.tag(self.l)}_f{self.fingers}_d{self.dummies}"

    @property
    def ports(self):
        return ["DA", "DB", "GA", "GB", "S", self.rail]

    def pins(self):
        return [Port(name, "in" if name.startswith("G") else "inout") for name in self.ports]

    def layout(self):
        return build(self)

    def devices(self):
        """The devices that LVS must find, dummies left out."""
        total = 2 * self.fingers
        width = tech.snap(self.w * total)
        model = f"sg13_lv_{self.kind}"
        return [mos("MA", ["DA", "GA", "S", self.rail], model, width, self.l, total),
                mos("MB", ["DB", "GB", "S", self.rail], model, width, self.l, total)]

    def row(self, left, right):
        """Gates and strips of a row with side `left` on the left and `right` on the right."""
        count = self.fingers
        if count % 2:
            ends = (f"D{left}", f"D{right}")
            strips = [f"D{left}" if index % 2 == 0 else "S" for index in range(count)]
            strips += ["S" if index % 2 == 0 else f"D{right}" for index in range(count)]
        else:
            ends = ("S", "S")
            strips = ["S" if index % 2 == 0 else f"D{left}" for index in range(count)]
            strips += ["S" if index % 2 == 0 else f"D{right}" for index in range(count)]
        gates = [ends[0]] * self.dummies + [f"G{left}"] * count + [f"G{right}"] * count
        gates += [ends[1]] * self.dummies
        strips = [ends[0]] * self.dummies + strips + [ends[1]] * (self.dummies + 1)
        dummies = list(range(self.dummies)) + list(range(len(gates) - self.dummies, len(gates)))
        return MosRow(self.kind, self.w, self.l, gates, strips, dummies)


def build(pair):
    canvas = draw.Canvas.new(pair.name)
    upper = pair.row("A", "B")
    lower = pair.row("B", "A")

    # ROWS
    # The lower row is the upper one mirrored with A and B swapped, strips facing strips. Each
    # gate then has one track next to its Activ and one at the ring, and each drain one track
    # next to its strips and one between the other drain and the source.
    rail = pair.rail
    lower_plan = lower.draw(canvas, 0.0, 0.0, gate_order=["GB", "GA"], strip_order=["DB", "DA", "S"], flip=True)
    lower_top = lower_plan.extent[3]
    upper_y = tech.snap(lower_top + ROW_GAP + upper.height_below(["DA", "DB", "S"]))
    upper_plan = upper.draw(canvas, 0.0, upper_y, gate_order=["GA", "GB"], strip_order=["DA", "DB", "S"])
    for plan in (lower_plan, upper_plan):
        x1, y1, x2, y2 = plan.activ
        canvas.text(tech.MATCH_MARKER, "match", (x1 + x2) / 2, (y1 + y2) / 2)

    # COLUMNS
    x_left = min(lower_plan.extent[0], upper_plan.extent[0])
    x_right = max(lower_plan.extent[2], upper_plan.extent[2])
    left = {net: x_left - COLUMN_OFFSET - index * COLUMN_PITCH for index, net in enumerate(["GA", "DA", "S"])}
    right = {net: x_right + COLUMN_OFFSET + index * COLUMN_PITCH for index, net in enumerate(["GB", "DB", "S"])}
    tracks = []
    for plan in (lower_plan, upper_plan):
        tracks += list(plan.gate_tracks.values()) + list(plan.strip_tracks.values())

    bottom = min(lower_plan.extent[1], upper_plan.extent[1])
    top = max(lower_plan.extent[3], upper_plan.extent[3])
    column_half = (tech.VX_A + 2 * tech.MX_C) / 2
    ring_box = (
        left["S"] - column_half - RING_MARGIN,
        bottom - RING_MARGIN,
        right["S"] + column_half + RING_MARGIN,
        top + RING_MARGIN,
    )

    # Each drain and gate track runs from its column to the far edge of the rows, and the
    # columns of a pair span the same height, so the A and B nets mirror each other.
    spans = {"DA": [left["DA"], x_right], "GA": [left["GA"], x_right],
             "DB": [right["DB"], x_left], "GB": [right["GB"], x_left],
             "S": [left["S"], right["S"]]}
    draw_tracks(canvas, tracks, spans)
    for side in (left, right):
        for net, x in side.items():
            partner = {"DA": "DB", "DB": "DA", "GA": "GB", "GB": "GA", "S": "S"}[net]
            ys = [t.y for t in tracks if t.net == net]
            reach = [t.y for t in tracks if t.net == partner]
            draw_column(canvas, net, x, ys, label=net, reach=reach)

    # RING
    kind = "p" if pair.kind == "nmos" else "n"
    guardring.guardring(canvas, ring_box, kind, rail)
    if kind == "n":
        guardring.nwell(canvas, ring_box)
    return canvas
