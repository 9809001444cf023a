import argparse
import os
import pathlib
import struct
import sys
import zlib

import klayout.lay as lay

KIT = "ihp-sg13g2"
WIDTH = 1200            # pixels
WIDTHS = (100, 8000)    # pixels, smallest and largest width accepted
MARGIN = 0.02           # of the cell's longer side, on every edge
GDS_HEADER = b"\x00\x06\x00\x02"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


class PictureError(Exception):
    pass


def layer_properties():
    """The kit's KLayout layer properties file under PDK_ROOT."""
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def render(gds, png, width=WIDTH, hide=(), properties=None, note=None, max_kb=None):
    """Draw every level of the single top cell of `gds` into a PNG `width` pixels wide; returns (width, height)."""
    gds = pathlib.Path(gds)
    png = pathlib.Path(png)
    properties = pathlib.Path(properties) if properties else layer_properties()

    # INPUTS
    if isinstance(width, bool) or not isinstance(width, int) or not WIDTHS[0] <= width <= WIDTHS[1]:
        raise PictureError(f"width must be a whole number of pixels from {WIDTHS[0]} to {WIDTHS[1]}, not {width!r}")
    if not gds.is_file():
        raise PictureError(f"no layout at {gds}")
    with gds.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise PictureError(f"{gds} is not a GDS file (it does not begin with a GDS HEADER record)")
    if not properties.is_file():
        raise PictureError(f"no layer properties file at {properties}; set PDK_ROOT to the folder that holds {KIT}")

    # VIEW
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    try:
        view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise PictureError(f"{gds} cannot be read: {error}") from None
    layout = view.active_cellview().layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise PictureError(f"{gds.name} must hold exactly one top cell, not {names}")
    box = tops[0].dbbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise PictureError(f"top cell {tops[0].name} of {gds.name} holds no shapes")
    try:
        view.load_layer_props(str(properties))
    except RuntimeError as error:
        raise PictureError(f"{properties} is not a KLayout layer properties file: {error}") from None
    hidden = _hide(view, hide)
    if hidden is None:
        raise PictureError(f"{properties} lists no layers")
    unknown = sorted(set(hide) - hidden)
    if unknown:
        raise PictureError(f"no layer named {', '.join(unknown)} in {properties.name}")
    view.max_hier()

    # IMAGE
    margin = MARGIN * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = max(1, round(width * box.height() / box.width()))
    if height > WIDTHS[1]:
        raise PictureError(f"{tops[0].name} is {height} pixels tall at {width} pixels wide, "
                           f"over the {WIDTHS[1]} pixel limit; ask for a smaller width")
    png.parent.mkdir(parents=True, exist_ok=True)
    partial = png.with_name(png.name + ".part")
    try:
        view.save_image_with_options(str(partial), width, height, 0, 1, 0, box, False)
        if note:
            _add_comment(partial, note)
        size = partial.stat().st_size / 1000
        if max_kb is not None and size > max_kb:
            raise PictureError(f"the picture of {gds.name} is {size:.0f} kB at {width} pixels wide, "
                               f"over the {max_kb:g} kB limit; ask for a smaller width")
        os.replace(partial, png)
    finally:
        partial.unlink(missing_ok=True)
    return width, height


def _hide(view, names):
    """Hide every layer whose full name or name before the purpose is in `names`; returns the names used."""
    wanted = set(names)
    used = set()
    listed = False
    entry = view.begin_layers()
    while not entry.at_end():
        node = entry.current()
        if not node.has_children():
            listed = True
            full = node.name
            matches = {full, full.split(".")[0]} & wanted
            if matches:
                node.visible = False
                used |= matches
        entry.next()
    return used if listed else None


def _add_comment(path, text):
    """Put a tEXt Comment chunk right after the IHDR chunk of a PNG file."""
    data = path.read_bytes()
    if not data.startswith(PNG_SIGNATURE):
        raise PictureError(f"KLayout wrote no PNG to {path}")
    body = b"Comment\x00" + text.encode("latin-1", "replace")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = len(PNG_SIGNATURE) + 8 + 13 + 4
    path.write_bytes(data[:end] + chunk + data[end:])


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m insetcells.views.picture",
        description="Render the single top cell of a GDS file with the kit's KLayout layer properties into a PNG, "
                    "without a display.",
        epilog="example: 'python -m insetcells.views.picture build/gds/residue_amp.gds amp.png "
               "--hide TopMetal1 TopVia1 MIM Vmim Metal5' shows the devices under the capacitor banks.")
    parser.add_argument("gds", help="GDS file with a single top cell")
    parser.add_argument("png", help="PNG file to write")
    parser.add_argument("--width", type=int, default=WIDTH, help=f"image width in pixels (default: {WIDTH})")
    parser.add_argument("--hide", nargs="+", action="extend", default=[], metavar="LAYER",
                        help="kit layer names to leave out, every purpose (TopMetal1) or one (Metal5.pin)")
    parser.add_argument("--layer-properties", default=None,
                        help="KLayout .lyp file (default: sg13g2.lyp of the kit under PDK_ROOT)")
    parser.add_argument("--max-kb", type=float, default=None,
                        help="fail, and write nothing, when the PNG would be larger than this many kB")
    arguments = parser.parse_args(argv)

    command = " ".join(["python -m insetcells.views.picture"] + list(sys.argv[1:] if argv is None else argv))
    try:
        width, height = render(arguments.gds, arguments.png, arguments.width, arguments.hide,
                               arguments.layer_properties, note=f"Written by {command}", max_kb=arguments.max_kb)
    except PictureError as error:
        print(f"picture failed: {error}", file=sys.stderr)
        return 1
    size = pathlib.Path(arguments.png).stat().st_size / 1000
    print(f"wrote {arguments.png}: {width} x {height} pixels, {size:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
