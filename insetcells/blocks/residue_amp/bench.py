import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field

from insetcells import calibrate
from insetcells.blocks.residue_amp import schematic
from insetcells.views import xschem

ROOT = pathlib.Path(__file__).resolve().parents[3]
BENCHES = ROOT / "benches" / "residue_amp"
TESTBENCH = BENCHES / "testbench.sch"
TESTBENCH_NETLIST = BENCHES / "testbench.spice"
SCHEMATIC_NETLIST = ROOT / "build" / "netlist" / "residue_amp.spice"
COMMAND = "python -m insetcells.blocks.residue_amp.bench"
KIT = "ihp-sg13g2"

# PERIOD TIMING in ns, from the CLKA fall at the block's pin
PERIOD = 10.0
RESET = 5.0             # reset half period ahead of the warm-up period
EDGE = 0.05
SMP_FALL = 3.75
SAMPLE = 4.5            # hold, SMP low
CLKA_RISE = 5.0
CHANGE = 5.5            # inputs and code for the next period
RESET_RISE = 6.0        # RST and SMP rise, precharge closes
RESET_FALL = 9.5
PRECHARGE_OPEN = 9.7
STEP = 0.01

INPUT_MV = calibrate.INPUT_MV
CM_STEP_V = 0.05
LINEARITY_POINTS = 21
VCM_IN = 0.45
DEFAULT_CODE = 64
BITS = schematic.BITS
PORTS = [port.name for port in schematic.PORTS]
CAP_CORNERS = {"tt": "typ", "ff": "bcs", "ss": "wcs"}


class BenchError(RuntimeError):
    pass


# STIMULUS
def _check(periods):
    if not periods:
        raise ValueError("the stimulus needs at least one period")
    checked = []
    for index, entry in enumerate(periods):
        try:
            code, vin_mv, vcm_v = entry
        except (TypeError, ValueError):
            raise ValueError(f"period {index}: expected (code, vin_mv, vcm_v), got {entry!r}") from None
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** BITS:
            raise ValueError(f"period {index}: code {code!r} is not an integer from 0 to {2 ** BITS - 1}")
        if not (isinstance(vin_mv, (int, float)) and math.isfinite(vin_mv)
                and isinstance(vcm_v, (int, float)) and math.isfinite(vcm_v)):
            raise ValueError(f"period {index}: input {vin_mv!r} mV and common mode {vcm_v!r} V must be finite")
        checked.append((code, float(vin_mv), float(vcm_v)))
    return checked


def start(index):
    """CLKA fall of a period in ns; index 0 is the warm-up."""
    return RESET + PERIOD * index


def sample_time(index):
    """Sampling instant of measured period `index` (the warm-up comes before index 0)."""
    return start(index + 1) + SAMPLE


def stop_time(count):
    return start(count) + CLKA_RISE


def _ns(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}n"


def _volts(value):
    return f"{value:.9g}"


def _waveform(initial, changes, stop):
    """PWL points of a signal that starts at `initial` and ramps by EDGE at every change."""
    points = [(0.0, initial)]
    level = initial
    for time, value in changes:
        if time >= stop or value == level:
            continue
        points += [(time, level), (time + EDGE, value)]
        level = value
    return points


def _source(name, net, points):
    pairs = [f"{_ns(time)} {value}" for time, value in points]
    lines = [f"V{name} {net} 0 PWL("]
    for first in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[first:first + 6]))
    lines[-1] += ")"
    return "\n".join(lines)


def periods(entries, vdd="{vdd}"):
    """Stimulus file for the periods (code, vin_mv, vcm_v), behind one warm-up period.

    The warm-up repeats the first period. `vdd` is the high level of every logic source.
    """
    entries = _check(entries)
    full = [entries[0]] + entries
    count = len(full)
    stop = stop_time(count - 1)
    high, low = vdd, "0"

    # CLOCKS
    clka = _waveform(high, [change for index in range(count) for change in
                            ((start(index), low), (start(index) + CLKA_RISE, high))], stop)
    smp = _waveform(high, [change for index in range(count) for change in
                           ((start(index) + SMP_FALL, low), (start(index) + RESET_RISE, high))], stop)
    rst = _waveform(high, [change for index in range(count) for change in
                           ((start(index) + RESET_FALL - PERIOD, low), (start(index) + RESET_RISE, high))], stop)
    precharge = _waveform(high, [change for index in range(count) for change in
                                 ((start(index) + PRECHARGE_OPEN - PERIOD, low),
                                  (start(index) + RESET_RISE, high))], stop)

    # INPUTS AND CODE, changed while CLKA is high and the precharge switch is open
    def held(level):
        return _waveform(level(full[0]), [(start(index) + CHANGE - PERIOD, level(full[index]))
                                          for index in range(1, count)], stop)

    sources = [("CLKA", "CLKA", clka), ("SMP", "SMP", smp), ("RST", "RST", rst), ("PRE", "PRE", precharge),
               ("SRCP", "SRCP", held(lambda entry: _volts(entry[2] + entry[1] / 2000))),
               ("SRCN", "SRCN", held(lambda entry: _volts(entry[2] - entry[1] / 2000)))]
    for bit in range(BITS):
        sources.append((f"G{bit}", f"G{bit}", held(lambda entry, bit=bit: high if entry[0] >> bit & 1 else low)))

    lines = [f"* {count - 1} periods behind one warm-up, {_ns(stop)} in all"]
    lines += [_source(name, net, points) for name, net, points in sources]
    return "\n".join(lines) + "\n"


# DECK
def testbench_body(path=TESTBENCH_NETLIST):
    """Lines of the netlisted testbench between its comment line and .end."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no testbench netlist at {path}; run {COMMAND} netlist")
    lines = path.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    instance = [line.split() for line in body if line.lower().startswith("xdut ")]
    if len(instance) != 1 or instance[0][1:] != PORTS + ["residue_amp"]:
        raise BenchError(f"{path}: the xdut line does not connect {' '.join(PORTS)} in port order")
    if not any(line.strip() == ".include stimulus.spice" for line in body):
        raise BenchError(f"{path}: the testbench does not include stimulus.spice")
    return "\n".join(body)


def check_netlist(path):
    """Refuse a block netlist without a residue_amp subcircuit in the schematic's port order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no block netlist at {path}; give --netlist or build the schematic")
    joined = re.sub(r"\n\+", " ", path.read_text())
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == schematic.NAME:
            ports = [word.upper() for word in words[2:] if "=" not in word]
            if ports != PORTS:
                raise BenchError(f"{path}: residue_amp has ports {' '.join(ports)}, not {' '.join(PORTS)}")
            return path
    raise BenchError(f"{path} holds no .subckt {schematic.NAME}")


def header(corner, vdd=1.2):
    """Corner header of the same form as the one signoff writes."""
    match = re.fullmatch(r"(tt|ff|ss)_(-?\d+)", corner or "")
    if not match:
        raise ValueError(f"corner {corner!r} is not tt, ff or ss with a temperature, e.g. tt_27")
    process, temp = match.groups()
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f"* {corner}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_{CAP_CORNERS[process]}",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1 ",
        f".temp {temp}",
        f".param vdd={vdd:g}",
    ]) + "\n"


def deck(title, header_path, netlist_path, body, count):
    lines = [title, f".include {header_path}", f".include {netlist_path}", "", body, "",
             f".tran {_ns(STEP)} {_ns(stop_time(count))}", "", ".control", "set num_threads=1", "run"]
    for index in range(count):
        at = _ns(sample_time(index))
        lines.append(f"meas tran outp_{index} find v(outp) at={at}")
        lines.append(f"meas tran outn_{index} find v(outn) at={at}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# LOG
def names(count):
    return [f"{side}_{index}" for index in range(count) for side in ("outp", "outn")]


def read_log(text, expected):
    """Values of the expected `name = value` lines; anything missing, garbled or not finite raises."""
    for line in text.splitlines():
        stripped = line.strip().lower()
        if stripped.startswith(("error", "fatal")) or "aborted" in stripped or "timestep too small" in stripped:
            raise BenchError(f"ngspice reported: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match.group(1) not in expected:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"cannot read {name} from {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite ({word})")
        if name in found and found[name] != value:
            raise BenchError(f"{name} is printed twice with different values")
        found[name] = value
    missing = [name for name in expected if name not in found]
    if missing:
        raise BenchError(f"the log has no line for {', '.join(missing[:4])}"
                         + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return found


# RUNS
@dataclass
class Setup:
    netlist: pathlib.Path
    folder: pathlib.Path
    corner: str = "tt_27"
    header: pathlib.Path | None = None      # signoff's own, or one is written from the corner
    vdd: float = 1.2
    vcm_in: float = VCM_IN
    testbench: pathlib.Path = TESTBENCH_NETLIST
    runs: list = field(default_factory=list)

    @classmethod
    def from_environment(cls, netlist=None, corner=None, folder=None):
        environment = os.environ
        netlist = netlist or environment.get("SIGNOFF_NETLIST") or SCHEMATIC_NETLIST
        corner = corner or environment.get("SIGNOFF_CORNER") or "tt_27"
        folder = folder or environment.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="residue_amp_bench_")
        header = environment.get("SIGNOFF_HEADER") or None
        return cls(netlist=pathlib.Path(netlist), folder=pathlib.Path(folder), corner=corner,
                   header=pathlib.Path(header) if header else None,
                   vdd=float(environment.get("SIGNOFF_VDD", "1.2")),
                   vcm_in=float(environment.get("SIGNOFF_VCM_IN") or environment.get("SIGNOFF_vcm_in") or VCM_IN))


def _spiceinit():
    path = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise BenchError(f"the kit's .spiceinit is missing: {path}")
    return path


def ngspice(folder, deck_name="bench.sp", log_name="bench.log"):
    """Run one deck in batch mode with one thread; returns stdout and stderr together."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    folder = pathlib.Path(folder)
    shutil.copy(_spiceinit(), folder / ".spiceinit")
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=KIT)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True,
                            env=environment)
    text = result.stdout + result.stderr
    (folder / log_name).write_text(text)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}; see {folder / log_name}")
    return text


def simulate(setup, entries, tag):
    """Differential and common-mode output in mV of every period after the warm-up."""
    entries = _check(entries)
    check_netlist(setup.netlist)
    setup.runs.append(tag)
    folder = setup.folder / f"{tag}_{len(setup.runs)}"
    folder.mkdir(parents=True, exist_ok=True)
    header_path = setup.header
    if header_path is None:
        header_path = folder / "header.spice"
        header_path.write_text(header(setup.corner, setup.vdd))
    (folder / "stimulus.spice").write_text(periods(entries))
    title = f"residue_amp {tag} bench, {len(entries)} periods at {setup.corner}"
    (folder / "bench.sp").write_text(deck(title, pathlib.Path(header_path).resolve(), setup.netlist.resolve(),
                                          testbench_body(setup.testbench), len(entries)))
    values = read_log(ngspice(folder), names(len(entries)))
    outputs = []
    for index in range(len(entries)):
        positive, negative = values[f"outp_{index}"], values[f"outn_{index}"]
        outputs.append((1000 * (positive - negative), 500 * (positive + negative)))
    return outputs


def measure(codes, setup):
    """{code: (vout_pos_mv, vout_neg_mv)} at +12.5 mV and -12.5 mV, all codes in one transient."""
    entries = [(code, sign * INPUT_MV, setup.vcm_in) for code in codes for sign in (1, -1)]
    outputs = simulate(setup, entries, "gain")
    return {code: (outputs[2 * index][0], outputs[2 * index + 1][0]) for index, code in enumerate(codes)}


# FIGURES
def inl(inputs_mv, outputs_mv):
    """Least-squares line of the outputs and the largest deviation from it, all in mV."""
    count = len(inputs_mv)
    if count < 3 or count != len(outputs_mv):
        raise ValueError(f"{count} inputs and {len(outputs_mv)} outputs; need at least three pairs")
    if not all(math.isfinite(value) for value in list(inputs_mv) + list(outputs_mv)):
        raise ValueError("an input or output is not finite")
    mean_x = sum(inputs_mv) / count
    mean_y = sum(outputs_mv) / count
    spread = sum((x - mean_x) ** 2 for x in inputs_mv)
    if spread == 0:
        raise ValueError("the inputs are all equal")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(inputs_mv, outputs_mv)) / spread
    offset = mean_y - slope * mean_x
    deviations = [y - (slope * x + offset) for x, y in zip(inputs_mv, outputs_mv)]
    worst = max(range(count), key=lambda index: (abs(deviations[index]), -index))
    return {"inl_mv": abs(deviations[worst]), "inl_signed_mv": deviations[worst],
            "inl_at_mv": inputs_mv[worst], "fit_gain": slope, "fit_offset_mv": offset}


def shift(vocm_mv, vocm_low_mv, vocm_high_mv):
    """Largest common-mode change from the nominal input common mode, in mV."""
    if not all(math.isfinite(value) for value in (vocm_mv, vocm_low_mv, vocm_high_mv)):
        raise ValueError("an output common mode is not finite")
    low, high = vocm_low_mv - vocm_mv, vocm_high_mv - vocm_mv
    return {"shift_mv": max(abs(low), abs(high)), "shift_low_mv": low, "shift_high_mv": high,
            "vocm_mv": vocm_mv}


def linearity(setup, code, points=LINEARITY_POINTS):
    inputs = [-INPUT_MV + 2 * INPUT_MV * index / (points - 1) for index in range(points)]
    outputs = simulate(setup, [(code, vin, setup.vcm_in) for vin in inputs], "linearity")
    return {"code": code, **inl(inputs, [differential for differential, _ in outputs])}


def cm(setup, code):
    levels = (setup.vcm_in, setup.vcm_in - CM_STEP_V, setup.vcm_in + CM_STEP_V)
    outputs = simulate(setup, [(code, 0.0, level) for level in levels], "cm")
    return {"code": code, **shift(*(common for _, common in outputs)),
            "vod_mv": outputs[0][0]}


# CALIBRATED CODE
def predicted_code(corner, path=schematic.PARAMETERS):
    """Code the sizing predicts for the corner, with a note when it falls back to the default."""
    path = pathlib.Path(path)
    if not path.is_file():
        return DEFAULT_CODE, f"note: no parameter set at {path}, calibration starts from code {DEFAULT_CODE}"
    try:
        table = json.loads(path.read_text()).get("predicted_code")
    except (json.JSONDecodeError, AttributeError) as error:
        raise ValueError(f"{path} is not a JSON table: {error}") from None
    if table is None or corner not in table:
        return DEFAULT_CODE, (f"note: the parameter set has no predicted code for {corner}, "
                              f"calibration starts from code {DEFAULT_CODE}")
    code = table[corner]
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** BITS:
        raise ValueError(f"{path}: predicted code {code!r} for {corner} is not an integer from 0 to {2 ** BITS - 1}")
    return code, None


def calibrated(setup, out=print):
    """Calibration of the block at the setup's corner, printing the fallback note if any."""
    predicted, note = predicted_code(setup.corner)
    if note:
        out(note)
    return calibrate.search(lambda codes: measure(codes, setup), predicted)


# TESTBENCH NETLIST
def netlist_testbench(schematic_path=TESTBENCH, output=TESTBENCH_NETLIST):
    """Netlist the xschem testbench to a deck body whose first line names this command."""
    if shutil.which("xschem") is None:
        raise BenchError("xschem is not on PATH")
    home = pathlib.Path(os.environ.get("HOME", "/tmp"))
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="residue_amp_tb_") as scratch:
        scratch = pathlib.Path(scratch)

        # The block's symbol is written from its ports as a primitive, so xschem writes the
        # xdut line and does not descend into the block, whose netlist the deck includes.
        symbol = xschem.symbol(schematic.NAME, schematic.PORTS)
        (scratch / "symbols").mkdir()
        (scratch / "symbols" / "residue_amp.sym").write_text(symbol.replace("type=subcircuit", "type=primitive", 1))

        environment = dict(os.environ, PDK=KIT, XSCHEM_USER_LIBRARY_PATH=str(scratch / "symbols"))
        environment.setdefault("PDK_ROOT", "/opt/pdk")
        command = ["xschem", "-n", "-s", "-q", "-x", "-l", str(scratch / "xschem.log"),
                   "--rcfile", str(xschem.rcfile()), "--tcl", "set undo_type memory",
                   "-o", str(scratch), str(pathlib.Path(schematic_path).resolve())]
        result = subprocess.run(command, capture_output=True, text=True, env=environment)
        written = scratch / (pathlib.Path(schematic_path).stem + ".spice")
        log = (scratch / "xschem.log").read_text() if (scratch / "xschem.log").is_file() else ""
        problems = [line for line in log.splitlines() if line.lower().startswith(("error", "warning", "tcl_appinit"))]
        if result.returncode != 0 or not written.is_file() or problems:
            raise BenchError(f"xschem did not netlist {schematic_path} cleanly (exit {result.returncode}): "
                             + "; ".join(problems or [result.stderr.strip()[-400:]]))
        lines = written.read_text().splitlines()

    lines[0] = f"* Generated by {COMMAND} netlist from testbench.sch. Edit the schematic, not this file."
    output = pathlib.Path(output)
    output.write_text("\n".join(lines) + "\n")
    testbench_body(output)
    return output


# COMMAND LINE
def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Residue amplifier benches on ngspice.")
    parser.add_argument("bench", choices=("linearity", "cm", "netlist"))
    parser.add_argument("--netlist", help="block netlist (default: SIGNOFF_NETLIST or build/netlist/residue_amp.spice)")
    parser.add_argument("--corner", help="corner such as tt_27 (default: SIGNOFF_CORNER or tt_27)")
    parser.add_argument("--code", type=int, help="gain code; without it the block is calibrated first")
    parser.add_argument("--dir", help="run folder (default: SIGNOFF_DIR or a new temporary folder)")
    args = parser.parse_args(argv)

    try:
        if args.bench == "netlist":
            print(f"wrote {netlist_testbench()}")
            return 0
        setup = Setup.from_environment(args.netlist, args.corner, args.dir)
        if args.code is None:
            result = calibrated(setup)
            code = result.code
            if not result.bracketed:
                print(f"note: no code brackets gain {calibrate.TARGET}, the bench runs at end code {code}")
            print(f"cal_gain = {result.gain:.4f}")
        else:
            code = args.code
        figures = linearity(setup, code) if args.bench == "linearity" else cm(setup, code)
    except (BenchError, calibrate.CalibrationError, ValueError, OSError) as error:
        print(f"residue_amp {args.bench}: {error}", file=sys.stderr)
        return 1
    _print(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
