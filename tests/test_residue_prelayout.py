import copy
import json
import pathlib

import pytest

from insetcells.blocks.residue_amp import bench, schematic
from insetcells.primitives import capbank

PARAMETERS = json.loads(schematic.PARAMETERS.read_text())
CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return schematic.write(tmp_path_factory.mktemp("residue_amp"), PARAMETERS)


def body(path):
    return [line for line in pathlib.Path(path).read_text().splitlines() if line.strip() and not line.startswith("*")]


def element(line):
    words = line.split()
    params = dict(word.split("=", 1) for word in words if "=" in word)
    nets = [word for word in words[1:] if "=" not in word]
    return words[0], nets[:-1], nets[-1], params


def microns(value):
    assert value.endswith("u")
    return float(value[:-1])


# DRAWN CELL
def test_drawn_cell_has_no_mim_outside_the_banks():
    bank_caps = [device.name for device in schematic.bank(PARAMETERS).devices() if device.model == "cap_cmim"]
    drawn = {device.name for device in schematic.devices(PARAMETERS) if device.model == "cap_cmim"}
    assert drawn == {f"{name}_{side}" for name in bank_caps for side in "PN"}


def test_drawn_netlist_holds_only_the_bank_mims(written):
    caps = [element(line) for line in body(written["netlist"]) if "cap_cmim" in line.split()]
    bank_caps = sum(device.model == "cap_cmim" for device in schematic.bank(PARAMETERS).devices())
    assert len(caps) == 2 * bank_caps
    assert not [name for name, *_ in caps if name.upper() in ("XCFP", "XCFN")]


# PRE-LAYOUT NETLIST
def test_prelayout_adds_exactly_the_two_stand_ins(written):
    drawn, wrapper = body(written["netlist"]), body(written["prelayout"])
    assert written["prelayout"].name == "residue_amp_prelayout.spice"
    assert wrapper[0] == drawn[0]
    added = [line for line in wrapper if line not in drawn]
    assert len(wrapper) == len(drawn) + 2 and len(added) == 2
    assert wrapper.index(added[1]) < wrapper.index(".ends")

    fixed = PARAMETERS["fixed_cap"]
    found = {name: (nets, model, params) for name, nets, model, params in map(element, added)}
    assert set(found) == {"XCFP", "XCFN"}
    for name, node in (("XCFP", "DP"), ("XCFN", "DN")):
        nets, model, params = found[name]
        assert (nets, model) == ([node, "VSS"], "cap_cmim")
        assert microns(params["w"]) == pytest.approx(fixed["w"], abs=1e-9)
        assert microns(params["l"]) == pytest.approx(fixed["l"], abs=1e-9)
        assert params["m"] == "1"


def test_prelayout_keeps_the_bench_port_order(written):
    assert bench.check_netlist(written["prelayout"]) == written["prelayout"]


def test_prelayout_names_its_command(written):
    first = pathlib.Path(written["prelayout"]).read_text().splitlines()[:2]
    assert "python -m insetcells.blocks.residue_amp.schematic" in first[1]


def test_prelayout_without_fixed_cap_adds_nothing(written, tmp_path):
    parameters = copy.deepcopy(PARAMETERS)
    del parameters["fixed_cap"]
    schematic.check(parameters)
    assert schematic.stand_ins(parameters) == []
    wrapper = schematic.prelayout(written["netlist"], parameters, tmp_path / "prelayout.spice")
    assert body(wrapper) == body(written["netlist"])


@pytest.mark.parametrize("case, error, message", [
    ("nothing.spice", FileNotFoundError, "no block netlist"),
    ("residue_amp_unterminated.spice", ValueError, "no .ends"),
    ("residue_amp_old_standin.spice", ValueError, "already holds XCFP"),
    ("residue_amp_other_cell.spice", ValueError, "holds 0 .subckt residue_amp"),
])
def test_prelayout_refuses_a_bad_netlist(case, error, message, tmp_path):
    with pytest.raises(error, match=message):
        schematic.prelayout(CASES / case, PARAMETERS, tmp_path / "prelayout.spice")
    assert not (tmp_path / "prelayout.spice").exists()


# FIXED_CAP BOUNDS
@pytest.mark.parametrize("side, accepted", [
    (capbank.UNIT_MIN, True), (capbank.UNIT_MIN - 0.005, False), (40.0, True), (40.005, False)])
def test_fixed_cap_bounds(side, accepted):
    for key in ("w", "l"):
        parameters = copy.deepcopy(PARAMETERS)
        parameters["fixed_cap"][key] = side
        if accepted:
            schematic.check(parameters)
        else:
            with pytest.raises(ValueError, match=f"fixed_cap.{key}"):
                schematic.check(parameters)


@pytest.mark.parametrize("fixed, error, message", [
    ({"w": 4.315}, ValueError, "table of w and l"),
    (4.315, ValueError, "table of w and l"),
    ({}, ValueError, "table of w and l"),
    ({"w": "4.315u", "l": 4.315}, TypeError, "must be a number"),
])
def test_garbled_fixed_cap_is_refused(fixed, error, message):
    parameters = copy.deepcopy(PARAMETERS)
    parameters["fixed_cap"] = fixed
    with pytest.raises(error, match=message):
        schematic.check(parameters)
