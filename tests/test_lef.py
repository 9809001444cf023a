import os
import pathlib
import re

import klayout.db as db
import pytest

from insetcells import cells, tech
from insetcells.draw import Canvas
from insetcells.views import lef
from insetcells.views.xschem import Port

PORTS = [Port("A", "in"), Port("Y", "out"), Port("VDD", "inout"), Port("VSS", "inout")]

HANDMADE = """\
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO handmade
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN handmade 0.000 0.000 ;
  SIZE 4.000 BY 4.000 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.000 1.000 1.500 1.500 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.500 0.800 3.000 3.000 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.500 4.000 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 0.500 0.500 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.500 0.000 4.000 0.500 ;
      RECT 2.000 1.000 2.300 2.200 ;
      RECT 2.000 2.200 3.500 2.500 ;
    LAYER Metal2 ;
      RECT 1.000 1.500 1.500 3.000 ;
  END
END handmade

END LIBRARY
"""


def handmade(x=0.0, y=0.0, name="handmade"):
    """Rails, an L-shaped inner wire, an input on Metal2 and an output on Metal3, moved by (x, y)."""
    canvas = Canvas.new(name)
    canvas.box(tech.ACTIV, x + 0.3, y + 1.0, x + 1.7, y + 2.0)
    canvas.box(tech.METAL1, x, y, x + 4, y + 0.5)
    canvas.pin(0, "VSS", x, y, x + 0.5, y + 0.5)
    canvas.box(tech.METAL1, x, y + 3.5, x + 4, y + 4)
    canvas.pin(0, "VDD", x, y + 3.5, x + 4, y + 4)
    canvas.box(tech.METAL1, x + 2, y + 1, x + 2.3, y + 2.5)
    canvas.box(tech.METAL1, x + 2, y + 2.2, x + 3.5, y + 2.5)
    canvas.box(tech.METAL2, x + 1, y + 1, x + 1.5, y + 3)
    canvas.pin(1, "A", x + 1, y + 1, x + 1.5, y + 1.5)
    canvas.box(tech.METAL3, x + 2.5, y + 0.8, x + 3, y + 3)
    canvas.pin(2, "Y", x + 2.5, y + 0.8, x + 3, y + 3)
    return canvas


def pins(text):
    found = re.findall(r"  PIN (\S+)\n    DIRECTION (\S+) ;\n    USE (\S+) ;", text)
    return {name: (direction, use) for name, direction, use in found}


# NORMAL OPERATION
def test_handmade_cell_gives_exactly_this_lef(tmp_path):
    path = lef.write(handmade(), PORTS, tmp_path / "lef")
    assert path == tmp_path / "lef" / "handmade.lef"
    assert path.read_text() == HANDMADE


def test_gds_file_gives_the_same_lef_as_its_canvas(tmp_path):
    canvas = handmade(-1.2, -0.7)
    canvas.write(tmp_path / "handmade.gds")
    assert lef.abstract(tmp_path / "handmade.gds", PORTS) == lef.abstract(canvas, PORTS)


def test_origin_moves_the_box_onto_the_placement_point_and_keeps_gds_coordinates():
    text = lef.abstract(handmade(-1.2, -0.7), PORTS)
    assert "  ORIGIN 1.200 0.700 ;\n  FOREIGN handmade 1.200 0.700 ;\n  SIZE 4.000 BY 4.000 ;\n" in text
    assert "        RECT -1.200 -0.700 -0.700 -0.200 ;\n" in text           # VSS pin
    assert "        RECT 1.300 0.100 1.800 2.300 ;\n" in text               # Y pin
    assert "      RECT 0.800 1.500 2.300 1.800 ;\n" in text                 # L wire, upper arm


def test_bounding_box_counts_layers_other_than_metal():
    canvas = handmade()
    canvas.box(tech.NWELL, -0.5, -0.25, 4.5, 4.25)
    text = lef.abstract(canvas, PORTS)
    assert "  ORIGIN 0.500 0.250 ;\n" in text and "  SIZE 5.000 BY 4.500 ;\n" in text


def test_coordinates_round_to_the_nearest_5_nm():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("offgrid")
    metal = layout.layer(*tech.METAL1)
    pin = layout.layer(*tech.METAL1_PIN)
    cell.shapes(metal).insert(db.Box(0, 0, 1003, 500))
    cell.shapes(pin).insert(db.Box(0, 0, 1002, 500))
    cell.shapes(pin).insert(db.Text("A", 100, 250))
    text = lef.abstract(Canvas(layout, cell), [Port("A", "in")])
    assert "  SIZE 1.005 BY 0.500 ;\n" in text
    assert "        RECT 0.000 0.000 1.000 0.500 ;\n" in text
    assert "  OBS\n    LAYER Metal1 ;\n      RECT 1.000 0.000 1.005 0.500 ;\n  END\n" in text


@pytest.mark.parametrize("turn", [0, 1])
def test_comb_is_cut_into_the_fewer_rectangles_either_way(turn):
    # The comb takes 5 rectangles cut across and 4 cut upright, and the turned comb the reverse
    canvas = Canvas.new("comb")
    comb = db.Region(db.Box(0, 0, 200, 1000))
    for y in (0, 400, 800):
        comb.insert(db.Box(0, y, 1000, y + 200))
    canvas.polygon(tech.METAL1, comb.transformed(db.Trans(turn, False, 0, 0)))
    assert lef.abstract(canvas, []).count("RECT") == 4


def test_slanted_metal_is_written_as_a_polygon():
    canvas = Canvas.new("slant")
    canvas.polygon(tech.METAL1, db.Polygon([db.Point(0, 0), db.Point(1000, 0), db.Point(1000, 1000)]))
    text = lef.abstract(canvas, [])
    assert "  OBS\n    LAYER Metal1 ;\n      POLYGON 0.000 0.000 1.000 1.000 1.000 0.000 ;\n  END\n" in text
    assert "RECT" not in text


def test_port_on_several_pieces_and_layers_is_one_pin():
    canvas = handmade()
    canvas.box(tech.METAL3, 3.5, 0.8, 3.9, 3)
    canvas.pin(2, "VSS", 3.5, 0.8, 3.9, 3)
    text = lef.abstract(canvas, PORTS)
    block = text.split("  PIN VSS\n", 1)[1].split("  END VSS\n", 1)[0]
    assert block.count("LAYER Metal1 ;") == 1 and block.count("LAYER Metal3 ;") == 1
    assert text.count("  PIN VSS\n") == 1


def test_kit_names_every_layer_as_a_routing_layer():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    routing = set(re.findall(r"^LAYER (\S+)\s*\n\s*TYPE\s+ROUTING ;", path.read_text(), re.MULTILINE))
    assert len(lef.LAYER_NAMES) == len(tech.METALS) == len(tech.PINS)
    assert set(lef.LAYER_NAMES) <= routing


def test_built_pair_carries_every_port(tmp_path):
    pair = cells.DiffPair("nmos", w=1.0, l=0.13, fingers=1)
    canvas, ports, _ = cells.views(pair)
    text = lef.write(canvas, ports, tmp_path).read_text()
    expected = {port.name: (lef.DIRECTIONS[port.direction], lef.USES.get(port.name, "SIGNAL")) for port in ports}
    assert pins(text) == expected
    assert expected["VSS"] == ("INOUT", "GROUND") and expected["GA"] == ("INPUT", "SIGNAL")
    box = canvas.bbox()
    assert f"  SIZE {box.width():.3f} BY {box.height():.3f} ;\n" in text
    assert f"  ORIGIN {-box.left:.3f} {-box.bottom:.3f} ;\n" in text
    for port in ports:
        block = text.split(f"  PIN {port.name}\n", 1)[1].split(f"  END {port.name}\n", 1)[0]
        assert "RECT" in block, port.name


def test_pmos_pair_rail_is_power():
    pair = cells.DiffPair("pmos", w=2.0, l=0.3, fingers=3, dummies=2)
    canvas, ports, _ = cells.views(pair)
    assert pins(lef.abstract(canvas, ports))["VDD"] == ("INOUT", "POWER")


# REFUSALS
def test_port_without_pin_shape_is_refused():
    with pytest.raises(ValueError, match="port B .* no labelled pin shape"):
        lef.abstract(handmade(), PORTS + [Port("B", "in")])


def test_label_without_port_is_refused():
    canvas = handmade()
    canvas.box(tech.METAL2, 3.2, 1, 3.6, 1.4)
    canvas.pin(1, "EXTRA", 3.2, 1, 3.6, 1.4)
    with pytest.raises(ValueError, match="label 'EXTRA'"):
        lef.abstract(canvas, PORTS)


def test_label_off_every_pin_shape_is_refused():
    canvas = handmade()
    canvas.text(tech.METAL2_PIN, "A", 3.3, 3.3)
    with pytest.raises(ValueError, match="is on no Metal2 pin shape"):
        lef.abstract(canvas, PORTS)


def test_pin_shape_without_label_is_refused():
    canvas = handmade()
    canvas.box(tech.METAL2_PIN, 3.2, 1, 3.6, 1.4)
    with pytest.raises(ValueError, match="carries no label"):
        lef.abstract(canvas, PORTS)


def test_pin_shape_with_two_labels_is_refused():
    canvas = handmade()
    canvas.text(tech.METAL2_PIN, "Y", 1.25, 1.1)
    with pytest.raises(ValueError, match="several labels: A, Y"):
        lef.abstract(canvas, PORTS)


def test_cell_without_metal_is_refused():
    canvas = Canvas.new("bare")
    canvas.box(tech.ACTIV, 0, 0, 1, 1)
    with pytest.raises(ValueError, match="holds no metal"):
        lef.abstract(canvas, [])


def test_pin_shapes_alone_are_no_metal():
    canvas = Canvas.new("pins_only")
    canvas.pin(0, "A", 0, 0, 1, 1)
    with pytest.raises(ValueError, match="holds no metal"):
        lef.abstract(canvas, [Port("A", "in")])


def test_unknown_direction_and_repeated_port_are_refused():
    with pytest.raises(ValueError, match="direction 'input'"):
        lef.abstract(handmade(), [Port("A", "input")] + PORTS[1:])
    with pytest.raises(ValueError, match="given twice"):
        lef.abstract(handmade(), PORTS + [Port("A", "in")])


def test_missing_or_garbled_gds_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        lef.abstract(tmp_path / "absent.gds", PORTS)
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(RuntimeError):
        lef.abstract(garbled, PORTS)


def test_gds_with_two_top_cells_is_refused(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*tech.METAL1)).insert(db.Box(0, 0, 500, 500))
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(ValueError, match="exactly one top cell"):
        lef.abstract(tmp_path / "two.gds", [])
