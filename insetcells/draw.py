import klayout.db as db

from insetcells import tech


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._layers = {}

    @classmethod
    def new(cls, name):
        layout = db.Layout()
        layout.dbu = tech.DBU
        cell = layout.create_cell(name)
        return cls(layout, cell)

    def layer(self, spec):
        if spec not in self._layers:
            self._layers[spec] = self.layout.layer(spec[0], spec[1])
        return self._layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        x1, x2 = sorted((tech.snap(x1), tech.snap(x2)))
        y1, y2 = sorted((tech.snap(y1), tech.snap(y2)))
        if x2 - x1 <= 0 or y2 - y1 <= 0:
            raise ValueError(f"empty box on {spec}: {x1} {y1} {x2} {y2}")
        shape = db.DBox(x1, y1, x2, y2)
        self.cell.shapes(self.layer(spec)).insert(shape)
        return shape

    def polygon(self, spec, region):
        self.cell.shapes(self.layer(spec)).insert(region)

    def text(self, spec, label, x, y):
        self.cell.shapes(self.layer(spec)).insert(db.DText(label, tech.snap(x), tech.snap(y)))

    def pin(self, metal_index, label, x1, y1, x2, y2):
        """Pin shape and port label on metal `metal_index` (0 is Metal1)."""
        self.box(tech.PINS[metal_index], x1, y1, x2, y2)
        self.text(tech.PINS[metal_index], label, (x1 + x2) / 2, (y1 + y2) / 2)

    def region(self, spec):
        return db.Region(self.cell.begin_shapes_rec(self.layer(spec)))

    def bbox(self):
        return self.cell.dbbox()

    def write(self, path):
        self.layout.write(str(path))


def centred_count(length, size, space, margin):
    """How many cuts of `size` at `space` fit in `length` less `margin` at each end."""
    room = length - 2 * margin
    if room < size - 1e-9:
        return 0
    return int((room - size) / (size + space) + 1e-9) + 1


def cut_column(canvas, spec, x, y1, y2, size, space, margin):
    """A column of square cuts centred on x between y1 and y2; returns (first, last) cut edges."""
    return _cut_line(canvas, spec, x, y1, y2, size, space, margin, upright=True)


def cut_row(canvas, spec, y, x1, x2, size, space, margin):
    return _cut_line(canvas, spec, y, x1, x2, size, space, margin, upright=False)


def _cut_line(canvas, spec, across, start, end, size, space, margin, upright):
    count = centred_count(end - start, size, space, margin)
    if count == 0:
        raise ValueError(f"no room for a cut on {spec} between {start} and {end}")
    span = count * size + (count - 1) * space
    first = tech.snap((start + end) / 2 - span / 2)
    for index in range(count):
        near = first + index * (size + space)
        if upright:
            canvas.box(spec, across - size / 2, near, across + size / 2, near + size)
        else:
            canvas.box(spec, near, across - size / 2, near + size, across + size / 2)
    return first, first + span


def via_cut(canvas, lower, x, y):
    """The via cut alone, from metal `lower` to `lower + 1`; the metals are drawn by the caller."""
    size = {4: tech.TV1_A, 5: tech.TV2_A}.get(lower, tech.VX_A)
    half = size / 2
    canvas.box(tech.VIAS[lower], x - half, y - half, x + half, y + half)
