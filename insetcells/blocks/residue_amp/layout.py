import pathlib
import sys
from dataclasses import dataclass, field

import klayout.db as db

from insetcells import draw, tech
from insetcells.blocks.residue_amp import schematic
from insetcells.devices import MosRow, TRACK, draw_column
from insetcells.primitives import diffpair, guardring
from insetcells.views import lef

NAME = schematic.NAME
PITCH = 0.44            # Metal3 columns and Metal4 tracks
OFFSET = 0.60           # a row's extent to its first column
ROW_SPACE = 0.60        # a row's last column to the next row's extent
MARGIN = 0.40           # rows and columns to the ring's inner edge
GAP = 2.0               # ring to ring; clears NW.b between wells on different nets
STACK_GAP = 2.0         # P3's ring to P1's ring
CLEAR = 1.2             # top of the core row to the first track
BANK_CLEAR = 2.8        # top of a bank to the first track, TM1.b from its frame to the drop's TopMetal1
ROW_CLEAR = 1.0         # last track to the logic row
HALF = (tech.VX_A + 2 * tech.MX_C) / 2          # half a Metal3 column
END = tech.VX_A / 2 + tech.VX_C1                # metal beyond the centre of a via at a line end
PAD = 0.40                                      # Metal2 landing between Via1 and Via2
TIE_RISE = 0.6                                  # the bank's VSS tie above its ring's corner

# CHANNEL, from the core row up. A pair of nets shares a track, the P net left of the axis and
# the N net right of it. D sits alone at the bottom, two tracks below X and seven below Y and OUT,
# because each 0.3 fF from D to Y or OUT costs about 0.1 ns at SS. INP and INN lie between empty
# tracks, so each has the other and a gap for neighbours. A net that both rows use has a
# track in the core's part and one in the logic's part, joined by a column where both parts are
# free, so no column of one row crosses a column of the other. Every clock and switched net
# swings once a period on the supply's charge, so those that run far have an empty track on
# each side.
SWITCHED = [row for bit in range(schematic.BITS) for row in ((f"SW{bit}",), ())]
SHARED = [("VSS",), ()] + SWITCHED + [("T1",), ("T3",), (), ("CK",), (), ("SM",), (), ("RS",)]
CHANNEL = ([("DP", "DN"), (), ("XP", "XN"), (), ("INP",), ("INN",), (), ("YP", "YN"), ("OUTP", "OUTN"), ()]
           + SHARED + [()] + list(reversed(SHARED))
           + [("VDD",)] + [(f"G{bit}",) for bit in range(schematic.BITS)]
           + [(), (), ("CKB",), (), (), ("SMB",), (), ("RSB",), (), ("CLKA",), (), ("SMP",), (), ("RST",)])
JUMPER_STEPS = 2000     # places tried for a joining column, 50 nm apart each way

# INN's columns pass under INP's track on their way up, which shields some of INP from the
# substrate. INP's columns run on past INN's track by as much, so the inputs load the coarse
# DAC alike.
OVERREACH = {"INP": 2}  # tracks beyond its own that a core column of the net runs on


@dataclass
class Terminal:
    """A Metal3 column of one net that the channel joins: its x and its lower and upper ends."""
    net: str
    x: float
    low: float
    high: float
    up: bool                # the channel lies above


@dataclass
class Element:
    cell: db.Cell
    box: tuple              # x1, y1, x2, y2 of everything drawn
    terminals: list = field(default_factory=list)


@dataclass
class Row:
    """One Activ strip: a net for each gate and each diffusion strip, columns in order outwards."""
    kind: str
    w: float
    l: float
    gates: list
    strips: list
    columns: list
    dummies: tuple = ()


# ROWS OF THE SCHEMATIC'S DEVICES
def finger(entry):
    return tech.snap(entry["w"] / entry["ng"])


def device(kind, entry, drain, gate, source, columns=None, dummies=0):
    """One transistor in its own Activ, source strips at both ends of an even count of fingers."""
    count = entry["ng"]
    strips = [source if index % 2 == 0 else drain for index in range(count + 1)]
    gates = [gate] * count
    left, right = strips[0], strips[-1]
    gates = [left] * dummies + gates + [right] * dummies
    strips = [left] * dummies + strips + [right] * dummies
    ends = tuple(range(dummies)) + tuple(range(len(gates) - dummies, len(gates)))
    return Row(kind, finger(entry), entry["l"], gates, strips, columns or [drain, gate, source], ends)


def nand_pulldown(entry, out, inner, outer, middle):
    """The series pair of a NAND: `inner` gates the device at the output, `outer` the one at VSS."""
    count = entry["ng"]
    if count == 1:
        return Row("nmos", finger(entry), entry["l"], [inner, outer], [out, middle, "VSS"], [inner, outer, out, "VSS"])
    if count % 2:
        raise ValueError(f"a NAND pull-down of {count} fingers cannot share its diffusion; give 1 or an even count")
    gates, strips = [], []
    for _ in range(count // 2):
        gates += [outer, inner, inner, outer]
        strips += ["VSS", middle, out, middle]
    return Row("nmos", finger(entry), entry["l"], gates, strips + ["VSS"], [inner, outer, out, "VSS"])


def nand_pullup(entry, out, first, second):
    count = entry["ng"]
    strips = ["VDD" if index % 2 == 0 else out for index in range(2 * count + 1)]
    return Row("pmos", finger(entry), entry["l"], [first] * count + [second] * count, strips,
               [first, second, out, "VDD"])


# GROUPS: ROWS SIDE BY SIDE IN ONE RING
def group(layout, name, rows, ring_kind, ring_net, up):
    """Draw `rows` left to right in a tap ring on `ring_net`; each column of the ring's net is
    tied to the ring where it leaves on the channel's side."""
    canvas = draw.Canvas(layout, layout.create_cell(name))
    x = 0.0
    columns = []
    for row in rows:
        mos = MosRow(row.kind, row.w, row.l, row.gates, row.strips, row.dummies)
        plan = mos.draw(canvas, x + tech.PSD_C, 0.0)
        tracks = list(plan.gate_tracks.values()) + list(plan.strip_tracks.values())
        right = plan.extent[2]
        places = {net: right + OFFSET + index * PITCH for index, net in enumerate(row.columns)}
        for track in tracks:
            xs = list(track.xs) + ([places[track.net]] if track.net in places else [])
            left_end, right_end = min(xs) - END, max(xs) + END
            if right_end - left_end < tech.MX_D / TRACK + tech.GRID:
                middle = (left_end + right_end) / 2
                left_end, right_end = middle - 0.4, middle + 0.4
            canvas.box(tech.METAL2, left_end, track.y - TRACK / 2, right_end, track.y + TRACK / 2)
        for net, column_x in places.items():
            ys = [track.y for track in tracks if track.net == net]
            if not ys:
                raise ValueError(f"{name}: column {net} has no track in its row")
            column_x = tech.snap(column_x)
            low, high = draw_column(canvas, net, column_x, ys)
            columns.append(Terminal(net, column_x, low, high, up))
        x = max(places.values()) + ROW_SPACE

    inner = canvas.bbox()
    box = (inner.left - MARGIN, inner.bottom - MARGIN, inner.right + MARGIN, inner.top + MARGIN)
    outer = guardring.guardring(canvas, box, ring_kind, ring_net, label=False)
    if ring_kind == "n":
        guardring.nwell(canvas, box)
    edge = box[3] + guardring.WIDTH / 2 if up else box[1] - guardring.WIDTH / 2
    tied = [terminal for terminal in columns if terminal.net == ring_net]
    if not tied:
        raise ValueError(f"{name}: no column of {ring_net} to tie the ring to")
    for terminal in tied:
        ring_tie(canvas, terminal.x, edge)
        terminal.low, terminal.high = min(terminal.low, edge - END), max(terminal.high, edge + END)
    return Element(canvas.cell, outer, columns)


def ring_tie(canvas, x, y):
    """Via1, a Metal2 landing and Via2 on a ring's Metal1, under a Metal3 column."""
    draw.via_cut(canvas, 0, x, y)
    canvas.box(tech.METAL2, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    draw.via_cut(canvas, 1, x, y)
    canvas.box(tech.METAL3, x - HALF, y - END, x + HALF, y + END)


# PRIMITIVES COPIED IN
def copied(layout, canvas):
    """The primitive's cell copied into `layout` without its pins and labels; returns the cell and
    each label with its point and, on Metal3, the column it names."""
    pins = []
    for metal, spec in enumerate(tech.PINS):
        index = canvas.layout.find_layer(*spec)
        if index is None:
            continue
        for shape in canvas.cell.shapes(index).each():
            if shape.is_text():
                pins.append((metal, shape.text_string, db.DPoint(shape.dtext.x, shape.dtext.y)))
        canvas.cell.shapes(index).clear()
    cell = layout.create_cell(canvas.cell.name)
    cell.copy_tree(canvas.cell)
    found = []
    columns = [polygon.bbox().to_dtype(tech.DBU) for polygon in canvas.region(tech.METAL3).merged().each()]
    for metal, label, point in pins:
        box = None
        if metal == 2:
            hits = [column for column in columns if column.contains(point)]
            if len(hits) != 1:
                raise ValueError(f"{canvas.cell.name}: pin {label} lies on {len(hits)} Metal3 shapes")
            box = hits[0]
        found.append((metal, label, point, box))
    return cell, found


def pair(layout, entry, nets):
    """P1 or P3: the pair generator's quad in its own well, ring and well tied to the common source.

    Returns the element in the cell's own coordinates and the x of its middle."""
    count = entry["ng"]
    if count % 2:
        raise ValueError(f"a pair device of {count} fingers does not split over the pair's two rows; "
                         f"give an even count")
    generator = diffpair.DiffPair("pmos", finger(entry), entry["l"], fingers=count // 2, dummies=1)
    source = generator.layout()
    activ = source.region(tech.ACTIV).bbox().to_dtype(tech.DBU)
    cell, pins = copied(layout, source)
    edge = activ.top - guardring.WIDTH / 2
    canvas = draw.Canvas(layout, cell)
    terminals = []
    for metal, label, point, box in pins:
        if metal != 2:
            continue
        x = tech.snap((box.left + box.right) / 2)
        high = box.top
        if label == "S":
            ring_tie(canvas, x, edge)
            high = max(high, edge + END)
        terminals.append(Terminal(nets[label], x, box.bottom, high, True))
    box = (activ.left - tech.NW_E, activ.bottom - tech.NW_E, activ.right + tech.NW_E, activ.top + tech.NW_E)
    return Element(cell, box, terminals), tech.snap((activ.left + activ.right) / 2)


def bank(layout, parameters):
    """The gain bank: SW columns and a VSS column up its switch side, and its TopMetal1 sheet,
    which a VSS TopMetal1 frame closes in."""
    generator = schematic.bank(parameters)
    source = generator.layout()
    whole = source.bbox()
    cell, pins = copied(layout, source)
    canvas = draw.Canvas(layout, cell)
    terminals = []
    sheet = None
    for metal, label, point, box in pins:
        if label.startswith("SW"):
            terminals.append(Terminal(label, tech.snap((box.left + box.right) / 2), box.bottom, box.top, True))
        elif label == "VSS":
            # Up the ring's side from its corner, where V1.c1 wants an endcap
            x, y = tech.snap(point.x), tech.snap(point.y + TIE_RISE)
            ring_tie(canvas, x, y)
            canvas.box(tech.METAL3, x - HALF, y - END, x + HALF, whole.top)
            terminals.append(Terminal("VSS", x, y - END, whole.top, True))
        elif label == "TOP":
            if metal != tech.METALS.index(tech.TOPMETAL1):
                raise ValueError(f"{source.cell.name}: TOP is on {lef.LAYER_NAMES[metal]}, and the layout takes D "
                                 f"only from a TopMetal1 sheet; give a bank without a coupling MIM")
            hits = [polygon.bbox().to_dtype(tech.DBU) for polygon in source.region(tech.TOPMETAL1).merged().each()
                    if polygon.inside(db.Point(round(point.x / tech.DBU), round(point.y / tech.DBU)))]
            if len(hits) != 1:
                raise ValueError(f"{source.cell.name}: the TOP label lies on {len(hits)} TopMetal1 shapes")
            sheet = hits[0]
    if sheet is None:
        raise ValueError(f"{source.cell.name} has no TOP label on TopMetal1")
    box = (whole.left, whole.bottom, whole.right, whole.top)
    return Element(cell, box, terminals), sheet


def bank_drop(canvas, sheet, y, trans):
    """D from the bank's sheet: TopVia2 at the sheet's corner nearest the core, TopMetal2 over the
    frame and out past the bank's top, and TopVia2, TopVia1 and Via4 down to the D track at `y`.
    Returns the x of the drop in the top cell."""
    via = tech.TV2_A / 2
    x = sheet.left + tech.TV2_C + via
    start = sheet.top - tech.TV2_C - via
    local_y = trans.inverted() * db.DPoint(x, y)
    local_y = local_y.y

    def put(spec, x1, y1, x2, y2):
        box = trans * db.DBox(x1, y1, x2, y2)
        canvas.box(spec, box.left, box.bottom, box.right, box.top)

    reach = via + tech.TV2_D
    put(tech.TOPMETAL2, sheet.left, start - reach, sheet.left + tech.TM2_A, local_y + reach)
    for height in (start, local_y):
        put(tech.TOPVIA2, x - via, height - via, x + via, height + via)
    pad = via + tech.TV2_C
    put(tech.TOPMETAL1, x - pad, local_y - pad, x + pad, local_y + pad)
    centre = trans * db.DPoint(x, local_y)
    draw.via_cut(canvas, 4, centre.x, centre.y)
    land = tech.TV1_A / 2 + tech.TV1_C
    canvas.box(tech.METAL5, centre.x - land, centre.y - land, centre.x + land, centre.y + land)
    draw.via_cut(canvas, 3, centre.x, centre.y)
    return tech.snap(centre.x)


# PLACEMENT
def placed(top, element, dx, dy, mirror=False, rename=None):
    """Place an element's cell; returns its box and terminals in the top cell's coordinates."""
    dx, dy = tech.snap(dx), tech.snap(dy)
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(dx, dy))
    top.cell.insert(db.DCellInstArray(element.cell.cell_index(), trans))
    x1, y1, x2, y2 = element.box
    xs = sorted((-x1 + dx, -x2 + dx) if mirror else (x1 + dx, x2 + dx))
    rename = rename or {}
    terminals = [Terminal(rename.get(t.net, t.net), tech.snap(-t.x + dx if mirror else t.x + dx),
                          t.low + dy, t.high + dy, t.up) for t in element.terminals]
    return (xs[0], y1 + dy, xs[1], y2 + dy), terminals


def side_rows(parameters, own):
    """The NMOS devices of one side, from the pair outwards: D reset, sampling switch, output reset."""
    d, y, out = f"D{own}", f"Y{own}", f"OUT{own}"
    return [device("nmos", parameters["reset_d"], d, "CK", "VSS"),
            device("nmos", parameters["sample"], out, "SM", y, columns=[y, "SM", out]),
            device("nmos", parameters["reset_out"], out, "RS", "VSS")]


def buffer_rows(parameters):
    """The clock, sample and reset buffers: the NMOS rows and the PMOS rows, the CLKA chain's last
    among the NMOS and first among the PMOS, so that its two halves meet across the gap."""
    nmos, pmos = [], []
    for chain, source, inverted, buffered in (("rst", "RST", "RSB", "RS"), ("smp", "SMP", "SMB", "SM"),
                                              ("clka", "CLKA", "CKB", "CK")):
        first, second = parameters["buffers"][chain]
        nmos += [device("nmos", first["n"], inverted, source, "VSS"),
                 device("nmos", second["n"], buffered, inverted, "VSS")]
        pmos = [device("pmos", first["p"], inverted, source, "VDD"),
                device("pmos", second["p"], buffered, inverted, "VDD")] + pmos
    return nmos, pmos


def gate_rows(parameters):
    """The NAND pull-downs, highest bit first, and the pull-ups, lowest bit first, so that the
    two rows of the low bits meet across the middle of the gates."""
    nmos, pmos = [], []
    for bit, gate in enumerate(parameters["gates"]):
        nmos.insert(0, nand_pulldown(gate["n"], f"SW{bit}", "CKB", f"G{bit}", f"GS{bit}"))
        pmos.append(nand_pullup(gate["p"], f"SW{bit}", "CKB", f"G{bit}"))
    return nmos, pmos


def headers(parameters):
    return [device("pmos", parameters["h1"], "T1", "CK", "VDD", columns=["CK", "VDD", "T1"]),
            device("pmos", parameters["h3"], "T3", "CK", "VDD", columns=["CK", "VDD", "T3"])]


# ROUTING
def track_heights(y0):
    """Heights of each net's tracks, lowest first."""
    heights = {}
    for index, nets in enumerate(CHANNEL):
        for net in nets:
            heights.setdefault(net, []).append(tech.snap(y0 + index * PITCH))
    return heights


def track_of(terminal, heights):
    """The core's columns end on a net's lowest track and the logic's on its highest."""
    if terminal.net not in heights:
        raise ValueError(f"net {terminal.net} has a column and no track")
    return heights[terminal.net][0] if terminal.up else heights[terminal.net][-1]


def segments(terminals, heights):
    """Metal3 from every column to its net's track: (net, x, low, high)."""
    found = []
    for terminal in terminals:
        y = track_of(terminal, heights)
        if terminal.up:
            top = y + OVERREACH.get(terminal.net, 0) * PITCH + END
            found.append((terminal.net, terminal.x, terminal.low, max(terminal.high, top)))
        else:
            found.append((terminal.net, terminal.x, min(terminal.low, y - END), terminal.high))
    return found


def clashes(first, second):
    """Pairs of columns of different nets closer than M3.b."""
    found = []
    reach = 2 * HALF + tech.MX_B - 1e-6
    for net, x, low, high in first:
        for other, x2, low2, high2 in second:
            if net != other and abs(x - x2) < reach and low < high2 + tech.MX_B and low2 < high + tech.MX_B:
                found.append((net, other, x, x2))
    return found


def jumpers(terminals, heights, taken):
    """A column joining the tracks of each net that has two, as near the middle of its columns as
    the other columns allow: (net, x, low, high)."""
    found = []
    for net, ys in heights.items():
        if len(ys) < 2:
            continue
        xs = [terminal.x for terminal in terminals if terminal.net == net]
        if not xs:
            raise ValueError(f"net {net} has tracks and no column")

        # Under one of the logic's own columns over the core's track, so that the joining columns
        # of neighbouring tracks do not run side by side; else at the core's end nearest the
        # logic's middle
        core = [terminal.x for terminal in terminals if terminal.net == net and terminal.up] or xs
        logic = [terminal.x for terminal in terminals if terminal.net == net and not terminal.up] or xs
        middle = min(max((min(logic) + max(logic)) / 2, min(core)), max(core))
        above = [x for x in logic if min(core) <= x <= max(core)]
        middle = tech.snap(min(above, key=lambda x: abs(x - middle)) if above else middle)
        for step in range(2 * JUMPER_STEPS + 1):
            x = tech.snap(middle + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1))
            trial = (net, x, ys[0] - END, ys[-1] + END)

            # A column of its own net beside it, not on it, would put two Via3 cuts too close or merge them
            beside = [(other, x2, low, high) for other, x2, low, high in taken if other == net and 1e-6 < abs(x2 - x)]
            if not clashes([trial], taken + found) and not clashes([(f"{net} joined", *trial[1:])], beside):
                found.append(trial)
                break
        else:
            raise ValueError(f"no free place for the column that joins the tracks of {net}")
    return found


def draw_channel(canvas, columns, heights):
    """Via3 wherever a column meets its net's track, and the Metal4 tracks; returns the tracks by
    (net, height)."""
    spans = {}
    for net, x, low, high in columns:
        for y in heights[net]:
            if low - 1e-6 <= y - END and y + END <= high + 1e-6:
                draw.via_cut(canvas, 2, x, y)
                spans.setdefault((net, y), []).append(x)
    boxes = {}
    for (net, y), xs in spans.items():
        left, right = min(xs) - END, max(xs) + END
        if right - left < tech.MX_D / (2 * HALF) + tech.GRID:
            middle = (left + right) / 2
            left, right = middle - 0.4, middle + 0.4
        boxes[(net, y)] = (tech.snap(left), y - HALF, tech.snap(right), y + HALF)
        canvas.box(tech.METAL4, *boxes[(net, y)])
    for nets in CHANNEL:
        if len(nets) == 2:
            first = [box for (net, _), box in boxes.items() if net == nets[0]]
            second = [box for (net, _), box in boxes.items() if net == nets[1]]
            if first and second and first[0][2] + tech.MX_B > second[0][0]:
                raise ValueError(f"tracks {nets[0]} and {nets[1]} overlap on their shared row")
    return boxes


def build(parameters):
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = draw.Canvas(layout, layout.create_cell(NAME))

    # CORE ROW, the N side drawn and the P side its mirror image
    p1, p1_middle = pair(layout, parameters["p1"], {"DA": "DP", "DB": "DN", "GA": "INP", "GB": "INN", "S": "T1"})
    p3, p3_middle = pair(layout, parameters["p3"], {"DA": "XP", "DB": "XN", "GA": "INN", "GB": "INP", "S": "T3"})
    p3_box, p3_terms = placed(top, p3, -p3_middle, 0.0)
    p1_box, p1_terms = placed(top, p1, -p1_middle, p3_box[3] + STACK_GAP - p1.box[1])
    ceiling = p1_box[3]
    core = p1_terms + p3_terms
    x = max(p1_box[2], p3_box[2]) + GAP
    for kind in ("p2", "switches"):
        for own in ("N", "P"):
            if kind == "p2":
                # No dummies on P2: Magic writes the whole diffusion of a net onto the first dummy it
                # meets on it, so a P2 dummy on X would take X's junction into X's own well on one
                # side while a P3 dummy takes it into T3's well on the other
                element = group(layout, f"{NAME}_p2{own.lower()}",
                                [device("pmos", parameters["p2"], f"Y{own}", f"D{own}", f"X{own}",
                                        columns=[f"D{own}", f"X{own}", f"Y{own}"])], "n", f"X{own}", True)
            else:
                element = group(layout, f"{NAME}_switches{own.lower()}", side_rows(parameters, own), "p", "VSS", True)
            dx = x - element.box[0]
            mirror = own == "P"
            box, terminals = placed(top, element, -dx if mirror else dx, ceiling - element.box[3], mirror)
            core += terminals
            if not mirror:
                right = box[2]
        x = right + GAP
    outside = x - GAP

    # GAIN BANKS beside the core, switch side facing it, low enough that the drop from the
    # sheet clears the bank's TopMetal1 frame
    gain, sheet = bank(layout, parameters)
    y0 = tech.snap(ceiling + CLEAR)
    bank_x = outside + GAP - gain.box[0]
    banks = []
    for own, mirror in (("P", True), ("N", False)):
        dx = tech.snap(-bank_x if mirror else bank_x)
        dy = tech.snap(y0 - BANK_CLEAR - gain.box[3])
        box, terminals = placed(top, gain, dx, dy, mirror)
        core += terminals
        banks.append((own, db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(dx, dy))))

    # CHANNEL
    heights = track_heights(y0)
    core_columns = segments(core, heights)
    inside = [(t.net, t.x, t.low, t.high) for t in core]
    problems = clashes(core_columns, core_columns + inside)
    if problems:
        raise ValueError(f"columns of the core clash: {problems[:4]}")

    # LOGIC ROW above the channel: buffers and headers, then the bank gates
    buffers_n, buffers_p = buffer_rows(parameters)
    gates_n, gates_p = gate_rows(parameters)
    logic = [group(layout, f"{NAME}_buffers", buffers_n, "p", "VSS", False),
             group(layout, f"{NAME}_headers", buffers_p[:2] + headers(parameters) + buffers_p[2:], "n", "VDD",
                   False),
             group(layout, f"{NAME}_gatesn", gates_n, "p", "VSS", False),
             group(layout, f"{NAME}_gatesp", gates_p, "n", "VDD", False)]
    floor = y0 + (len(CHANNEL) - 1) * PITCH + ROW_CLEAR
    x = -(sum(element.box[2] - element.box[0] for element in logic) + GAP * (len(logic) - 1)) / 2
    logic_terms = []
    for element in logic:
        _, terminals = placed(top, element, x - element.box[0], floor - element.box[1])
        logic_terms += terminals
        x += element.box[2] - element.box[0] + GAP
    logic_columns = segments(logic_terms, heights)
    problems = clashes(logic_columns, core_columns)
    if problems:
        raise ValueError(f"columns of the logic row clash with the core's: {problems[:4]}")

    columns = core_columns + logic_columns
    columns += jumpers(core + logic_terms, heights, columns)
    boxes = draw_channel(top, columns, heights)
    for net, x, low, high in columns:
        top.box(tech.METAL3, x - HALF, low, x + HALF, high)
    tracks = {}
    for (net, y), box in boxes.items():
        tracks.setdefault(net, []).append(box)

    # D FROM EACH BANK'S SHEET
    for own, trans in banks:
        net = f"D{own}"
        x = bank_drop(top, sheet, heights[net][0], trans)
        x1, y1, x2, y2 = tracks[net][0]
        top.box(tech.METAL4, min(x1, x - END), y1, max(x2, x + END), y2)

    # PORTS on their Metal4 tracks
    for port in schematic.PORTS:
        if port.name not in tracks:
            raise ValueError(f"port {port.name} has no track")
        top.pin(3, port.name, *tracks[port.name][-1])

    top.cell.flatten(True)
    return top


def write(root, parameters=None):
    """Write the GDS and LEF of the block under `root`."""
    parameters = parameters or schematic.load()
    root = pathlib.Path(root)
    canvas = build(parameters)
    gds = root / "gds" / f"{NAME}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(gds)
    abstract = lef.write(canvas, schematic.PORTS, root / "lef")
    return {"gds": gds, "lef": abstract}


def main(argv=None):
    return schematic.command(argv, "layout", write, "layout and LEF view")


if __name__ == "__main__":
    sys.exit(main())
