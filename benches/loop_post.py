"""Loop figures from the loop bench's record"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, loop_figures, read_wrdata  # noqa: E402

PERIOD = 1 / 1024
SETTLE_CYCLES = 16
CYCLES = 128


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        supply = float(os.environ["SIGNOFF_VDD"])
        logic_supply = float(os.environ["SIGNOFF_VDD_LOGIC"])
    except (KeyError, ValueError) as error:
        print(f"loop_post: bad environment: {error}", file=sys.stderr)
        return 2

    try:
        columns = read_wrdata(os.path.join(folder, "loop.txt"))
        figures = loop_figures(columns, supply, logic_supply, SETTLE_CYCLES * PERIOD, CYCLES)
    except WaveformError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
