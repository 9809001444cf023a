import argparse
import bisect
import fcntl
import hashlib
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field, replace

from insetcells import calibrate
from insetcells.blocks.residue_amp import schematic
from insetcells.views import xschem

ROOT = pathlib.Path(__file__).resolve().parents[3]
BENCHES = ROOT / "benches" / "residue_amp"
TESTBENCH = BENCHES / "testbench.sch"
TESTBENCH_NETLIST = BENCHES / "testbench.spice"
SCHEMATIC_NETLIST = ROOT / "build" / "netlist" / "residue_amp.spice"
CALIBRATIONS = ROOT / "build" / "calibration"
PARAMETERS = schematic.PARAMETERS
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

# The default step control lets the outputs drift by millivolts once the step may grow, and a
# fixed 10 ps step spends most points on quiet phases yet misses the common mode by 0.2 mV at
# tt_27. A tight charge tolerance with a 50 ps ceiling put the points at the edges and read
# every output within 0.01 mV of a 2.5 ps run, 1.5 times faster.
LARGEST_STEP = 0.05
OPTIONS = ".option chgtol=1e-17 trtol=1"

INPUT_MV = calibrate.INPUT_MV
CM_STEP_V = 0.05
LINEARITY_POINTS = 21
VCM_IN = 0.45
BITS = schematic.BITS
PORTS = [port.name for port in schematic.PORTS]
CAP_CORNERS = {"tt": "typ", "ff": "bcs", "ss": "wcs"}

# NETLIST KINDS and the parameter-set table of the code the sizing predicts for each
SCHEMATIC = "schematic"
EXTRACTED = "extracted"
PREDICTIONS = {SCHEMATIC: "predicted_code", EXTRACTED: "predicted_code_extracted"}

# TIMING AND ENERGY
CROSSING = EDGE / 2     # 50 % point of a source edge
BAND_MV = 0.39          # half a fine-stage LSB
FINAL = 10.0            # reference value this long after the CLKA crossing
WINDOW = 12.0           # written after the crossing
SETTLED_BEFORE_END = 2.0
ENERGY_INPUTS_MV = (-INPUT_MV, 0.0, INPUT_MV)
WAVEFORM = "waveform.txt"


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


def periods(entries, vdd="{vdd}", stop=None, hold=False):
    """Stimulus file for the periods (code, vin_mv, vcm_v), behind one warm-up period.

    The warm-up repeats the first period. `vdd` is the high level of every logic source. The
    stimulus ends at `stop` (default: as the last hold ends). With `hold`, the last period keeps
    CLKA and RST low, SMP high and the precharge switch open from its CLKA fall to the end.
    """
    entries = _check(entries)
    full = [entries[0]] + entries
    count = len(full)
    stop = stop_time(count - 1) if stop is None else stop
    high, low = vdd, "0"

    # CLOCKS
    # Edges of the period after the last one are listed too, so a stimulus that runs on to
    # the next CLKA fall resets the outputs and opens the precharge switch as usual.
    def edges(first, second):
        return [change for index in range(count + 1) for change in
                ((start(index) + first[0], first[1]), (start(index) + second[0], second[1]))
                if not (hold and change[0] > start(count - 1))]

    clka = _waveform(high, edges((0.0, low), (CLKA_RISE, high)), stop)
    smp = _waveform(high, edges((SMP_FALL, low), (RESET_RISE, high)), stop)
    rst = _waveform(high, edges((RESET_FALL - PERIOD, low), (RESET_RISE, high)), stop)
    precharge = _waveform(high, edges((PRECHARGE_OPEN - PERIOD, low), (RESET_RISE, high)), stop)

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


def _block(path):
    """Words of each line inside the residue_amp subcircuit, whose ports must be the schematic's."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no block netlist at {path}; give --netlist or build the schematic")
    joined = re.sub(r"\n\+", " ", path.read_text())
    inside = None
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if inside is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == schematic.NAME:
                ports = [word.upper() for word in words[2:] if "=" not in word]
                if ports != PORTS:
                    raise BenchError(f"{path}: residue_amp has ports {' '.join(ports)}, not {' '.join(PORTS)}")
                inside = []
        elif keyword == ".ends":
            return inside
        else:
            inside.append(words)
    if inside is None:
        raise BenchError(f"{path} holds no .subckt {schematic.NAME}")
    raise BenchError(f"{path}: .subckt {schematic.NAME} has no .ends")


def check_netlist(path):
    """Refuse a block netlist without a residue_amp subcircuit in the schematic's port order."""
    _block(path)
    return pathlib.Path(path)


def netlist_kind(path):
    """SCHEMATIC or EXTRACTED, from the MOS lines, capacitors and comments of the block.

    Magic writes drain and source areas on every MOS line and a capacitor on nearly every net,
    while the schematic writes no area and no capacitor but the stand-ins' ideal ones. A netlist
    that fits neither is refused rather than guessed, and so is one whose comments say it was
    extracted but whose lines do not.
    """
    mos = drawn = capacitors = 0
    for words in _block(path):
        if words[0][0] in "cC":
            capacitors += 1
        model = [word for word in words[1:] if "=" not in word][-1:]
        if words[0][0] in "xXmM" and model and re.fullmatch(r"sg13_(lv|hv)_[np]mos", model[0].lower()):
            mos += 1
            drawn += any(word.lower().startswith(("ad=", "as=")) for word in words)
    claimed = any(re.match(r"\*.*\bextracted by\b", line.strip(), re.IGNORECASE)
                  for line in pathlib.Path(path).read_text().splitlines())

    if mos == 0:
        raise BenchError(f"{path}: residue_amp holds no sg13 MOS line, so it is neither schematic nor extraction")
    if 0 < drawn < mos:
        raise BenchError(f"{path}: {drawn} of {mos} MOS lines carry drain and source areas, so the netlist is "
                         f"neither the schematic nor an extraction")
    if drawn == 0 and capacitors > mos:
        raise BenchError(f"{path}: {capacitors} capacitors for {mos} MOS lines without drain and source areas, so "
                         f"the netlist is neither the schematic nor an extraction")
    if drawn == mos and capacitors == 0:
        raise BenchError(f"{path}: every MOS line carries drain and source areas but there is no wiring "
                         f"capacitor, so the netlist is neither the schematic nor an extraction")
    if drawn == 0 and claimed:
        raise BenchError(f"{path}: a comment says the netlist was extracted, but no MOS line carries drain and "
                         f"source areas")
    return EXTRACTED if drawn else SCHEMATIC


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


def check_supply(body):
    """Refuse a testbench whose VDD net reaches anything but the block and the VVDD source."""
    joined = re.sub(r"\n\+", " ", body)
    sources = 0
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")) or words[0].lower() == "xdut":
            continue
        if words[0].lower() == "vvdd":
            if [word.upper() for word in words[1:3]] != ["VDD", "0"]:
                raise BenchError(f"VVDD does not drive VDD against ground: {line.strip()}")
            sources += 1
        elif "VDD" in (word.upper() for word in words[1:]):
            raise BenchError(f"{words[0]} is on the VDD net, so the supply energy would count it")
    if sources != 1:
        raise BenchError(f"the testbench has {sources} VVDD sources, not one")
    return body


def control_deck(title, includes, body, stop, commands):
    """Deck that runs one transient to `stop` ns on one thread, then the control commands."""
    lines = [title, *(f".include {path}" for path in includes), "", body, "",
             f".tran {_ns(STEP)} {_ns(stop)} 0 {_ns(LARGEST_STEP)}", OPTIONS, "",
             ".control", "set num_threads=1", "run",
             *commands, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck(title, header_path, netlist_path, body, count):
    commands = []
    for index in range(count):
        at = _ns(sample_time(index))
        commands.append(f"meas tran outp_{index} find v(outp) at={at}")
        commands.append(f"meas tran outn_{index} find v(outn) at={at}")
    return control_deck(title, [header_path, netlist_path], body, stop_time(count), commands)


def waveform_commands(name=WAVEFORM):
    """Output waveforms resampled at the transient step, one time column and a header line."""
    return ["linearize v(outp) v(outn)", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name} v(outp) v(outn)"]


def charge_measures(windows):
    """Integral of i(VVDD) over each window (begin, end) in ns, as q_0, q_1 and so on."""
    return [f"meas tran q_{index} integ i(vvdd) from={_ns(begin)} to={_ns(end)}"
            for index, (begin, end) in enumerate(windows)]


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


def supply_energies(text, windows, vdd):
    """Energy in pJ that the VDD source delivers over each window (begin, end) in ns."""
    values = read_log(text, [f"q_{index}" for index in range(len(windows))])

    # ngspice clips an integral at the end of the transient without a word and prints nan
    # for a start beyond it, so the limits it prints are held to the windows asked for.
    for index, (begin, end) in enumerate(windows):
        pattern = rf"^\s*q_{index}\s*=\s*\S+\s+from=\s*(\S+)\s+to=\s*(\S+)\s*$"
        match = re.search(pattern, text, re.MULTILINE)
        try:
            limits = [float(word) * 1e9 for word in match.groups()] if match else None
        except ValueError:
            limits = None
        if limits is None or not (abs(limits[0] - begin) < 1e-3 and abs(limits[1] - end) < 1e-3):
            raise BenchError(f"q_{index} is not integrated from {begin:g} to {end:g} ns"
                             + (f" but from {limits[0]:g} to {limits[1]:g} ns" if limits else ""))

    # i(VVDD) flows into the positive node of the source, so the delivered charge is -q
    return [-vdd * values[f"q_{index}"] * 1e12 for index in range(len(windows))]


def read_outputs(path):
    """(ns, OUTP mV, OUTN mV) rows from a wrdata file of v(outp) and v(outn)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no waveform at {path}")
    lines = path.read_text().rstrip().splitlines()
    if not lines or [word.lower() for word in lines[0].split()] != ["time", "v(outp)", "v(outn)"]:
        raise BenchError(f"{path}: the first line is not the header time v(outp) v(outn)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            time, positive, negative = (float(word) for word in line.split())
        except ValueError:
            raise BenchError(f"{path} line {number}: cannot read {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in (time, positive, negative)):
            raise BenchError(f"{path} line {number}: a value is not finite")
        if rows and time * 1e9 <= rows[-1][0]:
            raise BenchError(f"{path} line {number}: time does not increase")
        rows.append((time * 1e9, 1000 * positive, 1000 * negative))
    if len(rows) < 2:
        raise BenchError(f"{path} holds fewer than two samples")
    return rows


def read_waveform(path):
    """(ns, differential mV) pairs from a wrdata file of v(outp) and v(outn)."""
    return [(time, positive - negative) for time, positive, negative in read_outputs(path)]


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
    parameters: pathlib.Path | None = None      # predicted codes, the committed set by default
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


def _run_folder(setup, tag):
    """New run folder for the tag and the corner header that its deck includes."""
    setup.runs.append(tag)
    folder = setup.folder / f"{tag}_{len(setup.runs)}"
    folder.mkdir(parents=True, exist_ok=True)
    header_path = setup.header
    if header_path is None:
        header_path = folder / "header.spice"
        header_path.write_text(header(setup.corner, setup.vdd))
    return folder, pathlib.Path(header_path).resolve()


def simulate(setup, entries, tag):
    """Differential and common-mode output in mV of every period after the warm-up."""
    entries = _check(entries)
    check_netlist(setup.netlist)
    folder, header_path = _run_folder(setup, tag)
    (folder / "stimulus.spice").write_text(periods(entries))
    title = f"residue_amp {tag} bench, {len(entries)} periods at {setup.corner}"
    (folder / "bench.sp").write_text(deck(title, header_path, setup.netlist.resolve(),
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


def value_at(samples, time):
    """Linear interpolation; a time outside the waveform raises instead of holding an end value."""
    first, last = samples[0][0], samples[-1][0]
    if not first <= time <= last:
        raise BenchError(f"{time:.3f} ns is outside the waveform, which covers {first:.3f} to {last:.3f} ns")
    index = bisect.bisect_left([sample[0] for sample in samples], time)
    if samples[index][0] == time:
        return samples[index][1]
    (t1, v1), (t2, v2) = samples[index - 1], samples[index]
    return v1 + (v2 - v1) * (time - t1) / (t2 - t1)


def settling(samples, crossing, band_mv=BAND_MV, final=FINAL, window=WINDOW):
    """Time in ns from the crossing until the output stays within band_mv of its value `final` ns later.

    The scan runs backwards from the end of the waveform, so an excursion after a quiet
    stretch sets the time.
    """
    first, last = samples[0][0], samples[-1][0]
    if first > crossing or last < crossing + window - STEP / 2:
        raise BenchError(f"the waveform covers {first:.3f} to {last:.3f} ns, "
                         f"not {crossing:.3f} to {crossing + window:.3f} ns")
    reference = value_at(samples, crossing + final)

    outside = None
    for index in range(len(samples) - 1, -1, -1):
        time, value = samples[index]
        if time < crossing:
            break
        if abs(value - reference) > band_mv:
            outside = index
            break
    if outside is None:
        raise BenchError(f"the output stays within {band_mv} mV of {reference:.3f} mV from the CLKA fall, "
                         f"so there is no amplification to time")
    if outside == len(samples) - 1:
        raise BenchError(f"the output is {samples[-1][1] - reference:+.3f} mV from its value "
                         f"{final:g} ns after the CLKA fall at the end of the waveform")

    # band crossing between the last sample outside and the first inside
    (t1, v1), (t2, v2) = samples[outside], samples[outside + 1]
    level = reference + math.copysign(band_mv, v1 - reference)
    settled = t1 + (level - v1) * (t2 - t1) / (v2 - v1)
    if settled > last - SETTLED_BEFORE_END:
        raise BenchError(f"the output settles {settled - crossing:.3f} ns after the CLKA fall, less than "
                         f"{SETTLED_BEFORE_END:g} ns before the end of the waveform at {last - crossing:.3f} ns")
    return {"t_amp_ns": settled - crossing, "final_mv": reference}


def energy_figures(energies_pj):
    """Largest supply energy of the periods at -12.5, 0 and +12.5 mV, all in pJ."""
    if len(energies_pj) != len(ENERGY_INPUTS_MV):
        raise ValueError(f"{len(energies_pj)} energies, expected {len(ENERGY_INPUTS_MV)}")
    for value in energies_pj:
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"a period's supply energy is {value} pJ; the supply must deliver energy")
    worst = max(range(len(energies_pj)), key=lambda index: (energies_pj[index], -index))
    negative, zero, positive = energies_pj
    return {"e_amp_pj": energies_pj[worst], "e_neg_pj": negative, "e_zero_pj": zero, "e_pos_pj": positive,
            "e_amp_at_mv": ENERGY_INPUTS_MV[worst]}


def linearity(setup, code, points=LINEARITY_POINTS):
    inputs = [-INPUT_MV + 2 * INPUT_MV * index / (points - 1) for index in range(points)]
    outputs = simulate(setup, [(code, vin, setup.vcm_in) for vin in inputs], "linearity")
    return {"code": code, **inl(inputs, [differential for differential, _ in outputs])}


def cm(setup, code):
    levels = (setup.vcm_in, setup.vcm_in - CM_STEP_V, setup.vcm_in + CM_STEP_V)
    outputs = simulate(setup, [(code, 0.0, level) for level in levels], "cm")
    return {"code": code, **shift(*(common for _, common in outputs)),
            "vod_mv": outputs[0][0]}


def timing(setup, code):
    """One amplification at +12.5 mV, held with CLKA and RST low and SMP high to the end."""
    entries = _check([(code, INPUT_MV, setup.vcm_in)])
    check_netlist(setup.netlist)
    body = testbench_body(setup.testbench)
    folder, header_path = _run_folder(setup, "timing")
    crossing = start(1) + CROSSING
    stop = start(1) + EDGE + WINDOW
    (folder / "stimulus.spice").write_text(periods(entries, stop=stop, hold=True))
    title = f"residue_amp timing bench, one held amplification at {setup.corner}"
    (folder / "bench.sp").write_text(control_deck(title, [header_path, setup.netlist.resolve()], body, stop,
                                                  waveform_commands()))

    # A waveform left by an earlier run in the same folder must not be read.
    (folder / WAVEFORM).unlink(missing_ok=True)
    read_log(ngspice(folder), [])
    return {"code": code, **settling(read_waveform(folder / WAVEFORM), crossing)}


def energy(setup, code):
    """Supply energy of one period at each energy input, from its CLKA fall to the next."""
    entries = _check([(code, vin, setup.vcm_in) for vin in ENERGY_INPUTS_MV])
    check_netlist(setup.netlist)
    body = check_supply(testbench_body(setup.testbench))
    folder, header_path = _run_folder(setup, "energy")
    count = len(entries)
    stop = start(count + 1)
    windows = [(start(index + 1), start(index + 2)) for index in range(count)]
    (folder / "stimulus.spice").write_text(periods(entries, stop=stop))
    title = f"residue_amp energy bench, {count} periods at {setup.corner}"
    (folder / "bench.sp").write_text(control_deck(title, [header_path, setup.netlist.resolve()], body, stop,
                                                  charge_measures(windows)))
    return {"code": code, **energy_figures(supply_energies(ngspice(folder), windows, setup.vdd))}


# CALIBRATED CODE
def predicted_codes(corner, path=None):
    """{kind: code} that the sizing predicts for the corner on the schematic and on the extraction."""
    path = pathlib.Path(path or PARAMETERS)
    if not path.is_file():
        raise ValueError(f"no parameter set at {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    codes = {}
    for kind, key in PREDICTIONS.items():
        table = data.get(key) if isinstance(data, dict) else None
        if not isinstance(table, dict) or corner not in table:
            raise ValueError(f"{path} has no {key} for {corner}; run make sizing")
        code = table[corner]
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** BITS:
            raise ValueError(f"{path}: {key} {code!r} for {corner} is not an integer from 0 to {2 ** BITS - 1}")
        codes[kind] = code
    return codes


def without_mismatch(text):
    """Corner header with each of the kit's mismatch sections replaced by its typical one."""
    return re.sub(r"(?im)^([ \t]*\.lib[ \t]+\S+[ \t]+\S+?)_mismatch[ \t]*$", r"\1", text)


def nominal(setup):
    """The setup of the same corner without mismatch, whose calibration the samples share."""
    if setup.header is None:
        return setup
    text = pathlib.Path(setup.header).read_text()
    plain = without_mismatch(text)
    if plain == text:
        return setup
    setup.folder.mkdir(parents=True, exist_ok=True)
    path = setup.folder / "header_nominal.spice"
    path.write_text(plain)
    return replace(setup, header=path)


def calibration_file(setup):
    """Where the calibration of this netlist, header, testbench and code is kept for the other
    benches of the same corner and sample."""
    # signoff writes each bench's own copy of the netlist under a comment that names the bench,
    # so comments are left out of the digest.
    def content(text):
        return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]

    # signoff gives every sample its own seed, which changes nothing without the mismatch
    # sections, so a header without them is kept under the same digest whatever its seed.
    header_lines = content(pathlib.Path(setup.header).read_text() if setup.header else header(setup.corner, setup.vdd))
    if not any(re.search(r"_mismatch\s*$", line, re.IGNORECASE) for line in header_lines):
        header_lines = [line for line in header_lines if not re.fullmatch(r"\s*\.option\s+seed=\S+\s*", line,
                                                                          re.IGNORECASE)]

    digest = hashlib.sha256()
    for part in ("\n".join(content(pathlib.Path(setup.netlist).read_text())).encode(),
                 "\n".join(header_lines).encode(),
                 "\n".join(content(pathlib.Path(setup.testbench).read_text())).encode(),
                 pathlib.Path(calibrate.__file__).read_bytes(), pathlib.Path(__file__).read_bytes(),
                 f"{setup.corner} {setup.vdd!r} {setup.vcm_in!r}".encode()):
        digest.update(hashlib.sha256(part).digest())
    return CALIBRATIONS / f"{setup.corner}_{digest.hexdigest()[:20]}.json"


def _stored(path):
    """A calibration read back from `path`, or None when it is missing or not whole."""
    try:
        data = json.loads(path.read_text())
        table = {int(code): (float(high), float(low)) for code, (high, low) in data["table"].items()}
        result = calibrate.Calibration(int(data["code"]), float(data["gain"]), float(data["error_signed_pct"]),
                                       int(data["calls"]), bool(data["bracketed"]), table)
    except (OSError, ValueError, KeyError, TypeError):
        return None
    if result.code not in table or not all(math.isfinite(value) for pair in table.values() for value in pair):
        return None
    return result


def calibrated(setup, out=print):
    """Calibration of the block at the setup's corner, from the code predicted for its kind of netlist.

    Every bench of a corner and sample needs the same calibration. The first takes a lock,
    calibrates and keeps the result in build/calibration under a digest of everything it depends
    on, and the others wait for the lock and read it.
    """
    kind = netlist_kind(setup.netlist)
    predicted = predicted_codes(setup.corner, setup.parameters)[kind]
    path = calibration_file(setup)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = _stored(path)
        if result is not None:
            out(f"note: {kind} netlist, calibration read from {path.name}")
            return result
        out(f"note: {kind} netlist, calibration starts from the predicted code {predicted}")
        result = calibrate.search(lambda codes: measure(codes, setup), predicted)
        partial = path.with_suffix(f".{os.getpid()}.tmp")
        partial.write_text(json.dumps({"code": result.code, "gain": result.gain,
                                       "error_signed_pct": result.error_signed_pct, "calls": result.calls,
                                       "bracketed": result.bracketed,
                                       "table": {str(code): list(pair) for code, pair in result.table.items()}}))
        partial.replace(path)
    return result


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


def code_for(setup, code=None, what="bench"):
    """`code`, or without one the calibrated code, whose gain is printed."""
    if code is not None:
        return code
    result = calibrated(setup)
    if not result.bracketed:
        print(f"note: no code brackets gain {calibrate.TARGET}, the {what} runs at end code {result.code}")
    print(f"cal_gain = {result.gain:.4f}")
    return result.code


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Residue amplifier benches on ngspice. The gain "
                                                               "bench is the gain calibration.")
    parser.add_argument("bench", choices=("gain", "linearity", "cm", "timing", "energy", "netlist"))
    parser.add_argument("--netlist", help="block netlist (default: SIGNOFF_NETLIST or build/netlist/residue_amp.spice)")
    parser.add_argument("--corner", help="corner such as tt_27 (default: SIGNOFF_CORNER or tt_27)")
    parser.add_argument("--code", type=int, help="gain code; without it the block is calibrated first "
                                                 "(gain always calibrates)")
    parser.add_argument("--dir", help="run folder (default: SIGNOFF_DIR or a new temporary folder)")
    args = parser.parse_args(argv)

    try:
        if args.bench == "netlist":
            print(f"wrote {netlist_testbench()}")
            return 0
        if args.bench == "gain" and args.code is not None:
            raise ValueError("the gain bench is the calibration, so it takes no --code")
        setup = Setup.from_environment(args.netlist, args.corner, args.dir)
        if args.bench == "gain":
            print(calibrate.report(calibrated(setup)))
            return 0
        code = code_for(setup, args.code)
        run = {"linearity": linearity, "cm": cm, "timing": timing, "energy": energy}[args.bench]
        figures = run(setup, code)
    except (BenchError, calibrate.CalibrationError, ValueError, OSError) as error:
        print(f"residue_amp {args.bench}: {error}", file=sys.stderr)
        return 1
    _print(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
