"""Figures from a bench's record"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import (  # noqa: E402
    LOOP_CYCLES,
    LOOP_SETTLE_CYCLES,
    WaveformError,
    loop_figures,
    out_of_range_figures,
    quantizer_figures,
    read_wrdata,
    reset_figures,
    retimer_figures,
    ripple_figures,
    search_offset,
    settle_figures,
    shifter_figures,
)

PERIOD = 1 / 1024
OFFSET_RESOLUTION = 0.5e-3
RIPPLE_PHASES = (0, 90, 180, 270)
RETIMER_CYCLES = 24
RETIMER_IDD_EDGES = (3, 13)
SHIFTER_CYCLES = 16
OUT_OF_RANGE_CYCLES = 32


def setting(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError) as error:
        raise WaveformError(f"bad environment: {name}: {error}") from error


def loop(record):
    return loop_figures(record, setting("SIGNOFF_VDD"), setting("SIGNOFF_VDD_LOGIC"),
                        LOOP_SETTLE_CYCLES * PERIOD, LOOP_CYCLES)


def out_of_range(record):
    return out_of_range_figures(record, setting("SIGNOFF_VDD"), setting("SIGNOFF_VDD_LOGIC"),
                                LOOP_SETTLE_CYCLES * PERIOD, OUT_OF_RANGE_CYCLES)


def quantizer(record):
    return quantizer_figures(record, setting("SIGNOFF_VDD"), 2 * PERIOD)


def offset(record):
    return {"offset_mv": search_offset(record, setting("SIGNOFF_VDD"), OFFSET_RESOLUTION)}


def enable(record):
    return settle_figures(record, setting("SIGNOFF_VDD"))


def ripple(folder):
    """The ripple bench writes one record a run: ripple_clean.txt and ripple_PHASE.txt."""
    runs = {"clean": read_wrdata(os.path.join(folder, "ripple_clean.txt"))}
    for phase in RIPPLE_PHASES:
        runs[phase] = read_wrdata(os.path.join(folder, f"ripple_{phase}.txt"))
    return ripple_figures(runs, setting("SIGNOFF_VDD"), RIPPLE_PHASES)


def retimer(record):
    return retimer_figures(record, setting("SIGNOFF_VDD"), RETIMER_CYCLES, RETIMER_IDD_EDGES)


def level_down(record):
    supply, logic_supply = setting("SIGNOFF_VDD"), setting("SIGNOFF_VDD_LOGIC")
    figures = shifter_figures(record, supply, logic_supply, SHIFTER_CYCLES)
    figures.update(reset_figures(record, supply, logic_supply))
    return figures


# Each of these reads the record NAME.txt; ripple reads its folder of runs.
MEASURES = {"loop": loop, "out_of_range": out_of_range, "quantizer": quantizer, "offset": offset, "enable": enable,
            "retimer": retimer, "level_down": level_down}
FOLDER_MEASURES = {"ripple": ripple}
NAMES = [*MEASURES, *FOLDER_MEASURES]


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in NAMES:
        print(f"usage: post.py {'|'.join(NAMES)}", file=sys.stderr)
        return 2
    name = arguments[0]

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise WaveformError("bad environment: SIGNOFF_DIR is not set")
        if name in FOLDER_MEASURES:
            figures = FOLDER_MEASURES[name](folder)
        else:
            figures = MEASURES[name](read_wrdata(os.path.join(folder, f"{name}.txt")))
    except WaveformError as error:
        print(f"post.py {name}: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
