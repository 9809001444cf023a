from dataclasses import dataclass

from insetcells import draw, tech
from insetcells.devices import MosRow, draw_column, draw_tracks
from insetcells.primitives import guardring

COLUMN_PITCH = 0.44
COLUMN_OFFSET = 0.60
RING_MARGIN = 0.40


@dataclass(frozen=True)
class Mos:
    kind: str = "nmos"
    w: float = 1.0          # finger width, um
    l: float = 0.13         # gate length, um
    fingers: int = 2
    dummies: int = 0        # dummy fingers at each end

    @property
    def rail(self):
        return "VSS" if self.kind == "nmos" else "VDD"

    @property
    def model(self):
        return f"sg13_lv_{self.kind}"

    def row(self):
        strips = ["S" if index % 2 == 0 else "D" for index in range(self.fingers + 1)]
        left, right = strips[0], strips[-1]
        gates = [left] * self.dummies + ["G"] * self.fingers + [right] * self.dummies
        strips = [left] * self.dummies + strips + [right] * self.dummies
        dummies = list(range(self.dummies)) + list(range(len(gates) - self.dummies, len(gates)))
        return MosRow(self.kind, self.w, self.l, gates, strips, dummies)


def place(canvas, mos, x0=0.0, y0=0.0):
    """Draw the transistor with its columns; returns the box that a ring must clear."""
    row = mos.row()
    plan = row.draw(canvas, x0, y0, gate_order=["G"], strip_order=["S", "D"])
    x1, y1, x2, y2 = plan.extent
    columns = {"G": x1 - COLUMN_OFFSET, "S": x1 - COLUMN_OFFSET - COLUMN_PITCH, "D": x2 + COLUMN_OFFSET}
    tracks = list(plan.gate_tracks.values()) + list(plan.strip_tracks.values())
    draw_tracks(canvas, tracks, {net: [x] for net, x in columns.items()})
    half = (tech.VX_A + 2 * tech.MX_C) / 2
    for net, x in columns.items():
        draw_column(canvas, net, x, [t.y for t in tracks if t.net == net], label=net)
    return (columns["S"] - half, y1, columns["D"] + half, y2)


@dataclass(frozen=True)
class RingCell:
    """A tap ring of a given inner size and width around a small transistor of the ring's kind."""
    kind: str = "p"
    inner_width: float = 6.0
    inner_height: float = 4.0
    width: float = guardring.WIDTH

    @property
    def mos(self):
        return Mos("nmos" if self.kind == "p" else "pmos", 1.0, 0.13, 2)

    @property
    def name(self):
        tag = lambda value: f"{value:g}".replace(".", "p")
        return f"guardring_{self.kind}_{tag(self.inner_width)}x{tag(self.inner_height)}_w{tag(self.width)}"

    @property
    def ports(self):
        return ["D", "G", "S", self.mos.rail]


def build_ring_cell(cell):
    canvas = draw.Canvas.new(cell.name)
    box = (0.0, 0.0, cell.inner_width, cell.inner_height)
    probe = draw.Canvas.new("probe")
    x1, y1, x2, y2 = place(probe, cell.mos)
    need_x = x2 - x1 + 2 * RING_MARGIN
    need_y = y2 - y1 + 2 * RING_MARGIN
    if need_x > cell.inner_width + 1e-9 or need_y > cell.inner_height + 1e-9:
        raise ValueError(f"{cell.name}: the transistor needs an inner box of {need_x:.2f} x {need_y:.2f} um")
    dx = tech.snap((cell.inner_width - (x2 - x1)) / 2 - x1)
    dy = tech.snap((cell.inner_height - (y2 - y1)) / 2 - y1)
    place(canvas, cell.mos, dx, dy)
    guardring.guardring(canvas, box, cell.kind, cell.mos.rail, width=cell.width)
    if cell.kind == "n":
        guardring.nwell(canvas, box, ring_width=cell.width)
    return canvas


def netlist(mos):
    return [("M1", ["D", "G", "S", mos.rail], mos.model, tech.snap(mos.w * mos.fingers), mos.l, mos.fingers)]
