import argparse
import concurrent.futures
import copy
import os
import json
import math
import pathlib
import sys
import time
from dataclasses import asdict, replace

import numpy as np

from insetcells import cells, tech
from insetcells.blocks.residue_amp import coupling, gmid, model, schematic
from insetcells.blocks.residue_amp.model import Case, Core, Sizes
from insetcells.primitives import capbank

COMMAND = "python -m insetcells.blocks.residue_amp.sizing"
REPORT = pathlib.Path(__file__).resolve().parents[3] / "doc" / "residue_amp_sizing.md"

# TARGETS, the design column of the Budgets table
GAIN = 4.0
T_AMP_SS = 2.4e-9
ENERGY_FF85 = 0.85e-12
OFFSET_SIGMA = 2.2e-3
CM_SHIFT = 10e-3
STEP_OF_CD = 0.0045     # largest bank step near the operating code, as a share of CD

# The model read the gain 7 to 10 % high against the schematic at every corner (sizing against
# probe runs of the first sizes), which puts the real need of D up to 12 % above the model's. The
# bank's windows cover each corner's need from 5 % below to 12 % above it.
GUARD_LOW = 0.05
GUARD_HIGH = 0.12

# INTERFACE
VCM = 0.45
VIN = 0.0125
CM_STEP = 0.05
SOURCE = 500e-15
SAMPLE_AT = 3.75e-9     # SMP falls
WINDOW = 8e-9           # timing bench: SMP held high

# DEVICE CHOICES
FINGER = 2.0            # um, the finger of the gm/ID table
PAIR_STEP = 0.02        # um, P1 and P3 finger widths are whole numbers of this step
L_PAIR = 0.3            # P1 and P3: the 2 nm length mismatch is 0.67 % of current
L_SHORT = 0.13          # P2, headers, switches and logic
GM_ID_P1 = 10.0         # moderate inversion, 1/V
GM_ID_P3 = 8.0
GM_ID_P2 = 7.0          # strong inversion, so its drain overlap couples little of D into OUT
HEADER_DROP_P1 = 0.15   # V across P1's header at the peak current, which degenerates its common mode
HEADER_P3 = 0.5         # P3's header against P3's width, a smaller drop than P1's

# BANK: a quarter-unit shielded bank, whose every slice carries the same parasitics. A 0.5 um
# switch grounds a slice in tens of ps, and it is the switch of the extracted banks that the
# sheet fit below comes from.
BANK = dict(bits=7, fraction=4, switch=0.5, coupling=0.0, shield=1)
UNITS = (1.24, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8)

# Extraction of the shielded quarter-unit banks (signoff extract of capbank_b7_u*_f4_s0p5_c0_sh,
# removal bench at tt_27): the TopMetal1 sheet adds this much to D beyond its units, fF at
# unit 1.24 um and fF per um of unit.
SHEET = (27.9, 10.2)

# MISMATCH of sg13_lv_pmos in the kit's mismatch library
PMOS_VT = 2.2e-3        # V um
PMOS_FACTOR = 0.0033    # um
LENGTH_SIGMA = 2e-3     # um, not scaled by area


JOBS = max(1, min(4, os.cpu_count() or 1))


class SizingError(RuntimeError):
    pass


def fingers(width):
    """An even count of fingers near FINGER wide, so drains pair up."""
    return max(2, 2 * round(width / FINGER / 2))


def grid_width(width):
    """A width whose fingers all land on the grid."""
    return split_width(width, fingers(width))


def split_width(width, count, step=tech.GRID):
    """The width nearest `width` whose `count` fingers are each a whole number of `step`."""
    return tech.snap(round(width / count / step) * step * count)


def pair_fingers(width, below=None):
    """Fingers of a device drawn by the pair generator, near FINGER wide. The generator puts half
    of them in each of its two rows, and an even count in a row ends the row in the common source,
    so no dummy sits on a drain (design review D4): the count is a multiple of four.

    The layout stacks P3's pair under P1's and runs P3's columns up between P1's, so P3's rows
    must be narrower: with `below` given, the count is the largest allowed one under it."""
    count = 4 * max(1, round(width / FINGER / 4))
    if below is not None and count >= below:
        count = below - 4
        if count < 4:
            raise SizingError(f"P3 needs fewer fingers than P1's {below}, and 4 is the fewest")
    return count


def pair_width(width, below=None):
    """A pair device's width and fingers, each finger a whole number of PAIR_STEP, so a quarter of
    a finger lands on the grid too and the quarter-width P3 fault is drawable (design review L2)."""
    count = pair_fingers(width, below)
    return split_width(width, count, PAIR_STEP), count


# BANK CAPACITANCE
def unit_cap(width, height, scale):
    return scale * capbank.AREA_F * width * height + capbank.PERIMETER_F * 2 * (width + height)


def bank_cap(bank, code, corner, extracted, switch_junction):
    """Capacitance in F that the bank puts on D at `code`, at the corner's cap scale.

    On the schematic a floating slice keeps only its switch junction below it, and a MIM
    stands in for the sheet. The extracted bank has the fitted plate parasitic of
    capbank.PARASITIC and the sheet over the VSS grid.
    """
    scale = corner.cap_scale
    u = bank.unit
    unit = unit_cap(u, u, scale)
    below = bank.remnant() if extracted else switch_junction
    grounded = unit_cap(u, bank.grounded_height(), scale) if bank.fractional_bits else 0.0
    total = unit                                    # the spare unit, always on VSS
    for bit in range(bank.bits):
        count = bank.slices(bit)
        extra = grounded if bit < bank.fractional_bits else 0.0
        floating = (code >> bit) & 1
        each = unit * (extra + below) / (unit + extra + below) if floating else unit
        total += count * each
    return (total + sheet(u) * (1.0 if extracted else scale)) * 1e-15


def sheet(unit):
    """fF that the bank's TopMetal1 sheet adds to D after extraction. The schematic carries a
    cap_cmim of this size in its place, so both see the same D until the layout exists."""
    return SHEET[0] + SHEET[1] * (unit - 1.24)


def bank_codes(bank, corner, extracted, switch_junction):
    return np.array([bank_cap(bank, code, corner, extracted, switch_junction) for code in range(2 ** bank.bits)])


# HAND SIZING
def first_sizes(tables, cd):
    """Widths from the gm/ID choices for the D slope and X current that the targets ask."""
    corner = "ss_27"
    p1_density = tables.lookup("pmos", corner, L_PAIR, "id_ua_per_um", gm_id=GM_ID_P1) * 1e-6
    p3_density = tables.lookup("pmos", corner, L_PAIR, "id_ua_per_um", gm_id=GM_ID_P3) * 1e-6
    p2_density = tables.lookup("pmos", corner, L_SHORT, "id_ua_per_um", gm_id=GM_ID_P2) * 1e-6

    # D must rise by about 0.8 V before P2 cuts off, within 60 % of the time target
    cut = 0.6 * T_AMP_SS
    i1 = cd * 0.8 / cut

    # The output common mode that gives the gain, and the X current that charges the load to it
    span = GM_ID_P1 + GM_ID_P3
    vocm = GAIN / span
    i3 = 1.1 * 220e-15 * vocm / cut
    w1, w3, w2 = i1 / p1_density, i3 / p3_density, i3 / p2_density
    return w1, w3, w2


def header_width(tables, corner, current, drop):
    """Header width that carries `current` with `drop` across it, gate at VSS."""
    lin = tables.lookup("pmos", corner, L_SHORT, "id_lin_ua_per_um", vgs=model.VDD) * 1e-6
    mid = tables.lookup("pmos", corner, L_SHORT, "id_mid_ua_per_um", vgs=model.VDD) * 1e-6
    density = lin + (mid - lin) * (drop - 0.05) / 0.15
    return current / density


def sizes_for(tables, w1, w3, w2, i1):
    wh1 = header_width(tables, "ss_27", 2 * i1, HEADER_DROP_P1)
    w1, f1 = pair_width(w1)
    w3, f3 = pair_width(w3, below=f1)
    w2 = grid_width(w2)
    wh1, wh3 = tech.snap(max(wh1, 0.5)), tech.snap(w3 * HEADER_P3)
    return Sizes(w1=w1, l1=L_PAIR, w3=w3, l3=L_PAIR, w2=w2, l2=L_SHORT, wh1=wh1, wh3=wh3,
                 f1=f1, f3=f3, f2=fingers(w2))


# CLOCK BUFFERS AND GATES
def gate_cap(tables, kind, corner, width, length=L_SHORT):
    return width * tables.lookup(kind, corner, length, "cgg_ff_per_um", vgs=model.VDD) * 1e-15


def drive(tables, kind, corner, width):
    return width * tables.lookup(kind, corner, L_SHORT, "id_ua_per_um", vgs=model.VDD) * 1e-6


def inverter(n, p):
    return {"n": switch_device(n, FINGER), "p": switch_device(p, FINGER)}


def switch_device(width, widest):
    """One finger up to `widest` um, else an even count of fingers, each on the grid."""
    count = 1 if width <= widest else fingers(width)
    return {"w": split_width(width, count), "l": L_SHORT, "ng": count}


def chain(tables, load, side=0.0, corner="tt_27", fanout=3.0):
    """Two inverters that drive `load` F with a fan-out near `fanout` per stage; the first
    stage also drives `side` F."""
    unit = gate_cap(tables, "nmos", corner, 1.0) + gate_cap(tables, "pmos", corner, 2.0)
    second = max(1.0, load / (fanout * unit))
    first = max(0.5, (second + side / unit) / fanout)
    n2, n1 = tech.snap(second), tech.snap(first)
    return [inverter(n1, tech.snap(2 * n1)), inverter(n2, tech.snap(2 * n2))]


def stage_delay(tables, corner, stage, load, rising):
    kind, width = ("pmos", stage["p"]["w"]) if rising else ("nmos", stage["n"]["w"])
    return load * model.VDD / 2 / drive(tables, kind, corner, width)


def clock_loads(tables, sizes, gates, corner="tt_27"):
    """Gate capacitance in F on CK (headers and D resets) and on CKB (second stage and gates)."""
    ck = (gate_cap(tables, "pmos", corner, sizes.wh1) + gate_cap(tables, "pmos", corner, sizes.wh3)
          + 2 * gate_cap(tables, "nmos", corner, sizes.w_reset_d))
    ckb = sum(gate_cap(tables, "nmos", corner, gate["n"]["w"]) + gate_cap(tables, "pmos", corner, gate["p"]["w"])
              for gate in gates)
    return ck, ckb


def start_delay(tables, buffers, ck_load, ckb_load, corner):
    """Falling CLKA at the pin to the middle of the falling CK: CKB rises, then CK falls."""
    first, second = buffers
    second_gate = (gate_cap(tables, "nmos", corner, second["n"]["w"])
                   + gate_cap(tables, "pmos", corner, second["p"]["w"]))
    rise = stage_delay(tables, corner, first, second_gate + ckb_load, rising=True)
    fall = stage_delay(tables, corner, second, ck_load, rising=False)
    return rise + fall, 2 * fall


def bank_gates(tables, bank, corner="tt_27"):
    """A NAND per bit, sized to its switches: both banks' slices of that bit."""
    found = []
    for bit in range(bank.bits):
        load = 2 * bank.slices(bit) * gate_cap(tables, "nmos", corner, bank.switch)
        n = tech.snap(min(max(0.5, load / 8e-15), 4.0))
        found.append(inverter(n, tech.snap(max(0.5, n / 2))))
    return found


# SWITCHES
def switch_width(tables, corner, resistance, vgs):
    lin = tables.lookup("nmos", corner, L_SHORT, "id_lin_ua_per_um", vgs=vgs) * 1e-6
    return tech.snap(max(0.5, 0.05 / lin / resistance))


def switches(tables, corner="ss_85"):
    """Switch widths at the slowest corner: D reset within 0.2 ns per 100 fF, the sampling
    switch settling the load in 0.1 ns with OUT near 0.4 V, and the output reset with a time
    constant of 3.5 ns / ln(4000), the RC decay of the load from 0.4 V to 0.1 mV while RST is
    high."""
    load = 1.1 * 200e-15
    return {"w_reset_d": max(1.0, switch_width(tables, corner, 0.2e-9 / 100e-15, model.VDD)),
            "w_sample": switch_width(tables, corner, 0.1e-9 / load, model.VDD - 0.4),
            "w_reset_out": max(1.0, switch_width(tables, corner, 3.5e-9 / math.log(4000) / load, model.VDD))}


# DESIGN
class Design:
    """The sized block: core, switches, clocks and bank, with what the model needs to simulate it."""

    def __init__(self, tables, sizes, bank, fixed=0.0, layout=None):
        self.tables, self.sizes, self.bank, self.fixed = tables, sizes, bank, fixed
        self.layout = layout or model.Layout()
        # Buffers and gates are sized for their gate loads. Sized for the routing as well, with the
        # core sized for it too, the clka buffer's first stage grew to 10 um and the block took 0.1
        # to 0.3 pJ more for 0.26 ns less at SS, and the energy row is the one that fails.
        self.gates = bank_gates(tables, bank)
        ck, ckb = clock_loads(tables, sizes, self.gates)
        self.buffers = {
            "clka": chain(tables, ck, ckb),
            "smp": chain(tables, 2 * gate_cap(tables, "nmos", "tt_27", sizes.w_sample)),
            "rst": chain(tables, 2 * gate_cap(tables, "nmos", "tt_27", sizes.w_reset_out)),
        }
        self.ck_load = ck + self.layout.wire("CK")
        self.ckb_load = ckb + self.layout.wire("CKB")
        self.switch_junction = bank.switch * (tables.lookup("nmos", "tt_27", L_SHORT, "cdb_ff_per_um", vgs=0.25)
                                              + tables.lookup("nmos", "tt_27", L_SHORT, "cgd_ff_per_um", vgs=0.25))

    def prelayout(self):
        """The same devices without the block's routing, as the pre-layout netlist draws them."""
        other = copy.copy(self)
        other.layout = replace(self.layout, routing={})
        other.ck_load = self.ck_load - self.layout.wire("CK")
        other.ckb_load = self.ckb_load - self.layout.wire("CKB")
        return other

    def core(self, corner):
        delay, fall = start_delay(self.tables, self.buffers["clka"], self.ck_load, self.ckb_load, corner.name)
        return Core(self.tables, self.sizes, corner, start_delay=delay, fall=fall, source=SOURCE, layout=self.layout)

    def codes(self, corner, extracted):
        return bank_codes(self.bank, corner, extracted, self.switch_junction) + self.fixed

    def scaled(self, first=1.0, third=1.0):
        """The design with the P1 branch and the P3 branch scaled."""
        s = self.sizes
        w1, f1 = pair_width(s.w1 * first)
        w3, f3 = pair_width(s.w3 * third, below=f1)
        w2 = grid_width(s.w2 * third)
        sizes = replace(s, w1=w1, f1=f1, w3=w3, f3=f3, w2=w2, f2=fingers(w2),
                        wh1=tech.snap(s.wh1 * first), wh3=tech.snap(s.wh3 * third))
        return Design(self.tables, sizes, self.bank, self.fixed, self.layout)


def gains(core, cds, vcm=VCM, **options):
    """Gain at each bank capacitance, from one batch of +12.5 and -12.5 mV cases."""
    cases = []
    for cd in cds:
        cases += [Case(vcm + VIN / 2, vcm - VIN / 2, cd, **options), Case(vcm - VIN / 2, vcm + VIN / 2, cd, **options)]
    batch = core.simulate(cases, stop=SAMPLE_AT)
    vd = batch.outp - batch.outn
    return (vd[0::2] - vd[1::2]) / (2 * VIN)


def needed_cd(core, guess, **options):
    """Bank capacitance that gives gain 4.0, from gains over +-30 % of `guess`."""
    cds = guess * np.linspace(0.7, 1.3, 5)
    values = gains(core, cds, **options)
    if not (values[0] < GAIN < values[-1]):
        cds = guess * np.linspace(0.4, 2.0, 9)
        values = gains(core, cds, **options)
        if not (values[0] < GAIN < values[-1]):
            raise SizingError(f"gain 4.0 lies outside {values[0]:.2f} to {values[-1]:.2f} at {core.corner.name}")
    return float(np.interp(GAIN, values, cds))


def pick(codes, cd):
    """The code whose capacitance is nearest `cd`; capacitance falls as the code rises."""
    return int(np.argmin(np.abs(codes - cd)))


def amplification_time(core, cd):
    batch = core.simulate([Case(VCM + VIN / 2, VCM - VIN / 2, cd)], stop=WINDOW, waves=True)
    return model.settle_time(batch)


def refine(design, guess):
    """Scale the P3 branch until the model meets the time target at ss_27 with the gain at
    4.0, then return the design and the bank capacitance it needs at tt_27 and ss_27."""
    for _ in range(4):
        ss = design.core(model.CORNER["ss_27"])
        cd = needed_cd(ss, guess)
        elapsed = amplification_time(ss, cd)
        ratio = elapsed / T_AMP_SS
        guess = cd
        if abs(ratio - 1) < 0.03:
            return design, cd
        design = design.scaled(third=ratio ** 1.2)
    return design, cd


def need_at(design, corner):
    codes = windows(design, corner)
    return needed_cd(design.core(corner), float(np.mean(codes["extracted"]))), codes


def needs(design, jobs=JOBS):
    """Capacitance added to D that gives 4.0 at every corner, with the window of each bank."""
    with concurrent.futures.ProcessPoolExecutor(jobs) as pool:
        futures = {corner.name: pool.submit(need_at, design, corner) for corner in model.CORNERS}
        return {name: future.result() for name, future in futures.items()}


def margins(found, scale=1.0):
    """Worst distance, in steps of the bank, of any corner's guard band from the end of its window."""
    worst = {}
    for mode in ("schematic", "extracted"):
        least = math.inf
        for cd, windows in found.values():
            codes = windows[mode]
            step = (codes[0] - codes[-1]) / (len(codes) - 1)
            high, low = cd * scale * (1 + GUARD_HIGH), cd * scale * (1 - GUARD_LOW)
            least = min(least, (codes[0] - high) / step, (low - codes[-1]) / step)
        worst[mode] = least
    return worst


def centre(found):
    """The P1 scale that centres every need, with its guard band, in the extracted window."""
    scales = np.linspace(0.6, 1.6, 201)
    return max((margins(found, scale)["extracted"], scale) for scale in scales)[1]


def windows(design, corner):
    return {mode: design.codes(corner, extracted) for mode, extracted in (("schematic", False), ("extracted", True))}


def rescaled(design, found, scale):
    """The design with its P1 branch scaled, and the needs, which scale with the D current, without a
    new run."""
    design = design.scaled(first=scale)
    return design, {name: (cd * scale, windows(design, model.CORNER[name])) for name, (cd, _) in found.items()}


def step_share(design, found, mode="extracted"):
    """Largest mean bank step as a share of all of D's capacitance, over the corners."""
    devices = design.core(model.CORNER["tt_27"]).c_d_devices
    return max((c[mode][0] - c[mode][-1]) / 127 / (cd + devices) for cd, c in found.values())


def size(tables, log=print, layout=None):
    """The whole hand sizing: bank unit, core, clocks and switches, with the layout parasitics
    of `layout`, whose pair wiring scales with the widths tried."""
    for unit in UNITS:
        bank = capbank.CapBank(unit=unit, **BANK)
        codes = bank_codes(bank, model.CORNER["tt_27"], True, 0.3)
        target = float(codes[64])
        w1, w3, w2 = first_sizes(tables, target)
        sizes = replace(sizes_for(tables, w1, w3, w2, target * 0.8 / (0.6 * T_AMP_SS)), **switches(tables))
        design, _ = refine(Design(tables, sizes, bank, layout=layout), target)
        found = needs(design)
        design, found = rescaled(design, found, centre(found))

        # A fixed MIM on D where the bank's step is too coarse a share of CD. It lifts both
        # windows, and P1 grows so that the needs follow them.
        share = step_share(design, found)
        if share > STEP_OF_CD:
            low = min(cd for cd, _ in found.values()) + design.core(model.CORNER["tt_27"]).c_d_devices
            design.fixed = low * (share / STEP_OF_CD - 1) * 1.15
            found = {name: (cd, windows(design, model.CORNER[name])) for name, (cd, _) in found.items()}
            design, found = rescaled(design, found, centre(found))
        found = needs(design)
        share = step_share(design, found)
        worst = margins(found)
        log(f"unit {unit:g} um: P1 {design.sizes.w1:g} um, P3 {design.sizes.w3:g} um, P2 {design.sizes.w2:g} um, "
            f"H1 {design.sizes.wh1:g} um, H3 {design.sizes.wh3:g} um, fixed {design.fixed * 1e15:.1f} fF, "
            f"need at tt_27 {found['tt_27'][0] * 1e15:.1f} fF, margins {worst['extracted']:.1f} steps extracted, "
            f"{worst['schematic']:.1f} on the schematic, step {100 * share:.2f} % of CD")
        if worst["extracted"] >= 0 and worst["schematic"] >= 0 and share <= STEP_OF_CD:
            return design, found
    raise SizingError("no bank unit meets the step and window targets")


def settle(design, found, table):
    """Keep each pair at the cell that the coupling table was read from where the sizing lands
    one finger step from it, and find the needs again.

    The wiring scales with the width tried, so two neighbouring cells can each size the other
    and the extraction and the sizing would take turns between them."""
    s = design.sizes
    changes = {}
    for pair, width, count in (("p1", "w1", "f1"), ("p3", "w3", "f3")):
        cell = cells.from_name(table[pair]["cell"])
        drawn = tech.snap(cell.w * 2 * cell.fingers)
        if 2 * cell.fingers == getattr(s, count) and 0 < abs(drawn - getattr(s, width)) <= PAIR_STEP * getattr(s, count) + 1e-9:
            changes[width] = drawn
    if not changes:
        return design, found
    design = Design(design.tables, replace(s, **changes), design.bank, design.fixed, design.layout)
    return design, needs(design)


# PARAMETER SET
def device(width, length):
    return switch_device(width, 1.5 * FINGER) | {"l": length}


def fixed_cap(farads):
    """A square cap_cmim of about `farads` at typical, or None below the smallest MIM."""
    if farads < unit_cap(capbank.UNIT_MIN, capbank.UNIT_MIN, 1.0) * 1e-15:
        return None
    side = tech.snap(math.sqrt(farads * 1e15 / capbank.AREA_F))
    return {"w": side, "l": side}


def parameters(design, predictions=None):
    s = design.sizes
    found = {
        "p1": {"w": s.w1, "l": s.l1, "ng": s.f1},
        "h1": device(s.wh1, s.lh),
        "p3": {"w": s.w3, "l": s.l3, "ng": s.f3},
        "h3": device(s.wh3, s.lh),
        "p2": {"w": s.w2, "l": s.l2, "ng": s.f2},
        "reset_d": device(s.w_reset_d, s.l_switch),
        "sample": device(s.w_sample, s.l_switch),
        "reset_out": device(s.w_reset_out, s.l_switch),
        "buffers": design.buffers,
        "gates": design.gates,
        "bank": asdict(design.bank),
    }
    cap = fixed_cap(design.fixed + sheet(design.bank.unit) * 1e-15)
    if cap:
        found["fixed_cap"] = cap
    if predictions:
        found["predicted_code"] = {name: value["code"] for name, value in predictions.items()}
        found["predicted_code_extracted"] = {name: value["code_extracted"] for name, value in predictions.items()}
    return found


# PREDICTIONS
def clock_energy(design, code, corner="tt_27"):
    """Energy from VDD per period for the clock, sample and reset nets and the bank gates in `code`,
    wiring included."""
    tables, s = design.tables, design.sizes
    inverter_in = lambda stage: (gate_cap(tables, "nmos", corner, stage["n"]["w"])
                                 + gate_cap(tables, "pmos", corner, stage["p"]["w"]))
    wire = design.layout.wire
    total = design.ck_load + design.ckb_load + inverter_in(design.buffers["clka"][1])
    total += 2 * gate_cap(tables, "nmos", corner, s.w_sample) + inverter_in(design.buffers["smp"][1])
    total += 2 * gate_cap(tables, "nmos", corner, s.w_reset_out) + inverter_in(design.buffers["rst"][1])
    total += wire("SM") + wire("SMB") + wire("RS") + wire("RSB")
    for bit in range(design.bank.bits):
        if (code >> bit) & 1:
            total += 2 * design.bank.slices(bit) * gate_cap(tables, "nmos", corner, design.bank.switch)
            total += wire(f"SW{bit}")
    return total * model.VDD ** 2


def length_sensitivity(tables, corner, length, vgs):
    """Relative change of drain current per um of gate length, from the table's neighbour lengths."""
    lengths = gmid.LENGTHS
    index = lengths.index(length)
    other = lengths[index + 1] if index + 1 < len(lengths) else lengths[index - 1]
    here = tables.lookup("pmos", corner, length, "id_ua_per_um", vgs=vgs)
    there = tables.lookup("pmos", corner, other, "id_ua_per_um", vgs=vgs)
    return math.log(there / here) / (other - length)


def offset_sigma(design, corner, cd, gain):
    """Input offset sigma from the threshold, current factor and length spread of P1, P3 and P2."""
    core = design.core(corner)
    s = design.sizes
    shifts = {"p1": (s.w1, s.l1), "p3": (s.w3, s.l3), "p2": (s.w2, s.l2)}
    cases = [Case(VCM, VCM, cd)]
    for name in shifts:
        cases.append(Case(VCM, VCM, cd, vt={name: (1e-3, 0.0)}))
        cases.append(Case(VCM, VCM, cd, factor={name: (0.01, 0.0)}))
    batch = core.simulate(cases, stop=SAMPLE_AT)
    vd = batch.outp - batch.outn
    variance = 0.0
    terms = {}
    for index, (name, (width, length)) in enumerate(shifts.items()):
        per_vt = (vd[1 + 2 * index] - vd[0]) / gain / 1e-3            # V of input per V of threshold
        per_factor = (vd[2 + 2 * index] - vd[0]) / gain / 0.01        # V of input per unit of current
        area = width * length
        vgs = {"p1": 0.55, "p3": 0.6, "p2": 0.6}[name]
        sigma_length = abs(length_sensitivity(design.tables, corner.name, length, vgs)) * LENGTH_SIGMA
        term = ((per_vt * PMOS_VT / math.sqrt(area)) ** 2 + (per_factor * PMOS_FACTOR / math.sqrt(area)) ** 2
                + (per_factor * sigma_length) ** 2)
        terms[name] = math.sqrt(2 * term)          # both sides
        variance += 2 * term
    return math.sqrt(variance), terms


def predict_corner(design, corner, need):
    """Every figure the sizing predicts at one corner: on the pre-layout netlist at the code it
    predicts for it, and on the extracted block, whose routing the design carries, at the code
    it predicts for the extracted bank."""
    codes = windows(design, corner)
    extracted = design.core(corner)
    code_extracted = pick(codes["extracted"], need)
    cd_extracted = codes["extracted"][code_extracted]

    # PRE-LAYOUT NETLIST
    prelayout = design.prelayout()
    core = prelayout.core(corner)
    code = pick(codes["schematic"], needed_cd(core, need))
    cd = codes["schematic"][code]
    points = np.linspace(-VIN, VIN, 5)
    cases = [Case(VCM + v / 2, VCM - v / 2, cd) for v in points]
    cases += [Case(VCM + step, VCM + step, cd) for step in (-CM_STEP, CM_STEP)]
    cases += [Case(VCM + step, VCM + step, codes["schematic"][0], p3_scale=0.25) for step in (-CM_STEP, 0.0, CM_STEP)]
    cases += [Case(VCM + VIN / 2, VCM - VIN / 2, codes["schematic"][0], p3_scale=0.25),
              Case(VCM - VIN / 2, VCM + VIN / 2, codes["schematic"][0], p3_scale=0.25)]
    batch = core.simulate(cases, stop=5e-9, waves=True)
    at = int(round(SAMPLE_AT / model.STEP))
    outp, outn = batch.waves[at, :, 4], batch.waves[at, :, 5]
    vd, vc = outp - outn, (outp + outn) / 2
    gain = (vd[4] - vd[0]) / (2 * VIN)
    fit = np.polyfit(points, vd[:5], 1)
    inl = float(np.max(np.abs(vd[:5] - np.polyval(fit, points))))
    vocm = vc[2]
    shift = max(abs(vc[5] - vocm), abs(vc[6] - vocm))
    faulted_gain = (vd[10] - vd[11]) / (2 * VIN)
    faulted_shift = max(abs(vc[7] - vc[8]), abs(vc[9] - vc[8]))
    energy = float(np.max(batch.charge[:5])) * model.VDD + clock_energy(prelayout, code)

    # EXTRACTED BLOCK
    cases = [Case(VCM + v / 2, VCM - v / 2, cd_extracted) for v in (-VIN, 0.0, VIN)]
    batch = extracted.simulate(cases, stop=5e-9, waves=True)
    vd_extracted = batch.waves[at, :, 4] - batch.waves[at, :, 5]
    gain_extracted = (vd_extracted[2] - vd_extracted[0]) / (2 * VIN)
    energy_extracted = float(np.max(batch.charge)) * model.VDD + clock_energy(design, code_extracted)

    # The extracted bank's gain error at the code calibration picks: the nearer of the two
    # codes around the need, through the model's sensitivity of gain to D.
    ext = codes["extracted"]
    around = [c for c in (code_extracted - 1, code_extracted, code_extracted + 1) if 0 <= c < len(ext)]
    sensitivity = (gains(extracted, [need * 1.02])[0] - GAIN) / 0.02 / GAIN
    error = min(abs(sensitivity * (ext[c] - need) / need) for c in around) * 100
    found = {"code": code, "code_extracted": code_extracted, "need_ff": need * 1e15, "gain": gain,
             "vocm_mv": vocm * 1e3, "inl_mv": inl * 1e3, "cm_shift_mv": shift * 1e3,
             "cm_shift_quarter_p3_mv": faulted_shift * 1e3, "gain_quarter_p3": faulted_gain,
             "energy_pj": energy * 1e12, "gain_error_extracted_pct": error,
             "gain_extracted": gain_extracted, "energy_extracted_pj": energy_extracted * 1e12}
    if corner.process == "ss":
        timing = core.simulate([Case(VCM + VIN / 2, VCM - VIN / 2, cd)], stop=WINDOW, waves=True)
        found["t_amp_ns"] = model.settle_time(timing) * 1e9
        timing = extracted.simulate([Case(VCM + VIN / 2, VCM - VIN / 2, cd_extracted)], stop=WINDOW, waves=True)
        found["t_amp_extracted_ns"] = model.settle_time(timing) * 1e9
    if corner.name in ("tt_0", "tt_27", "ff_85", "ss_85"):
        sigma, terms = offset_sigma(design, corner, cd_extracted, gain_extracted)
        found["offset_sigma_mv"] = sigma * 1e3
        found["offset_terms_mv"] = {name: value * 1e3 for name, value in terms.items()}
    return found


def predict(design, found, jobs=JOBS):
    with concurrent.futures.ProcessPoolExecutor(jobs) as pool:
        futures = {corner.name: pool.submit(predict_corner, design, corner, found[corner.name][0])
                   for corner in model.CORNERS}
        return {name: future.result() for name, future in futures.items()}


# REPORT
ROWS = [
    ("code", "code for the schematic", "{:d}"),
    ("code_extracted", "code for the extracted bank", "{:d}"),
    ("need_ff", "capacitance added to D for 4.0 (fF)", "{:.1f}"),
    ("gain", "gain at the code", "{:.3f}"),
    ("gain_error_extracted_pct", "gain error of the extracted bank (%)", "{:.3f}"),
    ("vocm_mv", "output common mode (mV)", "{:.0f}"),
    ("inl_mv", "deviation from the line, 5 inputs (mV)", "{:.3f}"),
    ("cm_shift_mv", "common-mode shift (mV)", "{:.2f}"),
    ("cm_shift_quarter_p3_mv", "common-mode shift, P3 at a quarter, code 0 (mV)", "{:.2f}"),
    ("gain_quarter_p3", "gain, P3 at a quarter, code 0", "{:.2f}"),
    ("t_amp_ns", "amplification time (ns)", "{:.2f}"),
    ("energy_pj", "energy per period (pJ)", "{:.3f}"),
    ("gain_extracted", "extracted block: gain at its code", "{:.3f}"),
    ("t_amp_extracted_ns", "extracted block: amplification time (ns)", "{:.2f}"),
    ("energy_extracted_pj", "extracted block: energy per period (pJ)", "{:.3f}"),
    ("offset_sigma_mv", "extracted block: offset sigma (mV)", "{:.2f}"),
]


WIRING_ROWS = [
    ("drains", "drain to drain"),
    ("tail", "drain to tail"),
    ("gate", "drain to its own gate"),
    ("gate_other", "drain to the other gate"),
    ("ground", "drain to substrate"),
    ("gate_tail", "gate to tail"),
    ("tail_ground", "tail to substrate"),
]


def wiring_report(table):
    wiring = {pair: coupling.wiring(table[pair]) for pair in coupling.PAIRS}
    lines = ["The model carries the extracted wiring of the two pair cells, each figure the larger of the two sides,",
             "and the coupling of each D into its own side's Y and OUT. The coupling table",
             f"({coupling.TABLE.name}, written by {coupling.COMMAND}) gives them.", "",
             f"| figure (fF) | P1 on D, {table['p1']['cell']} | P3 on X, {table['p3']['cell']} |",
             "| --- | --- | --- |"]
    for field, label in WIRING_ROWS:
        lines.append(f"| {label} | {getattr(wiring['p1'], field) * 1e15:.2f} | {getattr(wiring['p3'], field) * 1e15:.2f} |")
    lines += [f"| drain junction over the schematic device's, as the kit simulates both | {wiring['p1'].junction:.2f} "
              f"| {wiring['p3'].junction:.2f} |", ""]
    for figure, label in (("d_y", "D to Y"), ("d_out", "D to OUT")):
        entry = table["block"][figure]
        source = ("an allowance until the block is extracted" if entry["from"] == "allowance"
                  else f"from `{entry['from']}`")
        lines.append(f"- {label}: {entry['ff']:g} fF on each side, {source}.")
    routing = {**coupling.SIDED, **coupling.SHARED_NETS, **coupling.SWITCHED}
    sources = {table["block"][figure]["from"] for figure in routing}
    lines += ["", "The block's routing beyond its pair and bank cells, which the extracted figures below carry "
              f"({', '.join(sorted(sources))}), in fF:", "",
              "| " + " | ".join(routing.values()) + " |", "|" + " --- |" * len(routing),
              "| " + " | ".join(f"{table['block'][figure]['ff']:.1f}" for figure in routing) + " |"]
    return lines


def report(design, predictions, table=None):
    s = design.sizes
    lines = [
        f"<!-- Written by {COMMAND}. Regenerate it, do not edit it. -->",
        "",
        "# Residue amplifier sizing",
        "",
        "The gm/ID tables and the table-based model of the core gave these sizes and figures.",
        "The figures are the model's, not a simulation's. The model carries the layout parasitics listed below.",
        "The first rows are at the code the model predicts for the pre-layout netlist, where a cap_cmim on",
        "each D node stands in for the sheet capacitance of the extracted bank, with the pair cells' wiring",
        "and without the block's routing. The rows marked extracted block carry the routing and the",
        "extracted bank at the code predicted for it. The offset sigma is the extracted block's.",
        "",
        "| device | w (um) | l (um) | fingers |",
        "| --- | --- | --- | --- |",
    ]
    drawn = parameters(design)
    for name, key in (("P1", "p1"), ("P3", "p3"), ("P2", "p2"), ("P1 header", "h1"), ("P3 header", "h3"),
                      ("D reset", "reset_d"), ("sampling switch", "sample"), ("output reset", "reset_out")):
        entry = drawn[key]
        lines.append(f"| {name} | {entry['w']:g} | {entry['l']:g} | {entry['ng']} |")
    cap = fixed_cap(design.fixed + sheet(design.bank.unit) * 1e-15)
    lines += ["", f"Bank: {design.bank.name}. Fixed MIM on each D: "
              + (f"{cap['w']:g} um square." if cap else "none."), ""]
    if table:
        lines += wiring_report(table) + [""]
    lines += ["| figure | " + " | ".join(predictions) + " |",
              "| --- |" + " --- |" * len(predictions)]
    for key, label, form in ROWS:
        cells = [form.format(value[key]) if key in value else "" for value in predictions.values()]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def plain(value):
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (np.floating, float)):
        return round(float(value), 6)
    if isinstance(value, np.integer):
        return int(value)
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Size the residue amplifier from the gm/ID tables.")
    parser.add_argument("--parameters", type=pathlib.Path, default=schematic.PARAMETERS)
    parser.add_argument("--report", type=pathlib.Path, default=REPORT)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--coupling", type=pathlib.Path, default=coupling.TABLE,
                        help="extracted coupling of the pair cells (default: the committed table)")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        table = coupling.load(arguments.coupling)
        tables = gmid.load()

        # The devices are sized without the block's routing. Sized with it for the same time at
        # ss_27, P1 grew to 16.8 um and P3 to 9.6 um, and the energy, the row that fails on the
        # extracted block, would grow with them. The routing is added for the codes and figures
        # that the sizing predicts for the extracted block.
        routed = coupling.layout(table)
        design, found = size(tables, layout=replace(routed, routing={}))
        design, found = settle(design, found, table)

        # The table holds only for the cells it was extracted from, so new sizes need a new extraction
        coupling.require(table, design.sizes)
        design = Design(design.tables, design.sizes, design.bank, design.fixed, routed)
        found = needs(design)
        predictions = {name: plain(value) for name, value in predict(design, found, arguments.jobs).items()}
    except (SizingError, model.ModelError, ValueError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - started
    found_parameters = parameters(design, predictions)
    found_parameters["predictions"] = predictions
    schematic.check(found_parameters)
    text = json.dumps({"note": f"Written by {COMMAND}. Regenerate it, do not edit it.", **found_parameters}, indent=1)
    arguments.parameters.write_text(text + "\n")
    arguments.report.write_text(report(design, predictions, table))
    print(f"wrote {arguments.parameters} and {arguments.report} in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
