"""Figures of the loop's run through the decimator"""

import os
import sys

FRAME = 512
MINIMUM_CYCLES = 2048


class RecordError(Exception):
    """A co-simulation record that is missing, garbled or cut short."""


def read_record(path):
    """Rows of the log that the decimator's wrapper writes at every clk_logic rise.

    Each row holds the time in ps, rst_n, the retimer's bit, the decimator's input bit, its phase
    before the edge, and valid and word as the previous edges left them. Fields other than the
    time stay text, because the decimator's state is unknown until its first edge in reset. A row written twice for
    the same edge, as ngspice does when it repeats a time point, is kept once if both copies agree.
    """
    if not os.path.isfile(path):
        raise RecordError(f"missing record {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 7:
                raise RecordError(f"line {number}: {len(fields)} fields, expected 7")
            try:
                time = int(fields[0])
            except ValueError as error:
                raise RecordError(f"line {number}: {error}") from error
            row = (time, *fields[1:])
            if rows and rows[-1][0] == time:
                if rows[-1] != row:
                    raise RecordError(f"line {number}: two different rows for the edge at {time} ps")
                continue
            rows.append(row)
    if not rows:
        raise RecordError(f"empty record {path}")
    return rows


def reference_word(bits, last):
    """Sinc2 by FRAME of bits up to index last, with triangular weights and zeros before index 0."""
    total = 0
    for offset in range(2 * FRAME - 1):
        index = last - offset
        if index < 0:
            break
        total += (FRAME - abs(offset - (FRAME - 1))) * bits[index]
    return total


def long_run_figures(rows, minimum_cycles):
    """Capture errors, words and failures after the release of the decimator's reset.

    The first row with rst_n high is sample 0. Its bits must be known, the input bit must equal
    the retimer's bit, and the phase must count up by one each sample. valid must be high exactly
    in the row after each sample that closes a frame from the second frame on, and the word in
    that row must equal the sinc2 of the retimer's bits since the release.
    """
    released = [index for index, row in enumerate(rows) if row[1] == "1"]
    if not released:
        raise RecordError("rst_n is never released")
    start = released[0]
    after = rows[start:]
    if any(row[1] != "1" for row in after):
        raise RecordError("rst_n falls again after its release")
    if len(after) < minimum_cycles:
        raise RecordError(f"{len(after)} samples after the release, expected at least {minimum_cycles}")

    bits = []
    capture_errors = 0
    failures = 0
    for sample, (_, _, retimed, captured, phase, _, _) in enumerate(after):
        if retimed not in ("0", "1"):
            raise RecordError(f"sample {sample}: retimer bit {retimed!r} is unknown")
        bits.append(int(retimed))
        if captured != retimed:
            capture_errors += 1
        if not phase.isdigit() or int(phase) != sample % FRAME:
            failures += 1

    words = []
    for sample in range(1, len(after)):
        closed = sample - 1
        strobe = closed % FRAME == FRAME - 1 and closed >= 2 * FRAME - 1
        valid, word = after[sample][5], after[sample][6]
        if valid != ("1" if strobe else "0"):
            failures += 1
        if strobe:
            expected = reference_word(bits, closed)
            if not word.isdigit() or int(word) != expected:
                failures += 1
            words.append((int(word) if word.isdigit() else -1, expected))

    figures = {"cycles": len(after), "capture_errors": capture_errors, "words": len(words),
               "failures": failures}
    for number, (word, expected) in enumerate(words, 1):
        figures[f"word_{number}"] = word
        figures[f"density_{number}"] = expected / FRAME ** 2
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise RecordError("SIGNOFF_DIR is not set")
        figures = long_run_figures(read_record(os.path.join(folder, "long_run.log")), MINIMUM_CYCLES)
    except RecordError as error:
        print(f"long_run.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
