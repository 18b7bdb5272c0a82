"""Long-run record tests"""

import os
import random
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from long_run import FRAME, RecordError, long_run_figures, read_record, reference_word  # noqa: E402

PERIOD_PS = 976562500


def decimated(bits):
    """Words of a plain sinc2 by FRAME: two running sums, two differences at the frame rate."""
    first = second = 0
    last_second = last_difference = 0
    words = {}
    for sample, bit in enumerate(bits):
        first += bit
        second += first
        if sample % FRAME == FRAME - 1:
            difference = second - last_second
            words[sample] = difference - last_difference
            last_second, last_difference = second, difference
    return words


def record_rows(bits, held=3, flipped=(), late_strobe=False, wrong_word=None, early_strobe=False):
    """Rows as the wrapper logs them: held edges in reset, the first with the state unknown, then one
    row for each bit."""
    words = decimated(bits)
    rows = []
    for sample in range(-held, len(bits)):
        time = (sample + held + 1) * PERIOD_PS
        if sample < 0:
            rows.append((time, "0", "0", "0", "x" if sample == -held else "0", "x", "x"))
            continue
        retimed = str(bits[sample])
        captured = str(1 - bits[sample]) if sample in flipped else retimed
        closed = sample - 1
        strobe = closed in words and (closed >= 2 * FRAME - 1 or early_strobe)
        if late_strobe and closed == 2 * FRAME - 1:
            strobe = False
        word = words.get(closed, 0) if strobe else 0
        if strobe and closed == wrong_word:
            word += 1
        rows.append((time, "1", retimed, captured, str(sample % FRAME), "1" if strobe else "0", str(word)))
    return rows


def density_bits(density, count):
    """First-order delta-sigma pattern of a constant density."""
    bits, total = [], 0.0
    for _ in range(count):
        total += density
        bit = 1 if total >= 1 else 0
        total -= bit
        bits.append(bit)
    return bits


class ReferenceWord(unittest.TestCase):
    def test_constant_ones(self):
        print("long run: reference of all ones and of a settled density")
        self.assertEqual(reference_word([1] * 2048, 2047), FRAME ** 2)
        self.assertEqual(reference_word([1] * 512, 511), FRAME * (FRAME + 1) // 2)

    def test_matches_running_sums(self):
        print("long run: reference against running sums on a random stream")
        generator = random.Random(7)
        bits = [generator.randint(0, 1) for _ in range(3 * FRAME)]
        for closed, word in decimated(bits).items():
            self.assertEqual(reference_word(bits, closed), word)


class LongRunFigures(unittest.TestCase):
    def test_clean_record(self):
        print("long run: clean record")
        bits = density_bits(0.3125, 2100)
        figures = long_run_figures(record_rows(bits), 2048)
        self.assertEqual(figures["failures"], 0)
        self.assertEqual(figures["capture_errors"], 0)
        self.assertEqual(figures["words"], 3)
        self.assertEqual(figures["cycles"], 2100)
        self.assertAlmostEqual(figures["density_3"], 0.3125, delta=1e-3)

    def test_capture_errors(self):
        print("long run: wrong captured bits")
        bits = density_bits(0.3, 2100)
        self.assertEqual(long_run_figures(record_rows(bits, flipped={5, 900}), 2048)["capture_errors"], 2)

    def test_first_frame_strobe_fails(self):
        print("long run: strobe on the first frame")
        bits = density_bits(0.3, 2100)
        self.assertEqual(long_run_figures(record_rows(bits, early_strobe=True), 2048)["failures"], 1)

    def test_missing_strobe_and_wrong_word(self):
        print("long run: missing strobe, wrong word")
        bits = density_bits(0.3, 2100)
        # a missing strobe counts twice: valid low, and the word left at zero
        self.assertEqual(long_run_figures(record_rows(bits, late_strobe=True), 2048)["failures"], 2)
        self.assertEqual(long_run_figures(record_rows(bits, wrong_word=1535), 2048)["failures"], 1)

    def test_unknown_state_after_release_counts(self):
        print("long run: unknown phase and word after the release")
        rows = record_rows(density_bits(0.3, 2100), held=3)
        rows[3 + 10] = rows[3 + 10][:4] + ("x",) + rows[3 + 10][5:]
        rows[3 + 1024] = rows[3 + 1024][:6] + ("x",)
        self.assertEqual(long_run_figures(rows, 2048)["failures"], 2)

    def test_short_run_fails(self):
        print("long run: record cut short")
        with self.assertRaises(RecordError):
            long_run_figures(record_rows(density_bits(0.3, 1500)), 2048)

    def test_unknown_bit_fails(self):
        print("long run: unknown retimer bit")
        rows = record_rows(density_bits(0.3, 2100))
        rows[10] = rows[10][:2] + ("x",) + rows[10][3:]
        with self.assertRaises(RecordError):
            long_run_figures(rows, 2048)


class ReadRecord(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".log", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_repeated_rows_kept_once(self):
        print("long run: repeated rows")
        path = self.write("100 0 0 0 0 0 0\n100 0 0 0 0 0 0\n200 1 1 1 0 0 0\n")
        self.assertEqual(len(read_record(path)), 2)

    def test_conflicting_rows_fail(self):
        print("long run: two different rows for one edge")
        path = self.write("100 1 0 0 0 0 0\n100 1 0 0 1 0 0\n")
        with self.assertRaises(RecordError):
            read_record(path)

    def test_garbled_and_missing_fail(self):
        print("long run: garbled and missing records")
        with self.assertRaises(RecordError):
            read_record(self.write("1e2 1 0 0 0 0 0\n"))
        with self.assertRaises(RecordError):
            read_record(self.write("100 1 0 0\n"))
        with self.assertRaises(RecordError):
            read_record(self.write(""))
        with self.assertRaises(RecordError):
            read_record(os.path.join(HERE, "cases", "no_such_long_run.log"))


if __name__ == "__main__":
    unittest.main()
