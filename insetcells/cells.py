import pathlib
import re
from dataclasses import fields

from insetcells import tech
from insetcells.primitives import capbank, csinv, diffpair, guardring, mimcap, mos
from insetcells.views import lef, xschem

DiffPair = diffpair.DiffPair
GuardRing = guardring.GuardRing
RingCell = mos.RingCell
CsInv = csinv.CsInv
CapBank = capbank.CapBank
MimCap = mimcap.MimCap

# SIGN-OFF LIST
PRIMITIVES = [
    # pairs at the first sizes
    DiffPair("nmos", w=1.0, l=0.13, fingers=1),
    DiffPair("nmos", w=2.0, l=0.3, fingers=3),
    DiffPair("nmos", w=0.5, l=1.0, fingers=3),
    DiffPair("pmos", w=1.5, l=0.13, fingers=1),
    DiffPair("pmos", w=2.0, l=0.3, fingers=3, dummies=2),

    # pairs spread over 0.3 to 3.3 um fingers, 0.13 to 1 um gates, 1 to 5 fingers, 1 to 3 dummies
    DiffPair("nmos", w=0.3, l=0.13, fingers=1),
    DiffPair("pmos", w=0.3, l=0.5, fingers=3, dummies=2),
    DiffPair("nmos", w=3.3, l=0.13, fingers=5),
    DiffPair("pmos", w=3.3, l=1.0, fingers=1, dummies=3),
    DiffPair("nmos", w=0.8, l=0.2, fingers=5, dummies=3),
    DiffPair("pmos", w=1.2, l=0.15, fingers=5),
    DiffPair("nmos", w=2.5, l=0.5, fingers=1, dummies=2),
    DiffPair("pmos", w=0.6, l=0.8, fingers=3),
    DiffPair("nmos", w=1.6, l=0.35, fingers=3, dummies=3),
    DiffPair("pmos", w=2.7, l=0.25, fingers=1, dummies=2),
    DiffPair("nmos", w=0.45, l=1.0, fingers=5, dummies=2),
    DiffPair("pmos", w=1.0, l=0.65, fingers=5, dummies=3),

    # pairs on odd 5 nm steps
    DiffPair("nmos", w=0.305, l=0.135, fingers=3),
    DiffPair("pmos", w=1.255, l=0.185, fingers=1, dummies=2),

    # pairs at the edges the generator accepts
    DiffPair("nmos", w=0.3, l=10.0, fingers=1),
    DiffPair("pmos", w=10.0, l=0.13, fingers=1),
    DiffPair("nmos", w=0.5, l=0.13, fingers=diffpair.MAX_FINGERS, dummies=diffpair.MAX_DUMMIES),
    DiffPair("pmos", w=0.3, l=0.13, fingers=diffpair.MAX_FINGERS, dummies=diffpair.MAX_DUMMIES),

    # pairs whose rows end in the common source, with no dummy on a drain
    DiffPair("nmos", w=1.0, l=0.13, fingers=2),
    DiffPair("pmos", w=0.3, l=0.13, fingers=14, dummies=diffpair.MAX_DUMMIES),

    # the residue amplifier's P1 and P3, whose extracted coupling its sizing reads
    DiffPair("pmos", w=1.56, l=0.3, fingers=4, dummies=1),
    DiffPair("pmos", w=2.08, l=0.3, fingers=2, dummies=1),

    # rings at the first sizes
    RingCell("p", 6.0, 4.0),
    RingCell("p", 9.0, 6.0, width=0.5),
    RingCell("n", 7.0, 5.0),
    RingCell("n", 8.0, 5.0, width=0.5),

    # rings between
    RingCell("p", 12.0, 8.0, width=0.4),
    RingCell("n", 5.5, 4.5, width=0.7),
    RingCell("p", 20.0, 10.0, width=0.35),
    RingCell("n", 10.0, 4.5, width=1.0),

    # rings at the edges the generator accepts
    RingCell("p", 7.0, 5.0, width=guardring.MAX_WIDTH),
    RingCell("n", 7.0, 5.0, width=guardring.MAX_WIDTH),
    RingCell("p", 4.32, 3.345),
    RingCell("n", mos.MAX_INNER, mos.MAX_INNER),

    # current-starved inverters: the DLL stage, a larger stage and the edges
    CsInv(),
    CsInv(wn=0.5, wp=1.0, wsn=1.0, wsp=2.0),
    CsInv(wn=0.3, ln=0.13, wp=0.3, lp=0.13, wsn=0.3, lsn=0.13, wsp=0.3, lsp=0.13),
    CsInv(lsn=2.0, lsp=2.0),
    CsInv(wn=5.0, wp=5.0, wsn=5.0, wsp=5.0),
    CsInv(wn=10.0, ln=10.0, wp=10.0, lp=10.0, wsn=10.0, lsn=10.0, wsp=10.0, lsp=10.0),
    CsInv(wn=0.305, ln=0.135, wp=0.615, lp=0.185, wsn=0.605, lsn=0.505, wsp=1.255, lsp=0.495),
    CsInv(wn=0.3, ln=10.0, wp=0.3, lp=10.0, wsn=10.0, lsn=0.13, wsp=10.0, lsp=0.13),
    CsInv(wn=10.0, ln=0.13, wp=10.0, lp=0.13, wsn=0.3, lsn=10.0, wsp=0.3, lsp=10.0),
    CsInv(wn=0.3, ln=0.13, wp=10.0, lp=3.0, wsn=4.0, lsn=0.13, wsp=0.3, lsp=1.0),

    # MIM units: the smallest, the benches' 200 fF load and a long one
    MimCap(1.145, 1.145),
    MimCap(11.5, 11.5),
    MimCap(3.0, 20.0),

    # 7-bit banks with plain units, fractional low bits and a coupling MIM, shielded plates
    CapBank(shield=1),
    CapBank(fraction=4, shield=1),
    CapBank(coupling=12.0, shield=1),

    # a 7-bit bank whose bits share their plates
    CapBank(),

    # banks at the edges the generator accepts
    CapBank(bits=3, shield=1),
    CapBank(bits=4, fraction=2, switch=0.35),
    CapBank(bits=1, unit=1.145, switch=1.0),
    CapBank(bits=5, unit=2.0, fraction=2, switch=0.35, coupling=40.0, shield=1),
    CapBank(bits=7, unit=2.0, shield=1),

    # banks at sizes that once failed DRC: a row offset on a half grid step, and fractional
    # plates beside the VSS grid
    CapBank(switch=0.575),
    CapBank(unit=1.155),
    CapBank(fraction=4, switch=0.68, shield=1),
    CapBank(fraction=4, unit=1.365, shield=1),
]


def views(cell):
    """Layout canvas, ports and schematic devices of one cell, from its layout(), pins() and devices()."""
    return cell.layout(), cell.pins(), cell.devices()


def write_views(cell, root):
    """Write the layout, LEF, xschem schematic and symbol and SPICE netlist of one cell under `root`."""
    root = pathlib.Path(root)
    canvas, ports, devices = views(cell)
    gds = root / "gds" / f"{cell.name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(gds)
    abstract = lef.write(canvas, ports, root / "lef")
    schematic = xschem.write(root / "xschem", cell.name, ports, devices)
    netlist = xschem.netlist(schematic, root / "netlist")
    return {"gds": gds, "lef": abstract, "schematic": schematic, "symbol": schematic.with_suffix(".sym"),
            "netlist": netlist}


# PARAMETER SETS FROM NAMES AND WORDS
WORDS = {int: "a whole number", float: "a number", str: "a word"}
KINDS = {"diffpair": DiffPair, "guardring": GuardRing, "ringmos": RingCell, "csinv": CsInv, "capbank": CapBank,
         "mimcap": MimCap}
TAG = r"(\d+(?:p\d+)?)"
NAMES = {
    "diffpair": re.compile(rf"diffpair_([np])_w{TAG}_l{TAG}_f(\d+)_d(\d+)"),
    "guardring": re.compile(rf"guardring_([np])_{TAG}x{TAG}_w{TAG}"),
    "ringmos": re.compile(rf"ringmos_([np])_{TAG}x{TAG}_w{TAG}"),
    "csinv": re.compile(rf"csinv_n{TAG}x{TAG}_p{TAG}x{TAG}_sn{TAG}x{TAG}_sp{TAG}x{TAG}"),
    "capbank": re.compile(rf"capbank_b(\d+)_u{TAG}_f(\d+)_s{TAG}_c{TAG}(_sh)?"),
    "mimcap": re.compile(rf"mimcap_w{TAG}_l{TAG}"),
}
EXAMPLES = {
    "diffpair": "diffpair_n_w4_l0p5_f5_d1",
    "guardring": "guardring_p_6x4_w0p3",
    "ringmos": "ringmos_p_6x4_w0p3",
    "csinv": "csinv_n0p3x0p13_p0p6x0p13_sn0p6x0p5_sp1p5x0p5",
    "capbank": "capbank_b7_u1p24_f1_s0p5_c0",
    "mimcap": "mimcap_w11p5_l11p5",
}


def from_name(name):
    """The parameter set whose cell is called `name`."""
    kind = name.split("_", 1)[0]
    pattern = NAMES.get(kind)
    match = pattern.fullmatch(name) if pattern else None
    if not match:
        known = ", ".join(EXAMPLES.values())
        raise ValueError(f"{name!r} is not a cell name of the library; names look like {known}")
    values = match.groups()
    length = lambda text: float(text.replace("p", "."))
    if kind == "diffpair":
        cell = DiffPair("nmos" if values[0] == "n" else "pmos", length(values[1]), length(values[2]),
                        int(values[3]), int(values[4]))
    elif kind == "csinv":
        cell = CsInv(*(length(value) for value in values))
    elif kind == "mimcap":
        cell = MimCap(length(values[0]), length(values[1]))
    elif kind == "capbank":
        cell = CapBank(int(values[0]), length(values[1]), int(values[2]), length(values[3]), length(values[4]),
                       int(values[5] is not None))
    else:
        cell = KINDS[kind](values[0], length(values[1]), length(values[2]), length(values[3]))
    if cell.name != name:
        raise ValueError(f"{name!r} is not written as the library writes it; the same cell is {cell.name}")
    return cell


def from_words(kind, words):
    """The parameter set of primitive `kind` from words such as w=4 or fingers=5."""
    if kind not in KINDS:
        raise ValueError(f"unknown primitive {kind!r}; the primitives are {', '.join(KINDS)}")
    types = {field.name: field.type for field in fields(KINDS[kind])}
    values = {}
    for word in words:
        key, equals, text = word.partition("=")
        if not equals or key not in types:
            raise ValueError(f"{word!r} is not a parameter of {kind}; give {', '.join(f'{k}=...' for k in types)}")
        if key in values:
            raise ValueError(f"{key} is given twice")
        try:
            values[key] = types[key](text)
        except ValueError:
            raise ValueError(f"{key}={text!r} is not {WORDS[types[key]]}") from None
    return KINDS[kind](**values)
