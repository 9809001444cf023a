import json
import math
import pathlib
import re

import pytest

from insetcells import calibrate
from insetcells.blocks.residue_amp import bench
from insetcells.blocks.residue_amp.bench import BenchError

CASES = pathlib.Path(__file__).parent / "cases"
STANDIN = CASES / "residue_amp_standin.spice"
TWO = bench.names(2)


def waveforms(text):
    """{source: [(ns, value)]} from a stimulus file, with {vdd} read as 1.2."""
    joined = re.sub(r"\n\+ ", " ", text)
    found = {}
    for line in joined.splitlines():
        match = re.match(r"^V(\w+) \w+ 0 PWL\((.*)\)$", line)
        if match:
            words = match.group(2).replace("{vdd}", "1.2").split()
            found[match.group(1)] = [(float(words[k][:-1]), float(words[k + 1])) for k in range(0, len(words), 2)]
    return found


def level(points, time):
    value = points[0][1]
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if t1 <= time <= t2:
            return v1 + (v2 - v1) * (time - t1) / (t2 - t1) if t2 > t1 else v2
        if time > t2:
            value = v2
    return value


def edges(points, rising):
    """Start of every rising or falling ramp, in ns."""
    return [t1 for (t1, v1), (t2, v2) in zip(points, points[1:]) if t2 > t1 and (v2 > v1) == rising and v2 != v1]


# STIMULUS
def test_warm_up_repeats_the_first_period():
    waves = waveforms(bench.periods([(5, 12.5, 0.45), (100, -12.5, 0.40)]))
    warm_up = bench.start(0) + 1.0
    assert level(waves["SRCP"], warm_up) == pytest.approx(0.45625)
    assert level(waves["SRCN"], warm_up) == pytest.approx(0.44375)
    assert [level(waves[f"G{bit}"], warm_up) for bit in range(7)] == [1.2, 0.0, 1.2, 0.0, 0.0, 0.0, 0.0]
    assert level(waves["SRCP"], bench.sample_time(0)) == pytest.approx(0.45625)
    assert level(waves["SRCP"], bench.sample_time(1)) == pytest.approx(0.39375)
    assert level(waves["SRCN"], bench.sample_time(1)) == pytest.approx(0.40625)
    assert len(edges(waves["CLKA"], rising=False)) == 3


@pytest.mark.parametrize("code", [0, 1, 5, 64, 100, 127])
def test_code_bits(code):
    waves = waveforms(bench.periods([(code, 0.0, 0.45), (127 - code, 0.0, 0.45)]))
    for bit in range(7):
        assert level(waves[f"G{bit}"], bench.start(1)) == (1.2 if code >> bit & 1 else 0.0)
        assert level(waves[f"G{bit}"], bench.start(2)) == (1.2 if (127 - code) >> bit & 1 else 0.0)


def test_edges_follow_the_phase_table():
    count = 4
    waves = waveforms(bench.periods([(64, 12.5, 0.45)] * count))
    clka_fall = edges(waves["CLKA"], rising=False)
    clka_rise = edges(waves["CLKA"], rising=True)
    smp_fall = edges(waves["SMP"], rising=False)
    smp_rise = edges(waves["SMP"], rising=True)
    rst_rise = edges(waves["RST"], rising=True)
    rst_fall = edges(waves["RST"], rising=False)
    open_ = edges(waves["PRE"], rising=False)
    close = edges(waves["PRE"], rising=True)
    assert clka_fall == [5.0 + 10 * k for k in range(count + 1)]
    for k, t0 in enumerate(clka_fall):
        assert smp_fall[k] == pytest.approx(t0 + 3.75)
        assert open_[k] == pytest.approx(t0 - 0.3)
        assert rst_fall[k] == pytest.approx(t0 - 0.5)
        assert rst_fall[k] < open_[k] < t0

        # the transient ends as the last hold ends
        if k < count:
            assert clka_rise[k] - smp_fall[k] == pytest.approx(1.25)
            assert smp_rise[k] == rst_rise[k] == close[k] == pytest.approx(t0 + 6.0)
            assert clka_rise[k] < close[k] < rst_fall[k + 1]
    assert len(clka_rise) == count


def test_inputs_and_code_change_only_while_the_precharge_switch_is_open():
    waves = waveforms(bench.periods([(3, 12.5, 0.45), (60, -12.5, 0.40), (3, 6.0, 0.5)]))
    changes = [t for name in ("SRCP", "SRCN", "G0", "G2") for t in
               edges(waves[name], rising=True) + edges(waves[name], rising=False)]
    assert changes
    for time in changes:
        for moment in (time, time + bench.EDGE):
            assert level(waves["PRE"], moment) == 0.0
            assert level(waves["CLKA"], moment) == 1.2


def test_sampling_instant_is_in_hold():
    waves = waveforms(bench.periods([(64, 0.0, 0.45)] * 3))
    for index in range(3):
        at = bench.sample_time(index)
        assert (level(waves["CLKA"], at), level(waves["SMP"], at), level(waves["RST"], at)) == (0.0, 0.0, 0.0)


@pytest.mark.parametrize("entries, message", [
    ([], "at least one period"),
    ([(128, 0.0, 0.45)], "code 128"),
    ([(True, 0.0, 0.45)], "code True"),
    ([(64, math.nan, 0.45)], "finite"),
    ([(64, 0.0)], "expected"),
])
def test_bad_periods_raise(entries, message):
    with pytest.raises(ValueError, match=message):
        bench.periods(entries)


# LOG
def test_log_values():
    values = bench.read_log((CASES / "residue_bench_good.txt").read_text(), TWO)
    assert values["outp_1"] == 0.2477075
    assert values["outn_1"] == 0.3049825


@pytest.mark.parametrize("case, message", [
    ("residue_bench_missing.txt", "no line for outn_1"),
    ("residue_bench_garbled.txt", "cannot read outp_1"),
    ("residue_bench_nan.txt", "outn_0 is not finite"),
    ("residue_bench_failed.txt", "ngspice reported: Error: measure"),
])
def test_bad_log_raises(case, message):
    with pytest.raises(BenchError, match=message):
        bench.read_log((CASES / case).read_text(), TWO)


def test_ngspice_error_raises(tmp_path):
    (tmp_path / "bench.sp").write_text("broken deck\n.include nofile.spice\nV1 a 0 1\nR1 a 0 1k\n"
                                       ".tran 1n 10n\n.control\nrun\nquit\n.endc\n.end\n")
    with pytest.raises(BenchError):
        bench.read_log(bench.ngspice(tmp_path), TWO)


def test_failed_measure_in_a_real_run_raises(tmp_path):
    (tmp_path / "bench.sp").write_text("short deck\nV1 outp 0 1\nV2 outn 0 0.5\n.tran 1n 10n\n.control\nrun\n"
                                       "meas tran outp_0 find v(outp) at=20n\nmeas tran outn_0 find v(outn) at=5n\n"
                                       "quit\n.endc\n.end\n")
    with pytest.raises(BenchError, match="out of interval"):
        bench.read_log(bench.ngspice(tmp_path), bench.names(1))


# DECK
def test_committed_testbench_holds_the_loads_and_the_coarse_dac():
    body = bench.testbench_body()
    lines = {line.split()[0]: line.split()[1:] for line in body.splitlines() if line and not line.startswith("*")}
    assert lines["xdut"] == bench.PORTS + ["residue_amp"]
    assert lines["XCLP"] == ["OUTP", "VSS", "cap_cmim", "w=11.5u", "l=11.5u", "m=1"]
    assert lines["XCLN"] == ["OUTN", "VSS", "cap_cmim", "w=11.5u", "l=11.5u", "m=1"]
    assert lines["XMRP"][:5] == ["OUTP", "RST", "VSS", "VSS", "sg13_lv_nmos"]
    assert lines["XMRN"][:5] == ["OUTN", "RST", "VSS", "VSS", "sg13_lv_nmos"]
    assert lines["CDACP"][:3] == ["INP", "0", "500f"]
    assert lines["CDACN"][:3] == ["INN", "0", "500f"]
    assert lines["SPREP"] == ["SRCP", "INP", "PRE", "0", "swpre"]
    assert lines["SPREN"] == ["SRCN", "INN", "PRE", "0", "swpre"]
    assert lines["VVDD"] == ["VDD", "0", "{vdd}"]
    assert ".include stimulus.spice" in body


def test_testbench_with_swapped_pins_raises(tmp_path):
    text = bench.TESTBENCH_NETLIST.read_text().replace("xdut INP INN", "xdut INN INP")
    (tmp_path / "testbench.spice").write_text(text)
    with pytest.raises(BenchError, match="port order"):
        bench.testbench_body(tmp_path / "testbench.spice")


def test_block_netlist_ports(tmp_path):
    assert bench.check_netlist(STANDIN) == STANDIN
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(STANDIN.read_text().replace("residue_amp INP INN", "residue_amp INN INP"))
    with pytest.raises(BenchError, match="has ports INN INP"):
        bench.check_netlist(swapped)
    other = tmp_path / "other.spice"
    other.write_text(STANDIN.read_text().replace("residue_amp", "other_amp"))
    with pytest.raises(BenchError, match="holds no .subckt residue_amp"):
        bench.check_netlist(other)
    with pytest.raises(BenchError, match="no block netlist"):
        bench.check_netlist(tmp_path / "none.spice")


def test_hand_header():
    lines = bench.header("ss_85").splitlines()
    assert lines[0] == "* ss_85"
    assert lines[1].endswith("cornerMOSlv.lib mos_ss")
    assert lines[4].endswith("cornerCAP.lib cap_wcs")
    assert lines[-2:] == [".temp 85", ".param vdd=1.2"]
    with pytest.raises(ValueError, match="nokit_27"):
        bench.header("nokit_27")


def test_deck_measures_every_period():
    text = bench.deck("title", "h.spice", "n.spice", "body", 3)
    assert text.splitlines()[0] == "title"
    assert ".tran 0.01n 40n" in text
    assert "set num_threads=1" in text
    assert "meas tran outn_2 find v(outn) at=39.5n" in text


# FIGURES
INPUTS = [-12.5 + 1.25 * k for k in range(21)]


def line_with_bump(index, bump):
    outputs = [4.0 * x + 0.3 for x in INPUTS]
    outputs[index] += bump
    return outputs


def test_inl_of_one_point_off_by_hand():
    # the fit takes up 1/21 of the bump at the centre, so the point keeps 20/21 of it
    figures = bench.inl(INPUTS, line_with_bump(10, 1.0))
    assert figures["inl_mv"] == pytest.approx(20 / 21)
    assert figures["inl_signed_mv"] == pytest.approx(20 / 21)
    assert figures["inl_at_mv"] == 0.0
    assert figures["fit_gain"] == pytest.approx(4.0)
    assert figures["fit_offset_mv"] == pytest.approx(0.3 + 1 / 21)


def test_inl_of_the_end_point_by_hand():
    # an end point also tilts the line: 1 - 1/21 - 12.5^2 / 1203.125 of the bump is left
    figures = bench.inl(INPUTS, line_with_bump(20, -1.0))
    assert figures["inl_mv"] == pytest.approx(1 - 1 / 21 - 156.25 / 1203.125)
    assert figures["inl_signed_mv"] < 0
    assert figures["inl_at_mv"] == 12.5


@pytest.mark.parametrize("bump, past", [(1.576, True), (1.574, False)])
def test_inl_just_past_1p5(bump, past):
    assert (bench.inl(INPUTS, line_with_bump(10, bump))["inl_mv"] > 1.5) == past


@pytest.mark.parametrize("inputs, outputs", [
    ([0.0, 1.0], [0.0, 4.0]),
    ([0.0, 1.0, 2.0], [0.0, 4.0]),
    ([1.0, 1.0, 1.0], [4.0, 4.0, 4.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 8.0]),
])
def test_inl_refuses_bad_input(inputs, outputs):
    with pytest.raises(ValueError):
        bench.inl(inputs, outputs)


@pytest.mark.parametrize("low, high, shift, low_signed, high_signed", [
    (290.0, 305.0, 10.0, -10.0, 5.0),
    (295.0, 312.0, 12.0, -5.0, 12.0),
    (310.0, 296.0, 10.0, 10.0, -4.0),
    (304.0, 288.5, 11.5, 4.0, -11.5),
])
def test_cm_shift_takes_the_larger_side(low, high, shift, low_signed, high_signed):
    figures = bench.shift(300.0, low, high)
    assert figures["shift_mv"] == pytest.approx(shift)
    assert (figures["shift_low_mv"], figures["shift_high_mv"]) == pytest.approx((low_signed, high_signed))


def test_cm_shift_refuses_nan():
    with pytest.raises(ValueError):
        bench.shift(300.0, math.nan, 301.0)


# PREDICTED CODE
def test_predicted_code(tmp_path):
    path = tmp_path / "residue_amp.json"
    assert bench.predicted_code("tt_27", path)[0] == 64
    path.write_text(json.dumps({"p1": {}}))
    code, note = bench.predicted_code("tt_27", path)
    assert code == 64 and note.startswith("note:") and " = " not in note
    path.write_text(json.dumps({"predicted_code": {"tt_27": 71}}))
    assert bench.predicted_code("tt_27", path) == (71, None)
    assert bench.predicted_code("ss_0", path)[0] == 64
    path.write_text(json.dumps({"predicted_code": {"tt_27": 128}}))
    with pytest.raises(ValueError, match="128"):
        bench.predicted_code("tt_27", path)


# COMMANDS
def fake_block(gain, calls=None):
    def simulate(setup, entries, tag):
        if calls is not None:
            calls.append(tag)
        return [(gain * vin + 0.2, 300.0 + 40 * (vcm - 0.45)) for code, vin, vcm in entries]
    return simulate


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_calibration_without_bracket_exits_normally(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(bench, "simulate", fake_block(3.9))
    assert bench.main(["gain", "--netlist", str(STANDIN), "--dir", str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert (printed["bracketed"], printed["gain"], printed["error_pct"]) == ("0", "3.9000", "2.5000")
    assert printed["error_signed_pct"] == "-2.5000"


def test_gain_command_prints_the_calibration(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(bench, "simulate", fake_block(4.0))
    assert bench.main(["gain", "--netlist", str(STANDIN), "--dir", str(tmp_path), "--corner", "tt_27"]) == 0
    printed = figures(capsys.readouterr().out)
    assert (printed["bracketed"], printed["gain"], printed["error_pct"]) == ("1", "4.0000", "0.0000")
    assert int(printed["code"]) in range(128)


def test_gain_command_refuses_a_code(tmp_path, capsys):
    assert bench.main(["gain", "--code", "64", "--netlist", str(STANDIN), "--dir", str(tmp_path)]) == 1
    assert "takes no --code" in capsys.readouterr().err


def test_calibration_fails_on_a_failed_simulation(monkeypatch, tmp_path):
    def broken(setup, entries, tag):
        raise BenchError("ngspice exited with 1")
    monkeypatch.setattr(bench, "simulate", broken)
    assert bench.main(["gain", "--netlist", str(STANDIN), "--dir", str(tmp_path)]) == 1


def test_calibration_fails_on_an_undecided_search(monkeypatch, tmp_path):
    monkeypatch.setattr(calibrate, "search", lambda measure, predicted: (_ for _ in ()).throw(
        calibrate.CalibrationError("no adjacent codes bracket gain 4.0 after 8 measurements")))
    assert bench.main(["gain", "--netlist", str(STANDIN), "--dir", str(tmp_path)]) == 1


def test_missing_netlist_fails(tmp_path):
    assert bench.main(["gain", "--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path)]) == 1
    assert bench.main(["cm", "--code", "64", "--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path)]) == 1


def test_cm_command_prints_its_figures(monkeypatch, tmp_path, capsys):
    calls = []
    monkeypatch.setattr(bench, "simulate", fake_block(4.0, calls))
    assert bench.main(["cm", "--netlist", str(STANDIN), "--dir", str(tmp_path), "--corner", "tt_27"]) == 0
    out = capsys.readouterr().out
    printed = figures(out)
    assert printed["shift_mv"] == "2.0000"
    assert (printed["shift_low_mv"], printed["shift_high_mv"]) == ("-2.0000", "2.0000")
    assert calls[0] == "gain" and calls[-1] == "cm"
    notes = [line for line in out.splitlines() if " = " not in line]
    assert all(line.startswith("note:") for line in notes)


# END TO END
def test_linearity_on_the_stand_in_block(tmp_path):
    setup = bench.Setup(netlist=STANDIN, folder=tmp_path)
    found = bench.linearity(setup, 64, points=5)
    assert found["code"] == 64
    assert 3.0 < found["fit_gain"] < 6.0
    assert 0 <= found["inl_mv"] < 0.1
    assert (tmp_path / "linearity_1" / "bench.sp").read_text().startswith("residue_amp linearity bench")
    assert (tmp_path / "linearity_1" / ".spiceinit").is_file()


# CALIBRATION KEPT FOR THE OTHER BENCHES
def test_second_bench_reads_the_kept_calibration(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(bench, "simulate", fake_block(4.0, calls))
    setup = bench.Setup(netlist=STANDIN, folder=tmp_path, corner="tt_27")
    first = bench.calibrated(setup, out=lambda line: None)
    count = len(calls)
    notes = []
    second = bench.calibrated(setup, out=notes.append)
    assert len(calls) == count
    assert (second.code, second.gain, second.table) == (first.code, first.gain, first.table)
    assert notes and notes[0].startswith("note: calibration read from")


def test_other_corner_or_header_calibrates_again(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "simulate", fake_block(4.0))
    typical = bench.Setup(netlist=STANDIN, folder=tmp_path, corner="tt_27")
    slow = bench.Setup(netlist=STANDIN, folder=tmp_path, corner="ss_85")
    assert bench.calibration_file(typical) != bench.calibration_file(slow)
    seeded = tmp_path / "header.spice"
    seeded.write_text(bench.header("tt_27").replace("seed=1", "seed=2"))
    assert bench.calibration_file(bench.Setup(netlist=STANDIN, folder=tmp_path, corner="tt_27", header=seeded)) \
        != bench.calibration_file(typical)


@pytest.mark.parametrize("text", ["", "{", '{"code": 3}', '{"code": 3, "gain": 4, "error_signed_pct": 0, '
                                                        '"calls": 1, "bracketed": true, "table": {"5": [50, -50]}}'])
def test_garbled_kept_calibration_is_measured_again(monkeypatch, tmp_path, text):
    calls = []
    monkeypatch.setattr(bench, "simulate", fake_block(4.0, calls))
    setup = bench.Setup(netlist=STANDIN, folder=tmp_path, corner="tt_27")
    path = bench.calibration_file(setup)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    bench.calibrated(setup, out=lambda line: None)
    assert calls


def test_netlists_that_differ_in_comments_share_a_calibration(tmp_path):
    named = []
    for bench_name in ("gain", "cm"):
        copy = tmp_path / f"{bench_name}.spice"
        copy.write_text(f"* The cells of bench {bench_name}\n" + STANDIN.read_text())
        named.append(bench.calibration_file(bench.Setup(netlist=copy, folder=tmp_path, corner="tt_27")))
    assert named[0] == named[1]
    changed = tmp_path / "changed.spice"
    changed.write_text(STANDIN.read_text().replace("w=", "w=1", 1))
    assert bench.calibration_file(bench.Setup(netlist=changed, folder=tmp_path, corner="tt_27")) != named[0]
