import argparse
import json
import pathlib
import sys

from insetcells import tech
from insetcells.primitives import capbank
from insetcells.views import xschem
from insetcells.views.xschem import Device, Port, mos

NAME = "residue_amp"
PRELAYOUT = f"{NAME}_prelayout"
PARAMETERS = pathlib.Path(__file__).with_name("residue_amp.json")
BITS = 7
SIDES = (("P", "N"), ("N", "P"))        # own side, opposite side

PORTS = ([Port("INP", "in"), Port("INN", "in"), Port("OUTP", "out"), Port("OUTN", "out"), Port("CLKA", "in"),
          Port("SMP", "in"), Port("RST", "in")] + [Port(f"G{bit}", "in") for bit in range(BITS)]
         + [Port("VDD", "inout"), Port("VSS", "inout")])

DEVICES = ("p1", "h1", "p3", "h3", "p2", "reset_d", "sample", "reset_out")
W_MIN, W_MAX = 0.15, 200.0
L_MIN, L_MAX = 0.13, 10.0


def load(path=None):
    path = pathlib.Path(path or PARAMETERS)
    if not path.is_file():
        raise FileNotFoundError(f"no parameter set at {path}; run python -m insetcells.blocks.residue_amp.sizing")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    check(parameters)
    return parameters


def _size(where, entry):
    if not isinstance(entry, dict):
        raise ValueError(f"{where} must be a table of w, l and ng")
    for key in ("w", "l", "ng"):
        if key not in entry:
            raise ValueError(f"{where} has no {key}")
    w, l, ng = entry["w"], entry["l"], entry["ng"]
    if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
        raise ValueError(f"{where}: ng must be a whole number from 1, not {ng!r}")
    tech.length(f"{where}.w", w, W_MIN, W_MAX)
    tech.length(f"{where}.l", l, L_MIN, L_MAX)
    if w / ng < 0.15:
        raise ValueError(f"{where}: a finger of {w / ng:g} um is below 0.15 um")
    if abs(tech.snap(w / ng) - w / ng) > 1e-6:
        raise ValueError(f"{where}: a finger of {w / ng:.6g} um is off the {tech.GRID * 1000:g} nm grid")


def check(parameters):
    """Refuse a parameter set that is incomplete or holds a size the kit has no model for."""
    for key in DEVICES:
        if key not in parameters:
            raise ValueError(f"the parameter set has no {key}")
        _size(key, parameters[key])
    for chain in ("clka", "smp", "rst"):
        stages = parameters.get("buffers", {}).get(chain)
        if not stages or len(stages) != 2:
            raise ValueError(f"the {chain} buffer must have two inverters")
        for index, stage in enumerate(stages):
            _size(f"buffers.{chain}[{index}].n", stage["n"])
            _size(f"buffers.{chain}[{index}].p", stage["p"])
    gates = parameters.get("gates")
    if not gates or len(gates) != BITS:
        raise ValueError(f"the bank needs {BITS} gates")
    for bit, gate in enumerate(gates):
        _size(f"gates[{bit}].n", gate["n"])
        _size(f"gates[{bit}].p", gate["p"])
    bank(parameters)
    fixed = parameters.get("fixed_cap")
    if fixed is not None:
        if not isinstance(fixed, dict) or "w" not in fixed or "l" not in fixed:
            raise ValueError(f"fixed_cap must be a table of w and l, not {fixed!r}")
        tech.length("fixed_cap.w", fixed["w"], capbank.UNIT_MIN, 40.0)
        tech.length("fixed_cap.l", fixed["l"], capbank.UNIT_MIN, 40.0)


def bank(parameters):
    values = parameters.get("bank")
    if not isinstance(values, dict):
        raise ValueError("the parameter set has no bank")
    result = capbank.CapBank(**values)
    if result.bits != BITS:
        raise ValueError(f"the gain bank must have {BITS} bits, not {result.bits}")
    return result


def _mos(name, nets, model, entry, m=1):
    return mos(name, nets, model, entry["w"], entry["l"], entry["ng"], m)


def devices(parameters):
    """The block's devices in the kit symbols' pin order."""
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    found = []

    # CLOCK BUFFERS
    for chain, source, inverted, buffered in (("clka", "CLKA", "CKB", "CK"), ("smp", "SMP", "SMB", "SM"),
                                              ("rst", "RST", "RSB", "RS")):
        first, second = parameters["buffers"][chain]
        tag = chain.upper()
        found.append(_mos(f"M{tag}N1", [inverted, source, "VSS", "VSS"], nmos, first["n"]))
        found.append(_mos(f"M{tag}P1", [inverted, source, "VDD", "VDD"], pmos, first["p"]))
        found.append(_mos(f"M{tag}N2", [buffered, inverted, "VSS", "VSS"], nmos, second["n"]))
        found.append(_mos(f"M{tag}P2", [buffered, inverted, "VDD", "VDD"], pmos, second["p"]))

    # BANK GATES: SWk = CLKA or not Gk, a NAND of the inverted clock and the code bit
    for bit, gate in enumerate(parameters["gates"]):
        out, stack = f"SW{bit}", f"GS{bit}"
        found.append(_mos(f"MG{bit}NA", [out, "CKB", stack, "VSS"], nmos, gate["n"]))
        found.append(_mos(f"MG{bit}NB", [stack, f"G{bit}", "VSS", "VSS"], nmos, gate["n"]))
        found.append(_mos(f"MG{bit}PA", [out, "CKB", "VDD", "VDD"], pmos, gate["p"]))
        found.append(_mos(f"MG{bit}PB", [out, f"G{bit}", "VDD", "VDD"], pmos, gate["p"]))

    # HEADERS, off while CLKA is high
    found.append(_mos("MH1", ["T1", "CK", "VDD", "VDD"], pmos, parameters["h1"]))
    found.append(_mos("MH3", ["T3", "CK", "VDD", "VDD"], pmos, parameters["h3"]))

    # CORE, one half for each side. P1, P3 and P2 sit in wells tied to their sources, so none
    # of them sees body effect and the pairs match without a well bias.
    for own, other in SIDES:
        found.append(_mos(f"MP1{own}", [f"D{own}", f"IN{own}", "T1", "T1"], pmos, parameters["p1"]))
        found.append(_mos(f"MP3{own}", [f"X{own}", f"IN{other}", "T3", "T3"], pmos, parameters["p3"]))
        found.append(_mos(f"MP2{own}", [f"Y{own}", f"D{own}", f"X{own}", f"X{own}"], pmos, parameters["p2"]))
        found.append(_mos(f"MRD{own}", [f"D{own}", "CK", "VSS", "VSS"], nmos, parameters["reset_d"]))
        found.append(_mos(f"MS{own}", [f"OUT{own}", "SM", f"Y{own}", "VSS"], nmos, parameters["sample"]))
        found.append(_mos(f"MRO{own}", [f"OUT{own}", "RS", "VSS", "VSS"], nmos, parameters["reset_out"]))

    # GAIN BANKS, one on each D node
    gain_bank = bank(parameters)
    nets = {"TOP": None, "VSS": "VSS", "RST": "CK", "MID": None}
    for own, _ in SIDES:
        for device in gain_bank.devices():
            renamed = []
            for net in device.nets:
                if net == "TOP":
                    renamed.append(f"D{own}")
                elif net.startswith("SW") or net == "VSS":
                    renamed.append(net)
                elif net == "RST":
                    renamed.append(nets["RST"])
                else:
                    renamed.append(f"B{own}_{net}")
            found.append(Device(f"{device.name}_{own}", device.model, renamed, dict(device.params)))
    return found


def stand_ins(parameters):
    """A cap_cmim of the size fixed_cap on each D node, in place of the bank's TopMetal1 sheet."""
    fixed = parameters.get("fixed_cap")
    if not fixed:
        return []
    size = {"w": f"{fixed['w']:g}u", "l": f"{fixed['l']:g}u", "m": 1}
    return [Device(f"CF{own}", "cap_cmim", [f"D{own}", "VSS"], dict(size)) for own, _ in SIDES]


def _keyword(line):
    words = line.split()
    return words[0].lower() if words else ""


def prelayout(netlist, parameters, output):
    """Copy the drawn block's netlist to `output` with the stand-ins inside the same subcircuit."""
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"no block netlist at {netlist}")
    lines = netlist.read_text().splitlines()
    starts = [index for index, line in enumerate(lines)
              if _keyword(line) == ".subckt" and line.lower().split()[1:2] == [NAME]]
    if len(starts) != 1:
        raise ValueError(f"{netlist} holds {len(starts)} .subckt {NAME}, not one")
    end = next((index for index in range(starts[0] + 1, len(lines)) if _keyword(lines[index]) == ".ends"), None)
    if end is None:
        raise ValueError(f"{netlist}: .subckt {NAME} has no .ends")

    added = stand_ins(parameters)
    names = {f"x{device.name}".lower() for device in added}
    for line in lines[starts[0]:end]:
        if _keyword(line) in names:
            raise ValueError(f"{netlist} already holds {line.split()[0]}")

    # The extracted netlist already carries the sheet, so this file is for schematic runs only.
    # In the shared testbench it would count the sheet twice on the extracted block.
    what = "and a cap_cmim on DP and DN for the bank's TopMetal1 sheet" if added else "only, without fixed_cap"
    header = [f"* {NAME} before layout: the drawn devices {what}",
              f"* Written from {netlist.name} by python -m insetcells.build (make build) or "
              "python -m insetcells.blocks.residue_amp.schematic"]
    body = [f"X{device.name} {' '.join(device.nets)} {device.model} "
            + " ".join(f"{key}={value}" for key, value in device.params.items()) for device in added]
    output = pathlib.Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(header + lines[:end] + body + lines[end:]) + "\n")
    return output


def write(root, parameters=None):
    """Write the xschem schematic and symbol, the SPICE netlist of the drawn block and its pre-layout
    netlist under `root`."""
    parameters = parameters or load()
    root = pathlib.Path(root)
    schematic = xschem.write(root / "xschem", NAME, PORTS, devices(parameters))
    netlist = xschem.netlist(schematic, root / "netlist")
    wrapper = prelayout(netlist, parameters, root / "netlist" / f"{PRELAYOUT}.spice")
    return {"schematic": schematic, "symbol": schematic.with_suffix(".sym"), "netlist": netlist,
            "prelayout": wrapper}


def command(argv, view, writer, what):
    """Command line of a view writer: `writer(root, parameters)` returns the paths it wrote."""
    parser = argparse.ArgumentParser(prog=f"python -m insetcells.blocks.residue_amp.{view}",
                                     description=f"Write the residue amplifier's {what}.")
    parser.add_argument("--out", default="build", help="build folder (default: build)")
    parser.add_argument("--parameters", help="parameter set (default: the committed one)")
    args = parser.parse_args(argv)
    try:
        written = writer(args.out, load(args.parameters))
    except (OSError, RuntimeError, TypeError, ValueError) as error:
        print(f"{view} failed: {error}", file=sys.stderr)
        return 1
    for path in written.values():
        print(f"wrote {path}")
    return 0


def main(argv=None):
    return command(argv, "schematic", write, "schematic, symbol, netlist and pre-layout netlist")


if __name__ == "__main__":
    sys.exit(main())
