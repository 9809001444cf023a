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

# KIT MODEL CARD
MODEL_FOLDER = ("ihp-sg13g2", "libs.tech", "ngspice", "models")
CORNER_FILE = "cornerMOSlv.lib"
CORNER = "mos_tt"
MODELS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}

# ENGINEERING UNITS
SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
UNITS = ("", "f", "m", "ohm", "h", "s")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", re.IGNORECASE)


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
class Netlist:
    path: pathlib.Path
    name: str               # of the subcircuit, else the file stem
    capacitors: list = field(default_factory=list)
    devices: list = field(default_factory=list)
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
            continue

        # DEVICES
        if letter in "xm":
            if len(positional) < 3:
                raise BalanceError(f"{where}: expected name, nodes and a model in {line!r}")
            model = positional[-1].lower()
            nodes = tuple(node.lower() for node in positional[1:-1])
            netlist.nets.update(nodes)
            if model not in MODELS:
                netlist.others.append((positional[0], model, nodes, number))
                continue
            if len(nodes) != 4:
                raise BalanceError(f"{where}: {model} takes four nodes, found {len(nodes)}")
            try:
                values = {key: parse_value(value) for key, value in params.items()}
            except ValueError as error:
                raise BalanceError(f"{where}: {error}") from None
            netlist.devices.append(Device(positional[0], model, nodes, values, number))
            continue

        raise BalanceError(f"{where}: element {positional[0]!r} is not a capacitor, resistor or subcircuit")

    return netlist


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
        raise BalanceError("PDK_ROOT is not set, so the kit's model card for the junction part cannot be read")
    return pathlib.Path(root).joinpath(*MODEL_FOLDER)


def read_corner(folder):
    """Parameters, models and subcircuit defaults of the typical corner, following its includes."""
    corner = folder / CORNER_FILE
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
                model = {"kind": kind.lower()}
                models[name.lower()] = model
                for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line):
                    model[key.lower()] = value

    lines = logical_lines(corner.read_text(errors="replace"))
    start = [index for index, (_, line) in enumerate(lines) if line.lower().split()[:2] == [".lib", CORNER]]
    if not start:
        raise BalanceError(f"{corner} has no .lib {CORNER} section")
    section = []
    for number, line in lines[start[0] + 1:]:
        if line.lower().startswith(".endl"):
            break
        section.append((number, line))
    collect(section, folder, corner)
    return params, models, subcircuits, corner


@dataclass(frozen=True)
class Junction:
    model: str
    area: float             # F/m2, source side
    perimeter: float        # F/m, source side
    drain_area: float
    drain_perimeter: float
    source: pathlib.Path


def read_junction(device_model, folder=None):
    folder = pathlib.Path(folder) if folder else model_folder()
    params, models, _, corner = read_corner(folder)
    name = MODELS[device_model]
    if name not in models:
        raise BalanceError(f"{name} is not defined in the {CORNER} section of {corner}")
    card = models[name]
    if not card["kind"].startswith("psp103"):
        raise BalanceError(f"{name} is a {card['kind']} model, the junction reading expects PSP 103")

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
    fingers = device.params.get("ng", rule.fingers)
    if not math.isfinite(fingers) or fingers < 1 or fingers != int(fingers):
        raise BalanceError(f"{device.name} (line {device.line}) has ng={fingers:g}, not a whole number of fingers")
    return kit_diffusions(device.params["w"], fingers,
                          device.params.get("z1", rule.z1), device.params.get("z2", rule.z2),
                          device.params.get("wmin", rule.wmin)), True


# MEASUREMENT
@dataclass
class Reading:
    net: str
    wiring: float           # fF
    junction: float         # fF
    capacitors: int
    diffusions: int
    recomputed: list = field(default_factory=list)     # names of devices written with as=0

    @property
    def total(self):
        return self.wiring + self.junction


def measure(netlist, nets, folder=None):
    for net in nets:
        if net.lower() not in netlist.nets:
            raise BalanceError(f"net {net} is not in {netlist.path}")

    junctions, rules = {}, {}
    readings = []
    for net in nets:
        key = net.lower()

        # A capacitor from the net to itself holds no charge, so it is skipped
        wiring = [capacitor for capacitor in netlist.capacitors
                  if key in capacitor.nodes and capacitor.nodes[0] != capacitor.nodes[1]]
        if not wiring:
            raise BalanceError(f"no extracted capacitor on net {net} in {netlist.path}, was it extracted with parasitics?")
        for name, model, nodes, number in netlist.others:
            if key in nodes:
                raise BalanceError(f"{name} (line {number}) on net {net} is a {model}, whose capacitance this check cannot add")

        # The kit's subcircuit drops the extracted as, ad, ps and pd of a device
        # written with as=0 (Magic does so on many dummies) and computes all four
        # from w and ng. Simulation sees those, so the check takes them too.
        junction, diffusions, recomputed = 0.0, 0, []
        for device in netlist.devices:
            drain, _, source, _ = device.nodes
            if key not in (drain, source):
                continue
            if "as" in device.params and device.params["as"] <= EMPTY_AREA and device.model not in rules:
                rules[device.model] = read_diffusion_rule(device.model, folder)
            values, computed = simulated_diffusions(device, rules.get(device.model))
            if computed:
                recomputed.append(device.name)

            for node, area_key, perimeter_key in ((drain, "ad", "pd"), (source, "as", "ps")):
                if node != key:
                    continue
                missing = [name for name in (area_key, perimeter_key) if name not in values]
                if missing:
                    raise BalanceError(f"{device.name} (line {device.line}) on net {net} has no {' or '.join(missing)}")
                if device.model not in junctions:
                    junctions[device.model] = read_junction(device.model, folder)
                card = junctions[device.model]
                area, perimeter = (card.drain_area, card.drain_perimeter) if area_key == "ad" else (card.area, card.perimeter)
                multiplier = device.params.get("m", 1.0)
                junction += multiplier * (area * values[area_key] + perimeter * values[perimeter_key])
                diffusions += 1

        farads = sum(capacitor.farads for capacitor in wiring)
        readings.append(Reading(net, farads / FEMTO, junction / FEMTO, len(wiring), diffusions, recomputed))
    return readings, list(junctions.values()), list(rules.values())


# REPORT
def report(name, readings, junctions, rules=(), limit=LIMIT, out=None):
    out = out or sys.stdout

    def say(text):
        print(f"{name}: {text}", file=out)

    for reading in readings:
        say(f"{reading.net} = {reading.total:.3f} fF (wiring {reading.wiring:.3f} fF from {reading.capacitors} capacitors, "
            f"junction {reading.junction:.3f} fF from {reading.diffusions} diffusions)")
    for card in junctions:
        say(f"junction coefficients: {card.model} {CORNER}, bottom {card.area:.5g} F/m2, "
            f"STI edge {card.perimeter:.5g} F/m, at zero bias and TRJ, from {card.source}")
    if not junctions:
        say("junction coefficients: no device diffusion on these nets")
    else:
        for reading in readings:
            names = " ".join(reading.recomputed) or "none"
            say(f"{reading.net} devices with as=0, diffusions computed from w and ng as the kit does: {names}")
    for rule in rules:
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
    """Sign-off bench of a matched pair: the drain and gate differences as figures."""
    parser = argparse.ArgumentParser(
        prog="python3 -m insetcells.checks.balance figures",
        description="Print drains_ff and gates_ff of the extracted pair in $SIGNOFF_NETLIST.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    arguments = parser.parse_args(argv)
    if not arguments.netlist:
        print("balance: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        netlist = read_netlist(arguments.netlist)
        found = {}
        for figure, nets in (("drains_ff", ("DA", "DB")), ("gates_ff", ("GA", "GB"))):
            readings, _, _ = measure(netlist, nets)
            found[figure] = abs(readings[0].total - readings[1].total)
    except BalanceError as error:
        print(f"balance: {error}", file=sys.stderr)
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
        description="Extracted capacitance balance of the two drains of a matched pair.")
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
        readings, junctions, rules = measure(netlist, arguments.nets)
    except BalanceError as error:
        print(f"{netlist.name}: balance: {error}", file=sys.stderr)
        return 2
    return report(netlist.name, readings, junctions, rules, arguments.limit)


if __name__ == "__main__":
    sys.exit(main())
