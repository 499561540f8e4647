# Bit-line differential over the mismatch samples
import argparse
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot", "ss_hot"]
LIMIT_MV = 150
MINIMUM_MV = 40


def fail(message):
    print(f"plot_bl_differential: {message}")
    sys.exit(1)


def figure_value(text, name, path):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if not found:
        fail(f"no line '{name} = X' in {path}")
    try:
        return float(found[-1])
    except ValueError:
        fail(f"cannot parse {name} in {path}")


def conditions(text):
    # signoff starts each deck with "* run at PROCESS, VDD V, TEMP C, ..."
    match = re.search(r"^\* run at \w+, ([0-9.]+ V), (-?[0-9]+ C)", text, re.MULTILINE)
    return f"{match.group(1)}, {match.group(2)}" if match else ""


def read_samples(folder):
    bench = folder / "spec" / "slice"
    if not bench.is_dir():
        fail(f"missing {bench}, give a signoff run folder that ran the slice with samples")
    samples = {}
    labels = {}
    for run in sorted(bench.glob("*_sample_*")):
        corner, number = run.name.rsplit("_sample_", 1)
        log = run / "run.log"
        if not log.is_file():
            fail(f"missing {log}")
        text = log.read_text(errors="replace")
        largest = figure_value(text, "bl_diff_mv", log)
        smallest = figure_value(text, "bl_diff_min_mv", log)
        samples.setdefault(corner, []).append((int(number), largest, smallest))
        deck = run / "run.sp"
        if corner not in labels and deck.is_file():
            labels[corner] = conditions(deck.read_text(errors="replace"))
    if not samples:
        fail(f"no CORNER_sample_N folders in {bench}")
    return samples, labels


def main():
    parser = argparse.ArgumentParser(description="Plot the bit-line differential at SAE over the mismatch samples")
    parser.add_argument("folder", type=pathlib.Path, help="signoff run folder, for example build/signoff/sram16x16")
    parser.add_argument("output", type=pathlib.Path)
    arguments = parser.parse_args()

    print(f"plot_bl_differential: reading {arguments.folder}")
    samples, labels = read_samples(arguments.folder)
    corners = [corner for corner in CORNERS if corner in samples]
    corners += sorted(corner for corner in samples if corner not in CORNERS)
    for corner in corners:
        values = np.array(sorted(samples[corner]))
        print(f"plot_bl_differential: {corner}, {len(values)} samples, "
              f"largest {values[:, 1].max():.1f} mV, smallest {values[:, 2].min():.1f} mV")

    # each sample's two reads, spread across its corner's slot by sample number
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for position, corner in enumerate(corners):
        values = np.array(sorted(samples[corner]))
        offset = position + 0.6 * (np.arange(len(values)) / max(len(values) - 1, 1) - 0.5)
        axes.scatter(offset, values[:, 1], s=12, color="tab:blue",
                     label="larger of the two reads" if position == 0 else None)
        axes.scatter(offset, values[:, 2], s=12, facecolors="none", edgecolors="tab:orange",
                     label="smaller of the two reads" if position == 0 else None)
    axes.axhline(LIMIT_MV, color="tab:red", linestyle="--", linewidth=1,
                 label=f"limit, at most {LIMIT_MV} mV")
    axes.axhline(MINIMUM_MV, color="tab:green", linestyle="--", linewidth=1,
                 label=f"minimum, at least {MINIMUM_MV} mV")

    axes.set_xticks(range(len(corners)))
    axes.set_xticklabels([f"{corner}\n{labels.get(corner, '')}" for corner in corners], fontsize=8)
    axes.set_xlim(-0.6, len(corners) - 0.4)
    axes.set_ylim(0, LIMIT_MV + 20)
    axes.set_xlabel("Corner")
    axes.set_ylabel("|BL - BLB| at SAE (mV)")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(loc="upper right", fontsize=8, ncol=2)
    count = max(len(samples[corner]) for corner in corners)
    axes.set_title(f"Bit-line differential at SAE, {count} mismatch samples a corner, reads of 0 and 1\n"
                   "slice: schematic periphery, extracted column", fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"plot_bl_differential: wrote {arguments.output}")


if __name__ == "__main__":
    main()
