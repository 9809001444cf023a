import klayout.db as db
import klayout.lay as lay
import pytest

from insetcells import cells, tech
from insetcells.views import picture


@pytest.fixture(scope="module")
def mimcap_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("picture") / "mimcap.gds"
    cells.MimCap(w=11.5, l=6.0).layout().write(path)
    return path


def test_render_writes_a_png_of_the_asked_width(mimcap_gds, tmp_path):
    png = tmp_path / "deep" / "mimcap.png"
    width, height = picture.render(mimcap_gds, png, width=400, note="Written by a test")
    image = lay.PixelBuffer.read_png(str(png))
    assert (image.width(), image.height()) == (width, height)
    assert width == 400
    assert 0.4 < height / width < 0.8
    assert b"tEXtComment\x00Written by a test" in png.read_bytes()
    assert not list(png.parent.glob("*.part"))


def test_hidden_top_plate_changes_the_picture(mimcap_gds, tmp_path):
    picture.render(mimcap_gds, tmp_path / "all.png", width=300)
    picture.render(mimcap_gds, tmp_path / "under.png", width=300, hide=["TopMetal1", "Vmim", "MIM.drawing"])
    assert (tmp_path / "all.png").read_bytes() != (tmp_path / "under.png").read_bytes()


def test_command_line_reports_the_size(mimcap_gds, tmp_path, capsys):
    png = tmp_path / "mimcap.png"
    assert picture.main([str(mimcap_gds), str(png), "--width", "250", "--hide", "TopMetal1"]) == 0
    assert "250 x" in capsys.readouterr().out
    assert b"--hide TopMetal1" in png.read_bytes()


def test_missing_gds_is_refused(tmp_path, capsys):
    with pytest.raises(picture.PictureError, match="no layout at"):
        picture.render(tmp_path / "absent.gds", tmp_path / "absent.png")
    assert picture.main([str(tmp_path / "absent.gds"), str(tmp_path / "absent.png")]) == 1
    assert "picture failed: no layout at" in capsys.readouterr().err
    assert not (tmp_path / "absent.png").exists()


def test_file_that_is_not_gds_is_refused(tmp_path):
    text = tmp_path / "notes.gds"
    text.write_text("not a layout\n")
    with pytest.raises(picture.PictureError, match="is not a GDS file"):
        picture.render(text, tmp_path / "notes.png")
    cut = tmp_path / "cut.gds"
    cut.write_bytes(picture.GDS_HEADER + b"\x02\x58\xff\xff\xff")
    with pytest.raises(picture.PictureError, match="cannot be read"):
        picture.render(cut, tmp_path / "cut.png")
    assert not list(tmp_path.glob("*.png*"))


def test_missing_or_garbled_layer_properties_are_refused(mimcap_gds, tmp_path, monkeypatch):
    with pytest.raises(picture.PictureError, match="no layer properties file"):
        picture.render(mimcap_gds, tmp_path / "a.png", properties=tmp_path / "absent.lyp")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(picture.PictureError, match="set PDK_ROOT"):
        picture.render(mimcap_gds, tmp_path / "a.png")
    garbled = tmp_path / "garbled.lyp"
    garbled.write_text("layers, not XML\n")
    with pytest.raises(picture.PictureError, match="not a KLayout layer properties file"):
        picture.render(mimcap_gds, tmp_path / "a.png", properties=garbled)
    empty = tmp_path / "empty.lyp"
    empty.write_text('<?xml version="1.0" encoding="utf-8"?>\n<layer-properties>\n</layer-properties>\n')
    with pytest.raises(picture.PictureError, match="lists no layers"):
        picture.render(mimcap_gds, tmp_path / "a.png", properties=empty)


def test_unknown_layer_and_bad_width_are_refused(mimcap_gds, tmp_path):
    with pytest.raises(picture.PictureError, match="no layer named Metal9"):
        picture.render(mimcap_gds, tmp_path / "a.png", hide=["Metal5", "Metal9"])
    for width in (0, 12, 9000, 400.0, "400", True):
        with pytest.raises(picture.PictureError, match="width must be"):
            picture.render(mimcap_gds, tmp_path / "a.png", width=width)


def test_two_top_cells_a_tall_cell_or_an_empty_cell_are_refused(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*tech.METAL1)).insert(db.Box(0, 0, 500, 500))
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(picture.PictureError, match="exactly one top cell"):
        picture.render(tmp_path / "two.gds", tmp_path / "two.png")
    layout = db.Layout()
    cell = layout.create_cell("pole")
    cell.shapes(layout.layer(*tech.METAL1)).insert(db.Box(0, 0, 200, 100000))
    layout.write(str(tmp_path / "pole.gds"))
    with pytest.raises(picture.PictureError, match="pixels tall"):
        picture.render(tmp_path / "pole.gds", tmp_path / "pole.png")
    layout = db.Layout()
    layout.create_cell("blank")
    layout.write(str(tmp_path / "blank.gds"))
    with pytest.raises(picture.PictureError, match="holds no shapes"):
        picture.render(tmp_path / "blank.gds", tmp_path / "blank.png")


def test_picture_over_the_size_limit_is_not_written(mimcap_gds, tmp_path):
    png = tmp_path / "big.png"
    with pytest.raises(picture.PictureError, match="over the 0.1 kB limit"):
        picture.render(mimcap_gds, png, width=600, max_kb=0.1)
    assert not list(tmp_path.glob("big.png*"))
