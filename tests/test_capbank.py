import math

import pytest

from insetcells import cells, tech
from insetcells.checks import layout as layout_check
from insetcells.primitives import capbank
from insetcells.primitives.capbank import CapBank, plan, unit_cap
from insetcells.primitives.mimcap import MimCap

BANKS = [
    CapBank(),
    CapBank(fraction=4, shield=1),
    CapBank(coupling=12.0, shield=1),
    CapBank(bits=3, shield=1),
    CapBank(bits=4, fraction=2, switch=0.35),
    CapBank(bits=1, unit=1.145, switch=1.0),
]


# NAMES AND BOUNDS
@pytest.mark.parametrize("bank", BANKS, ids=lambda bank: bank.name)
def test_name_round_trip(bank):
    assert cells.from_name(bank.name) == bank


@pytest.mark.parametrize("change", [
    {"bits": 6}, {"unit": 1.5}, {"fraction": 2}, {"switch": 0.6}, {"coupling": 8.0}, {"shield": 1},
])
def test_every_parameter_changes_the_name(change):
    base = CapBank()
    assert CapBank(**{**base.__dict__, **change}).name != base.name


@pytest.mark.parametrize("values, error", [
    ({"bits": 0}, ValueError), ({"bits": 8}, ValueError), ({"bits": 7.0}, TypeError),
    ({"fraction": 3}, ValueError), ({"fraction": True}, ValueError),
    ({"unit": 1.14}, ValueError), ({"unit": 2.005}, ValueError), ({"unit": 1.2425}, ValueError),
    ({"switch": 0.345}, ValueError), ({"switch": 1.005}, ValueError),
    ({"coupling": 1.14}, ValueError), ({"coupling": 40.005}, ValueError),
    ({"shield": 2}, ValueError), ({"shield": True}, TypeError),
    ({"bits": 2, "fraction": 4}, ValueError), ({"bits": 1, "fraction": 2}, ValueError),
])
def test_sizes_it_cannot_draw_are_refused(values, error):
    with pytest.raises(error):
        CapBank(**values)


def test_bits_just_above_the_fractional_bits_are_drawn():
    assert CapBank(bits=3, fraction=4).slices(2) == 1
    assert CapBank(bits=2, fraction=2).slices(1) == 1


def test_latch_up_reach_guards_the_widest_bank(monkeypatch):
    """Every switch must stay within LU.b of the ring. No bank within the bounds comes near it
    (13 um at most), so the guard is tested just either side of the widest bank's reach."""
    reach = plan(CapBank(bits=7, unit=2.0, shield=1)).tie_reach
    assert 12.0 < reach < capbank.MAX_TIE_REACH
    monkeypatch.setattr(capbank, "MAX_TIE_REACH", reach + 0.01)
    CapBank(bits=7, unit=2.0, shield=1)
    monkeypatch.setattr(capbank, "MAX_TIE_REACH", reach - 0.01)
    with pytest.raises(ValueError, match="LU.b"):
        CapBank(bits=7, unit=2.0, shield=1)


# PLAN
@pytest.mark.parametrize("bank", BANKS, ids=lambda bank: bank.name)
def test_every_bit_holds_its_slices(bank):
    sites = plan(bank).sites
    for bit in range(bank.bits):
        assert sum(site.net == f"B{bit}" for site in sites) == bank.slices(bit)
    assert sum(site.net == "SPARE" for site in sites) == 1


@pytest.mark.parametrize("bank", BANKS, ids=lambda bank: bank.name)
def test_units_keep_mim_spacing(bank):
    u = bank.unit
    boxes = [(s.x, s.y, s.x + u, s.y + u) for s in plan(bank).sites]
    for index, a in enumerate(boxes):
        for b in boxes[index + 1:]:
            gap = max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])
            assert gap >= tech.MIM_B - 1e-9


def test_fraction_slices_float_the_right_share():
    """Cg = (fraction - 1) (Cu + Cp) makes a fractional slice remove 1/fraction of a plain one."""
    for fraction in (2, 4):
        bank = CapBank(fraction=fraction, shield=1)
        u = bank.unit
        cu, cp = unit_cap(u, u), bank.remnant()
        cg = unit_cap(u, bank.grounded_height())
        plain = cu * cu / (cu + cp)
        fractional = cu * cu / (cu + cg + cp)
        assert plain / fractional == pytest.approx(fraction, rel=0.01)


def test_remnant_follows_the_fit():
    assert CapBank(shield=1).remnant() == pytest.approx(2.20)
    assert CapBank(shield=0).remnant() == pytest.approx(1.03)
    assert CapBank(shield=1, switch=1.0).remnant() == pytest.approx(2.20 + 0.43)


def test_unit_capacitance_by_the_kit_formula():
    assert unit_cap(1.24, 1.24) == pytest.approx(1.5 * 1.5376 + 0.04 * 4.96)
    assert MimCap(11.5, 11.5).capacitance == pytest.approx(198.375 + 1.84)


# SCHEMATIC
@pytest.mark.parametrize("bank", BANKS, ids=lambda bank: bank.name)
def test_schematic_holds_every_unit_and_switch(bank):
    found = bank.devices()
    units = sum(d.params["m"] for d in found if d.model == "cap_cmim" and d.nets[0] == bank.sheet
                and d.nets[1].startswith("B"))
    assert units == sum(bank.slices(bit) for bit in range(bank.bits))
    widths = {}
    for device in found:
        if device.model == "sg13_lv_nmos" and device.nets[1].startswith("SW"):
            widths[device.nets[1]] = widths.get(device.nets[1], 0.0) + float(device.params["w"][:-1])
    for bit in range(bank.bits):
        assert widths[f"SW{bit}"] == pytest.approx(bank.switch * bank.slices(bit))


def test_coupled_bank_resets_its_sheet():
    found = {d.name: d for d in CapBank(coupling=12.0).devices()}
    assert found["CC"].nets == ["MID", "TOP"]
    assert found["MR"].nets == ["MID", "RST", "VSS", "VSS"]


# LAYOUT
@pytest.mark.parametrize("bank", [CapBank(bits=3, shield=1), CapBank(bits=4, fraction=2, coupling=6.0)],
                         ids=lambda bank: bank.name)
def test_built_bank_passes_the_layout_check(tmp_path, bank):
    views = cells.write_views(bank, tmp_path)
    assert layout_check.main([str(views["gds"])]) == 0
    netlist = views["netlist"].read_text()
    assert netlist.count("cap_cmim") == len([d for d in bank.devices() if d.model == "cap_cmim"])


def test_mimcap_refuses_what_mim_rules_forbid():
    with pytest.raises(ValueError):
        MimCap(1.14, 1.14)          # MIM.f
    with pytest.raises(ValueError):
        MimCap(1.1, 5.0)            # MIM.a
    with pytest.raises(ValueError):
        MimCap(75.005, 10.0)        # MIM.g
    assert cells.from_name("mimcap_w11p5_l11p5") == MimCap(11.5, 11.5)
