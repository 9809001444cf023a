import copy

import klayout.db as db
import pytest

from insetcells import tech
from insetcells.blocks.residue_amp import layout, schematic
from insetcells.checks import layout as layout_check

PARAMETERS = schematic.load()


@pytest.fixture(scope="module")
def drawn():
    return layout.build(PARAMETERS)


def region(canvas, spec):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*spec))).merged()


# THE DRAWN BLOCK
def test_every_port_is_labelled_on_metal4(drawn):
    texts = db.Texts(drawn.cell.begin_shapes_rec(drawn.layout.layer(*tech.METAL4_PIN)))
    labels = sorted(text.string for text in texts.each())
    assert labels == sorted(port.name for port in schematic.PORTS)


def test_layout_check_finds_nothing(drawn):
    assert layout_check.check_cell(drawn.layout, drawn.cell) == []


def test_one_flat_cell(drawn):
    assert drawn.cell.child_instances() == 0
    assert [cell.name for cell in drawn.layout.top_cells()] == ["residue_amp"]


def test_core_row_mirrors_about_the_axis(drawn):
    # Below the channel every layer equals its mirror image outside the pairs, whose halves match
    # by their cross-coupling and not by a mirror
    floor = min(polygon.bbox().bottom for polygon in region(drawn, tech.METAL4).each()
                if polygon.bbox().width() > 5000)
    wells = [polygon.bbox() for polygon in region(drawn, tech.NWELL).each()
             if polygon.bbox().left < 0 < polygon.bbox().right and polygon.bbox().top < floor]
    assert len(wells) == 2
    middle = max(max(-box.left, box.right) for box in wells)
    below = db.Region(db.Box(-200000, -200000, 200000, floor)) - db.Region(db.Box(-middle, -200000, middle, floor))
    mirror = db.Trans(db.Trans.M90)
    for spec in (tech.ACTIV, tech.GATPOLY, tech.METAL1, tech.METAL2, tech.METAL3, tech.NWELL, tech.MIM,
                 tech.TOPMETAL1, tech.TOPMETAL2):
        shapes = region(drawn, spec) & below
        assert not shapes.is_empty()
        asymmetric = shapes ^ shapes.transformed(mirror)
        assert asymmetric.is_empty(), f"{spec} differs from its mirror image at {asymmetric.bbox()}"


def test_d_tracks_mirror_each_other(drawn):
    boxes = [polygon.bbox() for polygon in region(drawn, tech.METAL4).each() if polygon.bbox().width() > 5000]
    lowest = min(box.bottom for box in boxes)
    row = sorted((box for box in boxes if box.bottom == lowest), key=lambda box: box.left)
    assert len(row) == 2
    assert row[0].left == -row[1].right and row[0].right == -row[1].left


def test_quarter_width_p3_is_drawn():
    parameters = copy.deepcopy(PARAMETERS)
    parameters["p3"]["w"] = tech.snap(parameters["p3"]["w"] / 4)
    canvas = layout.build(parameters)
    widths = {round(polygon.bbox().height() * tech.DBU, 3)
              for polygon in (region(canvas, tech.ACTIV) & region(canvas, tech.GATPOLY)).each()}
    assert tech.snap(parameters["p3"]["w"] / parameters["p3"]["ng"]) in widths


# REFUSALS
@pytest.mark.parametrize("count", [3, 7])
def test_pair_finger_count_that_does_not_split_is_refused(count):
    parameters = copy.deepcopy(PARAMETERS)
    parameters["p1"]["ng"] = count
    with pytest.raises(ValueError, match="give an even count"):
        layout.build(parameters)


def test_p3_as_wide_as_p1_is_refused():
    # P3's columns would run up through P1's
    parameters = copy.deepcopy(PARAMETERS)
    parameters["p3"].update(w=6.6, ng=6)
    with pytest.raises(ValueError, match="columns of the core clash"):
        layout.build(parameters)


def test_wider_p1_is_drawn():
    parameters = copy.deepcopy(PARAMETERS)
    parameters["p1"].update(w=10.0, ng=10)
    canvas = layout.build(parameters)
    assert layout_check.check_cell(canvas.layout, canvas.cell) == []


def test_bank_whose_top_is_not_a_topmetal1_sheet_is_refused():
    parameters = copy.deepcopy(PARAMETERS)
    parameters["bank"]["coupling"] = 12.0
    with pytest.raises(ValueError, match="TOP is on Metal5"):
        layout.build(parameters)


def test_nand_of_three_fingers_is_refused():
    entry = {"w": 1.5, "l": 0.13, "ng": 3}
    with pytest.raises(ValueError, match="even count"):
        layout.nand_pulldown(entry, "SW0", "CKB", "G0", "GS0")


def test_nand_of_two_fingers_shares_its_middle():
    row = layout.nand_pulldown({"w": 3.0, "l": 0.13, "ng": 2}, "SW0", "CKB", "G0", "GS0")
    assert row.strips == ["VSS", "GS0", "SW0", "GS0", "VSS"]
    assert row.gates == ["G0", "CKB", "CKB", "G0"]


def test_device_puts_sources_at_both_ends_and_dummies_outside():
    row = layout.device("pmos", {"w": 2.0, "l": 0.13, "ng": 2}, "Y", "D", "X", dummies=1)
    assert row.strips == ["X", "X", "Y", "X", "X"]
    assert row.gates == ["X", "D", "D", "X"]
    assert row.dummies == (0, 3)
    assert row.w == 1.0


# COLUMNS AND TRACKS
SPACED = 2 * layout.HALF + tech.MX_B


@pytest.mark.parametrize("gap, clash", [(SPACED, False), (SPACED - tech.GRID, True)])
def test_columns_of_two_nets_clash_just_inside_m3b(gap, clash):
    first = [("A", 0.0, 0.0, 5.0)]
    second = [("B", gap, 1.0, 4.0)]
    assert bool(layout.clashes(first, second)) is clash
    assert bool(layout.clashes(second, first)) is clash


def test_columns_of_one_net_never_clash():
    assert layout.clashes([("A", 0.0, 0.0, 5.0)], [("A", 0.1, 0.0, 5.0)]) == []


@pytest.mark.parametrize("low, clash", [(5.0 + tech.MX_B, False), (5.0 + tech.MX_B - tech.GRID, True)])
def test_columns_one_above_the_other_clash_just_inside_m3b(low, clash):
    assert bool(layout.clashes([("A", 0.0, 0.0, 5.0)], [("B", 0.0, low, 9.0)])) is clash


def test_core_and_logic_columns_end_on_their_own_tracks():
    heights = {"VSS": [1.0, 9.0], "DP": [0.5]}
    up = layout.Terminal("VSS", 0.0, -3.0, -1.0, True)
    down = layout.Terminal("VSS", 2.0, 11.0, 12.0, False)
    assert layout.segments([up, down], heights) == [("VSS", 0.0, -3.0, 1.0 + layout.END),
                                                    ("VSS", 2.0, 9.0 - layout.END, 12.0)]


def test_column_without_a_track_is_refused():
    with pytest.raises(ValueError, match="no track"):
        layout.segments([layout.Terminal("NOPE", 0.0, 0.0, 1.0, True)], {"VSS": [1.0]})


def test_jumper_takes_the_nearest_free_place():
    heights = {"VSS": [1.0, 3.0]}
    terminals = [layout.Terminal("VSS", 0.0, -1.0, 0.0, True), layout.Terminal("VSS", 0.0, 4.0, 5.0, False)]
    taken = [("DP", 0.0, 0.0, 10.0)]
    (net, x, low, high), = layout.jumpers(terminals, heights, taken)
    assert net == "VSS" and abs(x) == pytest.approx(SPACED, abs=0.05)
    assert (low, high) == (1.0 - layout.END, 3.0 + layout.END)


def test_jumper_with_no_free_place_is_refused(monkeypatch):
    monkeypatch.setattr(layout, "JUMPER_STEPS", 4)
    heights = {"VSS": [1.0, 3.0]}
    terminals = [layout.Terminal("VSS", 0.0, -1.0, 0.0, True)]
    with pytest.raises(ValueError, match="no free place"):
        layout.jumpers(terminals, heights, [("DP", 0.0, 0.0, 10.0)])


def test_tracks_of_a_shared_row_that_meet_are_refused(drawn):
    canvas = layout.draw.Canvas.new("probe")
    heights = {"DP": [0.0], "DN": [0.0]}
    columns = [("DP", -1.0, -1.0, 1.0), ("DP", 0.2, -1.0, 1.0), ("DN", 0.5, -1.0, 1.0), ("DN", 2.0, -1.0, 1.0)]
    with pytest.raises(ValueError, match="overlap on their shared row"):
        layout.draw_channel(canvas, columns, heights)


def own_net_jumper(taken):
    heights = {"SW0": [1.0, 3.0]}
    terminals = [layout.Terminal("SW0", -2.0, -1.0, 0.0, True), layout.Terminal("SW0", 2.0, -1.0, 0.0, True),
                 layout.Terminal("SW0", 0.0, 4.0, 5.0, False)]
    (net, x, low, high), = layout.jumpers(terminals, heights, taken)
    return x


def test_jumper_runs_on_under_the_logic_column_of_its_net():
    assert own_net_jumper([("SW0", 0.0, 3.0 - layout.END, 5.0)]) == 0.0


def test_jumper_keeps_clear_of_a_column_of_its_net_beside_it():
    # 0.3 um from its own net's column the two Via3 cuts would sit closer than V3.b allows
    x = own_net_jumper([("SW0", 0.3, 3.0 - layout.END, 5.0)])
    assert x == pytest.approx(-0.15)
    assert abs(x - 0.3) >= SPACED - 1e-6
