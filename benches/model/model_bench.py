"""Timed model against the transistors at one corner"""

import os
import re
import resource
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from timing_set import STAGES, TimingError, access, error_pct, over_pct, rounded, stages, write  # noqa: E402
from waveforms import MeasureError, crossing, latest, level_at, read_table, replay  # noqa: E402

ROOT = os.getcwd()
HERE = os.path.relpath(os.path.dirname(os.path.abspath(__file__)), ROOT)
WORD = 0xC35A
ADDRESS = 9


class BenchError(Exception):
    pass


def say(text):
    print(f"model_bench: {text}", file=sys.stderr, flush=True)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def read_lines(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read().splitlines()


def initial_conditions(path, prefix):
    """Node presets of a typed-out .ic file whose node starts with prefix, prefix removed."""
    text = "\n".join(read_lines(path))
    presets = re.findall(r"v\((xmacro\.[^)]+)\)=(\S+)", text)
    return {node[len("xmacro."):]: value for node, value in presets if node.startswith("xmacro." + prefix)}


def ic_lines(presets):
    items = [f"v({node})={value}" for node, value in presets.items()]
    return [".ic " + " ".join(items[start:start + 6]) for start in range(0, len(items), 6)]


# Generated includes
def write_includes(folder):
    macro = read_lines("spice/sram16x16.spice")
    array_nets = r"(WL\d+|SAE|LE|PRE_N|WE)_c\d+"
    columns = [line for line in macro
               if re.match(r"xcolumn\d+ ", line) or re.match(rf"[rc]w_{array_nets} ", line)]
    if len(columns) != 16 * 21:
        raise BenchError("spice/sram16x16.spice: columns not as expected")
    if not any(re.match(r"xcolumn15 ", line) for line in read_lines("spice/sram_slice.spice")):
        raise BenchError("spice/sram_slice.spice: no extracted column 15")

    loads = [line for line in read_lines("benches/macro_dut.inc")
             if re.match(r"(xcapture\d+_[np]|cwire_q\d+) ", line)]
    if len(loads) != 48:
        raise BenchError("benches/macro_dut.inc: Q loads not as expected")

    # array and Q presets of the macro benches, checked against the word read
    array = initial_conditions("benches/array_preset.inc", "xcolumn")
    dummy_ic = initial_conditions("benches/array_preset.inc", "xdummy")
    q_ic = initial_conditions("benches/q_asleep.inc", "xcolumn")
    for bit in range(16):
        one = (WORD >> bit) & 1
        if (array.get(f"xcolumn{bit}.xcell{ADDRESS}_q") != "0") != one:
            raise BenchError(f"array preset: word {ADDRESS} bit {bit} is not {one}")
        if (q_ic.get(f"xcolumn{bit}.xlatch_store") != "0") == one:
            raise BenchError(f"Q preset: bit {bit} is not the complement of word {ADDRESS}")

    # the slice keeps column 15 and the dummy row of the macro
    slice_ic = {f"xslice.{node}": value for node, value in {**dummy_ic, **array, **q_ic}.items()
                if node.startswith(("xdummy", "xcolumn15."))}

    files = {
        "columns.inc": columns,
        "q_loads.inc": loads,
        "array_ic.inc": ic_lines(array),
        "q_ic.inc": ic_lines(q_ic),
        "slice_ic.inc": ic_lines(slice_ic),
        "data_low.inc": [f"rdl{bit} low_s dl{bit} 100" for bit in range(16)],
    }
    for name, lines in files.items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write("\n".join(lines) + "\n")


def netlist_has(path, cell):
    pattern = re.compile(rf"^\.subckt\s+{cell}\s", re.IGNORECASE | re.MULTILINE)
    with open(path) as handle:
        return bool(pattern.search(handle.read()))


def assemble(env, deck):
    """Write the run deck: title, corner, blocks, then the deck's own lines."""
    body = read_lines(os.path.join(HERE, deck))
    netlist = env["SIGNOFF_NETLIST"]
    lines = [body[0], f".include {env['SIGNOFF_HEADER']}", f".include {netlist}"]

    # Add the kit's flip-flop and the schematic bit cell when the block netlist lacks them.
    if not netlist_has(netlist, "sg13g2_dfrbpq_1"):
        pdk = os.environ.get("PDK_ROOT", "")
        lines.append(f".include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not netlist_has(netlist, "sram_bitcell"):
        lines.append(f".include {ROOT}/build/sram_bitcell.spice")

    for line in body[1:]:
        match = re.match(r"\.include\s+(\S+)$", line)
        if match and os.path.exists(os.path.join(ROOT, match.group(1))):
            line = f".include {os.path.join(ROOT, match.group(1))}"
        lines.append(line)
    path = os.path.join(env["SIGNOFF_DIR"], "run_" + deck)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def simulate(env, deck, outputs):
    folder = env["SIGNOFF_DIR"]
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    path = assemble(env, deck)
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    say(f"simulating {deck}")
    start = cpu_seconds()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
    say(f"{deck} took {cpu_seconds() - start:.0f} s of CPU")
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BenchError(f"{deck}: ngspice exit {result.returncode}, see {log}")
    for pattern in (r"^Error", r"simulation\(s\) aborted", r"[Tt]imestep too small", r"run simulation\(s\) aborted"):
        if re.search(pattern, text, re.MULTILINE):
            raise BenchError(f"{deck}: '{pattern}' in {log}")
    return [os.path.join(folder, output) for output in outputs]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ns(seconds):
    return seconds * 1e9


# Block measurements
# The array deck repeats the slice's edges from shortly before the clock edge, so
# that its drivers see the shapes and the times of the periphery's own edges.
REPLAYED = {"wlen": ("bwlen", "wlen_s"), "wlon": ("bwlon", "wlon_s"), "pre_n": ("bpre", "pre_s"),
            "xtiming.saen": ("bsaen", "saen_s"), "xtiming.lei": ("blei", "lei_s")}
REPLAY_LEAD = 0.2e-9
ARRAY_TAIL = 0.8e-9


def word_line_edges(deck, time, wlen_wave, far_wave, wlon_wave, half, after=None):
    """WLEN's rise and word line 9's rise at its far end, which must come before WLON falls."""
    wlen = crossing(time, wlen_wave, half, "rise", after=after)
    far_end = crossing(time, far_wave, half, "rise", after=wlen)
    wlon = crossing(time, wlon_wave, half, "fall", after=wlen)
    if wlon < far_end:
        raise MeasureError(f"{deck}: WLON fell before word line 9 reached its far end")
    return wlen, far_end


def periphery_block(env, swing):
    (path,) = simulate(env, "periphery.sp", ["periphery.txt"])
    nodes = ["wlen", "wlon", "pre_n", "xtiming.saen", "xtiming.lei", "wl9_c15", "sae_c15"]
    table = read_table(path, ["v(clk)"] + [f"v(xslice.{node})" for node in nodes])
    time = table["time"]
    wave = {node: table[f"v(xslice.{node})"] for node in nodes}
    half = swing / 2

    clock = crossing(time, table["v(clk)"], half, "rise")
    wlen, far_end = word_line_edges("slice", time, wave["wlen"], wave["wl9_c15"], wave["wlon"], half, after=clock)
    saen = crossing(time, wave["xtiming.saen"], half, "fall", after=far_end)
    sae = crossing(time, wave["sae_c15"], half, "rise", after=saen)
    le_open = crossing(time, wave["xtiming.lei"], half, "rise", after=far_end)
    le_close = crossing(time, wave["xtiming.lei"], half, "fall", after=le_open)

    # sources for the array deck
    start = clock - REPLAY_LEAD
    lines = [replay(REPLAYED[node][0], REPLAYED[node][1], time, wave[node], start) for node in REPLAYED]
    lines.append(f".csparam stop={le_close - start + ARRAY_TAIL:.6e}")
    with open(os.path.join(env["SIGNOFF_DIR"], "replay.inc"), "w") as handle:
        handle.write("\n".join(lines) + "\n")

    return {"clk_to_wlen": ns(wlen - clock), "wlen_to_wordline": ns(far_end - wlen),
            "wordline_pulse": ns(sae - far_end)}


def array_block(env, swing):
    outputs = ["drivers.txt"] + [f"column{bit}.txt" for bit in range(16)]
    paths = simulate(env, "array.sp", outputs)
    half = swing / 2

    # word line 9 must reach its far end before WLON turns it off
    drivers = read_table(paths[0], ["v(wlen)", "v(wl9_c15)", "v(wlon)", "v(saen)", "v(sae_c15)"])
    time = drivers["time"]
    wlen, far_end = word_line_edges("array", time, drivers["v(wlen)"], drivers["v(wl9_c15)"], drivers["v(wlon)"],
                                    half)
    saen = crossing(time, drivers["v(saen)"], half, "fall", after=wlen)
    sae = crossing(time, drivers["v(sae_c15)"], half, "rise", after=saen)

    decided, q_moved = {}, {}
    for bit, path in enumerate(paths[1:]):
        names = [f"v(xcolumn{bit}.so)", f"v(xcolumn{bit}.sob)", f"v(q{bit})"]
        table = read_table(path, names)
        time = table["time"]
        rises = {}
        for name in names[:2]:
            try:
                rises[name] = crossing(time, table[name], half, "rise", after=sae)
            except MeasureError:
                pass
        if len(rises) != 1:
            raise MeasureError(f"column {bit}: {len(rises)} sense outputs rose, one expected")
        decided[bit] = min(rises.values())
        q_moved[bit] = q_crossing(table["time"], table[names[2]], half, bit, after=sae)

    last_so = latest(decided)[1]
    last_q = latest(q_moved)[1]
    return {"sae_to_so": ns(last_so - sae), "so_to_q": ns(last_q - last_so)}


def q_crossing(time, values, half, bit, after):
    """Crossing of Q bit towards word 9, which must hold that value at the end."""
    one = (WORD >> bit) & 1
    moment = crossing(time, values, half, "rise" if one else "fall", after=after)
    if (level_at(time, values, time[-1]) > half) != one:
        raise MeasureError(f"Q{bit} does not end at {one}")
    return moment


def transistor_read(env, swing):
    half = swing / 2
    (path,) = simulate(env, "read.sp", ["read.txt"])
    names = ["v(clk)"] + [f"v(q{bit})" for bit in range(16)]
    table = read_table(path, names)
    time = table["time"]
    clock = crossing(time, table["v(clk)"], half, "rise")
    q_moved = {bit: q_crossing(time, table[f"v(q{bit})"], half, bit, after=clock) for bit in range(16)}
    return ns(latest(q_moved)[1] - clock)


# Model in Icarus
def model_read(env, timing_file):
    folder = env["SIGNOFF_DIR"]
    binary = os.path.join(folder, "read_tb.vvp")
    compile_command = ["iverilog", "-g2012", "-I", folder, f'-DSRAM16X16_TIMING="{os.path.basename(timing_file)}"',
                       "-o", binary, os.path.join(ROOT, "rtl/sram16x16_model.sv"),
                       os.path.join(ROOT, HERE, "read_tb.sv")]
    say("running the model in Icarus")
    for command in (compile_command, ["vvp", "-n", binary]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, "icarus.log"), "a") as handle:
            handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} failed, see icarus.log")
    found = re.findall(r"^model_access_ns = ([0-9.]+)$", result.stdout, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("the model read printed no access, see icarus.log")
    return float(found[0])


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    corner = env["SIGNOFF_CORNER"]
    install = "--install" in sys.argv[1:]
    swing = float(env["SIGNOFF_VDD"])

    # run folder
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder)
    with open(os.path.join(folder, ".spiceinit"), "a") as handle:
        handle.write("set num_threads=1\n")
    write_includes(folder)

    # blocks
    periphery = periphery_block(env, swing)
    array = array_block(env, swing)
    # The model holds each stage rounded up to its 1 ps precision, and so do the
    # printed stages and the sum that the model's read is compared with.
    values = rounded(stages(periphery["clk_to_wlen"], periphery["wlen_to_wordline"],
                            periphery["wordline_pulse"], array["sae_to_so"], array["so_to_q"]))

    # parameter set and the model's read
    name = f"sram16x16_timing_{corner}.svh"
    timing_file = os.path.join(folder, name)
    write(timing_file, corner, values)
    if install:
        shutil.copyfile(timing_file, os.path.join(ROOT, "rtl", name))
        say(f"copied {name} to rtl/")
    model_ns = model_read(env, timing_file)
    if abs(model_ns - access(values)) > 0.002:
        raise BenchError(f"model read {model_ns} ns, its stages add up to {access(values):.4f} ns")

    # transistors
    transistor_ns = transistor_read(env, swing)

    for stage in STAGES:
        print(f"{stage}_ns = {values[stage]:.4f}")
    print(f"model_access_ns = {model_ns:.4f}")
    print(f"transistor_access_ns = {transistor_ns:.4f}")
    print(f"access_error_pct = {error_pct(model_ns, transistor_ns):.3f}")
    print(f"model_over_transistors_pct = {over_pct(model_ns, transistor_ns):.3f}")
    say(f"{cpu_seconds():.0f} s of CPU in the simulators")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, TimingError, OSError) as error:
        say(f"failed: {error}")
        sys.exit(1)
