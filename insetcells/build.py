import argparse
import pathlib
import sys

from insetcells import cells
from insetcells.views import xschem


def build(root, names=None):
    root = pathlib.Path(root)
    gds = root / "gds"
    schematics = root / "xschem"
    netlists = root / "netlist"
    gds.mkdir(parents=True, exist_ok=True)
    built = []
    for cell in cells.PRIMITIVES:
        if names and cell.name not in names:
            continue
        canvas, ports, devices = cells.views(cell)
        canvas.write(gds / f"{cell.name}.gds")
        path = xschem.write(schematics, cell.name, ports, devices)
        xschem.netlist(path, netlists)
        built.append(cell.name)
    if names and len(built) != len(set(names)):
        missing = sorted(set(names) - set(built))
        raise KeyError(f"unknown cells: {' '.join(missing)}")
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write every layout, schematic, symbol and netlist under build/.")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    args = parser.parse_args(argv)
    try:
        built = build(args.out, args.cells)
    except (RuntimeError, KeyError, ValueError) as error:
        print(f"build failed: {error}", file=sys.stderr)
        return 1
    for name in built:
        print(f"built {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
