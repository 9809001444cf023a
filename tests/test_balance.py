import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from insetcells.checks import balance

TESTS = pathlib.Path(__file__).parent
ROOT = TESTS.parent
FIXTURE = TESTS / "fixtures" / "diffpair_p_w2_l0p3_f3.spice"
HAND = TESTS / "cases" / "balance_hand.spice"
DUMMIES = TESTS / "cases" / "balance_dummies.spice"
BULK_MIM = TESTS / "cases" / "balance_bulk_mim.spice"


def write(folder, body, cell="pair", stem="pair"):
    path = folder / f"{stem}.spice"
    path.write_text(f"* test pair\n.subckt {cell} DA DB GA GB S VSS\n{body}\n.ends {cell}\n")
    return path


def run(capsys, *arguments):
    code = balance.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def pair(da, db):
    return f"Cw0 DA DB 1.3f\nCw1 DA S {da}\nCw2 DB S {db}\nCw3 GA GB 1.4f"


def gates(ga, gb):
    return ("X0 DA GA S VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u\n"
            "X1 DB GB S VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u\n"
            f"Cw0 DA DB 1.3f\nCw1 GA GB 1.4f\nCw2 GA S {ga}\nCw3 GB S {gb}")


# LIMIT
@pytest.mark.parametrize("da, db, larger", [("1.201f", "1f", "DA"), ("1f", "1.201f", "DB")])
def test_just_past_limit_fails(tmp_path, capsys, da, db, larger):
    code, out, _ = run(capsys, write(tmp_path, pair(da, db)), "--nets", "DA", "DB")
    assert code == 1
    assert "pair: difference = 0.201 fF (limit 0.2 fF)" in out
    assert f"pair: FAIL: {larger} exceeds" in out


@pytest.mark.parametrize("da, db", [("1.199f", "1f"), ("1f", "1.199f")])
def test_just_inside_limit_passes(tmp_path, capsys, da, db):
    code, out, _ = run(capsys, write(tmp_path, pair(da, db)), "--nets", "DA", "DB")
    assert code == 0
    assert "pair: difference = 0.199 fF (limit 0.2 fF)" in out
    assert "pair: PASS: DA and DB agree within 0.2 fF" in out


def test_limit_option(tmp_path, capsys):
    netlist = write(tmp_path, pair("1.201f", "1f"))
    code, out, _ = run(capsys, netlist, "--nets", "DA", "DB", "--limit", "0.25")
    assert code == 0
    assert "(limit 0.25 fF)" in out


def test_command_line(tmp_path):
    netlist = write(tmp_path, pair("1.3f", "1f"))
    result = subprocess.run(
        [sys.executable, "-m", "insetcells.checks.balance", str(netlist), "--nets", "DA", "DB"],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.startswith("pair: DA = 2.600 fF (wiring 2.600 fF")
    assert "\npair: DB = 2.300 fF" in result.stdout
    assert result.stderr == ""


# CELL NAME
@pytest.mark.parametrize("da, db, expected", [("1.1f", "1f", 0), ("1.3f", "1f", 1)])
def test_cell_name_on_every_line(tmp_path, capsys, da, db, expected):
    netlist = write(tmp_path, pair(da, db), cell="diffpair_n_w1_l0p13_f1_d1", stem="extracted")
    code, out, err = run(capsys, netlist, "--nets", "DA", "DB")
    assert code == expected
    lines = out.splitlines()
    assert len(lines) == 5
    assert all(line.startswith("diffpair_n_w1_l0p13_f1_d1: ") for line in lines)
    assert err == ""


def test_cell_name_on_measurement_error(tmp_path, capsys):
    netlist = write(tmp_path, pair("1f", "1f"), cell="diffpair_n_w1_l0p13_f1_d1", stem="extracted")
    code, out, err = run(capsys, netlist, "--nets", "DA", "DX")
    assert code == 2
    assert err.startswith("diffpair_n_w1_l0p13_f1_d1: balance: net DX is not in")
    assert out == ""


def test_stem_on_missing_netlist(tmp_path, capsys):
    code, out, err = run(capsys, tmp_path / "diffpair_n_w1_l0p13_f1_d1.spice", "--nets", "DA", "DB")
    assert code == 2
    assert err.startswith("diffpair_n_w1_l0p13_f1_d1: balance: netlist ")
    assert err.rstrip().endswith("does not exist")
    assert out == ""


def test_stem_on_garbled_netlist(tmp_path, capsys):
    netlist = write(tmp_path, pair("1.2.3f", "1f"), cell="pair", stem="diffpair_n_w1_l0p13_f1_d1")
    code, out, err = run(capsys, netlist, "--nets", "DA", "DB")
    assert code == 2
    assert err.startswith("diffpair_n_w1_l0p13_f1_d1: balance: diffpair_n_w1_l0p13_f1_d1.spice line 4: ")
    assert out == ""


# GATE PAIR
# X0 and X1 are the same device, so their gate oxide adds equally to GA and GB. Each is an
# nmos of 1 um by 0.13 um at the kit's default pre_layout=1, with 15.413 fF/um2 of oxide:
# channel 15.413 x 1.01 x (0.13 - 2 x 0.029423 - 0.013721) = 0.894 fF, two overlaps of
# 15.413 x 1.01 x 0.029423 = 0.458 fF and two fringes of 0.2 x 0.99 = 0.198 fF, 2.206 fF in all.
@pytest.mark.parametrize("ga, gb, larger, smaller", [("1.201f", "1f", "GA", "GB"), ("1f", "1.201f", "GB", "GA")])
def test_gates_just_past_limit_fail(tmp_path, capsys, ga, gb, larger, smaller):
    code, out, err = run(capsys, write(tmp_path, gates(ga, gb)), "--nets", "GA", "GB")
    assert code == 1
    assert (f"pair: {larger} = 4.807 fF (wiring 2.601 fF from 2 capacitors, junction 0.000 fF from 0 diffusions, "
            "gate oxide 2.206 fF from 1 devices, MIM 0.000 fF from 0 capacitors)") in out
    assert f"pair: {smaller} = 4.606 fF (wiring 2.400 fF from 2 capacitors" in out
    assert "pair: junction coefficients: no device diffusion on these nets" in out
    assert "pair: difference = 0.201 fF (limit 0.2 fF)" in out
    assert f"pair: FAIL: {larger} exceeds {smaller} by 0.201 fF, over the 0.2 fF limit" in out
    assert err == ""


@pytest.mark.parametrize("ga, gb", [("1.199f", "1f"), ("1f", "1.199f")])
def test_gates_just_inside_limit_pass(tmp_path, capsys, ga, gb):
    code, out, err = run(capsys, write(tmp_path, gates(ga, gb)), "--nets", "GA", "GB")
    assert code == 0
    assert "junction 0.000 fF from 0 diffusions" in out
    assert "pair: difference = 0.199 fF (limit 0.2 fF)" in out
    assert "pair: PASS: GA and GB agree within 0.2 fF" in out
    assert err == ""


def test_gates_without_the_kit_fail(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, out, err = run(capsys, write(tmp_path, gates("1f", "1f")), "--nets", "GA", "GB")
    assert code == 2
    assert err.startswith("pair: balance: PDK_ROOT is not set")
    assert out == ""


# FAILURES
def test_missing_net_fails(tmp_path, capsys):
    code, out, err = run(capsys, write(tmp_path, pair("1f", "1f")), "--nets", "DA", "DX")
    assert code == 2
    assert err.startswith("pair: balance: net DX is not in")
    assert out == ""


def test_missing_file_fails(tmp_path, capsys):
    code, out, err = run(capsys, tmp_path / "absent.spice", "--nets", "DA", "DB")
    assert code == 2
    assert err.startswith("absent: balance: ") and "does not exist" in err
    assert out == ""


@pytest.mark.parametrize("value", ["1.98x-15", "1.2.3f", "{cpar}", "1e-15e"])
def test_garbled_value_fails(tmp_path, capsys, value):
    code, out, err = run(capsys, write(tmp_path, pair(value, "1f")), "--nets", "DA", "DB")
    assert code == 2
    assert "line 4" in err and value in err
    assert out == ""


def test_garbled_device_parameter_fails(tmp_path, capsys):
    body = pair("1f", "1f") + "\nX0 DA GA S VSS sg13_lv_nmos ad=0.19q pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u"
    code, _, err = run(capsys, write(tmp_path, body), "--nets", "DA", "DB")
    assert code == 2
    assert "0.19q" in err


@pytest.mark.parametrize("line", ["Q0 DA GA S npn", "DA S 1f", "Cw9 DA 1f"])
def test_unread_element_fails(tmp_path, capsys, line):
    code, _, err = run(capsys, write(tmp_path, pair("1f", "1f") + "\n" + line), "--nets", "DA", "DB")
    assert code == 2
    assert "line 7" in err


def test_net_without_capacitor_fails(tmp_path, capsys):
    body = "Cw0 DA S 1f\nX0 DB GB S VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u"
    code, out, err = run(capsys, write(tmp_path, body), "--nets", "DA", "DB")
    assert code == 2
    assert "no extracted capacitor on net DB" in err
    assert out == ""


def test_unknown_device_on_net_fails(tmp_path, capsys):
    body = pair("1f", "1f") + "\nX9 DA VSS VSS cap_rfcmim w=5u l=5u"
    code, _, err = run(capsys, write(tmp_path, body), "--nets", "DA", "DB")
    assert code == 2
    assert "X9" in err and "cap_rfcmim" in err


def test_missing_model_card_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    body = pair("1f", "1f") + "\nX0 DA GA S VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u"
    code, out, err = run(capsys, write(tmp_path, body), "--nets", "DA", "DB")
    assert code == 2
    assert "model card" in err
    assert out == ""


# UNITS
@pytest.mark.parametrize("text, value", [
    ("1.98828e-15", 1.98828e-15), ("2E-15", 2e-15), ("1.5p", 1.5e-12), ("3f", 3e-15),
    ("3fF", 3e-15), ("0.19p", 0.19e-12), ("1.38u", 1.38e-6), ("4n", 4e-9), ("1m", 1e-3),
    ("2meg", 2e6), ("2MEG", 2e6), ("700a", 700e-18), ("1k", 1e3), ("0", 0.0), (".5", 0.5),
    ("1e-3u", 1e-9), ("2.68um", 2.68e-6),
])
def test_units(text, value):
    assert balance.parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1x", "f", "1..2", "1e", "1fa", "--1"])
def test_bad_units(text):
    with pytest.raises(ValueError):
        balance.parse_value(text)


# HAND-CALCULATED CASE
def test_hand_calculated_case(capsys):
    # Typical junction coefficients of the kit's PSP cards
    nmos_area, nmos_perimeter = 0.00097636, 2.5279e-11      # F/m2, F/m
    pmos_area, pmos_perimeter = 0.00086306, 3.1915e-11

    # DA: Cw0 1.5f + Cw1 2000a + Cw2 2.5e-7n; X0 drain, X2 drain and source.
    # X2 has as=0, so the kit gives both its sides 1 um x 0.34 um and 2 x (1 + 0.34) um.
    da_wiring = 1.5 + 2.0 + 0.25
    da_junction = (nmos_area * 0.5e-12 + nmos_perimeter * 3e-6
                   + 2 * (nmos_area * 0.34e-12 + nmos_perimeter * 2.68e-6)) / 1e-15
    assert da_junction == pytest.approx(0.48818 + 0.075837 + 2 * (0.3319624 + 0.06774772))

    # DB: Cw0 1.5f + Cw3 2.1e-15 + Cw4 0.0007p; X1 source (nmos) and X3 drain (pmos)
    db_wiring = 1.5 + 2.1 + 0.7
    db_junction = (nmos_area * 0.4e-12 + nmos_perimeter * 2.8e-6
                   + pmos_area * 0.6e-12 + pmos_perimeter * 3.2e-6) / 1e-15
    assert db_junction == pytest.approx(0.390544 + 0.0707812 + 0.517836 + 0.102128)

    # Gate oxide of the kit's cards at pre_layout=0, 15.413 fF/um2 (nmos) and 17.525 fF/um2 (pmos).
    # nmos 1 um x 0.13 um: channel 15.413 x 1.01 x (0.13 - 2 x 0.029423 - 0.033721) = 0.58273 fF,
    # overlap 15.413 x 1.01 x 0.020423 = 0.31793 fF, fringe 0.2 x 0.99 = 0.198 fF
    nmos_side = 0.58273 / 2 + 0.31793 + 0.198
    # pmos 2 um x 0.13 um: channel 17.525 x 1.985 x (0.13 + 0.07131 - 2 x 0.025254 - 0.125922) = 0.86553 fF,
    # overlap 17.525 x 1.985 x 0.016404 = 0.57065 fF, fringe 0.1 x 2.015 = 0.2015 fF
    pmos_side = 0.86553 / 2 + 0.57065 + 0.2015

    # DA sees the drain side of X0 and the negligible gate-bulk overlap of X2, whose gate,
    # drain and source are all on DA. DB sees the source side of X1 and the drain side of X3.
    da_gate = nmos_side
    db_gate = nmos_side + pmos_side
    assert (da_gate, db_gate) == pytest.approx((0.80729, 2.01221), abs=1e-5)

    readings, kit = balance.measure(balance.read_netlist(HAND), ["DA", "DB"])
    da, db = readings
    assert da.wiring == pytest.approx(da_wiring, rel=0.01)
    assert da.junction == pytest.approx(da_junction, rel=0.01)
    assert da.gate == pytest.approx(da_gate, rel=1e-4)
    assert da.total == pytest.approx(da_wiring + da_junction + da_gate, rel=0.01)
    assert db.wiring == pytest.approx(db_wiring, rel=0.01)
    assert db.junction == pytest.approx(db_junction, rel=0.01)
    assert db.gate == pytest.approx(db_gate, rel=1e-4)
    assert db.total == pytest.approx(db_wiring + db_junction + db_gate, rel=0.01)
    assert (da.mim, db.mim, da.mims, db.mims) == (0, 0, 0, 0)
    assert set(kit.junctions) == set(kit.oxides) == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert (da.recomputed, db.recomputed) == (["X2"], [])
    assert list(kit.rules) == ["sg13_lv_nmos"]

    # 5.9207 fF against 7.3935 fF
    code, out, _ = run(capsys, HAND, "--nets", "DA", "DB")
    assert code == 1
    assert "balance_hand: difference = 1.473 fF" in out
    assert "balance_hand: FAIL: DB exceeds DA by 1.473 fF" in out
    assert "balance_hand: DA devices with as=0, diffusions computed from w and ng as the kit does: X2" in out
    assert "balance_hand: DB devices with as=0, diffusions computed from w and ng as the kit does: none" in out
    assert "balance_hand: gate oxide: sg13g2_lv_pmos_psp mos_tt, TOXO 1.9704 nm" in out


# EXTRACTED PAIR
def test_extracted_fixture_balances(capsys):
    netlist = balance.read_netlist(FIXTURE)
    assert len(netlist.devices) == 20
    assert len(netlist.capacitors) == 21
    readings, _ = balance.measure(netlist, ["DA", "DB"])
    for reading in readings:
        assert reading.wiring > 5 and reading.junction > 1 and reading.gate > 1
    assert abs(readings[0].total - readings[1].total) < 0.2
    assert [reading.recomputed for reading in readings] == [["X12", "X14", "X17"], ["X1", "X3", "X13"]]

    code, out, _ = run(capsys, FIXTURE, "--nets", "DA", "DB")
    assert code == 0
    assert "diffpair_p_w2_l0p3_f3: PASS: DA and DB agree" in out


def test_extracted_fixture_gates_of_the_old_layout_fail(capsys):
    code, out, _ = run(capsys, FIXTURE, "--nets", "GA", "GB")
    assert code == 1
    assert "diffpair_p_w2_l0p3_f3: difference = 0.599 fF (limit 0.2 fF)" in out
    assert "diffpair_p_w2_l0p3_f3: FAIL: GA exceeds GB" in out


# KIT DIFFUSION RULE
# Round oxide values: 10 fF/um2, 0.01 um of overlap and of LAP, 0.02 um of LVARO, WOT 0.005 um,
# DWQ 0.01 um, DLQ -0.02 um after extraction, fringe 0.1 fF/um over ng, 0.01 fF/um of gate-bulk overlap
OXIDE = ("swgeo=1 lvaro=0.02e-6 lvarl=0 lvarw=0 lap=0.01e-6 wvaro=0 wvarl=0 wvarw=0 wot=0.005e-6 "
         "dlq='-(1-pre_layout)*0.02e-6' dwq=0.01e-6 epsroxo=3.9 toxo='3.9*8.8541878176e-12/1e-2' "
         "toxovo='3.9*8.8541878176e-12/1e-2' lov=0.01e-6 cgbovl=1e-17 cfrw='1e-16/ng'")
SUBCIRCUIT = "w=0.35u l=0.34u ng=1 m=1 as=0 ad=0 pd=0 ps=0 z1=0.4e-6 z2=0.5e-6 wmin=0.2e-6 pre_layout=1"


def fake_kit(folder, subcircuit=SUBCIRCUIT, oxide=OXIDE):
    """A model folder with round junction and oxide values and its own z1, z2 and wmin."""
    (folder / "cornerMOSlv.lib").write_text(".lib mos_tt\n.include mos.lib\n.endl mos_tt\n")
    (folder / "mos.lib").write_text(
        ".param scale_bottom=1\n"
        f".subckt sg13_lv_nmos d g s b\n+ {subcircuit}\n.ends\n"
        f".model sg13g2_lv_nmos_psp psp103va cjorbot='1e-3*scale_bottom' cjorsti=1e-10\n+ {oxide}\n")
    return folder


def dummy(name, drain, area, width, fingers, extra=""):
    return (f"{name} {drain} {drain} {drain} VSS sg13_lv_nmos ad=0.38p pd=2.38u as={area} ps=2.38u "
            f"w={width} l=0.13u ng={fingers} {extra}")


def test_kit_rule_odd_fingers():
    # ng=3, w=3 um: finger 1 um, as = ad = 1 x (0.34 + 1 x 0.38), ps = pd = 2 x (1 x 2 + 0.34 + 0.38)
    values = balance.kit_diffusions(3e-6, 3, 0.34e-6, 0.38e-6, 0.15e-6)
    assert values == pytest.approx({"as": 0.72e-12, "ad": 0.72e-12, "ps": 5.44e-6, "pd": 5.44e-6}, rel=1e-12)


def test_kit_rule_even_fingers():
    # ng=2, w=2 um: finger 1 um, as = 1 x 2 x 0.34, ad = 1 x 0.38 / 2 x 2, ps = 2 x (1 x 2 + 2 x 0.34), pd = (1 + 0.38) x 2
    values = balance.kit_diffusions(2e-6, 2, 0.34e-6, 0.38e-6, 0.15e-6)
    assert values == pytest.approx({"as": 0.68e-12, "ad": 0.38e-12, "ps": 5.36e-6, "pd": 2.76e-6}, rel=1e-12)


def test_kit_rule_narrow_fingers():
    # ng=4, w=0.4 um: finger 0.1 um is raised to wmin 0.15 um
    # as = 0.15 x (0.68 + 0.38), ad = 0.15 x 0.38 / 2 x 4, ps = 2 x (0.15 x 3 + 0.68 + 0.38), pd = (0.15 + 0.38) x 4
    values = balance.kit_diffusions(0.4e-6, 4, 0.34e-6, 0.38e-6, 0.15e-6)
    assert values == pytest.approx({"as": 0.159e-12, "ad": 0.114e-12, "ps": 3.02e-6, "pd": 2.12e-6}, rel=1e-12)


def test_kit_rule_read_from_the_kit():
    for model in balance.MODELS:
        rule = balance.read_diffusion_rule(model)
        assert (rule.z1, rule.z2, rule.wmin, rule.fingers) == (0.34e-6, 0.38e-6, 0.15e-6, 1.0)
        assert rule.source.name == "sg13g2_moslv_mod.lib"


def test_kit_rule_in_the_measurement(tmp_path):
    folder = fake_kit(tmp_path)
    body = pair("1f", "1f") + "\n" + dummy("X0", "DA", "0", "3u", 3) + "\n" + dummy("X1", "DB", "0", "2u", 2)
    readings, kit = balance.measure(balance.read_netlist(write(tmp_path, body)), ["DA", "DB"], folder)
    da, db = readings

    # z1 0.4 um, z2 0.5 um, 1e-3 F/m2 and 1e-10 F/m from the folder's own cards
    # X0, ng=3, w=3 um: as = ad = 1 x (0.4 + 0.5) = 0.9 um2, ps = pd = 2 x (1 x 2 + 0.4 + 0.5) = 5.8 um
    # X1, ng=2, w=2 um: as = 1 x 0.8 = 0.8 um2, ad = 1 x 0.5 / 2 x 2 = 0.5 um2,
    #                   ps = 2 x (1 x 2 + 0.8) = 5.6 um, pd = (1 + 0.5) x 2 = 3 um
    assert da.junction == pytest.approx(2 * (0.9 + 0.58), rel=1e-12)
    assert db.junction == pytest.approx(0.5 + 0.3 + 0.8 + 0.56, rel=1e-12)
    assert (da.diffusions, db.diffusions) == (2, 2)
    assert (da.recomputed, db.recomputed) == (["X0"], ["X1"])
    assert [(rule.z1, rule.z2, rule.wmin) for rule in kit.rules.values()] == [(0.4e-6, 0.5e-6, 0.2e-6)]


def test_written_diffusions_of_an_empty_source_are_ignored(tmp_path):
    folder = fake_kit(tmp_path)
    plain = dummy("X0", "DA", "0", "3u", 3)
    large = plain.replace("ad=0.38p pd=2.38u", "ad=9p pd=30u").replace("ps=2.38u", "ps=40u")
    readings = {}
    for name, device in (("plain", plain), ("large", large)):
        netlist = balance.read_netlist(write(tmp_path, pair("1f", "1f") + "\n" + device, stem=name))
        readings[name] = balance.measure(netlist, ["DA", "DB"], folder)[0][0]
    assert "ad=9p" in large
    assert readings["large"].junction == readings["plain"].junction == pytest.approx(2 * (0.9 + 0.58), rel=1e-12)


@pytest.mark.parametrize("area, recomputed", [("1e-50", True), ("2e-50", False)])
def test_empty_source_threshold(tmp_path, area, recomputed):
    body = pair("1f", "1f") + "\n" + dummy("X0", "DA", area, "3u", 3)
    readings, _ = balance.measure(balance.read_netlist(write(tmp_path, body)), ["DA", "DB"], fake_kit(tmp_path))
    assert readings[0].recomputed == (["X0"] if recomputed else [])


def test_instance_overrides_the_subcircuit(tmp_path):
    # z1 0.6 um on the instance: as = ad = 1 x (0.6 + 0.5) = 1.1 um2, ps = pd = 2 x (2 + 1.1) = 6.2 um
    body = pair("1f", "1f") + "\n" + dummy("X0", "DA", "0", "3u", 3, "z1=0.6u")
    readings, _ = balance.measure(balance.read_netlist(write(tmp_path, body)), ["DA", "DB"], fake_kit(tmp_path))
    assert readings[0].junction == pytest.approx(2 * (1.1 + 0.62), rel=1e-12)


@pytest.mark.parametrize("first, second", [("DA", "DB"), ("DB", "DA")])
def test_extracted_dummies_as_the_kit_reads_them(tmp_path, capsys, first, second):
    # The dummies of a pair as Magic writes them: the first on each drain carries the whole
    # net's source area, the other has as=0 with ad 0.68p on one drain and 0.38p on the other.
    # As extracted both drains sum to the same, but the kit computes both sides of each as=0
    # dummy as 2 x 0.34 = 0.68 um2 and 2 x (2 + 0.34) = 4.68 um, so the drains differ by
    # 0.3 um2 and 2.3 um: 0.3e-12 x 0.00097636 + 2.3e-6 x 2.5279e-11 = 0.351 fF.
    devices = [
        f"X0 {first} {first} {first} VSS sg13_lv_nmos ad=0.68p pd=4.68u as=3.9888p ps=38.84u w=2u l=0.3u",
        f"X1 {first} {first} {first} VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.3u",
        f"X2 {second} {second} {second} VSS sg13_lv_nmos ad=0.38p pd=2.38u as=3.9888p ps=38.84u w=2u l=0.3u",
        f"X3 {second} {second} {second} VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.3u",
    ]
    code, out, err = run(capsys, write(tmp_path, pair("1f", "1f") + "\n" + "\n".join(devices)), "--nets", "DA", "DB")
    assert code == 1
    assert f"pair: {first} devices with as=0, diffusions computed from w and ng as the kit does: X1" in out
    assert f"pair: {second} devices with as=0, diffusions computed from w and ng as the kit does: X3" in out
    assert "pair: diffusion rule: sg13_lv_nmos z1 0.34 um, z2 0.38 um, wmin 0.15 um, ng 1 unless given" in out
    assert "pair: difference = 0.351 fF (limit 0.2 fF)" in out
    assert f"pair: FAIL: {first} exceeds {second} by 0.351 fF" in out
    assert err == ""


@pytest.mark.parametrize("key", ["z1", "z2", "wmin", "ng"])
def test_missing_kit_default_fails(tmp_path, key):
    line = " ".join(word for word in "ng=1 z1=0.4e-6 z2=0.5e-6 wmin=0.2e-6".split() if not word.startswith(key + "="))
    body = pair("1f", "1f") + "\n" + dummy("X0", "DA", "0", "3u", 3)
    with pytest.raises(balance.BalanceError, match=f"sg13_lv_nmos in .*mos.lib gives no {key},"):
        balance.measure(balance.read_netlist(write(tmp_path, body)), ["DA", "DB"], fake_kit(tmp_path, line))


def test_missing_kit_default_fails_on_the_command_line(tmp_path, capsys, monkeypatch):
    folder = tmp_path.joinpath(*balance.MODEL_FOLDER)
    folder.mkdir(parents=True)
    fake_kit(folder, "w=0.35u ng=1 z1=0.4e-6 wmin=0.2e-6")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    body = pair("1f", "1f") + "\n" + dummy("X0", "DA", "0", "3u", 3)
    code, out, err = run(capsys, write(tmp_path, body), "--nets", "DA", "DB")
    assert code == 2
    assert err.startswith("pair: balance: the .subckt line of sg13_lv_nmos in ") and "gives no z2" in err
    assert out == ""


def test_garbled_kit_default_fails(tmp_path):
    body = pair("1f", "1f") + "\n" + dummy("X0", "DA", "0", "3u", 3)
    with pytest.raises(balance.BalanceError, match="z2 of sg13_lv_nmos"):
        balance.measure(balance.read_netlist(write(tmp_path, body)), ["DA", "DB"],
                        fake_kit(tmp_path, "ng=1 z1=0.4e-6 z2=0.5x wmin=0.2e-6"))


def test_missing_subcircuit_fails(tmp_path):
    folder = fake_kit(tmp_path)
    (folder / "mos.lib").write_text(".model sg13g2_lv_nmos_psp psp103va cjorbot=1e-3 cjorsti=1e-10\n")
    body = pair("1f", "1f") + "\n" + dummy("X0", "DA", "0", "3u", 3)
    with pytest.raises(balance.BalanceError, match="defines no .subckt sg13_lv_nmos"):
        balance.measure(balance.read_netlist(write(tmp_path, body)), ["DA", "DB"], folder)


@pytest.mark.parametrize("device, message", [
    (dummy("X0", "DA", "0", "3u", 2.5), "ng=2.5, not a whole number"),
    (dummy("X0", "DA", "0", "3u", 0), "ng=0, not a whole number"),
    (dummy("X0", "DA", "0", "3u", "1e999"), "ng=inf, not a whole number"),
    (dummy("X0", "DA", "0", "3u", 3).replace(" w=3u", ""), "as=0 and no w"),
    (dummy("X0", "DA", "0", "3u", 3).replace(" as=0", ""), "has no as"),
])
def test_unreadable_device_fails(tmp_path, device, message):
    body = pair("1f", "1f") + "\n" + device
    with pytest.raises(balance.BalanceError, match=message):
        balance.measure(balance.read_netlist(write(tmp_path, body)), ["DA", "DB"], fake_kit(tmp_path))


# GATE OXIDE
# An nmos of 3 um in three fingers, 0.13 um long, on the round card of fake_kit. One finger
# is 1 um wide, so its channel is 1 - 2 x 0.005 + 0.01 = 1 um by 0.13 + 0.02 - 2 x 0.01 - 0.02
# = 0.11 um after extraction: 1.1 fF, overlaps 10 x 1 x 0.01 = 0.1 fF, fringes 0.1 / 3 x 1.01
# = 0.03367 fF and a gate-bulk overlap of 0.01 x 0.13 = 0.0013 fF. Over three fingers a side
# (source or drain) is 3 x (0.55 + 0.1 + 0.03367) = 2.051 fF and the bulk 0.0039 fF.
SIDE, BULK = 2.051, 0.0039


def mos(drain, gate, source, bulk, extra="pre_layout=0"):
    return (f"X0 {drain} {gate} {source} {bulk} sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u "
            f"w=3u l=0.13u ng=3 {extra}")


def gate_oxide(tmp_path, device, folder=None, net="DA"):
    netlist = balance.read_netlist(write(tmp_path, pair("1f", "1f") + "\nCw9 GA S 1f\n" + device))
    readings, _ = balance.measure(netlist, [net, "GB" if net == "DA" else "DA"], folder or fake_kit(tmp_path))
    return readings[0]


@pytest.mark.parametrize("nodes, expected, devices", [
    (("DB", "DA", "S", "VSS"), 2 * SIDE + BULK, 1),         # gate: every branch
    (("DA", "GA", "S", "VSS"), SIDE, 1),                    # drain
    (("S", "GA", "DA", "VSS"), SIDE, 1),                    # source, the same
    (("S", "GA", "DA", "DA"), SIDE + BULK, 1),              # source and bulk
    (("DA", "DA", "S", "VSS"), SIDE + BULK, 1),             # gate and drain: the source side and the bulk
    (("DA", "DA", "DA", "VSS"), BULK, 1),                   # dummy: the bulk overlap alone
    (("DA", "DA", "DA", "DA"), 0.0, 0),                     # all four shorted
    (("S", "GA", "S", "DA"), BULK, 1),                      # bulk alone
])
def test_gate_oxide_branches(tmp_path, nodes, expected, devices):
    reading = gate_oxide(tmp_path, mos(*nodes))
    assert reading.gate == pytest.approx(expected, rel=1e-9)
    assert reading.gates == devices


def test_gate_oxide_follows_pre_layout_multiplier_and_fingers(tmp_path):
    # pre_layout=1 drops DLQ, so the channel is 0.13 um long: 3 x (0.65 + 0.1 + 0.03367) = 2.351 fF
    assert gate_oxide(tmp_path, mos("DA", "GA", "S", "VSS", "")).gate == pytest.approx(2.351, rel=1e-9)
    assert gate_oxide(tmp_path, mos("DA", "GA", "S", "VSS", "pre_layout=0 m=2")).gate == pytest.approx(2 * SIDE, rel=1e-9)

    # ng=1: one finger 3 um wide, channel 3 x 0.11 = 3.3 fF, overlap 0.3 fF, fringe 0.1 x 3.01 = 0.301 fF
    single = mos("DA", "GA", "S", "VSS").replace("ng=3", "ng=1")
    assert gate_oxide(tmp_path, single).gate == pytest.approx(1.65 + 0.3 + 0.301, rel=1e-9)


def test_gate_oxide_of_asymmetric_junctions(tmp_path):
    # Drain overlap 10 x 1 x 0.02 = 0.2 fF a finger and no drain fringe: 3 x (0.55 + 0.2) = 2.25 fF
    oxide = OXIDE + " swjunasym=1 lovd=0.02e-6 toxovdo='3.9*8.8541878176e-12/1e-2' cfrdw=0"
    folder = fake_kit(tmp_path, oxide=oxide + " cjorbotd=1e-3 cjorstid=1e-10")
    assert gate_oxide(tmp_path, mos("DA", "GA", "S", "VSS"), folder).gate == pytest.approx(2.25, rel=1e-9)
    assert gate_oxide(tmp_path, mos("S", "GA", "DA", "VSS"), folder).gate == pytest.approx(SIDE, rel=1e-9)


def test_gate_oxide_read_from_the_kit(tmp_path):
    # pmos 0.3 um x 0.3 um at pre_layout=0, 17.525 fF/um2: channel 0.285 x (0.3 + 0.085840
    # - 0.050508 - 0.125922) = 0.059682 um2 is 1.04592 fF, overlaps 17.525 x 0.285 x 0.016404
    # = 0.081932 fF, fringes 0.1 x 0.315 = 0.0315 fF, gate-bulk 0.02186 x 0.259918 = 0.005682 fF
    device = "X0 T VG T T sg13_lv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.3u pre_layout=0"
    body = "Cw0 VG T 1f\nCw1 VH T 1f\n" + device
    readings, kit = balance.measure(balance.read_netlist(write(tmp_path, body)), ["VG", "VH"])
    assert readings[0].gate == pytest.approx(1.04592 + 2 * 0.081932 + 2 * 0.0315 + 0.005682, rel=1e-5)
    assert list(kit.oxides) == ["sg13_lv_pmos"] and not kit.junctions


@pytest.mark.parametrize("change, message", [
    (("swgeo=1", "swgeo=0"), "swgeo=0, the check reads the global card"),
    (("lov=0.01e-6 ", ""), "has no lov in"),
    (("toxo='3.9*8.8541878176e-12/1e-2'", "toxo='3.9*tox_scale'"), "toxo of sg13g2_lv_nmos_psp"),
    (("dwq=0.01e-6", "dwq=0.01x"), "dwq of sg13g2_lv_nmos_psp"),
])
def test_unreadable_oxide_card_fails(tmp_path, change, message):
    assert change[0] in OXIDE
    folder = fake_kit(tmp_path, oxide=OXIDE.replace(*change))
    with pytest.raises(balance.BalanceError, match=message):
        gate_oxide(tmp_path, mos("DB", "DA", "S", "VSS"), folder)


def test_oxide_needs_the_instance_defaults(tmp_path):
    folder = fake_kit(tmp_path, subcircuit=SUBCIRCUIT.replace(" pre_layout=1", ""))
    with pytest.raises(balance.BalanceError, match="parameter pre_layout is not defined"):
        gate_oxide(tmp_path, mos("DB", "DA", "S", "VSS", ""), folder)


@pytest.mark.parametrize("device, message", [
    (mos("DB", "DA", "S", "VSS").replace(" l=0.13u", ""), "has no l, so its gate cannot be sized"),
    (mos("DB", "DA", "S", "VSS").replace("ng=3", "ng=1.5"), "ng=1.5, not a whole number"),
    (mos("DB", "DA", "S", "VSS", "rfmode=1"), "rfmode set"),
])
def test_unreadable_gate_fails(tmp_path, device, message):
    with pytest.raises(balance.BalanceError, match=message):
        gate_oxide(tmp_path, device)


# BULK ON THE NET
# A junction lies between a diffusion and the bulk. With source and bulk on the net (P2 on X),
# the source junction is shorted and the drain junction, whose other side is Y, charges the net.
@pytest.mark.parametrize("first, second", [("DA", "DB"), ("DB", "DA")])
def test_junction_to_a_bulk_on_the_net(tmp_path, first, second):
    devices = (f"X0 YA GA {first} {first} sg13_lv_nmos ad=0.3p pd=2u as=5p ps=20u w=2u l=0.13u pre_layout=0\n"
               f"X1 YB GA {second} {second} sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0")
    netlist = balance.read_netlist(write(tmp_path, pair("1f", "1f") + "\n" + devices))
    readings, _ = balance.measure(netlist, [first, second], fake_kit(tmp_path))

    # 1e-3 F/m2 and 1e-10 F/m: 0.3 + 0.2 fF against 0.5 + 0.3 fF
    assert (readings[0].junction, readings[1].junction) == pytest.approx((0.5, 0.8), rel=1e-9)
    assert (readings[0].diffusions, readings[1].diffusions) == (1, 1)
    assert readings[0].gate == pytest.approx(readings[1].gate, rel=1e-12)
    assert readings[1].total - readings[0].total == pytest.approx(0.3, rel=1e-9)


# MIM CAPACITORS
def fake_caps(folder, area="1.5E-15", edge="40E-18", scale="1E-6"):
    (folder / "cornerCAP.lib").write_text(f".LIB cap_typ\n.param cap_carea = {area}\n.include caps.lib\n.ENDL cap_typ\n")
    (folder / "caps.lib").write_text(
        f".model cmim_core C (TC1=3.6E-6 TNOM=27 CJ=cap_carea CJSW={edge})\n"
        f".subckt cap_cmim PLUS MINUS\n.param l=7u\n.param w=7u\n.param sf={scale}\n"
        "R1 PLUS 1 r=55m\nC1 1 MINUS cmim_core l=l/sf w=w/sf scale=1\n.ends cap_cmim\n")
    return folder


def mims(first, second, top="DA", bottom="DB"):
    return (f"X5 {top} P1 cap_cmim w={first}\nX6 P2 {bottom} cap_cmim w={second}\n"
            "X7 DA DA cap_cmim w=9u l=9u\nX8 DB DB cap_cmim w=9u l=9u")


def test_mim_read_from_the_kit():
    card = balance.read_mim()
    assert (card.area, card.edge) == pytest.approx((1.5e-3, 4e-11), rel=1e-12)
    assert card.source.name == "capacitors_mod.lib"
    # 1.24 um square: 1.5 x 1.5376 + 0.04 x 4.96 = 2.5048 fF
    unit = balance.Mim("X0", ("da", "p1"), {"w": 1.24e-6, "l": 1.24e-6}, 1)
    assert card.farads(unit) / 1e-15 == pytest.approx(2.5048, rel=1e-9)


@pytest.mark.parametrize("first, second, larger", [("1.24u l=1.3u", "1.24u l=1.24u", "DA"),
                                                   ("1.24u l=1.24u", "1.24u l=1.3u", "DB")])
def test_mim_difference_in_either_order(tmp_path, capsys, first, second, larger):
    # 1.24 um x 0.06 um x 1.5 fF/um2 + 0.04 fF/um x 0.12 um = 0.1164 fF; shorted dummies add nothing
    folder = fake_caps(fake_kit(tmp_path))
    netlist = balance.read_netlist(write(tmp_path, pair("1f", "1f") + "\n" + mims(first, second)))
    readings, kit = balance.measure(netlist, ["DA", "DB"], folder)
    assert [reading.mims for reading in readings] == [1, 1]
    assert abs(readings[0].mim - readings[1].mim) == pytest.approx(0.1164, rel=1e-9)
    assert readings[0 if larger == "DA" else 1].mim > readings[1 if larger == "DA" else 0].mim
    assert kit.cards == [kit.mim]
    assert report_text(capsys, readings, kit).count("MIM: cmim_core cap_typ, 0.0015 F/m2 and 4e-11 F/m of perimeter") == 1


def report_text(capsys, readings, kit):
    balance.report("pair", readings, kit)
    return capsys.readouterr().out


def test_mim_kit_scale(tmp_path):
    # Plates given in units of 2 um: CJ per 4 um2 and CJSW per 2 um
    folder = fake_caps(fake_kit(tmp_path), area="4e-15", edge="2e-16", scale="2E-6")
    netlist = balance.read_netlist(write(tmp_path, pair("1f", "1f") + "\n" + mims("2u l=2u", "2u l=4u")))
    readings, _ = balance.measure(netlist, ["DA", "DB"], folder)
    assert (readings[0].mim, readings[1].mim) == pytest.approx((4 + 0.8, 8 + 1.2), rel=1e-9)


@pytest.mark.parametrize("device, message", [
    ("X5 DA P1 cap_cmim w=2u", "X5 .* is a cap_cmim without l"),
    ("X5 DA P1 cap_cmim w=2u l=0", "X5 .* has a plate of 2e-06 by 0 m"),
    ("X5 DA P1 cap_cmim w=2u l=2x", "line 7: '2x' has an unknown suffix"),
    ("X5 DA P1 P2 cap_cmim w=2u l=2u", "cap_cmim takes two nodes, found 3"),
])
def test_unreadable_mim_fails(tmp_path, device, message):
    with pytest.raises(balance.BalanceError, match=message):
        netlist = balance.read_netlist(write(tmp_path, pair("1f", "1f") + "\n" + device))
        balance.measure(netlist, ["DA", "DB"], fake_caps(fake_kit(tmp_path)))


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "cornerCAP.lib").unlink(), "cornerCAP.lib is missing"),
    (lambda folder: (folder / "caps.lib").write_text(".subckt cap_cmim PLUS MINUS\n.param sf=1E-6\n.ends\n"),
     "defines no .model cmim_core"),
    (lambda folder: (folder / "caps.lib").write_text(".model cmim_core C (CJ=cap_carea CJSW=4e-17)\n"),
     "defines no .subckt cap_cmim"),
    (lambda folder: (folder / "caps.lib").write_text(".model cmim_core C (CJ=cap_carea CJSW=4e-17)\n"
                                                     ".subckt cap_cmim PLUS MINUS\n.ends\n"), "cap_cmim has no sf"),
    (lambda folder: fake_caps(folder, area="1.5x"), "cj of cmim_core"),
])
def test_unreadable_mim_card_fails(tmp_path, damage, message):
    folder = fake_caps(fake_kit(tmp_path))
    damage(folder)
    netlist = balance.read_netlist(write(tmp_path, pair("1f", "1f") + "\n" + mims("2u l=2u", "2u l=2u")))
    with pytest.raises(balance.BalanceError, match=message):
        balance.measure(netlist, ["DA", "DB"], folder)


# EXTRACTED RESISTANCE
def test_resistor_on_a_net_fails(tmp_path, capsys):
    body = pair("1f", "1f") + "\nR0 DA DA__1 12.5\nCw9 DA__1 S 0.4f"
    code, out, err = run(capsys, write(tmp_path, body), "--nets", "DA", "DB")
    assert code == 2
    assert "R0 (line 7) is a resistor on net DA, so the net is split into pieces" in err
    assert out == ""


def test_substrate_resistors_off_the_nets_are_read(tmp_path, capsys):
    body = pair("1f", "1f") + "\nCw9 DA untied_substrate 0.1f\nRfloat0 untied_substrate 0 1e15\nRsubstrate untied_substrate 0 1m"
    code, out, _ = run(capsys, write(tmp_path, body), "--nets", "DA", "DB")
    assert code == 0
    assert "pair: DA = 2.400 fF (wiring 2.400 fF from 3 capacitors" in out


# COUPLING
def test_coupling_lists_both_orientations(tmp_path):
    body = pair("1f", "1f") + "\nCw9 DB DA 0.2f\nCw10 DA DA 0.5f\nCw11 DA GA 0.1f"
    netlist = balance.read_netlist(write(tmp_path, body))
    assert [capacitor.name for capacitor in balance.coupling(netlist, "DA", "DB")] == ["Cw0", "Cw9"]
    assert [capacitor.name for capacitor in balance.coupling(netlist, "db", "DA")] == ["Cw0", "Cw9"]
    assert sum(capacitor.farads for capacitor in balance.coupling(netlist, "DA", "DB")) == pytest.approx(1.5e-15)
    assert balance.coupling(netlist, "GB", "DA") == []


@pytest.mark.parametrize("first, second, message", [
    ("DA", "DX", "net DX is not in"),
    ("DA", "da", "needs two different nets"),
])
def test_coupling_refuses(tmp_path, first, second, message):
    netlist = balance.read_netlist(write(tmp_path, pair("1f", "1f")))
    with pytest.raises(balance.BalanceError, match=message):
        balance.coupling(netlist, first, second)


def test_coupling_refuses_a_split_net(tmp_path):
    netlist = balance.read_netlist(write(tmp_path, pair("1f", "1f") + "\nR0 DB DB__1 3"))
    with pytest.raises(balance.BalanceError, match="R0 .* is a resistor on net DB"):
        balance.coupling(netlist, "DA", "DB")


# AGAINST SIMULATION
def simulated_difference(folder, netlist, first, second):
    """C(first) - C(second) in fF from two AC runs, every port held by a source at 0 V."""
    models = balance.model_folder()
    shutil.copy(models.parent / ".spiceinit", folder / ".spiceinit")
    cell, *ports = re.search(r"^\.subckt\s+(.*)$", netlist.read_text(), re.MULTILINE).group(1).split()
    sources = [f"V{port} {port} 0 dc 0 ac {1 if port == first else 0}" for port in ports]

    # 21 C is the cards' TRJ, where their zero-bias coefficients hold
    deck = [f"* AC capacitance of {first} and {second}", f".include {netlist}",
            f".lib {models / balance.CORNER_FILE} {balance.CORNER}",
            f".lib {models / balance.CAP_CORNER_FILE} {balance.CAP_CORNER}", ".temp 21",
            f"Xpair {' '.join(ports)} {cell}", *sources,
            ".control", "set num_threads=1", "ac lin 1 1meg 1meg",
            f"let first = -imag(i(V{first})) / (2 * pi * 1e6) * 1e15",
            f"alter V{first} acmag=0", f"alter V{second} acmag=1", "ac lin 1 1meg 1meg",
            f"let second = -imag(i(V{second})) / (2 * pi * 1e6) * 1e15",
            "let difference = ac1.first - second", 'echo "difference = $&difference"', ".endc", ".end"]
    (folder / "pair.cir").write_text("\n".join(deck) + "\n")

    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "pair.cir"], cwd=folder, env=environment, capture_output=True, text=True)
    found = re.findall(r"^difference = (\S+)$", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and "rror" not in result.stdout + result.stderr and len(found) == 1, result.stdout
    return float(found[0])


@pytest.mark.parametrize("first, second", [("DA", "DB"), ("DB", "DA")])
def test_difference_agrees_with_simulation(tmp_path, first, second):
    # The case holds odd and even ng devices with as=0 and large written drains.
    # Read as extracted, the drains would differ by 6.6 fF the other way.
    readings, _ = balance.measure(balance.read_netlist(DUMMIES), [first, second])
    checked = readings[0].total - readings[1].total
    simulated = simulated_difference(tmp_path, DUMMIES, first, second)
    assert abs(checked) > 0.3
    assert checked == pytest.approx(simulated, rel=0.05)


@pytest.mark.parametrize("first, second", [("XA", "XB"), ("XB", "XA")])
def test_bulk_and_mim_agree_with_simulation(tmp_path, first, second):
    # Wiring -0.1 fF, drain junctions to the bulk on X 1.3135 - 0.3419 fF, MIMs 38.3 - 36.784 fF:
    # XA exceeds XB by 2.388 fF. A check that took the bulk for ground would count the shorted
    # source junctions instead, 4.9536 - 0.5273 fF, and read 5.842 fF.
    readings, _ = balance.measure(balance.read_netlist(BULK_MIM), [first, second])
    checked = readings[0].total - readings[1].total
    assert abs(checked) == pytest.approx(2.3876, abs=1e-3)
    assert checked == pytest.approx(simulated_difference(tmp_path, BULK_MIM, first, second), rel=0.05)


def simulated_gate(folder, model, width, length, fingers, volts):
    """Gate capacitance in fF from an AC run, with the gate at volts and the other terminals at 0 V."""
    models = balance.model_folder()
    shutil.copy(models.parent / ".spiceinit", folder / ".spiceinit")
    deck = ["* gate capacitance", f".lib {models / balance.CORNER_FILE} {balance.CORNER}", ".temp 27",
            f"X0 0 g 0 0 {model} w={width}u l={length}u ng={fingers} pre_layout=0 as=1p ad=1p ps=4u pd=4u",
            f"Vg g 0 dc {volts} ac 1", ".control", "set num_threads=1", "ac lin 1 1meg 1meg",
            "let gate = -imag(i(Vg)) / (2 * pi * 1e6) * 1e15", 'echo "gate = $&gate"', ".endc", ".end"]
    (folder / "gate.cir").write_text("\n".join(deck) + "\n")
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "gate.cir"], cwd=folder, env=environment, capture_output=True, text=True)
    found = re.findall(r"^gate = (\S+)$", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and "rror" not in result.stdout + result.stderr and len(found) == 1, result.stdout
    return float(found[0])


@pytest.mark.parametrize("model, width, length, fingers, volts", [
    ("sg13_lv_nmos", 1, 0.13, 1, 1.2), ("sg13_lv_nmos", 2, 1, 2, 1.2),
    ("sg13_lv_pmos", 2, 0.13, 1, -1.2), ("sg13_lv_pmos", 9.6, 0.3, 4, -1.2),
])
def test_gate_oxide_bounds_the_simulated_gate(tmp_path, model, width, length, fingers, volts):
    # In strong inversion the gate is near its largest. Poly depletion and the inversion layer's
    # depth keep it 8 to 30 % under the oxide values.
    device = (f"X0 S G S S {model} ad=1p pd=4u as=1p ps=4u w={width}u l={length}u ng={fingers} pre_layout=0")
    netlist = balance.read_netlist(write(tmp_path, f"Cw0 G S 1f\nCw1 GA S 1f\n{device}"))
    readings, _ = balance.measure(netlist, ["G", "GA"])
    simulated = simulated_gate(tmp_path, model, width, length, fingers, volts)
    assert simulated < readings[0].gate < 1.5 * simulated


# SIGN-OFF FIGURES
def test_figures_print_both_differences(tmp_path, capsys):
    path = write(tmp_path, gates("1.5f", "1.2f") + "\nCw4 DA S 1.25f\nCw5 DB S 1f")
    assert balance.main(["figures", "--netlist", str(path)]) == 0
    out = capsys.readouterr().out
    drains = float(re.search(r"^drains_ff = (\S+)$", out, re.M).group(1))
    gates_ff = float(re.search(r"^gates_ff = (\S+)$", out, re.M).group(1))
    assert drains == pytest.approx(0.25, abs=1e-4)
    assert gates_ff == pytest.approx(0.3, abs=1e-4)


@pytest.mark.parametrize("first, second", [("1.25f", "1f"), ("1f", "1.25f")])
def test_figures_are_unsigned_in_either_order(tmp_path, capsys, first, second):
    path = write(tmp_path, gates("1f", "1f") + f"\nCw4 DA S {first}\nCw5 DB S {second}")
    assert balance.main(["figures", "--netlist", str(path)]) == 0
    out = capsys.readouterr().out
    assert float(re.search(r"^drains_ff = (\S+)$", out, re.M).group(1)) == pytest.approx(0.25, abs=1e-4)


def test_figures_fail_on_a_missing_or_garbled_netlist(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert balance.main(["figures"]) == 2
    assert balance.main(["figures", "--netlist", str(tmp_path / "absent.spice")]) == 2
    path = write(tmp_path, "Cw0 DA DB 1.3q")
    assert balance.main(["figures", "--netlist", str(path)]) == 2
    assert "drains_ff" not in capsys.readouterr().out
