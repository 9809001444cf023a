import json
import math
import pathlib

import pytest

from insetcells.blocks.residue_amp import bench, offset
from insetcells.blocks.residue_amp.offset import OffsetError

CASES = pathlib.Path(__file__).parent / "cases"
STANDIN = CASES / "residue_amp_standin.spice"
EXTRACTED = CASES / "residue_amp_extracted_standin.spice"


def linear(vos_mv, gain=4.0):
    return lambda inputs: [gain * (vin - vos_mv) for vin in inputs]


def fake_simulate(block, calls):
    def simulate(setup, entries, tag):
        calls.append(list(entries))
        return [(vd, 300.0) for vd in block([vin for _, vin, _ in entries])]
    return simulate


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


# NULL
@pytest.mark.parametrize("vos_mv", [1.234, -0.5, 0.0])
def test_linear_block_of_either_sign(vos_mv):
    result = offset.estimate(linear(vos_mv))
    assert result.vos_mv == pytest.approx(vos_mv, abs=1e-12)
    assert result.gain == pytest.approx(4.0)
    assert result.outputs_mv == pytest.approx((4.0 * (-12.5 - vos_mv), 4.0 * (12.5 - vos_mv)))


def test_null_by_hand():
    # -54 mV at -12.5 mV and +46 mV at +12.5 mV: slope 4, zero 13.5 mV above -12.5 mV
    table = {-12.5: -54.0, 12.5: 46.0}
    result = offset.estimate(lambda inputs: [table[vin] for vin in inputs])
    assert (result.vos_mv, result.gain) == (1.0, 4.0)


def test_inputs_in_either_order():
    table = {-12.5: -54.0, 12.5: 46.0}
    for inputs in ((-12.5, 12.5), (12.5, -12.5)):
        result = offset.estimate(lambda asked: [table[vin] for vin in asked], inputs)
        assert (result.vos_mv, result.gain) == (1.0, 4.0)


def test_one_transient_on_either_side_of_zero():
    asked = []
    offset.estimate(lambda inputs: asked.append(inputs) or linear(0.3)(inputs))
    assert asked == [[-12.5, 12.5]]


@pytest.mark.parametrize("vos_mv, inside", [(12.49, True), (12.5, True), (12.51, False),
                                            (-12.49, True), (-12.5, True), (-12.51, False)])
def test_null_just_past_the_inputs(vos_mv, inside):
    if inside:
        assert offset.estimate(linear(vos_mv)).vos_mv == pytest.approx(vos_mv)
    else:
        with pytest.raises(OffsetError, match="null lies outside the inputs"):
            offset.estimate(linear(vos_mv))


@pytest.mark.parametrize("block, message", [
    (lambda inputs: [7.0 for _ in inputs], "does not rise"),
    (linear(1.0, gain=-4.0), "does not rise"),
    (lambda inputs: [4.0 * vin if vin > 0 else math.nan for vin in inputs], "not finite"),
    (lambda inputs: [math.inf for _ in inputs], "not finite"),
    (lambda inputs: [4.0], "2 inputs gave 1 outputs"),
    (lambda inputs: [4.0, 5.0, 6.0], "2 inputs gave 3 outputs"),
    (lambda inputs: None, "expected one differential output"),
    (lambda inputs: ["-50.0", "fifty"], "expected one differential output"),
])
def test_garbled_outputs_fail(block, message):
    with pytest.raises(OffsetError, match=message):
        offset.estimate(block)


def test_equal_inputs_fail():
    with pytest.raises(OffsetError, match="both inputs"):
        offset.estimate(linear(0.0), (1.0, 1.0))


# COMMAND
def banked(block, crossing, calls):
    """A block whose gain falls by 0.0146 a code and passes 4.0 at `crossing`, with the offset of `block`."""
    def simulate(setup, entries, tag):
        calls.append((tag, list(entries), setup.header))
        return [((4.0 + 0.0146 * (crossing - code)) / 4.0 * vd, 300.0)
                for (code, _, _), vd in zip(entries, block([vin for _, vin, _ in entries]))]
    return simulate


@pytest.mark.parametrize("netlist, kind", [(STANDIN, "schematic"), (EXTRACTED, "extracted")])
def test_command_runs_at_the_calibrated_code(monkeypatch, tmp_path, capsys, netlist, kind):
    predicted = bench.predicted_codes("ss_27")[kind]
    calls = []
    monkeypatch.setattr(bench, "simulate", banked(linear(-0.5), predicted + 3.3, calls))
    assert offset.main(["--netlist", str(netlist), "--dir", str(tmp_path), "--corner", "ss_27"]) == 0
    out = capsys.readouterr().out
    figures = printed(out)
    assert f"note: {kind} netlist, calibration starts from the predicted code {predicted}" in out
    assert (figures["vos_mv"], figures["code"]) == ("-0.5000", str(predicted + 3))
    assert [tag for tag, _, _ in calls if tag != "gain"] == ["offset"]
    assert calls[-1][1] == [(predicted + 3, -12.5, bench.VCM_IN), (predicted + 3, 12.5, bench.VCM_IN)]


def test_sample_runs_at_the_calibration_of_its_corner_without_mismatch(monkeypatch, tmp_path, capsys):
    calls = []
    monkeypatch.setattr(bench, "simulate", banked(linear(1.5), 40.3, calls))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "residue_header_tt_0.spice"))
    assert offset.main(["--netlist", str(STANDIN), "--dir", str(tmp_path / "nominal"), "--corner", "tt_0"]) == 0
    nominal = printed(capsys.readouterr().out)
    calibrating = len(calls)
    assert {header.name for tag, _, header in calls if tag == "gain"} == {"residue_header_tt_0.spice"}

    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "residue_header_tt_0_sample_7.spice"))
    assert offset.main(["--netlist", str(STANDIN), "--dir", str(tmp_path / "sample"), "--corner", "tt_0"]) == 0
    out = capsys.readouterr().out
    assert "calibration read from" in out
    assert printed(out)["code"] == nominal["code"] == "40"
    assert len(calls) == calibrating + 1
    assert calls[-1][0] == "offset" and calls[-1][2].name == "residue_header_tt_0_sample_7.spice"


def test_command_takes_a_code(monkeypatch, tmp_path, capsys):
    calls = []
    monkeypatch.setattr(bench, "simulate", fake_simulate(linear(1.234, gain=4.4), calls))
    assert offset.main(["--netlist", str(STANDIN), "--dir", str(tmp_path), "--code", "71"]) == 0
    assert printed(capsys.readouterr().out)["vos_mv"] == "1.2340"
    assert calls == [[(71, -12.5, bench.VCM_IN), (71, 12.5, bench.VCM_IN)]]


def test_null_outside_the_inputs_prints_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(bench, "simulate", fake_simulate(linear(13.0), []))
    assert offset.main(["--netlist", str(STANDIN), "--dir", str(tmp_path), "--code", "64"]) == 1
    out, err = capsys.readouterr()
    assert " = " not in out
    assert "outside the inputs" in err


def test_failed_calibration_fails(monkeypatch, tmp_path, capsys):
    def broken(setup, entries, tag):
        raise bench.BenchError("ngspice exited with 1")
    monkeypatch.setattr(bench, "simulate", broken)
    assert offset.main(["--netlist", str(STANDIN), "--dir", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path):
    assert offset.main(["--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path), "--code", "64"]) == 1
    assert offset.main(["--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path)]) == 1


def test_parameter_set_without_the_corner_fails(monkeypatch, tmp_path, capsys):
    calls = []
    monkeypatch.setattr(bench, "simulate", fake_simulate(linear(0.0), calls))
    (tmp_path / "residue_amp.json").write_text(json.dumps({"predicted_code": {"tt_27": 49},
                                                           "predicted_code_extracted": {"tt_27": 77}}))
    monkeypatch.setattr(bench, "PARAMETERS", tmp_path / "residue_amp.json")
    assert offset.main(["--netlist", str(STANDIN), "--dir", str(tmp_path), "--corner", "ss_0"]) == 1
    assert "no predicted_code for ss_0" in capsys.readouterr().err
    assert calls == []


# END TO END
def test_stand_in_block_has_no_offset(tmp_path, capsys):
    assert offset.main(["--netlist", str(STANDIN), "--dir", str(tmp_path), "--code", "64"]) == 0
    figures = printed(capsys.readouterr().out)
    assert abs(float(figures["vos_mv"])) < 0.05
    assert 3.0 < float(figures["gain"]) < 6.0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["offset_1"]
