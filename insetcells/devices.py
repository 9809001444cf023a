from dataclasses import dataclass, field

import klayout.db as db

from insetcells import draw, tech

# ROW GEOMETRY
OUTER = tech.CNT_C + tech.CNT_A + tech.CNT_F        # Activ end to the first gate
INNER = 2 * tech.CNT_F + tech.CNT_A                 # gate to gate over a shared strip
STRAP = tech.V1_A + 2 * tech.V1_C                   # Metal1 strap, wide enough for a Via1
TRACK = tech.V1_A + 2 * tech.MX_C                   # Metal2 track
TRACK_PITCH = 0.44
PAD_BOTTOM = 0.16                                   # gate pad Metal1 above the Activ edge
PAD_HEIGHT = 0.45                                   # keeps the pad above M1.d
GATE_CONTACT = 0.235                                # poly contact bottom above the Activ edge
FIRST_GATE_TRACK = 0.465                            # first gate track centre above the Activ edge
FIRST_STRIP_TRACK = 0.35                            # first strip track centre below the Activ edge
HEAD = tech.CNT_A + 2 * tech.CNT_D                  # poly head around the gate contact
LANDING = tech.V1_A / 2 + tech.V1_C1                # Metal1 beyond a track centre

# SIZES THE ROW DRAWS CLEAN
W_MIN = 2 * tech.CNT_C + tech.CNT_A                 # one contact across the finger
W_MAX = 10.0
L_MIN = tech.GAT_A
L_MAX = 10.0


@dataclass
class Track:
    net: str
    y: float
    xs: list = field(default_factory=list)


@dataclass
class RowPlan:
    """Where a drawn row put its nets: Metal2 tracks and the x of every via on them."""
    gate_tracks: dict
    strip_tracks: dict
    activ: tuple
    extent: tuple           # x1, y1, x2, y2 of everything the row drew below Metal2


class MosRow:
    """One Activ strip of n gates and n + 1 contacted diffusion strips, dummies at the ends.

    Gates are contacted above the Activ and the strip straps run below it, each to a Metal2
    track of its net, so the cell that places the row routes it.
    """

    def __init__(self, kind, w, l, gates, strips, dummies=()):
        if kind not in ("nmos", "pmos"):
            raise ValueError(f"unknown device kind {kind!r}")
        if len(strips) != len(gates) + 1:
            raise ValueError("a row of n gates needs n + 1 diffusion nets")
        self.kind = kind
        self.w = tech.length("finger width w", w, W_MIN, W_MAX)
        self.l = tech.length("gate length l", l, L_MIN, L_MAX)
        self.gates = list(gates)
        self.strips = list(strips)
        self.dummies = set(dummies)
        for index in self.dummies:
            if not self.strips[index] == self.strips[index + 1] == self.gates[index]:
                raise ValueError(f"dummy finger {index} must have its gate and both strips on one net")
        inner = [index for index in range(len(gates)) if index not in self.dummies]
        if inner and any(min(inner) < index < max(inner) for index in self.dummies):
            raise ValueError("dummy fingers must sit at the ends of the row")

    @property
    def pitch(self):
        return self.l + INNER

    @property
    def width(self):
        count = len(self.gates)
        return 2 * OUTER + count * self.l + (count - 1) * INNER

    def gate_x(self, index):
        """Left edge of gate `index` from the Activ's left edge."""
        return OUTER + index * self.pitch

    def gate_centre(self, index):
        """Centre of gate `index` on the grid; an odd length puts it 2.5 nm left of the true centre."""
        return tech.snap(self.gate_x(index) + self.l / 2 - tech.GRID / 4)

    def strip_x(self, index):
        """Centre of diffusion strip `index` from the Activ's left edge."""
        if index == 0:
            return tech.CNT_C + tech.CNT_A / 2
        return self.gate_x(index - 1) + self.l + tech.CNT_F + tech.CNT_A / 2

    def gate_nets(self):
        return list(dict.fromkeys(net for index, net in enumerate(self.gates) if index not in self.dummies))

    def strip_nets(self):
        return list(dict.fromkeys(self.strips))

    def height_below(self, strip_order):
        return FIRST_STRIP_TRACK + (len(strip_order) - 1) * TRACK_PITCH + LANDING

    def draw(self, canvas, x0, y0, gate_order=None, strip_order=None, flip=False):
        """Draw with the Activ's lower left corner at (x0, y0); tracks are returned, not drawn.

        A flipped row is mirrored about the middle of its Activ, gates below and strips above.
        """
        if flip:
            return self._draw_flipped(canvas, x0, y0, gate_order, strip_order)
        gate_order = gate_order or self.gate_nets()
        strip_order = strip_order or self.strip_nets()
        w, l = self.w, self.l
        top = y0 + w

        # ACTIV AND IMPLANT
        canvas.box(tech.ACTIV, x0, y0, x0 + self.width, top)
        if self.kind == "pmos":
            canvas.box(tech.PSD, x0 - tech.PSD_C, y0 - tech.PSD_I,
                       x0 + self.width + tech.PSD_C, top + tech.PSD_I)

        # GATES
        gate_tracks = {net: Track(net, top + FIRST_GATE_TRACK + index * TRACK_PITCH)
                       for index, net in enumerate(gate_order)}
        for index, net in enumerate(self.gates):
            left = x0 + self.gate_x(index)
            centre = x0 + self.gate_centre(index)
            canvas.box(tech.GATPOLY, left, y0 - tech.GAT_C, left + l, top + GATE_CONTACT - tech.CNT_D)
            contact_bottom = top + GATE_CONTACT
            head_left = min(left, centre - HEAD / 2)
            head_right = max(left + l, centre + HEAD / 2)
            canvas.box(tech.GATPOLY, head_left, contact_bottom - tech.CNT_D,
                       head_right, contact_bottom + tech.CNT_A + tech.CNT_D)
            start, end = draw.cut_row(canvas, tech.CONT, contact_bottom + tech.CNT_A / 2,
                                      head_left, head_right, tech.CNT_A, tech.CNT_B, tech.CNT_D)
            pad_left = min(centre - STRAP / 2, start - tech.M1_C1)
            pad_right = max(centre + STRAP / 2, end + tech.M1_C1)
            if index in self.dummies:
                canvas.box(tech.METAL1, pad_left, top + PAD_BOTTOM, pad_right, top + PAD_BOTTOM + PAD_HEIGHT)
                continue
            track = gate_tracks[net]
            pad_top = max(top + PAD_BOTTOM + PAD_HEIGHT, track.y + tech.V1_A / 2 + tech.V1_C1)
            canvas.box(tech.METAL1, pad_left, top + PAD_BOTTOM, pad_right, pad_top)
            draw.via_cut(canvas, 0, centre, track.y)
            track.xs.append(centre)

        # DIFFUSION STRIPS
        strip_tracks = {net: Track(net, y0 - FIRST_STRIP_TRACK - index * TRACK_PITCH)
                        for index, net in enumerate(strip_order)}
        strap_top = []
        for index, net in enumerate(self.strips):
            centre = x0 + self.strip_x(index)
            first, last = draw.cut_column(canvas, tech.CONT, centre, y0, top,
                                          tech.CNT_A, tech.CNT_B, tech.CNT_C)
            strap_top.append(last + tech.M1_C1)
            track = strip_tracks[net]
            bottom = min(first - tech.M1_C1, track.y - tech.V1_A / 2 - tech.V1_C1)
            canvas.box(tech.METAL1, centre - STRAP / 2, bottom, centre + STRAP / 2, last + tech.M1_C1)
            draw.via_cut(canvas, 0, centre, track.y)
            track.xs.append(centre)

        # DUMMY STRAPS
        # A dummy's gate is strapped to its own diffusion, so drain, gate and source share one
        # net. It stays off at Vgs = 0, and sign-off LVS drops it as a shorted device.
        for first, last in self._dummy_runs():
            left_strip = x0 + self.strip_x(first) - STRAP / 2
            right_strip = x0 + self.strip_x(last) + STRAP / 2
            left_pad = x0 + self.gate_centre(first) - STRAP / 2
            right_pad = x0 + self.gate_centre(last) + STRAP / 2
            pads = (top + PAD_BOTTOM, top + PAD_BOTTOM + PAD_HEIGHT)
            if first == 0:
                overlap = min(strap_top[0:last + 1]) - 2 * tech.M1_C1
                canvas.box(tech.METAL1, left_strip, pads[0], right_pad, pads[1])
                canvas.box(tech.METAL1, left_strip, overlap, x0 + self.strip_x(last) + STRAP / 2,
                           pads[0] + tech.M1_C1)
            else:
                overlap = min(strap_top[first + 1:last + 2]) - 2 * tech.M1_C1
                right_strip = x0 + self.strip_x(last + 1) + STRAP / 2
                canvas.box(tech.METAL1, left_pad, pads[0], right_strip, pads[1])
                canvas.box(tech.METAL1, x0 + self.strip_x(first + 1) - STRAP / 2, overlap,
                           right_strip, pads[0] + tech.M1_C1)

        lowest = min(t.y for t in strip_tracks.values()) - LANDING
        highest = max(t.y for t in gate_tracks.values()) + LANDING
        extent = (x0 - tech.PSD_C, lowest, x0 + self.width + tech.PSD_C, highest)
        return RowPlan(gate_tracks, strip_tracks, (x0, y0, x0 + self.width, top), extent)


    def _draw_flipped(self, canvas, x0, y0, gate_order, strip_order):
        scratch = draw.Canvas(canvas.layout, canvas.layout.create_cell(f"{canvas.cell.name}$flip"))
        plan = self.draw(scratch, x0, y0, gate_order, strip_order)
        axis = 2 * y0 + self.w
        mirror = db.Trans(db.Trans.M0, db.Vector(0, int(round(axis / tech.DBU))))
        for index in canvas.layout.layer_indexes():
            canvas.cell.shapes(index).insert(scratch.cell.shapes(index), mirror)
        canvas.layout.delete_cell(scratch.cell.cell_index())

        def flipped(tracks):
            return {net: Track(net, tech.snap(axis - track.y), track.xs) for net, track in tracks.items()}
        x1, y1, x2, y2 = plan.extent
        return RowPlan(flipped(plan.gate_tracks), flipped(plan.strip_tracks), plan.activ,
                       (x1, tech.snap(axis - y2), x2, tech.snap(axis - y1)))

    def _dummy_runs(self):
        """(first, last) finger of the dummy run at each end of the row."""
        runs = []
        ends = sorted(self.dummies)
        left = [index for index in ends if index < len(self.gates) / 2]
        right = [index for index in ends if index >= len(self.gates) / 2]
        if left:
            runs.append((0, max(left)))
        if right:
            runs.append((min(right), len(self.gates) - 1))
        return runs


def draw_tracks(canvas, tracks, spans):
    """Metal2 tracks, each from its leftmost to its rightmost via or to its column in `spans`."""
    for track in tracks:
        xs = list(track.xs) + list(spans.get(track.net, ()))
        left = min(xs) - tech.V1_A / 2 - tech.MX_C1
        right = max(xs) + tech.V1_A / 2 + tech.MX_C1
        canvas.box(tech.METAL2, left, track.y - TRACK / 2, right, track.y + TRACK / 2)


def draw_column(canvas, net, x, ys, label=None, reach=()):
    """A Metal3 column at x joining Metal2 tracks at ys through Via2, labelled as a port.

    The column also spans the heights in `reach`, without vias there.
    """
    half = (tech.VX_A + 2 * tech.MX_C) / 2
    span = list(ys) + list(reach)
    bottom = min(span) - tech.VX_A / 2 - tech.MX_C1
    top = max(span) + tech.VX_A / 2 + tech.MX_C1
    length = max(top - bottom, tech.MX_D / (2 * half) + 0.02)
    middle = (top + bottom) / 2
    bottom, top = middle - length / 2, middle + length / 2
    canvas.box(tech.METAL3, x - half, bottom, x + half, top)
    for y in ys:
        draw.via_cut(canvas, 1, x, y)
    if label:
        canvas.pin(2, label, x - half, bottom, x + half, top)
    return bottom, top
