import math
import pathlib

import pytest

from insetcells import calibrate
from insetcells.blocks.residue_amp import bench
from insetcells.blocks.residue_amp.bench import BenchError
from test_residue_bench import edges, level, waveforms

CASES = pathlib.Path(__file__).parent / "cases"
STANDIN = CASES / "residue_amp_standin.spice"
HAND = CASES / "energy_hand.spice"
CROSSING = bench.start(1) + bench.CROSSING
STOP = bench.start(1) + bench.EDGE + bench.WINDOW
WINDOWS = [(15.0, 25.0), (25.0, 35.0), (35.0, 45.0)]


# SYNTHETIC WAVEFORMS
def settled_exponential(tau=0.5, amplitude=50.0):
    """Differential output in mV of an exponential step that starts at the CLKA crossing."""
    def output(t):
        return amplitude * (1 - math.exp(-(t - CROSSING) / tau)) if t > CROSSING else 0.0
    return output


def with_bump(output, centre, height, half_width=0.1):
    """Output plus a triangular bump of `height` mV centred `centre` ns after the crossing."""
    def bumped(t):
        distance = abs(t - CROSSING - centre)
        return output(t) + (height * (1 - distance / half_width) if distance < half_width else 0.0)
    return bumped


def write(path, output, stop=STOP, vcm=0.3):
    rows = [" time            v(outp)         v(outn)        "]
    for step in range(round(stop / bench.STEP) + 1):
        t = step * bench.STEP
        rows.append(f" {t * 1e-9:.8e}  {vcm + output(t) / 2000:.12e}  {vcm - output(t) / 2000:.12e} ")
    path.write_text("\n".join(rows) + "\n")
    return path


def settle(tmp_path, output, stop=STOP):
    return bench.settling(bench.read_waveform(write(tmp_path / "waveform.txt", output, stop)), CROSSING)


# SETTLING TIME
def test_exponential_by_hand(tmp_path):
    # 50 mV e^(-t/0.5 ns) falls to 0.39 mV at 0.5 ln(50 / 0.39) = 2.4268 ns
    figures = settle(tmp_path, settled_exponential())
    assert figures["t_amp_ns"] == pytest.approx(0.5 * math.log(50 / 0.39), abs=2e-3)
    assert figures["final_mv"] == pytest.approx(50.0, abs=1e-6)


# The bump's peak falls on a sample (the crossing is half a step off the grid).
@pytest.mark.parametrize("height, expected", [
    (0.40, 5.995 + 0.1 * (1 - 0.39 / 0.40)),
    (0.38, 0.5 * math.log(50 / 0.39)),
    (-0.40, 5.995 + 0.1 * (1 - 0.39 / 0.40)),
])
def test_bump_just_past_and_just_inside_the_band(tmp_path, height, expected):
    output = with_bump(settled_exponential(), 5.995, height)
    assert settle(tmp_path, output)["t_amp_ns"] == pytest.approx(expected, abs=2e-3)


def test_late_excursion_after_a_quiet_stretch_sets_the_time(tmp_path):
    # quiet from 2.5 ns to 7.4 ns, then 2 mV for 0.2 ns
    output = with_bump(settled_exponential(), 7.5, -2.0)
    assert settle(tmp_path, output)["t_amp_ns"] == pytest.approx(7.5 + 0.1 * (1 - 0.39 / 2.0), abs=2e-3)


def test_bump_before_the_reference_settles_in_time(tmp_path):
    output = with_bump(settled_exponential(), 9.5, 1.0, half_width=0.4)
    assert settle(tmp_path, output)["t_amp_ns"] == pytest.approx(9.5 + 0.4 * (1 - 0.39), abs=2e-3)


@pytest.mark.parametrize("output, message", [
    (with_bump(settled_exponential(), 10.5, 1.0, half_width=0.4), "less than 2 ns before the end"),
    (settled_exponential(tau=3.0), "at the end of the waveform"),
    (lambda t: 0.0, "no amplification to time"),
])
def test_unsettled_output_fails(tmp_path, output, message):
    with pytest.raises(BenchError, match=message):
        settle(tmp_path, output)


def test_short_waveform_fails(tmp_path):
    with pytest.raises(BenchError, match="the waveform covers"):
        settle(tmp_path, settled_exponential(), stop=CROSSING + 11.0)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(BenchError, match="no waveform"):
        bench.read_waveform(tmp_path / "waveform.txt")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:1], "fewer than two samples"),
    (lambda lines: [], "header"),
    (lambda lines: [" time v(outn) v(outp)"] + lines[1:], "header"),
    (lambda lines: lines[:500] + [lines[500].replace("e-09", "x-09", 1)] + lines[501:], "cannot read"),
    (lambda lines: lines[:500] + [" ".join(lines[500].split()[:2])] + lines[501:], "cannot read"),
    (lambda lines: lines[:500] + [""] + lines[501:], "cannot read"),
    (lambda lines: lines[:500] + [lines[500].split()[0] + " nan 0.3"] + lines[501:], "not finite"),
    (lambda lines: lines[:500] + [lines[499]] + lines[501:], "time does not increase"),
])
def test_garbled_waveform_fails(tmp_path, edit, message):
    path = write(tmp_path / "waveform.txt", settled_exponential())
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(BenchError, match=message):
        bench.read_waveform(path)


# TIMING STIMULUS
def test_timing_period_is_held_to_the_end():
    waves = waveforms(bench.periods([(50, 12.5, 0.45)], stop=STOP, hold=True))
    assert edges(waves["CLKA"], rising=False) == [5.0, 15.0]
    assert edges(waves["CLKA"], rising=True) == [10.0]
    assert edges(waves["SMP"], rising=False) == [8.75]
    assert edges(waves["RST"], rising=False) == [4.5, 14.5]
    for moment in (15.05, 18.75, 20.0, 21.0, 24.5, STOP):
        assert (level(waves["CLKA"], moment), level(waves["SMP"], moment), level(waves["RST"], moment),
                level(waves["PRE"], moment)) == (0.0, 1.2, 0.0, 0.0)
    assert level(waves["SRCP"], 15.0) - level(waves["SRCN"], 15.0) == pytest.approx(0.0125)


def test_timing_deck_writes_the_outputs():
    text = bench.control_deck("title", ["h.spice", "n.spice"], "body", STOP, bench.waveform_commands())
    assert ".tran 0.01n 27.05n" in text
    assert text.index("linearize v(outp) v(outn)") < text.index("wrdata waveform.txt v(outp) v(outn)")
    assert "set wr_singlescale" in text and "set num_threads=1" in text


# ENERGY STIMULUS AND TESTBENCH
def test_energy_stimulus_runs_to_the_next_clka_fall():
    text = bench.periods([(50, vin, 0.45) for vin in bench.ENERGY_INPUTS_MV], stop=bench.start(4))
    waves = waveforms(text)
    assert edges(waves["CLKA"], rising=False) == [5.0, 15.0, 25.0, 35.0]
    assert edges(waves["RST"], rising=False)[-1] == 44.5
    assert edges(waves["PRE"], rising=False)[-1] == 44.7
    for (begin, end), vin in zip(WINDOWS, bench.ENERGY_INPUTS_MV):
        assert level(waves["SRCP"], begin) - level(waves["SRCN"], begin) == pytest.approx(vin / 1000)
    assert text.startswith("* 3 periods behind one warm-up, 45n in all")


def test_committed_testbench_feeds_only_the_block_from_vdd():
    assert bench.check_supply(bench.testbench_body())


@pytest.mark.parametrize("old, new, message", [
    ("XCLP OUTP VSS", "XCLP OUTP VDD", "XCLP is on the VDD net"),
    ("XMRN OUTN RST VSS VSS", "XMRN OUTN RST VSS VDD", "XMRN is on the VDD net"),
    ("CDACP INP 0", "CDACP INP VDD", "CDACP is on the VDD net"),
    ("VVDD VDD 0", "VVDD VSS 0", "VVDD does not drive VDD"),
    ("VVDD VDD 0 {vdd}", "VSUPPLY VDD 0 {vdd}", "VSUPPLY is on the VDD net"),
])
def test_testbench_with_another_load_on_vdd_fails(old, new, message):
    body = bench.testbench_body()
    assert old in body
    with pytest.raises(BenchError, match=message):
        bench.check_supply(body.replace(old, new))


def test_testbench_without_vvdd_fails():
    body = "\n".join(line for line in bench.testbench_body().splitlines() if not line.startswith("VVDD"))
    with pytest.raises(BenchError, match="0 VVDD sources"):
        bench.check_supply(body)


# ENERGY
def test_hand_capacitor_reads_c_vdd_squared(tmp_path):
    # 100 fF charged to 1.2 V draws 120 fC, so the source delivers 0.144 pJ in each charging period
    windows = [(0.0, 10.0), (10.0, 20.0), (20.0, 30.0)]
    (tmp_path / "bench.sp").write_text(bench.control_deck("energy hand case", [HAND.resolve()], "", 30.0,
                                                          bench.charge_measures(windows)))
    energies = bench.supply_energies(bench.ngspice(tmp_path), windows, 1.2)
    assert energies[0] == pytest.approx(0.144, rel=0.02)
    assert energies[1] == pytest.approx(0.0, abs=1e-4)
    assert energies[2] == pytest.approx(0.144, rel=0.02)


def test_integral_past_the_transient_fails(tmp_path):
    windows = [(0.0, 10.0), (20.0, 40.0)]
    (tmp_path / "bench.sp").write_text(bench.control_deck("energy hand case", [HAND.resolve()], "", 30.0,
                                                          bench.charge_measures(windows)))
    with pytest.raises(BenchError, match="not integrated from 20 to 40 ns but from 20 to 30 ns"):
        bench.supply_energies(bench.ngspice(tmp_path), windows, 1.2)


def test_energy_log_values():
    energies = bench.supply_energies((CASES / "residue_energy_good.txt").read_text(), WINDOWS, 1.2)
    assert energies == pytest.approx([0.6644652, 0.6638016, 0.6644004])


@pytest.mark.parametrize("case, windows, message", [
    ("residue_energy_missing.txt", WINDOWS, "no line for q_2"),
    ("residue_energy_garbled.txt", WINDOWS, "cannot read q_1"),
    ("residue_energy_failed.txt", WINDOWS, "ngspice reported: Error: measure"),
    ("residue_energy_good.txt", [(15.0, 25.0), (25.0, 35.0), (35.0, 46.0)], "not integrated from 35 to 46 ns"),
    ("residue_energy_limits.txt", WINDOWS, "q_0 is not integrated"),
])
def test_bad_energy_log_fails(case, windows, message):
    with pytest.raises(BenchError, match=message):
        bench.supply_energies((CASES / case).read_text(), windows, 1.2)


@pytest.mark.parametrize("energies, worst, at", [
    ([0.61, 0.58, 0.57], 0.61, -12.5),
    ([0.57, 0.58, 0.61], 0.61, 12.5),
    ([0.58, 0.62, 0.57], 0.62, 0.0),
    ([0.57, 0.62, 0.58], 0.62, 0.0),
])
def test_energy_takes_the_largest_period(energies, worst, at):
    figures = bench.energy_figures(energies)
    assert (figures["e_amp_pj"], figures["e_amp_at_mv"]) == (worst, at)
    assert (figures["e_neg_pj"], figures["e_zero_pj"], figures["e_pos_pj"]) == tuple(energies)


@pytest.mark.parametrize("energies", [[0.6, 0.6], [0.6, math.nan, 0.6], [0.6, -0.1, 0.6], [0.6, 0.0, 0.6]])
def test_energy_refuses_bad_values(energies):
    with pytest.raises(ValueError):
        bench.energy_figures(energies)


# COMMANDS
def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def fake_ngspice(log="", waveform=None):
    def run(folder, deck_name="bench.sp", log_name="bench.log"):
        if waveform is not None:
            write(pathlib.Path(folder) / bench.WAVEFORM, waveform)
        return log
    return run


def test_timing_command_prints_its_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(bench, "ngspice", fake_ngspice(waveform=settled_exponential()))
    assert bench.main(["timing", "--netlist", str(STANDIN), "--dir", str(tmp_path), "--code", "50"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["code"] == "50"
    assert printed["t_amp_ns"] == f"{0.5 * math.log(50 / 0.39):.4f}"
    assert printed["final_mv"] == "50.0000"
    assert "wrdata waveform.txt" in (tmp_path / "timing_1" / "bench.sp").read_text()


def test_timing_command_calibrates_first(monkeypatch, tmp_path, capsys):
    calls = []

    def calibrated(setup, out=print):
        calls.append(setup.corner)
        return calibrate.Calibration(41, 4.01, 0.25, 2, True, {41: (50.1, -50.1)})
    monkeypatch.setattr(bench, "calibrated", calibrated)
    monkeypatch.setattr(bench, "ngspice", fake_ngspice(waveform=settled_exponential()))
    assert bench.main(["timing", "--netlist", str(STANDIN), "--dir", str(tmp_path), "--corner", "ss_85"]) == 0
    printed = figures(capsys.readouterr().out)
    assert calls == ["ss_85"]
    assert (printed["cal_gain"], printed["code"]) == ("4.0100", "41")
    waves = waveforms((tmp_path / "timing_1" / "stimulus.spice").read_text())
    assert [level(waves[f"G{bit}"], CROSSING) for bit in range(7)] == [1.2, 0.0, 0.0, 1.2, 0.0, 1.2, 0.0]


@pytest.mark.parametrize("waveform", [None, settled_exponential(tau=3.0)])
def test_timing_command_fails_without_a_settled_waveform(monkeypatch, tmp_path, waveform):
    (tmp_path / "timing_1").mkdir()
    write(tmp_path / "timing_1" / bench.WAVEFORM, settled_exponential())
    monkeypatch.setattr(bench, "ngspice", fake_ngspice(waveform=waveform))
    assert bench.main(["timing", "--netlist", str(STANDIN), "--dir", str(tmp_path), "--code", "50"]) == 1


def test_energy_command_prints_its_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(bench, "ngspice", fake_ngspice((CASES / "residue_energy_good.txt").read_text()))
    assert bench.main(["energy", "--netlist", str(STANDIN), "--dir", str(tmp_path), "--code", "59"]) == 0
    printed = figures(capsys.readouterr().out)
    assert (printed["e_amp_pj"], printed["e_amp_at_mv"]) == ("0.6645", "-12.5000")
    assert (printed["e_neg_pj"], printed["e_zero_pj"], printed["e_pos_pj"]) == ("0.6645", "0.6638", "0.6644")
    deck = (tmp_path / "energy_1" / "bench.sp").read_text()
    assert "meas tran q_2 integ i(vvdd) from=35n to=45n" in deck
    assert ".tran 0.01n 45n" in deck


def test_energy_command_fails_on_a_missing_measure(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "ngspice", fake_ngspice((CASES / "residue_energy_missing.txt").read_text()))
    assert bench.main(["energy", "--netlist", str(STANDIN), "--dir", str(tmp_path), "--code", "59"]) == 1


# END TO END
def test_timing_and_energy_on_the_stand_in_block(tmp_path):
    setup = bench.Setup(netlist=STANDIN, folder=tmp_path)
    timed = bench.timing(setup, 64)
    assert 0.5 < timed["t_amp_ns"] < 5.0
    assert 20.0 < timed["final_mv"] < 100.0
    spent = bench.energy(setup, 64)
    assert 0.1 < spent["e_amp_pj"] < 2.0
    assert spent["e_amp_pj"] == max(spent["e_neg_pj"], spent["e_zero_pj"], spent["e_pos_pj"])
