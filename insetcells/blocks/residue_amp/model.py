import math
from dataclasses import dataclass, field, replace

import numpy as np

from insetcells.blocks.residue_amp import gmid

VDD = 1.2
STEP = 2e-12            # integration step, s
SIDES = 2


class ModelError(ValueError):
    pass


KNOTS = np.array([0.0, 0.05, 0.2, 0.6, 1.2])     # |Vds| of the table's currents, and one beyond
GRID = 0.005
TABLE_WIDTH = 2.0        # um, the finger of the gm/ID bench
QUIET = 2e-9            # a settled output stays within its tolerance this long before the window ends


class Device:
    """Drain current of one kit device from the gm/ID table, at any |Vgs| and |Vds|.

    At each |Vgs| the table gives the current at |Vds| of 0.05, 0.2 and 0.6 V and its gds/ID at
    0.6 V. A monotone cubic through those points and the origin gives every other |Vds|. Below
    the table's lowest |Vgs| the current falls with the gm/ID of that row, so a device near
    cut-off still leaks.
    """

    def __init__(self, tables, kind, corner, w, l):
        curve = tables.curve(kind, corner, l)
        self.kind, self.corner, self.w, self.l = kind, corner, w, l
        self.vgs = np.array(curve["vgs"])
        self.density = np.array(curve["id_ua_per_um"]) * 1e-6
        self.middle = np.array(curve["id_mid_ua_per_um"]) / np.array(curve["id_ua_per_um"])
        self.linear = np.array(curve["id_lin_ua_per_um"]) / np.array(curve["id_ua_per_um"])
        self.gm_id = np.array(curve["gm_id"])
        self.gds_id = np.array(curve["gds_id"])
        self.cgg = np.array(curve["cgg_ff_per_um"]) * 1e-15
        self.cgs = np.array(curve["cgs_ff_per_um"]) * 1e-15
        self.cgd = np.array(curve["cgd_ff_per_um"]) * 1e-15
        self.cdb = curve["cdb_ff_per_um"][0] * 1e-15
        self.vth = np.array(curve["vth"])

    def drain_junction(self, fingers):
        """Drain junction in F with the diffusion that the kit computes for `fingers` when ad
        and pd are left at 0. The table's single finger of 2 um has 0.68 um2 and 4.68 um, and
        its junction is split evenly between area and perimeter."""
        w, z1, z2 = self.w / fingers, 0.34, 0.38
        if fingers % 2:
            area = w * (z1 + (fingers - 1) / 2 * z2)
            perimeter = 2 * (w * ((fingers - 1) / 2 + 1) + z1 + (fingers - 1) / 2 * z2)
        else:
            area = w * z2 / 2 * fingers
            perimeter = (w + z2) * fingers
        return self.cdb * TABLE_WIDTH * (area / (TABLE_WIDTH * z1) + perimeter / (2 * (TABLE_WIDTH + z1))) / 2

    def saturation(self, vgs):
        """Current at |Vds| 0.6 V."""
        vgs = np.asarray(vgs, dtype=float)
        inside = np.exp(np.interp(vgs, self.vgs, np.log(self.density)))
        below = self.density[0] * np.exp(np.minimum(vgs - self.vgs[0], 0.0) * self.gm_id[0])
        return self.w * np.where(vgs < self.vgs[0], below, inside)

    def shape(self, vgs, vds):
        """Current at |Vds| over the current at 0.6 V."""
        vgs = np.clip(np.atleast_1d(np.asarray(vgs, dtype=float)), self.vgs[0], self.vgs[-1])
        vds = np.clip(np.broadcast_to(np.asarray(vds, dtype=float), vgs.shape), 0.0, KNOTS[-1])
        values = np.stack([np.zeros_like(vgs), np.interp(vgs, self.vgs, self.linear),
                           np.interp(vgs, self.vgs, self.middle), np.ones_like(vgs),
                           1 + np.interp(vgs, self.vgs, self.gds_id) * (KNOTS[-1] - KNOTS[-2])])
        return monotone_cubic(KNOTS, values, vds)

    def exact(self, vgs, vds):
        """Drain current in A for |Vgs| and |Vds| in V, zero for a reversed device."""
        shape = np.broadcast(np.asarray(vgs), np.asarray(vds)).shape
        vgs = np.broadcast_to(np.asarray(vgs, dtype=float), shape).ravel()
        result = self.saturation(vgs) * self.shape(vgs, np.broadcast_to(np.asarray(vds, dtype=float), shape).ravel())
        return result.reshape(shape) if shape else float(result[0])

    def current(self, vgs, vds):
        """`exact` read from a 5 mV grid, which the integration calls thousands of times."""
        if not hasattr(self, "_grid"):
            gates = np.arange(-0.3, 1.5 + 1e-9, GRID)
            drains = np.arange(0.0, KNOTS[-1] + 1e-9, GRID)
            self._grid = np.log(self.exact(gates[:, None], drains[None, :]) + 1e-30)
        vgs = np.asarray(vgs, dtype=float)
        vds = np.clip(np.asarray(vds, dtype=float), 0.0, KNOTS[-1])
        u = np.clip((vgs + 0.3) / GRID, 0, self._grid.shape[0] - 1.000001)
        v = np.clip(vds / GRID, 0, self._grid.shape[1] - 1.000001)
        i, j = u.astype(int), v.astype(int)
        a, b = u - i, v - j
        g = self._grid
        value = ((1 - a) * (1 - b) * g[i, j] + a * (1 - b) * g[i + 1, j]
                 + (1 - a) * b * g[i, j + 1] + a * b * g[i + 1, j + 1])
        result = np.exp(value) * (vds > 0)
        return result if np.ndim(result) else float(result)

    def through(self, gate, high, low):
        """PMOS current from terminal `high` to terminal `low`, negative when it flows back."""
        gate, high, low = (np.asarray(value, dtype=float) for value in (gate, high, low))
        forward = high >= low
        source, drain = np.where(forward, high, low), np.where(forward, low, high)
        flow = self.current(source - gate, source - drain)
        return np.where(forward, flow, -flow)

    def vgs_for(self, current):
        """|Vgs| at which the device carries `current` A at 0.6 V."""
        density = current / self.w
        if not self.density[0] <= density <= self.density[-1]:
            raise ModelError(f"{current * 1e6:.3g} uA in {self.kind} w={self.w:g} l={self.l:g} at {self.corner}"
                             f" lies outside the table")
        return float(np.interp(density, self.density, self.vgs))

    def at(self, column, vgs):
        return float(np.interp(vgs, self.vgs, getattr(self, column)))


def monotone_cubic(knots, values, points):
    """Fritsch-Carlson interpolation of each column of `values` at the matching point."""
    steps = np.diff(knots)[:, None]
    slopes = np.diff(values, axis=0) / steps
    tangents = np.zeros_like(values)
    tangents[0], tangents[-1] = slopes[0], slopes[-1]
    for k in range(1, len(knots) - 1):
        left, right = slopes[k - 1], slopes[k]
        w1, w2 = 2 * steps[k] + steps[k - 1], steps[k] + 2 * steps[k - 1]
        same = left * right > 0
        safe = lambda a: np.where(same, a, 1.0)
        tangents[k] = np.where(same, (w1 + w2) / (w1 / safe(left) + w2 / safe(right)), 0.0)
    index = np.clip(np.searchsorted(knots, points, side="right") - 1, 0, len(knots) - 2)
    columns = np.arange(values.shape[1])
    h = (knots[index + 1] - knots[index])
    t = (points - knots[index]) / h
    y0, y1 = values[index, columns], values[index + 1, columns]
    m0, m1 = tangents[index, columns] * h, tangents[index + 1, columns] * h
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * y0 + (t ** 3 - 2 * t ** 2 + t) * m0
            + (-2 * t ** 3 + 3 * t ** 2) * y1 + (t ** 3 - t ** 2) * m1)


@dataclass
class Sizes:
    """Widths and lengths in um that the model needs, and the capacitances it adds in F."""

    w1: float
    l1: float
    w3: float
    l3: float
    w2: float
    l2: float
    wh1: float
    wh3: float
    lh: float = 0.13
    f1: int = 1             # fingers of P1, P3 and P2
    f3: int = 1
    f2: int = 1
    w_reset_d: float = 1.0
    w_sample: float = 2.0
    w_reset_out: float = 1.0
    w_fine_reset: float = 1.0      # the fine SAR's own reset switch in the benches
    l_switch: float = 0.13
    load_area_f: float = 198.375e-15   # 11.5 um square cap_cmim, area part at typical
    load_perimeter_f: float = 1.84e-15


@dataclass
class Corner:
    name: str
    process: str
    temp: float
    cap_scale: float        # area term of cap_cmim: 0.9 bcs, 1.0 typ, 1.1 wcs


CORNERS = [Corner(f"{process}_{temp}", process, temp, {"tt": 1.0, "ff": 0.9, "ss": 1.1}[process])
           for process in ("tt", "ff", "ss") for temp in (0, 27, 85)]
CORNER = {corner.name: corner for corner in CORNERS}


@dataclass
class Case:
    """One amplification: the inputs, the bank's capacitance on D and any device shifts.

    `vt` and `factor` map p1, p3 and p2 to the shifts of their P and N side devices, in V of
    threshold and as a fraction of current.
    """

    inp: float
    inn: float
    cd: float
    vt: dict = field(default_factory=dict)
    factor: dict = field(default_factory=dict)
    p3_scale: float = 1.0


@dataclass
class Batch:
    time: np.ndarray
    outp: np.ndarray        # at the end of the window, one value per case
    outn: np.ndarray
    charge: np.ndarray      # from VDD through both headers over the window, C
    waves: np.ndarray = None    # time x case x (DP, DN, XP, XN, OUTP, OUTN, T1, T3, INP, INN)


class Core:
    """Both halves of the amplifier core with their tails, at one corner, for a batch of cases."""

    def __init__(self, tables, sizes, corner, start_delay=0.0, fall=0.0, source=500e-15):
        self.sizes, self.corner = sizes, corner
        self.start_delay, self.fall = start_delay, fall      # 50 % point and full swing of CK
        name = corner.name
        s = sizes
        self.p1 = Device(tables, "pmos", name, s.w1, s.l1)
        self.p3 = Device(tables, "pmos", name, s.w3, s.l3)
        self.p2 = Device(tables, "pmos", name, s.w2, s.l2)
        self.h1 = Device(tables, "pmos", name, s.wh1, s.lh)
        self.h3 = Device(tables, "pmos", name, s.wh3, s.lh)
        self.sample = Device(tables, "nmos", name, s.w_sample, s.l_switch)
        reset = Device(tables, "nmos", name, s.w_reset_d, s.l_switch)
        quiet = 0.45

        # NODE CAPACITANCES
        # P2's gate capacitance, but for its drain overlap, couples D and X, which rise
        # together while P2 conducts, so it is a coupling capacitor and not a load on either
        # node. P2's drain junction lies in the well that X biases, so it loads X and not OUT.
        self.c_d_devices = (self.p1.drain_junction(s.f1) + s.w1 * self.p1.at("cgd", quiet)
                            + s.w2 * self.p2.at("cgd", quiet) + reset.drain_junction(1))
        self.c_x = self.p3.drain_junction(s.f3) + self.p2.drain_junction(s.f2)
        self.c_dx = s.w2 * (self.p2.at("cgg", quiet) - self.p2.at("cgd", quiet))

        # P3's gate to drain capacitance grows from its saturated value to half the gate as P3
        # enters triode near cut-off, which is where X stores most of its charge.
        self.gd3_saturated = s.w3 * self.p3.at("cgd", quiet)
        self.gd3_triode = s.w3 * self.p3.at("cgg", quiet) / 2
        self.load = corner.cap_scale * s.load_area_f + s.load_perimeter_f
        self.c_out = self.load + (s.w_sample + s.w_reset_out + s.w_fine_reset) * self.sample.cdb

        # P2's gate to drain overlap keeps coupling D into OUT after P2 is off, so the output
        # settles only when both D nodes have reached VDD.
        self.c_do = s.w2 * self.p2.at("cgd", self.p2.vgs[0])
        self.c_t1 = 2 * s.w1 * self.p1.at("cgs", quiet) + s.wh1 * self.h1.cdb
        self.c_t3 = 2 * s.w3 * self.p3.at("cgs", quiet) + s.wh3 * self.h3.cdb

        # The falling RST couples the overlap of both output reset switches onto OUT, a few mV
        # below VSS. Its channel charge leaves through VSS, because the edge is slow.
        width = s.w_reset_out + s.w_fine_reset
        self.out_start = -width * self.sample.at("cgd", self.sample.vgs[0]) * VDD / self.c_out

        # INPUT COUPLING. The gate capacitances are taken midway between the subthreshold bias
        # of reset and the bias of amplification, because the gate charge moves across both.
        bias = 0.45
        self.k_gs1, self.k_gd1 = s.w1 * self.p1.at("cgs", bias), s.w1 * self.p1.at("cgd", bias)
        self.k_gs3, self.k_gd3 = s.w3 * self.p3.at("cgs", bias), s.w3 * self.p3.at("cgd", bias)
        self.c_in = source + self.k_gs1 + self.k_gd1 + self.k_gs3 + self.k_gd3

    def simulate(self, cases, stop=3.75e-9, reset=4e-9, waves=False):
        """Integrate, for every case at once, the reset that precedes one amplification and then
        the amplification from the falling CLKA until `stop`, with the inputs floating on the
        coarse DAC."""
        count = len(cases)
        vt1, vt3, vt2 = (np.array([case.vt.get(name, (0.0, 0.0)) for case in cases]) for name in ("p1", "p3", "p2"))
        k1, k3, k2 = (1 + np.array([case.factor.get(name, (0.0, 0.0)) for case in cases]) for name in ("p1", "p3", "p2"))
        k3 = k3 * np.array([case.p3_scale for case in cases])[:, None]
        inputs = np.array([[case.inp, case.inn] for case in cases], dtype=float)
        own = inputs.copy()
        c_d = (np.array([case.cd for case in cases]) + self.c_d_devices)[:, None]
        zero = np.zeros((count, SIDES))

        # RESET: headers off, D and OUT at VSS, inputs held by the coarse DAC. The tails and X
        # leak down through P1, P3 and P2 from where the last amplification left them.
        t1, t3 = np.full(count, VDD), np.full(count, VDD)
        x = np.full((count, SIDES), VDD)
        # The first 200 ps carry the large currents, the rest is subthreshold leakage.
        c_x_reset = self.c_x + self.gd3_triode + self.c_dx
        fast = int(round(200e-12 / STEP))
        slow = max(int(round((reset - 200e-12) / (10 * STEP))), 0)
        for step in [STEP] * fast + [10 * STEP] * slow:
            i1 = k1 * self.p1.through(own + vt1, t1[:, None], zero)
            i3 = k3 * self.p3.through(own[:, ::-1] + vt3, t3[:, None], x)
            i2 = k2 * self.p2.through(vt2, x, zero)
            t1 = t1 - step * i1.sum(axis=1) / self.c_t1
            t3 = t3 - step * i3.sum(axis=1) / self.c_t3
            x = x + step * (i3 - i2) / c_x_reset

        # AMPLIFICATION
        t1_start, t3_start, x_start = t1.copy(), t3.copy(), x.copy()
        d, out = zero.copy(), np.full((count, SIDES), self.out_start)
        steps = int(round(stop / STEP))
        record = np.empty((steps + 1, count, 10)) if waves else None
        charge = np.zeros(count)
        for step in range(steps + 1):
            if waves:
                record[step] = np.concatenate([d, x, out, t1[:, None], t3[:, None], own], axis=1)
            if step == steps:
                break
            now = (step + 1) * STEP
            ck = VDD * min(max(0.5 - (now - self.start_delay) / max(self.fall, STEP), 0.0), 1.0)
            header1 = self.h1.current(VDD - ck, VDD - t1)
            header3 = self.h3.current(VDD - ck, VDD - t3)
            i1 = k1 * self.p1.through(own + vt1, t1[:, None], d)
            i3 = k3 * self.p3.through(own[:, ::-1] + vt3, t3[:, None], x)
            i2 = k2 * self.p2.through(d + vt2, x, out)
            t1 = t1 + STEP * (header1 - i1.sum(axis=1)) / self.c_t1
            t3 = t3 + STEP * (header3 - i3.sum(axis=1)) / self.c_t3
            saturated = np.clip(i3 / np.maximum(k3 * self.p3.saturation(t3[:, None] - own[:, ::-1] - vt3), 1e-30), 0, 1)
            c_x = self.c_x + self.gd3_saturated + (self.gd3_triode - self.gd3_saturated) * (1 - saturated)
            charge_d, charge_x = STEP * i1, STEP * (i3 - i2)
            d_before = d
            if ck > VDD / 2:
                x = x + charge_x / (c_x + self.c_dx)
            else:
                cdd, cxx, cc = c_d + self.c_dx, c_x + self.c_dx, self.c_dx
                det = cdd * cxx - cc * cc
                d, x = d + (cxx * charge_d + cc * charge_x) / det, x + (cc * charge_d + cdd * charge_x) / det
            out = out + (STEP * i2 + self.c_do * (d - d_before)) / self.c_out
            charge += STEP * (header1 + header3)

            # Kickback: the gate charge of P1 and P3 moves the floating inputs.
            kick = (self.k_gs1 * (t1 - t1_start)[:, None] + self.k_gd1 * d
                    + self.k_gs3 * (t3 - t3_start)[:, None] + self.k_gd3 * (x - x_start)[:, ::-1])
            own = inputs + kick / self.c_in
        time = np.arange(steps + 1) * STEP
        return Batch(time, out[:, 0], out[:, 1], charge, record)


def settle_time(batch, case=0, tolerance=0.39e-3):
    """Time after which the differential output of one case stays within `tolerance` of its
    value at the end of the window."""
    difference = batch.waves[:, case, 4] - batch.waves[:, case, 5]
    away = np.nonzero(np.abs(difference - difference[-1]) > tolerance)[0]
    if len(away) == 0:
        return 0.0
    if batch.time[away[-1]] > batch.time[-1] - QUIET:
        raise ModelError(f"the output has not settled {QUIET * 1e9:g} ns before the end of the window")
    return float(batch.time[away[-1] + 1])
