import pathlib

from insetcells.measure import delay

POINTS = ("fast", "slow", "x2", "x4", "x8")


def postprocess(results, conditions):
    """Stage delays in seconds, from the waveform files that the run left in its folder."""
    figures = dict(delay.measure(pathlib.Path(conditions["simpath"]), POINTS))
    return {f"t_{point}": [figures[f"t_{point}_ps"]] for point in POINTS}
