import json
import math
import pathlib
from dataclasses import replace

import numpy as np
import pytest

from insetcells import cells
from insetcells.blocks.residue_amp import bench, coupling, gmid, model, schematic, sizing
from insetcells.checks import balance
from insetcells.primitives import capbank

ROOT = pathlib.Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
PAIR = CASES / "coupling_pair.spice"
BLOCK = CASES / "coupling_block.spice"
HAND_CELL = cells.from_name("diffpair_p_w1_l0p3_f1_d1")
PARAMETERS = json.loads(schematic.PARAMETERS.read_text())

# Sums of the test netlist's capacitors, fF
HAND = {
    "DA DB": 1.5, "DA GA": 0.25, "DA GB": 0.1, "DA S": 2.0, "DA VDD": 0.75, "DA ground": 0.15,
    "DB GA": 0.2, "DB GB": 0.3, "DB S": 1.0, "DB VDD": 0.5, "DB ground": 0.02,
    "GA GB": 1.2, "GA S": 0.0, "GA VDD": 1.0, "GA ground": 0.3,
    "GB S": 0.4, "GB VDD": 0.0, "GB ground": 0.0,
    "S VDD": 0.6, "S ground": 0.1, "VDD ground": 1.4,
}


@pytest.fixture(scope="module")
def hand():
    return coupling.read_cell(PAIR, HAND_CELL)


def mirrored(entry):
    swap = {"DA": "DB", "DB": "DA", "GA": "GB", "GB": "GA"}
    order = [*HAND_CELL.ports, coupling.GROUND]
    capacitors = {}
    for name, value in entry["capacitors_ff"].items():
        first, second = (swap.get(net, net) for net in name.split())
        capacitors[coupling.key(first, second, order)] = value
    junctions = {swap[net]: value for net, value in entry["junction_ff"].items()}
    return entry | {"capacitors_ff": capacitors, "junction_ff": junctions}


# READING A CELL
def test_capacitors_add_up_by_hand(hand):
    assert hand["cell"] == HAND_CELL.name
    assert hand["capacitors_ff"] == pytest.approx(HAND, abs=1e-9)


def test_junctions_by_hand(hand):
    # DA holds the schematic device's 0.38 pF and 2.76 um of drain, half of it written as source;
    # the dummy on DB adds 0.34 pF and 2.68 um on each side, from w=1u, ng=1 and z1=0.34 um
    card = balance.read_junction("sg13_lv_pmos")
    drain = lambda area, perimeter: (card.drain_area * area + card.drain_perimeter * perimeter) / 1e-15
    source = lambda area, perimeter: (card.area * area + card.perimeter * perimeter) / 1e-15
    da = drain(0.19e-12, 1.38e-6) + source(0.19e-12, 1.38e-6)
    dummy = drain(0.34e-12, 2.68e-6) + source(0.34e-12, 2.68e-6)
    assert hand["schematic_junction_ff"] == pytest.approx(drain(0.38e-12, 2.76e-6), abs=1e-4)
    assert hand["junction_ff"]["DA"] == pytest.approx(da, abs=1e-4)
    assert hand["junction_ff"]["DB"] == pytest.approx(da + dummy, abs=1e-4)


@pytest.mark.parametrize("order", ["as drawn", "mirrored"])
def test_model_takes_the_larger_side_in_both_orders(hand, order):
    entry = hand if order == "as drawn" else mirrored(hand)
    wiring = coupling.wiring(entry)
    femto = 1e-15
    assert wiring.width == 2.0
    assert wiring.drains == pytest.approx(1.5 * femto)
    assert wiring.tail == pytest.approx(2.75 * femto)            # DA: 2 + 0.75 against DB: 1 + 0.5
    assert wiring.gate == pytest.approx(0.3 * femto)             # DB to GB against DA to GA
    assert wiring.gate_other == pytest.approx(0.2 * femto)       # DB to GA against DA to GB
    assert wiring.ground == pytest.approx(0.15 * femto)
    assert wiring.gates == pytest.approx(1.2 * femto)
    assert wiring.gate_tail == pytest.approx(1.0 * femto)        # GA to the ring against GB to S
    assert wiring.gate_ground == pytest.approx(0.3 * femto)
    assert wiring.tail_ground == pytest.approx(1.5 * femto)      # S-VDD is one net in the block
    larger = max(hand["junction_ff"].values())
    assert wiring.junction == pytest.approx(larger / hand["schematic_junction_ff"], rel=1e-12)


def test_wiring_scales_with_width_and_keeps_the_junction(hand):
    wiring = coupling.wiring(hand)
    wider = wiring.at(3.0)
    assert wider.drains == pytest.approx(1.5 * wiring.drains)
    assert wider.tail_ground == pytest.approx(1.5 * wiring.tail_ground)
    assert wider.junction == wiring.junction


def write(tmp_path, text, name="pair.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("old, new, says", [
    ("Cw0 DA DB 1.0f", "Cw0 DA DB 1.0q", "unknown suffix"),
    ("Cw0 DA DB 1.0f", "Cw0 DA DB", "expected name, two nodes and a value"),
    ("Cw0 DA DB 1.0f", "Cw0 DA DB -1.0f", "is -1e-15 F"),
    ("Cw0 DA DB 1.0f", "Cw0 DA a_12_34# 1.0f", "neither a port nor the substrate"),
    ("Cw0 DA DB 1.0f", "Q0 DA DB 1.0f", "is not a capacitor"),
])
def test_garbled_netlist_fails(tmp_path, old, new, says):
    path = write(tmp_path, PAIR.read_text().replace(old, new))
    with pytest.raises(coupling.CouplingError, match=says):
        coupling.read_cell(path, HAND_CELL)


def test_netlist_of_another_cell_fails(tmp_path):
    path = write(tmp_path, PAIR.read_text().replace("diffpair_p_w1_l0p3_f1_d1", "diffpair_p_w1_l0p3_f1_d2"))
    with pytest.raises(coupling.CouplingError, match="not diffpair_p_w1_l0p3_f1_d1"):
        coupling.read_cell(path, HAND_CELL)


def test_netlist_without_capacitors_fails(tmp_path):
    lines = [line for line in PAIR.read_text().splitlines() if not line.startswith("Cw")]
    with pytest.raises(coupling.CouplingError, match="no capacitor"):
        coupling.read_cell(write(tmp_path, "\n".join(lines) + "\n"), HAND_CELL)


def test_missing_net_fails(tmp_path):
    text = PAIR.read_text().replace("DA DB GA GB S VDD", "DA DB GA S VDD")
    lines = [line for line in text.splitlines() if " GB " not in f"{line} "]
    with pytest.raises(coupling.CouplingError, match="net GB is not in"):
        coupling.read_cell(write(tmp_path, "\n".join(lines) + "\n"), HAND_CELL)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(coupling.CouplingError, match="does not exist"):
        coupling.read_cell(tmp_path / "none.spice", HAND_CELL)


def test_cell_that_signoff_does_not_list_fails(tmp_path):
    with pytest.raises(coupling.CouplingError, match="failed"):
        coupling.extract(coupling.CONFIG, ["diffpair_p_w9_l0p3_f1_d1"], tmp_path)


# THE BLOCK'S FIGURES
BANK = CASES / "coupling_bank.spice"


def read_block(hand, path=BLOCK, bank=BANK):
    return coupling.read_block(path, {"p1": hand, "p3": hand}, bank, "capbank_test")


def test_block_takes_the_larger_side(hand):
    found = read_block(hand)
    assert found["d_y"]["ff"] == pytest.approx(0.4)        # N larger: 0.4 against 0.2 + 0.05
    assert found["d_out"]["ff"] == pytest.approx(0.3)      # P larger: 0.3 against 0.1
    assert found["d_y"]["from"] == "signoff extract signoff/residue_amp.toml residue_amp"


def test_block_routing_by_hand(hand):
    found = {figure: entry["ff"] for figure, entry in read_block(hand).items()}

    # DP 41.45 fF against DN 39.4, less P1's drain wiring (4.75), the sheet (27.9) and D's
    # coupling into Y and OUT (0.7)
    assert found["d_wiring"] == pytest.approx(41.45 - 4.75 - 27.9 - 0.7)
    assert found["x_wiring"] == pytest.approx(6.0 - 4.75)
    assert found["y_wiring"] == pytest.approx(1.3 - 0.4)
    assert found["out_wiring"] == pytest.approx(0.0)

    # The tail less the cell's wiring on S or VDD, counted once: 4.1 + 4.25 - 0.6
    assert found["t1_wiring"] == pytest.approx(10.0 - 7.75)
    assert found["t3_wiring"] == pytest.approx(20.0 - 7.75)
    assert (found["ck_wiring"], found["ckb_wiring"]) == (pytest.approx(32.0), pytest.approx(62.0))
    assert [found[f"sw{bit}_wiring"] for bit in range(7)] == pytest.approx([50.0 + bit for bit in range(7)])


def test_block_routing_takes_the_larger_side_in_both_orders(tmp_path, hand):
    text = BLOCK.read_text().replace("C8 XP VSS 6f", "C8 XP VSS 5f").replace("C9 XN VSS 5f", "C9 XN VSS 6f")
    found = read_block(hand, write(tmp_path, text, "block.spice"))
    assert found["x_wiring"]["ff"] == pytest.approx(6.0 - 4.75)


def test_block_without_a_net_fails(tmp_path, hand):
    text = BLOCK.read_text().replace("YN", "YX")
    with pytest.raises(coupling.CouplingError, match="net YN is not in"):
        read_block(hand, write(tmp_path, text, "block.spice"))


def test_block_without_a_clock_net_fails(tmp_path, hand):
    text = BLOCK.read_text().replace("RSB", "RSX")
    with pytest.raises(coupling.CouplingError, match="net RSB is not in"):
        read_block(hand, write(tmp_path, text, "block.spice"))


def test_bank_without_its_sheet_fails(tmp_path, hand):
    text = BANK.read_text().replace("TOP", "TIP")
    with pytest.raises(coupling.CouplingError, match="net TOP is not in"):
        read_block(hand, bank=write(tmp_path, text, "bank.spice"))


def test_capacitors_on_the_block_nets(hand):
    table = {"p1": hand, "p3": hand, "block": coupling.allowance()}
    found = {}
    for first, second, value in coupling.block_capacitors(table):
        found[first, second] = found.get((first, second), 0.0) + value
    assert found[("DP", "DN")] == 1.5 and found[("XP", "XN")] == 1.5
    assert found[("DP", "INP")] == 0.25 and found[("XP", "INN")] == 0.25
    assert found[("DP", "T1")] == 2.75 and found[("XN", "T3")] == 1.5
    assert ("T1", "T1") not in found and ("T3", "T3") not in found
    excess = hand["junction_ff"]["DB"] - hand["schematic_junction_ff"]
    assert found[("DN", "VSS")] == pytest.approx(0.02 + excess, abs=1e-4)
    assert found[("DP", "YP")] == found[("DN", "YN")] == 0.3
    assert found[("DP", "OUTP")] == found[("DN", "OUTN")] == 0.3


# TABLE
def committed():
    return json.loads(coupling.TABLE.read_text())


def test_committed_table_is_for_the_placed_cells():
    table = coupling.load()
    assert table["note"].startswith(f"Written by {coupling.COMMAND}")
    placed = coupling.placed(PARAMETERS)
    listed = [cell.name for cell in cells.PRIMITIVES]
    for pair in coupling.PAIRS:
        assert table[pair]["cell"] == placed[pair].name
        assert placed[pair].name in listed


def test_committed_table_reads_the_extracted_block():
    block = committed()["block"]
    assert set(block) == set(coupling.ALLOWANCE)
    assert {entry["from"] for entry in block.values()} == {"signoff extract signoff/residue_amp.toml residue_amp"}


def test_allowance_carries_no_routing():
    block = coupling.allowance()
    assert block["d_y"]["ff"] == block["d_out"]["ff"] == 0.3
    assert all(entry["ff"] == 0.0 for figure, entry in block.items() if figure.endswith("_wiring"))


def changed(edit):
    table = committed()
    edit(table)
    return table


@pytest.mark.parametrize("edit, says", [
    (lambda t: t.pop("p3"), "has no p3"),
    (lambda t: t["p1"].update(cell="diffpair_p_w2p24"), "p1.cell"),
    (lambda t: t["p1"]["capacitors_ff"].pop("DA DB"), "must hold exactly"),
    (lambda t: t["p1"]["capacitors_ff"].update({"DA DB": -0.1}), "DA DB"),
    (lambda t: t["p1"]["capacitors_ff"].update({"DA DB": math.nan}), "DA DB"),
    (lambda t: t["p1"]["capacitors_ff"].update({"DA DB": "2.7"}), "DA DB"),
    (lambda t: t["p3"]["junction_ff"].pop("DB"), "junction_ff"),
    (lambda t: t["p3"].update(schematic_junction_ff=0.0), "schematic_junction_ff"),
    (lambda t: t["block"]["d_y"].pop("from"), "block.d_y"),
    (lambda t: t["block"].pop("d_out"), "block must hold"),
    (lambda t: t["block"].pop("ckb_wiring"), "block must hold"),
    (lambda t: t["block"]["sw3_wiring"].update(ff=-1.0), "block.sw3_wiring"),
])
def test_incomplete_table_is_refused(edit, says):
    with pytest.raises(coupling.CouplingError, match=says):
        coupling.check(changed(edit))


def test_missing_table_fails(tmp_path):
    with pytest.raises(coupling.CouplingError, match="no coupling table"):
        coupling.load(tmp_path / "coupling.json")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "coupling.json"
    path.write_text(coupling.TABLE.read_text()[:-20])
    with pytest.raises(coupling.CouplingError, match="is not JSON"):
        coupling.load(path)


# CELLS OF THE SIZES
def sizes_of(parameters):
    p = parameters
    return model.Sizes(w1=p["p1"]["w"], l1=p["p1"]["l"], w3=p["p3"]["w"], l3=p["p3"]["l"], w2=p["p2"]["w"],
                       l2=p["p2"]["l"], wh1=p["h1"]["w"], wh3=p["h3"]["w"], f1=p["p1"]["ng"], f3=p["p3"]["ng"],
                       f2=p["p2"]["ng"], w_reset_d=p["reset_d"]["w"], w_sample=p["sample"]["w"],
                       w_reset_out=p["reset_out"]["w"])


def test_pair_cell_by_hand():
    cell = coupling.pair_cell("p1", {"w": 13.44, "l": 0.3, "ng": 6})
    assert cell.name == "diffpair_p_w2p24_l0p3_f3_d1"


@pytest.mark.parametrize("entry, says", [
    ({"w": 8.0, "l": 0.3, "ng": 3}, "two rows"),
    ({"w": 8.0, "l": 0.3, "ng": 5}, "two rows"),
    ({"w": 13.441, "l": 0.3, "ng": 6}, "off the grid"),
])
def test_pair_cell_refuses_what_the_generator_cannot_draw(entry, says):
    with pytest.raises(coupling.CouplingError, match=says):
        coupling.pair_cell("p1", entry)


def test_table_of_the_sizes_passes():
    coupling.require(coupling.load(), sizes_of(PARAMETERS))


@pytest.mark.parametrize("change, pair", [
    (dict(w1=lambda s: s.w1 + 6 * sizing.PAIR_STEP), "p1"),
    (dict(w3=lambda s: s.w3 - 6 * sizing.PAIR_STEP), "p3"),
    (dict(l3=lambda s: 0.35), "p3"),
    (dict(f1=lambda s: 2), "p1"),
])
def test_table_of_other_sizes_is_refused(change, pair):
    sizes = sizes_of(PARAMETERS)
    sizes = replace(sizes, **{name: value(sizes) for name, value in change.items()})
    with pytest.raises(coupling.CouplingError, match=f"the sizes place {pair} diffpair_p_") as error:
        coupling.require(coupling.load(), sizes)
    assert f"{coupling.COMMAND} --p1 " in str(error.value)


# MODEL
@pytest.fixture(scope="module")
def tables():
    return gmid.load()


def test_drain_coupling_counts_twice_for_the_difference(tables):
    sizes = sizes_of(PARAMETERS)
    layout = model.Layout(p1=model.PairWiring(width=sizes.w1, drains=3e-15, tail=4e-15),
                          p3=model.PairWiring(width=sizes.w3, drains=2e-15, tail=1e-15))
    core = model.Core(tables, sizes, model.CORNER["tt_27"], layout=layout)
    c_d, c_x, c_dx, charge = 100e-15, 5e-15, core.c_dx, 1e-15
    nodes = core.node_matrix([c_d], [[c_x, c_x]])
    for sign, d_self, x_self in ((-1, c_d + c_dx + 4e-15 + 2 * 3e-15, c_x + c_dx + 1e-15 + 2 * 2e-15),
                                 (1, c_d + c_dx + 4e-15, c_x + c_dx + 1e-15)):
        moved = np.linalg.solve(nodes[0], [charge, sign * charge, 0.0, 0.0])
        assert moved[0] == pytest.approx(charge * x_self / (d_self * x_self - c_dx ** 2), rel=1e-9)
        assert moved[2] == pytest.approx(charge * c_dx / (d_self * x_self - c_dx ** 2), rel=1e-9)


def test_no_layout_leaves_the_core_as_it_was(tables):
    sizes = sizes_of(PARAMETERS)
    plain = model.Core(tables, sizes, model.CORNER["tt_27"])
    zero = model.Core(tables, sizes, model.CORNER["tt_27"], layout=model.Layout())
    for name in ("c_d_devices", "c_x", "c_do", "c_t1", "c_t3", "c_in", "c_out"):
        assert getattr(plain, name) == getattr(zero, name)
    assert plain.c_dd == plain.c_xx == plain.c_dt == plain.c_xt == 0.0


# AGAINST NGSPICE: the table's capacitors added to the pre-layout netlist at ss_27
def coupled_netlist(plain, table, output):
    lines = plain.read_text().splitlines()
    end = max(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    added = [f"CL{index} {first} {second} {value}f"
             for index, (first, second, value) in enumerate(coupling.block_capacitors(table))]
    output.write_text("\n".join(lines[:end] + added + lines[end:]) + "\n")
    return output


def test_time_added_by_the_layout_agrees_with_ngspice(tmp_path, tables):
    table = coupling.load()
    plain = schematic.write(tmp_path / "block", PARAMETERS)["prelayout"]
    coupled = coupled_netlist(plain, table, tmp_path / "coupled.spice")
    code = PARAMETERS["predicted_code"]["ss_27"]
    measured = {name: bench.timing(bench.Setup(netlist=netlist, folder=tmp_path / name, corner="ss_27"),
                                   code)["t_amp_ns"]
                for name, netlist in (("plain", plain), ("coupled", coupled))}

    corner = model.CORNER["ss_27"]
    predicted = {}
    # The netlist carries the pair cells and D's coupling, and not the block's routing
    for name, layout in (("plain", model.Layout()), ("coupled", replace(coupling.layout(table), routing={}))):
        design = sizing.Design(tables, sizes_of(PARAMETERS), capbank.CapBank(**PARAMETERS["bank"]), layout=layout)
        cd = design.codes(corner, False)[code]
        predicted[name] = sizing.amplification_time(design.core(corner), cd) * 1e9

    # The model reads the added time about 30 % low, because its D nodes close on the tail sooner.
    # The bounds still catch a doubled, halved or reversed effect.
    added = predicted["coupled"] - predicted["plain"]
    assert 0.5 < added / (measured["coupled"] - measured["plain"]) < 1.25
    assert PARAMETERS["predictions"]["ss_27"]["t_amp_ns"] == pytest.approx(measured["coupled"], rel=0.20)
