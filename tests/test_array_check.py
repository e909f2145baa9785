import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

from layout.array_check import (
    LayoutError, Segment, centroid_offsets, drain_capacitance, extract_segments, missing_dummies,
    orientation_misfits, spice_number, spread_pct)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PITCH_X = 22.0
PITCH_Y = 7.5

# the drawn placement, top row first
PLACEMENT = [
    "----------",
    "-76543210-",
    "-32107654-",
    "-45670123-",
    "-01234567-",
    "----------",
]


def array(placement=PLACEMENT, sides=None):
    segments = []
    for row, text in enumerate(placement):
        for column, mark in enumerate(text):
            x, y = column * PITCH_X, -row * PITCH_Y
            if mark == "-":
                segments.append(Segment(x, y, None, None))
            else:
                side = sides.get((row, column), "+x") if sides else "+x"
                segments.append(Segment(x, y, int(mark), side))
    return segments


def swapped(placement, row, first, second):
    text = list(placement[row])
    text[first], text[second] = text[second], text[first]
    return placement[:row] + ["".join(text)] + placement[row + 1:]


class Centroid(unittest.TestCase):
    def test_drawn_placement_is_centred(self):
        self.assertTrue(all(offset < 1e-9 for offset in centroid_offsets(array()).values()))

    def test_neighbours_swapped(self):
        # cell 0 moves one pitch right in one of its four segments: its centroid moves a quarter pitch
        offsets = centroid_offsets(array(swapped(PLACEMENT, 4, 1, 2)))
        self.assertAlmostEqual(offsets[0], PITCH_X / 4)
        self.assertAlmostEqual(offsets[1], PITCH_X / 4)
        self.assertAlmostEqual(max(offsets[cell] for cell in range(2, 8)), 0)

    def test_worst_in_both_orders(self):
        low_first = swapped(swapped(PLACEMENT, 4, 1, 4), 1, 1, 2)
        high_first = swapped(swapped(PLACEMENT, 4, 1, 2), 1, 1, 4)
        first = centroid_offsets(array(low_first))
        second = centroid_offsets(array(high_first))
        self.assertAlmostEqual(max(first.values()), 3 * PITCH_X / 4)
        self.assertAlmostEqual(max(second.values()), 3 * PITCH_X / 4)
        self.assertGreater(first[0], first[7])
        self.assertGreater(second[7], second[0])

    def test_cell_without_segment_fails(self):
        placement = [text.replace("5", "4") for text in PLACEMENT]
        with self.assertRaises(LayoutError):
            centroid_offsets(array(placement))


class Orientation(unittest.TestCase):
    def test_one_orientation(self):
        self.assertEqual(orientation_misfits(array()), 0)

    def test_minority_counted_in_both_orders(self):
        few = {(1, 1): "-x", (3, 5): "+y"}
        most = {(row, column): "-x" for row in range(1, 5) for column in range(1, 9)}
        most.update({(1, 1): "+x", (3, 5): "+y"})
        self.assertEqual(orientation_misfits(array(sides=few)), 2)
        self.assertEqual(orientation_misfits(array(sides=most)), 2)


class Dummies(unittest.TestCase):
    def test_whole_ring(self):
        self.assertEqual(missing_dummies(array()), 0)

    def test_removed_dummies(self):
        segments = array()
        corner = segments[0]
        side = next(segment for segment in segments if segment.cell is None and segment.y == -PITCH_Y)
        self.assertEqual(missing_dummies([segment for segment in segments if segment != corner]), 1)
        self.assertEqual(missing_dummies([segment for segment in segments if segment not in (corner, side)]), 2)

    def test_ring_without_dummies(self):
        segments = [segment for segment in array() if segment.cell is not None]
        self.assertEqual(missing_dummies(segments), 28)


NETLIST = """* dac_array, extracted
.subckt dac_array d0 d1 d2 d3 d4 d5 d6 d7 vbn vss
X0 d0 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20
C0 d0 d1 100f
C1 d2 vss 2e-13
C2 d3 vss
+ 202f
C3 d4 vss 0.201p
C4 d5 vss 200f
C5 d6 vss 200f
C6 d7 vss 200f
C7 d1 vbn 101f
.ends
.subckt other a d0
C0 a d0 1p
.ends
"""


class DrainCapacitance(unittest.TestCase):
    def test_totals(self):
        totals = drain_capacitance(NETLIST)
        self.assertAlmostEqual(totals["d0"], 100e-15)
        self.assertAlmostEqual(totals["d1"], 201e-15)
        self.assertAlmostEqual(totals["d3"], 202e-15)
        self.assertAlmostEqual(totals["d4"], 201e-15)

    def test_spread_in_both_orders(self):
        self.assertAlmostEqual(spread_pct([100, 101, 102]), 2 / 101 * 100)
        self.assertAlmostEqual(spread_pct([102, 101, 100]), 2 / 101 * 100)

    def test_numbers(self):
        self.assertAlmostEqual(spice_number("1.5f"), 1.5e-15)
        self.assertAlmostEqual(spice_number("3meg"), 3e6)
        self.assertAlmostEqual(spice_number("2.5e-14"), 2.5e-14)
        with self.assertRaises(LayoutError):
            spice_number("12x")

    def test_garbled_value_fails(self):
        with self.assertRaises(LayoutError):
            drain_capacitance(NETLIST.replace("0.201p", "0.2o1p"))

    def test_incomplete_line_fails(self):
        with self.assertRaises(LayoutError):
            drain_capacitance(NETLIST.replace("C4 d5 vss 200f", "C4 d5 vss"))

    def test_drain_without_capacitance_fails(self):
        with self.assertRaises(LayoutError):
            drain_capacitance(NETLIST.replace("C6 d7 vss 200f\n", ""))

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(LayoutError):
            drain_capacitance(NETLIST.replace("dac_array", "dac_other"))


def draw_nfet(cell, layers, x, y, gate_label, left_label, right_label):
    """A 2 um long nfet at (x, y) in um, source and drain strips in metal1 left and right of the gate."""
    def box(layer, x1, y1, x2, y2):
        cell.shapes(layers[layer]).insert(db.DBox(x + x1, y + y1, x + x2, y + y2))

    def text(layer, label, px, py):
        cell.shapes(layers[layer]).insert(db.DText(label, db.DTrans(db.DVector(x + px, y + py))))

    box("diff", -1.6, -0.5, 1.6, 0.5)
    box("nsdm", -1.8, -0.7, 1.8, 0.7)
    box("poly", -1.0, -0.8, 1.0, 1.4)
    for side, label in ((-1, left_label), (1, right_label)):
        box("licon", side * 1.3 - 0.085, -0.085, side * 1.3 + 0.085, 0.085)
        box("li", side * 1.3 - 0.1, -0.3, side * 1.3 + 0.1, 0.3)
        box("mcon", side * 1.3 - 0.085, -0.085, side * 1.3 + 0.085, 0.085)
        box("met1", side * 1.3 - 0.15, -0.3, side * 1.3 + 0.15, 0.3)
        text("met1_text", label, side * 1.3, 0)
    box("licon", -0.085, 1.1, 0.085, 1.27)
    box("li", -0.3, 1.05, 0.3, 1.35)
    text("li_text", gate_label, 0, 1.2)


class Extraction(unittest.TestCase):
    def write(self, folder, devices, top="dac_array"):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(top)
        numbers = {"diff": (65, 20), "nsdm": (93, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
                   "mcon": (67, 44), "met1": (68, 20), "met1_text": (68, 5), "li_text": (67, 5)}
        layers = {name: layout.layer(*number) for name, number in numbers.items()}
        for device in devices:
            draw_nfet(cell, layers, *device)
        path = os.path.join(folder, "array.gds")
        layout.write(path)
        return path

    def test_known_devices(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, [
                (0, 0, "vbn", "vss", "d3"),
                (10, 5, "vbn", "d6", "vss"),
                (20, 0, "vss", "vss", "vss"),
            ])
            segments = sorted(extract_segments(path))
        self.assertEqual(len(segments), 3)
        self.assertEqual(segments[0], Segment(0, 0, 3, "+x"))
        self.assertEqual(segments[1], Segment(10, 5, 6, "-x"))
        self.assertEqual(segments[2], Segment(20, 0, None, None))

    def test_gate_on_a_drain_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, [(0, 0, "d2", "vss", "d3")])
            with self.assertRaises(LayoutError):
                extract_segments(path)

    def test_wrong_top_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, [(0, 0, "vbn", "vss", "d3")], top="other")
            with self.assertRaises(LayoutError):
                extract_segments(path)

    def test_missing_file_fails(self):
        with self.assertRaises(LayoutError):
            extract_segments(os.path.join(ROOT, "build", "no_such_layout.gds"))

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "array.gds")
            with open(path, "wb") as handle:
                handle.write(b"\x00\x06\x00\x02garbled layout")
            with self.assertRaises(LayoutError):
                extract_segments(path)

    def test_command_fails_without_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, [(0, 0, "vbn", "vss", "d3")])
            environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
            done = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "array_check.py"), path],
                                  capture_output=True, text=True, env=environment)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
