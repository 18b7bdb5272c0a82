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

PERIOD = 1 / 1024


def write_offset_record(folder, threshold):
    """Staircase from -15 mV in 0.25 mV steps a period, moving mid-period, d high below threshold."""
    with open(os.path.join(folder, "offset.txt"), "w") as handle:
        handle.write(" time d solution\n")
        for index in range(121 * 20 + 21):
            time = index * PERIOD / 20
            level = -15e-3 + 0.25e-3 * int(time / PERIOD + 0.5)
            handle.write(f" {time:.12e} {3.3 if level < threshold else 0.0:.6e} {1.0 + level:.9e}\n")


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
