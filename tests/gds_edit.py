"""Edits of generated GDS files with klayout.db, for the layout check tests."""

import klayout.db as db

from kadri import KadriError
from kadri.checks.layout import run

# sky130 GDS numbers
DIFF = (65, 20)
TAP = (65, 44)
MET1 = (68, 20)
MET3 = (70, 20)
MET3_LABEL = (70, 5)



class Gds:
    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()

    def nm(self, um):
        return int(round(um / self.layout.dbu))

    def region(self, pair):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*pair)))

    def instances_at(self, centres, diff=DIFF):
        """Top-level unit instances whose diffusion is centred on one of the given points (um)."""
        wanted = {(self.nm(x), self.nm(y)) for x, y in centres}
        found = []
        diff = self.layout.layer(*diff)
        for instance in self.top.each_inst():
            box = instance.bbox_per_layer(diff)
            if not box.empty() and (box.center().x, box.center().y) in wanted:
                found.append(instance)
        assert len(found) == len(wanted), f"found {len(found)} of {len(wanted)} units"
        return found

    def move(self, instances, dx_nm=0, dy_nm=0):
        for instance in instances:
            instance.transform(db.Trans(db.Vector(dx_nm, dy_nm)))

    def delete(self, instances):
        for instance in instances:
            instance.delete()

    def replace(self, pair, region):
        layer = self.layout.layer(*pair)
        self.top.shapes(layer).clear()
        self.top.shapes(layer).insert(region)

    def add(self, pair, box_um):
        layer = self.layout.layer(*pair)
        self.top.shapes(layer).insert(db.DBox(*box_um))

    def label(self, pair, text, x_um, y_um):
        layer = self.layout.layer(*pair)
        self.top.shapes(layer).insert(db.DText(text, x_um, y_um))

    def unlabel(self, text):
        removed = 0
        for index in self.layout.layer_indexes():
            shapes = self.top.shapes(index)
            for shape in list(shapes.each(db.Shapes.STexts)):
                if shape.text_string == text:
                    shapes.erase(shape)
                    removed += 1
        assert removed, f"no label {text}"

    def save(self, path):
        self.layout.write(str(path))
        return path


def flat_taps(gds):
    """The tap layer of the whole cell, merged into the top cell, so it can be cut."""
    region = gds.region(TAP)
    for cell in gds.layout.each_cell():
        if cell.cell_index() != gds.top.cell_index():
            cell.shapes(gds.layout.layer(*TAP)).clear()
    return region.merged()


def run_checks(kit, path, **options):
    """Run the layout checks; returns whether they passed, their lines and the error."""
    lines = []
    try:
        run(kit, path, out=lines.append, **options)
    except KadriError as error:
        return False, lines, str(error)
    return True, lines, ""
