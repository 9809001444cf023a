import dataclasses

import pytest

from insetcells import cells, tech
from insetcells.checks import layout
from insetcells.primitives import csinv

STAGE = "csinv_n0p3x0p13_p0p6x0p13_sn0p6x0p5_sp1p5x0p5"
WIDTHS = ("wn", "wp", "wsn", "wsp")
LENGTHS = ("ln", "lp", "lsn", "lsp")


# NAMES
@pytest.mark.parametrize("name", [
    STAGE,
    "csinv_n0p5x0p13_p1x0p13_sn1x0p5_sp2x0p5",
    "csinv_n0p305x0p135_p0p615x0p185_sn0p605x0p505_sp1p255x0p495",
    "csinv_n10x10_p0p3x0p13_sn0p3x0p13_sp10x10",
])
def test_name_round_trip(name):
    cell = cells.from_name(name)
    assert isinstance(cell, csinv.CsInv)
    assert cell.name == name
    assert cells.from_name(cell.name) == cell


def test_default_is_the_dll_stage():
    assert csinv.CsInv().name == STAGE


def test_name_written_otherwise_is_refused():
    with pytest.raises(ValueError, match="not written as the library writes it"):
        cells.from_name("csinv_n0p30x0p13_p0p6x0p13_sn0p6x0p5_sp1p5x0p5")


@pytest.mark.parametrize("key", WIDTHS + LENGTHS)
def test_each_parameter_changes_the_name(key):
    cell = csinv.CsInv()
    other = dataclasses.replace(cell, **{key: getattr(cell, key) + 0.005})
    assert other.name != cell.name
    assert cells.from_name(other.name) == other


# REFUSED SIZES
@pytest.mark.parametrize("key", WIDTHS)
@pytest.mark.parametrize("value", [0.295, 10.005])
def test_width_just_past_a_bound_is_refused(key, value):
    with pytest.raises(ValueError, match="outside"):
        csinv.CsInv(**{key: value})


@pytest.mark.parametrize("key", LENGTHS)
@pytest.mark.parametrize("value", [0.125, 10.005])
def test_length_just_past_a_bound_is_refused(key, value):
    with pytest.raises(ValueError, match="outside"):
        csinv.CsInv(**{key: value})


@pytest.mark.parametrize("key, value", [(key, value) for key in WIDTHS for value in (0.3, 10.0)]
                         + [(key, value) for key in LENGTHS for value in (0.13, 10.0)])
def test_bounds_themselves_are_accepted(key, value):
    assert getattr(csinv.CsInv(**{key: value}), key) == value


@pytest.mark.parametrize("key", WIDTHS + LENGTHS)
def test_off_grid_size_is_refused(key):
    with pytest.raises(ValueError, match="grid"):
        csinv.CsInv(**{key: 0.3002})


@pytest.mark.parametrize("key", WIDTHS + LENGTHS)
@pytest.mark.parametrize("value", ["0.5", None, True, 1j])
def test_size_of_the_wrong_type_is_refused(key, value):
    with pytest.raises(TypeError):
        csinv.CsInv(**{key: value})


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_size_that_is_not_finite_is_refused(value):
    with pytest.raises(ValueError, match="finite"):
        csinv.CsInv(wsp=value)


# SCHEMATIC DEVICES
def test_devices_nets_and_sizes():
    cell = cells.from_name("csinv_n0p5x0p13_p1x0p15_sn1x0p5_sp2x0p6")
    found = {device.name: device for device in cell.devices()}
    assert list(found) == ["MSP", "MP", "MN", "MSN"]
    expected = {
        "MSP": (["np", "VBP", "VDD", "VDD"], "sg13_lv_pmos", "2u", "0.6u"),
        "MP": (["OUT", "IN", "np", "VDD"], "sg13_lv_pmos", "1u", "0.15u"),
        "MN": (["OUT", "IN", "nn", "VSS"], "sg13_lv_nmos", "0.5u", "0.13u"),
        "MSN": (["nn", "VBN", "VSS", "VSS"], "sg13_lv_nmos", "1u", "0.5u"),
    }
    for name, (nets, model, width, length) in expected.items():
        device = found[name]
        assert device.nets == nets
        assert device.model == model
        assert device.params["w"] == width and device.params["l"] == length
        assert device.params["ng"] == 1


def test_every_port_reaches_a_device():
    cell = csinv.CsInv()
    nets = {net for device in cell.devices() for net in device.nets}
    assert set(cell.ports) <= nets
    assert cell.ports == ["IN", "OUT", "VBN", "VBP", "VDD", "VSS"]
    assert set(csinv.DIRECTIONS) == set(cell.ports)


# BUILT VIEWS
# Writing the views runs xschem with the kit's xschemrc, so these need xschem and PDK_ROOT.
@pytest.mark.parametrize("name", [STAGE, "csinv_n0p3x0p13_p10x3_sn4x0p13_sp0p3x1"])
def test_built_cell_passes_the_layout_check(tmp_path, name):
    cell = cells.from_name(name)
    views = cells.write_views(cell, tmp_path)
    assert layout.check(views["gds"]) == []

    netlist = views["netlist"].read_text()
    assert f".subckt {name} IN OUT VBN VBP VDD VSS" in netlist
    assert sum(line.startswith("XM") for line in netlist.splitlines()) == 4


def test_every_port_is_labelled_on_metal_in_the_top_cell():
    canvas = csinv.build(csinv.CsInv())
    labels = set()
    for spec in tech.PINS[1:]:
        for shape in canvas.cell.shapes(canvas.layer(spec)).each():
            if shape.is_text():
                labels.add(shape.text.string)
    assert labels == set(csinv.PORTS)


@pytest.mark.parametrize("name", [STAGE, "csinv_n0p305x0p135_p0p615x0p185_sn0p605x0p505_sp1p255x0p495"])
def test_origin_at_the_lower_left_and_shapes_on_the_grid(name):
    canvas = csinv.build(cells.from_name(name))
    box = canvas.cell.bbox()
    assert (box.left, box.bottom) == (0, 0)
    step = int(round(tech.GRID / tech.DBU))
    for index in canvas.layout.layer_indexes():
        for shape in canvas.cell.shapes(index).each():
            points = [shape.text.trans.disp] if shape.is_text() else list(shape.polygon.each_point_hull())
            assert all(point.x % step == 0 and point.y % step == 0 for point in points), (name, points)
