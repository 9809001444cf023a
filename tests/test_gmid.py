import math
import os
import pathlib
import re
import shutil
import subprocess

import pytest

from insetcells.blocks.residue_amp import gmid

ROOT = pathlib.Path(__file__).parent.parent
SMALL = ROOT / "tests" / "cases" / "gmid_small.csv"
Q_OVER_K = 1.602176634e-19 / 1.380649e-23


@pytest.fixture(scope="module")
def small():
    return gmid.load(SMALL)


@pytest.fixture(scope="module")
def committed():
    return gmid.load()


# INTERPOLATION
def test_lookup_in_vgs(small):
    assert small.lookup("nmos", "tt_27", 0.3, "id_ua_per_um", vgs=0.41) == pytest.approx(4.8)
    assert small.lookup("nmos", "tt_27", 0.3, "cgg_ff_per_um", vgs=0.46) == pytest.approx(2.64)
    assert small.lookup("nmos", "tt_27", 0.5, "gm_id", vgs=0.425) == pytest.approx(19)
    assert small.lookup("nmos", "tt_27", 0.3, "vth", vgs=0.4) == pytest.approx(0.33)


def test_lookup_in_gm_id_takes_the_falling_branch(small):
    # gm/ID 20 is also the first row, which lies on the rising side of the peak
    assert small.lookup("nmos", "tt_27", 0.3, "vgs", gm_id=20) == pytest.approx(0.4375)
    assert small.lookup("nmos", "tt_27", 0.3, "id_ua_per_um", gm_id=20) == pytest.approx(7)
    assert small.lookup("nmos", "tt_27", 0.3, "vgs", gm_id=24) == pytest.approx(0.425)


def test_lookup_in_gm_id_with_a_flat_top_and_rows_out_of_order(small):
    assert small.lookup("pmos", "ss_85", 0.13, "vgs", gm_id=18) == pytest.approx(0.5)
    assert small.lookup("pmos", "ss_85", 0.13, "vgs", gm_id=12) == pytest.approx(0.575)
    assert small.lookup("pmos", "ss_85", 0.13, "id_ua_per_um", vgs=0.475) == pytest.approx(4)


# REFUSED LOOKUPS
@pytest.mark.parametrize("device, corner, length, message", [
    ("nmos", "tt_125", 0.3, "unknown corner 'tt_125'"),
    ("nmos", "ff_27", 0.3, "unknown corner 'ff_27'"),
    ("nmos", "tt_27", 0.25, "unknown length 0.25"),
    ("nmos", "tt_27", 0.13, "unknown length 0.13"),
    ("pmos", "tt_27", 0.3, "unknown length 0.3 um for pmos"),
    ("npn13G2", "tt_27", 0.3, "unknown device 'npn13G2'"),
])
def test_unknown_point_raises(small, device, corner, length, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        small.lookup(device, corner, length, "gm_id", vgs=0.41)


@pytest.mark.parametrize("arguments", [
    {"vgs": 0.399}, {"vgs": 0.476}, {"gm_id": 24.01}, {"gm_id": 11.99},
])
def test_outside_the_sweep_raises(small, arguments):
    with pytest.raises(ValueError, match="outside the table's range"):
        small.lookup("nmos", "tt_27", 0.3, "id_ua_per_um", **arguments)


@pytest.mark.parametrize("arguments, message", [
    ({}, "exactly one"), ({"vgs": 0.41, "gm_id": 20}, "exactly one"),
    ({"vgs": 0.41, "column": "l_um"}, "unknown column"),
])
def test_ill_posed_lookup_raises(small, arguments, message):
    arguments.setdefault("column", "gm_id")
    with pytest.raises(ValueError, match=message):
        small.lookup("nmos", "tt_27", 0.3, **arguments)


# GARBLED FILES
def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.load(tmp_path / "gmid_tables.csv")


@pytest.mark.parametrize("old, new, message", [
    ("0.425,6,24", "0.425,six,24", "not a number"),
    ("0.425,6,24", "0.425,nan,24", "not finite"),
    ("0.425,6,24,", "0.425,24,", "13 fields"),
    ("0.425,6,24,", "0.425,6,6,24,", "15 fields"),
    ("pmos,ss_85,0.13,0.5,", "npn13G2,ss_85,0.13,0.5,", "unknown device"),
    ("pmos,ss_85,0.13,0.5,", "pmos,ss_125,0.13,0.5,", "unknown corner"),
    ("0.3,0.45,8", "0.3,0.425,8", "repeats"),
    ("device,corner,l_um,vgs,", "device,corner,length,vgs,", "header"),
    ("nmos,tt_27,0.5,0.425,", "nmos,tt_27,0.2,0.425,", "single row"),
])
def test_garbled_line_raises(tmp_path, old, new, message):
    text = SMALL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "gmid_tables.csv"
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError, match=message):
        gmid.load(path)


def test_table_of_comments_only_raises(tmp_path):
    path = tmp_path / "gmid_tables.csv"
    path.write_text("# nothing here\n")
    with pytest.raises(ValueError, match="no header"):
        gmid.load(path)


# GENERATOR
def test_fill_sets_corner_and_device():
    deck = gmid.fill(gmid.BENCH.read_text(), "pmos", "ss_85", 0.13)
    assert re.search(r"^\.lib cornerMOSlv\.lib mos_ss$", deck, re.MULTILINE)
    assert re.search(r"^\.temp 85$", deck, re.MULTILINE)
    assert re.search(r"^\.param polarity=-1 length=0\.13u ", deck, re.MULTILINE)


def test_fill_refuses_a_bench_without_its_temperature():
    text = gmid.BENCH.read_text().replace(".temp 27\n", "")
    with pytest.raises(gmid.GmidError, match="temp"):
        gmid.fill(text, "nmos", "tt_27", 0.3)


def test_short_sweep_raises(tmp_path):
    header = " ".join(["v-sweep", *gmid.FIGURES])
    rows = [" ".join(f"{value:g}" for value in [vgs, vgs, 1, 10, 0.1, 2, 1, 0.5, 0.3, 0.4, 0.8, 0.2]) for vgs in gmid.VGS[:-1]]
    (tmp_path / "gmid.txt").write_text("\n".join([header, *rows]) + "\n")
    with pytest.raises(gmid.GmidError, match="19"):
        gmid.read_sweep(tmp_path / "gmid.txt")


def test_too_many_jobs_refused(capsys):
    with pytest.raises(SystemExit):
        gmid.main(["--out", "unused.csv", "--jobs", "5"])
    assert "--jobs must be 1 to 4" in capsys.readouterr().err
    with pytest.raises(gmid.GmidError, match="jobs"):
        gmid.generate(jobs=0)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(gmid.GmidError, match="spiceinit"):
        gmid.generate(jobs=1)


# COMMITTED TABLE
def test_committed_table_is_complete(committed):
    head = gmid.TABLE.read_text().splitlines()[0]
    assert head.startswith("# Generated by python -m insetcells.blocks.residue_amp.gmid")
    assert "benches/gmid.sp" in head
    assert set(committed.curves) == {(device, corner, length) for device in gmid.DEVICES
                                     for corner in gmid.CORNERS for length in gmid.LENGTHS}
    for columns in committed.curves.values():
        assert columns["vgs"] == list(gmid.VGS)


def test_weak_inversion_bounds(committed):
    # Where the sweep starts 100 mV or more below threshold, the peak of gm/ID
    # must lie between q/(2kT) and q/kT, so 1 < n < 2.
    weak = 0
    for (device, corner, length), columns in committed.curves.items():
        ceiling = Q_OVER_K / (gmid.CORNERS[corner][1] + 273.15)
        peak = max(columns["gm_id"])
        assert peak < ceiling, (device, corner, length)
        if columns["vth"][0] - columns["vgs"][0] >= 0.1:
            weak += 1
            assert peak > ceiling / 2, (device, corner, length)
    assert weak >= 20


def test_strong_inversion_bound(committed):
    for key, columns in committed.curves.items():
        overdrive = columns["vgs"][-1] - columns["vth"][-1]
        assert 0 < columns["gm_id"][-1] < 2 / overdrive, key


def test_corners_in_order(committed):
    for device in gmid.DEVICES:
        for length in gmid.LENGTHS:
            for temp in (0, 27, 85):
                fast, typical, slow = (committed.curve(device, f"{process}_{temp}", length)["id_ua_per_um"]
                                       for process in ("ff", "tt", "ss"))
                assert all(f > t > s for f, t, s in zip(fast, typical, slow)), (device, length, temp)
            for process in ("ff", "tt", "ss"):
                peaks = [max(committed.curve(device, f"{process}_{temp}", length)["gm_id"]) for temp in (0, 27, 85)]
                assert peaks[0] > peaks[1] > peaks[2], (device, length, process)


# AGAINST TERMINAL CURRENTS
def terminal_figures(folder, device, corner, length, vgs, step=1e-3):
    """Drain current, gm/ID and gds/ID by central differences, and cgg by one AC point."""
    process, temp = gmid.CORNERS[corner]
    sign = gmid.DEVICES[device]
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    points = {"middle": (vgs, 0.6), "low": (vgs - step, 0.6), "high": (vgs + step, 0.6),
              "near": (vgs, 0.6 - step), "far": (vgs, 0.6 + step), "edge": (vgs, 0.2), "linear": (vgs, 0.05)}
    deck = [f"* terminal currents of sg13_lv_{device} at {corner}",
            f".lib {kit / 'models' / 'cornerMOSlv.lib'} mos_{process}", f".temp {temp}",
            f"vd d 0 {sign * 0.6}", f"vg g 0 dc {sign * vgs} ac 1",
            f"xm1 d g 0 0 sg13_lv_{device} w=2u l={length}u ng=1",
            ".control", "set num_threads=1"]
    for name, (gate, drain) in points.items():
        deck += [f"alter vg dc = {sign * gate}", f"alter vd dc = {sign * drain}", "op",
                 f"let {name} = {-sign} * i(vd)", f'echo "{name} = $&{name}"']
    deck += [f"alter vg dc = {sign * vgs}", f"alter vd dc = {sign * 0.6}", "ac lin 1 1meg 1meg",
             "let cgg = -imag(i(vg)) / (2 * pi * 1e6) * 1e15", 'echo "cgg = $&cgg"', ".endc", ".end"]
    (folder / "terminal.sp").write_text("\n".join(deck) + "\n")

    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "terminal.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "rror" not in log, log
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    assert set(values) == {*points, "cgg"}, log
    current = values["middle"]
    assert current > 0
    return {"id_ua_per_um": current * 1e6 / 2,
            "gm_id": (values["high"] - values["low"]) / (2 * step) / current,
            "gds_id": (values["far"] - values["near"]) / (2 * step) / current,
            "cgg_ff_per_um": values["cgg"] / 2,
            "id_mid_ua_per_um": values["edge"] * 1e6 / 2,
            "id_lin_ua_per_um": values["linear"] * 1e6 / 2}


@pytest.mark.parametrize("device, corner, length, vgs", [
    ("nmos", "tt_27", 0.3, 0.5),
    ("pmos", "ss_85", 0.13, 0.7),
])
def test_table_agrees_with_terminal_currents(tmp_path, committed, device, corner, length, vgs):
    simulated = terminal_figures(tmp_path, device, corner, length, vgs)
    for column, value in simulated.items():
        assert committed.lookup(device, corner, length, column, vgs=vgs) == pytest.approx(value, rel=0.03), column
