"""The decimator's RTL in Icarus against the model's words and flags, on one bitstream"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
from model.modulator import Loop  # noqa: E402
from model.pulse import exponential_pulse  # noqa: E402
from model.reading import DECIMATION, range_flags, sinc2_words  # noqa: E402

LINE = re.compile(r"word (\d+) over ([01]) under ([01])")
COUNT = re.compile(r"(bits|words) = (\d+)")


def parse(text):
    """Words and flags that the stream bench printed, and its counts; anything else fails."""
    words, counts = [], {}
    for line in text.splitlines():
        if match := LINE.fullmatch(line.strip()):
            words.append((int(match[1]), match[2] == "1", match[3] == "1"))
        elif match := COUNT.fullmatch(line.strip()):
            counts[match[1]] = int(match[2])
        elif line.strip():
            raise ValueError(f"unread line: {line.strip()}")
    if set(counts) != {"bits", "words"} or counts["words"] != len(words):
        raise ValueError(f"counts {counts} do not match {len(words)} words")
    return words, counts["bits"]


def stream_bits():
    """A model bitstream in range, over range for two frames from phase 256, in range, under range
    for two frames from phase 100, and in range again: 20 frames from the decimator's reset."""
    loop = Loop.of_cell(exponential_pulse(1.93e-6, 488.28e-6), 1024)
    skip = loop.settle_cycles()
    inputs = np.full(skip + 20 * DECIMATION, 0.4 * loop.full_scale)
    inputs[skip + 4 * DECIMATION + 256 : skip + 6 * DECIMATION + 256] = 1.25 * loop.full_scale
    inputs[skip + 11 * DECIMATION + 100 : skip + 13 * DECIMATION + 100] = -0.2 * loop.full_scale
    _, bits = loop.run_series(loop.constant_drive(inputs), keep_bits=True)
    return bits[skip:]


def simulate(bits, folder):
    """Run the stream bench on bits and return what it printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")
    path = os.path.join(folder, "bits.txt")
    with open(path, "w") as handle:
        handle.writelines(f"{int(bit)}\n" for bit in bits)
    program = os.path.join(folder, "stream.vvp")
    subprocess.run(["iverilog", "-g2012", "-I", "tb", "-s", "decimator_stream_tb", "-o", program, "rtl/decimator.sv",
                    "tb/decimator_stream_tb.sv"], cwd=ROOT, check=True, capture_output=True, text=True, timeout=300)
    done = subprocess.run(["vvp", "-n", program, f"+bits={path}"], cwd=ROOT, capture_output=True, text=True,
                          timeout=300)
    if done.returncode != 0:
        raise RuntimeError(f"vvp exited with {done.returncode}: {done.stdout}{done.stderr}")
    return done.stdout


class RtlAgainstModel(unittest.TestCase):
    def test_words_and_flags_agree(self):
        bits = stream_bits()
        with tempfile.TemporaryDirectory(prefix="decimator_stream_") as folder:
            printed, count = parse(simulate(bits, folder))
        model_words = sinc2_words(bits)
        over, under = range_flags(bits)
        model = list(zip(model_words.tolist(), over.tolist(), under.tolist()))
        print(f"\n{count} bits, {len(printed)} words from the RTL, {len(model)} from the model, "
              f"{sum(over)} over and {sum(under)} under range")
        self.assertEqual(count, len(bits))
        # the stream must exercise both flags and clear words, or the comparison proves little
        self.assertTrue(any(over) and any(under) and not all(over | under))
        self.assertEqual(printed, model)


class Parse(unittest.TestCase):
    def test_known_output(self):
        words, count = parse("word 5 over 1 under 0\nword 7 over 0 under 1\nbits = 1536\nwords = 2\n")
        self.assertEqual(words, [(5, True, False), (7, False, True)])
        self.assertEqual(count, 1536)

    def test_garbled_or_missing_fails(self):
        for text in ("word 5 over 2 under 0\nbits = 1\nwords = 1\n", "word 5 over 1 under 0\nbits = 1\n",
                     "word 5 over 1 under 0\nbits = 1\nwords = 2\n", "", "FATAL: line 3 is not a bit\n"):
            with self.subTest(text=text), self.assertRaises(ValueError):
                parse(text)


if __name__ == "__main__":
    unittest.main()
