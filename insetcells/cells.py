from insetcells.primitives import diffpair, mos
from insetcells.views.xschem import Port, mos as mos_device

PRIMITIVES = [
    diffpair.DiffPair("nmos", w=1.0, l=0.13, fingers=1),
    diffpair.DiffPair("nmos", w=2.0, l=0.3, fingers=3),
    diffpair.DiffPair("nmos", w=0.5, l=1.0, fingers=3),
    diffpair.DiffPair("pmos", w=1.5, l=0.13, fingers=1),
    diffpair.DiffPair("pmos", w=2.0, l=0.3, fingers=3, dummies=2),
    mos.RingCell("p", 6.0, 4.0),
    mos.RingCell("p", 9.0, 6.0, width=0.5),
    mos.RingCell("n", 7.0, 5.0),
    mos.RingCell("n", 8.0, 5.0, width=0.5),
]


def views(cell):
    """Layout canvas, ports and schematic devices of one cell."""
    if isinstance(cell, diffpair.DiffPair):
        canvas = diffpair.build(cell)
        ports = [Port("DA", "inout"), Port("DB", "inout"), Port("GA", "in"), Port("GB", "in"),
                 Port("S", "inout"), Port(cell.rail, "inout")]
        devices = [mos_device(name, nets, model, w, l, ng) for name, nets, model, w, l, ng in diffpair.netlist(cell)]
    elif isinstance(cell, mos.RingCell):
        canvas = mos.build_ring_cell(cell)
        ports = [Port("D", "inout"), Port("G", "in"), Port("S", "inout"), Port(cell.mos.rail, "inout")]
        devices = [mos_device(name, nets, model, w, l, ng) for name, nets, model, w, l, ng in mos.netlist(cell.mos)]
    else:
        raise TypeError(f"no views for {cell!r}")
    return canvas, ports, devices

