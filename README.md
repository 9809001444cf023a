# insetcells

insetcells is a Python library that draws layout primitives for IHP SG13G2 (sg13_lv_nmos, sg13_lv_pmos, cap_cmim) with klayout.db. It is meant to build the fully dynamic blocks of a pipelined SAR ADC, the residue amplifier and the DLL that times it, from these primitives. Every cell comes out of code: the layout, the xschem schematic and symbol and the SPICE netlist that xschem writes are generated from one parameter set, and each cell is signed off on its extracted netlist.

Today the matched differential pair and the guard ring are built. The 35 cells in `signoff/primitives.toml` (23 pairs and 12 ringed transistors) pass DRC, LVS and extraction in sign-off. The current-starved inverter, the cap_cmim bank, the primitive benches, the residue amplifier and the DLL are not built yet. `signoff/pending` lists every item that is still open.

## Commands

Two commands do all the set-up. Each creates the Python environment in `.venv` when it is missing.

| command | what it does |
| --- | --- |
| `make signoff` | builds every layout and netlist from source under `build/` and runs every sign-off configuration in `signoff/` |
| `make test` | runs the pytest suites, the project's own layout and matching checks, and then `make signoff` |

`make views` refreshes the committed hand-over views in `xschem/` from a fresh build, and `make checks` runs the layout check on every built GDS and the capacitance balance of the drains and of the gates on every extracted matched pair.

The project needs these tools on the machine:

- `signoff`, the sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.
- xschem, Magic, Netgen, KLayout and ngspice, and the IHP SG13G2 kit under `$PDK_ROOT`. The Makefile sets `PDK=ihp-sg13g2`.
- Python 3.11 with venv. The Python packages (klayout, numpy, scipy, pytest) come from PyPI into `.venv`.

## Drawing your own sizes

A cell's name holds all of its parameters, so any size within the generators' bounds can be built by name or from its parameters. Each command below writes `gds/NAME.gds`, `xschem/NAME.sch`, `xschem/NAME.sym` and `netlist/NAME.spice` under the folder given with `--out`. Run it with the Python of `.venv` (or of an environment where `pip install .` was run), and with `PDK_ROOT` set, because xschem writes the netlist from the kit's symbols.

```
python -m insetcells.build --out mine diffpair_n_w4_l0p5_f5_d1
python -m insetcells.build --out mine diffpair kind=nmos w=4 l=0.5 fingers=5 dummies=1
python -m insetcells.build --out mine guardring kind=p inner_width=12 inner_height=8 width=0.5
```

The same from Python:

```python
from insetcells import DiffPair, write_views

views = write_views(DiffPair("nmos", w=4.0, l=0.5, fingers=5), "mine")
```

| primitive | name | parameters and bounds |
| --- | --- | --- |
| matched pair | `diffpair_{n,p}_wW_lL_fF_dD` | finger width w 0.3 to 10 µm, gate length l 0.13 to 10 µm, fingers per side and row f odd from 1 to 15, dummies at each row end d from 1 to 4 |
| guard ring | `guardring_{p,n}_WxH_wR` | inner box W x H of at least 1 µm, ring width R 0.3 to 1.5 µm |
| ringed transistor | `ringmos_{p,n}_WxH_wR` | a guard ring around a 1 µm / 0.13 µm two-finger transistor, inner box up to 30 µm |

Lengths are in µm on the 5 nm grid, and `p` stands for the decimal point (`l0p13` is 0.13 µm). A value off the grid or out of bounds is refused with an error, never rounded. A bare guard ring is drawn into a layout of your own with `GuardRing("p", 12.0, 8.0, 0.5).draw(canvas, x, y)`, where `canvas` is an `insetcells.draw.Canvas`. Its inner edge is the box that you pass, so keep your devices at least 0.4 µm inside it, as our cells do.

A project of your own checks such a cell with a configuration like the one below, run from the folder above `mine` as `signoff run signoff/mine.toml --only drc,lvs,pex`. That run ends in `SIGNOFF PARTIAL`, because a whole run also holds each specification row to a bench on the extracted netlist, and the primitives have no benches yet. The sign-off LVS needs at least one device in a cell, so a bare guard ring is checked inside the cell that places it.

```toml
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ff_0"
process = "ff"
vdd = 1.2
temp = 0

[[corner]]
name = "ss_85"
process = "ss"
vdd = 1.2
temp = 85

[library]
cells = ["diffpair_n_w4_l0p5_f5_d1"]
layout = "mine/gds/{cell}.gds"
schematic = "mine/netlist/{cell}.spice"
```

## Layout

| path | contents |
| --- | --- |
| `insetcells/tech.py` | layers and the rule values the generators draw to, each named after its rule |
| `insetcells/devices.py` | own MOS rows with shared diffusion, contacted strips and end dummies |
| `insetcells/cells.py` | the sign-off list, the views of a cell and the parameter sets read from names |
| `insetcells/primitives/` | guard ring, matched pair, ringed transistor |
| `insetcells/views/` | xschem schematic and symbol writers |
| `insetcells/checks/` | the layout check and the capacitance balance measurement |
| `signoff/` | sign-off configurations, the copies of the locked limits and the pending list |
| `xschem/` | generated schematics and symbols, committed as hand-over views |
| `tests/` | pytest suites, `cases/` (own inputs), `fixtures/` (files from other tools), `faults/` (planted faults) |
