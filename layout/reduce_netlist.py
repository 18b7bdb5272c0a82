# Simulation netlist of the extracted DAC core

import os
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS = ("rppd", "rsil")
SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
KIT_MODELS = os.path.join("ihp-sg13g2", "libs.tech", "ngspice", "models", "sg13g2_moshv_mod.lib")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALES[(match.group(2) or "").lower()]


def kit_geometry(pdk_root):
    """z1 and wmin of the hv MOS subcircuits, which size the junctions of a finger given as=0"""
    path = os.path.join(pdk_root, KIT_MODELS)
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise NetlistError(f"cannot read the kit's hv MOS models: {error}") from error
    geometry = {}
    for model in MOS_MODELS:
        header = re.search(rf"^\.subckt {model} .*\n((?:\+.*\n)+)", text, re.MULTILINE)
        if not header:
            raise NetlistError(f"no subcircuit {model} in {path}")
        defaults = dict(re.findall(r"(\w+)=(\S+)", header.group(1)))
        try:
            geometry[model] = (value(defaults["z1"]), value(defaults["wmin"]))
        except KeyError as error:
            raise NetlistError(f"{model} in {path} has no default {error}") from error
    return geometry


def finger(fields, geometry):
    """One extracted MOS finger as (name, nets, model, parameters, junctions)"""
    name, drain, gate, source, bulk, model = fields[:6]
    parameters = {}
    for item in fields[6:]:
        key, separator, text = item.partition("=")
        if not separator or not text:
            raise NetlistError(f"{name}: bad parameter {item}")
        parameters[key.lower()] = text
    for key in ("w", "l", "as", "ad", "ps", "pd"):
        if key not in parameters:
            raise NetlistError(f"{name}: no {key}")
    if parameters.get("ng", "1") != "1" or parameters.get("m", "1") != "1":
        raise NetlistError(f"{name}: an extracted finger has ng=1 and no m")

    # apply the kit's rule for as=0, which sizes both junctions of the finger and ignores ad
    width = value(parameters["w"])
    junctions = [value(parameters[key]) for key in ("as", "ad", "ps", "pd")]
    if junctions[0] <= 1e-50:
        z1, wmin = geometry[model]
        area = max(width, wmin) * z1
        perimeter = 2 * (max(width, wmin) + z1)
        junctions = [area, area, perimeter, perimeter]
    return name, (drain, gate, source, bulk), model, parameters, junctions


def reduce_subcircuit(lines, geometry):
    """Drop shorted dummies and merge parallel fingers; every other line passes unchanged"""
    kept = []
    groups = OrderedDict()
    dropped = 0
    for line in lines:
        fields = line.split()
        model = fields[5].lower() if len(fields) > 5 else ""
        if fields and fields[0][0] in "Xx" and model in MOS_MODELS:
            name, nets, model, parameters, junctions = finger(fields, geometry)
            drain, gate, source, bulk = nets
            if drain == gate == source == bulk:
                dropped += 1
                continue

            # a finger drawn the other way round is the same device with its junctions exchanged
            source_area, drain_area, source_perimeter, drain_perimeter = junctions
            if source < drain:
                drain, source = source, drain
                source_area, drain_area = drain_area, source_area
                source_perimeter, drain_perimeter = drain_perimeter, source_perimeter
            key = (model, drain, gate, source, bulk, value(parameters["w"]), parameters["l"],
                   parameters.get("pre_layout"))
            group = groups.setdefault(key, {"name": name, "count": 0, "junctions": [0.0, 0.0, 0.0, 0.0]})
            group["count"] += 1
            for index, amount in enumerate((source_area, drain_area, source_perimeter, drain_perimeter)):
                group["junctions"][index] += amount
            continue
        if fields and fields[0][0] in "Xx" and len(fields) > 4 and fields[4].lower() in RESISTOR_MODELS:
            if fields[1] == fields[2] == fields[3]:
                dropped += 1
                continue
        kept.append(line)

    devices = []
    for (model, drain, gate, source, bulk, width, length, pre_layout), group in groups.items():
        count = group["count"]
        source_area, drain_area, source_perimeter, drain_perimeter = group["junctions"]
        line = (f"{group['name']} {drain} {gate} {source} {bulk} {model} w={width * count:.6g} l={length} ng={count} "
                f"as={source_area:.6g} ad={drain_area:.6g} ps={source_perimeter:.6g} pd={drain_perimeter:.6g}")
        if pre_layout is not None:
            line += f" pre_layout={pre_layout}"
        devices.append(line + "\n")
    return devices + kept, dropped, sum(group["count"] for group in groups.values()), len(groups)


def reduce_netlist(text, cell, geometry):
    lines = text.splitlines(keepends=True)
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise NetlistError(f"expected one subcircuit {cell}, found {len(starts)}")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    end = ends[0]
    if any(line.startswith("+") for line in lines[start + 1:end]):
        raise NetlistError(f"subcircuit {cell} has continuation lines, which this script does not read")

    body, dropped, fingers, devices = reduce_subcircuit(lines[start + 1:end], geometry)
    if devices == 0:
        raise NetlistError(f"subcircuit {cell} has no MOS device")
    reduced = lines[:start + 1] + body + lines[end:]
    return "".join(reduced), dropped, fingers, devices


def main(arguments):
    if len(arguments) != 2:
        print("usage: reduce_netlist.py EXTRACTED.spice OUTPUT.spice", file=sys.stderr)
        return 2
    source, target = arguments
    cell = os.path.splitext(os.path.basename(source))[0]
    try:
        geometry = kit_geometry(os.environ.get("PDK_ROOT", "/opt/pdk"))
        with open(source) as file:
            text = file.read()
        reduced, dropped, fingers, devices = reduce_netlist(text, cell, geometry)
    except (OSError, NetlistError) as error:
        print(f"reduce_netlist.py: {error}", file=sys.stderr)
        return 1

    header = f"* generated by layout/reduce_netlist.py from {os.path.basename(source)}; do not edit\n"
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    with open(target, "w") as file:
        file.write(header + reduced)
    print(f"{cell}: dropped {dropped} shorted dummies, merged {fingers} fingers into {devices} devices, wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
