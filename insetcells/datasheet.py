import argparse
import ast
import concurrent.futures
import datetime
import importlib.util
import itertools
import math
import operator
import os
import pathlib
import re
import shlex
import shutil
import statistics
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field

import yaml

CACE_VERSION = "2.13.0"     # the datasheet format, the summary and the template wrapping follow it
CACE_FOLDER = pathlib.Path("cace")
BENCH_FOLDER = pathlib.Path("benches")
CONFIG = pathlib.Path("signoff/primitives.toml")
JOBS = 2                    # ngspice runs at once, each on one thread
CACE_TIMEOUT = 1800         # s for one datasheet
NGSPICE_TIMEOUT = 600       # s for one fallback run
VERSION_TIMEOUT = 120       # s for `cace --version`, which imports matplotlib

# KIT CORNER LIBRARIES
MODELS = ("ihp-sg13g2", "libs.tech", "ngspice", "models")
SPICEINIT = ("ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
PLACEHOLDER = re.compile(r"CACE\{([^}\s]+)\}")
EXPRESSION = re.compile(r"CACE\[([^\]]+)\]")
RESERVED = ("filename", "templates", "root", "simpath", "DUT_name", "netlist_source", "jobs", "N",
            "DUT_path", "PDK_ROOT", "PDK", "include_DUT", "random")

# UNITS
PREFIXES = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "\u00b5": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
BASES = ("A", "V", "s", "F", "Hz", "W", "m", "ohm", "\u03a9", "J")
DIMENSIONLESS = ("LSB",)    # CACE passes a unit it does not know through unscaled

# CACE SUMMARY
SUMMARY_HEADER = ["Parameter", "Tool", "Result", "Min Limit", "Min Value", "Typ Target", "Typ Value",
                  "Max Limit", "Max Value", "Status"]
STATUSES = {"Pass": "pass", "Fail": "fail", "Error": "error", "Skip": "skip", "Unknown": "unknown",
            "Cancel": "cancel"}
EMPTY = ("", "\u200b")


class DatasheetError(Exception):
    pass


def scale(unit):
    """SI factor of a unit as CACE reads it, for the units our datasheets use."""
    if unit in (None, ""):
        return 1.0
    if unit == "%":
        return 0.01
    if unit in DIMENSIONLESS:
        return 1.0
    power = 1
    if unit.endswith("\u00b2"):
        unit, power = unit[:-1], 2
    for prefix, factor in PREFIXES.items():
        if unit.startswith(prefix) and unit[len(prefix):] in BASES:
            return factor ** power
    raise DatasheetError(f"unit {unit!r} is not one CACE scales the way the datasheet does")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


# CORNERS
def read_toml(path, seen=()):
    path = pathlib.Path(path)
    if path in seen:
        raise DatasheetError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = read_toml(name, seen + (path,))
        for key, value in inner.items():
            if isinstance(value, list) and isinstance(data.get(key), list):
                data[key] = value + data[key]
            else:
                data.setdefault(key, value)
    return data


def read_corners(config):
    corners = read_toml(config).get("corner", [])
    if not corners:
        raise DatasheetError(f"{config} defines no [[corner]]")
    for corner in corners:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise DatasheetError(f"a corner of {config} has no {', '.join(missing)}")
    return corners


def choose_corners(corners, which):
    if which == "all":
        return list(corners)
    typical = [corner for corner in corners if corner["process"] == "tt" and corner["temp"] == 27]
    if len(typical) != 1:
        raise DatasheetError(f"expected one corner at tt and 27 C, found {len(typical)}")
    return typical


def corner_library(corners, pdk_root):
    models = pathlib.Path(pdk_root, *MODELS)
    lines = ["* sign-off corners for CACE and the ngspice fallback", ""]
    for corner in corners:
        process = corner["process"]
        res, cap, hbt = (corner.get(key, "typ") for key in ("res", "cap", "hbt"))
        params = " ".join(f"{key}={value}" for key, value in corner.get("params", {}).items())
        for mismatch in ("", "_mismatch"):
            name = corner["name"] + mismatch
            lines += [
                f".lib {name}",
                f".lib {models}/cornerMOSlv.lib mos_{process}{mismatch}",
                f".lib {models}/cornerMOShv.lib mos_{process}{mismatch}",
                f".lib {models}/cornerRES.lib res_{res}{mismatch}",
                f".lib {models}/cornerCAP.lib cap_{cap}{mismatch}",
                f".lib {models}/cornerHBT.lib hbt_{hbt}{mismatch}",
                f".lib {models}/cornerDIO.lib dio_{process}",
                f".include {models}/sg13g2_bondpad.lib",
                f".temp {corner['temp']}",
                f".param vdd={corner['vdd']}" + (f" {params}" if params else ""),
                f".endl {name}",
                "",
            ]
    return "\n".join(lines)


# TEMPLATES
def wrap_schematic(text):
    """An xschem testbench whose only element is a code block holding the template.

    xschem unescapes the attribute once for its braces and once more for the quoted value,
    so a backslash or a double quote is escaped twice and a brace once.
    """
    value = text.replace("\\", "\\\\").replace('"', '\\"')
    escaped = value.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")
    return ("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
            f'C {{devices/code_shown.sym}} 0 0 0 0 {{name=bench only_toplevel=false value="\n{escaped}"}}\n')


def netlisted(path):
    """The code block of a testbench netlist that xschem wrote."""
    text = pathlib.Path(path).read_text(errors="replace")
    start, end = "**** begin user architecture code\n", "\n**** end user architecture code"
    if start not in text or end not in text:
        raise DatasheetError(f"{pathlib.Path(path).name} holds no code block")
    return text.split(start, 1)[1].split(end, 1)[0]


def same_deck(first, second):
    """Equal up to blank lines, runs of spaces and SPICE continuation lines, which CACE joins."""
    def normal(text):
        return [" ".join(line.split()) for line in text.replace("\n+", " ").splitlines() if line.strip()]
    return normal(first) == normal(second)


def spice_lines(text):
    """Logical lines of a deck without its title, comments and continuation breaks."""
    lines = []
    for raw in text.splitlines()[1:]:
        line = re.split(r"\s\$\s|^\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(" ".join(line.split()))
    return lines


def circuit_lines(text):
    """The circuit of a deck: its lines before .control, less those CACE fills in and the
    model and netlist files, which sign-off and CACE supply."""
    circuit = []
    for line in spice_lines(text):
        if line.lower().startswith((".control", ".end")):
            break
        if PLACEHOLDER.search(line) or EXPRESSION.search(line):
            continue
        if line.lower().startswith((".include", ".inc ", ".lib")):
            continue
        circuit.append(line)
    return circuit


def template_cells(text):
    return re.findall(r"CACE\{root\}/netlist/pex/([\w.-]+)\.spice", text)


def check_circuit(template, deck):
    ours, theirs = circuit_lines(template), circuit_lines(deck)
    if ours == theirs:
        return None
    for index, (mine, other) in enumerate(itertools.zip_longest(ours, theirs, fillvalue="(nothing)")):
        if mine != other:
            return f"circuit line {index + 1} is {mine!r} in the template and {other!r} in the deck"
    return "circuits differ"


# CONDITIONS
def condition_values(spec):
    if "enumerate" in spec:
        return [str(value) for value in spec["enumerate"]]
    if spec.get("step") == "linear":
        first, last = float(spec["minimum"]), float(spec["maximum"])
        step = float(spec.get("stepsize", 1))
        count = int(round((last - first) / step)) + 1
        values = [first + index * step for index in range(count)]
        return [str(int(value)) if value.is_integer() else str(value) for value in values]
    if "step" in spec:
        raise DatasheetError(f"step {spec['step']!r} is not supported by the ngspice fallback")
    return [str(spec[key]) for key in ("minimum", "typical", "maximum") if key in spec]


def condition_sets(datasheet, parameter, template):
    names = [name for name in dict.fromkeys(PLACEHOLDER.findall(template)) if name not in RESERVED]
    defaults = datasheet.get("default_conditions", {})
    local = parameter.get("conditions", {})
    conditions = {}
    for name in names:
        spec = local.get(name) or defaults.get(name)
        if spec is None:
            raise DatasheetError(f"condition {name} of the template has no values")
        conditions[name] = condition_values(spec)
    return conditions


# STAGING
@dataclass
class Primitive:
    name: str
    folder: pathlib.Path
    datasheet: dict
    templates: dict                             # stem -> text
    cells: list
    decks: dict = field(default_factory=dict)   # parameter -> (path, text) of its sign-off deck
    dropped: dict = field(default_factory=dict)  # parameter -> reason


def load_primitive(folder):
    folder = pathlib.Path(folder)
    path = folder / f"{folder.name}.yaml"
    try:
        datasheet = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if not isinstance(datasheet, dict) or not isinstance(datasheet.get("parameters"), dict):
        raise DatasheetError(f"{path} has no parameters")
    if not isinstance(datasheet.get("name"), str):
        raise DatasheetError(f"{path} has no name")

    templates, results = {}, set()
    for key, parameter in datasheet["parameters"].items():
        for result, spec in parameter.get("spec", {}).items():
            if result in results:
                raise DatasheetError(f"{path}: result {result} appears twice")
            results.add(result)

            # CACE's summary is a markdown table, which a bar would split
            if "|" in str(spec.get("display", "")) + str(parameter.get("display", "")):
                raise DatasheetError(f"{path}: the display of {result} holds a bar")
        tool = parameter.get("tool")
        if isinstance(tool, dict) and "ngspice" in tool:
            source = pathlib.Path(tool["ngspice"]["template"])
            if source.suffix != ".spice":
                raise DatasheetError(f"{path}: template of {key} must be a .spice file")
            try:
                templates[source.stem] = (folder / "templates" / source).read_text()
            except OSError as error:
                raise DatasheetError(f"{path}: {error}") from None

            # In the netlist that xschem writes for CACE the first line is no longer the title
            if not templates[source.stem].startswith("*"):
                raise DatasheetError(f"{path}: the first line of {source} must be a comment")
            missing = set(parameter["spec"]) - set(tool["ngspice"].get("variables", []))
            missing -= set(tool["ngspice"].get("script_variables") or [])
            if missing:
                raise DatasheetError(f"{path}: {key} writes no {', '.join(sorted(missing))}")

    cells = [datasheet["name"]]
    for text in templates.values():
        cells += [cell for cell in template_cells(text) if cell not in cells]
    primitive = Primitive(folder.name, folder, datasheet, templates, cells)

    # A template that stands for a sign-off deck names it, and must keep its circuit
    for key, parameter in datasheet["parameters"].items():
        if "deck" in parameter:
            try:
                primitive.decks[key] = (parameter["deck"], pathlib.Path(parameter["deck"]).read_text())
            except OSError as error:
                raise DatasheetError(f"{path}: deck of {key}: {error}") from None
    return primitive


def staged_datasheet(primitive, corners):
    datasheet = yaml.safe_load(yaml.safe_dump(primitive.datasheet))
    names = [corner["name"] for corner in corners]
    datasheet["paths"] = {"root": ".", "schematic": "xschem", "layout": "gds", "netlist": "netlist",
                          "templates": "templates", "scripts": "scripts", "runs": "runs"}
    datasheet.setdefault("default_conditions", {}).setdefault("corner", {})["enumerate"] = names

    for key in list(datasheet["parameters"]):
        parameter = datasheet["parameters"][key]
        parameter.pop("deck", None)
        for spec in parameter.get("spec", {}).values():
            spec.pop("out_of_reach", None)
        local = parameter.get("conditions", {}).get("corner")
        if local and "enumerate" in local:
            kept = [name for name in local["enumerate"] if name in names]
            if not kept:
                primitive.dropped[key] = f"runs at {', '.join(local['enumerate'])} only"
                del datasheet["parameters"][key]
                continue
            local["enumerate"] = kept
        tool = parameter["tool"]
        if isinstance(tool, dict) and "ngspice" in tool:
            template = pathlib.Path(tool["ngspice"]["template"])
            tool["ngspice"]["template"] = template.stem + ".sch"
            tool["ngspice"]["jobs"] = 1
    return datasheet


def stage(primitive, datasheet, corners, build, pdk_root):
    root = build / "cace" / primitive.name
    if root.exists():
        shutil.rmtree(root)
    for name in ("templates", "scripts", "gds", "xschem", "netlist/pex"):
        (root / name).mkdir(parents=True)

    cell = primitive.datasheet["name"]
    for source, target in ((build / "gds" / f"{cell}.gds", root / "gds"),
                           (build / "xschem" / f"{cell}.sym", root / "xschem"),
                           (build / "xschem" / f"{cell}.sch", root / "xschem")):
        if not source.exists():
            raise DatasheetError(f"{source} is missing, run make build first")
        shutil.copy(source, target)

    # CACE extracts again unless its netlist is newer than the layout
    now = time.time() + 1
    for name in primitive.cells:
        netlist = build / "extracted" / f"{name}.spice"
        if not netlist.exists():
            raise DatasheetError(f"{netlist} is missing")
        shutil.copy(netlist, root / "netlist" / "pex")
        os.utime(root / "netlist" / "pex" / f"{name}.spice", (now, now))

    for stem, text in primitive.templates.items():
        (root / "templates" / f"{stem}.sch").write_text(wrap_schematic(text))
    (root / "templates" / "corners.lib").write_text(corner_library(corners, pdk_root))
    if (primitive.folder / "scripts").is_dir():
        shutil.copytree(primitive.folder / "scripts", root / "scripts", dirs_exist_ok=True)

    (root / f"{primitive.name}.yaml").write_text(
        yaml.safe_dump(datasheet, sort_keys=False, allow_unicode=True))
    return root


# CACE OUTPUT
@dataclass
class SummaryRow:
    tool: str
    status: str
    values: dict        # minimum, typical, maximum -> (number, unit) as printed


def read_summary(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise DatasheetError(f"CACE wrote no {path.name}")
    text = path.read_text(errors="replace")
    source = re.search(r"^\*\*netlist source\*\*: (\S+)\s*$", text, re.MULTILINE)
    if not source:
        raise DatasheetError(f"{path.name} names no netlist source")
    if source.group(1) != "pex":
        raise DatasheetError(f"{path.name}: CACE ran on the {source.group(1)} netlist, not pex")

    table = [line for line in text.splitlines() if line.startswith("|")]
    if len(table) < 2:
        raise DatasheetError(f"{path.name} holds no result table")
    header = [cell.strip() for cell in table[0].strip().strip("|").split("|")]
    if header != SUMMARY_HEADER:
        raise DatasheetError(f"{path.name}: unexpected table header {header}")

    rows = {}
    for line in table[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(SUMMARY_HEADER):
            raise DatasheetError(f"{path.name}: cannot read row {line!r}")
        row = dict(zip(SUMMARY_HEADER, cells))
        word = row["Status"].split()[0] if row["Status"].split() else ""
        if word not in STATUSES:
            raise DatasheetError(f"{path.name}: unknown status {row['Status']!r}")
        values = {}
        for key, column in (("minimum", "Min Value"), ("typical", "Typ Value"), ("maximum", "Max Value")):
            cell = row[column]
            if cell in EMPTY:
                continue
            parts = cell.split(maxsplit=1)
            values[key] = (number(parts[0], f"{path.name} {row['Result']} {column}"),
                           parts[1] if len(parts) > 1 else "")
        if row["Result"] in rows:
            raise DatasheetError(f"{path.name}: result {row['Result']} appears twice")
        rows[row["Result"]] = SummaryRow(row["Tool"], STATUSES[word], values)
    return rows


def read_data(path, variables):
    """Rows of a bench's result file, each with one number for every named column."""
    path = pathlib.Path(path)
    if not path.exists():
        raise DatasheetError(f"no result file {path.name}")
    rows = []
    for number_, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != len(variables):
            raise DatasheetError(f"{path.name} line {number_}: {len(words)} values for "
                                 f"{len(variables)} columns in {line!r}")
        rows.append({name: number(word, f"{path.name} line {number_}")
                     for name, word in zip(variables, words) if name is not None})
    if not rows:
        raise DatasheetError(f"{path.name} is empty")
    return rows


def read_conditions(path):
    try:
        conditions = yaml.safe_load(pathlib.Path(path).read_text())
    except (OSError, yaml.YAMLError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if not isinstance(conditions, dict) or "corner" not in conditions:
        raise DatasheetError(f"{path} names no corner")
    return conditions


def collect_runs(folder, stem, config, script=None):
    """Values of every named result by corner, from the run folders of one parameter."""
    variables = config.get("variables") or []
    folder = pathlib.Path(folder)
    outer = sorted(path for path in folder.glob("run_*") if path.is_dir())
    if not outer:
        raise DatasheetError(f"no runs under {folder}")

    values = {}
    for path in outer:
        index = int(path.name.split("_")[1])
        inner = sorted(run for run in path.glob("run_*") if run.is_dir()) if config.get("collate") else [path]
        if not inner:
            raise DatasheetError(f"no collated runs under {path}")
        collated = {name: [] for name in variables if name is not None}
        conditions = None
        for run in inner:
            conditions = read_conditions(run / "conditions.yaml")
            for row in read_data(run / f"{stem}_{index}{config.get('suffix', '.data')}", variables):
                for name, value in row.items():
                    collated[name].append(value)
        if config.get("collate"):
            conditions[config["collate"]] = [read_conditions(run / "conditions.yaml")[config["collate"]]
                                             for run in inner]
        if config.get("script"):
            collated.update(run_script(script, collated, conditions, config.get("script_variables") or []))
        corner = str(conditions["corner"])
        for name, found in collated.items():
            values.setdefault(name, {}).setdefault(corner, []).extend(found)
    return values


def run_script(path, collated, conditions, names):
    path = pathlib.Path(path)
    try:
        spec = importlib.util.spec_from_file_location(f"datasheet_{path.stem}", path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        produced = module.postprocess(dict(collated), dict(conditions))
    except Exception as error:
        raise DatasheetError(f"script {path.name} failed: {error}") from None
    results = {}
    for name in names:
        if name is None:
            continue
        if not isinstance(produced, dict) or name not in produced:
            raise DatasheetError(f"script {path.name} gave no {name}")
        if not isinstance(produced[name], (list, tuple)):
            raise DatasheetError(f"script {path.name} gave {name} as {produced[name]!r}, not a list")
        results[name] = [number(str(value), f"script {path.name} {name}") for value in produced[name]]
    return results


# FIGURES
@dataclass
class Figure:
    parameter: str
    result: str
    display: str
    unit: str
    limits: dict                                    # minimum, maximum -> value in unit
    note: str = ""
    corners: list = None                            # expected, None where the figure is not per corner
    values: dict = field(default_factory=dict)      # corner -> SI values
    tool: str = ""
    problems: list = field(default_factory=list)
    remarks: list = field(default_factory=list)
    skipped: str = ""
    out_of_reach: str = ""                          # why a failing figure is a listed miss

    def factor(self):
        return scale(self.unit)

    def outside(self):
        factor = self.factor()
        found = []
        for corner, values in self.values.items():
            for value in values:
                if "minimum" in self.limits and value < self.limits["minimum"] * factor:
                    found.append(f"{value / factor:.6g} {self.unit} at {corner} is below {self.limits['minimum']}")
                if "maximum" in self.limits and value > self.limits["maximum"] * factor:
                    found.append(f"{value / factor:.6g} {self.unit} at {corner} is above {self.limits['maximum']}")
        return found

    def judge(self):
        if self.skipped:
            return "not run"
        problems = list(self.problems)
        if not any(self.values.values()):
            problems.append("no value")
        for corner in self.corners or []:
            if not self.values.get(corner):
                problems.append(f"no value at {corner}")
        for values in self.values.values():
            if not all(math.isfinite(value) for value in values):
                problems.append("a value is not a finite number")
        problems += self.outside()
        if self.out_of_reach and not problems and self.limits:
            problems.append("it meets its limits, so its out_of_reach note must go")
        self.problems = list(dict.fromkeys(problems))
        if self.problems:
            return "fail"
        return "pass" if self.limits else "measured"

    def missed(self):
        """A failure that the datasheet lists as out of reach, which does not fail the run."""
        if not self.out_of_reach or self.judge() != "fail":
            return False
        return set(self.problems) <= set(self.outside())

    def extremes(self):
        found = [(value, corner) for corner, values in self.values.items() for value in values]
        if not found:
            return None, None
        return min(found, key=lambda item: item[0]), max(found, key=lambda item: item[0])


def limit_value(spec, key):
    entry = spec.get(key)
    if not isinstance(entry, dict) or entry.get("value") in (None, "any") or entry.get("fail") is False:
        return None
    try:
        return float(entry["value"])
    except (TypeError, ValueError):
        raise DatasheetError(f"limit {entry['value']!r} is not a number") from None


def make_figures(primitive, datasheet, corners):
    figures = []
    names = [corner["name"] for corner in corners]
    for key, parameter in primitive.datasheet["parameters"].items():
        staged = datasheet["parameters"].get(key)
        tool = parameter.get("tool")
        per_corner = isinstance(tool, dict) and "ngspice" in tool
        expected = None
        if per_corner:
            local = (staged or parameter).get("conditions", {}).get("corner", {}).get("enumerate")
            expected = list(local) if local else names
        for result, spec in parameter.get("spec", {}).items():
            limits = {}
            for entry in ("minimum", "maximum"):
                value = limit_value(spec, entry)
                if value is not None:
                    limits[entry] = value
            figure = Figure(key, result, spec.get("display", result), spec.get("unit", parameter.get("unit", "")),
                            limits, " ".join(str(spec.get("description", "")).split()), expected,
                            out_of_reach=" ".join(str(spec.get("out_of_reach", "")).split()))
            if key in primitive.dropped:
                figure.skipped = primitive.dropped[key]
            figures.append(figure)
    return figures


def cross_check(figure, row):
    """Problems where CACE's own verdict or printed values disagree with the run folders."""
    problems = []
    status = "fail" if figure.outside() or not any(figure.values.values()) else "pass"
    if row.status != status:
        problems.append(f"CACE reported {row.status}, the run folders give {status}")
    values = [value for values in figure.values.values() for value in values]
    if not values:
        return problems
    factor = figure.factor()
    ours = {"minimum": min(values) / factor, "maximum": max(values) / factor,
            "typical": statistics.median(values) / factor}
    for key, (printed, unit) in row.values.items():
        if unit != figure.unit:
            problems.append(f"CACE printed {key} in {unit!r}, the datasheet uses {figure.unit!r}")
        elif abs(printed - ours[key]) > 0.0015 + 1e-6 * abs(ours[key]):
            problems.append(f"CACE printed {key} {printed} {unit}, the run folders give {ours[key]:.6g}")
    return problems


# NGSPICE FALLBACK
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def arithmetic(text):
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise DatasheetError(f"CACE[{text}] is not plain arithmetic")
    try:
        return walk(ast.parse(text, mode="eval"))
    except SyntaxError:
        raise DatasheetError(f"CACE[{text}] is not plain arithmetic") from None


def substitute(text, values):
    def placeholder(match):
        name = match.group(1).split("=")[0]
        if name not in values:
            raise DatasheetError(f"the template's CACE{{{name}}} has no value")
        return str(values[name])
    text = PLACEHOLDER.sub(placeholder, text)
    return EXPRESSION.sub(lambda match: str(arithmetic(match.group(1))), text)


def fallback(root, datasheet, key, template, pdk_root, environment):
    """Run one parameter's template in plain batch ngspice, laid out as CACE lays out its runs."""
    parameter = datasheet["parameters"][key]
    config = parameter["tool"]["ngspice"]
    stem = pathlib.Path(config["template"]).stem
    conditions = condition_sets(datasheet, parameter, template)
    collate = config.get("collate")
    if collate and collate not in conditions:
        raise DatasheetError(f"collate condition {collate} is not in the template")
    outer = [name for name in conditions if name != collate]
    spiceinit = pathlib.Path(pdk_root, *SPICEINIT)
    if not spiceinit.is_file():
        raise DatasheetError(f"the kit's .spiceinit is not at {spiceinit}")
    folder = root / "ngspice" / key
    if folder.exists():
        shutil.rmtree(folder)

    runs = []
    for index, combination in enumerate(itertools.product(*(conditions[name] for name in outer))):
        for inner, value in enumerate(conditions[collate] if collate else [None]):
            run = folder / f"run_{index}" / (f"run_{inner}" if collate else "")
            run.mkdir(parents=True, exist_ok=True)
            chosen = dict(zip(outer, combination))
            if collate:
                chosen[collate] = value
            dut = (root / "netlist" / "pex" / f"{datasheet['name']}.spice").resolve()
            reserved = {"filename": stem, "templates": (root / "templates").resolve(), "root": root.resolve(),
                        "simpath": run.resolve(), "DUT_name": datasheet["name"], "netlist_source": "pex",
                        "jobs": 1, "N": index, "DUT_path": dut, "include_DUT": dut, "PDK_ROOT": pdk_root,
                        "PDK": datasheet["PDK"], "random": index}
            (run / f"{stem}.spice").write_text(substitute(template, {**chosen, **reserved}))
            used = {name: str(reserved[name]) for name in PLACEHOLDER.findall(template) if name in reserved}
            (run / "conditions.yaml").write_text(yaml.safe_dump({**chosen, **used}))
            shutil.copy(spiceinit, run / ".spiceinit")
            runs.append(run)

    def simulate(run):
        with open(run / "ngspice.log", "w") as log:
            try:
                result = subprocess.run(["ngspice", "-b", f"{stem}.spice"], cwd=run, env=environment,
                                        stdout=log, stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT)
            except subprocess.TimeoutExpired:
                return f"{run.relative_to(root)} timed out after {NGSPICE_TIMEOUT} s"
            except OSError as error:
                return f"ngspice did not start: {error}"
        return None if result.returncode == 0 else f"ngspice exited {result.returncode} in {run.relative_to(root)}"

    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        failures = [failure for failure in pool.map(simulate, runs) if failure]
    if failures:
        raise DatasheetError("; ".join(failures[:3]))
    script = root / "scripts" / config["script"] if config.get("script") else None
    return collect_runs(folder, stem, config, script)


# CACE
def find_cace():
    beside = pathlib.Path(sys.executable).parent / "cace"
    return str(beside) if beside.exists() else shutil.which("cace")


def error_line(text):
    """The line that names the error: the exception line of a Python traceback, else the first line."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines:
        return "it printed nothing"
    if any(line.startswith("Traceback (most recent call last)") for line in lines):
        unindented = [line for line in lines if not line[0].isspace()]
        return unindented[-1]
    return lines[0].strip()


def cace_version(cace):
    """(version line, None) when `cace --version` runs and is the version the datasheets follow,
    else (what it printed or None, the reason in the command's own words)."""
    if cace is None:
        return None, "CACE is not installed"
    command = f"{cace} --version"
    try:
        result = subprocess.run([cace, "--version"], capture_output=True, text=True, timeout=VERSION_TIMEOUT)
    except subprocess.TimeoutExpired:
        return None, f"`{command}` did not finish in {VERSION_TIMEOUT} s"
    except OSError as error:
        return None, f"`{command}` did not start: {error}"
    said = result.stdout.strip()
    if result.returncode != 0:
        return None, f"`{command}` exited {result.returncode}: {error_line(result.stderr or result.stdout)}"
    if not said.endswith(CACE_VERSION):
        shown = repr(error_line(said)) if said else "nothing"
        return said or None, f"`{command}` printed {shown}, and the datasheets are written for CACE {CACE_VERSION}"
    return said, None


def run_cace(cace, root, name, environment):
    runs = root / "runs"
    command = [cace, f"{name}.yaml", "--source", "pex", "--jobs", str(JOBS), "--parallel-parameters", "1",
               "--no-progress-bar", "--no-plot", "--run-path", str(runs.resolve())]
    with open(root / "cace.log", "w") as log:
        try:
            subprocess.run(command, cwd=root, env=environment, stdout=log, stderr=subprocess.STDOUT,
                           timeout=CACE_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise DatasheetError(f"CACE did not finish in {CACE_TIMEOUT} s") from None
        except OSError as error:
            raise DatasheetError(f"CACE did not start: {error}") from None
    found = sorted(runs.glob("RUN_*"))
    if len(found) != 1:
        raise DatasheetError(f"CACE left {len(found)} run folders, expected one")
    return found[0]


def check_netlisted(folder, stem, template):
    """Every deck that CACE simulated must be the template with that run's values filled in."""
    decks = sorted(pathlib.Path(folder).rglob(f"{stem}.spice"))
    if not decks:
        raise DatasheetError(f"CACE left no {stem}.spice under {folder}")
    for deck in decks:
        expected = substitute(template, read_conditions(deck.parent / "conditions.yaml"))
        if not same_deck(netlisted(deck), expected):
            raise DatasheetError(f"the deck that xschem wrote in {deck.parent.name} is not the template")


def from_cace(run, datasheet, key, figures, rows, root, template=None):
    parameter = datasheet["parameters"][key]
    tool = parameter["tool"]
    for figure in figures:
        if figure.result not in rows:
            raise DatasheetError(f"the summary has no row for {figure.result}")
        status = rows[figure.result].status
        if status not in ("pass", "fail"):
            raise DatasheetError(f"CACE gave {figure.result} the status {status}")

    if isinstance(tool, dict) and "ngspice" in tool:
        config = tool["ngspice"]
        stem = pathlib.Path(config["template"]).stem
        if template is not None:
            check_netlisted(run / "parameters" / key, stem, template)
        script = root / "scripts" / config["script"] if config.get("script") else None
        values = collect_runs(run / "parameters" / key, stem, config, script)
        return {figure.result: values.get(figure.result, {}) for figure in figures}

    # Other tools leave one value, which only the summary prints
    found = {}
    for figure in figures:
        printed = rows[figure.result].values
        if not printed:
            raise DatasheetError(f"the summary prints no value for {figure.result}")
        value, unit = next(iter(printed.values()))
        found[figure.result] = {"layout": [value * scale(unit)]}
    return found


# DATASHEET
def format_limit(value):
    return f"{value:g}" if value is not None else ""


def datasheet_markdown(primitive, figures, corners, run):
    cell = primitive.datasheet["name"]
    description = " ".join(str(primitive.datasheet.get("description", "")).split())
    lines = [f"# {cell}", "", description, "", "## Figures", "",
             "| figure | unit | min | max | least | greatest | status | tool |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for figure in figures:
        status = figure.judge()
        least, greatest = figure.extremes()
        factor = figure.factor()
        cells = [f"{figure.display} (`{figure.result}`)", figure.unit,
                 format_limit(figure.limits.get("minimum")), format_limit(figure.limits.get("maximum"))]
        for extreme in (least, greatest):
            if extreme is None:
                cells.append("")
            else:
                where = f" at {extreme[1]}" if figure.corners is not None else ""
                cells.append(f"{extreme[0] / factor:.4g}{where}")
        if status == "fail":
            status = "**FAIL** (out of reach)" if figure.missed() else "**FAIL**"
        cells += [status, figure.tool or "none"]
        lines.append("| " + " | ".join(cells) + " |")

    names = [corner["name"] for corner in corners]
    by_corner = [figure for figure in figures if figure.corners is not None and figure.values]
    if by_corner:
        lines += ["", "## Values by corner", "", "| figure | " + " | ".join(names) + " |",
                  "| --- |" + " --- |" * len(names)]
        for figure in by_corner:
            cells = []
            for name in names:
                values = [value / figure.factor() for value in figure.values.get(name, [])]
                if not values:
                    cells.append("")
                elif len(values) == 1:
                    cells.append(f"{values[0]:.4g}")
                else:
                    cells.append(f"{min(values):.4g} to {max(values):.4g} ({len(values)})")
            unit = f" ({figure.unit})" if figure.unit else ""
            lines.append(f"| {figure.display}{unit} | " + " | ".join(cells) + " |")

    for figure in figures:
        lengths = {len(values) for values in figure.values.values()}
        if len(lengths) != 1 or lengths == {1} or figure.corners is None:
            continue
        shown = [name for name in names if name in figure.values]
        unit = f" ({figure.unit})" if figure.unit else ""
        lines += ["", f"## {figure.display}{unit}", "", "| index | " + " | ".join(shown) + " |",
                  "| --- |" + " --- |" * len(shown)]
        for index in range(lengths.pop()):
            row = [f"{figure.values[name][index] / figure.factor():.4g}" for name in shown]
            lines.append(f"| {index} | " + " | ".join(row) + " |")

    notes = [figure for figure in figures if figure.note]
    if notes:
        lines += ["", "## Limits", ""]
        lines += [f"- {figure.display}: {figure.note}" for figure in notes]

    failed = [figure for figure in figures if figure.judge() == "fail"]
    remarks = {}
    for figure in figures:
        for remark in ([f"was not run, because it {figure.skipped}"] if figure.skipped else []) + figure.remarks:
            remarks.setdefault(remark, []).append(figure.display)
    if failed or remarks:
        lines += ["", "## Failures and remarks", ""]
        for figure in failed:
            lines.append(f"- {figure.display} failed: " + "; ".join(figure.problems) + ".")
            if figure.missed():
                lines.append(f"  It is listed as out of reach: {figure.out_of_reach}")
        for remark, displays in remarks.items():
            lines.append(f"- {', '.join(displays)}: {remark}.")

    extracted = " ".join(primitive.cells)
    if run["cace_problem"]:
        runner = f"CACE could not run ({run['cace_problem']}), so plain batch ngspice ran the benches"
    else:
        runner = f"{run['cace']} ran the benches"
    lines += ["", "## Run", "",
              f"Written on {run['date']} by `{run['command']}`. {runner} on the netlists that "
              f"`signoff extract {run['config']} {extracted}` wrote (CACE source pex), at the corners "
              f"{', '.join(names)}. The tool column names what produced each figure: CACE, or plain batch "
              "ngspice where CACE failed on the bench."]
    for deck in sorted({deck for deck, _ in primitive.decks.values()}):
        lines += ["", f"The CACE templates of `{deck}` keep the circuit of that sign-off deck line for line. "
                  "They add the corner and netlist lines, and their control sections write the result file "
                  "that CACE reads."]
    return "\n".join(lines) + "\n"


# DRIVER
def extract(config, cells, build):
    started = time.time()
    try:
        result = subprocess.run(["signoff", "extract", str(config), *cells], capture_output=True, text=True,
                                timeout=CACE_TIMEOUT)
        said = (result.stdout + result.stderr).strip().splitlines()
        code = result.returncode
    except (OSError, subprocess.TimeoutExpired) as error:
        said, code = [str(error)], -1
    failed = {}
    for cell in cells:
        netlist = build / "extracted" / f"{cell}.spice"
        if code != 0 or not netlist.exists() or netlist.stat().st_mtime < started - 1:
            failed[cell] = f"signoff extract exited {code}: " + " / ".join(said[-3:])
    return failed


def environment(build, pdk):
    home = (build / "cace" / "home").resolve()
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    variables = dict(os.environ, PDK=pdk, HOME=str(home))

    # The datasheets' scripts import the project's own measurements
    variables["PYTHONPATH"] = os.pathsep.join(filter(None, [str(pathlib.Path.cwd()), os.environ.get("PYTHONPATH")]))
    variables.setdefault("OMP_NUM_THREADS", "1")
    return variables


def make_datasheet(primitive, corners, build, pdk_root, cace, run, failed_cells):
    datasheet = staged_datasheet(primitive, corners)
    figures = make_figures(primitive, datasheet, corners)
    broken = [f"{cell}: {failed_cells[cell]}" for cell in primitive.cells if cell in failed_cells]
    if broken:
        for figure in figures:
            figure.problems += broken
        return figures

    try:
        root = stage(primitive, datasheet, corners, build, pdk_root)
    except DatasheetError as error:
        for figure in figures:
            figure.problems.append(str(error))
        return figures
    variables = environment(build, datasheet["PDK"])

    for key, (deck, text) in primitive.decks.items():
        stem = pathlib.Path(primitive.datasheet["parameters"][key]["tool"]["ngspice"]["template"]).stem
        difference = check_circuit(primitive.templates[stem], text)
        if difference:
            for figure in figures:
                if figure.parameter == key:
                    figure.problems.append(f"the template is not the circuit of {deck}: {difference}")

    cace_problem, rows, folder = run["cace_problem"], {}, None
    if not cace_problem:
        started = time.time()
        try:
            folder = run_cace(cace, root, primitive.name, variables)
            rows = read_summary(folder / "summary.md")
        except DatasheetError as error:
            cace_problem = str(error)
        print(f"{primitive.name}: CACE took {time.time() - started:.0f} s", flush=True)

    for key, parameter in datasheet["parameters"].items():
        group = [figure for figure in figures if figure.parameter == key]
        try:
            if cace_problem:
                raise DatasheetError(cace_problem)
            tool = parameter["tool"]
            stem = pathlib.Path(tool["ngspice"]["template"]).stem if isinstance(tool, dict) and "ngspice" in tool \
                else None
            found = from_cace(folder, datasheet, key, group, rows, root, primitive.templates.get(stem))
            for figure in group:
                figure.values, figure.tool = found[figure.result], "CACE"
                figure.problems += cross_check(figure, rows[figure.result])
            continue
        except DatasheetError as error:
            reason = str(error)

        tool = parameter["tool"]
        if not (isinstance(tool, dict) and "ngspice" in tool):
            for figure in group:
                figure.problems.append(f"CACE produced no value: {reason}")
            continue
        stem = pathlib.Path(tool["ngspice"]["template"]).stem
        started = time.time()
        try:
            found = fallback(root, datasheet, key, primitive.templates[stem], pdk_root, variables)
        except DatasheetError as error:
            for figure in group:
                figure.tool = "ngspice"
                figure.problems.append(f"CACE failed ({reason}), and so did ngspice: {error}")
            continue
        print(f"{primitive.name}: ngspice ran {key} in {time.time() - started:.0f} s after CACE failed",
              flush=True)
        for figure in group:
            figure.values, figure.tool = found.get(figure.result, {}), "ngspice"
            figure.remarks.append(f"CACE failed on the bench ({reason}), so plain batch ngspice ran it")
    return figures


def primitives_in(folder, chosen):
    found = sorted(path.name for path in folder.iterdir() if (path / f"{path.name}.yaml").exists())
    if chosen:
        unknown = [name for name in chosen if name not in found]
        if unknown:
            raise DatasheetError(f"no datasheet for {', '.join(unknown)} under {folder}")
        return list(chosen)
    if not found:
        raise DatasheetError(f"no datasheet under {folder}")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(
        prog="python -m insetcells.datasheet",
        description="Run the CACE datasheets of the primitives on their extracted netlists and write them "
                    "as markdown.")
    parser.add_argument("--corners", choices=("typical", "all"), default="typical",
                        help="the tt corner at 27 C, or every corner of the sign-off limits (default: typical)")
    parser.add_argument("--out", default="doc/datasheets", help="folder of the datasheets (default: doc/datasheets)")
    parser.add_argument("--config", default=str(CONFIG), help=f"sign-off configuration (default: {CONFIG})")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    parser.add_argument("primitives", nargs="*", help="datasheet folders under cace/ (default: all)")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not pathlib.Path(pdk_root, "ihp-sg13g2").is_dir():
        # CACE's kit manager downloads a kit when PDK_ROOT is unset
        print("datasheet failed: PDK_ROOT must name the folder that holds ihp-sg13g2", file=sys.stderr)
        return 1
    build, out = pathlib.Path(args.build), pathlib.Path(args.out)
    try:
        corners = choose_corners(read_corners(args.config), args.corners)
        names = primitives_in(CACE_FOLDER, args.primitives)
    except DatasheetError as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1

    primitives, failures = [], []
    for name in names:
        try:
            primitives.append(load_primitive(CACE_FOLDER / name))
        except DatasheetError as error:
            failures.append(f"{name}: {error}")
    cells = list(dict.fromkeys(cell for primitive in primitives for cell in primitive.cells))
    failed_cells = extract(args.config, cells, build) if cells else {}

    cace = find_cace()
    version, problem = cace_version(cace)
    if problem:
        print(f"datasheet: {problem}", flush=True)
    run = {"date": datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z"),
           "command": "python -m insetcells.datasheet " + shlex.join(argv), "config": args.config,
           "cace": version, "cace_problem": problem}
    out.mkdir(parents=True, exist_ok=True)
    for primitive in primitives:
        figures = make_datasheet(primitive, corners, build, pdk_root, cace, run, failed_cells)
        (out / f"{primitive.name}.md").write_text(datasheet_markdown(primitive, figures, corners, run))
        statuses = [figure.judge() for figure in figures]
        tools = ", ".join(f"{[figure.tool for figure in figures].count(tool)} from {tool or 'no tool'}"
                          for tool in dict.fromkeys(figure.tool for figure in figures))
        missed = sum(figure.missed() for figure in figures)
        print(f"{primitive.name}: {statuses.count('pass')} pass, {statuses.count('measured')} without limits, "
              f"{statuses.count('fail') - missed} fail, {missed} out of reach, {statuses.count('not run')} not run "
              f"({tools}), "
              f"written to {out / primitive.name}.md", flush=True)
        for figure in figures:
            if figure.missed():
                print(f"MISS {primitive.name} {figure.result} (out of reach): " + "; ".join(figure.problems))
            elif figure.judge() == "fail":
                failures.append(f"{primitive.name} {figure.result}: " + "; ".join(figure.problems))

    for failure in failures:
        print(f"FAIL {failure}")
    return 1 if failures or not primitives else 0


if __name__ == "__main__":
    sys.exit(main())
