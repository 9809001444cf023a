from dataclasses import dataclass, field, replace

import numpy as np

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


@dataclass(frozen=True)
class PairWiring:
    """Extracted capacitances of one pair cell in F, each the larger of its two sides. The block
    ties the cell's source and its ring and well to the tail, and its substrate to VSS."""

    width: float = 0.0          # um of each device in the extracted cell
    drains: float = 0.0         # DA to DB
    tail: float = 0.0           # drain to the tail
    gate: float = 0.0           # drain to its own gate
    gate_other: float = 0.0     # drain to the other side's gate
    ground: float = 0.0         # drain to the substrate
    gates: float = 0.0          # GA to GB
    gate_tail: float = 0.0
    gate_ground: float = 0.0
    tail_ground: float = 0.0
    junction: float = 1.0       # the cell's drain junction over the schematic device's, as the kit simulates both

    def at(self, width):
        """The wiring scaled to devices `width` um wide; the junction ratio stays."""
        if not self.width:
            return self
        scale = width / self.width
        values = {name: getattr(self, name) * scale for name in ("drains", "tail", "gate", "gate_other", "ground",
                                                                  "gates", "gate_tail", "gate_ground", "tail_ground")}
        return replace(self, width=width, **values)


@dataclass(frozen=True)
class Layout:
    """Layout parasitics that the core carries: P1's cell on D, P3's cell on X, the coupling of
    each D into its own side's Y and OUT, and the block's routing beyond its cells, in F."""

    p1: PairWiring = PairWiring()
    p3: PairWiring = PairWiring()
    d_y: float = 0.0
    d_out: float = 0.0
    routing: dict = field(default_factory=dict)     # D, X, Y, OUT, T1 and T3 and the logic's nets

    def wire(self, net):
        return self.routing.get(net, 0.0)

    def at(self, sizes):
        return replace(self, p1=self.p1.at(sizes.w1), p3=self.p3.at(sizes.w3))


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

    def __init__(self, tables, sizes, corner, start_delay=0.0, fall=0.0, source=500e-15, layout=None):
        self.sizes, self.corner = sizes, corner
        self.layout = layout = (layout or Layout()).at(sizes)
        pair1, pair3 = layout.p1, layout.p3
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
        self.c_d_devices = (pair1.junction * self.p1.drain_junction(s.f1) + s.w1 * self.p1.at("cgd", quiet)
                            + s.w2 * self.p2.at("cgd", quiet) + reset.drain_junction(1))
        self.c_x = pair3.junction * self.p3.drain_junction(s.f3) + self.p2.drain_junction(s.f2)
        self.c_dx = s.w2 * (self.p2.at("cgg", quiet) - self.p2.at("cgd", quiet))

        # PAIR WIRING. The drains' wiring to the gates, the substrate and the own side's Y and OUT
        # loads them as if grounded, as P1's gate overlap above does. The drain-to-drain and
        # drain-to-tail wiring couple nodes that move apart, so the integration carries them.
        self.c_d_devices += pair1.gate + pair1.gate_other + pair1.ground + layout.d_y + layout.d_out
        self.c_x += pair3.gate + pair3.gate_other + pair3.ground

        # BLOCK ROUTING, as if grounded
        self.c_d_devices += layout.wire("D")
        self.c_x += layout.wire("X")
        self.c_dd, self.c_dt = pair1.drains, pair1.tail
        self.c_xx, self.c_xt = pair3.drains, pair3.tail

        # P3's gate to drain capacitance grows from its saturated value to half the gate as P3
        # enters triode near cut-off, which is where X stores most of its charge.
        self.gd3_saturated = s.w3 * self.p3.at("cgd", quiet)
        self.gd3_triode = s.w3 * self.p3.at("cgg", quiet) / 2
        self.load = corner.cap_scale * s.load_area_f + s.load_perimeter_f
        self.c_out = self.load + (s.w_sample + s.w_reset_out + s.w_fine_reset) * self.sample.cdb

        # P2's gate to drain overlap keeps coupling D into OUT after P2 is off, so the output
        # settles only when both D nodes have reached VDD.
        self.c_do = s.w2 * self.p2.at("cgd", self.p2.vgs[0]) + layout.d_y + layout.d_out
        self.c_out += layout.d_y + layout.d_out + layout.wire("OUT") + layout.wire("Y")
        self.c_t1 = (2 * s.w1 * self.p1.at("cgs", quiet) + s.wh1 * self.h1.cdb
                     + 2 * pair1.gate_tail + pair1.tail_ground + layout.wire("T1"))
        self.c_t3 = (2 * s.w3 * self.p3.at("cgs", quiet) + s.wh3 * self.h3.cdb
                     + 2 * pair3.gate_tail + pair3.tail_ground + layout.wire("T3"))

        # The falling RST couples the overlap of both output reset switches onto OUT, a few mV
        # below VSS. Its channel charge leaves through VSS, because the edge is slow.
        width = s.w_reset_out + s.w_fine_reset
        self.out_start = -width * self.sample.at("cgd", self.sample.vgs[0]) * VDD / self.c_out

        # INPUT COUPLING. The gate capacitances are taken midway between the subthreshold bias
        # of reset and the bias of amplification, because the gate charge moves across both.
        bias = 0.45
        self.k_gs1 = s.w1 * self.p1.at("cgs", bias) + pair1.gate_tail
        self.k_gd1 = s.w1 * self.p1.at("cgd", bias) + pair1.gate
        self.k_gs3 = s.w3 * self.p3.at("cgs", bias) + pair3.gate_tail
        self.k_gd3 = s.w3 * self.p3.at("cgd", bias) + pair3.gate
        self.k_cross1, self.k_cross3 = pair1.gate_other, pair3.gate_other
        self.c_in = (source + self.k_gs1 + self.k_gd1 + self.k_gs3 + self.k_gd3 + self.k_cross1 + self.k_cross3
                     + pair1.gate_ground + pair1.gates + pair3.gate_ground + pair3.gates)

    def node_matrix(self, c_d, c_x):
        """Capacitance matrix of D+, D-, X+ and X- for each case, from the capacitance on D and
        on each X that does not couple them."""
        c_d, c_x = np.asarray(c_d, dtype=float), np.asarray(c_x, dtype=float)
        nodes = np.zeros((len(c_d), 4, 4))
        nodes[:, 0, 0] = nodes[:, 1, 1] = c_d + self.c_dx + self.c_dd + self.c_dt
        nodes[:, 2, 2], nodes[:, 3, 3] = (c_x[:, side] + self.c_dx + self.c_xx + self.c_xt for side in range(SIDES))
        nodes[:, 0, 1] = nodes[:, 1, 0] = -self.c_dd
        nodes[:, 2, 3] = nodes[:, 3, 2] = -self.c_xx
        nodes[:, 0, 2] = nodes[:, 2, 0] = nodes[:, 1, 3] = nodes[:, 3, 1] = -self.c_dx
        return nodes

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
        # The first 200 ps carry the large currents, the rest is subthreshold leakage. Only leakage
        # moves the nodes here, so the pair wiring loads them as if grounded.
        c_x_reset = self.c_x + self.gd3_triode + self.c_dx + self.c_xt
        c_t1_reset, c_t3_reset = self.c_t1 + 2 * self.c_dt, self.c_t3 + 2 * self.c_xt
        fast = int(round(200e-12 / STEP))
        slow = max(int(round((reset - 200e-12) / (10 * STEP))), 0)
        for step in [STEP] * fast + [10 * STEP] * slow:
            i1 = k1 * self.p1.through(own + vt1, t1[:, None], zero)
            i3 = k3 * self.p3.through(own[:, ::-1] + vt3, t3[:, None], x)
            i2 = k2 * self.p2.through(vt2, x, zero)
            t1 = t1 - step * i1.sum(axis=1) / c_t1_reset
            t3 = t3 - step * i3.sum(axis=1) / c_t3_reset
            x = x + step * (i3 - i2) / c_x_reset

        # AMPLIFICATION
        t1_start, t3_start, x_start = t1.copy(), t3.copy(), x.copy()
        d, out = zero.copy(), np.full((count, SIDES), self.out_start)
        steps = int(round(stop / STEP))
        record = np.empty((steps + 1, count, 10)) if waves else None
        charge = np.zeros(count)

        # D+, D-, X+ and X- are solved together. The tails take the drains' last step through
        # the drain-to-tail wiring, and give the drains their own step of this one.
        nodes = self.node_matrix(c_d[:, 0], zero)
        x_self = self.c_dx + self.c_xx + self.c_xt
        moved_d, moved_x = zero.copy(), zero.copy()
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
            t1_before, t3_before = t1, t3
            t1 = t1 + (STEP * (header1 - i1.sum(axis=1)) + self.c_dt * moved_d.sum(axis=1)) / (self.c_t1 + 2 * self.c_dt)
            t3 = t3 + (STEP * (header3 - i3.sum(axis=1)) + self.c_xt * moved_x.sum(axis=1)) / (self.c_t3 + 2 * self.c_xt)
            saturated = np.clip(i3 / np.maximum(k3 * self.p3.saturation(t3[:, None] - own[:, ::-1] - vt3), 1e-30), 0, 1)
            c_x = self.c_x + self.gd3_saturated + (self.gd3_triode - self.gd3_saturated) * (1 - saturated)
            charge_d = STEP * i1 + self.c_dt * (t1 - t1_before)[:, None]
            charge_x = STEP * (i3 - i2) + self.c_xt * (t3 - t3_before)[:, None]
            d_before, x_before = d, x
            if ck > VDD / 2:
                # D held at VSS, so only X+ and X- move
                own_x = c_x + self.c_dx + self.c_xt + self.c_xx
                det = own_x[:, 0] * own_x[:, 1] - self.c_xx ** 2
                x = x + np.stack([own_x[:, 1] * charge_x[:, 0] + self.c_xx * charge_x[:, 1],
                                  self.c_xx * charge_x[:, 0] + own_x[:, 0] * charge_x[:, 1]], axis=1) / det[:, None]
            else:
                nodes[:, 2, 2], nodes[:, 3, 3] = c_x[:, 0] + x_self, c_x[:, 1] + x_self
                moved = np.linalg.solve(nodes, np.concatenate([charge_d, charge_x], axis=1)[:, :, None])[:, :, 0]
                d, x = d + moved[:, :2], x + moved[:, 2:]
            moved_d, moved_x = d - d_before, x - x_before
            out = out + (STEP * i2 + self.c_do * moved_d) / self.c_out
            charge += STEP * (header1 + header3)

            # Kickback: the gate charge of P1 and P3 moves the floating inputs.
            kick = (self.k_gs1 * (t1 - t1_start)[:, None] + self.k_gd1 * d + self.k_cross1 * d[:, ::-1]
                    + self.k_gs3 * (t3 - t3_start)[:, None] + self.k_gd3 * (x - x_start)[:, ::-1]
                    + self.k_cross3 * (x - x_start))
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
