# Read access by corner, transistors and timed model
import argparse
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot", "ss_hot"]
LIMIT_NS = 3.5


def fail(message):
    print(f"plot_access: {message}")
    sys.exit(1)


def figure_value(log, name):
    text = log.read_text(errors="replace")
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if not found:
        fail(f"no line '{name} = X' in {log}")
    try:
        return float(found[-1])
    except ValueError:
        fail(f"cannot parse {name} in {log}")


def conditions(deck):
    # signoff starts each deck with "* run at PROCESS, VDD V, TEMP C, ..."
    if not deck.is_file():
        return ""
    match = re.search(r"^\* run at \w+, ([0-9.]+ V), (-?[0-9]+ C)", deck.read_text(errors="replace"), re.MULTILINE)
    return f"{match.group(1)}, {match.group(2)}" if match else ""


def main():
    parser = argparse.ArgumentParser(description="Plot read access against corner")
    parser.add_argument("folder", type=pathlib.Path, help="signoff run folder, for example build/signoff/sram16x16")
    parser.add_argument("output", type=pathlib.Path)
    arguments = parser.parse_args()

    print(f"plot_access: reading {arguments.folder}")
    macro = arguments.folder / "spec" / "macro"
    model = arguments.folder / "spec" / "model"
    if not macro.is_dir():
        fail(f"missing {macro}, give a signoff run folder that ran the macro bench")

    # macro at every corner it ran, model bench where it ran
    corners = [corner for corner in CORNERS if (macro / corner / "run.log").is_file()]
    if not corners:
        fail(f"no CORNER/run.log in {macro}")
    macro_ns = [figure_value(macro / corner / "run.log", "access_ns") for corner in corners]
    model_ns = []
    transistor_ns = []
    for corner in corners:
        log = model / corner / "command.log"
        if log.is_file():
            model_ns.append(figure_value(log, "model_access_ns"))
            transistor_ns.append(figure_value(log, "transistor_access_ns"))
        else:
            model_ns.append(np.nan)
            transistor_ns.append(np.nan)
    for index, corner in enumerate(corners):
        line = f"plot_access: {corner}, macro {macro_ns[index]:.3f} ns"
        if not np.isnan(model_ns[index]):
            line += f", model bench {transistor_ns[index]:.3f} ns on transistors, {model_ns[index]:.3f} ns timed model"
        print(line)

    series = [("macro, transistors", macro_ns)]
    if not all(np.isnan(model_ns)):
        series += [("model bench, transistors", transistor_ns), ("timed model", model_ns)]
    width = 0.8 / len(series)
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for number, (label, values) in enumerate(series):
        positions = np.arange(len(corners)) + (number - (len(series) - 1) / 2) * width
        bars = axes.bar(positions, values, width, label=label)
        axes.bar_label(bars, labels=["" if np.isnan(value) else f"{value:.2f}" for value in values],
                       fontsize=7, padding=2)
    axes.axhline(LIMIT_NS, color="tab:red", linestyle="--", linewidth=1, label=f"limit, {LIMIT_NS} ns")

    axes.set_xticks(range(len(corners)))
    axes.set_xticklabels([f"{corner}\n{conditions(macro / corner / 'run.sp')}" for corner in corners], fontsize=8)
    axes.set_ylim(0, LIMIT_NS + 0.8)
    axes.set_xlabel("Corner")
    axes.set_ylabel("CLK to Q (ns)")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(loc="upper right", fontsize=8, ncol=2)
    axes.set_title("Read access, clock edge to the last Q bit, nominal process\n"
                   "macro: schematic periphery, extracted columns", fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"plot_access: wrote {arguments.output}")


if __name__ == "__main__":
    main()
