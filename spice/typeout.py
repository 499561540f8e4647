#!/usr/bin/env python3
# Macro and slice typeout
#
# Types out spice/sram16x16.spice (16 real columns) and spice/sram_slice.spice (the
# periphery, the dummy row and one real column at the far end, with the other 15
# columns as gate loads on the word and control lines).
import os
import sys

ROWS = 16
COLUMNS = 16
ADDRESS_BITS = 4

# wire estimate per column pitch (3.0 um of Metal3)
# A drawn column carries its own piece of every line in its extraction, so the
# capacitance goes only where a column is absent.
SEGMENT_OHMS = 1.5
SEGMENT_FARADS = "0.5f"

# gate loads that one column puts on each horizontal line, from the block sizes, as
# device, drain, source and bulk
# A row's two access devices see a cell storing 0 on one side and 1 on the other, so
# one inverts and draws read current from the precharge level like a real cell.
WORD_LINE_LOADS = [["sg13_lv_nmos w=0.15u l=1.50u", "VDDP", "VSS", "VSS"],
                   ["sg13_lv_nmos w=0.15u l=1.50u", "VDDP", "VDD", "VSS"]]
COLUMN_LOADS = {
    "PRE_N": [["sg13_lv_pmos w=1.50u l=0.13u", "VDDP", "VDDP", "VDDP"]],
    "WE": [["sg13_lv_nmos w=3.30u l=0.13u", "VSS", "VSS", "VSS"],
           ["sg13_lv_pmos w=0.60u l=0.13u", "VDDP", "VDDP", "VDDP"]],
    "SAE": [["sg13_lv_nmos w=5.45u l=0.13u", "VSS", "VSS", "VSS"],
            ["sg13_lv_pmos w=1.20u l=0.13u", "VDD", "VDD", "VDD"]],
    "LE": [["sg13_lv_nmos w=1.20u l=0.13u", "VSS", "VSS", "VSS"]],
}


def names(prefix, count):
    return [f"{prefix}{index}" for index in range(count)]


def ports(real_columns):
    data = names("D", COLUMNS)
    outputs = [f"Q{c}" for c in real_columns]
    return ["CLK", "CEN", "WEN"] + names("A", ADDRESS_BITS) + data + outputs + ["PD", "VDD", "VSS"]


def wire(lines, net, real_columns, loaded=True, loads=None, drawn=True):
    # run one horizontal line across the columns as an RC ladder
    previous = net
    for column in range(COLUMNS):
        node = f"{net}_c{column}"
        lines.append(f"rw_{net}_c{column} {previous} {node} {SEGMENT_OHMS}")
        if not (drawn and column in real_columns):
            lines.append(f"cw_{net}_c{column} {node} VSS {SEGMENT_FARADS}")
        if loaded and column not in real_columns:
            for index, (device, drain, source, bulk) in enumerate(loads):
                lines.append(f"xload_{net}_c{column}_{index} {drain} {node} {source} {bulk} {device}")
        previous = node


def typeout(name, real_columns):
    lines = [f"* {name}: typed out by spice/typeout.py, do not edit",
             f".subckt {name} " + " ".join(ports(real_columns)), ""]
    word_lines = names("WL", ROWS)

    lines += ["* header and power-down sequencing",
              "xheader PD CLK ACT CLKPN PDC VDD VDDP VSS sram_header", ""]
    lines += ["* input latches, clock pulse and access control",
              "xctrl CLK CEN WEN " + " ".join(names("A", ADDRESS_BITS) + names("D", COLUMNS))
              + " WLON PREON PDC " + " ".join(names("AL", ADDRESS_BITS) + names("DL", COLUMNS))
              + " WEL WLEN PRE_N WE ACT CLKPN VDDP VSS sram_ctrl", ""]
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

    lines.append("* word-line wire estimate and far loads")
    for row in word_lines:
        wire(lines, row, real_columns, loads=WORD_LINE_LOADS)
    lines.append("")
    lines.append("* dummy-row wire estimate")
    wire(lines, "DWL", real_columns, loaded=False, drawn=False)
    lines.append("")
    lines.append("* control-line wire estimates and far loads")
    for net, loads in COLUMN_LOADS.items():
        wire(lines, net, real_columns, loads=loads)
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
