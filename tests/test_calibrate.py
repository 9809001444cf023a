import ast
import math
import pathlib

import pytest

from insetcells import calibrate
from insetcells.calibrate import CalibrationError, fine_readout, report, search


def block(g0, slope, offset=0.0):
    """Outputs at ±12.5 mV of a block whose gain is g0 - slope * code."""
    calls = []

    def measure(codes):
        calls.append(list(codes))
        return {code: ((g0 - slope * code) * 12.5 + offset, -(g0 - slope * code) * 12.5 + offset) for code in codes}

    measure.calls = calls
    return measure


def through(code, fraction, slope):
    """g0 that puts gain 4.0 a fraction of a step past code, towards higher codes."""
    return 4.0 + slope * (code + fraction)


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines())


# GAIN FORMULA
def test_gain_by_hand():
    assert calibrate.gain(50.0, -50.0) == 4.0
    assert calibrate.gain(49.375, -49.375) == pytest.approx(3.95, abs=1e-12)
    assert calibrate.gain(53.0, -47.0) == 4.0


# ERROR OF THE PICKED CODE
def test_bank_topping_out_at_3p95_reads_minus_1p25():
    measure = block(3.95, 0.01)
    result = search(measure, predicted=2)
    assert (result.code, result.bracketed) == (0, False)
    assert result.gain == pytest.approx(3.95)
    assert result.error_signed_pct == pytest.approx(-1.25)
    lines = figures(report(result))
    assert (lines["error_pct"], lines["error_signed_pct"], lines["bracketed"]) == ("1.2500", "-1.2500", "0")


def test_bracket_pick_at_3p95_reads_minus_1p25():
    # codes 40 and 41 read 4.06 and 3.95, so 41 is nearer
    measure = block(4.06 + 0.11 * 40, 0.11)
    result = search(measure, predicted=40)
    assert (result.code, result.bracketed, result.calls) == (41, True, 2)
    assert measure.calls == [[34, 46], [40, 41]]
    lines = figures(report(result))
    assert (lines["gain"], lines["error_pct"], lines["error_signed_pct"]) == ("3.9500", "1.2500", "-1.2500")


def test_offset_does_not_move_the_code():
    picks = set()
    for offset in (0.0, 3.0, -3.0):
        result = search(block(through(63, 0.45, 0.015), 0.015, offset), predicted=60)
        picks.add((result.code, round(result.gain, 9), result.calls))
    assert picks == {(63, 4.00675, 2)}


# NEARER OF THE TWO
@pytest.mark.parametrize("upper, lower, picked", [(4.01, 3.995, 64), (4.005, 3.99, 63)])
def test_nearer_neighbour_in_both_orders(upper, lower, picked):
    slope = upper - lower
    result = search(block(upper + slope * 63, slope), predicted=50)
    assert result.bracketed
    assert result.code == picked
    assert calibrate.gain(*result.table[63]) == pytest.approx(upper)
    assert calibrate.gain(*result.table[64]) == pytest.approx(lower)


def test_code_exactly_at_target_ends_the_search():
    measure = block(4.0 + 0.03125 * 63, 0.03125)
    result = search(measure, predicted=60)
    assert (result.code, result.gain, result.error_signed_pct, result.calls) == (63, 4.0, 0.0, 2)
    assert measure.calls[1] == [63, 64]


def test_bank_stepping_back_at_the_carry_still_brackets():
    # gain crosses 4.0 between 62 and 63, 63 and 64, and 65 and 66
    straight = block(through(62, 0.5, 0.015), 0.015)

    def measure(codes):
        return {code: (positive + 0.5 * (code >= 64), negative - 0.5 * (code >= 64))
                for code, (positive, negative) in straight(codes).items()}

    gains = {code: calibrate.gain(*outputs) for code, outputs in measure(range(128)).items()}
    result = search(measure, predicted=40)
    assert result.bracketed
    assert any((gains[code] - 4.0) * (result.gain - 4.0) < 0 for code in (result.code - 1, result.code + 1))


# SENSE OF THE BANK
@pytest.mark.parametrize("slope", [0.013, -0.013])
@pytest.mark.parametrize("predicted", [20, 70, 110])
def test_either_sense_calibrates(slope, predicted):
    g0 = through(70, 0.3, slope)
    result = search(block(g0, slope), predicted)
    assert result.bracketed
    assert result.code == 70
    assert abs(result.error_signed_pct) < 0.2


# LIMITS BY COUNT
def test_predicted_code_holds_the_boundary():
    measure = block(through(63, 0.2, 0.013), 0.013)
    result = search(measure, predicted=63)
    assert (result.code, result.calls) == (63, 2)
    assert measure.calls == [[57, 69], [63, 64]]


def test_far_prediction_takes_one_secant_step():
    measure = block(through(100, 0.2, 0.01), 0.01)
    result = search(measure, predicted=10, max_calls=2)
    assert (result.code, result.bracketed, result.calls) == (100, True, 2)
    assert measure.calls == [[4, 16], [100, 101]]


def test_curved_bank_needs_more_secant_steps():
    # gain falls as the square of the code, so each secant lands short of the crossing
    def measure(codes):
        return {code: (gain * 12.5, -gain * 12.5) for code in codes for gain in [4.6 - 0.6 * (code / 100) ** 2]}

    result = search(measure, predicted=10, max_calls=6)
    assert result.bracketed and result.code == 100
    assert 3 <= result.calls <= 6


def test_one_call_short_raises():
    with pytest.raises(CalibrationError, match="after 1 measurements"):
        search(block(through(100, 0.2, 0.01), 0.01), predicted=10, max_calls=1)


def test_end_codes_clamp_the_first_call():
    measure = block(through(0, 0.2, 0.01), 0.01)
    result = search(measure, predicted=0)
    assert measure.calls == [[0, 6], [1]]
    assert (result.code, result.calls) == (0, 2)


# NO BRACKET
@pytest.mark.parametrize("g0, slope, code", [
    (3.95, 0.001, 0),           # every gain below, falling with code
    (3.7, -0.001, 127),         # every gain below, rising with code
    (4.3, 0.001, 127),          # every gain above, falling with code
    (4.2, -0.001, 0),           # every gain above, rising with code
])
def test_no_bracket_returns_the_nearest_end(g0, slope, code):
    result = search(block(g0, slope), predicted=64)
    assert (result.code, result.bracketed, result.calls) == (code, False, 2)
    assert result.gain == pytest.approx(g0 - slope * code)
    assert figures(report(result))["bracketed"] == "0"


def test_flat_bank_measures_both_ends():
    measure = block(3.0, 0.0)
    result = search(measure, predicted=64)
    assert measure.calls == [[58, 70], [0, 127]]
    assert (result.code, result.bracketed) == (0, False)


# GARBLED MEASUREMENTS
def garble(change):
    good = block(through(63, 0.2, 0.013), 0.013)

    def measure(codes):
        answer = good(codes)
        change(answer)
        return answer

    return measure


@pytest.mark.parametrize("change, message", [
    (lambda answer: answer.pop(69), "no result for code 69"),
    (lambda answer: answer.update({63: (math.nan, -50.0)}), "not finite"),
    (lambda answer: answer.update({63: (50.0, -math.inf)}), "not finite"),
    (lambda answer: answer.update({63: (10.0, 10.0)}), "not above"),
    (lambda answer: answer.update({63: (-50.0, 50.0)}), "not above"),
    (lambda answer: answer.update({63: (50.0,)}), "two output voltages"),
])
def test_garbled_measurement_raises(change, message):
    with pytest.raises(ValueError, match=message):
        search(garble(change), predicted=63)


@pytest.mark.parametrize("predicted", [-1, 128, 63.0])
def test_predicted_code_out_of_range(predicted):
    with pytest.raises(ValueError, match="predicted code"):
        search(block(4.0, 0.01), predicted)


# READOUT
@pytest.mark.parametrize("millivolts, code", [(0.0, 64), (50.0, 127), (-50.0, 0), (-50.1, 0), (0.78, 64), (0.79, 65)])
def test_fine_readout(millivolts, code):
    assert fine_readout(millivolts) == code


def test_readout_cannot_tell_3p95_from_4():
    assert (fine_readout(49.375), fine_readout(-49.375)) == (127, 0)
    assert (fine_readout(50.0), fine_readout(-50.0)) == (127, 0)


def test_report_lines():
    result = calibrate.Calibration(63, 4.0123, 0.3075, 2, True, {63: (50.15375, -50.15375)})
    assert report(result).splitlines() == [
        "code = 63", "gain = 4.0123", "error_pct = 0.3075", "error_signed_pct = 0.3075",
        "bracketed = 1", "calls = 2", "readout_pos = 127", "readout_neg = 0"]
    assert report(result, readout=False).splitlines()[-1] == "calls = 2"


# DEPENDENCIES
def test_search_imports_nothing_of_the_amplifier():
    """No import of the amplifier, also none inside a function, where a circle would hide."""
    tree = ast.parse(pathlib.Path(calibrate.__file__).read_text())
    imported = [alias.name for node in ast.walk(tree) if isinstance(node, ast.Import) for alias in node.names]
    imported += [node.module or "" for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)]
    assert "math" in imported
    assert [name for name in imported if name.startswith("insetcells")] == []
