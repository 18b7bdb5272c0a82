"""DAC settling figures from the enable bench's record"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, read_wrdata, settle_figures  # noqa: E402


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"enable_post: bad environment: {error}", file=sys.stderr)
        return 2

    try:
        figures = settle_figures(read_wrdata(os.path.join(folder, "enable.txt")), supply)
    except WaveformError as error:
        print(f"enable_post: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
