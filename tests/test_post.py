"""Post script tests"""

import contextlib
import io
import os
import sys
import tempfile
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import post  # noqa: E402



def write_offset_record(folder, threshold):
    """Bisection from -16 mV to 16 mV in seven trials, d high while the level is below threshold."""
    low, high = -16e-3, 16e-3
    with open(os.path.join(folder, "offset.txt"), "w") as handle:
        handle.write(" trial level d d_n\n")
        for index in range(7):
            level = (low + high) / 2
            one = level < threshold
            handle.write(f" {index} {level:.9e} {3.3 if one else 0.0} {0.0 if one else 3.3}\n")
            low, high = (level, high) if one else (low, level)


def run(arguments, environment):
    output = io.StringIO()
    with mock.patch.dict(os.environ, environment, clear=True), contextlib.redirect_stdout(output), \
            contextlib.redirect_stderr(io.StringIO()):
        status = post.main(arguments)
    return status, output.getvalue()


class Post(unittest.TestCase):
    def test_offset_from_a_record(self):
        with tempfile.TemporaryDirectory() as folder:
            write_offset_record(folder, 3.1e-3)
            status, output = run(["offset"], {"SIGNOFF_DIR": folder, "SIGNOFF_VDD": "3.3"})
        self.assertEqual(status, 0)
        self.assertEqual(output.strip(), "offset_mv = 3.125")

    def test_unknown_measure_fails(self):
        status, _ = run(["nosuch"], {})
        self.assertEqual(status, 2)

    def test_missing_supply_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_offset_record(folder, 0.0)
            status, output = run(["offset"], {"SIGNOFF_DIR": folder})
        self.assertEqual(status, 1)
        self.assertEqual(output, "")

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, _ = run(["loop"], {"SIGNOFF_DIR": folder, "SIGNOFF_VDD": "3.3", "SIGNOFF_VDD_LOGIC": "1.2"})
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
