"""Small layouts that break or keep each rule that layout/rules.py measures, written at test time."""

import gdstk

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, TOPMETAL2 = (8, 0), (134, 0)
METALS = {"M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}


def box(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def write(path, draw):
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("case")
    draw(cell)
    library.write_gds(str(path))
    return path


def nplus_from_tie(distance, in_well=False):
    """An N+ area the given distance (um) to the right of a substrate tie."""
    def draw(cell):
        box(cell, ACTIV, 0, 0, 1, 1)
        box(cell, PSD, -0.2, -0.2, 1.2, 1.2)
        box(cell, ACTIV, 1 + distance, 0, 2 + distance, 1)
        if in_well:
            box(cell, NWELL, distance, -1, 3 + distance, 2)
    return draw


def nplus_alone(cell):
    box(cell, ACTIV, 0, 0, 1, 1)


def beside_line(layer, width, space, run, length=None):
    """A line of the given width with a narrow neighbour space (um) away over a run (um)."""
    length = length or run + 2
    def draw(cell):
        box(cell, layer, 0, 0, length, width)
        box(cell, layer, 1, width + space, 1 + run, width + space + 0.25)
    return draw


def wide_pair(layer, width, space, run):
    """Two lines of the given width side by side over a run (um)."""
    def draw(cell):
        box(cell, layer, 0, 0, run, width)
        box(cell, layer, 0, width + space, run, 2 * width + space)
    return draw


CASES = {
    "lu_far": (nplus_from_tie(21.0), "LU.b"),
    "lu_near": (nplus_from_tie(19.0), None),
    "lu_in_well": (nplus_from_tie(30.0, in_well=True), None),
    "lu_no_tie": (nplus_alone, "LU.b"),
    "m1_wide_close": (beside_line(METAL1, 0.4, 0.2, 2.0), "M1.e"),
    "m1_wide_spaced": (beside_line(METAL1, 0.4, 0.23, 2.0), None),
    "m1_narrow_close": (beside_line(METAL1, 0.28, 0.2, 2.0), None),
    "m1_very_wide_close": (beside_line(METAL1, 11.0, 0.5, 11.0), "M1.f"),
    "m1_very_wide_spaced": (beside_line(METAL1, 11.0, 0.65, 11.0), None),
    "tm2_wide_close": (wide_pair(TOPMETAL2, 6.0, 4.0, 60.0), "TM2.bR"),
    "tm2_wide_spaced": (wide_pair(TOPMETAL2, 6.0, 5.5, 60.0), None),
    "tm2_wide_short_run": (wide_pair(TOPMETAL2, 6.0, 4.0, 40.0), None),
}

for name, layer in METALS.items():
    CASES.update({
        f"{name.lower()}_wide_close": (beside_line(layer, 0.5, 0.22, 2.0), f"{name}.e"),
        f"{name.lower()}_wide_spaced": (beside_line(layer, 0.5, 0.25, 2.0), None),
        f"{name.lower()}_wide_short_run": (beside_line(layer, 0.5, 0.22, 0.8), None),
        f"{name.lower()}_very_wide_close": (beside_line(layer, 11.0, 0.5, 11.0), f"{name}.f"),
        f"{name.lower()}_very_wide_spaced": (beside_line(layer, 11.0, 0.65, 11.0), None),
    })
