import math
from collections.abc import Mapping
from dataclasses import dataclass

TARGET = 4.0            # fine full scale over the coarse LSB
INPUT_MV = 12.5         # half a coarse LSB
FINE_BITS = 7
FINE_SPAN_MV = 100.0    # differential full scale of the fine stage
PER_CALL = 2            # most codes asked for in one measurement
SPREAD = 6              # the first measurement takes the codes this far on each side of the predicted
                        # one, so its slope spans more than the uneven steps of the fractional bits


class CalibrationError(Exception):
    pass


@dataclass(frozen=True)
class Calibration:
    code: int
    gain: float
    error_signed_pct: float
    calls: int
    bracketed: bool
    table: dict             # code to (vout_pos_mv, vout_neg_mv)


# FIGURES
def gain(vout_pos_mv, vout_neg_mv, input_mv=INPUT_MV):
    return (vout_pos_mv - vout_neg_mv) / (2 * input_mv)


def error_pct(value, target=TARGET):
    return 100 * (value - target) / target


def fine_readout(millivolts):
    lsb = FINE_SPAN_MV / 2 ** FINE_BITS
    code = math.floor(millivolts / lsb) + 2 ** (FINE_BITS - 1)
    return min(max(code, 0), 2 ** FINE_BITS - 1)


# MEASUREMENT
def _record(answer, codes, table, input_mv):
    if not isinstance(answer, Mapping):
        raise ValueError(f"the measurement returned {type(answer).__name__}, not a table of codes")
    for code in codes:
        if code not in answer:
            raise ValueError(f"the measurement has no result for code {code}")
        try:
            positive, negative = (float(value) for value in answer[code])
        except (TypeError, ValueError):
            raise ValueError(f"code {code}: expected two output voltages in mV, got {answer[code]!r}") from None
        if not (math.isfinite(positive) and math.isfinite(negative)):
            raise ValueError(f"code {code}: an output is not finite ({positive} mV, {negative} mV)")
        if positive <= negative:
            raise ValueError(f"code {code}: the output at +{input_mv} mV ({positive} mV) is not above "
                             f"the output at -{input_mv} mV ({negative} mV)")
        table[code] = (positive, negative)


# SEARCH
def _nearest(codes, gains, target):
    return min(codes, key=lambda code: (abs(gains[code] - target), code))


def _next(gains, target, top):
    """Either (code, bracketed, []) once decided, or (None, None, codes to measure next)."""
    measured = sorted(gains)
    side = {code: (gains[code] > target) - (gains[code] < target) for code in measured}

    hits = [code for code in measured if side[code] == 0]
    if hits:
        return hits[0], True, []

    # Narrowest sign change
    # A bank that is not monotonic at a carry still yields a sign change here, so the
    # search settles on one of the boundaries instead of stopping.
    changes = [(high - low, low, high) for low, high in zip(measured, measured[1:]) if side[low] != side[high]]
    if changes:
        width, low, high = min(changes)
        if width == 1:
            return _nearest((low, high), gains, target), True, []

        # Interpolate inside the bracket and measure the two codes around the crossing
        crossing = low + (target - gains[low]) * width / (gains[high] - gains[low])
        below = math.floor(crossing)
        return None, None, sorted(code for code in (below, below + 1) if low < code < high)

    # Sense of the bank
    first, last = gains[measured[0]], gains[measured[-1]]
    sense = (last > first) - (last < first)
    if sense == 0:
        if 0 in gains and top in gains:
            return _nearest((0, top), gains, target), False, []
        return None, None, sorted({0, top} - set(gains))

    # Secant step from the measured slope, to the code where the line crosses the target
    direction = sense if side[measured[0]] < 0 else -sense
    end = top if direction > 0 else 0
    if end in gains:
        return end, False, []
    near = measured[-1] if direction > 0 else measured[0]
    slope = (last - first) / (measured[-1] - measured[0])
    crossing = near + (target - gains[near]) / slope
    if (crossing - end) * direction >= 0:
        return None, None, [end]
    if abs(crossing - near) > 2:
        below = math.floor(crossing)
        return None, None, sorted(code for code in (below, below + 1) if (code - near) * direction > 0
                                  and (end - code) * direction >= 0)

    # Widening window, where the secant lands next to the measured codes. The end code goes
    # into the same call, so a bank that cannot reach the target is known after two calls.
    window = {near + 2 * direction}
    return None, None, sorted({code for code in window if (code - near) * (end - code) > 0} | {end})


def search(measure, predicted, bits=7, target=TARGET, input_mv=INPUT_MV, max_calls=8):
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise ValueError(f"bits must be a positive integer, got {bits!r}")
    top = 2 ** bits - 1
    if isinstance(predicted, bool) or not isinstance(predicted, int) or not 0 <= predicted <= top:
        raise ValueError(f"predicted code {predicted!r} is not an integer from 0 to {top}")
    if isinstance(max_calls, bool) or not isinstance(max_calls, int) or max_calls < 1:
        raise ValueError(f"max_calls must be a positive integer, got {max_calls!r}")
    if not (math.isfinite(target) and target > 0 and math.isfinite(input_mv) and input_mv > 0):
        raise ValueError(f"target {target!r} and input {input_mv!r} mV must be positive")

    table, gains = {}, {}
    codes = sorted({min(max(code, 0), top) for code in (predicted - SPREAD, predicted + SPREAD)})
    calls = 0
    while True:
        if calls == max_calls:
            seen = ", ".join(f"{code}: {gains[code]:.4f}" for code in sorted(gains))
            raise CalibrationError(f"no adjacent codes bracket gain {target} after {calls} measurements "
                                   f"(measured {seen})")
        answer = measure(list(codes))
        calls += 1
        _record(answer, codes, table, input_mv)
        for code in codes:
            gains[code] = gain(*table[code], input_mv)

        code, bracketed, codes = _next(gains, target, top)
        if code is not None:
            return Calibration(code, gains[code], error_pct(gains[code], target), calls, bracketed, dict(table))


# REPORT
def report(result, readout=True):
    lines = [f"code = {result.code}",
             f"gain = {result.gain:.4f}",
             f"error_pct = {abs(result.error_signed_pct):.4f}",
             f"error_signed_pct = {result.error_signed_pct:.4f}",
             f"bracketed = {int(result.bracketed)}",
             f"calls = {result.calls}"]
    if readout:
        positive, negative = result.table[result.code]
        lines += [f"readout_pos = {fine_readout(positive)}",
                  f"readout_neg = {fine_readout(negative)}"]
    return "\n".join(lines)
