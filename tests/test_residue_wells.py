import os
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from insetcells import tech
from insetcells.blocks.residue_amp import layout, schematic, wells

PARAMETERS = schematic.load()


def rectangle_gds(path, x1, y1, x2, y2):
    drawing = db.Layout()
    drawing.dbu = tech.DBU
    cell = drawing.create_cell("rectangle")
    cell.shapes(drawing.layer(*tech.NWELL)).insert(db.DBox(x1, y1, x2, y2))
    drawing.write(str(path))
    return path


# A SMALL AMPLIFIER: the pairs, both P2 and a header, each in its own well and tie, wired up
# through Metal3 columns to one Metal4 track a net
DEVICES = [("T1", [("T1", "INP", "DP"), ("T1", "INN", "DN")]),
           ("T3", [("T3", "INN", "XP"), ("T3", "INP", "XN")]),
           ("XP", [("XP", "DP", "YP")]),
           ("XN", [("XN", "DN", "YN")]),
           ("VDD", [("VDD", "CK", "T1"), ("VDD", "CK", "T3")])]
LABELS = ("INP", "INN", "VDD")


def small_amplifier(path, wells_drawn=DEVICES, bare=()):
    drawing = db.Layout()
    drawing.dbu = tech.DBU
    cell = drawing.create_cell("small")

    def box(spec, x1, y1, x2, y2):
        cell.shapes(drawing.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))

    terminals = []
    x = 0.0
    for tie, devices in wells_drawn:
        left = x
        for source, gate, drain in devices:
            box(tech.ACTIV, x, 0.0, x + 1.2, 1.0)
            box(tech.PSD, x - 0.1, -0.1, x + 1.3, 1.1)
            box(tech.GATPOLY, x + 0.5, -0.3, x + 0.7, 1.5)
            terminals += [(source, x + 0.25, 0.5), (gate, x + 0.6, 1.3), (drain, x + 0.95, 0.5)]
            x += 2.0
        box(tech.ACTIV, x, 0.0, x + 0.5, 1.0)
        terminals.append((tie, x + 0.25, 0.5))
        if tie not in bare:
            box(tech.NWELL, left - 0.6, -0.6, x + 1.1, 2.1)
        x += 3.0

    nets = sorted({net for net, _, _ in terminals})
    for net, tx, ty in terminals:
        track = 5.0 + nets.index(net)
        for spec, half in ((tech.CONT, 0.08), (tech.METAL1, 0.15), (tech.VIA1, 0.1), (tech.METAL2, 0.15),
                           (tech.VIA2, 0.1)):
            box(spec, tx - half, ty - half, tx + half, ty + half)
        box(tech.METAL3, tx - 0.1, ty - 0.1, tx + 0.1, track + 0.1)
        box(tech.VIA3, tx - 0.1, track - 0.1, tx + 0.1, track + 0.1)
    for net in nets:
        xs = [tx for name, tx, _ in terminals if name == net]
        track = 5.0 + nets.index(net)
        box(tech.METAL4, min(xs) - 0.1, track - 0.1, max(xs) + 0.1, track + 0.1)
        if net in LABELS:
            cell.shapes(drawing.layer(*tech.METAL4_PIN)).insert(db.DText(net, db.DTrans(db.DVector(xs[0], track))))
    drawing.write(str(path))
    return path


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    path = tmp_path_factory.mktemp("wells") / "residue_amp.gds"
    layout.build(PARAMETERS).write(path)
    return path


def edited(source, target, change):
    drawing = db.Layout()
    drawing.read(str(source))
    change(drawing, drawing.top_cell())
    drawing.write(str(target))
    return target


# HAND CALCULATION
def test_rectangle_against_hand_calculation(tmp_path):
    # 10 um x 20 um: 200 um2 and 60 um
    # at 0 V:   200 * 70.13 aF + 60 * 471.3008 aF + 14.4 * 389.8354 aF = 14.026 + 28.278 + 5.614 fF
    # at 1 V:   area     (1 + 1 / 0.3357)^-0.3874      = 0.58567, 8.2146 fF
    #           sidewall (1 + 1 / 0.6372219)^-0.2842892 = 0.76470, 21.6243 fF
    #           corner   (1 + 1 / 0.51)^-0.3029153      = 0.71979, 4.0406 fF
    path = rectangle_gds(tmp_path / "rectangle.gds", 3.0, -2.0, 13.0, 18.0)
    drawing, cell = wells.read(path)
    [(polygon, area, perimeter)] = wells.wells(drawing, cell)
    assert area == pytest.approx(200.0)
    assert perimeter == pytest.approx(60.0)
    well = wells.Well("T1", polygon.bbox().to_dtype(drawing.dbu), area, perimeter)
    assert well.terms() == pytest.approx((14.026, 28.278, 5.614), abs=1e-3)
    assert well.capacitance() == pytest.approx(47.918, abs=1e-3)
    assert well.terms(1.0) == pytest.approx((8.2146, 21.6243, 4.0406), abs=1e-3)
    assert well.capacitance(1.0) == pytest.approx(33.880, abs=1e-3)


def test_forward_bias_is_refused():
    with pytest.raises(wells.WellError, match="reverse"):
        wells.Well("T1", None, 1.0, 4.0).capacitance(-0.1)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_rectangle_against_the_kit_diode(tmp_path):
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    deck = tmp_path / "junction.sp"
    lines = ["ddnwpsub of a 10 um x 20 um well", f".lib {models}/cornerDIO.lib dio_tt", ".temp 27",
             "V1 nw 0 dc 0 ac 1", "X1 nw 0 ddnwpsub ab=200p pb=60u abus=200 pbs=60", ".control",
             "set num_threads=1"]
    for index, bias in enumerate((0.0, 1.0)):
        lines += [f"alter V1 dc = {bias}", "ac lin 1 1e6 1e6",
                  f"let c{index} = -imag(i(V1)) / (2 * pi * 1e6) * 1e15", f"echo c{index} = $&c{index}",
                  "destroy all"]
    deck.write_text("\n".join(lines + ["quit", ".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = dict(re.findall(r"^(c[01]) = (\S+)", result.stdout, re.MULTILINE))
    assert set(found) == {"c0", "c1"}, result.stdout + result.stderr
    well = wells.Well("T1", None, 200.0, 60.0)
    assert float(found["c0"]) == pytest.approx(well.capacitance(0.0), rel=2e-3)
    assert float(found["c1"]) == pytest.approx(well.capacitance(1.0), rel=2e-3)


# THE BLOCK
def test_block_has_one_well_on_each_signal(block):
    found, supply = wells.find(block)
    assert [well.net for well in found] == list(wells.SIGNALS)
    assert supply >= 1
    by_net = {well.net: well for well in found}
    assert by_net["XP"].area == pytest.approx(by_net["XN"].area)
    assert by_net["XP"].box.center().x < 0 < by_net["XN"].box.center().x
    assert by_net["T1"].box.center().y > by_net["T3"].box.center().y      # P1 stacked over P3
    assert by_net["T1"].area > 3 * by_net["XP"].area


def test_small_amplifier_wells_are_named(tmp_path):
    found, supply = wells.find(small_amplifier(tmp_path / "small.gds"))
    assert [well.net for well in found] == list(wells.SIGNALS)
    assert supply == 1
    assert [well.box.left < other.box.left for well, other in zip(found, found[1:])] == [True] * 3


def test_missing_gds_fails(tmp_path, capsys):
    assert wells.main(["--gds", str(tmp_path / "none.gds")]) == 1
    assert "file not found" in capsys.readouterr().err


def test_file_that_is_not_gds_fails(tmp_path, capsys):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    assert wells.main(["--gds", str(path)]) == 1
    assert "not a GDS stream" in capsys.readouterr().err


def test_extra_well_fails(tmp_path):
    path = small_amplifier(tmp_path / "small.gds")

    def add(drawing, cell):
        cell.shapes(drawing.layer(*tech.NWELL)).insert(db.DBox(-20.0, -20.0, -10.0, -10.0))

    with pytest.raises(wells.WellError, match="neither a signal nor VDD"):
        wells.find(edited(path, tmp_path / "extra.gds", add))


def test_second_well_on_a_signal_fails(tmp_path):
    # P1 split over two wells, both tied to T1
    split = [("T1", DEVICES[0][1][:1]), ("T1", DEVICES[0][1][1:])] + DEVICES[1:]
    with pytest.raises(wells.WellError, match="one well on each"):
        wells.find(small_amplifier(tmp_path / "split.gds", split))


def test_missing_p2_well_fails(tmp_path):
    with pytest.raises(wells.WellError, match="P2 well"):
        wells.find(small_amplifier(tmp_path / "missing.gds", bare=("XN",)))


def test_uncrossed_p3_fails(tmp_path):
    own_side = [("T3", [("T3", "INP", "XP"), ("T3", "INN", "XN")])]
    with pytest.raises(wells.WellError, match="opposite side"):
        wells.find(small_amplifier(tmp_path / "uncrossed.gds", DEVICES[:1] + own_side + DEVICES[2:]))


# NETLIST
def test_junctions_go_inside_the_block():
    text = "\n".join(["* extracted", ".subckt residue_amp INP INN VDD VSS", "X1 t1 INP dp t1 sg13_lv_pmos w=1u l=1u",
                      "X2 t3 INN xp t3 sg13_lv_pmos w=1u l=1u", "X3 t3 INP xn t3 sg13_lv_pmos w=1u l=1u",
                      ".ends residue_amp", ".end"])
    found = [wells.Well(net, None, 10.0, 14.0) for net in wells.SIGNALS]
    lines = wells.with_junctions(text, found).splitlines()
    added = [line for line in lines if line.startswith("XWELL_")]
    assert [line.split()[1:4] for line in added] == [[net, "VSS", "ddnwpsub"] for net in ("t1", "t3", "xp", "xn")]
    assert lines.index(added[-1]) < lines.index(".ends residue_amp")
    assert "abus=10.0000 pbs=14.0000" in added[0]


def test_junction_on_a_missing_net_fails():
    text = ".subckt residue_amp INP INN VDD VSS\nX1 t1 INP dp t1 sg13_lv_pmos w=1u l=1u\n.ends\n"
    with pytest.raises(wells.WellError, match="XP"):
        wells.with_junctions(text, [wells.Well("XP", None, 1.0, 4.0)])
