import math
import re

import pytest

from insetcells.blocks.residue_amp import bench, interface
from insetcells.blocks.residue_amp.bench import BenchError
from test_residue_bench import waveforms

ENTRIES = [(64, 0.0, 0.45)] * 3
STEP = 0.01


def level(points, time):
    return bench.value_at(points, time) if time <= points[-1][0] else points[-1][1]


def made_up(periods=6, vocm=250.0, tau=0.5, step=-25.0, drift=0.0, hold=0.0, differentials=None):
    """(ns, OUTP mV, OUTN mV) rows of a common mode that rises from 0 with time constant tau after
    every CLKA fall, freezes at the SMP fall and steps by `step` 0.1 ns later."""
    differentials = differentials or [0.0] * periods
    rows = []
    for sample in range(round(bench.start(periods + 1) / STEP) + 1):
        time = sample * STEP
        index = math.floor((time - bench.start(1)) / bench.PERIOD)
        local = time - bench.start(index + 1)
        common = (vocm + drift * index) * (1 - math.exp(-min(local, interface.OPEN) / tau))
        if local >= interface.OPEN + 0.1:
            common += step + hold * (local - interface.OPEN - 0.1) / (interface.HELD - interface.OPEN - 0.1)
        half = differentials[min(max(index, 0), periods - 1)] / 2
        rows.append((time, common + half, common - half))
    return rows


def written(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


# STIMULUS
def test_smp_stays_low_while_rst_is_high():
    waves = waveforms(interface.smp_low_in_reset(ENTRIES))
    for time in [STEP * k for k in range(round(bench.stop_time(len(ENTRIES)) / STEP))]:
        if level(waves["RST"], time) == 1.2:
            assert level(waves["SMP"], time) == 0.0
        if level(waves["SMP"], time) == 1.2:
            assert level(waves["RST"], time) == 0.0


def test_smp_rises_with_the_rst_fall_and_falls_as_in_the_benches():
    changed = waveforms(interface.smp_low_in_reset(ENTRIES))
    normal = waveforms(bench.periods(ENTRIES))
    for index in range(len(ENTRIES) + 1):
        start = bench.start(index)
        rst_fall = start + bench.RESET_FALL - bench.PERIOD
        assert level(changed["SMP"], rst_fall - 0.01) == level(changed["RST"], rst_fall + bench.EDGE) == 0.0
        assert level(changed["SMP"], rst_fall + bench.EDGE) == level(changed["RST"], rst_fall - 0.01) == 1.2
        assert level(changed["SMP"], start + bench.SMP_FALL) == 1.2
        assert level(changed["SMP"], start + bench.SMP_FALL + bench.EDGE) == 0.0
    assert {name: points for name, points in changed.items() if name != "SMP"} == \
           {name: points for name, points in normal.items() if name != "SMP"}


def test_stimulus_without_one_smp_source_raises(monkeypatch):
    monkeypatch.setattr(bench, "periods", lambda *arguments: "* no sources\n")
    with pytest.raises(BenchError, match="0 VSMP sources"):
        interface.smp_low_in_reset(ENTRIES)


def test_bad_periods_raise():
    with pytest.raises(ValueError, match="code 128"):
        interface.smp_low_in_reset([(128, 0.0, 0.45)])


# WAVEFORM
def test_outputs_read_back(tmp_path):
    path = written(tmp_path / "outputs.txt", ["time v(outp) v(outn)", "0 0.1 0.2", "1e-11 0.3 0.1"])
    rows = bench.read_outputs(path)
    assert rows == [pytest.approx((0.0, 100.0, 200.0)), pytest.approx((0.01, 300.0, 100.0))]
    assert interface.common_mode(rows)[1] == pytest.approx((0.01, 200.0))
    assert interface.differential(rows)[1] == pytest.approx((0.01, 200.0))


@pytest.mark.parametrize("lines, message", [
    (["time v(outp)", "0 0.1"], "header"),
    (["time v(outp) v(outn)", "0 0.1 0.2", "1e-11 0.3"], "line 3: cannot read"),
    (["time v(outp) v(outn)", "0 0.1 0.2", "1e-11 nan 0.1"], "not finite"),
    (["time v(outp) v(outn)", "1e-11 0.1 0.2", "1e-11 0.3 0.1"], "does not increase"),
    (["time v(outp) v(outn)", "0 0.1 0.2"], "fewer than two"),
])
def test_garbled_outputs_raise(tmp_path, lines, message):
    with pytest.raises(BenchError, match=message):
        bench.read_outputs(written(tmp_path / "outputs.txt", lines))


def test_missing_outputs_raise(tmp_path):
    with pytest.raises(BenchError, match="no waveform"):
        bench.read_outputs(tmp_path / "outputs.txt")


@pytest.mark.parametrize("time", [-0.001, 2.001])
def test_value_just_outside_the_waveform_raises(time):
    samples = [(0.0, 0.0), (2.0, 4.0)]
    assert bench.value_at(samples, 0.5) == 1.0
    with pytest.raises(BenchError, match="outside the waveform"):
        bench.value_at(samples, time)


# FIGURES
def test_figures_of_a_made_up_period():
    tau, vocm = 0.5, 250.0
    figures = interface.period_figures(made_up(tau=tau, vocm=vocm), 3)
    reference = vocm * (1 - math.exp(-interface.OPEN / tau))
    settled = -tau * math.log(interface.BAND_MV / vocm + math.exp(-interface.OPEN / tau))
    assert figures["vocm_mv"] == pytest.approx(reference)
    assert figures["vocm_held_mv"] == pytest.approx(reference - 25.0)
    assert figures["smp_step_mv"] == pytest.approx(-25.0)
    assert figures["cm_settle_ns"] == pytest.approx(settled - interface.CROSSING, abs=1e-3)


@pytest.mark.parametrize("bump, later", [(0.99, False), (1.01, True)])
def test_late_bump_just_past_the_band_sets_the_settling(bump, later):
    samples = [(time * STEP, 0.0 if time < 100 else 100.0) for time in range(301)]
    samples[250] = (2.5, 100.0 + bump)
    settled = interface.settling(samples, 0.0, 3.0)
    assert (settled > 2.5) == later
    assert settled == pytest.approx(2.5 if later else 1.0, abs=1e-3)


def test_flat_common_mode_has_no_settling():
    with pytest.raises(BenchError, match="no settling to time"):
        interface.settling([(0.0, 100.0), (4.0, 100.5)], 0.0, 3.0)


@pytest.mark.parametrize("hold, fails", [(0.099, False), (0.101, True)])
def test_hold_just_past_its_limit_raises(hold, fails):
    rows = made_up(hold=hold * (interface.HELD - interface.OPEN - 0.1) / (interface.HELD - interface.AFTER))
    if fails:
        with pytest.raises(BenchError, match="has not settled"):
            interface.period_figures(rows, 3)
    else:
        interface.period_figures(rows, 3)


@pytest.mark.parametrize("drift, fails", [(0.99, False), (1.01, True)])
def test_drift_just_past_steady_state_raises(drift, fails):
    rows = made_up(drift=drift / (1 - math.exp(-interface.OPEN / 0.5)))
    if fails:
        with pytest.raises(BenchError, match="still moves"):
            interface.steady(rows, 4)
    else:
        assert interface.steady(rows, 4)["vocm_drift_mv"] == pytest.approx(drift)


def test_steady_state_needs_two_periods():
    with pytest.raises(ValueError, match="at least two"):
        interface.steady(made_up(), 1)


def test_gain_of_made_up_periods():
    rows = made_up(differentials=[0.0, 0.0, 0.0, 0.0, 50.0, -49.0])
    assert interface.gain(rows, 4, 5) == pytest.approx(99.0 / 25.0)


# COMMAND LINE
def test_study_prints_both_stimuli(monkeypatch, tmp_path, capsys):
    def simulate(setup, code, smp_low=False):
        return made_up(periods=8, vocm=350.0 if smp_low else 250.0,
                       differentials=[0.0] * 4 + [50.0, 50.0, -50.0, -50.0])

    monkeypatch.setattr(interface, "simulate", simulate)
    assert interface.main(["--code", "56", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["code"] == "56"
    assert float(printed["vocm_change_smp_low_mv"]) == pytest.approx(100.0 * (1 - math.exp(-7.5)), abs=1e-3)
    assert float(printed["gain"]) == float(printed["gain_smp_low"]) == pytest.approx(4.0)


def test_missing_netlist_fails_before_ngspice(tmp_path, capsys):
    assert interface.main(["--netlist", str(tmp_path / "none.spice"), "--code", "56", "--dir", str(tmp_path)]) == 1
    assert "no block netlist" in capsys.readouterr().err
