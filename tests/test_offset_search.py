import math
import pathlib

import pytest

from insetcells.blocks.residue_amp import bench, offset
from insetcells.blocks.residue_amp.offset import OffsetError

CASES = pathlib.Path(__file__).parent / "cases"
STANDIN = CASES / "residue_amp_standin.spice"


def linear(vos_mv, gain=4.0):
    return lambda inputs: [gain * (vin - vos_mv) for vin in inputs]


def bent(vos_mv, power=0.8):
    """Output that follows |vin - vos|^power, so the secant closes in slowly."""
    return lambda inputs: [4.0 * math.copysign(abs(vin - vos_mv) ** power, vin - vos_mv) for vin in inputs]


def fake_simulate(block, calls):
    def simulate(setup, entries, tag):
        calls.append(list(entries))
        return [(vd, 300.0) for vd in block([vin for _, vin, _ in entries])]
    return simulate


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


# SEARCH
@pytest.mark.parametrize("vos_mv", [1.234, -0.5])
def test_linear_block_of_either_sign(vos_mv):
    result = offset.search(linear(vos_mv))
    assert result.vos_mv == pytest.approx(vos_mv, abs=1e-9)
    assert result.gain == pytest.approx(4.0)
    assert result.transients == 2
    assert [vin for vin, _ in result.points][:2] == [2.0, 0.0]


def test_outputs_by_hand():
    # vd(0) = -4.0 mV and vd(2 mV) = +4.0 mV put the null at 1.0 mV with gain 4
    table = {2.0: 4.0, 0.0: -4.0, 1.0: 0.0}
    result = offset.search(lambda inputs: [table[vin] for vin in inputs])
    assert result.vos_mv == 1.0
    assert result.gain == 4.0
    assert result.transients == 2
    assert result.residual_uv == 0.0


@pytest.mark.parametrize("vos_mv, transients", [(0.0099, 1), (0.0101, 2), (-0.0099, 1), (-0.0101, 2)])
def test_null_within_the_tolerance_of_the_last_input(vos_mv, transients):
    result = offset.search(linear(vos_mv))
    assert result.transients == transients
    assert result.vos_mv == pytest.approx(vos_mv, abs=1e-9)


@pytest.mark.parametrize("vos_mv, inside", [(49.99, True), (50.01, False), (-49.99, True), (-50.01, False)])
def test_estimate_just_past_the_range(vos_mv, inside):
    if inside:
        assert offset.search(linear(vos_mv)).vos_mv == pytest.approx(vos_mv)
    else:
        with pytest.raises(OffsetError, match="outside ±50 mV"):
            offset.search(linear(vos_mv))


def test_slow_block_converges_on_the_last_transient():
    result = offset.search(bent(0.6))
    assert result.transients == offset.MAX_TRANSIENTS == 4
    assert result.vos_mv == pytest.approx(0.6, abs=0.01)


def test_slow_block_one_transient_past_the_limit_fails():
    with pytest.raises(OffsetError, match="no null within 0.01 mV after 4 transients"):
        offset.search(bent(-0.5))
    assert offset.search(bent(-0.5), limit=5).transients == 5


@pytest.mark.parametrize("block, message", [
    (lambda inputs: [7.0 for _ in inputs], "does not rise"),
    (linear(1.0, gain=-4.0), "does not rise"),
    (lambda inputs: [4.0 * (vin - 1.0) if vin != 0.0 else math.nan for vin in inputs], "not finite"),
    (lambda inputs: [math.nan for _ in inputs], "not finite"),
    (lambda inputs: [4.0], "2 inputs gave 1 outputs"),
    (lambda inputs: None, "expected one differential output"),
])
def test_bad_block_fails(block, message):
    with pytest.raises(OffsetError, match=message):
        offset.search(block)


def test_slope_turning_negative_fails():
    # Rises over the first transient, then reads below the output at 0 mV at the estimate
    outputs = iter([[4.0, -4.0], [-6.0]])
    with pytest.raises(OffsetError, match="does not rise"):
        offset.search(lambda inputs: next(outputs))


# COMMAND
def test_command_runs_at_the_predicted_code(monkeypatch, tmp_path, capsys):
    calls = []
    monkeypatch.setattr(bench, "simulate", fake_simulate(linear(-0.5), calls))
    assert offset.main(["--netlist", str(STANDIN), "--dir", str(tmp_path), "--corner", "ss_27"]) == 0
    figures = printed(capsys.readouterr().out)
    predicted, _ = bench.predicted_code("ss_27")
    assert figures["vos_mv"] == "-0.5000"
    assert (figures["code"], figures["transients"], figures["gain"]) == (str(predicted), "2", "4.0000")
    assert len(calls) == 2
    assert [len(entries) for entries in calls] == [2, 1]
    assert {code for entries in calls for code, _, _ in entries} == {predicted}
    assert {vcm for entries in calls for _, _, vcm in entries} == {bench.VCM_IN}


def test_command_takes_a_code(monkeypatch, tmp_path, capsys):
    calls = []
    monkeypatch.setattr(bench, "simulate", fake_simulate(linear(1.234), calls))
    assert offset.main(["--netlist", str(STANDIN), "--dir", str(tmp_path), "--code", "71"]) == 0
    assert printed(capsys.readouterr().out)["vos_mv"] == "1.2340"
    assert {code for entries in calls for code, _, _ in entries} == {71}


def test_failed_search_prints_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(bench, "simulate", fake_simulate(bent(-0.5), []))
    assert offset.main(["--netlist", str(STANDIN), "--dir", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert " = " not in out
    assert "after 4 transients" in err


def test_failed_simulation_fails(monkeypatch, tmp_path):
    def broken(setup, entries, tag):
        raise bench.BenchError("ngspice exited with 1")
    monkeypatch.setattr(bench, "simulate", broken)
    assert offset.main(["--netlist", str(STANDIN), "--dir", str(tmp_path)]) == 1


def test_missing_netlist_fails(tmp_path):
    assert offset.main(["--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path), "--code", "64"]) == 1


# END TO END
def test_stand_in_block_has_no_offset(tmp_path, capsys):
    assert offset.main(["--netlist", str(STANDIN), "--dir", str(tmp_path), "--code", "64"]) == 0
    figures = printed(capsys.readouterr().out)
    assert abs(float(figures["vos_mv"])) < 0.05
    assert 3.0 < float(figures["gain"]) < 6.0
    assert int(figures["transients"]) <= 2
