import argparse
import math
import sys
from dataclasses import dataclass

from insetcells import calibrate
from insetcells.blocks.residue_amp import bench

COMMAND = "python -m insetcells.blocks.residue_amp.offset"

# The chord through the outputs at both ends of the input range read within 6 uV of a secant
# search converged to 10 uV, on six tt_0 mismatch samples of the schematic with offsets up to
# 4.9 mV, and takes one transient where the search took two to four.
INPUTS_MV = (-bench.INPUT_MV, bench.INPUT_MV)


class OffsetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Null:
    vos_mv: float
    gain: float
    outputs_mv: tuple       # differential output at each input, in the order simulated


# NULL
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


def crossing(points):
    """Input where the line through two (vin_mv, vd_mv) points crosses zero, and its slope.

    The outputs must lie on either side of zero, so the null is interpolated and never
    extrapolated.
    """
    (x0, y0), (x1, y1) = sorted(points)
    if x0 == x1:
        raise OffsetError(f"both inputs are {x0:.4f} mV")
    slope = (y1 - y0) / (x1 - x0)
    if not slope > 0:
        raise OffsetError(f"the output does not rise with the input: {y0:.4f} mV at {x0:.4f} mV "
                          f"and {y1:.4f} mV at {x1:.4f} mV")
    if not y0 <= 0 <= y1:
        raise OffsetError(f"the output is {y0:.4f} mV at {x0:.4f} mV and {y1:.4f} mV at {x1:.4f} mV, "
                          f"so the null lies outside the inputs")
    return x0 - y0 / slope, slope


def estimate(measure, inputs=INPUTS_MV):
    """Null of the outputs that `measure` returns in mV for the inputs in mV, run in one transient."""
    outputs = _outputs(measure(list(inputs)), inputs)
    vos, slope = crossing(list(zip(inputs, outputs)))
    return Null(vos, slope, tuple(outputs))


# BENCH
def null(setup, code):
    def measure(inputs):
        outputs = bench.simulate(setup, [(code, vin, setup.vcm_in) for vin in inputs], "offset")
        return [differential for differential, _ in outputs]
    return estimate(measure)


def figures(code, result):
    low, high = result.outputs_mv
    return {"vos_mv": f"{result.vos_mv:.4f}".replace("-0.0000", "0.0000"),
            "code": str(code),
            "gain": f"{result.gain:.4f}",
            "vd_low_mv": f"{low:.4f}",
            "vd_high_mv": f"{high:.4f}"}


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Input offset of the residue amplifier on ngspice.")
    parser.add_argument("--netlist", help="block netlist (default: SIGNOFF_NETLIST or build/netlist/residue_amp.spice)")
    parser.add_argument("--corner", help="corner such as tt_27 (default: SIGNOFF_CORNER or tt_27)")
    parser.add_argument("--code", type=int, help="gain code (default: the code that calibration picks at the "
                                                 "corner without mismatch)")
    parser.add_argument("--dir", help="run folder (default: SIGNOFF_DIR or a new temporary folder)")
    args = parser.parse_args(argv)

    try:
        setup = bench.Setup.from_environment(args.netlist, args.corner, args.dir)
        code = args.code
        if code is None:
            calibration = bench.calibrated(bench.nominal(setup))
            code = calibration.code
            if not calibration.bracketed:
                print(f"note: no code brackets gain {calibrate.TARGET}, the bench runs at end code {code}")
            print(f"cal_gain = {calibration.gain:.4f}")
        result = null(setup, code)
    except (bench.BenchError, calibrate.CalibrationError, OffsetError, ValueError, OSError) as error:
        print(f"residue_amp offset: {error}", file=sys.stderr)
        return 1
    for name, value in figures(code, result).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
