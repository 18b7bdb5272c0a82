"""Quantizer figures from the hold bench's record"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, quantizer_figures, read_wrdata  # noqa: E402

PERIOD = 1 / 1024
REFERENCE = 1.0


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"quantizer_post: bad environment: {error}", file=sys.stderr)
        return 2

    try:
        columns = read_wrdata(os.path.join(folder, "quantizer.txt"))
        figures = quantizer_figures(columns, supply, REFERENCE, 2 * PERIOD)
    except WaveformError as error:
        print(f"quantizer_post: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
