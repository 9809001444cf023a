import argparse
import math
import os
import pathlib
import re
import sys
from dataclasses import dataclass

THRESHOLD = 0.5         # of VDD
LOW, HIGH = 0.1, 0.9    # settled levels, of VDD
PICO = 1e12
POINT = re.compile(r"[a-z0-9_]+")


class DelayError(Exception):
    pass


@dataclass(frozen=True)
class Waves:
    path: pathlib.Path
    times: list
    supply: list
    nodes: dict             # name to samples, in chain order


@dataclass(frozen=True)
class Crossing:
    time: float
    rising: bool


@dataclass(frozen=True)
class Delay:
    stage: str              # the output node
    edge: int
    rising: bool            # of the output
    seconds: float


# FILE
def read_waves(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DelayError(f"{path} does not exist")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise DelayError(f"{path} is empty")

    names = lines[0].split()
    if names[0] != "time":
        raise DelayError(f"{path}: the header must start with time, found {lines[0].strip()!r}")
    if len(set(names)) != len(names):
        raise DelayError(f"{path}: the header names a column twice")
    if "vdd" not in names:
        raise DelayError(f"{path}: no vdd column, so the 50 % level is unknown")
    nodes = [name for name in names[1:] if name != "vdd"]
    if len(nodes) < 2:
        raise DelayError(f"{path}: a stage needs an input and an output column, found {nodes}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise DelayError(f"{path} line {number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DelayError(f"{path} line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise DelayError(f"{path} line {number}: a value is not finite")
        if rows and values[0] <= rows[-1][0]:
            raise DelayError(f"{path} line {number}: time {values[0]:g} s does not advance")
        rows.append(values)
    if len(rows) < 2:
        raise DelayError(f"{path}: fewer than two samples")

    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    if min(columns["vdd"]) <= 0:
        raise DelayError(f"{path}: vdd is not positive")
    return Waves(path, columns["time"], columns["vdd"], {node: columns[node] for node in nodes})


# EDGES
def crossings(times, values, supply, node="node"):
    """Times where the node passes half of VDD, found by linear interpolation."""
    offsets = [value - THRESHOLD * vdd for value, vdd in zip(values, supply)]
    found, starts = [], [0]
    for index in range(1, len(times)):
        before, after = offsets[index - 1], offsets[index]
        if (before >= 0) == (after >= 0):
            continue
        fraction = before / (before - after)
        time = times[index - 1] + fraction * (times[index] - times[index - 1])
        found.append(Crossing(time, after >= 0))
        starts.append(index)
    if not found:
        raise DelayError(f"{node} never crosses half of VDD, the stage does not toggle")

    # Each level between crossings must settle, so a runt pulse is not taken for an edge
    ends = starts[1:] + [len(times)]
    for segment, (start, end) in enumerate(zip(starts, ends)):
        high = found[segment - 1].rising if segment else not found[0].rising
        if high:
            settled = any(values[i] >= HIGH * supply[i] for i in range(start, end))
        else:
            settled = any(values[i] <= LOW * supply[i] for i in range(start, end))
        if not settled:
            where = f"after its edge at {found[segment - 1].time * 1e9:.4f} ns" if segment else "before its first edge"
            level = f"above {HIGH:.0%}" if high else f"below {LOW:.0%}"
            raise DelayError(f"{node} does not settle {level} of VDD {where}")
    return found


def stage_delays(waves):
    names = list(waves.nodes)
    edges = {name: crossings(waves.times, waves.nodes[name], waves.supply, f"{waves.path.name}: {name}") for name in names}
    delays = []
    for previous, name in zip(names, names[1:]):
        inputs, outputs = edges[previous], edges[name]
        if len(outputs) != len(inputs):
            raise DelayError(f"{waves.path.name}: {name} has {len(outputs)} edges and its input {previous} has {len(inputs)}")
        for edge, (start, end) in enumerate(zip(inputs, outputs), start=1):
            if end.rising == start.rising:
                raise DelayError(f"{waves.path.name}: edge {edge} of {name} goes the same way as on {previous}, the stage does not invert")
            if end.time <= start.time:
                raise DelayError(f"{waves.path.name}: edge {edge} of {name} at {end.time * 1e9:.4f} ns precedes its input {previous} "
                                 f"at {start.time * 1e9:.4f} ns")
            if edge < len(inputs) and end.time >= inputs[edge].time:
                raise DelayError(f"{waves.path.name}: edge {edge} of {name} comes after the next edge of {previous}, "
                                 "so the edges cannot be paired")
            delays.append(Delay(name, edge, end.rising, end.time - start.time))
    return delays


def summary(delays, source="delays"):
    rising = [delay.seconds for delay in delays if delay.rising]
    falling = [delay.seconds for delay in delays if not delay.rising]
    if not rising or not falling:
        raise DelayError(f"{source}: needs both rising and falling outputs to average")
    mean = lambda values: sum(values) / len(values)
    return mean(rising + falling), mean(rising), mean(falling)


# REPORT
def measure(folder, points):
    figures = []
    for point in points:
        average, rising, falling = summary(stage_delays(read_waves(folder / f"delay_{point}.txt")), f"delay_{point}.txt")
        figures += [(f"t_{point}_ps", average), (f"t_{point}_rise_ps", rising), (f"t_{point}_fall_ps", falling)]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m insetcells.measure.delay",
        description="Stage delay of an inverter chain from the waveforms a bench wrote to delay_POINT.txt.")
    parser.add_argument("points", nargs="+", metavar="POINT", help="bias points, read from delay_POINT.txt")
    parser.add_argument("--dir", help="folder of the waveform files (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("delay: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    for point in arguments.points:
        if not POINT.fullmatch(point):
            print(f"delay: bias point {point!r} must be lower-case letters, digits and underscores", file=sys.stderr)
            return 2
    try:
        figures = measure(pathlib.Path(folder), arguments.points)
    except DelayError as error:
        print(f"delay: {error}", file=sys.stderr)
        return 1
    for name, seconds in figures:
        print(f"{name} = {seconds * PICO:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
