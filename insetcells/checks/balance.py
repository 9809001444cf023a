import argparse
import ast
import math
import operator
import os
import pathlib
import re
import sys
from dataclasses import dataclass, field

LIMIT = 0.2             # fF
FEMTO = 1e-15
EMPTY_AREA = 1e-50      # m2, the kit computes the diffusions at or below this source area
EPSILON_0 = 8.8541878176e-12    # F/m, as PSP 103 defines it
SCALE_LENGTH = 1e-6     # m, PSP's LEN and WEN

# KIT MODEL CARDS
MODEL_FOLDER = ("ihp-sg13g2", "libs.tech", "ngspice", "models")
CORNER_FILE = "cornerMOSlv.lib"
CORNER = "mos_tt"
MODELS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
CAP_CORNER_FILE = "cornerCAP.lib"
CAP_CORNER = "cap_typ"
MIM = "cap_cmim"
MIM_MODEL = "cmim_core"

# ENGINEERING UNITS
SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
UNITS = ("", "f", "m", "ohm", "h", "s")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", re.IGNORECASE)

# FIGURES OF THE SIGN-OFF BENCHES
# A balance figure is the unsigned difference of two nets, a coupling figure the sum of
# the extracted capacitors between two nets.
BALANCES = {
    "pair": (("drains_ff", "DA", "DB"), ("gates_ff", "GA", "GB")),
    "residue_amp": (("d_ff", "DP", "DN"), ("x_ff", "XP", "XN"), ("out_ff", "OUTP", "OUTN"), ("in_ff", "INP", "INN")),
}
COUPLINGS = {
    "pair": (),
    "residue_amp": (("c_dp_dn_ff", "DP", "DN"), ("c_dp_yp_ff", "DP", "YP"), ("c_dn_yn_ff", "DN", "YN"),
                    ("c_dp_outp_ff", "DP", "OUTP"), ("c_dn_outn_ff", "DN", "OUTN"),
                    ("c_dp_t1_ff", "DP", "T1"), ("c_dn_t1_ff", "DN", "T1")),
}


class BalanceError(Exception):
    pass


def parse_value(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    mantissa, suffix = match.group(1), match.group(2).lower()

    # SPICE reads 1m as milli, so meg and mil are tried first
    for scale in ("meg", "mil", *SCALES):
        if suffix.startswith(scale) and suffix[len(scale):] in UNITS:
            return float(mantissa) * SCALES[scale]
    if suffix in UNITS:
        return float(mantissa)
    raise ValueError(f"{text!r} has an unknown suffix {suffix!r}")


# NETLIST
@dataclass
class Capacitor:
    name: str
    nodes: tuple
    farads: float


@dataclass
class Device:
    name: str
    model: str
    nodes: tuple            # drain, gate, source, bulk
    params: dict
    line: int


@dataclass
class Mim:
    name: str
    nodes: tuple            # top and bottom plate
    params: dict
    line: int


@dataclass
class Netlist:
    path: pathlib.Path
    name: str               # of the subcircuit, else the file stem
    capacitors: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    mims: list = field(default_factory=list)
    resistors: list = field(default_factory=list)   # (name, nodes, line)
    others: list = field(default_factory=list)      # (name, model, nodes, line) of other subcircuits
    nets: set = field(default_factory=set)


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BalanceError(f"line {number}: continuation with nothing to continue")
            lines[-1][1] += " " + line[1:].strip()
            continue
        lines.append([number, line])
    return lines


def split_card(line):
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    positional = [token for token in tokens if "=" not in token]
    keywords = [token for token in tokens if "=" in token]
    if tokens[:len(positional)] != positional:
        return positional, None
    params = {}
    for token in keywords:
        key, _, value = token.partition("=")
        if not key or not value:
            return positional, None
        params[key.lower()] = value
    return positional, params


def read_values(params, where):
    try:
        return {key: parse_value(value) for key, value in params.items()}
    except ValueError as error:
        raise BalanceError(f"{where}: {error}") from None


def read_netlist(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise BalanceError(f"netlist {path} does not exist")
    if not path.is_file():
        raise BalanceError(f"netlist {path} is not a file")
    netlist = Netlist(path, path.stem)
    subcircuits = 0

    for number, line in logical_lines(path.read_text(errors="replace")):
        where = f"{path.name} line {number}"
        letter = line[0].lower()

        # CONTROL CARDS
        if letter == ".":
            words = line.lower().split()
            card = words[0]
            if card in (".include", ".inc", ".lib"):
                raise BalanceError(f"{where}: {card} pulls in another file, give the flat netlist instead")
            if card in (".option", ".options") and "scale" in re.split(r"[\s=]+", line.lower()):
                raise BalanceError(f"{where}: a scaled netlist, extract with explicit units instead")
            if card == ".subckt":
                subcircuits += 1
                if subcircuits > 1:
                    raise BalanceError(f"{where}: a second .subckt, the check needs one flat subcircuit")
                if len(words) < 2:
                    raise BalanceError(f"{where}: a .subckt without a name")
                netlist.name = line.split()[1]
                netlist.nets.update(word for word in words[2:] if "=" not in word)
            continue

        positional, params = split_card(line)
        if params is None:
            raise BalanceError(f"{where}: cannot read {line!r}")

        # CAPACITORS AND RESISTORS
        if letter in "cr":
            if len(positional) != 4:
                raise BalanceError(f"{where}: expected name, two nodes and a value in {line!r}")
            try:
                value = parse_value(positional[3]) * parse_value(params.get("m", "1"))
            except ValueError as error:
                raise BalanceError(f"{where}: {error}") from None
            nodes = (positional[1].lower(), positional[2].lower())
            netlist.nets.update(nodes)
            if letter == "c":
                netlist.capacitors.append(Capacitor(positional[0], nodes, value))
            else:
                netlist.resistors.append((positional[0], nodes, number))
            continue

        # DEVICES
        if letter in "xm":
            if len(positional) < 3:
                raise BalanceError(f"{where}: expected name, nodes and a model in {line!r}")
            model = positional[-1].lower()
            nodes = tuple(node.lower() for node in positional[1:-1])
            netlist.nets.update(nodes)
            if model == MIM:
                if len(nodes) != 2:
                    raise BalanceError(f"{where}: {model} takes two nodes, found {len(nodes)}")
                netlist.mims.append(Mim(positional[0], nodes, read_values(params, where), number))
                continue
            if model not in MODELS:
                netlist.others.append((positional[0], model, nodes, number))
                continue
            if len(nodes) != 4:
                raise BalanceError(f"{where}: {model} takes four nodes, found {len(nodes)}")
            netlist.devices.append(Device(positional[0], model, nodes, read_values(params, where), number))
            continue

        raise BalanceError(f"{where}: element {positional[0]!r} is not a capacitor, resistor or subcircuit")

    return netlist


def require_nets(netlist, nets):
    for net in nets:
        key = net.lower()
        if key not in netlist.nets:
            raise BalanceError(f"net {net} is not in {netlist.path}")

        # A resistor on the net means an RC extraction that splits it into pieces,
        # and the capacitance of the other pieces would be missed
        for name, nodes, number in netlist.resistors:
            if key in nodes:
                raise BalanceError(f"{name} (line {number}) is a resistor on net {net}, "
                                   f"so the net is split into pieces; extract capacitance only")


def coupling(netlist, first, second):
    """The extracted capacitors between two nets of a netlist from read_netlist, in either orientation.

    Devices are left out: a junction, a gate overlap or a MIM between the nets is part of the
    simulated device and already in the schematic.
    """
    if first.lower() == second.lower():
        raise BalanceError(f"coupling of {first} needs two different nets")
    require_nets(netlist, (first, second))
    pair = {first.lower(), second.lower()}
    return [capacitor for capacitor in netlist.capacitors if set(capacitor.nodes) == pair]


# MODEL CARD
OPERATORS = {
    ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
    ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos,
}


def evaluate(text, params, depth=0):
    if depth > 20:
        raise BalanceError(f"parameter chain too deep at {text!r}")
    text = text.strip().strip("'\"{}")
    try:
        return parse_value(text)
    except ValueError:
        pass

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise BalanceError(f"parameter {node.id} is not defined in the model card")
            return evaluate(params[node.id.lower()], params, depth + 1)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise BalanceError(f"cannot evaluate {text!r} from the model card")

    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise BalanceError(f"cannot evaluate {text!r} from the model card") from None
    return walk(tree)


def model_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BalanceError("PDK_ROOT is not set, so the kit's model cards cannot be read")
    return pathlib.Path(root).joinpath(*MODEL_FOLDER)


def read_corner(folder, corner_file=CORNER_FILE, section_name=CORNER):
    """Parameters, models and subcircuit defaults of one corner section, following its includes."""
    corner = folder / corner_file
    if not corner.is_file():
        raise BalanceError(f"the kit's model card {corner} is missing")
    params, models, subcircuits, seen = {}, {}, {}, set()

    def collect(lines, base, source):
        for _, line in lines:
            lower = line.lower()
            if lower.startswith(".include ") or lower.startswith(".inc "):
                included = (base / line.split(None, 1)[1].strip().strip("'\"")).resolve()
                if included not in seen:
                    seen.add(included)
                    if not included.is_file():
                        raise BalanceError(f"the model card includes {included}, which is missing")
                    collect(logical_lines(included.read_text(errors="replace")), included.parent, included)
            elif lower.startswith(".subckt"):
                words = line.split()
                if len(words) > 1:
                    defaults = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line)}
                    subcircuits.setdefault(words[1].lower(), (defaults, source))
            elif lower.startswith(".param"):
                for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line[len(".param"):]):
                    params[key.lower()] = value
            elif lower.startswith(".model"):
                name, kind = line.split()[1:3]
                model = {"kind": kind.lower(), "source": source}
                models[name.lower()] = model
                for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s()]+)", line):
                    model[key.lower()] = value

    lines = logical_lines(corner.read_text(errors="replace"))
    start = [index for index, (_, line) in enumerate(lines) if line.lower().split()[:2] == [".lib", section_name]]
    if not start:
        raise BalanceError(f"{corner} has no .lib {section_name} section")
    section = []
    for number, line in lines[start[0] + 1:]:
        if line.lower().startswith(".endl"):
            break
        section.append((number, line))
    collect(section, folder, corner)
    return params, models, subcircuits, corner


def psp_card(device_model, folder):
    params, models, subcircuits, corner = read_corner(folder)
    name = MODELS[device_model]
    if name not in models:
        raise BalanceError(f"{name} is not defined in the {CORNER} section of {corner}")
    card = models[name]
    if not card["kind"].startswith("psp103"):
        raise BalanceError(f"{name} is a {card['kind']} model, the check expects PSP 103")
    return name, card, params, subcircuits, corner


@dataclass(frozen=True)
class Junction:
    model: str
    area: float             # F/m2, source side
    perimeter: float        # F/m, source side
    drain_area: float
    drain_perimeter: float
    source: pathlib.Path

    def describe(self):
        return (f"junction coefficients: {self.model} {CORNER}, bottom {self.area:.5g} F/m2, "
                f"STI edge {self.perimeter:.5g} F/m, at zero bias and TRJ, from {self.source}")


def read_junction(device_model, folder=None):
    folder = pathlib.Path(folder) if folder else model_folder()
    name, card, params, _, corner = psp_card(device_model, folder)

    def value(key):
        if key not in card:
            raise BalanceError(f"{name} has no {key} in {corner}")
        return evaluate(card[key], params)

    # PSP takes AS and AD as the bottom area and PS and PD as the STI-edge perimeter.
    # Magic's perimeters already run along the gate edge, so the gate-edge term
    # (CJORGAT) is left out rather than counted twice.
    area, perimeter = value("cjorbot"), value("cjorsti")
    drain_area, drain_perimeter = area, perimeter
    if "swjunasym" in card and value("swjunasym") != 0:
        drain_area, drain_perimeter = value("cjorbotd"), value("cjorstid")
    return Junction(name, area, perimeter, drain_area, drain_perimeter, corner)


@dataclass(frozen=True)
class DiffusionRule:
    model: str
    z1: float               # m, outer diffusion
    z2: float               # m, inner diffusion
    wmin: float             # m, narrowest finger counted
    fingers: float          # default ng
    source: pathlib.Path


def read_diffusion_rule(device_model, folder=None):
    folder = pathlib.Path(folder) if folder else model_folder()
    params, _, subcircuits, corner = read_corner(folder)
    if device_model not in subcircuits:
        raise BalanceError(f"the {CORNER} section of {corner} defines no .subckt {device_model}, "
                           f"so the diffusions of a device with as=0 cannot be computed")
    defaults, source = subcircuits[device_model]

    values = {}
    for key in ("z1", "z2", "wmin", "ng"):
        if key not in defaults:
            raise BalanceError(f"the .subckt line of {device_model} in {source} gives no {key}, "
                               f"so the diffusions of a device with as=0 cannot be computed")
        try:
            values[key] = evaluate(defaults[key], params)
        except BalanceError as error:
            raise BalanceError(f"{key} of {device_model} in {source}: {error}") from None
    return DiffusionRule(device_model, values["z1"], values["z2"], values["wmin"], values["ng"], source)


def kit_diffusions(width, fingers, z1, z2, wmin):
    """as, ad, ps and pd that the kit's MOS subcircuit computes when as is 0."""
    finger = max(width / fingers, wmin)

    # odd and even ng, told apart with the kit's own expression
    if math.floor(math.floor(fingers / 2 + 0.501) * 2 + 0.001) != fingers:
        area = finger * (z1 + (fingers - 1) / 2 * z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + z1 + (fingers - 1) / 2 * z2)
        return {"as": area, "ad": area, "ps": perimeter, "pd": perimeter}
    return {
        "as": finger * (2 * z1 + max(0, (fingers - 2) / 2) * z2),
        "ad": finger * z2 / 2 * fingers,
        "ps": 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * z1 + max(fingers - 2, 0) / 2 * z2),
        "pd": (finger + z2) * fingers,
    }


def device_fingers(device, default):
    fingers = device.params.get("ng", default)
    if not math.isfinite(fingers) or fingers < 1 or fingers != int(fingers):
        raise BalanceError(f"{device.name} (line {device.line}) has ng={fingers:g}, not a whole number of fingers")
    return fingers


def simulated_diffusions(device, rule):
    """The four diffusions of a device as the kit's subcircuit passes them to PSP."""
    if "as" not in device.params:
        raise BalanceError(f"{device.name} (line {device.line}) has no as, "
                           f"so it is not known whether the kit computes its diffusions")
    if device.params["as"] > EMPTY_AREA:
        return {key: device.params[key] for key in ("as", "ad", "ps", "pd") if key in device.params}, False

    # Instance values of z1, z2, wmin and ng override the .subckt line, as in any subcircuit call
    if "w" not in device.params:
        raise BalanceError(f"{device.name} (line {device.line}) has as=0 and no w")
    fingers = device_fingers(device, rule.fingers)
    return kit_diffusions(device.params["w"], fingers,
                          device.params.get("z1", rule.z1), device.params.get("z2", rule.z2),
                          device.params.get("wmin", rule.wmin)), True


# GATE OXIDE
OXIDE_KEYS = ("swgeo", "lvaro", "lvarl", "lvarw", "lap", "wvaro", "wvarl", "wvarw", "wot", "dlq", "dwq",
              "toxo", "epsroxo", "lov", "toxovo", "cgbovl", "cfrw")


@dataclass(frozen=True)
class Oxide:
    """PSP's global card, whose oxide values depend on the instance's ng and pre_layout."""
    model: str
    device: str
    source: pathlib.Path
    card: dict
    params: dict
    defaults: dict

    def context(self, device):
        context = dict(self.params)
        context.update(self.defaults)
        context.update({key: repr(value) for key, value in device.params.items()})
        return context

    def value(self, key, context):
        if key not in self.card:
            raise BalanceError(f"{self.model} has no {key} in {self.source}")
        try:
            return evaluate(self.card[key], context)
        except BalanceError as error:
            raise BalanceError(f"{key} of {self.model} in {self.source}: {error}") from None

    def describe(self):
        toxo = self.value("toxo", dict(self.params) | dict(self.defaults))
        return (f"gate oxide: {self.model} {CORNER}, TOXO {toxo / 1e-9:.5g} nm, channel, overlaps, fringes "
                f"and gate-bulk overlap taken whole, from {self.source}")

    def branches(self, device):
        """Gate-to-source, gate-to-drain and gate-to-bulk capacitance in F.

        Each is PSP's local oxide capacitance, the most that the gate presents at any bias,
        with the channel split evenly between source and drain as in strong inversion at
        zero drain voltage.
        """
        for key in ("w", "l"):
            if key not in device.params:
                raise BalanceError(f"{device.name} (line {device.line}) has no {key}, so its gate cannot be sized")
        context = self.context(device)
        value = {key: self.value(key, context) for key in OXIDE_KEYS}
        if value["swgeo"] != 1:
            raise BalanceError(f"{self.model} has swgeo={value['swgeo']:g}, the check reads the global card (1) only")
        fingers = device_fingers(device, evaluate(context.get("ng", "1"), context))

        # Geometry as PSP 103 scales it for one finger
        length, finger = device.params["l"], device.params["w"] / fingers
        inverse_length, inverse_width = SCALE_LENGTH / length, SCALE_LENGTH / finger
        length_change = value["lvaro"] * (1 + value["lvarl"] * inverse_length) * (1 + value["lvarw"] * inverse_width)
        width_change = value["wvaro"] * (1 + value["wvarl"] * inverse_length) * (1 + value["wvarw"] * inverse_width)
        channel_length = max(length + length_change - 2 * value["lap"] + value["dlq"], 1e-9)
        channel_width = max(finger + width_change - 2 * value["wot"] + value["dwq"], 1e-9)
        outer_length = max(length + length_change + value["dlq"], 1e-9)
        outer_width = max(finger + width_change + value["dwq"], 1e-9)

        permittivity = EPSILON_0 * value["epsroxo"]
        channel = max(permittivity * channel_width * channel_length / value["toxo"], 0)
        overlap = max(permittivity * channel_width * value["lov"] / value["toxovo"], 0)
        fringe = max(value["cfrw"] * outer_width / SCALE_LENGTH, 0)
        overlap_drain, fringe_drain = overlap, fringe
        if "swjunasym" in self.card and self.value("swjunasym", context) != 0:
            overlap_drain = max(permittivity * channel_width * self.value("lovd", context)
                                / self.value("toxovdo", context), 0)
            fringe_drain = max(self.value("cfrdw", context) * outer_width / SCALE_LENGTH, 0)
        bulk = max(value["cgbovl"] * outer_length / SCALE_LENGTH, 0)

        scale = device.params.get("m", 1.0) * fingers
        return {"source": scale * (channel / 2 + overlap + fringe),
                "drain": scale * (channel / 2 + overlap_drain + fringe_drain),
                "bulk": scale * bulk}


def read_oxide(device_model, folder=None):
    folder = pathlib.Path(folder) if folder else model_folder()
    name, card, params, subcircuits, corner = psp_card(device_model, folder)
    if device_model not in subcircuits:
        raise BalanceError(f"the {CORNER} section of {corner} defines no .subckt {device_model}, "
                           f"so the instance defaults of its gate are unknown")
    defaults, _ = subcircuits[device_model]
    return Oxide(name, device_model, card["source"], card, params, defaults)


# MIM CAPACITOR
@dataclass(frozen=True)
class MimCard:
    area: float             # F/m2
    edge: float             # F/m of perimeter
    source: pathlib.Path

    def describe(self):
        return (f"MIM: {MIM_MODEL} {CAP_CORNER}, {self.area:.5g} F/m2 and {self.edge:.5g} F/m of perimeter, "
                f"from {self.source}")

    def farads(self, mim):
        for key in ("w", "l"):
            if key not in mim.params:
                raise BalanceError(f"{mim.name} (line {mim.line}) is a {MIM} without {key}")
        width, length = mim.params["w"], mim.params["l"]
        if not (width > 0 and length > 0):
            raise BalanceError(f"{mim.name} (line {mim.line}) has a plate of {width:g} by {length:g} m")
        return mim.params.get("m", 1.0) * (self.area * width * length + self.edge * 2 * (width + length))


def read_mim(folder=None):
    """The kit's cap_cmim, whose core is a SPICE capacitor model on plates given in micrometres."""
    folder = pathlib.Path(folder) if folder else model_folder()
    params, models, subcircuits, corner = read_corner(folder, CAP_CORNER_FILE, CAP_CORNER)
    if MIM not in subcircuits:
        raise BalanceError(f"the {CAP_CORNER} section of {corner} defines no .subckt {MIM}")
    if MIM_MODEL not in models:
        raise BalanceError(f"the {CAP_CORNER} section of {corner} defines no .model {MIM_MODEL}")
    card = models[MIM_MODEL]

    def value(key, table, where):
        if key not in table:
            raise BalanceError(f"{where} has no {key} in {card['source']}")
        try:
            return evaluate(table[key], params)
        except BalanceError as error:
            raise BalanceError(f"{key} of {where} in {card['source']}: {error}") from None

    # cap_cmim hands the model w/sf and l/sf, so CJ is per sf squared and CJSW per sf
    plate = value("sf", params, MIM)
    return MimCard(value("cj", card, MIM_MODEL) / plate ** 2, value("cjsw", card, MIM_MODEL) / plate, card["source"])


# MEASUREMENT
class Kit:
    """The kit's cards that a measurement reads, each read once."""

    def __init__(self, folder=None):
        self.folder = pathlib.Path(folder) if folder else None
        self.junctions, self.oxides, self.rules, self.mim = {}, {}, {}, None

    def path(self):
        return self.folder or model_folder()

    def junction(self, model):
        if model not in self.junctions:
            self.junctions[model] = read_junction(model, self.path())
        return self.junctions[model]

    def oxide(self, model):
        if model not in self.oxides:
            self.oxides[model] = read_oxide(model, self.path())
        return self.oxides[model]

    def rule(self, model):
        if model not in self.rules:
            self.rules[model] = read_diffusion_rule(model, self.path())
        return self.rules[model]

    def capacitor(self):
        if self.mim is None:
            self.mim = read_mim(self.path())
        return self.mim

    @property
    def cards(self):
        return [*self.junctions.values(), *self.oxides.values(), *([self.mim] if self.mim else [])]


@dataclass
class Reading:
    net: str
    wiring: float           # fF
    junction: float         # fF
    gate: float = 0.0       # fF
    mim: float = 0.0        # fF
    capacitors: int = 0
    diffusions: int = 0
    gates: int = 0          # devices whose oxide couples to the net
    mims: int = 0
    recomputed: list = field(default_factory=list)     # names of devices written with as=0

    @property
    def total(self):
        return self.wiring + self.junction + self.gate + self.mim


def across(node, other, key):
    """True when a capacitor between the two nodes charges from the net."""
    return (node == key) != (other == key)


def measure(netlist, nets, kit=None):
    """Capacitance of each net to every other net held at AC ground, as the kit simulates it."""
    kit = kit if isinstance(kit, Kit) else Kit(kit)
    require_nets(netlist, nets)
    readings = []
    for net in nets:
        key = net.lower()

        # A capacitor from the net to itself holds no charge, so it is skipped
        wiring = [capacitor for capacitor in netlist.capacitors if across(*capacitor.nodes, key)]
        if not wiring:
            raise BalanceError(f"no extracted capacitor on net {net} in {netlist.path}, was it extracted with parasitics?")
        for name, model, nodes, number in netlist.others:
            if key in nodes:
                raise BalanceError(f"{name} (line {number}) on net {net} is a {model}, whose capacitance this check cannot add")
        reading = Reading(net, sum(capacitor.farads for capacitor in wiring) / FEMTO, 0.0, capacitors=len(wiring))

        for device in netlist.devices:
            drain, gate, source, bulk = device.nodes
            if key not in device.nodes:
                continue
            if device.params.get("rfmode", 0) != 0:
                raise BalanceError(f"{device.name} (line {device.line}) on net {net} has rfmode set, "
                                   f"which selects the RF card that this check does not read")

            # The kit's subcircuit drops the extracted as, ad, ps and pd of a device
            # written with as=0 (Magic does so on many dummies) and computes all four
            # from w and ng. Simulation sees those, so the check takes them too.
            # A junction lies between its diffusion and the bulk, so a diffusion on
            # the bulk's own net adds nothing.
            if across(drain, bulk, key) or across(source, bulk, key):
                empty = "as" in device.params and device.params["as"] <= EMPTY_AREA
                values, computed = simulated_diffusions(device, kit.rule(device.model) if empty else None)
                if computed:
                    reading.recomputed.append(device.name)
                card = kit.junction(device.model)
                for node, area_key, perimeter_key in ((drain, "ad", "pd"), (source, "as", "ps")):
                    if not across(node, bulk, key):
                        continue
                    missing = [name for name in (area_key, perimeter_key) if name not in values]
                    if missing:
                        raise BalanceError(f"{device.name} (line {device.line}) on net {net} has no {' or '.join(missing)}")
                    area, perimeter = ((card.drain_area, card.drain_perimeter) if area_key == "ad"
                                       else (card.area, card.perimeter))
                    reading.junction += (device.params.get("m", 1.0)
                                         * (area * values[area_key] + perimeter * values[perimeter_key]) / FEMTO)
                    reading.diffusions += 1

            # The gate's oxide reaches the net wherever one end of a branch is on it
            sides = [side for side, node in (("source", source), ("drain", drain), ("bulk", bulk))
                     if across(gate, node, key)]
            if sides:
                branches = kit.oxide(device.model).branches(device)
                reading.gate += sum(branches[side] for side in sides) / FEMTO
                reading.gates += 1

        for mim in netlist.mims:
            if across(*mim.nodes, key):
                reading.mim += kit.capacitor().farads(mim) / FEMTO
                reading.mims += 1
        readings.append(reading)
    return readings, kit


# REPORT
def report(name, readings, kit, limit=LIMIT, out=None):
    out = out or sys.stdout

    def say(text):
        print(f"{name}: {text}", file=out)

    for reading in readings:
        say(f"{reading.net} = {reading.total:.3f} fF (wiring {reading.wiring:.3f} fF from {reading.capacitors} capacitors, "
            f"junction {reading.junction:.3f} fF from {reading.diffusions} diffusions, "
            f"gate oxide {reading.gate:.3f} fF from {reading.gates} devices, "
            f"MIM {reading.mim:.3f} fF from {reading.mims} capacitors)")
    for card in kit.cards:
        say(card.describe())
    if not kit.junctions:
        say("junction coefficients: no device diffusion on these nets")
    else:
        for reading in readings:
            names = " ".join(reading.recomputed) or "none"
            say(f"{reading.net} devices with as=0, diffusions computed from w and ng as the kit does: {names}")
    for rule in kit.rules.values():
        say(f"diffusion rule: {rule.model} z1 {rule.z1 / 1e-6:g} um, z2 {rule.z2 / 1e-6:g} um, "
            f"wmin {rule.wmin / 1e-6:g} um, ng {rule.fingers:g} unless given, from {rule.source}")

    first, second = readings
    difference = abs(first.total - second.total)
    say(f"difference = {difference:.3f} fF (limit {limit:g} fF)")
    if difference > limit:
        larger, smaller = (first, second) if first.total > second.total else (second, first)
        say(f"FAIL: {larger.net} exceeds {smaller.net} by {difference:.3f} fF, over the {limit:g} fF limit")
        return 1
    say(f"PASS: {first.net} and {second.net} agree within {limit:g} fF")
    return 0


def figures(argv=None):
    """Sign-off bench: the balance figures of a pair or of the residue amplifier."""
    parser = argparse.ArgumentParser(
        prog="python3 -m insetcells.checks.balance figures",
        description="Print the balance figures, and the couplings, of the extracted netlist in $SIGNOFF_NETLIST.")
    parser.add_argument("block", nargs="?", default="pair", choices=sorted(BALANCES),
                        help="the cell whose nets are compared (default: pair, DA against DB and GA against GB)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    arguments = parser.parse_args(argv)
    if not arguments.netlist:
        print("balance: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2

    name = pathlib.Path(arguments.netlist).stem
    try:
        netlist = read_netlist(arguments.netlist)
        name = netlist.name
        kit = Kit()
        found = {}
        for figure, first, second in BALANCES[arguments.block]:
            readings, _ = measure(netlist, (first, second), kit)
            found[figure] = abs(readings[0].total - readings[1].total)
        for figure, first, second in COUPLINGS[arguments.block]:
            found[figure] = sum(capacitor.farads for capacitor in coupling(netlist, first, second)) / FEMTO
    except BalanceError as error:
        print(f"{name}: balance: {error}", file=sys.stderr)
        return 2
    for figure, value in found.items():
        print(f"{figure} = {value:.5f}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["figures"]:
        return figures(argv[1:])
    parser = argparse.ArgumentParser(
        prog="python3 -m insetcells.checks.balance",
        description="Extracted capacitance balance of two nets, as the kit simulates the netlist.")
    parser.add_argument("netlist", help="flat SPICE netlist extracted by Magic")
    parser.add_argument("--nets", nargs=2, required=True, metavar="NET", help="the two nets to compare")
    parser.add_argument("--limit", type=float, default=LIMIT, help=f"largest allowed difference in fF (default {LIMIT})")
    arguments = parser.parse_args(argv)
    if not arguments.limit > 0:
        parser.error("--limit must be positive")
    if arguments.nets[0].lower() == arguments.nets[1].lower():
        parser.error("--nets must name two different nets")

    try:
        netlist = read_netlist(arguments.netlist)
    except BalanceError as error:
        print(f"{pathlib.Path(arguments.netlist).stem}: balance: {error}", file=sys.stderr)
        return 2
    try:
        readings, kit = measure(netlist, arguments.nets)
    except BalanceError as error:
        print(f"{netlist.name}: balance: {error}", file=sys.stderr)
        return 2
    return report(netlist.name, readings, kit, arguments.limit)


if __name__ == "__main__":
    sys.exit(main())
