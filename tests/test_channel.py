"""The channel bench's choice of windows at each supply."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import channel  # noqa: E402


class WindowsAtSupply(unittest.TestCase):
    def names(self, supply):
        return [name for name, _ in channel.windows_at(supply)]

    def test_every_window_in_the_specified_range(self):
        for supply in (1.4, 1.5, 1.6):
            self.assertEqual(self.names(supply), ["zero", "plus", "minus"])

    def test_the_plus_window_alone_below_it(self):
        self.assertEqual(self.names(1.3), ["plus"])
        self.assertEqual(self.names(1.399), ["plus"])

    def test_the_plus_window_keeps_its_strain(self):
        strains = dict(channel.windows_at(1.3))
        self.assertAlmostEqual(strains["plus"], dict(channel.WINDOWS)["plus"])
        self.assertGreater(strains["plus"], 0)


if __name__ == "__main__":
    unittest.main()
