import argparse
import math
import sys
from dataclasses import dataclass

from insetcells.blocks.residue_amp import bench

COMMAND = "python -m insetcells.blocks.residue_amp.offset"
FIRST_MV = (2.0, 0.0)   # 0 mV last, so a null near zero is confirmed by the first transient
TOLERANCE_MV = 0.01     # largest change of the estimate at convergence
MAX_TRANSIENTS = 4
RANGE_MV = 50.0         # estimates beyond this are refused, not simulated


class OffsetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Null:
    vos_mv: float
    gain: float
    residual_uv: float
    step_uv: float
    transients: int
    points: tuple           # (vin_mv, vd_mv) in the order simulated


# SEARCH
def _outputs(answer, inputs):
    try:
        outputs = [float(value) for value in answer]
    except (TypeError, ValueError):
        raise OffsetError(f"expected one differential output in mV per input, got {answer!r}") from None
    if len(outputs) != len(inputs):
        raise OffsetError(f"{len(inputs)} inputs gave {len(outputs)} outputs")
    for vin, vd in zip(inputs, outputs):
        if not math.isfinite(vd):
            raise OffsetError(f"the output at {vin:.4f} mV is not finite ({vd})")
    return outputs


def secant(older, newer):
    """Input where the line through two (vin_mv, vd_mv) points crosses zero, and its slope."""
    (x0, y0), (x1, y1) = older, newer
    slope = (y1 - y0) / (x1 - x0)
    if not slope > 0:
        raise OffsetError(f"the output does not rise with the input: {y0:.4f} mV at {x0:.4f} mV "
                          f"and {y1:.4f} mV at {x1:.4f} mV")
    return x1 - y1 / slope, slope


def search(measure, first=FIRST_MV, tolerance=TOLERANCE_MV, limit=MAX_TRANSIENTS, span=RANGE_MV):
    """Secant search for the input that nulls the differential output.

    `measure` takes a list of inputs in mV, runs them in one transient and returns the
    differential outputs in mV. Each step is taken from the two latest points.
    """
    points = []
    inputs = list(first)
    for transient in range(1, limit + 1):
        outputs = _outputs(measure(list(inputs)), inputs)
        points += zip(inputs, outputs)
        estimate, slope = secant(points[-2], points[-1])
        if not abs(estimate) <= span:
            raise OffsetError(f"the secant points to {estimate:.4f} mV, outside ±{span:g} mV")

        # Steps are measured from the last simulated input, so a converged estimate always
        # lies within the tolerance of a point that was simulated.
        last_mv, last_output = points[-1]
        step = estimate - last_mv
        if abs(step) < tolerance:
            return Null(estimate, slope, 1000 * last_output, 1000 * step, transient, tuple(points))
        inputs = [estimate]

    seen = ", ".join(f"{vin:.4f}" for vin, _ in points)
    raise OffsetError(f"no null within {tolerance:g} mV after {limit} transients "
                      f"(inputs {seen} mV, last step {step:.4f} mV)")


# BENCH
def null(setup, code):
    def measure(inputs):
        outputs = bench.simulate(setup, [(code, vin, setup.vcm_in) for vin in inputs], "offset")
        return [differential for differential, _ in outputs]
    return search(measure)


def figures(code, result):
    return {"vos_mv": f"{result.vos_mv:.4f}".replace("-0.0000", "0.0000"),
            "code": str(code),
            "transients": str(result.transients),
            "gain": f"{result.gain:.4f}",
            "residual_uv": f"{result.residual_uv:.2f}",
            "step_uv": f"{result.step_uv:.2f}"}


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Input offset of the residue amplifier on ngspice.")
    parser.add_argument("--netlist", help="block netlist (default: SIGNOFF_NETLIST or build/netlist/residue_amp.spice)")
    parser.add_argument("--corner", help="corner such as tt_27 (default: SIGNOFF_CORNER or tt_27)")
    parser.add_argument("--code", type=int, help="gain code (default: the code the sizing predicts for the corner)")
    parser.add_argument("--dir", help="run folder (default: SIGNOFF_DIR or a new temporary folder)")
    args = parser.parse_args(argv)

    try:
        setup = bench.Setup.from_environment(args.netlist, args.corner, args.dir)
        code = args.code
        if code is None:
            code, note = bench.predicted_code(setup.corner)
            if note:
                print(f"note: the sizing gives no code for {setup.corner}, the bench runs at code {code}")
        result = null(setup, code)
    except (bench.BenchError, OffsetError, ValueError, OSError) as error:
        print(f"residue_amp offset: {error}", file=sys.stderr)
        return 1
    for name, value in figures(code, result).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
