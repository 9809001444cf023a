import dataclasses
import pathlib
import re
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from insetcells import build, cells, tech
from insetcells.checks import layout
from insetcells.primitives import diffpair, guardring, mos

ROOT = pathlib.Path(__file__).parent.parent


def run_build(*arguments, folder):
    return subprocess.run([sys.executable, "-m", "insetcells.build", "--out", str(folder), *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


# NAMES
def test_sign_off_list_matches_the_library():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert config["library"]["cells"] == [cell.name for cell in cells.PRIMITIVES]


def test_every_listed_pair_has_its_balance_rows():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    rows = {(row["cell"], row["figure"].split(".")[1], row["max"]) for row in config["spec"]
            if row["figure"].startswith("balance_")}
    for cell in cells.PRIMITIVES:
        if isinstance(cell, cells.DiffPair):
            assert (cell.name, "drains_ff", 0.2) in rows
            assert (cell.name, "gates_ff", 0.2) in rows


def test_every_listed_name_reads_back_to_its_cell():
    for cell in cells.PRIMITIVES:
        assert cells.from_name(cell.name) == cell


def test_dummies_change_the_pair_name():
    one = cells.DiffPair("pmos", 2.0, 0.3, 3, dummies=1)
    two = cells.DiffPair("pmos", 2.0, 0.3, 3, dummies=2)
    assert one.name == "diffpair_p_w2_l0p3_f3_d1"
    assert two.name == "diffpair_p_w2_l0p3_f3_d2"


CHANGES = [
    (cells.DiffPair("nmos", 1.0, 0.13, 1, 1), {"kind": "pmos", "w": 1.005, "l": 0.135, "fingers": 3, "dummies": 2}),
    (cells.GuardRing("p", 6.0, 4.0, 0.3), {"kind": "n", "inner_width": 6.005, "inner_height": 4.005, "width": 0.305}),
    (cells.RingCell("p", 6.0, 4.0, 0.3), {"kind": "n", "inner_width": 6.005, "inner_height": 4.005, "width": 0.305}),
]


@pytest.mark.parametrize("cell, changes", CHANGES)
def test_every_parameter_changes_the_name(cell, changes):
    assert {field.name for field in dataclasses.fields(cell)} == set(changes)
    for key, value in changes.items():
        assert dataclasses.replace(cell, **{key: value}).name != cell.name, key


def test_build_refuses_two_cells_of_one_name(tmp_path):
    pair = cells.DiffPair("nmos", 1.0, 0.13, 1)
    with pytest.raises(ValueError, match="two cells are named diffpair_n_w1_l0p13_f1_d1"):
        build.build(tmp_path, [pair, cells.DiffPair("nmos", 1.0, 0.13, 1)])
    assert not (tmp_path / "gds").exists()


def test_build_refuses_a_name_that_ignores_the_dummies(tmp_path, monkeypatch):
    blind = property(lambda pair: f"diffpair_{pair.kind[0]}_w{tech.tag(pair.w)}_l{tech.tag(pair.l)}_f{pair.fingers}")
    monkeypatch.setattr(diffpair.DiffPair, "name", blind)
    chosen = [cells.DiffPair("pmos", 2.0, 0.3, 3, dummies=1), cells.DiffPair("pmos", 2.0, 0.3, 3, dummies=2)]
    with pytest.raises(ValueError, match="two cells are named diffpair_p_w2_l0p3_f3"):
        build.build(tmp_path, chosen)


# PARAMETERS
@pytest.mark.parametrize("make, message", [
    (lambda: cells.DiffPair("nmos", w=4.0013), "off the 5 nm grid; the nearest point is 4 um"),
    (lambda: cells.DiffPair("nmos", l=0.1313), "off the 5 nm grid"),
    (lambda: cells.GuardRing("p", 6.0013, 4.0), "off the 5 nm grid"),
    (lambda: cells.RingCell("n", 7.0, 5.0, width=0.3013), "off the 5 nm grid"),
])
def test_off_grid_values_are_refused(make, message):
    with pytest.raises(ValueError, match=message):
        make()


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf")])
def test_values_that_are_not_finite_are_refused(value):
    with pytest.raises(ValueError, match="must be finite"):
        cells.DiffPair("nmos", w=value)
    with pytest.raises(ValueError, match="must be finite"):
        cells.GuardRing("p", 6.0, value)


def test_values_within_rounding_of_the_grid_are_snapped_once():
    pair = cells.DiffPair("nmos", w=0.1 * 3, l=0.13)
    assert pair.w == 0.3 and pair.name == "diffpair_n_w0p3_l0p13_f1_d1"


@pytest.mark.parametrize("make, message", [
    (lambda: cells.DiffPair("nmos", fingers=5.0), "fingers must be a whole number"),
    (lambda: cells.DiffPair("nmos", dummies=True), "dummies must be a whole number"),
    (lambda: cells.DiffPair("nmos", w="4"), "w must be a number in um"),
    (lambda: cells.GuardRing("p", 6.0, None), "inner_height must be a number in um"),
])
def test_wrong_types_are_refused(make, message):
    with pytest.raises(TypeError, match=message):
        make()


@pytest.mark.parametrize("make", [
    lambda: cells.DiffPair("nmos", w=0.295),
    lambda: cells.DiffPair("nmos", w=10.005),
    lambda: cells.DiffPair("nmos", l=0.125),
    lambda: cells.DiffPair("nmos", l=10.005),
    lambda: cells.DiffPair("nmos", fingers=diffpair.MAX_FINGERS + 2),
    lambda: cells.DiffPair("nmos", fingers=0),
    lambda: cells.DiffPair("nmos", dummies=diffpair.MAX_DUMMIES + 1),
    lambda: cells.DiffPair("nokind"),
    lambda: cells.GuardRing("p", 6.0, 4.0, width=0.295),
    lambda: cells.GuardRing("p", 6.0, 4.0, width=guardring.MAX_WIDTH + 0.005),
    lambda: cells.GuardRing("p", guardring.MIN_INNER - 0.005, 4.0),
    lambda: cells.GuardRing("x", 6.0, 4.0),
    lambda: cells.RingCell("n", mos.MAX_INNER + 0.005, 5.0),
    lambda: cells.RingCell("p", 4.315, 3.345),
    lambda: cells.RingCell("p", 4.32, 3.34),
])
def test_sizes_just_past_each_bound_are_refused(make):
    with pytest.raises(ValueError):
        make()


def test_sizes_at_each_bound_are_accepted():
    cells.DiffPair("nmos", w=0.3, l=0.13, fingers=diffpair.MAX_FINGERS, dummies=diffpair.MAX_DUMMIES)
    cells.DiffPair("pmos", w=10.0, l=10.0)
    cells.GuardRing("n", guardring.MIN_INNER, guardring.MIN_INNER, width=guardring.MAX_WIDTH)
    cells.RingCell("p", 4.32, 3.345)
    cells.RingCell("n", mos.MAX_INNER, mos.MAX_INNER)


def test_odd_grid_sizes_agree_in_name_layout_and_schematic():
    pair = cells.DiffPair("nmos", w=0.305, l=0.135, fingers=3)
    canvas, _, devices = cells.views(pair)
    assert pair.name == "diffpair_n_w0p305_l0p135_f3_d1"
    activ = canvas.region(tech.ACTIV) & canvas.region(tech.GATPOLY)
    sizes = {(round(box.width() * tech.DBU, 4), round(box.height() * tech.DBU, 4))
             for box in (polygon.bbox() for polygon in activ.each())}
    assert sizes == {(0.135, 0.305)}
    assert {(d.params["w"], d.params["l"], d.params["ng"]) for d in devices} == {("1.83u", "0.135u", 6)}


def test_names_that_are_not_the_library_s_are_refused():
    with pytest.raises(ValueError, match="not a cell name"):
        cells.from_name("diffpair_n_w4_l0p5_f5")
    with pytest.raises(ValueError, match="the same cell is diffpair_n_w4_l0p5_f5_d1"):
        cells.from_name("diffpair_n_w4p0_l0p5_f5_d1")
    with pytest.raises(ValueError, match="not a cell name"):
        cells.from_name("nokit_cell")


def test_words_give_the_same_cell_as_the_name():
    words = ["kind=nmos", "w=4", "l=0.5", "fingers=5"]
    assert cells.from_words("diffpair", words) == cells.from_name("diffpair_n_w4_l0p5_f5_d1")
    with pytest.raises(ValueError, match="not a parameter of diffpair"):
        cells.from_words("diffpair", ["width=4"])
    with pytest.raises(ValueError, match="fingers='5.0' is not a whole number"):
        cells.from_words("diffpair", ["fingers=5.0"])
    with pytest.raises(ValueError, match="w is given twice"):
        cells.from_words("diffpair", ["w=4", "w=5"])


# RINGS
@pytest.mark.parametrize("width, rows", [(0.3, 1), (0.5, 1), (0.65, 2), (1.0, 3), (1.5, 4)])
def test_wide_rings_carry_more_contact_rows_under_their_metal(width, rows):
    ring = cells.GuardRing("p", 6.0, 4.0, width)
    canvas = guardring.build(ring)
    contacts = canvas.region(tech.CONT)
    metal = canvas.region(tech.METAL1).merged()
    activ = canvas.region(tech.ACTIV).merged()
    grow = lambda value: int(round(value / tech.DBU))
    assert (contacts.sized(grow(tech.M1_C1)) - metal).is_empty()
    assert (contacts.sized(grow(tech.CNT_C)) - activ).is_empty()
    assert len(guardring.contact_rows(width)[0]) == rows
    bottom_edge = contacts.interacting(db.Region(db.Box(0, grow(-width), grow(6.0), 0)))
    assert len({box.bottom for box in (polygon.bbox() for polygon in bottom_edge.each())}) == rows
    band = metal & db.Region(db.Box(grow(3.0), grow(-width), grow(3.0) + 1, 0))
    metal_width = band.bbox().height() * tech.DBU
    assert metal_width == pytest.approx(width - 2 * (guardring.contact_rows(width)[1] - tech.M1_C1))
    assert metal_width >= rows * tech.CNT_A + (rows - 1) * tech.CNT_B + 2 * tech.M1_C1 - 1e-9


@pytest.mark.parametrize("cell", [cells.RingCell("n", 10.0, 4.5, width=1.0),
                                  cells.RingCell("p", 7.0, 5.0, width=guardring.MAX_WIDTH),
                                  cells.RingCell("n", 7.0, 5.0, width=guardring.MAX_WIDTH)])
def test_wide_ring_cells_pass_the_layout_check(tmp_path, cell):
    canvas, _, _ = cells.views(cell)
    path = tmp_path / f"{cell.name}.gds"
    canvas.write(path)
    assert layout.check(path) == []


def test_bare_ring_places_into_a_designer_s_cell():
    from insetcells import draw
    canvas = draw.Canvas.new("mine")
    ring = cells.GuardRing("n", 3.0, 2.0, 0.5)
    edge = ring.draw(canvas, 1.0, 1.0, label=False)
    assert edge == (1.0 - 0.5 - tech.NW_E, 1.0 - 0.5 - tech.NW_E, 4.0 + 0.5 + tech.NW_E, 3.0 + 0.5 + tech.NW_E)
    activ = canvas.region(tech.ACTIV).merged()
    assert activ.count() == 1 and activ[0].holes() == 1
    assert activ[0].bbox() == db.Box(500, 500, 4500, 3500)
    assert not canvas.region(tech.PSD).count()


# BUILD COMMAND
def test_build_command_writes_four_views_of_an_unlisted_size(tmp_path):
    name = "diffpair_n_w4_l0p5_f5_d1"
    assert name not in [cell.name for cell in cells.PRIMITIVES]
    result = run_build(name, folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == f"built {name}"
    for path in (f"gds/{name}.gds", f"xschem/{name}.sch", f"xschem/{name}.sym", f"netlist/{name}.spice"):
        assert (tmp_path / path).is_file(), path
    netlist = (tmp_path / "netlist" / f"{name}.spice").read_text()
    assert f".subckt {name} DA DB GA GB S VSS" in netlist
    assert "XMA DA GA S VSS sg13_lv_nmos w=40u l=0.5u ng=10 m=1" in netlist
    assert layout.check(tmp_path / "gds" / f"{name}.gds") == []


def test_build_command_takes_parameters_and_bare_rings(tmp_path):
    result = run_build("guardring", "kind=p", "inner_width=3", "inner_height=2.5", "width=0.6", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    name = "guardring_p_3x2p5_w0p6"
    assert result.stdout.strip() == f"built {name}"
    netlist = (tmp_path / "netlist" / f"{name}.spice").read_text()
    assert f".subckt {name} VSS" in netlist
    assert (tmp_path / "xschem" / f"{name}.sym").is_file()
    assert (tmp_path / "gds" / f"{name}.gds").is_file()


@pytest.mark.parametrize("arguments, message", [
    (["diffpair_n_w4_l0p5_f5"], "not a cell name of the library"),
    (["diffpair_n_w4p0013_l0p5_f5_d1"], "off the 5 nm grid"),
    (["diffpair", "fingers=5.0"], "is not a whole number"),
    (["ring", "kind=p"], "not a cell name"),
])
def test_build_command_refuses_with_a_clear_error(tmp_path, arguments, message):
    result = run_build(*arguments, folder=tmp_path)
    assert result.returncode == 1
    assert result.stderr.startswith("build failed: ") and message in result.stderr
    assert not (tmp_path / "gds").exists()
