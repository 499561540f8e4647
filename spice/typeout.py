#!/usr/bin/env python3
# Macro and slice typeout
#
# Types out spice/sram16x16.spice (16 real columns) and spice/sram_slice.spice (the
# periphery, the dummy row and one real column at the far end, with the other 15
# columns as gate loads on the word and control lines).
import os
import sys

from column_loads import read as read_loads

ROWS = 16
COLUMNS = 16
ADDRESS_BITS = 4

# wire per column pitch, from the drawn column's extraction (spice/column_loads.csv)
# A drawn column carries its own piece of every line in its extraction, so the
# capacitance goes only where a column is absent, and on the dummy row, which is
# not drawn yet and gets a real row's wire.
SEGMENT_OHMS = 1.5
LOADS_FILE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "column_loads.csv")
WIRE_FARADS = read_loads(LOADS_FILE)

# gate loads that one column puts on each horizontal line, from the block sizes, as
# device, drain, source and bulk
# A row's two access devices see a cell storing 0 on one side and 1 on the other, so
# one inverts and draws read current from the precharge level like a real cell.
WORD_LINE_LOADS = [["sg13_lv_nmos w=0.15u l=1.20u", "VDDP", "VSS", "VSS"],
                   ["sg13_lv_nmos w=0.15u l=1.20u", "VDDP", "VDD", "VSS"]]
COLUMN_LOADS = {
    "PRE_N": [["sg13_lv_pmos w=1.50u l=0.13u", "VDDP", "VDDP", "VDDP"]],
    "WE": [["sg13_lv_nmos w=5.30u l=0.13u", "VSS", "VSS", "VSS"],
           ["sg13_lv_pmos w=0.60u l=0.13u", "VDDP", "VDDP", "VDDP"]],
    "SAE": [["sg13_lv_nmos w=0.15u l=2.00u", "VSS", "VSS", "VSS"],
            ["sg13_lv_nmos w=1.20u l=0.13u", "VSS", "VSS", "VSS"],
            ["sg13_lv_nmos w=0.15u l=0.24u", "VSS", "VSS", "VSS"],
            ["sg13_lv_pmos w=0.45u l=0.13u", "VDD", "VDD", "VDD"],
            ["sg13_lv_pmos w=0.30u l=0.13u", "VDD", "VDD", "VDD"]],
    "LE": [["sg13_lv_nmos w=1.20u l=0.13u", "VSS", "VSS", "VSS"]],
    "CLKW": [["sg13_lv_nmos w=0.74u l=0.13u", "VSS", "VSS", "VSS"],
             ["sg13_lv_pmos w=0.84u l=0.13u", "VDDP", "VDDP", "VDDP"]],
}

# The data latches sit at the column feet and are not drawn yet, so their gate
# line CLKW takes the extracted LE figure, a full-width Metal3 line with one tap.
UNDRAWN_LINES = {"CLKW": "LE"}


def names(prefix, count):
    return [f"{prefix}{index}" for index in range(count)]


def ports(real_columns):
    data = names("D", COLUMNS)
    outputs = [f"Q{c}" for c in real_columns]
    return ["CLK", "CEN", "WEN"] + names("A", ADDRESS_BITS) + data + outputs + ["PD", "VDD", "VSS"]


def farads(value):
    return f"{value * 1e15:.3f}f"


def wire(lines, net, real_columns, wire_farads, loads=(), drawn=True):
    # run one horizontal line across the columns as an RC ladder
    absent = [column for column in range(COLUMNS) if column not in real_columns]
    previous = net
    for column in range(COLUMNS):
        node = f"{net}_c{column}"
        lines.append(f"rw_{net}_c{column} {previous} {node} {SEGMENT_OHMS}")
        if not (drawn and column in real_columns):
            lines.append(f"cw_{net}_c{column} {node} VSS {farads(wire_farads)}")
        previous = node

    # The absent columns' gates are lumped into one kit device with m at the middle
    # of their run, because the ladder's 1.5 ohm segments delay nothing. Copies
    # made with m share one mismatch draw, which only a load may do.
    if loads and absent:
        middle = f"{net}_c{absent[len(absent) // 2]}"
        for index, (device, drain, source, bulk) in enumerate(loads):
            lines.append(f"xload_{net}_{index} {drain} {middle} {source} {bulk} {device} m={len(absent)}")


def typeout(name, real_columns):
    lines = [f"* {name}: typed out by spice/typeout.py, do not edit",
             f".subckt {name} " + " ".join(ports(real_columns)), ""]
    word_lines = names("WL", ROWS)

    lines += ["* header and power-down sequencing",
              "xheader PD CLK ACT CLKPN PDC VDD VDDP VSS sram_header", ""]
    lines += ["* input latches, clock pulse and access control",
              "xctrl CLK CEN WEN " + " ".join(names("A", ADDRESS_BITS))
              + " WLON PREON PDC " + " ".join(names("AL", ADDRESS_BITS))
              + " CLKW WEL WLEN PRE_N WE ACT CLKPN VDDP VSS sram_ctrl", ""]
    lines.append("* write-data latches at the column feet, open while CLK is low before a write")
    for column in real_columns:
        lines.append(f"xdata{column} DL{column} D{column} CLKW_c{column} VDDP VDDP VSS sg13g2_dllrq_1")
    lines.append("")
    lines += ["* decoder and word-line drivers",
              "xdecoder " + " ".join(names("AL", ADDRESS_BITS)) + " WLEN WLON PDC "
              + " ".join(word_lines) + " VDDP VSS sram_decoder", ""]
    lines += ["* sense timing and its dummy row",
              "* The dummy cells hold Q low with BL at VSS and BLB at VDDP, so the dummy row",
              "* presents the word-line load of a real row and draws no read current.",
              f"xtiming WLEN WEL PDC DWL_c{COLUMNS - 1} DWL WLON SAE LE PREON VDDP VSS sram_se_timing"]
    for column in range(COLUMNS):
        lines.append(f"xdummy_c{column} VSS VDDP DWL_c{column} VDD VSS sram_bitcell")
    lines.append("")

    lines.append("* word-line wire and far loads")
    for row in word_lines:
        wire(lines, row, real_columns, WIRE_FARADS["WL"], loads=WORD_LINE_LOADS)
    lines.append("")
    lines.append("* dummy-row wire, a real row's")
    wire(lines, "DWL", real_columns, WIRE_FARADS["WL"], drawn=False)
    lines.append("")
    lines.append("* control-line wire and far loads")
    for net, loads in COLUMN_LOADS.items():
        if net in UNDRAWN_LINES:
            wire(lines, net, real_columns, WIRE_FARADS[UNDRAWN_LINES[net]], loads=loads, drawn=False)
        else:
            wire(lines, net, real_columns, WIRE_FARADS[net], loads=loads)
    lines.append("")

    lines.append("* columns")
    for column in real_columns:
        row_nodes = " ".join(f"WL{row}_c{column}" for row in range(ROWS))
        lines.append(f"xcolumn{column} {row_nodes} PRE_N_c{column} WE_c{column} DL{column} "
                     f"SAE_c{column} LE_c{column} Q{column} VDD VDDP VSS sram_column")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def main(argv):
    # write beside this script, or into the folder given
    folder = argv[1] if len(argv) > 1 else os.path.dirname(os.path.abspath(__file__))
    outputs = {"sram16x16.spice": typeout("sram16x16", list(range(COLUMNS))),
               "sram_slice.spice": typeout("sram_slice", [COLUMNS - 1])}
    for name, text in outputs.items():
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        print(f"typeout: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
