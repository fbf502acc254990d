"""EXTBlock on rppd"""

import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    # Mark every pSD shape that holds a silicide-blocked poly body
    bodies = region(POLYRES) & region(SALBLOCK)
    marks = region(PSD).interacting(bodies)
    if marks.is_empty():
        sys.exit(f"{path}: no rppd body found")
    top.shapes(layout.layer(*EXTBLOCK)).insert(marks)
    layout.write(path)
    print(f"{path}: EXTBlock on {marks.count()} resistor areas")


if __name__ == "__main__":
    main(sys.argv[1])
