import argparse
import pathlib
import sys

from insetcells import cells
from insetcells.blocks.residue_amp import bench as residue_amp_bench
from insetcells.blocks.residue_amp import layout as residue_amp_layout
from insetcells.blocks.residue_amp import schematic as residue_amp


def build(root, chosen=None):
    """Write the views of every cell in `chosen` (default: the sign-off list) under `root`."""
    chosen = list(cells.PRIMITIVES if chosen is None else chosen)
    names = {}
    for cell in chosen:
        if cell.name in names:
            raise ValueError(f"two cells are named {cell.name}: {names[cell.name]!r} and {cell!r}")
        names[cell.name] = cell
    for cell in chosen:
        cells.write_views(cell, root)
    return list(names)


def build_blocks(root):
    """Write the schematic, layout and LEF of each block, and the amplifier's testbench deck."""
    parameters = residue_amp.load()
    residue_amp.write(root, parameters)
    residue_amp_layout.write(root, parameters)
    testbench = pathlib.Path(root) / "benches" / "residue_amp" / "testbench.spice"
    testbench.parent.mkdir(parents=True, exist_ok=True)
    residue_amp_bench.netlist_testbench(output=testbench)
    return [residue_amp.NAME]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m insetcells.build",
        description="Write the layout, schematic, symbol and netlist of primitives, and the views of the blocks, "
                    "under a build folder.",
        epilog="examples: 'python -m insetcells.build' builds the sign-off list; "
               "'python -m insetcells.build --out mine diffpair_n_w4_l0p5_f5_d1' builds one cell by name; "
               "'python -m insetcells.build --out mine diffpair kind=nmos w=4 l=0.5 fingers=5' builds one from "
               "its parameters (primitives: " + ", ".join(cells.KINDS) + ").")
    parser.add_argument("--out", default="build", help="build folder (default: build)")
    parser.add_argument("cells", nargs="*", help="cell names, or a primitive followed by its parameters")
    args = parser.parse_args(argv)
    try:
        if not args.cells:
            chosen = None
        elif args.cells[0] in cells.KINDS:
            chosen = [cells.from_words(args.cells[0], args.cells[1:])]
        else:
            chosen = [cells.from_name(name) for name in args.cells]
        built = build(args.out, chosen)
        if not args.cells:
            built += build_blocks(args.out)
    except (OSError, RuntimeError, TypeError, ValueError) as error:
        print(f"build failed: {error}", file=sys.stderr)
        return 1
    for name in built:
        print(f"built {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
