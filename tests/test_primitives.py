import klayout.db as db
import pytest

from insetcells import cells, tech
from insetcells.devices import MosRow
from insetcells.primitives import diffpair, guardring, mos
from insetcells.views import xschem


def shapes(canvas, spec):
    return list(canvas.cell.shapes(canvas.layer(spec)).each())


def test_every_primitive_is_on_the_grid():
    step = int(round(tech.GRID / tech.DBU))
    for cell in cells.PRIMITIVES:
        canvas, _, _ = cells.views(cell)
        for index in canvas.layout.layer_indexes():
            for shape in canvas.cell.shapes(index).each():
                if shape.is_text():
                    point = shape.text.trans.disp
                    assert point.x % step == 0 and point.y % step == 0, (cell.name, point)
                    continue
                for point in shape.polygon.each_point_hull():
                    assert point.x % step == 0 and point.y % step == 0, (cell.name, point)


def test_pair_rejects_missing_dummies():
    with pytest.raises(ValueError):
        diffpair.DiffPair("nmos", 1.0, 0.13, fingers=1, dummies=0)


@pytest.mark.parametrize("fingers", [2, 4])
def test_pair_of_even_fingers_keeps_its_dummies_off_the_drains(fingers):
    row = diffpair.DiffPair("nmos", 1.0, 0.13, fingers=fingers, dummies=2).row("A", "B")
    assert row.strips[:3] == ["S", "S", "S"] and row.strips[-3:] == ["S", "S", "S"]
    assert row.strips.count("DA") == row.strips.count("DB") == fingers // 2
    assert all(row.gates[index] == "S" for index in row.dummies)


@pytest.mark.parametrize("fingers", [1, 3])
def test_pair_of_odd_fingers_puts_its_dummies_on_the_drains(fingers):
    row = diffpair.DiffPair("nmos", 1.0, 0.13, fingers=fingers).row("A", "B")
    assert (row.strips[0], row.strips[-1]) == ("DA", "DB")


def test_row_rejects_bad_sizes_and_loose_dummies():
    with pytest.raises(ValueError):
        MosRow("nmos", 0.29, 0.13, ["G"], ["S", "D"])
    with pytest.raises(ValueError):
        MosRow("nmos", 1.0, 0.12, ["G"], ["S", "D"])
    with pytest.raises(ValueError):
        MosRow("nmos", 1.0, 0.13, ["S", "G"], ["S", "D", "S"], dummies=[0])
    with pytest.raises(ValueError):
        MosRow("nokind", 1.0, 0.13, ["G"], ["S", "D"])
    with pytest.raises(ValueError):
        MosRow("nmos", 1.0, 0.13, ["G", "D", "G"], ["S", "D", "D", "S"], dummies=[1])


def test_each_drain_owns_one_outer_strip_and_one_dummy_per_row():
    pair = diffpair.DiffPair("nmos", 1.0, 0.13, fingers=3, dummies=2)
    for left, right in (("A", "B"), ("B", "A")):
        row = pair.row(left, right)
        assert row.strips[0] == f"D{left}" and row.strips[-1] == f"D{right}"
        assert row.strips.count(f"D{left}") == row.strips.count(f"D{right}")
        assert row.gates[0] == f"D{left}" and row.gates[-1] == f"D{right}"
        assert row.gates.count(f"G{left}") == row.gates.count(f"G{right}") == 3


def test_schematic_sizes_count_both_rows():
    pair = diffpair.DiffPair("pmos", 2.0, 0.3, fingers=3)
    devices = pair.devices()
    assert [device.name for device in devices] == ["MA", "MB"]
    for device in devices:
        assert device.model == "sg13_lv_pmos"
        assert device.params == {"w": "12u", "l": "0.3u", "ng": 6, "m": 1}
        assert device.nets[3] == "VDD"


def test_ring_is_closed_and_of_the_asked_kind():
    canvas = draw_ring("p")
    activ = db.Region(canvas.cell.begin_shapes_rec(canvas.layer(tech.ACTIV))).merged()
    assert activ.count() == 1
    assert activ[0].holes() == 1
    assert not shapes(canvas, tech.NWELL)
    canvas = draw_ring("n")
    assert shapes(canvas, tech.NWELL)
    assert not shapes(canvas, tech.PSD)


def draw_ring(kind):
    from insetcells import draw
    canvas = draw.Canvas.new("ring")
    guardring.guardring(canvas, (0, 0, 3, 2), kind, "VSS" if kind == "p" else "VDD")
    if kind == "n":
        guardring.nwell(canvas, (0, 0, 3, 2))
    return canvas


def test_ring_cell_refuses_a_box_too_small_for_its_transistor():
    with pytest.raises(ValueError):
        mos.build_ring_cell(mos.RingCell("p", 2.0, 2.0))


def test_ring_rejects_an_unknown_kind_and_a_thin_ring():
    from insetcells import draw
    canvas = draw.Canvas.new("ring")
    with pytest.raises(ValueError):
        guardring.guardring(canvas, (0, 0, 3, 2), "x", "VSS")
    with pytest.raises(ValueError):
        guardring.guardring(canvas, (0, 0, 3, 2), "p", "VSS", width=0.25)


def test_xschem_netlist_keeps_the_port_order_and_sizes(tmp_path):
    pair = diffpair.DiffPair("nmos", 1.0, 0.13, fingers=1)
    _, ports, devices = cells.views(pair)
    path = xschem.write(tmp_path / "xschem", pair.name, ports, devices)
    netlist = xschem.netlist(path, tmp_path / "netlist").read_text()
    assert f".subckt {pair.name} DA DB GA GB S VSS" in netlist
    assert "XMA DA GA S VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1" in netlist
    assert "XMB DB GB S VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1" in netlist


def test_views_are_the_same_on_every_build():
    pair = cells.PRIMITIVES[0]
    _, ports, devices = cells.views(pair)
    assert xschem.schematic(pair.name, ports, devices) == xschem.schematic(pair.name, ports, devices)
    assert xschem.symbol(pair.name, ports) == xschem.symbol(pair.name, ports)


def test_views_take_any_cell_that_gives_layout_pins_and_devices():
    ring = cells.RingCell("n", 7.0, 5.0)

    class Block:
        name = "block"

        def layout(self):
            return ring.layout()

        def pins(self):
            return ring.pins()

        def devices(self):
            return ring.devices()

    canvas, ports, devices = cells.views(Block())
    assert canvas.cell.name == ring.name
    assert [(port.name, port.direction) for port in ports] == [("D", "inout"), ("G", "in"), ("S", "inout"),
                                                               ("VDD", "inout")]
    assert [(device.name, device.nets, device.model) for device in devices] == [
        ("M1", ["D", "G", "S", "VDD"], "sg13_lv_pmos")]
