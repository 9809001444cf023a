from dataclasses import dataclass

from insetcells import draw, tech
from insetcells.primitives import capbank
from insetcells.views.xschem import Device, Port

MAX_SIDE = 75.0         # MIM.g, 5625 um2
DIRECTIONS = {"PLUS": "inout", "MINUS": "inout"}


@dataclass(frozen=True)
class MimCap:
    """One cap_cmim: Metal5 bottom plate (MINUS), MIM, Vmim array and TopMetal1 top plate (PLUS)."""

    w: float = 1.24
    l: float = 1.24

    def __post_init__(self):
        for key in ("w", "l"):
            object.__setattr__(self, key, tech.length(key, getattr(self, key), tech.MIM_A, MAX_SIDE))
        if self.w * self.l < tech.MIM_F - 1e-9:
            raise ValueError(f"{self.name}: w x l = {self.w * self.l:.6g} um2 is below MIM.f ({tech.MIM_F:g} um2)")

    @property
    def name(self):
        return f"mimcap_w{tech.tag(self.w)}_l{tech.tag(self.l)}"

    @property
    def ports(self):
        return ["PLUS", "MINUS"]

    def pins(self):
        return [Port(name, DIRECTIONS[name]) for name in self.ports]

    def layout(self):
        return build(self)

    def devices(self):
        return [Device("C1", "cap_cmim", ["PLUS", "MINUS"], {"w": f"{self.w:g}u", "l": f"{self.l:g}u", "m": 1})]

    @property
    def capacitance(self):
        """Typical capacitance in fF by the kit's area and perimeter terms."""
        return capbank.unit_cap(self.w, self.l)


def build(cap):
    canvas = draw.Canvas.new(cap.name)
    capbank.mim(canvas, 0.0, 0.0, cap.w, cap.l)
    plate = tech.MIM_C
    canvas.box(tech.METAL5, -plate, -plate, cap.w + plate, cap.l + plate)

    # TopMetal1 covers the MIM and grows to TM1.a around a small one
    grow_x = max(capbank.SHEET_MARGIN, (tech.TM1_A - cap.w) / 2)
    grow_y = max(capbank.SHEET_MARGIN, (tech.TM1_A - cap.l) / 2)
    x1, y1 = tech.snap(-grow_x - tech.GRID / 4), tech.snap(-grow_y - tech.GRID / 4)
    x2, y2 = tech.snap(cap.w + grow_x + tech.GRID / 4), tech.snap(cap.l + grow_y + tech.GRID / 4)
    canvas.box(tech.TOPMETAL1, x1, y1, x2, y2)
    canvas.pin(5, "PLUS", x1, y1, x2, y2)
    canvas.pin(4, "MINUS", -plate, -plate, cap.w + plate, -plate + tech.MIM_C / 2)
    return canvas
