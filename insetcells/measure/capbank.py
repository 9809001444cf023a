import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

from insetcells import cells

FREQUENCY = 1e6         # well below every switch's RC corner
TOP_BIAS = 0.6
TABLE = "capbank_codes.txt"


class MeasureError(RuntimeError):
    pass


def deck(bank, netlist, header, vdd, table):
    """ngspice deck that steps every code and reads the capacitance at TOP by one AC point.

    A set bit opens its switches, so the slices of that bit float.
    """
    gates = [f"SW{bit}" for bit in range(bank.bits)]
    ports = " ".join(bank.ports)
    lines = [f"capbank removal of {bank.name}"]
    if header:
        lines.append(f".include {header}")
    lines.append(f".include {netlist}")
    lines.append(f"XDUT {ports} {bank.name}")
    lines.append(f"VTOP TOP 0 DC {TOP_BIAS} AC 1")
    lines.append("VSS VSS 0 0")
    for gate in gates:
        lines.append(f"V{gate} {gate} 0 DC {vdd}")
    if bank.coupling:
        lines.append("VRST RST 0 0")
    lines += [".control", "set noaskquit", f"let codes = {2 ** bank.bits}", "let code = 0",
              f"echo \"vdd {vdd}\" > {table}",
              "while code < codes"]
    for bit, gate in enumerate(gates):
        lines.append(f"  let level = {vdd} * (1 - floor(code / {2 ** bit}) + 2 * floor(code / {2 ** (bit + 1)}))")
        lines.append(f"  alter V{gate} dc = $&level")
    lines += [f"  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"  let farad = -imag(i(vtop)) / (2 * pi * {FREQUENCY:g})",
              "  let femto = farad * 1e15",
              f"  echo \"$&code $&femto\" >> {table}",
              "  destroy all",
              "  let code = code + 1",
              "end",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_table(path, bits):
    """Capacitance at TOP in fF for every code, from the table the deck writes."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no code table; the simulation did not run")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0] == "vdd":
            continue
        if len(words) != 2:
            raise MeasureError(f"{path}:{number}: cannot read {line!r}")
        try:
            code, value = int(float(words[0])), float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read {line!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{path}:{number}: capacitance {value!r} fF at code {code}")
        if code in values:
            raise MeasureError(f"{path}:{number}: code {code} twice")
        values[code] = value
    expected = set(range(2 ** bits))
    if set(values) != expected:
        missing = sorted(expected - set(values))[:5]
        raise MeasureError(f"{path}: {len(values)} of {len(expected)} codes; missing {missing}")
    return [values[code] for code in range(2 ** bits)]


def figures(capacitance):
    """Removal of every code and the step figures, in fF and in nominal LSB.

    The nominal LSB is the full removal spread evenly over the codes. A carry is a step onto
    a code whose lowest bit is clear.
    """
    count = len(capacitance)
    if count < 2 or count & (count - 1):
        raise MeasureError(f"{count} codes is not a power of two")
    removal = [capacitance[0] - value for value in capacitance]
    lsb = removal[-1] / (count - 1)
    if lsb <= 0:
        raise MeasureError(f"the full code removes {removal[-1]:.4g} fF; the bank does not move")
    steps = [(removal[code + 1] - removal[code]) / lsb for code in range(count - 1)]
    carries = [(steps[code], code + 1) for code in range(count - 1) if (code + 1) % 2 == 0]
    worst_carry = max(carries) if carries else (steps[0], 1)
    smallest = min((step, code + 1) for code, step in enumerate(steps))
    return {
        "c_zero_ff": capacitance[0],
        "range_ff": removal[-1],
        "lsb_ff": lsb,
        "step_max_lsb": worst_carry[0],
        "step_max_code": worst_carry[1],
        "step_min_lsb": smallest[0],
        "step_min_code": smallest[1],
        "removal": removal,
    }


def run(bank, netlist, header, vdd, folder, ngspice="ngspice"):
    if shutil.which(ngspice) is None:
        raise MeasureError(f"{ngspice} is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / TABLE
    if table.exists():
        table.unlink()
    spice = folder / "capbank_codes.sp"
    header = str(pathlib.Path(header).resolve()) if header else ""
    spice.write_text(deck(bank, pathlib.Path(netlist).resolve(), header, vdd, table.name))
    init = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if init.is_file() and not (folder / ".spiceinit").exists():
        shutil.copy(init, folder / ".spiceinit")
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    result = subprocess.run([ngspice, "-b", spice.name], cwd=folder, capture_output=True, text=True,
                            timeout=1800, env=environment)
    (folder / "capbank_codes.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        raise MeasureError(f"ngspice failed on {spice}; see capbank_codes.log")
    return figures(read_table(table, bank.bits))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m insetcells.measure.capbank",
                                     description="Capacitance removed by every code of a capbank cell.")
    parser.add_argument("--cell", default=os.environ.get("SIGNOFF_CELL"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER", ""))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        if not args.cell or not args.netlist:
            raise MeasureError("give the cell and its netlist (--cell, --netlist, or SIGNOFF_NETLIST)")
        bank = cells.from_name(args.cell)
        if not isinstance(bank, cells.CapBank):
            raise MeasureError(f"{args.cell} is not a capbank cell")
        found = run(bank, args.netlist, args.header, args.vdd, args.dir)
    except (MeasureError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"capbank: {error}", file=sys.stderr)
        return 1
    removal = found.pop("removal")
    with open(pathlib.Path(args.dir) / "capbank_removal.txt", "w") as out:
        out.write("code removal_ff\n")
        out.writelines(f"{code} {value:.5f}\n" for code, value in enumerate(removal))
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
