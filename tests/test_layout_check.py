import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from insetcells import draw, tech
from insetcells.checks import layout as check
from insetcells.devices import MosRow, draw_column, draw_tracks
from insetcells.primitives import diffpair, guardring, mos

ROOT = pathlib.Path(__file__).resolve().parents[1]

NO_RING = "not enclosed by a closed tap ring"
GAP = 0.005     # one grid step


# HELPERS
def write(canvas, tmp_path, name=None):
    path = tmp_path / f"{name or canvas.cell.name}.gds"
    canvas.write(path)
    return path


def problems_of(canvas, tmp_path):
    return check.check(write(canvas, tmp_path))


def replace(canvas, spec, region):
    shapes = canvas.cell.shapes(canvas.layer(spec))
    shapes.clear()
    shapes.insert(region)


def cut(canvas, spec, x1, y1, x2, y2):
    box = db.DBox(x1, y1, x2, y2).to_itype(canvas.layout.dbu)
    replace(canvas, spec, canvas.region(spec) - db.Region(box))


def ringed(device_kind, ring_kind, well_around_device=False):
    """A two-finger transistor inside a ring of either kind."""
    canvas = draw.Canvas.new(f"{device_kind}_in_{ring_kind}_ring")
    x1, y1, x2, y2 = mos.place(canvas, mos.Mos(device_kind, 1.0, 0.13, 2))
    margin = mos.RING_MARGIN
    box = (x1 - margin, y1 - margin, x2 + margin, y2 + margin)
    guardring.guardring(canvas, box, ring_kind, "VSS" if ring_kind == "p" else "VDD")
    if ring_kind == "n":
        guardring.nwell(canvas, box)
    if well_around_device:
        grow = 0.3
        canvas.box(tech.NWELL, x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    return canvas


def matched_row(name, gates, strips, dummies, columns=(), kind="nmos"):
    """One labelled row in a closed ring, its Metal2 tracks drawn and `columns` joined in Metal3."""
    canvas = draw.Canvas.new(name)
    row = MosRow(kind, 1.0, 0.13, gates, strips, dummies)
    plan = row.draw(canvas, 0.0, 0.0)
    x1, y1, x2, y2 = plan.activ
    canvas.text(tech.MATCH_MARKER, "match", (x1 + x2) / 2, (y1 + y2) / 2)

    tracks = list(plan.gate_tracks.values()) + list(plan.strip_tracks.values())
    column_x = {net: plan.extent[2] + 0.6 + index * 0.44 for index, net in enumerate(columns)}
    draw_tracks(canvas, tracks, {net: [x] for net, x in column_x.items()})
    for net, x in column_x.items():
        draw_column(canvas, net, x, [track.y for track in tracks if track.net == net])

    bbox = canvas.bbox()
    margin = mos.RING_MARGIN
    box = (bbox.left - margin, bbox.bottom - margin, bbox.right + margin, bbox.top + margin)
    guardring.guardring(canvas, box, "p" if kind == "nmos" else "n", "VSS")
    if kind == "pmos":
        guardring.nwell(canvas, box)
    return canvas, row, plan


def gate_centre_x(plan, row, index):
    return plan.activ[0] + row.gate_x(index) + row.l / 2


# CLEAN CELLS
@pytest.mark.parametrize("pair", [
    diffpair.DiffPair("nmos", 1.0, 0.13, 1),
    diffpair.DiffPair("pmos", 2.0, 0.3, 3, 2),
], ids=["nmos", "pmos"])
def test_clean_pair_passes(pair, tmp_path):
    assert problems_of(diffpair.build(pair), tmp_path) == []


@pytest.mark.parametrize("cell", [mos.RingCell("p", 6, 4), mos.RingCell("n", 8, 5, 0.5)], ids=["p", "n"])
def test_clean_ring_cell_passes(cell, tmp_path):
    assert problems_of(mos.build_ring_cell(cell), tmp_path) == []


def test_lone_ring_passes(tmp_path):
    canvas = draw.Canvas.new("lone_ring")
    guardring.guardring(canvas, (0.0, 0.0, 4.0, 3.0), "p", "VSS")
    assert problems_of(canvas, tmp_path) == []


# RINGS
@pytest.mark.parametrize("layers", [
    (tech.ACTIV, tech.METAL1),
    (tech.ACTIV,),
    (tech.METAL1,),
    (tech.PSD,),
], ids=["activ_and_metal1", "activ", "metal1", "psd"])
def test_ring_with_one_step_gap_fails(layers, tmp_path):
    cell = mos.RingCell("p", 6, 4)
    canvas = mos.build_ring_cell(cell)
    middle = tech.snap(cell.inner_height / 2)
    for spec in layers:
        cut(canvas, spec, -1.0, middle, 0.0, middle + GAP)

    problems = problems_of(canvas, tmp_path)
    assert len(problems) == 2
    assert all(f"NMOS gate {NO_RING} (p+ in the substrate)" in line for line in problems)


def test_n_ring_with_gap_fails(tmp_path):
    cell = mos.RingCell("n", 8, 5, 0.5)
    canvas = mos.build_ring_cell(cell)
    middle = tech.snap(cell.inner_width / 2)
    cut(canvas, tech.ACTIV, middle, cell.inner_height, middle + GAP, cell.inner_height + 1.0)

    problems = problems_of(canvas, tmp_path)
    assert len(problems) == 2
    assert all(f"PMOS gate {NO_RING} (n+ in NWell)" in line for line in problems)


def test_ring_without_contacts_fails(tmp_path):
    canvas = mos.build_ring_cell(mos.RingCell("p", 6, 4))
    activ = canvas.region(tech.ACTIV)
    ring = db.Region([polygon for polygon in activ.each() if polygon.holes()])
    replace(canvas, tech.CONT, canvas.region(tech.CONT).not_interacting(ring))
    assert all(NO_RING in line for line in problems_of(canvas, tmp_path))


def test_n_ring_outside_nwell_fails(tmp_path):
    canvas = mos.build_ring_cell(mos.RingCell("n", 8, 5, 0.5))
    replace(canvas, tech.NWELL, db.Region())
    problems = problems_of(canvas, tmp_path)
    assert sum(f"PMOS gate {NO_RING}" in line for line in problems) == 2
    assert sum("PMOS gate not inside NWell" in line for line in problems) == 2


def test_nmos_in_n_ring_fails(tmp_path):
    problems = problems_of(ringed("nmos", "n"), tmp_path)
    assert sum(f"NMOS gate {NO_RING} (p+ in the substrate)" in line for line in problems) == 2
    assert sum("NMOS gate inside NWell" in line for line in problems) == 2
    assert len(problems) == 4


def test_pmos_in_p_ring_fails(tmp_path):
    problems = problems_of(ringed("pmos", "p", well_around_device=True), tmp_path)
    assert len(problems) == 2
    assert all(f"PMOS gate {NO_RING} (n+ in NWell)" in line for line in problems)


def test_device_beside_a_ring_fails(tmp_path):
    cell = mos.RingCell("p", 6, 4)
    canvas = mos.build_ring_cell(cell)
    mos.place(canvas, cell.mos, cell.inner_width + 4.0, 0.0)
    problems = problems_of(canvas, tmp_path)
    assert len(problems) == 2
    for line in problems:
        assert NO_RING in line
        x = float(line.split(" at (")[1].split(",")[0])
        assert x > cell.inner_width


def test_pair_without_ring_fails(tmp_path):
    pair = diffpair.DiffPair("nmos", 1.0, 0.13, 1)
    canvas = diffpair.build(pair)
    activ = canvas.region(tech.ACTIV)
    ring = db.Region([polygon for polygon in activ.each() if polygon.holes()])
    replace(canvas, tech.ACTIV, activ - ring)
    problems = problems_of(canvas, tmp_path)
    assert len(problems) == 8
    assert all(NO_RING in line for line in problems)


@pytest.mark.parametrize("with_ring", [True, False], ids=["ringed", "ring_removed"])
def test_pair_placed_as_rotated_instance(with_ring, tmp_path):
    canvas = diffpair.build(diffpair.DiffPair("pmos", 2.0, 0.3, 3, 2))
    if not with_ring:
        activ = canvas.region(tech.ACTIV)
        replace(canvas, tech.ACTIV, activ - db.Region([p for p in activ.each() if p.holes()]))
    wrapper = canvas.layout.create_cell("wrapper")
    placement = db.DCplxTrans(1.0, 90.0, False, db.DVector(50.0, 20.0))
    wrapper.insert(db.DCellInstArray(canvas.cell.cell_index(), placement))

    problems = check.check(write(canvas, tmp_path, "wrapper"))
    if with_ring:
        assert problems == []
    else:
        assert len(problems) == 20
        assert all(line.startswith("wrapper: PMOS gate " + NO_RING) for line in problems)


# MATCHED ROWS
def test_row_with_both_dummies_passes(tmp_path):
    canvas, _, _ = matched_row("both", ["D", "G", "G", "D"], ["D", "D", "S", "D", "D"], (0, 3))
    assert problems_of(canvas, tmp_path) == []


def test_row_without_right_dummy_fails(tmp_path):
    canvas, row, plan = matched_row("right", ["D", "G", "G", "G"], ["D", "D", "S", "D", "S"], (0,))
    problems = problems_of(canvas, tmp_path)
    assert len(problems) == 1
    assert "right end finger of a matched row is not a dummy" in problems[0]
    assert f"({gate_centre_x(plan, row, 3):.3f}, " in problems[0]


def test_row_without_left_dummy_fails(tmp_path):
    canvas, row, plan = matched_row("left", ["G", "G", "G", "D"], ["S", "D", "S", "D", "D"], (3,))
    problems = problems_of(canvas, tmp_path)
    assert len(problems) == 1
    assert "left end finger of a matched row is not a dummy" in problems[0]
    assert f"({gate_centre_x(plan, row, 0):.3f}, " in problems[0]


def test_upright_row_without_top_dummy_fails(tmp_path):
    canvas, _, _ = matched_row("upright", ["D", "G", "G", "G"], ["D", "D", "S", "D", "S"], (0,))
    canvas.cell.transform(db.DTrans(db.DTrans.R90))
    problems = problems_of(canvas, tmp_path)
    assert len(problems) == 1
    assert "top end finger of a matched row is not a dummy" in problems[0]


def test_pmos_row_without_dummies_fails(tmp_path):
    canvas, _, _ = matched_row("pmos", ["G", "G"], ["S", "D", "S"], (), kind="pmos")
    problems = problems_of(canvas, tmp_path)
    assert len(problems) == 2
    assert "left end finger" in problems[0] and "right end finger" in problems[1]


def test_dummies_tied_through_upper_metal_pass(tmp_path):
    gates, strips = ["D", "G", "G", "D"], ["D", "D", "S", "D", "D"]
    canvas, _, _ = matched_row("tied", gates, strips, (), columns=["D"])
    assert problems_of(canvas, tmp_path) == []


def test_dummies_left_on_separate_tracks_fail(tmp_path):
    gates, strips = ["D", "G", "G", "D"], ["D", "D", "S", "D", "D"]
    canvas, _, _ = matched_row("untied", gates, strips, ())
    problems = problems_of(canvas, tmp_path)
    assert len(problems) == 2
    assert all("end finger of a matched row is not a dummy" in line for line in problems)


def test_pair_with_end_dummy_removed_fails(tmp_path):
    canvas = diffpair.build(diffpair.DiffPair("nmos", 1.0, 0.13, 1))
    poly = canvas.region(tech.GATPOLY)
    gates = list((canvas.region(tech.ACTIV) & poly).each())
    upper = max(gate.bbox().center().y for gate in gates)
    dummy = max((gate for gate in gates if gate.bbox().center().y == upper), key=lambda gate: gate.bbox().center().x)
    replace(canvas, tech.GATPOLY, poly.not_interacting(db.Region(dummy)))

    problems = problems_of(canvas, tmp_path)
    assert len(problems) == 1
    assert "right end finger of a matched row is not a dummy" in problems[0]


def test_match_label_off_activ_fails(tmp_path):
    canvas = mos.build_ring_cell(mos.RingCell("p", 6, 4))
    canvas.text(tech.MATCH_MARKER, "match", -3.0, -3.0)
    problems = problems_of(canvas, tmp_path)
    assert problems == [f"{canvas.cell.name}: match label on no Activ at (-3.000, -3.000) um"]


def test_unknown_marker_label_fails(tmp_path):
    canvas = mos.build_ring_cell(mos.RingCell("p", 6, 4))
    canvas.text(tech.MATCH_MARKER, "matched", 3.0, 2.0)
    problems = problems_of(canvas, tmp_path)
    assert len(problems) == 1 and "unknown label 'matched'" in problems[0]


# UNREADABLE FILES
def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.gds"
    assert check.check(path) == [f"{path}: file not found"]


@pytest.mark.parametrize("content", [
    b"",
    b"this is a text file\n",
    os.urandom(512),
    check.GDS_HEADER + bytes(range(256)),
], ids=["empty", "text", "random", "header_then_noise"])
def test_garbled_file_fails(content, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    problems = check.check(path)
    assert len(problems) == 1
    assert problems[0].startswith(f"{path}: ")
    assert any(word in problems[0] for word in ("empty", "not a GDS", "garbled"))


def test_truncated_file_fails(tmp_path):
    path = write(mos.build_ring_cell(mos.RingCell("p", 6, 4)), tmp_path)
    whole = path.read_bytes()
    path.write_bytes(whole[: len(whole) // 2])
    problems = check.check(path)
    assert len(problems) == 1 and "garbled GDS" in problems[0]


def test_several_top_cells_fail(tmp_path):
    canvas = mos.build_ring_cell(mos.RingCell("p", 6, 4))
    canvas.layout.create_cell("stray")
    problems = check.check(write(canvas, tmp_path))
    assert len(problems) == 1 and "2 top cells" in problems[0]


def test_no_top_cell_fails(tmp_path):
    path = tmp_path / "no_cell.gds"
    db.Layout().write(str(path))
    assert check.check(path) == [f"{path}: GDS holds no top cell"]


def test_empty_top_cell_fails(tmp_path):
    path = write(draw.Canvas.new("blank"), tmp_path)
    assert check.check(path) == ["blank: top cell holds no shapes"]


# COMMAND LINE
def run(*paths):
    return subprocess.run([sys.executable, "-m", "insetcells.checks.layout", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_passes_clean_files(tmp_path):
    clean = [write(diffpair.build(diffpair.DiffPair("nmos", 1.0, 0.13, 1)), tmp_path),
             write(mos.build_ring_cell(mos.RingCell("n", 8, 5, 0.5)), tmp_path)]
    result = run(*clean)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["layout check: 0 problems in 2 files"]


def test_command_fails_on_problem_and_unreadable_file(tmp_path):
    clean = write(mos.build_ring_cell(mos.RingCell("p", 6, 4)), tmp_path)
    faulty = write(ringed("nmos", "n"), tmp_path)
    absent = tmp_path / "absent.gds"
    result = run(clean, faulty, absent)
    lines = result.stdout.splitlines()
    assert result.returncode == 1
    assert lines[-1] == "layout check: 5 problems in 3 files"
    assert f"{absent}: file not found" in lines
    assert sum(NO_RING in line for line in lines) == 2


def test_command_fails_on_missing_file_alone(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "file not found" in result.stdout
    assert result.stdout.splitlines()[-1] == "layout check: 1 problems in 1 files"
