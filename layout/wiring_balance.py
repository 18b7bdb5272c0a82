# Wiring balance of the comparator's regenerative nodes

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from reduce_netlist import NetlistError, value  # noqa: E402

PAIRS = (("drain_p", "drain_n"), ("out_p", "out_n"))
CELL = "comparator"


def node_capacitance(text, cell, nodes):
    """Total capacitance in farad on each node, summed over the capacitors of the subcircuit"""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise NetlistError(f"expected one subcircuit {cell}, found {len(starts)}")
    totals = {node: 0.0 for node in nodes}
    seen = set()
    for line in lines[starts[0] + 1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower().startswith(".ends"):
            break
        if fields[0].startswith("+"):
            raise NetlistError(f"continuation line in {cell}, which this script does not read: {line}")
        if fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise NetlistError(f"capacitor without a value: {line}")
        first, second, amount = fields[1], fields[2], value(fields[3])
        if not amount >= 0:
            raise NetlistError(f"negative capacitor: {line}")

        # a coupling capacitor loads both of its nodes, also when they form a pair
        for node in {first, second}:
            if node in totals:
                totals[node] += amount
                seen.add(node)
    else:
        raise NetlistError(f"subcircuit {cell} has no .ends")

    missing = [node for node in nodes if node not in seen]
    if missing:
        raise NetlistError(f"no capacitor on {', '.join(missing)}")
    return totals


def main(arguments):
    if len(arguments) != 1:
        print("usage: wiring_balance.py EXTRACTED.spice", file=sys.stderr)
        return 2
    nodes = [node for pair in PAIRS for node in pair]
    try:
        with open(arguments[0]) as file:
            text = file.read()
        totals = node_capacitance(text, CELL, nodes)
    except (OSError, NetlistError) as error:
        print(f"wiring_balance.py: {error}", file=sys.stderr)
        return 1

    print(f"wiring capacitance in {arguments[0]}")
    for node in nodes:
        print(f"{node:<18} {totals[node] * 1e15:8.3f} fF")
    for first, second in PAIRS:
        difference = (totals[first] - totals[second]) * 1e15
        print(f"{first + ' - ' + second:<18} {difference:8.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
