"""Datasheet table of the specification rows"""

import argparse
import csv
import dataclasses
import fnmatch
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/feedback_dac.toml", "signoff/dac_core.toml", "signoff/comparator.toml", "signoff/retimer.toml",
           "signoff/level_down.toml")
BUILD = "build/signoff"
OUT = "doc/rows.rst"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("configured", "schematic", "layout")
SOURCES = (
    ("dac_*", "extracted"),
    ("model", "model"),
    ("agreement", "model"),
    ("loop", "extracted"),
    ("loop_full", "extracted"),
    ("loop_powerup", "extracted"),
    ("comparator_*", "extracted"),
    ("quantizer_hold", "extracted"),
    ("retimer_bench", "extracted"),
    ("level_down_bench", "extracted"),
    ("leakage", "extracted"),
    ("decimator_bench", "RTL in Icarus"),
    ("decimator_flow", "routed, OpenSTA"),
)
WHERE = re.compile(r"(?P<corner>\w+)(?: [\w.]+=\S+)*(?P<sample> sample \d+)?(?:, (?P<statistic>\S+) of \d+ samples)?")
WIDTHS = (30, 18, 12, 10, 10, 10, 14)


class RowsError(Exception):
    pass


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    minimum: float
    maximum: float
    held: list
    samples: int
    statistic: str
    stretch: bool

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]


@dataclasses.dataclass
class Config:
    name: str
    corners: list
    rows: list


def read_toml(path, root, seen=()):
    """The entries of a configuration and of every file that it includes, included files first"""
    if path in seen:
        raise RowsError(f"{path} includes itself")
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except OSError as error:
        raise RowsError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise RowsError(f"{path} is not valid TOML: {error}") from None
    includes = data.get("include", [])
    merged = {"corner": [], "spec": []}
    for include in [includes] if isinstance(includes, str) else includes:
        inner = read_toml(root / include, root, (*seen, path))
        for key in merged:
            merged[key] += inner[key]
    for key in merged:
        merged[key] += data.get(key, [])
    merged["name"] = data.get("name", Path(path).stem)
    return merged


def load_config(path, root=ROOT):
    data = read_toml(Path(path), root)
    corners = [corner["name"] for corner in data["corner"]]
    if not corners:
        raise RowsError(f"{path} names no corner")
    typical = next((corner["name"] for corner in data["corner"] if corner.get("process") == "tt"), corners[0])
    rows = []
    for entry in data["spec"]:
        name = entry.get("name", "?")
        if "." not in entry.get("figure", ""):
            raise RowsError(f"row {name} of {path} has no figure BENCH.NAME")
        if unknown := [corner for corner in entry.get("corners", []) if corner not in corners]:
            raise RowsError(f"row {name} of {path} names unknown corners {', '.join(unknown)}")
        samples = entry.get("samples", 0)
        held = entry.get("corners") or ([typical] if samples else corners)
        rows.append(Row(name, entry["figure"], entry.get("about", name), entry.get("unit", ""), entry.get("min"),
                        entry.get("max"), list(held), samples, entry.get("statistic", "worst"), entry.get("stretch", False)))
    return Config(data["name"], corners, rows)


def read_values(path, config):
    """{row name: [(corner, value, netlist)]} from a values.csv of this configuration"""
    rows = {row.name: row for row in config.rows}
    found = {}
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise RowsError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0] != HEADER:
        raise RowsError(f"{path} does not start with the header {','.join(HEADER)}")
    for number, line in enumerate(lines[1:], start=2):
        place = f"{path} line {number}"
        if len(line) != len(HEADER):
            raise RowsError(f"{place} has {len(line)} fields, not {len(HEADER)}")
        name, where, text, unit, netlist = line
        row = rows.get(name)
        if row is None:
            raise RowsError(f"{place} has row {name!r}, which {config.name} does not define")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RowsError(f"{place} has the value {text!r}, not a finite number")
        if unit != row.unit:
            raise RowsError(f"{place} gives {name} in {unit!r}, but the row is in {row.unit!r}")
        if netlist not in NETLISTS:
            raise RowsError(f"{place} has the netlist {netlist!r}, not one of {', '.join(NETLISTS)}")
        corner = read_where(where, row, place)
        found.setdefault(name, []).append((corner, value, netlist))
    return found


def read_where(where, row, place):
    match = WHERE.fullmatch(where)
    if not match:
        raise RowsError(f"{place} has the place {where!r}, which is not a corner")
    corner, sample, statistic = match["corner"], match["sample"], match["statistic"]
    if corner not in row.held:
        raise RowsError(f"{place} has {row.name} at {corner}, where the row is not held")
    if row.statistic != "worst":
        fits = statistic == row.statistic
    else:
        fits = not statistic and bool(sample) == bool(row.samples)
    if not fits:
        raise RowsError(f"{place} has {where!r}, which does not fit {row.name} "
                        f"({row.samples} samples, statistic {row.statistic})")
    return corner


def source(row, netlists):
    for pattern, text in SOURCES:
        if fnmatch.fnmatchcase(row.bench, pattern):
            break
    else:
        raise RowsError(f"no source is known for bench {row.bench} of row {row.name}")

    # Claim extraction only where the run used the layout. Without a GDS the run falls back to the schematic.
    if text == "extracted" and "schematic" in netlists:
        return "schematic"
    return text


def number(value):
    if value == int(value) and abs(value) < 1e7:
        return str(int(value))
    text = f"{value:#.4g}"
    if "e" not in text:
        return text.rstrip(".")
    mantissa, exponent = text.split("e")
    if 0 < int(exponent) < 6:
        return f"{float(text):.0f}"
    return f"{mantissa}e{int(exponent)}"


def limit(row):
    if row.stretch and row.minimum is None and row.maximum is None:
        return "stretch, no limit"
    if row.minimum is not None and row.maximum is not None:
        text = f"{row.minimum:g} to {row.maximum:g}"
    elif row.minimum is not None:
        text = f">= {row.minimum:g}"
    elif row.maximum is not None:
        text = f"<= {row.maximum:g}"
    else:
        raise RowsError(f"row {row.name} has neither a limit nor stretch = true")
    text = f"{text} {row.unit}".strip()
    return f"stretch goal, {text}" if row.stretch else text


def cell(row, corner, values):
    if corner not in row.held:
        return ""
    numbers = [value for where, value, _ in values if where == corner]
    if not numbers:
        return "not measured"
    least, greatest = min(numbers), max(numbers)
    text = number(least) if least == greatest else f"{number(least)} to {number(greatest)}"

    # Stretch rows have no limit to carry the unit, so their figures carry it.
    return f"{text} {row.unit}".strip() if row.stretch else text


def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    text = re.sub(r"_(?=\W|$)", r"\\_", text)
    return re.sub(r"^([-+#]|\d+[.)])(?=\s|$)", r"\\\1", text)


def check_complete(config, values, allow_missing):
    gaps = []
    for row in config.rows:
        corners = {where for where, _, _ in values.get(row.name, [])}
        if not corners:
            gaps.append(f"{row.name} (no value)")
        elif lacking := [corner for corner in row.held if corner not in corners]:
            gaps.append(f"{row.name} (nothing at {', '.join(lacking)})")
    if gaps and not allow_missing:
        raise RowsError(f"the values of {config.name} lack {len(gaps)} rows: {'; '.join(gaps)}; "
                        "give --allow-missing for a partial run")
    return gaps


def table(configs, values, run):
    run = run.strip().rstrip(".")
    if not run:
        raise RowsError("--run needs the text that says which run the figures come from")
    corners = list(dict.fromkeys(corner for config in configs for corner in config.corners))
    lines = [
        ".. Generated by doc/rows_table.py from the values of a signoff run. Do not edit by hand.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        f"   :widths: {' '.join(map(str, WIDTHS[:3] + WIDTHS[3:4] * len(corners) + WIDTHS[-1:]))}",
        "",
    ]
    header = ["Row", "Name", "Limit", *corners, "Source"]
    lines += [f"   {'*' if index == 0 else ' '} - {text}" for index, text in enumerate(header)]
    for config in configs:
        for row in config.rows:
            found = values[config.name].get(row.name, [])
            cells = [escape(row.about), f"``{row.name}``", escape(limit(row)),
                     *(escape(cell(row, corner, found)) for corner in corners),
                     escape(source(row, {netlist for _, _, netlist in found}))]
            lines += [f"   {'*' if index == 0 else ' '} -{' ' * bool(text)}{text}" for index, text in enumerate(cells)]
    note = (f"Figures from {escape(run)}. Each figure is in the unit of its limit, and a range gives the least and "
            "greatest value at that corner, such as those of the mismatch samples.")
    lines += ["", textwrap.fill(note, 100)]
    return "\n".join(lines) + "\n"


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Write the datasheet's table of specification rows from the values of a signoff run.")
    parser.add_argument("--run", required=True, help='which run the figures come from, such as "signoff run in CI on a clean clone, 2026-12-23"')
    parser.add_argument("--config", action="append", help=f"a sign-off configuration (default: {', '.join(CONFIGS)})")
    parser.add_argument("--values", action="append", default=[], metavar="NAME=CSV", help="the values.csv of configuration NAME")
    parser.add_argument("--build", default=str(ROOT / BUILD), help="where NAME/spec/values.csv is found otherwise (default: %(default)s)")
    parser.add_argument("--out", default=str(ROOT / OUT), help="the table to write (default: %(default)s)")
    parser.add_argument("--allow-missing", action="store_true", help='print "not measured" for rows with no value, for a partial run')
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_arguments(argv)
    try:
        # Read the rows
        configs = [load_config(Path(path)) for path in args.config or [ROOT / path for path in CONFIGS]]
        names = [config.name for config in configs]
        given = {}
        for text in args.values:
            name, equals, path = text.partition("=")
            if not equals or name not in names:
                raise RowsError(f"--values {text} does not name one of the configurations {', '.join(names)}")
            given[name] = path

        # Read and check the figures
        values = {}
        for config in configs:
            path = given.get(config.name, Path(args.build) / config.name / "spec" / "values.csv")
            values[config.name] = read_values(path, config)
            count = sum(map(len, values[config.name].values()))
            print(f"read {count} values for {len(config.rows)} rows of {config.name} from {path}")
            for gap in check_complete(config, values[config.name], args.allow_missing):
                print(f"not measured: {gap}")

        # Write the table
        text = table(configs, values, args.run)
        Path(args.out).write_text(text)
    except (RowsError, OSError) as error:
        print(f"rows_table: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out} with {sum(len(config.rows) for config in configs)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
