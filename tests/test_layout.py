import importlib.util
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("layout_drawing", ROOT / "layout" / "rs_array.py")
drawing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(drawing)

WIRES = {"m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0)}
LABELS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}


def metal3_tracks(path, y):
    """(x of the centre, net) of each vertical metal 3 line that crosses y, left to right, with the
    nets joined through metal 1 to metal 3 and named by their labels."""
    layout = db.Layout()
    layout.read(str(path))
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
    layers = {name: extractor.make_layer(layout.layer(*spec), name) for name, spec in WIRES.items()}
    for layer in layers.values():
        extractor.connect(layer)
    for lower, upper in (("m1", "v1"), ("v1", "m2"), ("m2", "v2"), ("v2", "m3")):
        extractor.connect(layers[lower], layers[upper])
    for name, spec in LABELS.items():
        extractor.connect(layers[name], extractor.make_text_layer(layout.layer(*spec), f"{name}_text"))
    extractor.extract_netlist()

    tracks = []
    height = round(y / layout.dbu)
    for polygon in layers["m3"].merged().each():
        box = polygon.bbox()
        if box.height() > box.width() and box.bottom <= height <= box.top:
            x = box.center().x * layout.dbu
            net = extractor.probe_net(layers["m3"], db.DPoint(x, y))
            tracks.append((x, net.expanded_name() if net else ""))
    return sorted(tracks)


class Shield(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        drawing.build(Path(cls.folder.name))
        cls.cell = metal3_tracks(Path(cls.folder.name) / "rs_bitcell.gds", 1.3)
        cls.array = metal3_tracks(Path(cls.folder.name) / "rs_array.gds", 20.0)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_cell_tracks(self):
        expected = [(drawing.WBL_X, "WBL"), (-drawing.WBL_X, "WBLB"), (drawing.SHIELD_X, "VSS"),
                    (drawing.RBL_TRACK_X, "RBL"), (drawing.READ_VSS_X, "VSS")]
        self.assertEqual(len(self.cell), len(expected), self.cell)
        for (x, net), (want_x, want_net) in zip(self.cell, expected):
            self.assertAlmostEqual(x, want_x, places=3)
            self.assertEqual(net, want_net)

    def test_every_read_bitline_between_vss_tracks(self):
        nets = [net for _, net in self.array]
        for column in range(drawing.COLUMNS):
            with self.subTest(column=column):
                index = nets.index(f"RBL{column}")
                self.assertEqual((nets[index - 1], nets[index + 1]), ("VSS", "VSS"))

    def test_track_count_and_pitch(self):
        # five tracks a column less the edge VSS that each mirrored pair shares, and the three straps
        self.assertEqual(len(self.array), 4.5 * drawing.COLUMNS + 3)
        self.assertAlmostEqual(drawing.WIDTH, 3.885, places=6)
        self.assertAlmostEqual(drawing.HEIGHT, 2.57, places=6)
        first = dict((net, x) for x, net in self.array)
        self.assertAlmostEqual(first["RBL0"], drawing.RBL_TRACK_X - drawing.LEFT, places=3)
        self.assertAlmostEqual(first["RBL1"], 2 * drawing.WIDTH - (drawing.RBL_TRACK_X - drawing.LEFT), places=3)


if __name__ == "__main__":
    unittest.main()
