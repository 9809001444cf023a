import pathlib
import subprocess
import sys

import pytest

from insetcells.checks import balance

TESTS = pathlib.Path(__file__).parent
ROOT = TESTS.parent
FIXTURE = TESTS / "fixtures" / "diffpair_p_w2_l0p3_f3.spice"
HAND = TESTS / "cases" / "balance_hand.spice"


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
@pytest.mark.parametrize("ga, gb, larger, smaller", [("1.201f", "1f", "GA", "GB"), ("1f", "1.201f", "GB", "GA")])
def test_gates_just_past_limit_fail(tmp_path, capsys, monkeypatch, ga, gb, larger, smaller):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, out, err = run(capsys, write(tmp_path, gates(ga, gb)), "--nets", "GA", "GB")
    assert code == 1
    assert f"pair: {larger} = 2.601 fF (wiring 2.601 fF from 2 capacitors, junction 0.000 fF from 0 diffusions)" in out
    assert f"pair: {smaller} = 2.400 fF (wiring 2.400 fF from 2 capacitors, junction 0.000 fF from 0 diffusions)" in out
    assert "pair: junction coefficients: no device diffusion on these nets" in out
    assert "pair: difference = 0.201 fF (limit 0.2 fF)" in out
    assert f"pair: FAIL: {larger} exceeds {smaller} by 0.201 fF, over the 0.2 fF limit" in out
    assert err == ""


@pytest.mark.parametrize("ga, gb", [("1.199f", "1f"), ("1f", "1.199f")])
def test_gates_just_inside_limit_pass(tmp_path, capsys, monkeypatch, ga, gb):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, out, err = run(capsys, write(tmp_path, gates(ga, gb)), "--nets", "GA", "GB")
    assert code == 0
    assert "junction 0.000 fF from 0 diffusions" in out
    assert "pair: difference = 0.199 fF (limit 0.2 fF)" in out
    assert "pair: PASS: GA and GB agree within 0.2 fF" in out
    assert err == ""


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
    body = pair("1f", "1f") + "\nX9 DA VSS cap_cmim w=5u l=5u"
    code, _, err = run(capsys, write(tmp_path, body), "--nets", "DA", "DB")
    assert code == 2
    assert "X9" in err and "cap_cmim" in err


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

    # DA: Cw0 1.5f + Cw1 2000a + Cw2 2.5e-7n; X0 drain and X2 drain, X2 source has as=0
    da_wiring = 1.5 + 2.0 + 0.25
    da_junction = (nmos_area * 0.5e-12 + nmos_perimeter * 3e-6
                   + nmos_area * 0.34e-12 + nmos_perimeter * 2.68e-6) / 1e-15
    assert da_junction == pytest.approx(0.48818 + 0.075837 + 0.3319624 + 0.06774772)

    # DB: Cw0 1.5f + Cw3 2.1e-15 + Cw4 0.0007p; X1 source (nmos) and X3 drain (pmos)
    db_wiring = 1.5 + 2.1 + 0.7
    db_junction = (nmos_area * 0.4e-12 + nmos_perimeter * 2.8e-6
                   + pmos_area * 0.6e-12 + pmos_perimeter * 3.2e-6) / 1e-15
    assert db_junction == pytest.approx(0.390544 + 0.0707812 + 0.517836 + 0.102128)

    readings, junctions = balance.measure(balance.read_netlist(HAND), ["DA", "DB"])
    da, db = readings
    assert da.wiring == pytest.approx(da_wiring, rel=0.01)
    assert da.junction == pytest.approx(da_junction, rel=0.01)
    assert da.total == pytest.approx(da_wiring + da_junction, rel=0.01)
    assert db.wiring == pytest.approx(db_wiring, rel=0.01)
    assert db.junction == pytest.approx(db_junction, rel=0.01)
    assert db.total == pytest.approx(db_wiring + db_junction, rel=0.01)
    assert {card.model for card in junctions} == {"sg13g2_lv_nmos_psp", "sg13g2_lv_pmos_psp"}

    # 4.7137 fF against 5.3813 fF
    code, out, _ = run(capsys, HAND, "--nets", "DA", "DB")
    assert code == 1
    assert "balance_hand: difference = 0.668 fF" in out


# EXTRACTED PAIR
def test_extracted_fixture_balances(capsys):
    netlist = balance.read_netlist(FIXTURE)
    assert len(netlist.devices) == 20
    assert len(netlist.capacitors) == 21
    readings, _ = balance.measure(netlist, ["DA", "DB"])
    for reading in readings:
        assert reading.wiring > 5 and reading.junction > 1
    assert abs(readings[0].total - readings[1].total) < 0.2

    code, out, _ = run(capsys, FIXTURE, "--nets", "DA", "DB")
    assert code == 0
    assert "diffpair_p_w2_l0p3_f3: PASS: DA and DB agree" in out


def test_extracted_fixture_gates_of_the_old_layout_fail(capsys):
    code, out, _ = run(capsys, FIXTURE, "--nets", "GA", "GB")
    assert code == 1
    assert "diffpair_p_w2_l0p3_f3: difference = 0.599 fF (limit 0.2 fF)" in out
    assert "diffpair_p_w2_l0p3_f3: FAIL: GA exceeds GB" in out
