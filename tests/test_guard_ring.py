# Guard-ring check tests

import os
import random
import re
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join("checks", "guard_ring.py")
UNIT_GDS = os.path.join("build", "gds", "diode_unit.gds")

DRAWN_WIDTH = 0.51
RING_INNER = 1310
TAP = (65, 44)
DIFF = (65, 20)
DIODE_ID = (81, 23)
LICON = (66, 44)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
CATHODE_MET1 = db.Point(0, -795)


def make_unit_gds(folder):
    path = os.path.join(folder, "diode_unit.gds")
    commands = f"path search +mag\nload diode_unit\ngds write {path}\nquit -noprompt\n"
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile], input=commands,
                   text=True, capture_output=True, cwd=ROOT, check=True)
    return path


def ring_outer(layout, cell):
    return db.Region(cell.shapes(layout.layer(*TAP))).bbox().top


def set_ring(layout, cell, left, right, bottom, top):
    # Redraw the guard-ring tap with one width per side, in nm
    layer = layout.layer(*TAP)
    hole = db.Box(-RING_INNER, -RING_INNER, RING_INNER, RING_INNER)
    outer = db.Box(-RING_INNER - left, -RING_INNER - bottom, RING_INNER + right, RING_INNER + top)
    tap = db.Region(cell.shapes(layer)) & db.Region(hole)
    tap += db.Region(outer) - db.Region(hole)
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(tap)


def cut(layout, cell, layer, box):
    shapes = cell.shapes(layout.layer(*layer))
    remaining = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(remaining)


def move_label(layout, cell, name, point):
    # Drop the label and its pin box, then place both at the point, or nowhere
    labels = cell.shapes(layout.layer(*MET1_LABEL))
    pins = cell.shapes(layout.layer(*MET1_PIN))
    texts = [shape for shape in labels.each() if shape.is_text() and shape.text_string == name]
    boxes = [shape for shape in pins.each()
             if shape.is_box() and any(shape.box.contains(text.text_pos) for text in texts)]
    for shape in texts:
        labels.erase(shape)
    for shape in boxes:
        pins.erase(shape)
    if point is not None:
        cell.shapes(layout.layer(*MET1_LABEL)).insert(db.Text(name, db.Trans(point)))
        cell.shapes(layout.layer(*MET1_PIN)).insert(db.Box(point.x - 75, point.y - 30, point.x + 75, point.y + 30))


class GuardRingTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        source = os.path.join(ROOT, UNIT_GDS)
        cls.unit_gds = source if os.path.isfile(source) else make_unit_gds(cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def load_unit(self):
        layout = db.Layout()
        layout.read(self.unit_gds)
        return layout, layout.cell("diode_unit")

    def write(self, layout, name):
        path = os.path.join(self.folder.name, name + ".gds")
        layout.write(path)
        return path

    def unit_variant(self, name, change):
        layout, cell = self.load_unit()
        change(layout, cell)
        return self.write(layout, name)

    def check(self, path, *options):
        result = subprocess.run([sys.executable, SCRIPT, path, *options],
                                capture_output=True, text=True, cwd=ROOT)
        return result.returncode, result.stdout

    def widths(self, output):
        return {(float(x), float(y)): float(width) for x, y, width in
                re.findall(r"island at \(([-\d.]+), ([-\d.]+)\) um, closed yes, narrowest ([\d.]+) um", output)}

    def assert_pass(self, code, output, summary):
        self.assertEqual(code, 0, output)
        self.assertEqual(output.splitlines()[-1], f"guard_ring: PASS {summary}")

    def assert_fail(self, code, output, summary):
        self.assertEqual(code, 1, output)
        self.assertEqual(output.splitlines()[-1], f"guard_ring: FAIL {summary}")

    def assert_undecided(self, code, output, message):
        self.assertEqual(code, 2, output)
        self.assertEqual(len(output.splitlines()), 1, output)
        self.assertIn(message, output)
        self.assertNotIn("PASS", output)

    # Check the clean unit
    def test_clean_unit_passes_at_drawn_width(self):
        code, output = self.check(self.unit_gds)
        self.assert_pass(code, output, "diode_unit, 1 islands")
        self.assertIn("vss yes", output)
        self.assertAlmostEqual(self.widths(output)[(0.0, 0.0)], DRAWN_WIDTH, places=6)

    # Break the ring geometry
    def test_ring_with_gap_fails(self):
        def notch(layout, cell):
            cut(layout, cell, TAP, db.Box(-100, RING_INNER - 10, 100, ring_outer(layout, cell) + 10))

        path = self.unit_variant("gap", notch)
        code, output = self.check(path)
        self.assert_fail(code, output, "diode_unit, 1 of 1 islands fail")
        self.assertIn("closed no", output)

    def test_ring_closed_at_corner_only_fails(self):
        def corner(layout, cell):
            outer = ring_outer(layout, cell)
            cut(layout, cell, TAP, db.Box(-outer, RING_INNER, -RING_INNER, outer))

        path = self.unit_variant("corner", corner)
        code, output = self.check(path)
        self.assert_fail(code, output, "diode_unit, 1 of 1 islands fail")
        self.assertIn("closed no", output)

    def test_ring_under_min_width_fails(self):
        path = self.unit_variant("narrow", lambda layout, cell: set_ring(layout, cell, 500, 550, 550, 550))
        code, output = self.check(path)
        self.assert_fail(code, output, "diode_unit, 1 of 1 islands fail")
        self.assertAlmostEqual(self.widths(output)[(0.0, 0.0)], 0.50, places=6)

    def test_ring_at_min_width_passes(self):
        path = self.unit_variant("exact", lambda layout, cell: set_ring(layout, cell, 510, 550, 550, 550))
        code, output = self.check(path)
        self.assert_pass(code, output, "diode_unit, 1 islands")
        self.assertAlmostEqual(self.widths(output)[(0.0, 0.0)], 0.51, places=6)

    # Break the ring connection
    def test_vss_label_on_cathode_fails(self):
        path = self.unit_variant("label_on_cathode", lambda layout, cell: move_label(layout, cell, "vss", CATHODE_MET1))
        code, output = self.check(path)
        self.assert_fail(code, output, "diode_unit, 1 of 1 islands fail")
        self.assertIn("vss no", output)

    def test_vss_label_removed_fails(self):
        path = self.unit_variant("label_removed", lambda layout, cell: move_label(layout, cell, "vss", None))
        code, output = self.check(path)
        self.assert_undecided(code, output, "no vss label")

    def test_ring_contacts_removed_fails(self):
        # Keep only the licon inside the n-well, so the vss met1 floats above the ring
        def strip_ring_licon(layout, cell):
            layer = layout.layer(*LICON)
            inside = db.Region(cell.shapes(layer)) & db.Region(db.Box(-1200, -1200, 1200, 1200))
            cell.shapes(layer).clear()
            cell.shapes(layer).insert(inside)

        path = self.unit_variant("no_contacts", strip_ring_licon)
        code, output = self.check(path)
        self.assert_fail(code, output, "diode_unit, 1 of 1 islands fail")
        self.assertIn("vss no", output)

    # Place two islands
    def pair(self, name, narrow_first):
        layout, unit = self.load_unit()
        narrow = layout.cell(layout.add_cell("unit_narrow"))
        wide = layout.cell(layout.add_cell("unit_wide"))
        narrow.copy_tree(unit)
        wide.copy_tree(unit)
        set_ring(layout, narrow, 500, 500, 500, 500)
        set_ring(layout, wide, 600, 600, 600, 600)
        layout.delete_cell(unit.cell_index())
        top = layout.create_cell("pair")
        order = [narrow, wide] if narrow_first else [wide, narrow]
        for index, cell in enumerate(order):
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(index * 6000, 0)))
        return self.write(layout, name), 0.0 if narrow_first else 6.0

    def check_pair(self, narrow_first):
        path, narrow_x = self.pair("pair_narrow_first" if narrow_first else "pair_narrow_second", narrow_first)
        code, output = self.check(path)
        self.assert_fail(code, output, "pair, 1 of 2 islands fail")
        widths = self.widths(output)
        self.assertAlmostEqual(widths[(narrow_x, 0.0)], 0.50, places=6)
        self.assertAlmostEqual(widths[(6.0 - narrow_x, 0.0)], 0.60, places=6)
        self.assertAlmostEqual(min(widths.values()), 0.50, places=6)

    def test_two_islands_narrow_first(self):
        self.check_pair(narrow_first=True)

    def test_two_islands_narrow_second(self):
        self.check_pair(narrow_first=False)

    # Abut units in an array
    def test_abutted_array_passes(self):
        # Step the unit at its ring's outer size, so neighbouring rings abut
        layout, unit = self.load_unit()
        outer = ring_outer(layout, unit)
        pitch = 2 * outer
        for layer in (MET1_LABEL, MET1_PIN):
            unit.shapes(layout.layer(*layer)).clear()
        top = layout.create_cell("array")
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(), db.Vector(pitch, 0), db.Vector(0, pitch), 19, 2))
        move_label(layout, top, "vss", db.Point(pitch * 5, -(RING_INNER + outer) // 2))
        code, output = self.check(self.write(layout, "array"))
        self.assert_pass(code, output, "array, 38 islands")
        self.assertEqual(set(self.widths(output).values()), {(outer - RING_INNER) / 1000})

    # Feed unusable input
    def test_missing_file_fails(self):
        code, output = self.check(os.path.join(self.folder.name, "absent.gds"))
        self.assert_undecided(code, output, "no such file")

    def test_garbled_gds_fails(self):
        path = os.path.join(self.folder.name, "garbled.gds")
        with open(path, "wb") as stream:
            stream.write(random.Random(7).randbytes(4096))
        code, output = self.check(path)
        self.assert_undecided(code, output, "cannot read")

    def test_truncated_gds_fails(self):
        path = os.path.join(self.folder.name, "truncated.gds")
        with open(self.unit_gds, "rb") as source, open(path, "wb") as stream:
            stream.write(source.read()[:-200])
        code, output = self.check(path)
        self.assert_undecided(code, output, "cannot read")

    def test_no_diode_marker_fails(self):
        path = self.unit_variant("no_marker", lambda layout, cell: cell.shapes(layout.layer(*DIODE_ID)).clear())
        code, output = self.check(path)
        self.assert_undecided(code, output, "no anode island")

    def test_no_anode_diff_fails(self):
        path = self.unit_variant("no_anode", lambda layout, cell: cell.shapes(layout.layer(*DIFF)).clear())
        code, output = self.check(path)
        self.assert_undecided(code, output, "no anode island")

    def test_unknown_cell_fails(self):
        code, output = self.check(self.unit_gds, "--cell", "no_such_cell")
        self.assert_undecided(code, output, "no cell no_such_cell")


if __name__ == "__main__":
    os.chdir(ROOT)
    suite = unittest.defaultTestLoader.loadTestsFromTestCase(GuardRingTest)
    result = unittest.TextTestRunner(stream=sys.stdout, verbosity=2).run(suite)
    failed = len(result.failures) + len(result.errors)
    print(f"guard_ring: {result.testsRun - failed - len(result.skipped)} passed, {failed} failed")
    sys.exit(1 if failed else 0)
