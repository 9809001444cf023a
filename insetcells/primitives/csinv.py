from dataclasses import dataclass

import klayout.db as db

from insetcells import draw, tech
from insetcells import devices as rows
from insetcells.devices import MosRow, Track, draw_column, draw_tracks
from insetcells.primitives import guardring
from insetcells.views import xschem

PORTS = ["IN", "OUT", "VBN", "VBP", "VDD", "VSS"]

ROW_SPACE = tech.ACT_B                      # starving device to inverter device, Activ to Activ
COLUMN_PITCH = 0.44                         # also the shortest Metal2 track that meets M2.d
RING_MARGIN = 0.25                          # row extent to the ring's inner edge
RING_GAP = tech.NW_E + tech.NW_F            # n ring Activ to p ring Activ across the NWell edge


@dataclass(frozen=True)
class CsInv:
    """Inverter between a starving NMOS below and a starving PMOS above."""

    wn: float = 0.3         # inverter NMOS width, um
    ln: float = 0.13
    wp: float = 0.6         # inverter PMOS width, um
    lp: float = 0.13
    wsn: float = 0.6        # starving NMOS, gate on VBN
    lsn: float = 0.5
    wsp: float = 1.5        # starving PMOS, gate on VBP
    lsp: float = 0.5

    def __post_init__(self):
        for key in ("wn", "wp", "wsn", "wsp"):
            object.__setattr__(self, key, tech.length(key, getattr(self, key), rows.W_MIN, rows.W_MAX))
        for key in ("ln", "lp", "lsn", "lsp"):
            object.__setattr__(self, key, tech.length(key, getattr(self, key), rows.L_MIN, rows.L_MAX))

    @property
    def name(self):
        size = lambda w, l: f"{tech.tag(w)}x{tech.tag(l)}"
        return (f"csinv_n{size(self.wn, self.ln)}_p{size(self.wp, self.lp)}"
                f"_sn{size(self.wsn, self.lsn)}_sp{size(self.wsp, self.lsp)}")

    @property
    def ports(self):
        return list(PORTS)

    def pins(self):
        return [xschem.Port(name, DIRECTIONS[name]) for name in PORTS]

    def layout(self):
        return build(self)

    def devices(self):
        return [
            xschem.mos("MSP", ["np", "VBP", "VDD", "VDD"], "sg13_lv_pmos", self.wsp, self.lsp, 1),
            xschem.mos("MP", ["OUT", "IN", "np", "VDD"], "sg13_lv_pmos", self.wp, self.lp, 1),
            xschem.mos("MN", ["OUT", "IN", "nn", "VSS"], "sg13_lv_nmos", self.wn, self.ln, 1),
            xschem.mos("MSN", ["nn", "VBN", "VSS", "VSS"], "sg13_lv_nmos", self.wsn, self.lsn, 1),
        ]

    def rows(self):
        """One single-finger row per device, strips listed left to right."""
        return {
            "MSP": MosRow("pmos", self.wsp, self.lsp, ["VBP"], ["VDD", "np"]),
            "MP": MosRow("pmos", self.wp, self.lp, ["IN"], ["np", "OUT"]),
            "MN": MosRow("nmos", self.wn, self.ln, ["IN"], ["nn", "OUT"]),
            "MSN": MosRow("nmos", self.wsn, self.lsn, ["VBN"], ["VSS", "nn"]),
        }


DIRECTIONS = {"IN": "in", "OUT": "out", "VBN": "in", "VBP": "in", "VDD": "inout", "VSS": "inout"}


def build(cell):
    canvas = draw.Canvas.new(cell.name)
    row = cell.rows()
    ring_width = guardring.WIDTH

    # COLUMNS OF THE GATES
    # The two starving gates share one x and the two inverter gates another, so VBP sits over
    # VBN and IN is one straight column.
    starving_x = 0.0
    left = {name: tech.snap(starving_x - row[name].gate_centre(0)) for name in ("MSP", "MSN")}
    inverter_x = max(left[starving] + row[starving].width + ROW_SPACE + row[inverter].gate_centre(0)
                     for starving, inverter in (("MSP", "MP"), ("MSN", "MN")))
    left.update({name: tech.snap(inverter_x - row[name].gate_centre(0)) for name in ("MP", "MN")})

    # ROW HEIGHTS
    # The NMOS rows are mirrored with their tops level and the PMOS rows stand on one line, so
    # the strips of both face the middle and their tracks line up.
    strip_order = {"MSP": ["np", "VDD"], "MP": ["np", "OUT"], "MN": ["nn", "OUT"], "MSN": ["nn", "VSS"]}
    below = row["MP"].height_below(strip_order["MP"])
    nmos_top = 0.0
    pmos_bottom = tech.snap(nmos_top + 2 * (below + RING_MARGIN + ring_width) + RING_GAP)

    # ROWS
    plans = {}
    for name in ("MSN", "MN"):
        plans[name] = row[name].draw(canvas, left[name], nmos_top - row[name].w,
                                     strip_order=strip_order[name], flip=True)
    for name in ("MSP", "MP"):
        plans[name] = row[name].draw(canvas, left[name], pmos_bottom, strip_order=strip_order[name])

    # PSD BRIDGE
    # The NMOS pair can push MP far enough from MSP to leave their pSD boxes closer than pSD.b.
    # The bridge joins them up to the lower box's top, which leaves a plain step and no notch.
    bridge_top = pmos_bottom + min(cell.wsp, cell.wp) + tech.PSD_I
    canvas.box(tech.PSD, plans["MSP"].activ[2], pmos_bottom - tech.PSD_I, plans["MP"].activ[0], bridge_top)

    # RINGS
    x1 = min(plan.extent[0] for plan in plans.values()) - RING_MARGIN
    x2 = max(plan.extent[2] for plan in plans.values()) + RING_MARGIN
    nmos_box = (x1, min(plans[name].extent[1] for name in ("MSN", "MN")) - RING_MARGIN,
                x2, nmos_top + below + RING_MARGIN)
    pmos_box = (x1, pmos_bottom - below - RING_MARGIN,
                x2, max(plans[name].extent[3] for name in ("MSP", "MP")) + RING_MARGIN)
    guardring.guardring(canvas, nmos_box, "p", "VSS", label=False)
    guardring.guardring(canvas, pmos_box, "n", "VDD", label=False)
    guardring.nwell(canvas, pmos_box)

    # RAILS
    # A Metal2 rail over each ring's outer side runs to the NWell edges, so abutted cells join
    # their supplies.
    metal_gap = guardring.contact_rows(ring_width)[1] - tech.M1_C1
    metal_left, metal_right = x1 - ring_width + metal_gap, x2 + ring_width - metal_gap
    cell_left, cell_right = x1 - ring_width - tech.NW_E, x2 + ring_width + tech.NW_E
    rails = {"VSS": nmos_box[1] - ring_width + metal_gap, "VDD": pmos_box[3] + metal_gap}
    for net, bottom in rails.items():
        top = bottom + ring_width - 2 * metal_gap
        canvas.box(tech.METAL2, cell_left, bottom, cell_right, top)
        draw.cut_row(canvas, tech.VIA1, (bottom + top) / 2, metal_left, metal_right,
                     tech.V1_A, tech.V1_B, tech.V1_C1)
        canvas.pin(1, net, cell_left, bottom, cell_right, top)

    # TRACKS
    # Tracks of one net at one height are merged, and the source of each starving device
    # reaches its own ring through a Via1 on the ring's left side.
    ring_via = x1 - ring_width / 2
    merged = {}
    for plan in plans.values():
        for track in list(plan.gate_tracks.values()) + list(plan.strip_tracks.values()):
            key = (track.net, track.y)
            merged.setdefault(key, Track(track.net, track.y))
            merged[key].xs.extend(track.xs)
    tracks = list(merged.values())
    for track in tracks:
        if track.net in ("VDD", "VSS"):
            draw.via_cut(canvas, 0, ring_via, track.y)

    # PORT COLUMNS
    # IN stands between the starving and the inverter devices and OUT right of the inverter, so
    # the two columns that cross the middle are far apart and IN crosses no OUT track.
    in_x = tech.snap(inverter_x - COLUMN_PITCH)
    out_x = tech.snap(max(x for track in tracks if track.net == "OUT" for x in track.xs) + COLUMN_PITCH)
    bias_x = tech.snap(starving_x - COLUMN_PITCH)
    columns = {"VBP": bias_x, "VBN": bias_x, "IN": in_x, "OUT": out_x}
    spans = {net: [x] for net, x in columns.items()}
    spans.update({"VDD": [ring_via], "VSS": [ring_via]})
    draw_tracks(canvas, tracks, spans)
    for net, x in columns.items():
        draw_column(canvas, net, x, sorted(track.y for track in tracks if track.net == net), label=net)

    # ORIGIN AT THE LOWER LEFT CORNER
    corner = canvas.cell.bbox().p1
    canvas.cell.transform(db.Trans(-corner.x, -corner.y))
    return canvas
