import math
from dataclasses import dataclass, field

import klayout.db as db

from insetcells import draw, tech
from insetcells import devices as mosrow
from insetcells.primitives import guardring
from insetcells.views.xschem import Device, Port, mos

MAX_BITS = 7
FRACTIONS = (1, 2, 4)
UNIT_MIN = 1.145        # MIM.a and, squared, MIM.f
UNIT_MAX = 2.0
SWITCH_MIN = 0.35       # drain strap long enough for the Via1 endcaps
SWITCH_MAX = 1.0
COUPLING_MAX = 40.0

# KIT CAPACITANCE OF cap_cmim
AREA_F = 1.5            # fF/um2
PERIMETER_F = 0.04      # fF/um

# Bottom-plate parasitic of a plain slice by plate kind (0 shared, 1 shielded), fitted to the
# tt_27 removal of single-slice banks (capbank_b1_*) at unit 1.24 and 2 um and switch 0.35 to
# 1 um: fixed fF at unit 1.24 um and switch 0.5 um, fF per um of switch, fF per um of plate edge.
PARASITIC = {0: (1.03, 0.91, 0.070), 1: (2.20, 0.86, 0.235)}

# MIM AND PLATE SPACING
VMIM = 0.42             # cut size and pitch as the kit's own devices use them
VMIM_SPACE = 0.84
SHEET_MARGIN = 0.10     # TopMetal1 beyond a MIM edge, so it covers the Vmim by TV1.d
SAME_GAP = tech.MIM_B                               # units on one plate
PLATE_GAP = tech.MX_E                               # plates are wider than 0.39 um
BIT_SPACE = 1.0         # between plates of two bits, to keep their coupling small
SHIELD = tech.MX_A      # VSS grid line between shielded plates
WIDE_PLATE = 5.0        # M5.f: a plate this wide keeps 0.6 um from long neighbours
WIDE_GAP = 0.60
SHIELD_GAP = 2 * tech.MIM_C + 2 * PLATE_GAP + SHIELD
BIT_GAP = 2 * tech.MIM_C + BIT_SPACE                # units on two plates
DUMMY_REACH = 0.90      # dummy plate beyond its MIM on the outer side, holds the TopVia1
DUMMY_SPACE = 1.0       # dummies farther out than the sheets need, so edge units see little of their plates
SPARE_REACH = 1.30      # spare plate beyond its MIM on the right, holds the TopVia1
RING_MARGIN = 0.50
BUS_OFFSET = 1.00
BUS_PITCH = 0.44
MAX_TIE_REACH = 19.0    # every switch this close to its ring, inside LU.b

# SWITCH, from the lower left corner of its Activ
SWITCH_ACTIV = 2 * mosrow.OUTER + tech.GAT_A
SOURCE_X = tech.CNT_C + tech.CNT_A / 2
DRAIN_X = SWITCH_ACTIV - SOURCE_X
GATE_X = mosrow.OUTER + tech.GAT_A / 2
RAIL = (-0.48, -0.20)   # Metal1 VSS rail under the Activ
FIRST_TRACK = mosrow.FIRST_GATE_TRACK
PAD = 0.38              # Metal2 to Metal4 landings of the drain stack, above M2.d
DRAIN_STRAP = 0.26


@dataclass(frozen=True)
class CapBank:
    """Binary-weighted cap_cmim bank; a closed switch grounds a slice's bottom plate."""

    bits: int = 7
    unit: float = 1.24      # side of the square unit MIM, um
    fraction: int = 1       # 2 or 4: the low bits float a half or a quarter of a unit
    switch: float = 0.5     # switch width, um
    coupling: float = 0.0   # side of the series coupling MIM, um; 0 for none
    shield: int = 0         # 1: a plate for every unit, each inside a VSS Metal5 grid

    def __post_init__(self):
        tech.count("bits", self.bits, 1, MAX_BITS)
        tech.count("shield", self.shield, 0, 1)
        if isinstance(self.fraction, bool) or self.fraction not in FRACTIONS:
            raise ValueError(f"fraction must be one of {FRACTIONS}, not {self.fraction!r}")
        object.__setattr__(self, "unit", tech.length("unit", self.unit, UNIT_MIN, UNIT_MAX))
        object.__setattr__(self, "switch", tech.length("switch", self.switch, SWITCH_MIN, SWITCH_MAX))
        coupling = tech.length("coupling", self.coupling, 0.0, COUPLING_MAX)
        if 0 < coupling < UNIT_MIN:
            raise ValueError(f"coupling = {coupling:g} um is below the {UNIT_MIN:g} um MIM; give 0 for none")
        object.__setattr__(self, "coupling", coupling)
        if self.bits <= self.fractional_bits:
            raise ValueError(f"bits = {self.bits} is too few for fraction {self.fraction}, "
                             f"which needs at least {self.fractional_bits + 1} bits")
        reach = plan(self).tie_reach
        if reach > MAX_TIE_REACH:
            raise ValueError(f"{self.name}: a switch lies {reach:.1f} um from its ring, over the "
                             f"{MAX_TIE_REACH:g} um that LU.b allows with margin")

    @property
    def name(self):
        return (f"capbank_b{self.bits}_u{tech.tag(self.unit)}_f{self.fraction}"
                f"_s{tech.tag(self.switch)}_c{tech.tag(self.coupling)}" + ("_sh" if self.shield else ""))

    @property
    def ports(self):
        gates = [f"SW{bit}" for bit in range(self.bits)]
        return ["TOP"] + gates + (["RST"] if self.coupling else []) + ["VSS"]

    def pins(self):
        return [Port(name, "inout" if name in ("TOP", "VSS") else "in") for name in self.ports]

    def layout(self):
        return build(self)

    def devices(self):
        """The devices that LVS must find, shorted dummy MIMs included."""
        u = f"{self.unit:g}u"
        sheet = self.sheet
        found = []
        for bit in range(self.bits):
            count = self.slices(bit)
            plates = [f"B{bit}_{index}" for index in range(count)] if self.shield else [f"B{bit}"]
            share = 1 if self.shield else count
            for index, plate in enumerate(plates):
                tag = f"{bit}_{index}" if self.shield else f"{bit}"
                found.append(mos(f"M{tag}", [plate, f"SW{bit}", "VSS", "VSS"], "sg13_lv_nmos",
                                 tech.snap(self.switch * share), tech.GAT_A, share))
                found.append(Device(f"C{tag}", "cap_cmim", [sheet, plate], {"w": u, "l": u, "m": share}))
                if bit < self.fractional_bits:
                    height = f"{self.grounded_height():g}u"
                    found.append(Device(f"CG{tag}", "cap_cmim", ["VSS", plate], {"w": u, "l": height, "m": share}))
        found.append(Device("CS", "cap_cmim", [sheet, sheet if self.coupling else "VSS"], {"w": u, "l": u, "m": 1}))
        if self.coupling:
            side = f"{self.coupling:g}u"
            found.append(Device("CC", "cap_cmim", ["MID", "TOP"], {"w": side, "l": side, "m": 1}))
            found.append(mos("MR", ["MID", "RST", "VSS", "VSS"], "sg13_lv_nmos", self.switch, tech.GAT_A, 1))
        dummies = len(dummy_boxes(self, plan(self)))
        found.append(Device("CD", "cap_cmim", ["VSS", "VSS"], {"w": u, "l": u, "m": dummies}))
        return found

    @property
    def fractional_bits(self):
        return {1: 0, 2: 1, 4: 2}[self.fraction]

    @property
    def sheet(self):
        """The net of the TopMetal1 sheet over the units."""
        return "MID" if self.coupling else "TOP"

    def slices(self, bit):
        """Slices of one bit; each fractional slice floats 1/fraction of a unit."""
        low = self.fractional_bits
        return 2 ** bit if bit < low else 2 ** (bit - low)

    def remnant(self):
        """Bottom-plate parasitic of one plain slice in fF, from the fit in PARASITIC."""
        fixed, junction, edge = PARASITIC[self.shield]
        return fixed + junction * (self.switch - 0.5) + edge * 4 * (self.unit - 1.24)

    def grounded_height(self):
        """Height of the grounded MIM, as wide as a unit, that makes a fractional slice float
        1/fraction of what a plain slice floats.

        A floating plain slice removes Cu^2 / (Cu + Cp) and a fractional one Cu^2 / (Cu + Cg + Cp),
        so Cg = (fraction - 1) (Cu + Cp). The plate's reach over the band adds little to Cp: the
        tt_27 extraction of capbank_b7_u1p24_f4_s0p5_c0_sh put it at 0.12 fF.
        """
        u = self.unit
        target = (self.fraction - 1) * (unit_cap(u, u) + self.remnant())
        return tech.snap((target - 2 * PERIMETER_F * u) / (AREA_F * u + 2 * PERIMETER_F))



def unit_cap(width, height):
    """cap_cmim in fF by the kit's 1.5 fF/um2 and 0.04 fF/um of perimeter."""
    return AREA_F * width * height + PERIMETER_F * 2 * (width + height)


# PLAN

@dataclass
class Site:
    x: float                # MIM lower left corner
    y: float
    net: str                # bottom plate net
    gate: str = ""          # switch gate net, "" for no switch
    grounded: bool = False  # carries a grounded MIM below it


@dataclass
class Plan:
    sites: list
    rows: list              # (MIM bottom y, Activ bottom y, gate nets in track order)
    plates: dict            # net -> list of boxes
    grounded: list          # grounded MIM boxes
    coupling: tuple = None
    tie_reach: float = 0.0
    ring: tuple = None
    buses: dict = field(default_factory=dict)


def _rows(bank):
    """Rows of (net, gate, count) groups, lowest row first; the lowest holds the low bits."""
    low = bank.fractional_bits
    plain = bank.bits - low
    columns = max(2, 2 ** math.ceil(plain / 2))
    first = [(f"B{bit}", f"SW{bit}", bank.slices(bit)) for bit in reversed(range(low, bank.bits))
             if bank.slices(bit) < columns]
    first.append(("SPARE", "RST" if bank.coupling else "", 1))
    first += [(f"B{bit}", f"SW{bit}", bank.slices(bit)) for bit in range(low)]
    rows = [first]
    for bit in range(low, bank.bits):
        if bank.slices(bit) >= columns:
            rows += [[(f"B{bit}", f"SW{bit}", columns)]] * (bank.slices(bit) // columns)
    return rows


def plan(bank):
    u, w = bank.unit, bank.switch
    sites, rows = [], []
    groups = _rows(bank)
    # The Activ sits this far above its unit, rounded down once, so rows keep their M1.b
    # clearance however the half-grid of (unit - switch) / 2 falls.
    offset = tech.snap((u - w) / 2 - tech.GRID / 4)
    y = 0.0
    previous = None
    for index, row in enumerate(groups):
        gates = list(dict.fromkeys(gate for _, gate, _ in row if gate))
        if previous is not None:
            mim_bottom, activ, tracks, net = previous
            gap = SHIELD_GAP if bank.shield else SAME_GAP if row[0][0] == net else BIT_GAP
            block_top = activ + w + FIRST_TRACK + (len(tracks) - 1) * mosrow.TRACK_PITCH + mosrow.LANDING
            # next rail at least M1.b above the highest gate pad
            lowest = block_top + tech.M1_B - RAIL[0] - offset
            y = tech.snap_up(max(mim_bottom + u + gap, lowest))
        activ = tech.snap(y + offset)
        x = 0.0
        last = None
        for net, gate, count in row:
            for _ in range(count):
                if last is not None:
                    x += u + (SHIELD_GAP if bank.shield else SAME_GAP if net == last else BIT_GAP)
                    if last == "SPARE" and bank.coupling:
                        x += SPARE_REACH - tech.MIM_C
                x = tech.snap(x)
                sites.append(Site(x, y, net, gate, grounded=net in {f"B{b}" for b in range(bank.fractional_bits)}))
                last = net
        rows.append((y, activ, gates))
        previous = (y, activ, gates, row[-1][0] if len(row) == 1 else "")

    # PLATES
    # Shielded units each keep a plate of their own; a plain spare unit sits on the VSS grid.
    plates = {}
    for index, site in enumerate(sites):
        if bank.shield and site.net == "SPARE" and not bank.coupling:
            continue
        key = f"{site.net}_{index}" if bank.shield and site.net != "SPARE" else site.net
        plates.setdefault(key, []).append(site)
    boxes = {}
    grounded = []
    height = bank.grounded_height() if bank.fractional_bits else 0.0
    band = band_gap(bank)
    for net, group in plates.items():
        x1 = min(s.x for s in group) - tech.MIM_C
        x2 = max(s.x for s in group) + u + tech.MIM_C
        y1 = min(s.y for s in group) - tech.MIM_C
        y2 = max(s.y for s in group) + u + tech.MIM_C
        if net == "SPARE" and bank.coupling:
            x2 += SPARE_REACH - tech.MIM_C
        if any(s.grounded for s in group):
            for s in group:
                grounded.append((s.x, s.y - band - height, s.x + u, s.y - band))
            y1 = min(g[1] for g in grounded if any(abs(g[0] - s.x) < 1e-6 for s in group)) - tech.MIM_C
        boxes[net] = (x1, y1, x2, y2)

    coupling = None
    if bank.coupling:
        space = PLATE_GAP + SHIELD + WIDE_GAP if bank.shield else BIT_SPACE
        x = tech.snap(max(b[2] for b in boxes.values()) + space + tech.MIM_C)
        coupling = (x, 0.0, x + bank.coupling, bank.coupling)
        boxes["TOP"] = (x - tech.MIM_C, -tech.MIM_C, x + bank.coupling + tech.MIM_C, bank.coupling + tech.MIM_C)

    # SWITCH RING AND TIE REACH
    switches = [s for s in sites if s.gate or s.net == "SPARE"]
    lefts = [s.x + (u - SWITCH_ACTIV) / 2 for s in switches]
    x1 = min(lefts) - RING_MARGIN - mosrow.STRAP
    x2 = max(lefts) + SWITCH_ACTIV + RING_MARGIN + mosrow.STRAP
    y1 = min(r[1] for r in rows) + RAIL[0] - RING_MARGIN
    y2 = max(r[1] + w + FIRST_TRACK + (len(r[2]) - 1) * mosrow.TRACK_PITCH + mosrow.LANDING for r in rows)
    y2 += RING_MARGIN
    ring = tuple(tech.snap(v) for v in (x1, y1, x2, y2))
    reach = 0.0
    for site, left in zip(switches, lefts):
        if not site.gate:
            continue
        activ_y = next(r[1] for r in rows if abs(r[0] - site.y) < 1e-6)
        centre_x, centre_y = left + SWITCH_ACTIV / 2, activ_y + w / 2
        reach = max(reach, min(centre_x - x1, x2 - centre_x, centre_y - y1, y2 - centre_y))

    gates = list(dict.fromkeys(g for r in rows for g in r[2]))
    order = sorted(gates, key=lambda g: (g == "RST", int(g[2:]) if g.startswith("SW") else 0))
    buses = {gate: tech.snap(ring[0] - BUS_OFFSET - index * BUS_PITCH) for index, gate in enumerate(order)}
    return Plan(sites, rows, boxes, grounded, coupling, reach, ring, buses)


# DRAWING

def vmim_array(canvas, x1, y1, x2, y2):
    """Vmim cuts over a MIM, centred, as many as fit at the kit's pitch."""
    nx = draw.centred_count(x2 - x1, VMIM, VMIM_SPACE, tech.MIM_D)
    ny = draw.centred_count(y2 - y1, VMIM, VMIM_SPACE, tech.MIM_D)
    left = tech.snap((x1 + x2 - nx * VMIM - (nx - 1) * VMIM_SPACE) / 2 - tech.GRID / 4)
    bottom = tech.snap((y1 + y2 - ny * VMIM - (ny - 1) * VMIM_SPACE) / 2 - tech.GRID / 4)
    for i in range(nx):
        for j in range(ny):
            x = left + i * (VMIM + VMIM_SPACE)
            y = bottom + j * (VMIM + VMIM_SPACE)
            canvas.box(tech.VMIM, x, y, x + VMIM, y + VMIM)


def mim(canvas, x1, y1, x2, y2):
    canvas.box(tech.MIM, x1, y1, x2, y2)
    vmim_array(canvas, x1, y1, x2, y2)


def top_via(canvas, x, y):
    """TopVia1 centred on (x, y) with its Metal5 landing; returns the box TopMetal1 must cover."""
    half = tech.TV1_A / 2
    canvas.box(tech.TOPVIA1, x - half, y - half, x + half, y + half)
    land = half + tech.TV1_C
    canvas.box(tech.METAL5, x - land, y - land, x + land, y + land)
    cover = half + tech.TV1_D
    return (x - cover, y - cover, x + cover, y + cover)


def stack(canvas, x, y, top=4, flat=False):
    """Via1 up to Via`top` stacked at (x, y), with Metal2 to Metal4 landings; Metal1 and the
    top metal are the caller's. Flat landings are one via high, for a stack between tracks."""
    half_x, half_y = PAD / 2, PAD / 2
    if flat:
        half_y = tech.VX_A / 2 + tech.MX_C
        half_x = tech.snap_up(tech.MX_D / (4 * half_y))
    for lower in range(top):
        draw.via_cut(canvas, lower, x, y)
        if 1 <= lower + 1 <= 3 and lower + 1 < top:
            canvas.box(tech.METALS[lower + 1], x - half_x, y - half_y, x + half_x, y + half_y)


def switch(canvas, x, y, w, track):
    """Single-finger NMOS with its Activ's lower left corner at (x, y): source strap down into
    the row's rail, drain stacked up to Metal5 at the middle of its strip, gate to Metal2 at `track`."""
    top = y + w
    canvas.box(tech.ACTIV, x, y, x + SWITCH_ACTIV, top)

    # GATE
    gate = x + mosrow.OUTER
    centre = x + GATE_X
    contact = top + mosrow.GATE_CONTACT
    canvas.box(tech.GATPOLY, gate, y - tech.GAT_C, gate + tech.GAT_A, contact - tech.CNT_D)
    head = mosrow.HEAD / 2
    canvas.box(tech.GATPOLY, centre - head, contact - tech.CNT_D, centre + head, contact + tech.CNT_A + tech.CNT_D)
    canvas.box(tech.CONT, centre - tech.CNT_A / 2, contact, centre + tech.CNT_A / 2, contact + tech.CNT_A)
    pad = tech.CNT_A / 2 + tech.M1_C1
    pad_top = max(top + mosrow.PAD_BOTTOM + mosrow.PAD_HEIGHT, track + tech.V1_A / 2 + tech.V1_C1)
    canvas.box(tech.METAL1, centre - pad, top + mosrow.PAD_BOTTOM, centre + pad, pad_top)
    draw.via_cut(canvas, 0, centre, track)

    # SOURCE AND DRAIN
    strap = mosrow.STRAP / 2
    first, last = draw.cut_column(canvas, tech.CONT, x + SOURCE_X, y, top, tech.CNT_A, tech.CNT_B, tech.CNT_C)
    canvas.box(tech.METAL1, x + SOURCE_X - strap, y + RAIL[0], x + SOURCE_X + strap, last + tech.M1_C1)

    # The drain strap runs the full finger, M1.b from the rail and from the gate pad, and is
    # wider than a source strap to keep M1.d at the narrowest switch.
    draw.cut_column(canvas, tech.CONT, x + DRAIN_X, y, top, tech.CNT_A, tech.CNT_B, tech.CNT_C)
    drain = DRAIN_STRAP / 2
    canvas.box(tech.METAL1, x + DRAIN_X - drain, y + RAIL[1] + tech.M1_B, x + DRAIN_X + drain,
               top + mosrow.PAD_BOTTOM - tech.M1_B)
    stack(canvas, x + DRAIN_X, tech.snap(y + w / 2))


def build(bank):
    canvas = draw.Canvas.new(bank.name)
    layout = plan(bank)
    u, w = bank.unit, bank.switch
    sheet_net = bank.sheet

    # UNITS AND THEIR SHEET
    for site in layout.sites:
        mim(canvas, site.x, site.y, site.x + u, site.y + u)
    if layout.coupling:
        mim(canvas, *layout.coupling)
    for x, y in spare_vias(bank, layout):
        top_via(canvas, x, y)
    sheet = sheet_box(bank, layout)
    canvas.box(tech.TOPMETAL1, *sheet)
    if not bank.coupling:
        canvas.pin(5, "TOP", *sheet)

    # PLATES
    for net, box in layout.plates.items():
        canvas.box(tech.METAL5, *box)
    for box in layout.grounded:
        mim(canvas, *box)
    if bank.shield:
        spread = list(layout.plates.values())
        spread += [_grow((s.x, s.y, s.x + u, s.y + u), tech.MIM_C) for s in layout.sites if s.net == "SPARE"]
        reach = PLATE_GAP + SHIELD
        outline = _grow(_bbox(spread), reach)
        grid = _box_region((outline[0], -tech.MIM_C - reach, outline[2], outline[3]))

        # Below the lowest row the grid only rings the fractional plates' reach. A solid block
        # there would be wider than 5 um beside a plate more than 10 um long (M5.f).
        for box in grounded_plates(bank, layout):
            grid += _box_region(_grow(box, reach))
        grid.merge()
        for box in layout.plates.values():
            wide = min(box[2] - box[0], box[3] - box[1]) > WIDE_PLATE
            grid -= _box_region(_grow(box, WIDE_GAP if wide else PLATE_GAP))

        # Opening the grid drops slivers under M5.a that the wider gaps leave between plates
        half = int(round(SHIELD / 2 / tech.DBU)) - 1
        canvas.polygon(tech.METAL5, grid.sized(-half).sized(half))
    if layout.coupling:
        x1, y1, x2, y2 = layout.plates["TOP"]
        canvas.pin(4, "TOP", x1, y1, x2, y1 + tech.MIM_C)

    # DUMMIES UNDER THE VSS SHEET
    dummies = dummy_boxes(bank, layout)
    outer = []
    stacks = []
    islands = db.Region()
    for (x1, y1, x2, y2), side in dummies:
        mim(canvas, x1, y1, x2, y2)
        island = [x1 - tech.MIM_C, y1 - tech.MIM_C, x2 + tech.MIM_C, y2 + tech.MIM_C]
        reach = DUMMY_REACH - tech.TV1_C - tech.TV1_A / 2
        middle_x = tech.snap((x1 + x2) / 2 - tech.GRID / 4)
        middle_y = tech.snap((y1 + y2) / 2 - tech.GRID / 4)
        if side == "top":
            island[3] = y2 + DUMMY_REACH
            via = (middle_x, y2 + reach)
        elif side == "bottom":
            island[1] = y1 - DUMMY_REACH
            via = (middle_x, y1 - reach)
        elif side == "left":
            island[0] = x1 - DUMMY_REACH
            via = (x1 - reach, middle_y)
        else:
            island[2] = x2 + DUMMY_REACH
            via = (x2 + reach, middle_y)
        islands.insert(_box_region(island))
        outer.append(top_via(canvas, *via))
        outer.append((x1, y1, x2, y2))
        if side == "top":
            stacks.append(via)
    # Neighbouring dummy plates merge into one VSS plate; closing it removes the notches
    # that the corner plates leave, which M5.b would flag.
    close = int(round(tech.MX_E / tech.DBU))
    canvas.polygon(tech.METAL5, islands.merged().sized(close).sized(-close))
    outer += layout.grounded
    hole = _grow(sheet, tech.TM1_B)
    vss_sheet = _grow(_bbox(outer), SHEET_MARGIN)
    vss_sheet = _bbox([vss_sheet, _grow(hole, tech.TM1_A)])
    canvas.polygon(tech.TOPMETAL1, _box_region(vss_sheet) - _box_region(hole))

    # SWITCHES
    ring = layout.ring
    tracks = {}
    for mim_y, activ, gates in layout.rows:
        canvas.box(tech.METAL1, ring[0] - tech.M1_B, activ + RAIL[0], ring[2] + tech.M1_B, activ + RAIL[1])
        for index, gate in enumerate(gates):
            tracks[(mim_y, gate)] = tech.snap(activ + w + FIRST_TRACK + index * mosrow.TRACK_PITCH)
    reach = {}
    for site in layout.sites:
        if not site.gate:
            continue
        activ = next(row[1] for row in layout.rows if abs(row[0] - site.y) < 1e-6)
        x = tech.snap(site.x + (u - SWITCH_ACTIV) / 2)
        y = tracks[(site.y, site.gate)]
        switch(canvas, x, activ, w, y)
        reach[(site.y, site.gate)] = max(reach.get((site.y, site.gate), x), x + GATE_X)

    # The spare unit of a bank without coupling MIM is a fixed unit to VSS: its plate drops
    # straight onto the row's rail, so it shields its neighbour like a closed slice.
    if not bank.coupling:
        for site in layout.sites:
            if site.net == "SPARE":
                activ = next(row[1] for row in layout.rows if abs(row[0] - site.y) < 1e-6)
                stack(canvas, tech.snap(site.x + u / 2), tech.snap(activ + (RAIL[0] + RAIL[1]) / 2), flat=True)

    # The grid drops onto every row's rail between its first two and its last two units
    if bank.shield:
        for mim_y, activ, gates in layout.rows:
            row = sorted((s for s in layout.sites if abs(s.y - mim_y) < 1e-6), key=lambda s: s.x)
            edges = [_plate_of(layout, s, u) for s in row]
            # Fractional plates keep the wide gap, so no grid line runs between two of them
            gaps = [(index, index + 1) for index in range(len(row) - 1)
                    if not row[index].grounded and not row[index + 1].grounded]
            for left, right in {gaps[0], gaps[-1]}:
                middle = (edges[left][2] + edges[right][0]) / 2
                stack(canvas, tech.snap(middle - tech.GRID / 4), tech.snap(activ + (RAIL[0] + RAIL[1]) / 2), flat=True)

    # GATE TRACKS AND BUSES
    landing = tech.V1_A / 2 + tech.MX_C1
    half_track = mosrow.TRACK / 2
    for (mim_y, gate), y in tracks.items():
        bus = layout.buses[gate]
        canvas.box(tech.METAL2, bus - landing, y - half_track, reach[(mim_y, gate)] + landing, y + half_track)
    for gate, x in layout.buses.items():
        ys = [y for (_, name), y in tracks.items() if name == gate]
        mosrow.draw_column(canvas, gate, x, ys, label=gate)

    # RING AND VSS TIES
    guardring.guardring(canvas, ring, "p", "VSS")
    # One stack ties the VSS sheet to the ring, from the top dummy nearest the ring's middle
    centre = (ring[0] + ring[2]) / 2
    for x, y in sorted(stacks, key=lambda via: abs(via[0] - centre))[:1]:
        stack(canvas, x, y, top=4)
        canvas.box(tech.METAL1, x - 0.15, ring[3], x + 0.15, y + tech.V1_A / 2 + tech.V1_C1)
    return canvas


def spare_vias(bank, layout):
    """TopVia1 that ties the spare unit's plate to the sheet, right of the unit, where the spare
    carries the reset switch of that sheet."""
    u = bank.unit
    reach = SPARE_REACH - tech.TV1_C - tech.TV1_A / 2
    if not bank.coupling:
        return []
    return [(tech.snap(s.x + u + reach), tech.snap(s.y + u / 2)) for s in layout.sites if s.net == "SPARE"]


def band_gap(bank):
    """Space from a unit to a MIM under the VSS sheet next to it."""
    return tech.TM1_B + SHEET_MARGIN + sheet_margin(bank)


def sheet_margin(bank):
    """The sheet reaches over the outer grid line of a shielded bank, so edge plates see the
    same TopMetal1 as inner ones."""
    return tech.MIM_C + PLATE_GAP + SHIELD if bank.shield else SHEET_MARGIN


def grounded_plates(bank, layout):
    boxes = []
    for key, box in layout.plates.items():
        bit = key.split("_")[0]
        if bit.startswith("B") and int(bit[1:]) < bank.fractional_bits:
            boxes.append(box)
    return boxes


def sheet_box(bank, layout):
    u = bank.unit
    cover = [(s.x, s.y, s.x + u, s.y + u) for s in layout.sites]
    if layout.coupling:
        cover.append(layout.coupling)
    half = tech.TV1_A / 2 + tech.TV1_D
    cover += [(x - half, y - half, x + half, y + half) for x, y in spare_vias(bank, layout)]
    x1, y1, x2, y2 = _grow(_bbox(cover), sheet_margin(bank))
    short = max(0.0, tech.TM1_A - (y2 - y1))
    return (x1, y1, x2, tech.snap(y2 + short))


def dummy_boxes(bank, layout):
    """Dummy MIMs in a ring just outside the VSS sheet's inner edge, each with the side it faces."""
    u = bank.unit
    x1, y1, x2, y2 = _grow(sheet_box(bank, layout), tech.TM1_B + SHEET_MARGIN + DUMMY_SPACE)
    reach = PLATE_GAP + (SHIELD + PLATE_GAP if bank.shield else 0.0)
    keep_out = [_grow(box, reach) for box in grounded_plates(bank, layout)]
    pitch = u + SAME_GAP
    found = []

    def along(start, end):
        count = int((end - start + SAME_GAP) / pitch + 1e-9)
        first = tech.snap((start + end - count * pitch + SAME_GAP) / 2 - tech.GRID / 4)
        return [tech.snap(first + index * pitch) for index in range(count)]

    for x in along(x1 + SAME_GAP, x2 - SAME_GAP) + [x1 - u, x2]:
        found.append(((x, y2, x + u, y2 + u), "top"))
        found.append(((x, y1 - u, x + u, y1), "bottom"))
    for y in along(y1 + SAME_GAP, y2 - SAME_GAP):
        found.append(((x1 - u, y, x1, y + u), "left"))
        found.append(((x2, y, x2 + u, y + u), "right"))
    clear = []
    for box, side in found:
        island = _grow(box, tech.MIM_C + DUMMY_REACH)
        if any(_overlap(island, other) for other in keep_out):
            continue
        clear.append((box, side))
    return clear


def _plate_of(layout, site, u):
    """The plate box under a unit; a unit on the VSS grid gets its MIM's enclosure."""
    for box in layout.plates.values():
        if box[0] <= site.x and site.x + u <= box[2] and box[1] <= site.y and site.y + u <= box[3]:
            return box
    return _grow((site.x, site.y, site.x + u, site.y + u), tech.MIM_C)


def _bbox(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def _grow(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def _overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def _box_region(box):
    dbu = lambda v: int(round(tech.snap(v) / tech.DBU))
    return db.Region(db.Box(dbu(box[0]), dbu(box[1]), dbu(box[2]), dbu(box[3])))
