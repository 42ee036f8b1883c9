"""Implant enclosure of the drawn cells, SKY130 rules psd.5a/psd.5b and nsd.5a/nsd.5b: psdm reaches at least
0.125 um past every p diffusion or tap, and nsdm past every n one, except along a butting edge, where the other
implant takes over. The kit's KLayout deck and Magic's rules here do not check it.

    python layout/implants.py build/gds/slice.gds build/gds/adjuster.gds

prints each miss as rule, cell and the middle of the short edge in the cell's um, and exits 1 on any miss or on
a file that can't be read."""
import sys

import klayout.db as db

# the rule and the kit's layer numbers, kept apart from devices.py so that the check shares no value with the drawing
ENCLOSURE = 0.125
LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}


def misses(path):
    """[(rule, cell, x, y, enclosure)] of one GDS file's top cell."""
    layout = db.Layout()
    layout.read(str(path))  # raises on a missing or garbled file
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    active = (region("diff") + region("tap")).merged()
    implants = {"p": region("psdm"), "n": region("nsdm")}
    found = []
    for kind, other, rule in (("p", "n", "psd.5"), ("n", "p", "nsd.5")):
        implant = implants[kind]
        own = active.interacting(implant) - implants[other]
        butting = (active & implants[other]).sized(1)
        for uncovered in (own - implant).each():
            box = uncovered.bbox()
            found.append((rule, top.name, box.center().x * layout.dbu, box.center().y * layout.dbu, 0.0))
        pairs = own.enclosed_check(implant, round(ENCLOSURE / layout.dbu))
        for pair in pairs.each():
            inner = db.Edges([pair.first]).outside_part(butting)
            if inner.is_empty():
                continue
            middle = pair.first.bbox().center()
            found.append((rule, top.name, middle.x * layout.dbu, middle.y * layout.dbu,
                          pair.distance() * layout.dbu))
    return found


def main(paths):
    status = 0 if paths else 1
    for path in paths:
        try:
            found = misses(path)
        except Exception as error:  # a file that can't be read is a failure, never a pass
            print(f"{path}: not checked: {error}")
            status = 1
            continue
        for rule, cell, x, y, enclosure in found:
            print(f"{rule}: {cell}: enclosure {enclosure:.3f} um < {ENCLOSURE} um at ({x:.3f}, {y:.3f})")
        print(f"{path}: {len(found)} implant enclosure misses")
        status |= bool(found)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
