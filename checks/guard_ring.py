# Guard-ring check

import argparse
import os
import sys

import klayout.db as db

MIN_WIDTH = 0.51
GROUND = "vss"

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
PSDM = (94, 20)
DIODE_ID = (81, 23)
CONDUCTORS = [(66, 44), (67, 20), (67, 44), (68, 20)]
LABELS = {(67, 20): [(67, 5), (67, 16)], (68, 20): [(68, 5), (68, 16)]}


def undecided(message):
    print(f"guard_ring: ERROR {message}")
    sys.exit(2)


def load(path, cell_name):
    if not os.path.isfile(path):
        undecided(f"no such file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        undecided(f"cannot read {path} ({str(error).splitlines()[0]})")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            undecided(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            undecided(f"{path} has {len(tops)} top cells, name one with --cell")
        cell = tops[0]

    # Flatten the loaded copy so that labels and shapes from every level meet
    cell.flatten(True)
    return layout, cell


def region(layout, cell, layer):
    return db.Region(cell.shapes(layout.layer(*layer)))


def has_ground_label(layout, cell):
    for layers in LABELS.values():
        for layer in layers:
            for shape in cell.shapes(layout.layer(*layer)).each(db.Shapes.STexts):
                if shape.text_string.lower() == GROUND:
                    return True
    return False


def ground_rings(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    ring = (l2n.make_layer(layout.layer(*TAP), "tap")
            & l2n.make_layer(layout.layer(*PSDM), "psdm")) - l2n.make_layer(layout.layer(*NWELL), "nwell")
    l2n.register(ring, "ring")

    # Stack ring, licon, li1, mcon, met1
    stack = [ring] + [l2n.make_layer(layout.layer(*layer), f"{layer[0]}_{layer[1]}") for layer in CONDUCTORS]
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(stack[-1])

    # Attach label texts and pin boxes
    for metal, layers in LABELS.items():
        conductor = stack[1 + CONDUCTORS.index(metal)]
        for layer in layers:
            l2n.connect(conductor, l2n.make_text_layer(layout.layer(*layer), f"{layer[0]}_{layer[1]}_text"))
        pin = l2n.make_layer(layout.layer(*layers[1]), f"{layers[1][0]}_{layers[1][1]}_pin")
        l2n.connect(pin)
        l2n.connect(conductor, pin)

    l2n.extract_netlist()
    tied = db.Region()
    for net in l2n.netlist().circuit_by_name(cell.name).each_net():
        if GROUND in net.name.lower().split(","):
            tied += l2n.shapes_of_net(net, ring, True)
    return tied


def enclosing_ring(island, rings):
    # Take the innermost ring when rings are nested
    best_ring = None
    best_area = None
    for ring in rings.each():
        for index in range(ring.holes()):
            hole = db.Polygon(list(ring.each_point_hole(index)))
            inside = not db.Region(island).inside(db.Region(hole)).is_empty()
            if inside and (best_area is None or hole.area() < best_area):
                best_ring = ring
                best_area = hole.area()
    return best_ring


def narrowest(ring):
    # Use the ring's extent as the limit, so that the narrowest width is reported even when it passes
    box = ring.bbox()
    pairs = db.Region(ring).width_check(max(box.width(), box.height()) + 1)
    return min(pair.distance() for pair in pairs.each())


def main():
    parser = argparse.ArgumentParser(description="Check p+ guard rings around diode anode islands.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--min-width", type=float, default=MIN_WIDTH, help="um")
    args = parser.parse_args()
    if args.min_width <= 0:
        undecided(f"min width {args.min_width} um is not positive")

    layout, cell = load(args.gds, args.cell)
    dbu = layout.dbu
    min_width = round(args.min_width / dbu)

    # Find anode islands and substrate rings
    islands = (region(layout, cell, DIFF) & region(layout, cell, PSDM) & region(layout, cell, NWELL)).merged()
    islands = islands.interacting(region(layout, cell, DIODE_ID))
    if islands.is_empty():
        undecided(f"no anode island in {cell.name}")
    if not has_ground_label(layout, cell):
        undecided(f"no {GROUND} label in {cell.name}")

    # Split rings at corner-only contacts, which do not close a ring
    rings = ((region(layout, cell, TAP) & region(layout, cell, PSDM)) - region(layout, cell, NWELL)).merged(True, 0)
    tied = ground_rings(layout, cell)

    # Check each island
    count = islands.count()
    failed = 0
    for island in sorted(islands.each(), key=lambda polygon: (polygon.bbox().center().x, polygon.bbox().center().y)):
        center = island.bbox().center()
        place = f"island at ({center.x * dbu:.3f}, {center.y * dbu:.3f}) um"
        ring = enclosing_ring(island, rings)
        if ring is None:
            failed += 1
            print(f"guard_ring: {place}, closed no, narrowest -, {GROUND} -, fail")
            continue
        width = narrowest(ring)
        grounded = not db.Region(ring).interacting(tied).is_empty()
        good = width >= min_width and grounded
        if not good:
            failed += 1
        print(f"guard_ring: {place}, closed yes, narrowest {width * dbu:.3f} um, "
              f"{GROUND} {'yes' if grounded else 'no'}, {'pass' if good else 'fail'}")

    if failed:
        print(f"guard_ring: FAIL {cell.name}, {failed} of {count} islands fail")
        sys.exit(1)
    print(f"guard_ring: PASS {cell.name}, {count} islands")


if __name__ == "__main__":
    main()
