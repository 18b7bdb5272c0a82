"""Comparator offset from the staircase bench's record"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, read_wrdata, staircase_offset  # noqa: E402

PERIOD = 1 / 1024
REFERENCE = 1.0
STEPS = 121


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"offset_post: bad environment: {error}", file=sys.stderr)
        return 2

    try:
        columns = read_wrdata(os.path.join(folder, "offset.txt"))
        offset = staircase_offset(columns, supply, REFERENCE, PERIOD - 1e-6, PERIOD, STEPS)
    except WaveformError as error:
        print(f"offset_post: {error}", file=sys.stderr)
        return 1

    print(f"offset_mv = {offset:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
