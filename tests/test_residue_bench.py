import fcntl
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
EXTRACTED = CASES / "residue_amp_extracted_standin.spice"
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


# NETLIST KIND
def test_kind_of_the_stand_ins():
    assert bench.netlist_kind(STANDIN) == bench.SCHEMATIC
    assert bench.netlist_kind(EXTRACTED) == bench.EXTRACTED


@pytest.mark.parametrize("count, kind", [(26, bench.SCHEMATIC), (27, None)])
def test_capacitors_just_past_the_mos_count_without_areas(tmp_path, count, kind):
    lines = STANDIN.read_text().splitlines()
    extra = [f"Cw{index} OUTP VSS 1f" for index in range(count - 2)]
    netlist = tmp_path / "capacitors.spice"
    netlist.write_text("\n".join(lines[:-1] + extra + lines[-1:]) + "\n")
    if kind:
        assert bench.netlist_kind(netlist) == kind
    else:
        with pytest.raises(BenchError, match="27 capacitors for 26 MOS lines"):
            bench.netlist_kind(netlist)


def test_kind_reads_continued_lines(tmp_path):
    continued = tmp_path / "continued.spice"
    continued.write_text(EXTRACTED.read_text().replace(" ad=", "\n+ ad="))
    assert bench.netlist_kind(continued) == bench.EXTRACTED


def areas_dropped_once(text):
    return text.replace("ad=0.51p pd=4.02u as=0.51p ps=4.02u ", "", 1)


def areas_added_once(text):
    return text.replace("w=2u l=0.13u ng=2", "ad=0.51p as=0.51p w=2u l=0.13u ng=2", 1)


@pytest.mark.parametrize("source, change, message", [
    (EXTRACTED, areas_dropped_once, "25 of 26 MOS lines"),
    (STANDIN, areas_added_once, "1 of 26 MOS lines"),
    (EXTRACTED, lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("C")),
     "no wiring capacitor"),
    (EXTRACTED, lambda text: text.replace(" ad=", " xd=").replace(" as=", " xs="),
     "says the netlist was extracted"),
    (STANDIN, lambda text: text.replace("stand-in for residue_amp", "residue_amp, extracted by Magic"),
     "says the netlist was extracted"),
    (STANDIN, lambda text: text.replace("sg13_lv_", "other_"), "no sg13 MOS line"),
    (EXTRACTED, lambda text: text.replace(".ends residue_amp", ""), "has no .ends"),
])
def test_garbled_netlist_has_no_kind(tmp_path, source, change, message):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(change(source.read_text()))
    with pytest.raises(BenchError, match=message):
        bench.netlist_kind(garbled)


# PREDICTED CODES
def parameter_set(tmp_path, data):
    path = tmp_path / "residue_amp.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_predicted_codes_of_both_kinds(tmp_path):
    path = parameter_set(tmp_path, {"predicted_code": {"tt_27": 49}, "predicted_code_extracted": {"tt_27": 77}})
    assert bench.predicted_codes("tt_27", path) == {bench.SCHEMATIC: 49, bench.EXTRACTED: 77}


def test_committed_parameter_set_predicts_every_corner():
    for corner in ("tt_0", "tt_27", "tt_85", "ff_0", "ff_27", "ff_85", "ss_0", "ss_27", "ss_85"):
        assert set(bench.predicted_codes(corner)) == {bench.SCHEMATIC, bench.EXTRACTED}


@pytest.mark.parametrize("data, message", [
    ({"predicted_code": {"tt_27": 49}}, "no predicted_code_extracted for tt_27"),
    ({"predicted_code_extracted": {"tt_27": 77}}, "no predicted_code for tt_27"),
    ({"predicted_code": {"ss_0": 49}, "predicted_code_extracted": {"tt_27": 77}}, "no predicted_code for tt_27"),
    ({"predicted_code": {"tt_27": 128}, "predicted_code_extracted": {"tt_27": 77}}, "128"),
    ({"predicted_code": {"tt_27": 49}, "predicted_code_extracted": {"tt_27": -1}}, "-1"),
    ({"predicted_code": {"tt_27": 49.0}, "predicted_code_extracted": {"tt_27": 77}}, "49.0"),
    ({"predicted_code": [49], "predicted_code_extracted": {"tt_27": 77}}, "no predicted_code"),
    ("[49, 77]", "no predicted_code"),
    ('{"predicted_code": {"tt_27": 49', "not JSON"),
])
def test_garbled_parameter_set_fails(tmp_path, data, message):
    with pytest.raises(ValueError, match=message):
        bench.predicted_codes("tt_27", parameter_set(tmp_path, data))


def test_missing_parameter_set_fails(tmp_path):
    with pytest.raises(ValueError, match="no parameter set"):
        bench.predicted_codes("tt_27", tmp_path / "none.json")


# HEADER WITHOUT MISMATCH
NOMINAL_HEADER = CASES / "residue_header_tt_0.spice"
SAMPLE_HEADER = CASES / "residue_header_tt_0_sample_7.spice"


def test_sample_header_without_mismatch_is_the_nominal_one():
    plain = bench.without_mismatch(SAMPLE_HEADER.read_text()).splitlines()
    nominal = NOMINAL_HEADER.read_text().splitlines()
    assert [index for index, (one, other) in enumerate(zip(plain, nominal)) if one != other] == [0, 8]
    assert plain[8] == ".option seed=7 "
    assert bench.without_mismatch(NOMINAL_HEADER.read_text()) == NOMINAL_HEADER.read_text()


def test_nominal_setup_of_a_sample(tmp_path):
    sample = bench.Setup(netlist=STANDIN, folder=tmp_path / "run", corner="tt_0", header=SAMPLE_HEADER)
    plain = bench.nominal(sample)
    assert plain.header == tmp_path / "run" / "header_nominal.spice"
    assert "_mismatch" not in plain.header.read_text()
    assert plain.runs is sample.runs
    assert bench.nominal(bench.Setup(netlist=STANDIN, folder=tmp_path, header=NOMINAL_HEADER)).header == NOMINAL_HEADER
    assert bench.nominal(bench.Setup(netlist=STANDIN, folder=tmp_path)).header is None


def test_seed_is_left_out_of_the_key_only_without_mismatch(tmp_path):
    def key(text):
        header_path = tmp_path / f"header_{len(list(tmp_path.iterdir()))}.spice"
        header_path.write_text(text)
        return bench.calibration_file(bench.Setup(netlist=STANDIN, folder=tmp_path, corner="tt_0",
                                                  header=header_path))

    nominal, sample = NOMINAL_HEADER.read_text(), SAMPLE_HEADER.read_text()
    assert key(bench.without_mismatch(sample)) == key(nominal)
    assert key(sample) != key(sample.replace("seed=7", "seed=8"))
    assert key(sample) != key(nominal)
    assert key(nominal.replace("vcm_in=0.45", "vcm_in=0.46")) != key(nominal)


# COMMANDS
def fake_block(gain, calls=None):
    def simulate(setup, entries, tag):
        if calls is not None:
            calls.append(tag)
        return [(gain * vin + 0.2, 300.0 + 40 * (vcm - 0.45)) for code, vin, vcm in entries]
    return simulate


def banked(crossing, calls=None):
    """A block whose gain falls by 0.0146 a code and passes 4.0 at `crossing`."""
    def simulate(setup, entries, tag):
        if calls is not None:
            calls.append([code for code, _, _ in entries])
        return [((4.0 + 0.0146 * (crossing - code)) * vin, 300.0) for code, vin, vcm in entries]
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


@pytest.mark.parametrize("netlist, kind", [(STANDIN, "schematic"), (EXTRACTED, "extracted")])
def test_calibration_starts_from_the_prediction_for_the_kind(monkeypatch, tmp_path, capsys, netlist, kind):
    predicted = bench.predicted_codes("tt_27")[kind]
    calls = []
    monkeypatch.setattr(bench, "simulate", banked(predicted + 0.3, calls))
    assert bench.main(["gain", "--netlist", str(netlist), "--dir", str(tmp_path), "--corner", "tt_27"]) == 0
    out = capsys.readouterr().out
    assert f"note: {kind} netlist, calibration starts from the predicted code {predicted}" in out
    assert calls[0] == [predicted - 6] * 2 + [predicted + 6] * 2
    assert figures(out)["code"] == str(predicted)


def test_bench_without_predictions_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(bench, "simulate", fake_block(4.0))
    (tmp_path / "residue_amp.json").write_text(json.dumps({"predicted_code": {"tt_27": 49}}))
    monkeypatch.setattr(bench, "PARAMETERS", tmp_path / "residue_amp.json")
    assert bench.main(["cm", "--netlist", str(STANDIN), "--dir", str(tmp_path), "--corner", "tt_27"]) == 1
    assert "no predicted_code_extracted for tt_27" in capsys.readouterr().err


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
    assert notes == [f"note: schematic netlist, calibration read from {bench.calibration_file(setup).name}"]


def test_calibration_runs_under_the_lock_of_its_key(monkeypatch, tmp_path):
    """A bench started while another calibrates waits for the lock and then reads the kept result."""
    setup = bench.Setup(netlist=STANDIN, folder=tmp_path, corner="tt_27")
    lock = bench.calibration_file(setup).with_suffix(".lock")
    block, seen = fake_block(4.0), []

    def probing(setup, entries, tag):
        with open(lock, "w") as other:
            try:
                fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)
                seen.append("free")
            except BlockingIOError:
                seen.append("held")
        return block(setup, entries, tag)

    monkeypatch.setattr(bench, "simulate", probing)
    result = bench.calibrated(setup, out=lambda line: None)
    assert seen == ["held"] * result.calls
    with open(lock, "w") as other:
        fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)


def test_other_corner_or_header_calibrates_again(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "simulate", fake_block(4.0))
    typical = bench.Setup(netlist=STANDIN, folder=tmp_path, corner="tt_27")
    slow = bench.Setup(netlist=STANDIN, folder=tmp_path, corner="ss_85")
    assert bench.calibration_file(typical) != bench.calibration_file(slow)
    warmer = tmp_path / "header.spice"
    warmer.write_text(bench.header("tt_27").replace(".temp 27", ".temp 28"))
    assert bench.calibration_file(bench.Setup(netlist=STANDIN, folder=tmp_path, corner="tt_27", header=warmer)) \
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


def test_code_given_is_used_without_calibrating(monkeypatch, capsys):
    monkeypatch.setattr(bench, "calibrated", lambda setup: pytest.fail("calibrated without need"))
    assert bench.code_for(None, 37) == 37
    assert capsys.readouterr().out == ""


def test_code_of_an_unbracketed_calibration_says_so(monkeypatch, capsys):
    monkeypatch.setattr(bench, "calibrated",
                        lambda setup: calibrate.Calibration(127, 3.93, -1.75, 7, False, {127: (49.1, -49.1)}))
    assert bench.code_for(None, what="study") == 127
    out = capsys.readouterr().out
    assert "the study runs at end code 127" in out and "cal_gain = 3.9300" in out
