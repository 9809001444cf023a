# CACE datasheets

Each primitive has a CACE 2.13 datasheet in its own folder here. `python -m insetcells.datasheet` runs them on the netlists that `signoff extract` writes and turns the results into one markdown datasheet per primitive, with the command line and date of the run and the tool that produced every figure.

```
python -m insetcells.datasheet --corners typical --out build/datasheets     # tt_27 only
python -m insetcells.datasheet --corners all --out doc/datasheets           # every sign-off corner
python -m insetcells.datasheet ringmos diffpair                             # some datasheets only
```

The driver needs `PDK_ROOT` set to the folder that holds ihp-sg13g2, a fresh `make build`, and CACE 2.13.0 beside the Python that runs it (or on the PATH). It exits 1 when any figure fails, when a bench produced no figure, or when a cell could not be extracted. A figure whose limit is listed as out of reach is still run and printed as failing, but does not fail the run.

## Folder of a datasheet

| path | contents |
| --- | --- |
| `NAME/NAME.yaml` | the CACE datasheet (format 5.2): the cell, its pins, the parameters and their limits |
| `NAME/templates/*.spice` | one testbench template for each ngspice parameter, plain SPICE with CACE placeholders |
| `NAME/scripts/*.py` | CACE postprocess scripts that turn a run's files into figures |

Two keys of the YAML are ours, and the driver takes them out before CACE reads it: `deck` on a parameter names the sign-off deck whose circuit its template keeps, and `out_of_reach` on a limit gives the reason why a failing figure is a listed miss. A figure that meets such a limit fails until the note is removed.

The `name` of a datasheet is the cell that CACE treats as the design under test. A template reaches further cells with `.include CACE{root}/netlist/pex/CELL.spice`, and the driver extracts and stages those too. The corner list in the YAML is a placeholder, because the driver fills it in from the `[[corner]]` entries of the sign-off limits.

## How a run goes

For every datasheet the driver runs `signoff extract signoff/primitives.toml CELL ...` once for all cells, and stages a CACE project under `build/cace/NAME/`:

- the extracted netlists in `netlist/pex/`, touched after the layout copy so CACE does not extract again,
- the cell's GDS in `gds/` and its xschem symbol and schematic in `xschem/`,
- `templates/corners.lib` with one `.lib` section per sign-off corner (and a `_mismatch` twin), holding the same model sections, temperature and supply that sign-off puts in its header,
- each template wrapped into an xschem testbench (`templates/NAME.sch`), because CACE 2.13 substitutes only `.sch` templates and stops with "TODO: Implement substitution for spice templates" on a `.spice` one.

CACE then runs with `--source pex --jobs 2 --parallel-parameters 1`, and every ngspice run uses one thread. The driver reads CACE's `summary.md` and the run folders, and checks that every deck CACE simulated is the template with that run's values filled in. Where CACE fails on a bench, or its output cannot be read, the driver fills in the same template itself, runs plain batch ngspice, and reads the result files the same way. The datasheet then names ngspice as the tool and gives CACE's failure. A figure from any other CACE tool (the Magic area) has no fallback and fails.

## Writing a template

- The first line must be a comment, because in the netlist that xschem writes it is no longer the title.
- The circuit of a template that stands for a sign-off deck must equal that deck's circuit line for line, apart from the model and netlist lines. The parameter names the deck with `deck:`, the driver compares the two before each run, and a difference fails every figure of the parameter. The capbank templates are written from `insetcells.measure.capbank.deck`, and a test holds them to it.
- The control section writes one line of numbers to `CACE{simpath}/CACE{filename}_CACE{N}.data`, in the order of `variables`, in SI units. CACE reads these columns by position, so a value that is lost moves the next one into its column. Set every figure to a word first (`set cace_ion = failed`) and overwrite it once measured, so a lost figure fails to parse instead.
- Keep the values in `set` variables. Each `op` or `tran` opens a new plot, and a vector made by `let` in an earlier plot is no longer found.
- Do not write `@name`, `@value` or `@only_toplevel` in a template, because xschem replaces them in a code block. The netlist check catches it.

## CACE traps

- CACE exits 0 without running anything when it cannot read a datasheet, so the driver relies on `summary.md`, never on the exit code.
- CACE passes a value of NaN, because every comparison with it is false. The driver refuses one.
- CACE's spec holds one limit set for all runs of a parameter. Limits that differ by corner need a parameter of their own.
- CACE computes minimum, maximum, median or mean of the runs only. The offset sigma comes from a postprocess script over the collated seeds (`collate: seed`), which CACE still calls experimental.
- Conditions multiply out, so the sign-off corners are one condition, `corner`, whose value names a section of `corners.lib`.
- `magic_area` reports Magic's box of the GDS, which is 0.1 µm larger on each side than the drawn box that sign-off calls `area_um2` (33.340 µm² against 31.036 µm² for ringmos_p_6x4_w0p3).
- With `--source pex` CACE still extracts `netlist/layout/` with Magic for LVS, which the datasheets do not use.
- `PDK_ROOT` and `PDK` must be set, or CACE looks for kits elsewhere, and its kit manager ciel can download one.
