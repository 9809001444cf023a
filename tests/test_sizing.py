import json
import math

import numpy as np
import pytest

from insetcells import tech
from insetcells.blocks.residue_amp import bench, coupling, gmid, layout, model, schematic, sizing
from insetcells.primitives import capbank

PARAMETERS = json.loads(schematic.PARAMETERS.read_text())
PREDICTIONS = PARAMETERS["predictions"]
TT = model.CORNER["tt_27"]


@pytest.fixture(scope="module")
def tables():
    return gmid.load()


# FINGERS AND WIDTHS
@pytest.mark.parametrize("width", [2.0, 6.54, 9.6, 13.14, 25.0])
def test_widths_split_into_even_fingers_on_the_grid(width):
    snapped = sizing.grid_width(width)
    count = sizing.fingers(snapped)
    assert count % 2 == 0
    assert abs(snapped - width) < count * tech.GRID
    assert tech.snap(snapped / count) == pytest.approx(snapped / count)



@pytest.mark.parametrize("width, count", [(7.9, 4), (8.1, 4), (12.0, 8), (13.44, 8), (19.9, 8), (20.1, 12)])
def test_pair_fingers_are_a_multiple_of_four_near_two_um(width, count):
    assert sizing.pair_fingers(width) == count


@pytest.mark.parametrize("width", [8.28, 9.6, 13.44])
def test_pair_fingers_are_whole_steps_of_20_nm(width):
    snapped, count = sizing.pair_width(width)
    steps = snapped / count / sizing.PAIR_STEP
    assert steps == pytest.approx(round(steps), abs=1e-9)
    assert abs(snapped - width) <= count * sizing.PAIR_STEP / 2 + 1e-9


@pytest.mark.parametrize("width, below, count", [(16.0, 12, 8), (16.0, 8, 4), (8.0, 12, 4), (24.0, 12, 8)])
def test_p3_takes_four_fingers_fewer_than_p1_when_it_would_match_it(width, below, count):
    assert sizing.pair_fingers(width, below=below) == count


def test_p3_under_a_four_finger_p1_is_refused():
    with pytest.raises(sizing.SizingError, match="fewer fingers than P1"):
        sizing.pair_fingers(8.0, below=4)


# SETTLING ON THE EXTRACTED CELLS
class Recorded:
    def __init__(self, tables, sizes, bank, fixed=0.0, layout=None):
        self.tables, self.sizes, self.bank, self.fixed, self.layout = tables, sizes, bank, fixed, layout


TABLE = {"p1": {"cell": "diffpair_p_w1p56_l0p3_f4_d1"}, "p3": {"cell": "diffpair_p_w2p08_l0p3_f2_d1"}}


def sized(w1, f1=8, w3=8.32, f3=4):
    sizes = model.Sizes(w1=w1, l1=0.3, w3=w3, l3=0.3, w2=2.54, l2=0.13, wh1=1.91, wh3=4.17, f1=f1, f3=f3)
    return Recorded(None, sizes, None)


@pytest.mark.parametrize("w1, settled", [(12.32, True), (12.64, True), (12.30, False), (12.66, False)])
def test_pair_one_step_from_the_table_cell_takes_that_cell(monkeypatch, w1, settled):
    monkeypatch.setattr(sizing, "Design", Recorded)
    monkeypatch.setattr(sizing, "needs", lambda design: "needs again")
    design, found = sizing.settle(sized(w1), "needs", TABLE)
    assert design.sizes.w1 == (12.48 if settled else w1)
    assert found == ("needs again" if settled else "needs")
    assert design.sizes.w3 == 8.32


def test_pair_of_another_finger_count_keeps_its_width(monkeypatch):
    monkeypatch.setattr(sizing, "Design", Recorded)
    monkeypatch.setattr(sizing, "needs", lambda design: "needs again")
    design, found = sizing.settle(sized(12.4, f1=12), "needs", TABLE)
    assert (design.sizes.w1, found) == (12.4, "needs")


# BANK CAPACITANCE, against sums of the kit's 1.5 fF/um2 and 0.04 fF/um
def test_bank_at_code_zero_is_every_unit_and_the_sheet():
    bank = capbank.CapBank(unit=1.24, fraction=4, shield=1)
    unit = 1.5 * 1.24 ** 2 + 0.04 * 4 * 1.24                 # 2.5048 fF
    units = 1 + 2 + 1 + 2 + 4 + 8 + 16 + 1                   # slices and the spare
    expected = units * unit + 27.9
    assert sizing.bank_cap(bank, 0, TT, True, 0.3) * 1e15 == pytest.approx(expected, rel=1e-9)
    assert sizing.bank_cap(bank, 0, TT, False, 0.3) * 1e15 == pytest.approx(expected, rel=1e-9)


def test_one_floating_slice_leaves_its_series_pair():
    bank = capbank.CapBank(unit=1.24, fraction=4, shield=1)
    unit = 1.5 * 1.24 ** 2 + 0.04 * 4 * 1.24
    below = 0.3
    removed = unit - unit * below / (unit + below)
    step = sizing.bank_cap(bank, 0, TT, False, below) - sizing.bank_cap(bank, 4, TT, False, below)
    assert step * 1e15 == pytest.approx(removed, rel=1e-9)
    extracted = sizing.bank_cap(bank, 0, TT, True, below) - sizing.bank_cap(bank, 4, TT, True, below)
    assert extracted * 1e15 == pytest.approx(unit ** 2 / (unit + bank.remnant()), rel=1e-9)


def test_wcs_scales_the_area_of_every_unit():
    bank = capbank.CapBank(unit=1.24, fraction=4, shield=1)
    slow = model.CORNER["ss_27"]
    low, typical = sizing.bank_cap(bank, 0, slow, False, 0.3), sizing.bank_cap(bank, 0, TT, False, 0.3)
    area = 35 * 1.5 * 1.24 ** 2 + sizing.sheet(1.24)
    assert (low - typical) * 1e15 == pytest.approx(0.1 * area, rel=1e-6)


# CODE PICK, both orders of unequal distances
@pytest.mark.parametrize("need, code", [(99.6, 1), (99.4, 2), (100.0, 0), (95.0, 127)])
def test_pick_takes_the_nearest_code(need, code):
    codes = np.array([100.0, 99.7, 99.3] + [96.0] * 124 + [95.2])
    assert sizing.pick(codes, need) == code


# GUARD BAND
def test_margin_just_past_the_window_is_negative():
    codes = np.linspace(100.0, 50.0, 128)
    step = 50.0 / 127
    inside = {"c": (100.0 / (1 + sizing.GUARD_HIGH) - 0.01, {"schematic": codes, "extracted": codes})}
    outside = {"c": (100.0 / (1 + sizing.GUARD_HIGH) + 0.01, {"schematic": codes, "extracted": codes})}
    assert 0 < sizing.margins(inside)["extracted"] < 0.1 / step
    assert -0.1 / step < sizing.margins(outside)["extracted"] < 0


# NEEDED CAPACITANCE
class LinearCore:
    """A core whose gain is 4.0 at 100 fF and rises 1 % per fF."""

    corner = TT

    def __init__(self, slope=0.04):
        self.slope = slope

    def simulate(self, cases, stop):
        vd = np.array([(4.0 + self.slope * (case.cd * 1e15 - 100.0)) * (case.inp - case.inn) for case in cases])
        return model.Batch(np.zeros(1), vd / 2, -vd / 2, np.zeros(len(cases)))


def test_needed_capacitance_on_a_linear_core():
    assert sizing.needed_cd(LinearCore(), 90e-15) == pytest.approx(100e-15, rel=1e-6)


def test_needed_capacitance_out_of_reach_raises():
    with pytest.raises(sizing.SizingError, match="outside"):
        sizing.needed_cd(LinearCore(slope=0.0001), 30e-15)


# SETTLING
def waves(difference):
    count = len(difference)
    record = np.zeros((count, 1, 10))
    record[:, 0, 4], record[:, 0, 5] = difference / 2, -difference / 2
    return model.Batch(np.arange(count) * model.STEP, record[-1, :, 4], record[-1, :, 5], np.zeros(1), record)


def test_settle_time_of_an_exponential_by_hand():
    time = np.arange(4001) * model.STEP
    difference = 0.05 * (1 - np.exp(-time / 0.5e-9))
    expected = 0.5e-9 * math.log(0.05 / 0.39e-3)
    assert model.settle_time(waves(difference)) == pytest.approx(expected, abs=2 * model.STEP)


@pytest.mark.parametrize("jump, settled", [(0.38e-3, True), (0.40e-3, False)])
def test_settle_time_around_its_tolerance(jump, settled):
    difference = np.full(3000, 0.05)
    difference[:500] -= jump
    assert (model.settle_time(waves(difference)) == 0.0) == settled


def test_output_still_moving_at_the_end_raises():
    with pytest.raises(model.ModelError, match="not settled"):
        model.settle_time(waves(np.linspace(0, 0.05, 1000)))


# DEVICE MODEL
def test_device_reads_the_table_at_its_points(tables):
    device = model.Device(tables, "pmos", "tt_27", 4.0, 0.3)
    curve = tables.curve("pmos", "tt_27", 0.3)
    for index in (4, 8, 12):
        vgs = curve["vgs"][index]
        assert device.exact(vgs, 0.6) == pytest.approx(4.0 * curve["id_ua_per_um"][index] * 1e-6, rel=1e-9)
        assert device.exact(vgs, 0.2) == pytest.approx(4.0 * curve["id_mid_ua_per_um"][index] * 1e-6, rel=1e-9)
        assert device.current(vgs, 0.05) == pytest.approx(4.0 * curve["id_lin_ua_per_um"][index] * 1e-6, rel=0.02)


def test_reversed_device_conducts_back(tables):
    device = model.Device(tables, "pmos", "tt_27", 2.0, 0.3)
    forward = device.through(0.0, 1.0, 0.8)
    assert forward > 0
    assert device.through(0.0, 0.8, 1.0) == pytest.approx(-forward, rel=1e-12)
    assert forward == pytest.approx(device.current(1.0, 0.2), rel=1e-12)


# PARAMETER SET
def test_committed_parameter_set_is_complete():
    schematic.check(PARAMETERS)
    assert PARAMETERS["note"].startswith(f"Written by {sizing.COMMAND}")
    assert set(PARAMETERS["predicted_code"]) == {corner.name for corner in model.CORNERS}
    assert all(0 <= code < 128 for code in PARAMETERS["predicted_code"].values())


# PREDICTIONS AGAINST THE BENCH AT TT_27, on the schematic at the predicted code
@pytest.fixture(scope="module")
def bench_at_prediction(tmp_path_factory):
    setup = bench.Setup(netlist=block_netlist(tmp_path_factory), folder=tmp_path_factory.mktemp("prediction"),
                        corner="tt_27")
    code = PARAMETERS["predicted_code"]["tt_27"]
    entries = [(code, 12.5, 0.45), (code, -12.5, 0.45), (code, 0.0, 0.45), (code, 0.0, 0.40), (code, 0.0, 0.50)]
    outputs = bench.simulate(setup, entries, "prediction")
    common = [value for _, value in outputs]
    return {"gain": (outputs[0][0] - outputs[1][0]) / 25.0,
            "cm_shift_mv": max(abs(common[3] - common[2]), abs(common[4] - common[2]))}


def test_predicted_gain_agrees_with_the_bench(bench_at_prediction):
    assert PREDICTIONS["tt_27"]["gain"] == pytest.approx(bench_at_prediction["gain"], rel=0.20)


def block_netlist(tmp_path_factory):
    # The drawn netlist lacks the bank's TopMetal1 sheet, so the predictions are checked on the
    # pre-layout netlist, written afresh so that it follows the committed parameter set.
    return schematic.write(tmp_path_factory.mktemp("block"), PARAMETERS)["prelayout"]


def test_benches_run_on_the_prelayout_netlist(tmp_path_factory):
    netlist = block_netlist(tmp_path_factory)
    names = [line.split()[0] for line in netlist.read_text().splitlines() if line.strip()]
    assert netlist.name == f"{schematic.PRELAYOUT}.spice"
    assert {"XCFP", "XCFN"} <= set(names)


def test_predicted_time_at_ss_27_agrees_with_the_bench(tmp_path_factory):
    setup = bench.Setup(netlist=block_netlist(tmp_path_factory), folder=tmp_path_factory.mktemp("timing"),
                        corner="ss_27")
    measured = bench.timing(setup, PARAMETERS["predicted_code"]["ss_27"])
    assert PREDICTIONS["ss_27"]["t_amp_ns"] == pytest.approx(measured["t_amp_ns"], rel=0.20)


def test_predicted_energy_at_ff_85_agrees_with_the_bench(tmp_path_factory):
    setup = bench.Setup(netlist=block_netlist(tmp_path_factory), folder=tmp_path_factory.mktemp("energy"),
                        corner="ff_85")
    measured = bench.energy(setup, PARAMETERS["predicted_code"]["ff_85"])
    assert PREDICTIONS["ff_85"]["energy_pj"] == pytest.approx(measured["e_amp_pj"], rel=0.20)


# PREDICTIONS AGAINST THE BENCH ON THE EXTRACTED BLOCK, at the code predicted for it
@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    # signoff extract reads the block's GDS and netlist from the build folder, so both are written there first
    schematic.write(bench.ROOT / "build", PARAMETERS)
    layout.write(bench.ROOT / "build", PARAMETERS)
    folder = tmp_path_factory.mktemp("extracted")
    return coupling.extract(coupling.BLOCK_CONFIG, [schematic.NAME], folder)[schematic.NAME]


def extracted_setup(netlist, tmp_path_factory, corner):
    return bench.Setup(netlist=netlist, folder=tmp_path_factory.mktemp(corner), corner=corner)


def test_predicted_gain_of_the_extracted_block_agrees_with_the_bench(extracted, tmp_path_factory):
    code = PARAMETERS["predicted_code_extracted"]["tt_27"]
    outputs = bench.simulate(extracted_setup(extracted, tmp_path_factory, "tt_27"),
                             [(code, 12.5, 0.45), (code, -12.5, 0.45)], "prediction")
    measured = (outputs[0][0] - outputs[1][0]) / 25.0
    assert PREDICTIONS["tt_27"]["gain_extracted"] == pytest.approx(measured, rel=0.20)


def test_predicted_time_of_the_extracted_block_at_ss_27_agrees_with_the_bench(extracted, tmp_path_factory):
    measured = bench.timing(extracted_setup(extracted, tmp_path_factory, "ss_27"),
                            PARAMETERS["predicted_code_extracted"]["ss_27"])
    assert PREDICTIONS["ss_27"]["t_amp_extracted_ns"] == pytest.approx(measured["t_amp_ns"], rel=0.20)


def test_predicted_energy_of_the_extracted_block_at_ff_85_agrees_with_the_bench(extracted, tmp_path_factory):
    measured = bench.energy(extracted_setup(extracted, tmp_path_factory, "ff_85"),
                            PARAMETERS["predicted_code_extracted"]["ff_85"])
    assert PREDICTIONS["ff_85"]["energy_extracted_pj"] == pytest.approx(measured["e_amp_pj"], rel=0.20)


@pytest.mark.xfail(strict=True, reason="the shift is the small residue of the input common mode acting on I1, "
                                       "I3 and the cut-off level of D in opposite senses, so the model's 3 to 8 % "
                                       "error in currents and charges moves it by more than 20 %")
def test_predicted_common_mode_shift_agrees_with_the_bench(bench_at_prediction):
    assert PREDICTIONS["tt_27"]["cm_shift_mv"] == pytest.approx(bench_at_prediction["cm_shift_mv"], rel=0.20)


# STEP OF THE BANK AGAINST CD
class Stub:
    def __init__(self, devices):
        self.c_d_devices = devices

    def core(self, corner):
        return self


@pytest.mark.parametrize("step, within", [(0.0044, True), (0.0046, False)])
def test_step_share_around_the_rule(step, within):
    # a window of 127 steps of `step` times 100 fF, with 90 fF needed and 10 fF of devices
    codes = 100e-15 - np.arange(128) * step * 100e-15
    found = {"tt_27": (90e-15, {"extracted": codes, "schematic": codes})}
    share = sizing.step_share(Stub(10e-15), found)
    assert share == pytest.approx(step, rel=1e-9)
    assert (share <= sizing.STEP_OF_CD) == within
