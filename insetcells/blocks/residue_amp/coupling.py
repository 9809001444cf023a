import argparse
import json
import math
import pathlib
import subprocess
import sys
from itertools import combinations

from insetcells import cells, tech
from insetcells.blocks.residue_amp import model, schematic
from insetcells.checks import balance

COMMAND = "python -m insetcells.blocks.residue_amp.coupling"
ROOT = pathlib.Path(__file__).resolve().parents[3]
TABLE = pathlib.Path(__file__).with_name("coupling.json")
CONFIG = "signoff/primitives.toml"
BLOCK_CONFIG = "signoff/residue_amp.toml"
EXTRACTED = ROOT / "build" / "extracted"
FEMTO = 1e-15

PAIRS = ("p1", "p3")
DUMMIES = 1             # the block draws both pairs with one dummy at each end of each row
GROUND = "ground"
SUBSTRATE = ("untied_substrate", "0")       # Magic's substrate node and the SPICE ground

# D couples this much into its own side's Y and OUT until the block is extracted, fF
COUPLED = {"d_y": 0.3, "d_out": 0.3}
BLOCK_NETS = {"d_y": "Y", "d_out": "OUT"}

# Wiring of the block's routing beyond what its pair and bank cells carry, on the nets of one
# side (the larger side) and on the clock, sample and reset nets, and all the wiring of the bank
# gates' nets. None of it is known before the block is extracted.
SIDED = {"d_wiring": "D", "x_wiring": "X", "out_wiring": "OUT", "y_wiring": "Y"}
SHARED_NETS = {"t1_wiring": "T1", "t3_wiring": "T3", "ck_wiring": "CK", "ckb_wiring": "CKB", "sm_wiring": "SM",
               "smb_wiring": "SMB", "rs_wiring": "RS", "rsb_wiring": "RSB"}
SWITCHED = {f"sw{bit}_wiring": f"SW{bit}" for bit in range(schematic.BITS)}
ALLOWANCE = COUPLED | {figure: 0.0 for figure in [*SIDED, *SHARED_NETS, *SWITCHED]}

# The block's nets on the ports of each pair cell, whose side A is the P side
NETS = {"p1": {"DA": "DP", "DB": "DN", "GA": "INP", "GB": "INN", "S": "T1", "VDD": "T1", GROUND: "VSS"},
        "p3": {"DA": "XP", "DB": "XN", "GA": "INN", "GB": "INP", "S": "T3", "VDD": "T3", GROUND: "VSS"}}


class CouplingError(ValueError):
    pass


# CELLS THAT THE BLOCK PLACES
def pair_cell(where, entry):
    """The pair generator's cell that draws a device of the parameter set as a quad."""
    count = entry["ng"]
    if count % 2:
        raise CouplingError(f"{where}: {count} fingers do not split over the pair's two rows")
    finger = tech.snap(entry["w"] / count)
    if abs(finger * count - entry["w"]) > 1e-6:
        raise CouplingError(f"{where}: a finger of {entry['w'] / count:.6g} um is off the grid")
    return cells.DiffPair("pmos", finger, entry["l"], fingers=count // 2, dummies=DUMMIES)


def placed(parameters):
    return {key: pair_cell(key, parameters[key]) for key in PAIRS}


def placed_by(sizes):
    return placed({"p1": {"w": sizes.w1, "l": sizes.l1, "ng": sizes.f1},
                   "p3": {"w": sizes.w3, "l": sizes.l3, "ng": sizes.f3}})


# EXTRACTION
def extract(config, names, folder=EXTRACTED):
    """Netlists that signoff extract writes for `names`."""
    folder = pathlib.Path(folder)
    paths = {name: folder / f"{name}.spice" for name in names}

    # An older netlist of the same cell must not pass for this run's
    for path in paths.values():
        path.unlink(missing_ok=True)
    command = ["signoff", "extract", str(config), *names, "--to", str(folder)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CouplingError(f"{' '.join(command)}: {error}") from None
    if result.returncode:
        said = (result.stdout + result.stderr).strip().splitlines()
        raise CouplingError(f"{' '.join(command)} failed: " + (said[-1] if said else f"exit {result.returncode}"))
    for name, path in paths.items():
        if not path.is_file():
            raise CouplingError(f"signoff extract wrote no netlist of {name} in {folder}")
    return paths


# READING
def key(first, second, order):
    a, b = sorted((first, second), key=order.index)
    return f"{a} {b}"


def read_netlist(path, name):
    try:
        netlist = balance.read_netlist(path)
    except balance.BalanceError as error:
        raise CouplingError(str(error)) from None
    if netlist.name != name:
        raise CouplingError(f"{path} holds {netlist.name}, not {name}")
    if not netlist.capacitors:
        raise CouplingError(f"{path} holds no capacitor; was it extracted with parasitics?")
    for capacitor in netlist.capacitors:
        if not capacitor.farads >= 0:
            raise CouplingError(f"{capacitor.name} in {path} is {capacitor.farads:g} F")
    return netlist


def capacitances(netlist, nets):
    """fF between each two of `nets` and the substrate, where every capacitor must end on those."""
    for net in nets:
        if net.lower() not in netlist.nets:
            raise CouplingError(f"net {net} is not in {netlist.path}")
    order = [*nets, GROUND]
    names = {net.lower(): net for net in nets} | {node: GROUND for node in SUBSTRATE}
    found = {key(a, b, order): 0.0 for a, b in combinations(order, 2)}
    for capacitor in netlist.capacitors:
        ends = [names.get(node) for node in capacitor.nodes]
        if None in ends:
            node = capacitor.nodes[ends.index(None)]
            raise CouplingError(f"{capacitor.name} in {netlist.path} ends on {node}, neither a port nor the substrate")
        if ends[0] != ends[1]:
            found[key(*ends, order)] += capacitor.farads / FEMTO
    return found


def between(netlist, first, second):
    """fF of the capacitors between two nets, both of which the netlist must hold."""
    try:
        capacitors = balance.coupling(netlist, first, second)
    except balance.BalanceError as error:
        raise CouplingError(str(error)) from None
    return sum(capacitor.farads for capacitor in capacitors) / FEMTO


def junction(netlist, net, folder=None):
    """fF of junction on `net` as the kit simulates the extracted devices: it recomputes the
    diffusions of a device written with as=0 from w and ng."""
    wanted, total, cards, rules = net.lower(), 0.0, {}, {}
    for device in netlist.devices:
        drain, _, source, bulk = device.nodes
        if wanted not in (drain, source) or bulk == wanted:
            continue
        if device.model not in cards:
            cards[device.model] = balance.read_junction(device.model, folder)
            rules[device.model] = balance.read_diffusion_rule(device.model, folder)
        values, _ = balance.simulated_diffusions(device, rules[device.model])
        card = cards[device.model]
        for node, area, perimeter, coefficients in ((drain, "ad", "pd", (card.drain_area, card.drain_perimeter)),
                                                    (source, "as", "ps", (card.area, card.perimeter))):
            if node != wanted:
                continue
            if area not in values or perimeter not in values:
                raise CouplingError(f"{device.name} (line {device.line}) on {net} has no {area} or {perimeter}")
            total += device.params.get("m", 1.0) * (coefficients[0] * values[area] + coefficients[1] * values[perimeter])
    if not total > 0:
        raise CouplingError(f"no device diffusion on {net} in {netlist.path}")
    return total / FEMTO


def device_junction(cell, folder=None):
    """fF of drain junction of one device of the schematic, whose diffusions the kit computes."""
    kind = f"sg13_lv_{cell.kind}"
    rule = balance.read_diffusion_rule(kind, folder)
    card = balance.read_junction(kind, folder)
    count = 2 * cell.fingers
    values = balance.kit_diffusions(cell.w * count * 1e-6, count, rule.z1, rule.z2, rule.wmin)
    return (card.drain_area * values["ad"] + card.drain_perimeter * values["pd"]) / FEMTO


def read_cell(path, cell, folder=None):
    netlist = read_netlist(path, cell.name)
    found = capacitances(netlist, cell.ports)
    try:
        drains = {net: junction(netlist, net, folder) for net in ("DA", "DB")}
        own = device_junction(cell, folder)
    except balance.BalanceError as error:
        raise CouplingError(f"{cell.name}: {error}") from None
    return {"cell": cell.name,
            "capacitors_ff": {name: round(value, 4) for name, value in found.items()},
            "junction_ff": {net: round(value, 4) for net, value in drains.items()},
            "schematic_junction_ff": round(own, 4)}


def total(netlist, net):
    """fF of every extracted capacitor on `net`, whatever its other end."""
    wanted = net.lower()
    if wanted not in netlist.nets:
        raise CouplingError(f"net {net} is not in {netlist.path}")
    return sum(capacitor.farads for capacitor in netlist.capacitors if wanted in capacitor.nodes
               and capacitor.nodes[0] != capacitor.nodes[1]) / FEMTO


def cell_total(entry, *ports):
    """fF of a pair cell's wiring on any of `ports`, which the block joins, from its row of the table."""
    return sum(value for name, value in entry["capacitors_ff"].items() if set(ports) & set(name.split()))


def read_block(path, table, bank_path, bank_name):
    """What the extracted block adds to the model: D's coupling into Y and OUT, and the routing
    beyond the pair and bank cells on each net that the sizing counts, the larger side of each."""
    name = schematic.NAME
    netlist = read_netlist(path, name)
    bank = read_netlist(bank_path, bank_name)
    source = f"signoff extract {BLOCK_CONFIG} {name}"
    found = {}
    for figure, other in BLOCK_NETS.items():
        value = max(between(netlist, f"D{side}", f"{other}{side}") for side in "PN")
        found[figure] = {"ff": round(value, 4), "from": source}

    # D less P1's drain wiring and the bank's sheet, X less P3's drain wiring, and D's coupling
    # into Y and OUT, which the model carries apart
    inside = {"D": cell_total(table["p1"], "DA") + total(bank, "TOP") + found["d_y"]["ff"] + found["d_out"]["ff"],
              "X": cell_total(table["p3"], "DA"), "OUT": found["d_out"]["ff"], "Y": found["d_y"]["ff"]}
    for figure, net in SIDED.items():
        value = max(total(netlist, f"{net}{side}") for side in "PN") - inside[net]
        found[figure] = {"ff": round(max(value, 0.0), 4), "from": source}
    tails = {"T1": cell_total(table["p1"], "S", "VDD"), "T3": cell_total(table["p3"], "S", "VDD")}
    for figure, net in SHARED_NETS.items():
        value = total(netlist, net) - tails.get(net, 0.0)
        found[figure] = {"ff": round(max(value, 0.0), 4), "from": source}

    # The bank gates' nets are wired inside the banks too, and all of it swings with the gate
    for figure, net in SWITCHED.items():
        found[figure] = {"ff": round(total(netlist, net), 4), "from": source}
    return found


def allowance():
    return {figure: {"ff": value, "from": "allowance"} for figure, value in ALLOWANCE.items()}


# TABLE
def number(where, value, least=0.0):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < least:
        raise CouplingError(f"{where} must be a number of at least {least:g}, not {value!r}")
    return value


def check(table):
    """Refuse a table that is incomplete or holds a value that is not a capacitance."""
    if not isinstance(table, dict):
        raise CouplingError("the coupling table must be a JSON object")
    for pair in PAIRS:
        entry = table.get(pair)
        if not isinstance(entry, dict):
            raise CouplingError(f"the coupling table has no {pair}")
        try:
            cell = cells.from_name(entry.get("cell", ""))
        except ValueError as error:
            raise CouplingError(f"{pair}.cell: {error}") from None
        order = [*cell.ports, GROUND]
        capacitors = entry.get("capacitors_ff")
        wanted = {key(a, b, order) for a, b in combinations(order, 2)}
        if not isinstance(capacitors, dict) or set(capacitors) != wanted:
            raise CouplingError(f"{pair}.capacitors_ff must hold exactly {', '.join(sorted(wanted))}")
        for name, value in capacitors.items():
            number(f"{pair}.capacitors_ff[{name}]", value)
        junctions = entry.get("junction_ff")
        if not isinstance(junctions, dict) or set(junctions) != {"DA", "DB"}:
            raise CouplingError(f"{pair}.junction_ff must hold DA and DB")
        for name, value in junctions.items():
            number(f"{pair}.junction_ff[{name}]", value, least=1e-6)
        number(f"{pair}.schematic_junction_ff", entry.get("schematic_junction_ff"), least=1e-6)
    block = table.get("block")
    if not isinstance(block, dict) or set(block) != set(ALLOWANCE):
        raise CouplingError(f"the coupling table's block must hold exactly {', '.join(ALLOWANCE)}")
    for figure, entry in block.items():
        if not isinstance(entry, dict) or not isinstance(entry.get("from"), str) or not entry["from"]:
            raise CouplingError(f"block.{figure} must give ff and where it comes from")
        number(f"block.{figure}.ff", entry.get("ff"))
    return table


def load(path=TABLE):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CouplingError(f"no coupling table at {path}; run {COMMAND}")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CouplingError(f"{path} is not JSON: {error}") from None
    return check(table)


def wiring(entry):
    """The model's view of one pair cell: each figure the larger of the two sides, in F."""
    cell = cells.from_name(entry["cell"])
    order = [*cell.ports, GROUND]
    value = lambda first, second: entry["capacitors_ff"][key(first, second, order)] * FEMTO
    rail = cell.rail
    sides = (("DA", "GA", "GB"), ("DB", "GB", "GA"))

    # The block ties the source, the ring and the well to the tail, so the wiring between them is lost
    return model.PairWiring(
        width=tech.snap(cell.w * 2 * cell.fingers),
        drains=value("DA", "DB"),
        tail=max(value(drain, "S") + value(drain, rail) for drain, _, _ in sides),
        gate=max(value(drain, gate) for drain, gate, _ in sides),
        gate_other=max(value(drain, other) for drain, _, other in sides),
        ground=max(value(drain, GROUND) for drain, _, _ in sides),
        gates=value("GA", "GB"),
        gate_tail=max(value(gate, "S") + value(gate, rail) for gate in ("GA", "GB")),
        gate_ground=max(value(gate, GROUND) for gate in ("GA", "GB")),
        tail_ground=value("S", GROUND) + value(rail, GROUND),
        junction=max(entry["junction_ff"].values()) / entry["schematic_junction_ff"],
    )


def block_capacitors(table):
    """(net, net, fF) of every capacitance in the table on the block's nets: the pair cells' wiring,
    the junction that each drain has beyond the schematic device's, and D's coupling into Y and OUT."""
    found = []
    for pair in PAIRS:
        entry, nets = table[pair], NETS[pair]
        for name, value in entry["capacitors_ff"].items():
            first, second = (nets[port] for port in name.split())
            if first != second and value > 0:
                found.append((first, second, value))
        for port, value in entry["junction_ff"].items():
            if value > entry["schematic_junction_ff"]:
                found.append((nets[port], "VSS", round(value - entry["schematic_junction_ff"], 4)))
    for figure, other in BLOCK_NETS.items():
        for side in "PN":
            found.append((f"D{side}", f"{other}{side}", table["block"][figure]["ff"]))
    return found


def layout(table):
    block = table["block"]
    nets = SIDED | SHARED_NETS | SWITCHED
    return model.Layout(p1=wiring(table["p1"]), p3=wiring(table["p3"]),
                        d_y=block["d_y"]["ff"] * FEMTO, d_out=block["d_out"]["ff"] * FEMTO,
                        routing={net: block[figure]["ff"] * FEMTO for figure, net in nets.items()})


def require(table, sizes):
    """Refuse a table whose cells are not the ones that `sizes` place."""
    wanted = placed_by(sizes)
    stale = [pair for pair in PAIRS if table[pair]["cell"] != wanted[pair].name]
    if stale:
        have = ", ".join(f"{pair} {table[pair]['cell']}" for pair in stale)
        need = ", ".join(f"{pair} {wanted[pair].name}" for pair in stale)
        raise CouplingError(f"the coupling table was extracted from {have}, but the sizes place {need}; list "
                            f"the placed cells for sign-off, build them and run {COMMAND} "
                            f"--p1 {wanted['p1'].name} --p3 {wanted['p3'].name}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=COMMAND, description="Read the extracted coupling of the amplifier's pair cells into the table "
                                  "that the sizing reads.")
    parser.add_argument("--config", default=CONFIG, help=f"sign-off configuration that lists the cells (default {CONFIG})")
    parser.add_argument("--parameters", type=pathlib.Path, default=schematic.PARAMETERS,
                        help="parameter set whose pairs are read (default: the committed one)")
    parser.add_argument("--p1", help="P1's pair cell, in place of the parameter set's")
    parser.add_argument("--p3", help="P3's pair cell, in place of the parameter set's")
    parser.add_argument("--block", action="store_true",
                        help=f"read D's coupling and the routing from the block's extraction ({BLOCK_CONFIG}) "
                             f"instead of the allowance")
    parser.add_argument("--table", type=pathlib.Path, default=TABLE)
    arguments = parser.parse_args(argv)
    if bool(arguments.p1) != bool(arguments.p3):
        parser.error("give both --p1 and --p3, or neither")

    try:
        if arguments.p1:
            chosen = {"p1": cells.from_name(arguments.p1), "p3": cells.from_name(arguments.p3)}
        else:
            chosen = placed(schematic.load(arguments.parameters))
        names = [chosen[pair].name for pair in PAIRS]
        paths = extract(arguments.config, names)
        table = {pair: read_cell(paths[cell.name], cell) for pair, cell in chosen.items()}
        if arguments.block:
            bank = schematic.bank(schematic.load(arguments.parameters)).name
            banks = extract(arguments.config, [bank])
            table["block"] = read_block(extract(BLOCK_CONFIG, [schematic.NAME])[schematic.NAME], table,
                                        banks[bank], bank)
        else:
            table["block"] = allowance()
    except (CouplingError, ValueError, OSError) as error:
        print(f"coupling failed: {error}", file=sys.stderr)
        return 1

    options = " ".join(argv if argv is not None else sys.argv[1:])
    written = f"{COMMAND} {options}".strip()
    note = (f"Written by {written} from the netlists of signoff extract {arguments.config} {' '.join(names)}. "
            f"Regenerate it, do not edit it.")
    arguments.table.write_text(json.dumps({"note": note, **check(table)}, indent=1) + "\n")
    print(f"wrote {arguments.table} from {', '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
