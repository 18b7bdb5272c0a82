"""Figures from a bench's record"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import (  # noqa: E402
    WaveformError,
    loop_figures,
    quantizer_figures,
    read_wrdata,
    settle_figures,
    staircase_offset,
)

PERIOD = 1 / 1024
REFERENCE = 1.0
LOOP_SETTLE_CYCLES = 16
LOOP_CYCLES = 128
OFFSET_STEPS = 121


def setting(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError) as error:
        raise WaveformError(f"bad environment: {name}: {error}") from error


def loop(record):
    return loop_figures(record, setting("SIGNOFF_VDD"), setting("SIGNOFF_VDD_LOGIC"),
                        LOOP_SETTLE_CYCLES * PERIOD, LOOP_CYCLES)


def quantizer(record):
    return quantizer_figures(record, setting("SIGNOFF_VDD"), REFERENCE, 2 * PERIOD)


def offset(record):
    return {"offset_mv": staircase_offset(record, setting("SIGNOFF_VDD"), REFERENCE, PERIOD - 1e-6, PERIOD,
                                          OFFSET_STEPS)}


def enable(record):
    return settle_figures(record, setting("SIGNOFF_VDD"))


MEASURES = {"loop": loop, "quantizer": quantizer, "offset": offset, "enable": enable}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in MEASURES:
        print(f"usage: post.py {'|'.join(MEASURES)}", file=sys.stderr)
        return 2
    name = arguments[0]

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise WaveformError("bad environment: SIGNOFF_DIR is not set")
        figures = MEASURES[name](read_wrdata(os.path.join(folder, f"{name}.txt")))
    except WaveformError as error:
        print(f"post.py {name}: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
