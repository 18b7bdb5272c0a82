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


def instance_nets(fields):
    """Nets of one instance line: the fields before its first parameter, less the subcircuit's name"""
    nets = []
    for field in fields[1:]:
        if "=" in field:
            break
        nets.append(field)
    return nets[:-1]


def is_leak(fields):
    return fields[0][0].upper() == "R" and fields[0].lower().startswith("rfloat")


def fold_resistor_bodies(lines, ports):
    """Fold each resistor run's body net onto the run's two terminals, half of each capacitor to each.

    signoff's extraction leaves the body of each resistor run as a net that touches no device (the
    device's terminals are its contacts), held to ground by 1e15 Ohm, with the body's area
    capacitance to vss, about 0.02 fF to each of its own contact pads and to the pads beside it, and
    its coupling to the next run's body. ngspice's factoring of such nets took 3.6 times the factor
    time of the loop decks with the 42 rsil bodies of the flat-mode string in them. A body's run is
    the resistor whose two terminals it couples to most; a dummy run, shorted to one net, takes the
    bodies that couple to no live run, and a capacitor that folds onto one net at both ends goes.
    The kit's rsil and rppd models carry the body's capacitance to their bulk themselves (an AC run
    gives 10.6 fF for a 110 um rsil run, against 11.1 fF on the body net), so the folded netlist
    counts it twice, about 0.5 pF on the rsil string, where the extraction as it is counts it once
    (its body nets float). A net that touches no device and belongs to no run fails.
    Returns the lines, the number of bodies folded and the number of lines that went.
    """
    touched = set(ports) | {"0"}
    runs = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] in "*+." or fields[0][0].upper() == "C" or is_leak(fields):
            continue
        if fields[0][0].upper() == "X":
            touched.update(instance_nets(fields))
            if len(fields) > 4 and fields[4].lower() in RESISTOR_MODELS:
                runs.append((fields[1], fields[2]))
        else:
            touched.update(fields[1:3])

    couplings = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0].upper() != "C" and not is_leak(fields):
            continue
        if len(fields) < 4:
            raise NetlistError(f"{fields[0]}: expected two nets and a value")
        for net, other in ((fields[1], fields[2]), (fields[2], fields[1])):
            if net not in touched:
                amount = value(fields[3]) if fields[0][0].upper() == "C" else 0.0
                couplings.setdefault(net, {}).setdefault(other, 0.0)
                couplings[net][other] += amount

    ends = {}
    for body, near in couplings.items():
        live = [(near.get(a, 0.0) + near.get(b, 0.0), (a, b)) for a, b in runs
                if a != b and a in near and b in near]
        shorted = sorted({a for a, b in runs if a == b and a in near})
        if live:
            live.sort(reverse=True)
            if len(live) > 1 and live[0][0] == live[1][0] and live[0][1] != live[1][1]:
                raise NetlistError(f"{body} couples equally to runs {live[0][1]} and {live[1][1]}")
            ends[body] = live[0][1]
        elif len(shorted) == 1:
            ends[body] = (shorted[0], shorted[0])
        else:
            raise NetlistError(f"{body} touches no device and belongs to no resistor run")

    kept, removed = [], 0
    for line in lines:
        fields = line.split()
        if fields and is_leak(fields) and fields[1] in ends:
            removed += 1
            continue
        if not fields or fields[0][0].upper() != "C" or not (fields[1] in ends or fields[2] in ends):
            kept.append(line)
            continue
        removed += 1
        first = ends.get(fields[1], (fields[1],))
        second = ends.get(fields[2], (fields[2],))
        share = value(fields[3]) / (len(first) * len(second))
        for i, a in enumerate(first):
            for j, b in enumerate(second):
                if a != b:
                    kept.append(f"{fields[0]}_{i}{j} {a} {b} {share:.6g}\n")
    return kept, len(ends), removed


# Nets that hold still in every bench but two: the DAC core's mode nets, set by the flat pin
STATIC_NETS = {"dac_core": ("flat", "flat_n", "flat_b")}


def ground_static_couplings(lines, static):
    """Move each capacitor between a static net and another net to vss at both ends.

    For the other net, a capacitor to a net that does not move is one to vss. In the DAC core the
    mode nets couple to nets other than vdd and vss through 2.6 fF (flat), 4.3 fF (flat_n) and
    2.3 fF (flat_b), and to vdd through 2.2 fF in all. Only the mode-change bench and the power-up
    bench move them: a change of flat over the mode-change bench's 100 us edge would push at most
    3.3 V times 9.2 fF, 30 fC, against a pulse charge of about 930 pC. With these couplings in place, each loop deck that stopped
    with 'timestep too small' at slow_cold and fast_hot ran through, and the node that ngspice
    named was flat (doc/design_notes.rst, Stalls on the mode nets).
    Returns the lines and the number of capacitors moved.
    """
    kept, moved = [], 0
    for line in lines:
        fields = line.split()
        if (fields and fields[0][0].upper() == "C" and len(fields) >= 4
                and (fields[1] in static) != (fields[2] in static) and "vss" not in fields[1:3]):
            moved += 1
            for suffix, net in (("a", fields[1]), ("b", fields[2])):
                kept.append(f"{fields[0]}{suffix} {net} vss {fields[3]}\n")
            continue
        kept.append(line)
    return kept, moved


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

    folded, bodies, removed = fold_resistor_bodies(lines[start + 1:end], lines[start].split()[2:])
    folded, moved = ground_static_couplings(folded, STATIC_NETS.get(cell, ()))
    body, dropped, fingers, devices = reduce_subcircuit(folded, geometry)
    if devices == 0:
        raise NetlistError(f"subcircuit {cell} has no MOS device")
    reduced = lines[:start + 1] + body + lines[end:]
    return "".join(reduced), dropped, fingers, devices, (bodies, removed, moved)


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
        reduced, dropped, fingers, devices, (bodies, removed, moved) = reduce_netlist(text, cell, geometry)
    except (OSError, NetlistError) as error:
        print(f"reduce_netlist.py: {error}", file=sys.stderr)
        return 1

    header = f"* generated by layout/reduce_netlist.py from {os.path.basename(source)}; do not edit\n"
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    with open(target, "w") as file:
        file.write(header + reduced)
    print(f"{cell}: dropped {dropped} shorted dummies, merged {fingers} fingers into {devices} devices, "
          f"folded {bodies} resistor bodies onto their runs in place of {removed} lines, "
          f"moved {moved} couplings of static nets to vss, wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
