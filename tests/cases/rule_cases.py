import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD = (1, 0), (14, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)


def box(cell, layout, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def tie(cell, layout, x, y):
    box(cell, layout, ACTIV, x, y, x + 1, y + 1)
    box(cell, layout, PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, *corners in shapes:
        box(cell, layout, layer, *corners)
    tie(cell, layout, -2, 0)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


# one N+ strip from the tie at -2..-1 um; its far end at 19.5 um passes, at 20.5 um fails
NEAR_STRIP = (ACTIV, 0, 0, 18.5, 0.5)
FAR_STRIP = (ACTIV, 0, 0, 19.5, 0.5)

# each pair: a line just wider than the rule's width and a neighbour beside it
CLEAN = [
    NEAR_STRIP,
    # metal1 at 0.22 over 2 um, and at 0.2 over only 0.9 um
    (METAL1, 0, 10, 2, 10.31), (METAL1, 0, 10.53, 2, 10.7),
    (METAL1, 5, 10, 7, 10.31), (METAL1, 6.1, 10.51, 7, 10.7),
    # metal2 at 0.24 beside a 0.4 um line; a 0.39 um line may have 0.21
    (METAL2, 0, 20, 3, 20.4), (METAL2, 0, 20.64, 3, 20.84),
    (METAL2, 5, 20, 8, 20.39), (METAL2, 5, 20.6, 8, 20.8),
    # metal3 at 0.6 beside a 12 um plate over 12 um
    (METAL3, 0, 30, 12, 42), (METAL3, 12.6, 30, 13, 42),
    # topmetal2 at 5 beside a 6 um line 60 um long
    (TOPMETAL2, 20, 0, 26, 60), (TOPMETAL2, 31, 0, 33, 60),
]

CASES = {
    "clean": CLEAN,
    "lu_far": [FAR_STRIP],
    "metal1_close": [(METAL1, 0, 10, 2, 10.31), (METAL1, 0, 10.52, 2, 10.7)],
    "metal2_close": [(METAL2, 0, 20, 3, 20.4), (METAL2, 0, 20.63, 3, 20.83)],
    "metal3_plate_close": [(METAL3, 0, 30, 12, 42), (METAL3, 12.5, 30, 13, 42)],
    "topmetal2_close": [(TOPMETAL2, 20, 0, 26, 60), (TOPMETAL2, 30.9, 0, 33, 60)],
    # 0.5 um beside a 12 um plate breaks only the 0.6 um rule
    "metal1_plate_close": [(METAL1, 0, 30, 12, 42), (METAL1, 12.5, 30, 13, 42)],
    "metal2_plate_close": [(METAL2, 0, 30, 12, 42), (METAL2, 12.5, 30, 13, 42)],
    "metal4_plate_close": [(METAL4, 0, 30, 12, 42), (METAL4, 12.5, 30, 13, 42)],
    "metal5_plate_close": [(METAL5, 0, 30, 12, 42), (METAL5, 12.5, 30, 13, 42)],
    # 0.23 um beside a 0.4 um line breaks only the 0.24 um rule
    "metal3_close": [(METAL3, 0, 20, 3, 20.4), (METAL3, 0, 20.63, 3, 20.83)],
    "metal4_close": [(METAL4, 0, 20, 3, 20.4), (METAL4, 0, 20.63, 3, 20.83)],
    "metal5_close": [(METAL5, 0, 20, 3, 20.4), (METAL5, 0, 20.63, 3, 20.83)],
}


def main(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    for name, shapes in CASES.items():
        print(write(folder, name, shapes))


if __name__ == "__main__":
    main(sys.argv[1])
