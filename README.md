# insetcells

insetcells is a Python library that draws layout primitives for IHP SG13G2 (sg13_lv_nmos, sg13_lv_pmos, cap_cmim) with klayout.db, and builds the fully dynamic blocks of a pipelined SAR ADC from them. Every cell comes out of code: the layout, the xschem schematic and symbol and the SPICE netlist that xschem writes are generated from one parameter set, and each cell is signed off on its extracted netlist.

## Commands

Two commands do all the set-up. Each creates the Python environment in `.venv` when it is missing.

| command | what it does |
| --- | --- |
| `make signoff` | builds every layout and netlist from source under `build/` and runs every sign-off configuration in `signoff/` |
| `make test` | runs the pytest suites, the project's own layout and matching checks, and then `make signoff` |

`make views` refreshes the committed hand-over views in `xschem/` from a fresh build, and `make checks` runs the layout check on every built GDS and the drain capacitance balance on every extracted matched pair.

The project needs these tools on the machine:

- `signoff`, the sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.
- xschem, Magic, Netgen, KLayout and ngspice, and the IHP SG13G2 kit under `$PDK_ROOT`. The Makefile sets `PDK=ihp-sg13g2`.
- Python 3.11 with venv. The Python packages (klayout, numpy, scipy, pytest) come from PyPI into `.venv`.

## Layout

| path | contents |
| --- | --- |
| `insetcells/tech.py` | layers and the rule values the generators draw to, each named after its rule |
| `insetcells/devices.py` | own MOS rows with shared diffusion, contacted strips and end dummies |
| `insetcells/primitives/` | guard ring, matched pair, ringed transistor |
| `insetcells/views/` | xschem schematic and symbol writers |
| `insetcells/checks/` | the layout check and the drain balance measurement |
| `signoff/` | sign-off configurations, the copies of the locked limits and the pending list |
| `xschem/` | generated schematics and symbols, committed as hand-over views |
| `tests/` | pytest suites, `cases/` (own inputs), `fixtures/` (files from other tools), `faults/` (planted faults) |
