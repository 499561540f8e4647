#!/usr/bin/env python3
# Column wire loads from the extraction
import sys

WORD_LINES = [f"WL{row}" for row in range(16)]
CONTROL_LINES = ["PRE_N", "WE", "SAE", "LE"]


# add up every capacitor that touches each net
def net_totals(lines):
    totals = {}
    count = 0
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or not fields[0][:1] in ("C", "c"):
            continue
        if len(fields) != 4:
            raise ValueError(f"line {number}: capacitor without two nodes and a value: {line.strip()}")
        try:
            farads = float(fields[3])
        except ValueError:
            raise ValueError(f"line {number}: capacitor value {fields[3]!r} is not a number") from None
        for node in fields[1:3]:
            totals[node] = totals.get(node, 0.0) + farads
        count += 1
    if count == 0:
        raise ValueError("no capacitor in the netlist")
    return totals


def column_loads(lines):
    totals = net_totals(lines)
    missing = [net for net in WORD_LINES + CONTROL_LINES if net not in totals]
    if missing:
        raise ValueError("no capacitance on " + " ".join(missing))
    loads = {"WL": sum(totals[net] for net in WORD_LINES) / len(WORD_LINES)}
    for net in CONTROL_LINES:
        loads[net] = totals[net]
    return loads


def write(loads, handle, source):
    handle.write("# Column wire loads: written by spice/column_loads.py from the column's extraction, do not edit\n")
    handle.write(f"# source: {source}; WL is the mean of the 16 word lines\n")
    handle.write("net,femtofarads\n")
    for net, farads in loads.items():
        handle.write(f"{net},{farads * 1e15:.3f}\n")


def read(path):
    loads = {}
    with open(path) as handle:
        rows = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    if not rows or rows[0] != "net,femtofarads":
        raise ValueError(f"{path}: no header line")
    for row in rows[1:]:
        net, _, value = row.partition(",")
        loads[net] = float(value) * 1e-15
    for net in ["WL"] + CONTROL_LINES:
        if net not in loads:
            raise ValueError(f"{path}: no load for {net}")
    return loads


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: column_loads.py EXTRACTED_NETLIST [OUTPUT]", file=sys.stderr)
        return 2
    with open(argv[1]) as handle:
        loads = column_loads(handle.readlines())
    if len(argv) == 3:
        with open(argv[2], "w") as handle:
            write(loads, handle, "the drawn column's extraction")
        print(f"column_loads: {argv[2]}")
    else:
        write(loads, sys.stdout, "the drawn column's extraction")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
