import copy
import json

import pytest

from insetcells.blocks.residue_amp import schematic

PARAMETERS = json.loads(schematic.PARAMETERS.read_text())


@pytest.fixture(scope="module")
def devices():
    return {device.name: device for device in schematic.devices(PARAMETERS)}


def test_ports_follow_the_plan():
    names = [port.name for port in schematic.PORTS]
    assert names == ["INP", "INN", "OUTP", "OUTN", "CLKA", "SMP", "RST"] + [f"G{bit}" for bit in range(7)] + ["VDD", "VSS"]


def test_p3_is_cross_coupled(devices):
    # drain, gate, source, bulk
    assert devices["MP3P"].nets == ["XP", "INN", "T3", "T3"]
    assert devices["MP3N"].nets == ["XN", "INP", "T3", "T3"]
    assert devices["MP1P"].nets == ["DP", "INP", "T1", "T1"]
    assert devices["MP2P"].nets == ["YP", "DP", "XP", "XP"]


def test_headers_and_resets_follow_the_clock(devices):
    assert devices["MH1"].nets[:3] == ["T1", "CK", "VDD"]
    assert devices["MH3"].nets[:3] == ["T3", "CK", "VDD"]
    assert devices["MRDP"].nets[:3] == ["DP", "CK", "VSS"]
    assert devices["MSP"].nets[:3] == ["OUTP", "SM", "YP"]
    assert devices["MROP"].nets[:3] == ["OUTP", "RS", "VSS"]


def test_bank_gate_is_clka_or_not_code(devices):
    # a NAND of the inverted clock and the code bit: high in reset, low only for a set bit
    for bit in range(7):
        assert devices[f"MG{bit}NA"].nets[:3] == [f"SW{bit}", "CKB", f"GS{bit}"]
        assert devices[f"MG{bit}NB"].nets[:3] == [f"GS{bit}", f"G{bit}", "VSS"]
        assert devices[f"MG{bit}PA"].nets[:3] == [f"SW{bit}", "CKB", "VDD"]
        assert devices[f"MG{bit}PB"].nets[:3] == [f"SW{bit}", f"G{bit}", "VDD"]


def test_each_d_node_carries_a_bank(devices):
    for side in "PN":
        switches = [d for d in devices.values() if d.name.startswith("M") and d.name.endswith(f"_{side}")
                    and d.nets[1].startswith("SW")]
        tops = [d for d in devices.values() if d.model == "cap_cmim" and d.nets[0] == f"D{side}"]
        assert len(switches) == 34
        assert len(tops) == 34 + 1          # units and the spare; the stand-in MIM lives only in the pre-layout netlist


@pytest.mark.parametrize("edit, message", [
    (lambda p: p.pop("p3"), "no p3"),
    (lambda p: p["p1"].update(ng=0), "ng must be"),
    (lambda p: p["p1"].update(w=9.6001), "grid"),
    (lambda p: p["p2"].update(w=0.2, ng=2), "below 0.15"),
    (lambda p: p["bank"].update(bits=6), "7 bits"),
    (lambda p: p["gates"].pop(), "7 gates"),
    (lambda p: p["buffers"]["clka"].pop(), "two inverters"),
])
def test_refused_parameter_sets(edit, message):
    parameters = copy.deepcopy(PARAMETERS)
    edit(parameters)
    with pytest.raises((ValueError, TypeError), match=message):
        schematic.check(parameters)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        schematic.load(tmp_path / "nothing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"p1": {"w": 9.6,')
    with pytest.raises(ValueError, match="not JSON"):
        schematic.load(garbled)


def test_netlist_from_xschem_keeps_the_port_order(tmp_path):
    written = schematic.write(tmp_path, PARAMETERS)
    text = written["netlist"].read_text()
    header = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
    assert header.split()[2:] == [port.name for port in schematic.PORTS]
    assert text.count("sg13_lv_pmos") + text.count("sg13_lv_nmos") == sum(
        1 for d in schematic.devices(PARAMETERS) if d.model.startswith("sg13_lv"))
