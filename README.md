# insetcells

insetcells is a Python library that draws layout primitives for IHP SG13G2 (sg13_lv_nmos, sg13_lv_pmos, cap_cmim) with klayout.db. It is meant to build the fully dynamic blocks of a pipelined SAR ADC, the residue amplifier and the DLL that times it, from these primitives. Every cell comes out of code: the layout, the xschem schematic and symbol, the SPICE netlist that xschem writes and the LEF view are generated from one parameter set, and each cell is signed off on its extracted netlist.

Today the primitives are built: the matched differential pair, the guard ring, the current-starved inverter, the cap_cmim unit and the switched capacitor bank. The 65 cells in `signoff/primitives.toml` pass DRC, LVS, extraction and the LEF check in sign-off, and the benches of the pair, the inverter and the bank run on their extracted netlists at the nine corners. CACE datasheets of the primitives are in `doc/datasheets/`. The residue amplifier is sized by code from gm/ID tables of the kit's devices and the extracted wiring of its pair cells, and its schematic, symbol, layout and LEF view come from one parameter set. The layout passes DRC and LVS, and `signoff/residue_amp.toml` judges every row on its extracted netlist. Every binding row with a bench is met there but the energy, which the wiring of the clock buffers and bank gates puts at 1.14 to 1.22 pJ against 1 pJ after three recorded attempts (CI sign-off run of 2026-12-21, listed in the design note). The offset is also held at the worst FF and SS corners, and the gain, common-mode, time and energy rows at 1.14 V and 1.26 V, where the time and the energy miss. `doc/residue_amp.rst` describes the design, its layout and its results. The DLL is not built yet. `signoff/pending` lists every item that is still open, including the amplifier's energy, its Verilog-A model and the P3 fault that the common-mode row does not catch, three matched pairs whose extracted drains differ by more than 0.2 fF and the bank whose bits share their plates, whose carry steps miss their rows.

## Commands

Two commands do all the set-up. Each creates the Python environment in `.venv` when it is missing.

| command | what it does |
| --- | --- |
| `make signoff` | builds every layout and netlist from source under `build/` and runs every sign-off configuration in `signoff/` |
| `make test` | runs the pytest suites, the layout check, the CACE datasheets at the typical corner (`make cace`) and then `make signoff` |

Other targets:

| command | what it does |
| --- | --- |
| `make views` | refreshes the committed hand-over views in `xschem/` and `lef/` from a fresh build |
| `make checks` | runs the layout check on every built GDS |
| `make cace` | runs the CACE datasheets of the primitives at the typical corner on the extracted netlists and writes them to `build/datasheets/` |
| `make datasheets` | the same at every sign-off corner, written to `doc/datasheets/` with the command and date of the run |
| `make tables` | reruns the gm/ID characterisation bench at nine corners and rewrites the committed tables (about 6 s on four cores) |
| `make sizing` | sizes the residue amplifier from the tables and rewrites its committed parameter set and the sizing report (about 30 s on four cores) |
| `make picture` | renders the amplifier's layout with KLayout and the kit's layer colours into `doc/residue_amp.png`, and without the bank's MIM and top metals into `doc/residue_amp_devices.png` |

The project needs these tools on the machine:

- `signoff`, the sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.
- xschem, Magic, Netgen, KLayout and ngspice, and the IHP SG13G2 kit under `$PDK_ROOT`. The Makefile sets `PDK=ihp-sg13g2`.
- Python 3.11 or newer, with the venv and Tk modules. The Makefile makes `.venv` from the first `python3` on PATH (or from `SYSTEM_PYTHON`), which on a new Debian 13 machine is the system's Python 3.13. That Python needs Debian's `python3-venv`, and `python3-tk` because CACE imports matplotlib's Tk backend when it starts. `.ci/run` installs both. The Python packages (klayout, numpy, scipy, pytest and CACE 2.13.0 with its PyYAML) come from PyPI into `.venv`.

## Drawing your own sizes

A cell's name holds all of its parameters, so any size within the generators' bounds can be built by name or from its parameters. Each command below writes `gds/NAME.gds`, `xschem/NAME.sch`, `xschem/NAME.sym`, `netlist/NAME.spice` and `lef/NAME.lef` under the folder given with `--out`. Run it with the Python of `.venv` (or of an environment where `pip install .` was run), and with `PDK_ROOT` set, because xschem writes the netlist from the kit's symbols.

```
python -m insetcells.build --out mine diffpair_n_w4_l0p5_f5_d1
python -m insetcells.build --out mine diffpair kind=nmos w=4 l=0.5 fingers=5 dummies=1
python -m insetcells.build --out mine csinv wn=0.5 wp=1 wsn=1 wsp=2
python -m insetcells.build --out mine capbank bits=6 fraction=2 coupling=10 shield=1
python -m insetcells.build --out mine mimcap w=11.5 l=11.5
python -m insetcells.build --out mine guardring kind=p inner_width=12 inner_height=8 width=0.5
```

The same from Python:

```python
from insetcells import CapBank, DiffPair, write_views

views = write_views(DiffPair("nmos", w=4.0, l=0.5, fingers=5), "mine")
views = write_views(CapBank(bits=6, fraction=2, coupling=10.0, shield=1), "mine")
```

`write_views` takes any cell that has a `name` and three methods: `layout()` returns its `insetcells.draw.Canvas`, `pins()` its ports in order with their directions, and `devices()` the devices that LVS must find. Every primitive gives these, and a block generator plugs in the same way.

| primitive | name | parameters and bounds |
| --- | --- | --- |
| matched pair | `diffpair_{n,p}_wW_lL_fF_dD` | finger width w 0.3 to 10 µm, gate length l 0.13 to 10 µm, fingers per side and row f from 1 to 15, dummies at each row end d from 1 to 4. An odd f puts each drain at a row end with its dummies on it. An even f ends every row in the common source, so no dummy sits on a drain |
| current-starved inverter | `csinv_nWxL_pWxL_snWxL_spWxL` | w 0.3 to 10 µm and l 0.13 to 10 µm for each of the inverter NMOS and PMOS and the starving NMOS and PMOS (wn and ln, wp and lp, wsn and lsn, wsp and lsp), one finger each |
| cap_cmim unit | `mimcap_wW_lL` | w and l from 1.14 to 75 µm and an area w times l of at least 1.3 µm², which rules out only 1.14 by 1.14 µm (MIM.a, MIM.f, MIM.g) |
| capacitor bank | `capbank_bB_uU_fF_sS_cC` and `_sh` | bits B 1 to 7, unit side U 1.145 to 2 µm, fraction F 1, 2 or 4 (the low bits float a half or a quarter of a unit), at least 2 bits with fraction 2 and at least 3 bits with fraction 4, switch width S 0.35 to 1 µm, coupling MIM side C 0 (none) or 1.145 to 40 µm, shield 0 or 1 (`_sh`) for a plate of its own under every unit inside a VSS grid. Every switch must lie within 19 µm of its ring (LU.b with margin) |
| guard ring | `guardring_{p,n}_WxH_wR` | inner box W x H (inner_width, inner_height) from 1 to 1000 µm on each side, ring width R 0.3 to 1.5 µm |
| ringed transistor | `ringmos_{p,n}_WxH_wR` | a guard ring around a 1 µm / 0.13 µm two-finger transistor, inner box W x H of at least 4.32 x 3.345 µm, which the transistor and its margins need, and at most 30 µm on each side (LU.a, LU.b), ring width R 0.3 to 1.5 µm |

Lengths are in µm on the 5 nm grid, and `p` stands for the decimal point (`l0p13` is 0.13 µm). A value off the grid or out of bounds is refused with an error, never rounded. A bare guard ring is drawn into a layout of your own with `GuardRing("p", 12.0, 8.0, 0.5).draw(canvas, x, y)`, where `canvas` is an `insetcells.draw.Canvas`. Its inner edge is the box that you pass, so keep your devices at least 0.4 µm inside it, as our cells do.

A project of your own checks such a cell with a configuration like the one below, run from the folder above `mine` as `signoff run signoff/mine.toml --only drc,lvs,pex,lef`. That run ends in `SIGNOFF PARTIAL`, because a whole run of an analog configuration also holds specification rows to benches, which your configuration adds. The sign-off LVS needs at least one device in a cell, so a bare guard ring is checked inside the cell that places it.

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
lef = ["mine/lef/{cell}.lef"]
```

## Residue amplifier

The amplifier follows the architecture's plan: P1 on a shared clocked header charges D+ and D-, P3 on a second shared header feeds X of the opposite side, and P2 passes X into the output through the sampling switch until D cuts it off. A quarter-unit shielded cap_cmim bank of 7 bits sits on each D node. The block contains its own CLKA, SMP and RST buffers and a NAND per gain bit, which grounds every slice while CLKA is high.

| port | direction | function |
| --- | --- | --- |
| `INP`, `INN` | in | residue from the coarse comparator inputs |
| `OUTP`, `OUTN` | out | to the fine SAR DAC |
| `CLKA` | in | high resets D and turns the headers off, low amplifies |
| `SMP` | in | high closes the sampling switches |
| `RST` | in | high discharges the outputs |
| `G0` to `G6` | in | gain code. A set bit floats its slices shortly after CLKA falls, and the gain falls as the code rises overall, but not at every step |
| `VDD`, `VSS` | supply | 1.2 V and ground |

`make sizing` derives every width from the gm/ID tables (`insetcells/blocks/residue_amp/gmid_tables.csv`, written by `make tables` from `benches/gmid.sp`) and from the targets of the budget. It checks its choices with a table-based model of the core, and writes the parameter set `insetcells/blocks/residue_amp/residue_amp.json`, which holds the code it predicts at every corner, and the sizing report in `doc/`. The sizing also reads the extracted coupling of the two pair cells that the layout places from `insetcells/blocks/residue_amp/coupling.json`, written by `python -m insetcells.blocks.residue_amp.coupling --p1 CELL --p3 CELL --block`, and refuses sizes that place other cells until they are extracted. With `--block` the table also holds what the drawn block adds around its cells (`signoff extract` of the block and the bank), which the sizing carries into the codes, gain, time, energy and offset that it predicts for the extracted block. `make build` writes the schematic, symbol, netlist, layout and LEF view from the parameter set, and a pre-layout netlist with a stand-in MIM for the bank's sheet on each D that only the sizing tests read.

The benches run the block in one xschem testbench (`benches/residue_amp/testbench.sch`) at the 100 MHz timing of the architecture, with the coarse DAC precharged and then floating, and 200 fF cap_cmim loads. From the command line:

```
python -m insetcells.blocks.residue_amp.bench gain --corner tt_27
python -m insetcells.blocks.residue_amp.bench linearity --corner ss_85
python -m insetcells.blocks.residue_amp.bench cm --corner ff_0 --code 40
python -m insetcells.blocks.residue_amp.bench timing --corner ss_85
python -m insetcells.blocks.residue_amp.bench energy --corner ff_85
python -m insetcells.blocks.residue_amp.offset --corner tt_27
python -m insetcells.blocks.residue_amp.interface --netlist build/extracted/residue_amp.spice
```

The last prints the output common mode at the SMP fall, its step as SMP falls, its settling time and the effect of holding SMP low while RST is high, which the converter's timing must not do.

The schematic netlist that LVS reads holds only the drawn devices, so it lacks the bank's sheet, and `signoff sim ... --schematic` runs on it with too little gain for calibration to reach 4.0. Figures before layout come from the benches run on `build/netlist/residue_amp_prelayout.spice` (give it as `--netlist` to a bench).

The layout is drawn on its own by `python -m insetcells.blocks.residue_amp.layout --out DIR [--parameters FILE]`. It refuses a pair device whose finger count does not split over the pair's two rows, a P3 pair whose columns would meet P1's (P3 needs four fingers fewer than P1), and a NAND pull-down of an odd count of fingers above one. The bank's top plate leaves the bank on TopMetal2, over the bank's VSS frame.

Every bench calibrates first, from the code that the sizing predicts for the netlist it runs on. The first bench of a corner keeps its calibration in `build/calibration`, under a digest of the netlist, the corner's models, the testbench and the code, and the others read it. `offset` runs one transient a sample at the code calibrated for its corner without mismatch.

Calibration starts from the predicted code, searches on the span of the outputs at ±12.5 mV and prints `code`, `gain`, `error_pct` (absolute), `error_signed_pct`, `bracketed` and the fine-stage readout. It exits normally when no code brackets 4.0.

The block is specified at an input common mode of 0.45 V, where every figure here was measured. Its gain follows the input common mode, the temperature and the supply by several percent, far more than the 0.75 % row, so a calibration holds only at the common mode, temperature and supply where it ran and must be repeated when they move. At 0.40 V or 0.50 V some corners have no code that reaches 4.0.

## Layout

| path | contents |
| --- | --- |
| `insetcells/tech.py` | layers and the rule values the generators draw to, each named after its rule |
| `insetcells/devices.py` | own MOS rows with shared diffusion, contacted strips and end dummies |
| `insetcells/cells.py` | the sign-off list, the views of a cell and the parameter sets read from names |
| `insetcells/primitives/` | guard ring, matched pair, ringed transistor, current-starved inverter, cap_cmim unit, capacitor bank |
| `insetcells/views/` | xschem schematic and symbol writers, the LEF writer and the layout renderer |
| `insetcells/checks/` | the layout check and the capacitance balance measurement |
| `insetcells/measure/` | the bank's removal reader and the stage delay reader that the benches run |
| `insetcells/datasheet.py` | runs the CACE datasheets on the extracted netlists and writes them |
| `insetcells/blocks/residue_amp/` | the amplifier's gm/ID tables, model, sizing, extracted coupling of its pairs, parameter set, schematic and layout generators, benches and the study of its well junctions |
| `insetcells/calibrate.py` | the gain calibration search, which takes any measurement of the output span at a list of codes |
| `benches/` | ngspice decks of the own sign-off rows |
| `cace/` | CACE datasheets, templates and scripts of the primitives |
| `signoff/` | sign-off configurations, the copies of the locked limits and the pending list |
| `xschem/`, `lef/` | generated schematics, symbols and LEF views, committed as hand-over views |
| `doc/` | design notes, the design review table, the datasheets and the records of attempts at rows out of reach |
| `tests/` | pytest suites, `cases/` (own inputs), `fixtures/` (files from other tools), `faults/` (planted faults) |
