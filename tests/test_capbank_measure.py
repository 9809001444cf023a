import os
import pathlib
import shutil

import pytest

from insetcells.measure import capbank as measure
from insetcells.primitives.capbank import CapBank, unit_cap

CASES = pathlib.Path(__file__).parent / "cases"


def binary(bits, unit=2.0, offset=100.0):
    """Capacitance at TOP of an ideal bank: every set bit removes 2^k units."""
    return [offset - unit * code for code in range(2 ** bits)]


def with_step(bits, code, step):
    """An ideal bank whose step onto `code` is `step` LSB; the codes above follow it."""
    values = binary(bits, unit=1.0)
    return values[:code] + [value - (step - 1.0) for value in values[code:]]


# FIGURES
def test_ideal_bank_has_unit_steps():
    found = measure.figures(binary(7))
    assert found["lsb_ff"] == pytest.approx(2.0)
    assert found["range_ff"] == pytest.approx(254.0)
    assert found["step_max_lsb"] == pytest.approx(1.0)
    assert found["step_min_lsb"] == pytest.approx(1.0)


def test_carry_just_past_the_limit_reads_as_it_is():
    found = measure.figures(with_step(7, 64, 1.51))
    assert found["step_max_code"] == 64
    lsb = found["lsb_ff"]
    assert lsb == pytest.approx(127.51 / 127)
    assert found["step_max_lsb"] == pytest.approx(1.51 / lsb)
    assert found["step_max_lsb"] > 1.5


@pytest.mark.parametrize("first, second", [(1.8, 1.6), (1.6, 1.8)])
def test_the_larger_carry_wins_in_either_order(first, second):
    values = with_step(7, 32, first)
    values = values[:96] + [value - (second - 1.0) for value in values[96:]]
    found = measure.figures(values)
    assert found["step_max_code"] == (32 if first > second else 96)


@pytest.mark.parametrize("first, second", [(-0.2, 0.3), (0.3, -0.2)])
def test_the_smaller_step_wins_in_either_order(first, second):
    values = with_step(6, 16, first)
    values = values[:48] + [value - (second - 1.0) for value in values[48:]]
    found = measure.figures(values)
    assert found["step_min_code"] == (16 if first < second else 48)
    assert found["step_min_lsb"] < 0


def test_a_step_between_carries_is_not_a_carry():
    # code 5 is not a carry, so only the step minimum sees it
    found = measure.figures(with_step(4, 5, 2.0))
    assert found["step_max_code"] != 5
    assert found["step_max_lsb"] < 1.0


@pytest.mark.parametrize("values", [[10.0], [10.0, 9.0, 8.0], [10.0, 10.0], [10.0, 11.0]])
def test_odd_or_flat_banks_fail(values):
    with pytest.raises(measure.MeasureError):
        measure.figures(values)


# TABLE
def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_table_is_read_in_code_order(tmp_path):
    path = write(tmp_path, "vdd 1.2\n1 9.0\n0 10.0\n3 7.0\n2 8.0\n")
    assert measure.read_table(path, 2) == [10.0, 9.0, 8.0, 7.0]


@pytest.mark.parametrize("text", [
    "0 10.0\n1 9.0\n2 8.0\n",                   # a code missing
    "0 10.0\n1 9.0\n2 8.0\n3\n",                # a value missing
    "0 10.0\n1 9.0\n2 eight\n3 7.0\n",          # not a number
    "0 10.0\n1 9.0\n1 8.0\n3 7.0\n",            # a code twice
    "0 10.0\n1 9.0\n2 nan\n3 7.0\n",            # not finite
    "0 10.0\n1 9.0\n2 -8.0\n3 7.0\n",           # negative capacitance
    "",
])
def test_garbled_tables_fail(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        measure.read_table(write(tmp_path, text), 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", 2)


def test_command_fails_without_a_netlist(tmp_path, capsys):
    status = measure.main(["--cell", "capbank_b2_u2_f1_s0p5_c0", "--netlist", str(tmp_path / "absent.spice"),
                           "--dir", str(tmp_path)])
    assert status == 1
    assert "capbank:" in capsys.readouterr().err


def test_command_refuses_another_cell(tmp_path, capsys):
    status = measure.main(["--cell", "diffpair_n_w1_l0p13_f1_d1", "--netlist", "x.spice", "--dir", str(tmp_path)])
    assert status == 1


# HAND CALCULATION
def test_removal_of_a_netlist_bank_matches_the_mim_formula(tmp_path):
    """The reader on a two-bit bank of 10 um kit MIMs, against 1.5 fF/um2 and 0.04 fF/um.

    With every switch closed TOP carries the three units exactly. Each floating slice removes
    its units less a remnant under 1 %, so 2 % separates the reading from a factor of 2 or a
    swapped bit.
    """
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {root}/cornerMOSlv.lib mos_tt\n.lib {root}/cornerCAP.lib cap_typ\n.temp 27\n")
    netlist = tmp_path / "bank.spice"
    shutil.copy(CASES / "capbank_hand.spice", netlist)
    found = measure.run(CapBank(bits=2, unit=2.0), netlist, header, 1.2, tmp_path / "run")
    unit = unit_cap(10.0, 10.0)
    assert unit == pytest.approx(151.6)
    assert found["c_zero_ff"] == pytest.approx(3 * unit, rel=0.01)
    removal = found["removal"]
    assert removal[1] == pytest.approx(unit, rel=0.02)
    assert removal[2] == pytest.approx(2 * unit, rel=0.02)
    assert removal[3] == pytest.approx(3 * unit, rel=0.02)
