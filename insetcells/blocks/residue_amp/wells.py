import argparse
import datetime
import math
import pathlib
import re
import sys
from dataclasses import dataclass

import klayout.db as db

from insetcells import tech
from insetcells.blocks.residue_amp import schematic
from insetcells.checks import layout as layout_check

COMMAND = "python -m insetcells.blocks.residue_amp.wells"
ROOT = pathlib.Path(__file__).resolve().parents[3]
GDS = ROOT / "build" / "gds" / f"{schematic.NAME}.gds"
SIGNALS = ("T1", "T3", "XP", "XN")
SUPPLY = "VDD"
GROUND = "VSS"
ATTO = 1e-3             # aF in fF

# JUNCTION
# The kit models no plain NWell diode. The nearest is ddnwpsub in diodes.lib, the outer junction
# of the isolbox (NWell over nBuLay to the substrate), read here at its default xd = 0. We take its
# area term for the floor of a plain well. Its sidewall term includes the nBuLay edge, so it reads
# a plain well's sidewall somewhat high.
# (zero-bias capacitance per unit, built-in potential V, grading coefficient)
AREA = (70.13, 0.3357, 0.3874)                  # doutcaparea_mod cj, vj, mj; aF/um2
SIDEWALL = (471.3008, 0.6372219, 0.2842892)     # doutcaparea_mod cjsw, php, mjsw; aF/um
CORNER = (389.8354, 0.51, 0.3029153)            # doutcapcorner_mod cjsw, php, mjsw; aF/um
CORNER_LENGTH = 14.4    # doutcapcorner's pj, um, the same for every instance
MODEL = "ddnwpsub"

# Levels while P2 conducts, from the cm bench's deck on the extracted block at tt_27 and code 86
# with the inner nodes written out: T1 and T3 2 ns after CLKA falls, X averaged over the first
# 2.5 ns. X itself swings from about 0.33 V in reset to VDD once P2 is off.
BIAS = {"T1": 1.07, "T3": 1.20, "XP": 0.92, "XN": 0.92}


class WellError(ValueError):
    pass


@dataclass
class Well:
    net: str
    box: db.DBox
    area: float             # um2
    perimeter: float        # um

    def terms(self, bias=0.0):
        """Area, sidewall and corner capacitance in fF at a reverse bias in V."""
        if not math.isfinite(bias) or bias < 0:
            raise WellError(f"well {self.net}: bias {bias} V is not a reverse bias")
        return (self.area * AREA[0] * ATTO * grading(bias, AREA),
                self.perimeter * SIDEWALL[0] * ATTO * grading(bias, SIDEWALL),
                CORNER_LENGTH * CORNER[0] * ATTO * grading(bias, CORNER))

    def capacitance(self, bias=0.0):
        return sum(self.terms(bias))


def grading(bias, term):
    _, potential, exponent = term
    return (1 + bias / potential) ** -exponent


# GEOMETRY
def wells(layout, cell):
    """Every merged NWell polygon of the cell: (polygon in dbu, area um2, perimeter um)."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*tech.NWELL))).merged()
    unit = layout.dbu
    return [(polygon, polygon.area() * unit ** 2, polygon.perimeter() * unit) for polygon in region.each()]


def read(path):
    try:
        return layout_check.read(pathlib.Path(path))
    except layout_check.ReadError as error:
        raise WellError(f"{path}: {error}; run make build") from None


# CONNECTIVITY
def connect(layout, cell):
    """PMOS devices and the nets of the NWell, diffusion and Metal1 to Metal4, named by the
    Metal4 port labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def drawn(spec, name):
        return l2n.make_layer(layout.layer(*spec), name)

    activ = drawn(tech.ACTIV, "activ")
    poly = drawn(tech.GATPOLY, "poly")
    implant = drawn(tech.PSD, "psd")
    nwell = drawn(tech.NWELL, "nwell")
    contact = drawn(tech.CONT, "cont")
    metals = [drawn(spec, f"metal{index + 1}") for index, spec in enumerate(tech.METALS[:4])]
    vias = [drawn(spec, f"via{index + 1}") for index, spec in enumerate(tech.VIAS[:3])]
    labels = l2n.make_text_layer(layout.layer(*tech.METAL4_PIN), "labels")

    # DERIVED
    pactive = activ & implant & nwell
    gate = pactive & poly
    diffusion = pactive - gate
    tie = (activ & nwell) - implant
    for region, name in ((gate, "gate"), (diffusion, "diffusion"), (tie, "tie")):
        l2n.register(region, name)
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                        {"SD": diffusion, "G": gate, "P": poly, "W": nwell})

    # NETS
    for layer in (diffusion, tie, poly, contact, nwell, *metals, *vias):
        l2n.connect(layer)
    for layer in (diffusion, tie, poly):
        l2n.connect(layer, contact)
    l2n.connect(tie, nwell)
    l2n.connect(contact, metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    l2n.connect(metals[3], labels)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise WellError(f"no circuit {cell.name} after connecting the layout")
    return l2n, circuit, nwell


def terminals(device):
    names = {}
    for terminal in ("S", "G", "D", "B"):
        net = device.net_for_terminal(terminal)
        names[terminal] = net.expanded_name() if net else None
    return names


def signal_nets(circuit):
    """{T1, T3, XP, XN: layout net name}, from the pairs gated by INP and INN.

    P1's drains are the gates of P2, P3's drains are the wells of P2, and P2 of the P side is
    gated by the drain of P1's INP device.
    """
    devices = [terminals(device) for device in circuit.each_device()]
    devices = [names for names in devices if len({names["S"], names["G"], names["D"]}) > 1]     # no dummies
    pairs = {}
    for names in devices:
        if names["G"] in ("INP", "INN"):
            drains = {names["S"], names["D"]} - {names["B"]}
            if len(drains) != 1:
                raise WellError(f"a device gated by {names['G']} has neither diffusion on its well {names['B']}")
            pairs.setdefault(names["B"], {}).setdefault(names["G"], set()).update(drains)
    if len(pairs) != 2 or any(sorted(gates) != ["INN", "INP"] or any(len(found) != 1 for found in gates.values())
                              for gates in pairs.values()):
        seen = {well: {gate: sorted(found) for gate, found in gates.items()} for well, gates in pairs.items()}
        raise WellError(f"expected two pairs gated by INP and INN, each in its own well, found {seen}")
    drains = {well: {gate: found.pop() for gate, found in gates.items()} for well, gates in pairs.items()}

    gates = {names["G"] for names in devices}
    first = [well for well, sides in drains.items() if set(sides.values()) & gates]
    if len(first) != 1:
        raise WellError(f"expected one pair whose drains gate other devices (P1), found {len(first)}")
    t1 = first[0]
    t3 = next(well for well in drains if well != t1)
    nets = {"T1": t1, "T3": t3}
    for side, gate in (("P", "INP"), ("N", "INN")):
        drain = drains[t1][gate]
        second = {names["B"] for names in devices if names["G"] == drain and names["B"] != t1}
        if len(second) != 1:
            raise WellError(f"expected one P2 well gated by P1's {gate} drain, found {len(second)}")
        nets[f"X{side}"] = second.pop()
    if drains[t3]["INN"] != nets["XP"] or drains[t3]["INP"] != nets["XN"]:
        raise WellError("P3 does not feed the X node of the opposite side's P2 well")
    return nets


def find(path=GDS):
    """The wells of T1, T3, XP and XN, one each; every other well must be on VDD."""
    layout, cell = read(path)
    l2n, circuit, nwell = connect(layout, cell)
    nets = signal_nets(circuit)
    names = {layout_name: net for net, layout_name in nets.items()}
    found, supply, stray = [], 0, []
    for polygon, area, perimeter in wells(layout, cell):
        box = polygon.bbox()
        probe = l2n.probe_net(nwell, db.DPoint(*inside(polygon, layout.dbu)))
        name = probe.expanded_name() if probe else None
        if name in names:
            found.append(Well(names[name], box.to_dtype(layout.dbu), area, perimeter))
        elif name == SUPPLY:
            supply += 1
        else:
            stray.append(f"{box.to_dtype(layout.dbu)} on {name or 'no net'}")
    if stray:
        raise WellError(f"NWell on neither a signal nor {SUPPLY}: {'; '.join(stray)}")
    counts = {net: sum(well.net == net for well in found) for net in SIGNALS}
    if any(count != 1 for count in counts.values()):
        raise WellError(f"expected one well on each of {', '.join(SIGNALS)}, found {counts}")
    return sorted(found, key=lambda well: SIGNALS.index(well.net)), supply


def inside(polygon, unit):
    """A point inside the polygon, in um."""
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre.x * unit, centre.y * unit
    piece = next(iter(db.Region(polygon).decompose_trapezoids_to_region().each())).bbox().center()
    return piece.x * unit, piece.y * unit


# NETLIST WITH THE JUNCTIONS
def with_junctions(text, found, ground=GROUND):
    """The extracted netlist with a ddnwpsub from each well's net to `ground`, before the
    block's .ends; nets are matched without regard to case."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{schematic.NAME}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise WellError(f"the netlist holds no .subckt {schematic.NAME}")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise WellError(f".subckt {schematic.NAME} has no .ends")
    words = {word.lower(): word for line in lines[start:end] if not line.lstrip().startswith("*")
             for word in line.split() if "=" not in word}
    added = [f"* NWell junctions to {ground}, which Magic does not extract ({COMMAND})"]
    for well in found:
        net = words.get(well.net.lower())
        if net is None:
            raise WellError(f"net {well.net} is not in {schematic.NAME}")
        added.append(f"XWELL_{well.net} {net} {words.get(ground.lower(), ground)} {MODEL} "
                     f"ab={well.area:.4f}p pb={well.perimeter:.4f}u abus={well.area:.4f} pbs={well.perimeter:.4f}")
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


# REPORT
def report(path, found, supply, bias):
    stamp = datetime.datetime.fromtimestamp(pathlib.Path(path).stat().st_mtime, datetime.timezone.utc)
    lines = [f"{path}, written {stamp:%Y-%m-%d %H:%M:%S} UTC; {supply} more wells on {SUPPLY}",
             f"{MODEL} of diodes.lib at xd = 0: {AREA[0]:g} aF/um2, {SIDEWALL[0]:g} aF/um, "
             f"{CORNER[0] * CORNER_LENGTH / 1000:.3f} fF corner term",
             f"{'net':<4} {'box (um)':<34} {'area_um2':>9} {'perim_um':>9} {'c_area':>7} {'c_side':>7} "
             f"{'c_corner':>8} {'c0_ff':>7} {'bias_v':>7} {'c_ff':>7}"]
    for well in found:
        box = f"({well.box.left:g}, {well.box.bottom:g}) to ({well.box.right:g}, {well.box.top:g})"
        level = bias[well.net]
        lines.append(f"{well.net:<4} {box:<34} {well.area:9.3f} {well.perimeter:9.3f} "
                     + " ".join(f"{value:7.2f}" for value in well.terms())
                     + f" {well.capacitance():7.2f} {level:7.2f} {well.capacitance(level):7.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="NWell-to-substrate junctions of the amplifier's "
                                                               "signal wells, which Magic does not extract.")
    parser.add_argument("--gds", type=pathlib.Path, default=GDS, help="layout (default: build/gds/residue_amp.gds)")
    parser.add_argument("--bias", action="append", default=[], metavar="NET=V",
                        help="reverse bias of a well, e.g. T1=1.0 (default: " +
                             ", ".join(f"{net}={level:g}" for net, level in BIAS.items()) + ")")
    parser.add_argument("--netlist", type=pathlib.Path, help="extracted netlist to copy with the junctions added")
    parser.add_argument("--out", type=pathlib.Path, help="where the copy goes (with --netlist)")
    arguments = parser.parse_args(argv)
    if bool(arguments.netlist) != bool(arguments.out):
        parser.error("give --netlist and --out together")

    try:
        bias = dict(BIAS)
        for entry in arguments.bias:
            net, _, level = entry.partition("=")
            if net.upper() not in SIGNALS:
                raise WellError(f"--bias {entry}: the net must be one of {', '.join(SIGNALS)}")
            bias[net.upper()] = float(level)
        found, supply = find(arguments.gds)
        print(report(arguments.gds, found, supply, bias))
        if arguments.netlist:
            if not arguments.netlist.is_file():
                raise WellError(f"no netlist at {arguments.netlist}")
            if arguments.out.resolve() == arguments.netlist.resolve():
                raise WellError("--out must not overwrite the extracted netlist")
            if arguments.netlist.stat().st_mtime < arguments.gds.stat().st_mtime:
                raise WellError(f"{arguments.netlist} is older than {arguments.gds}; extract the layout again")
            arguments.out.parent.mkdir(parents=True, exist_ok=True)
            arguments.out.write_text(with_junctions(arguments.netlist.read_text(), found))
            print(f"wrote {arguments.out}")
    except (ValueError, OSError, RuntimeError) as error:
        print(f"wells failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
