"""Timed model against the transistors at one corner"""

import os
import re
import resource
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from timing_set import STAGES, TimingError, access, error_pct, stages, write  # noqa: E402
from waveforms import MeasureError, crossing, edge, latest, level_at, read_table  # noqa: E402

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
    dummy = [line for line in macro if re.match(r"(xdummy_c\d+|[rc]w_DWL_c\d+) ", line)]
    if len(columns) != 16 * 21 or len(dummy) != 48:
        raise BenchError("spice/sram16x16.spice: columns or dummy row not as expected")

    # SAE and LE stand-ins of the one-column slice, repeated for every column
    slice_loads = [line for line in read_lines("spice/sram_slice.spice") if re.match(r"(xload|cw)_(SAE|LE)_c0[_ ]", line)]
    if len(slice_loads) != 5:
        raise BenchError("spice/sram_slice.spice: SAE and LE loads not as expected")
    enable_loads = [line for line in macro if re.match(r"rw_(SAE|LE)_c\d+ ", line)]
    for column in range(16):
        enable_loads += [re.sub(r"_c0(?=[_ ])", f"_c{column}", line) for line in slice_loads]

    loads = [line for line in read_lines("benches/macro_dut.inc") if re.match(r"(xcapture|cwire_q)\d+ ", line)]
    if len(loads) != 32:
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

    files = {
        "columns.inc": columns,
        "dummy_row.inc": dummy,
        "enable_loads.inc": enable_loads,
        "q_loads.inc": loads,
        "array_ic.inc": ic_lines(array),
        "dummy_ic.inc": ic_lines(dummy_ic),
        "q_ic.inc": ic_lines(q_ic),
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
# Inside the read path each block is driven with the edges that the block before
# it gave, so every source is placed and shaped as its 50% time and its ramp.
WLEN_START = 0.5e-9


def write_edges(folder, wlen_ramp, edges):
    """Source times: each edge is (delay of its 50% point after WLEN's, ramp)."""
    lines = [f".param wlen_start={WLEN_START:.6e}", f".param wlen_ramp={wlen_ramp:.6e}"]
    wlen_middle = WLEN_START + wlen_ramp / 2
    for name, (delay, ramp) in edges.items():
        start = wlen_middle + delay - ramp / 2
        if start <= 0:
            raise MeasureError(f"{name} would start before the simulation")
        lines += [f".param {name}_start={start:.6e}", f".param {name}_ramp={ramp:.6e}"]
    with open(os.path.join(folder, "edges.inc"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def control_block(env, swing):
    (path,) = simulate(env, "ctrl.sp", ["ctrl.txt"])
    table = read_table(path, ["v(clk)", "v(wlen)", "v(pre_n)"])
    time = table["time"]
    clock = crossing(time, table["v(clk)"], swing / 2, "rise")
    wlen, wlen_ramp = edge(time, table["v(wlen)"], swing, "rise", after=clock)
    precharge_off, precharge_ramp = edge(time, table["v(pre_n)"], swing, "rise", after=clock)
    return {"clk_to_wlen": ns(wlen - clock), "wlen_ramp": wlen_ramp,
            "edges": {"pre_n": (precharge_off - wlen, precharge_ramp)}}


def timing_block(env, swing, wlen_ramp):
    write_edges(env["SIGNOFF_DIR"], wlen_ramp, {})
    (path,) = simulate(env, "se_timing.sp", ["se_timing.txt"])
    names = ["v(wlen)", "v(dwl_c15)", "v(wlon)", "v(xtiming.saen)", "v(xtiming.lei)"]
    table = read_table(path, names)
    time = table["time"]
    wlen = crossing(time, table["v(wlen)"], swing / 2, "rise")
    dummy = crossing(time, table["v(dwl_c15)"], swing / 2, "rise", after=wlen)
    wlon, wlon_ramp = edge(time, table["v(wlon)"], swing, "fall", after=wlen)
    saen, saen_ramp = edge(time, table["v(xtiming.saen)"], swing, "fall", after=dummy)
    le_open, open_ramp = edge(time, table["v(xtiming.lei)"], swing, "rise", after=dummy)
    le_close, close_ramp = edge(time, table["v(xtiming.lei)"], swing, "fall", after=le_open)
    return {
        "wlen_to_saen": ns(saen - wlen),
        "edges": {
            "wlon": (wlon - wlen, wlon_ramp),
            "saen": (saen - wlen, saen_ramp),
            "lei_open": (le_open - wlen, open_ramp),
            "lei_close": (le_close - wlen, close_ramp),
        },
    }


def array_block(env, swing, wlen_ramp, edges):
    write_edges(env["SIGNOFF_DIR"], wlen_ramp, edges)
    outputs = ["drivers.txt"] + [f"column{bit}.txt" for bit in range(16)]
    paths = simulate(env, "array.sp", outputs)
    half = swing / 2

    # word line 9 must reach its far end before WLON turns it off
    drivers = read_table(paths[0], ["v(wlen)", "v(wl9_c15)", "v(wlon)", "v(saen)", "v(sae_c15)"])
    time = drivers["time"]
    wlen = crossing(time, drivers["v(wlen)"], half, "rise")
    far_end = crossing(time, drivers["v(wl9_c15)"], half, "rise", after=wlen)
    wlon = crossing(time, drivers["v(wlon)"], half, "fall", after=wlen)
    if wlon < far_end:
        raise MeasureError("WLON fell before word line 9 reached its far end")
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
    return {"wlen_to_wordline": ns(far_end - wlen), "saen_to_sae": ns(sae - saen),
            "sae_to_so": ns(last_so - sae), "so_to_q": ns(last_q - last_so)}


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
    control = control_block(env, swing)
    timing = timing_block(env, swing, control["wlen_ramp"])
    array = array_block(env, swing, control["wlen_ramp"], {**control["edges"], **timing["edges"]})
    values = stages(control["clk_to_wlen"], array["wlen_to_wordline"], timing["wlen_to_saen"],
                    array["saen_to_sae"], array["sae_to_so"], array["so_to_q"])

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
    say(f"{cpu_seconds():.0f} s of CPU in the simulators")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, TimingError, OSError) as error:
        say(f"failed: {error}")
        sys.exit(1)
