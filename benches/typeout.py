#!/usr/bin/env python3
# Macro bench typeout
#
# Types out the whole-macro decks (benches/macro.sp, macro_tt.sp, wake.sp and
# leakage.sp) from their access patterns. Every pin is driven through 100 ohm with
# 80 ps edges, VDD comes through 1 ohm and every Q drives a kit flip-flop and 10 fF.
import os
import sys

WORDS = 16
BITS = 16
PERIOD = 10.0
EDGE = 0.08
SETUP = 1.0
TWAKE = 6.0
OHMS = 100

PRESET = [(0x3C5A * (word + 1) ^ (0x0F0F << (word % 4))) & 0xFFFF for word in range(WORDS)]
WAKE_WORD = 9
PRESET[WAKE_WORD] = 0xFFFF


def level(bit, scale=None):
    if not bit:
        return "0"
    return f"{{{scale}*vdd}}" if scale else "{vdd}"


class Waves:
    """Input waveforms as lists of (time in ns, level) changes."""

    def __init__(self, initial):
        self.changes = {name: [(0.0, value)] for name, value in initial.items()}

    def set(self, name, time, value):
        history = self.changes[name]
        if time <= 0.0 and len(history) == 1:
            history[0] = (0.0, value)
        elif history[-1][1] != value:
            history.append((time, value))

    def set_word(self, prefix, count, time, word):
        for bit in range(count):
            self.set(f"{prefix}{bit}", time, (word >> bit) & 1)

    def pwl(self, name, scale=None):
        history = self.changes[name]
        points = [f"0 {level(history[0][1], scale)}"]
        for (time, value), (_, before) in zip(history[1:], history):
            points.append(f"{time:g}n {level(before, scale)} {time + EDGE:g}n {level(value, scale)}")
        return f"pwl({' '.join(points)})"

    def sources(self):
        lines = []
        for name in self.changes:
            lines.append(f"v{name} {name}_s 0 {self.pwl(name)}")
            lines.append(f"r{name} {name}_s {name} {OHMS}")
        return lines


def address_pins():
    return [f"a{bit}" for bit in range(4)]


def macro_lines():
    pins = ["clk", "cen", "wen"] + address_pins() + [f"d{b}" for b in range(BITS)]
    pins += [f"q{b}" for b in range(BITS)] + ["pd", "vdd", "vss"]
    lines = ["* supply through 1 ohm; the capture flip-flops have their own supply",
             "vsupply vsup 0 {vdd}", "rsupply vsup vdd 1", "vground vss 0 0", "vload vdd_load 0 {vdd}", "",
             "* macro", "xmacro " + " ".join(pins) + " sram16x16", "",
             "* Q loads: a kit flip-flop data input and 10 fF of wire"]
    for bit in range(BITS):
        lines.append(f"xcapture{bit} qff{bit} 0 q{bit} vdd_load vdd_load vss sg13g2_dfrbpq_1")
        lines.append(f"cwire_q{bit} q{bit} vss 10f")
    return lines


def awake_preset(q_word):
    # idle periphery, Q preset
    nodes = ["v(xmacro.xheader.slp)=0", "v(xmacro.xheader.pdci)=0", "v(xmacro.xctrl.acti)=0",
             "v(xmacro.wlen)=0", "v(xmacro.xtiming.fired)=0"]
    nodes += q_preset(q_word)
    return nodes


def q_preset(q_word):
    # set the output latches, which Q follows
    nodes = []
    for bit in range(BITS):
        value = (q_word >> bit) & 1
        latch = f"xmacro.xcolumn{bit}.xlatch"
        nodes += [f"v({latch}.store)={level(value)}", f"v({latch}.storeb)={level(1 - value)}"]
    return nodes


def cell_nodes(word, bit):
    base = f"xmacro.xcolumn{bit}.xcell{word}"
    return f"v({base}.q)", f"v({base}.qb)"



def dummy_preset():
    # the dummy row's cells, which would otherwise start balanced and draw crowbar current
    nodes = []
    for column in range(BITS):
        nodes += [f"v(xmacro.xdummy_c{column}.q)=0", f"v(xmacro.xdummy_c{column}.qb)={{vdd}}"]
    return nodes


def array_preset(contents):
    nodes = dummy_preset()
    for word in range(WORDS):
        for bit in range(BITS):
            q, qb = cell_nodes(word, bit)
            value = (contents[word] >> bit) & 1
            nodes += [f"{q}={level(value)}", f"{qb}={level(1 - value)}"]
    return nodes


def ic_lines(nodes):
    lines = []
    for start in range(0, len(nodes), 6):
        prefix = ".ic " if start == 0 else "+ "
        lines.append(prefix + " ".join(nodes[start:start + 6]))
    return lines


def access_cycles(operations, first_edge, initial_q):
    """Input waves, and for each read its cycle edge and expected word."""
    waves = Waves({"clk": 0, "cen": 1, "wen": 1, "pd": 0,
                   **{pin: 0 for pin in address_pins()}, **{f"d{b}": 0 for b in range(BITS)}})
    reads = []
    for index, (kind, word, data) in enumerate(operations):
        edge = first_edge + index * PERIOD
        change = max(edge - PERIOD / 2, 0.0)
        waves.set("cen", change, 0)
        waves.set("wen", change, 0 if kind == "W" else 1)
        waves.set_word("a", 4, change, word)
        if kind == "W":
            waves.set_word("d", BITS, change, data)
        waves.set("clk", edge, 1)
        waves.set("clk", edge + PERIOD / 2, 0)
        if kind == "R":
            reads.append((index, edge, data))
    return waves, reads


def expected_reads(operations):
    memory = {}
    resolved = []
    for kind, word, data in operations:
        if kind == "W":
            memory[word] = data
            resolved.append((kind, word, data))
        else:
            resolved.append((kind, word, memory[word]))
    return resolved


def bit_check_lines(tag, sample, word):
    return count_lines(tag, sample, word, "bits_correct", reset=False)


def running_max(name, value):
    return f"let {name} = {name} * ({name} ge {value}) + {value} * ({name} lt {value})"


def running_min(name, value):
    return f"let {name} = {name} * ({name} le {value}) + {value} * ({name} gt {value})"


def access_lines(tag, clock_rise, edge):
    lines = [f"meas tran {tag}_clk when v(clk)=$&vhalf rise={clock_rise}"]
    for bit in range(BITS):
        lines.append(f"meas tran {tag}_q{bit} when v(q{bit})=$&vhalf td={edge:g}n")
        lines.append(f"let edge_to_q = {tag}_q{bit} - {tag}_clk")
        lines.append(running_max("access", "edge_to_q"))
    return lines


def pattern_deck(title, notes, operations, initial_q, power, access):
    operations = expected_reads(operations)
    first_edge = 2.0
    waves, reads = access_cycles(operations, first_edge, initial_q)
    stop = first_edge + len(operations) * PERIOD
    lines = [f"* {title}", *[f"* {note}" for note in notes],
             "* Typed out by benches/typeout.py, do not edit.", "",
             ".include spice/sram_column.spice", ".include spice/sram16x16.spice", ""]
    lines += macro_lines() + ["", "* inputs through 100 ohm, changed at the falling clock edge"]
    lines += waves.sources() + ["", "* preset: awake and idle, array loaded"]
    lines += ic_lines(awake_preset(initial_q) + array_preset(PRESET))
    lines += ["", ".control", f"tran 50p {stop:g}n", "let vhalf = 0.5 * v(vsup)[0]", "",
              "* bits read back, sampled 1 ns before the next edge", "let bits_correct = 0"]
    for index, edge, word in reads:
        lines += bit_check_lines(f"read{index}", edge + PERIOD - 1.0, word)
    if access:
        lines += ["", "* access, CLK at 50% to the last Q bit at 50%", "let access = 0"]
        for index, edge, word in reads:
            lines += access_lines(f"read{index}", index + 1, edge)
        lines += ["let access_ns = 1e9 * access", "",
                  "* VDDP droop over the read cycles", "let vddp_min = v(vsup)[0]"]
        for index, edge, word in reads:
            lines.append(f"meas tran vddp_low{index} min v(xmacro.vddp) from={edge:g}n to={edge + PERIOD / 2:g}n")
            lines.append(running_min("vddp_min", f"vddp_low{index}"))
        lines.append("let vddp_droop_pct = 100 * (1 - vddp_min / v(vsup)[0])")
    printed = ["bits_correct"] + (["access_ns", "vddp_droop_pct"] if access else [])
    if power:
        lines += ["", "* supply power over every cycle",
                  f"meas tran supply_current avg i(vsupply) from={first_edge:g}n to={stop:g}n",
                  "let power_uw = -1e6 * supply_current * v(vsup)[0]"]
        printed.append("power_uw")
    lines += [f"print {' '.join(printed)}", ".endc", ".end", ""]
    return "\n".join(lines)


def macro_deck():
    data = 0xA5C3
    inverse = data ^ 0xFFFF
    operations = [("W", 0, data), ("W", 15, inverse), ("R", 0, None), ("R", 15, None),
                  ("W", 0, inverse), ("W", 15, data), ("R", 15, None), ("R", 0, None)]
    return pattern_deck("whole macro: 8-cycle pattern on words 0 and 15",
                        ["Every read moves every Q bit, so access is the last bit of each read."],
                        operations, inverse, power=True, access=True)


def macro_tt_deck():
    operations = [("W", 0, PRESET[0] ^ 0x5555)]
    for word in range(1, WORDS):
        operations.append(("W", word, PRESET[word] ^ 0x5555))
        operations.append(("R", word - 1, None))
    operations.append(("R", WORDS - 1, None))
    return pattern_deck("whole macro: 16 writes and 16 reads, alternating, 100 MHz",
                        ["Each word is read back two cycles after its write, with a write between."],
                        operations, 0, power=True, access=False)


def count_lines(tag, sample, word, total, reset=True):
    lines = [f"let {total} = 0"] if reset else []
    for bit in range(BITS):
        lines.append(f"meas tran {tag}_b{bit} find v(q{bit}) at={sample:g}n")
        compare = "gt" if (word >> bit) & 1 else "lt"
        lines.append(f"let {total} = {total} + ({tag}_b{bit} {compare} vhalf)")
    return lines


def wake_measures(tag, read_edge, contents, sample):
    """Wake time, VDDP at PDC release and retention of one case, printed per case."""
    lines = [f"meas tran {tag}_pd when v(pd)=$&vhalf fall=1", "let wake_time = 0"]
    for bit in range(BITS):
        lines.append(f"meas tran {tag}_q{bit} when v(q{bit})=$&vhalf td={read_edge:g}n")
        lines.append(f"let pd_to_q = {tag}_q{bit} - {tag}_pd")
        lines.append(running_max("wake_time", "pd_to_q"))
    lines.append(f"meas tran {tag}_release when v(xmacro.pdc)=$&vhalf fall=1")
    lines.append(f"meas tran {tag}_vddp find v(xmacro.vddp) at=$&{tag}_release")
    lines.append("let retained = 0")
    for word in range(WORDS):
        for bit in range(BITS):
            q, _ = cell_nodes(word, bit)
            lines.append(f"meas tran {tag}_c{word}_{bit} find {q} at={sample:g}n")
            compare = "gt" if (contents[word] >> bit) & 1 else "lt"
            lines.append(f"let retained = retained + ({tag}_c{word}_{bit} {compare} vhalf)")
    lines.append("let wake_time_ns = 1e9 * wake_time")
    lines += ["* each case prints its own values, and every value printed is judged",
              'echo "wake_ns = $&wake_time_ns"', 'echo "bits_retained = $&retained"',
              f'echo "vddp_release = $&{tag}_vddp"']
    return lines


def wake_deck():
    # asleep cases: VDDP start level and clock
    cases = [("low_0v", 0.0, "low"), ("high_half", 0.5, "high"), ("running_0v", 0.0, "running")]
    pd_fall = 4.0
    edge = pd_fall + TWAKE
    asleep_stop = edge + 4.5

    # awake case: write, PD during the write, wake, read; read, PD during the read; idle edge, CLK high, PD
    written_word, held_word = 3, 5
    written = PRESET[written_word] ^ 0xFFFF
    awake_edges = {"write": 2.0, "first_read": 18.0, "held_read": 28.0, "idle": 44.0}
    awake_stop = 48.5
    after_write = list(PRESET)
    after_write[written_word] = written

    lines = ["* wake from power-down to the first read, retention, and power-down entry",
             "* Three cases start asleep after a long sleep (VDDP and its nets at the start",
             f"* level, the array preset), release PD at {pd_fall:g} ns and read an all-ones word",
             f"* tWAKE = {TWAKE:g} ns later with CEN set up {SETUP:g} ns ahead. Q starts low.",
             "* The fourth starts awake: PD rises 1 ns into a write and 0.5 ns into a read,",
             "* and after an idle edge with CLK stopped high.",
             "* Typed out by benches/typeout.py, do not edit.", "",
             ".include spice/sram_column.spice", ".include spice/sram16x16.spice", "",
             ".param vddp_start=0 clock_high=0 clock_running=0 awake=0"]
    lines += macro_lines()

    # asleep-case inputs
    asleep = Waves({"cen": 1, "wen": 1, "pd": 1, **{f"a{bit}": (WAKE_WORD >> bit) & 1 for bit in range(4)},
                    **{f"d{b}": 0 for b in range(BITS)}})
    asleep.set("pd", pd_fall, 0)
    asleep.set("cen", edge - SETUP, 0)
    asleep.set("cen", edge + PERIOD / 2, 1)

    # awake-case inputs
    awake = Waves({"clk": 0, "cen": 0, "wen": 0, "pd": 0,
                   **{f"a{bit}": (written_word >> bit) & 1 for bit in range(4)},
                   **{f"d{b}": (written >> b) & 1 for b in range(BITS)}})
    write_edge = awake_edges["write"]
    awake.set("clk", write_edge, 1)
    awake.set("clk", write_edge + PERIOD / 2, 0)
    awake.set("pd", write_edge + 1.0, 1)
    awake.set("cen", write_edge + PERIOD / 2, 1)
    awake.set("wen", write_edge + PERIOD / 2, 1)
    awake.set("pd", 12.0, 0)
    first_read = awake_edges["first_read"]
    awake.set("cen", first_read - SETUP, 0)
    awake.set("clk", first_read, 1)
    awake.set("clk", first_read + PERIOD / 2, 0)
    awake.set_word("a", 4, first_read + PERIOD / 2, held_word)
    held_read = awake_edges["held_read"]
    awake.set("clk", held_read, 1)
    awake.set("pd", held_read + 0.5, 1)
    awake.set("clk", held_read + PERIOD / 2, 0)
    awake.set("cen", held_read + PERIOD / 2, 1)
    awake.set("pd", 38.0, 0)
    idle = awake_edges["idle"]
    awake.set("clk", idle, 1)
    awake.set("pd", idle + 1.0, 1)

    lines += ["", "* inputs through 100 ohm: the asleep cases' and the awake case's sources in series"]
    for name in asleep.changes:
        lines.append(f"v{name}_asleep {name}_m 0 {asleep.pwl(name, '(1-awake)')}")
        lines.append(f"v{name}_awake {name}_s {name}_m {awake.pwl(name, 'awake')}")
        lines.append(f"r{name} {name}_s {name} {OHMS}")
    stopped = (f"pwl(0 {{clock_high*(1-awake)*vdd}} {pd_fall + 3:g}n {{clock_high*(1-awake)*vdd}} "
               f"{pd_fall + 3 + EDGE:g}n 0 {edge:g}n 0 {edge + EDGE:g}n {{(1-clock_running)*(1-awake)*vdd}} "
               f"{edge + PERIOD / 2:g}n {{(1-clock_running)*(1-awake)*vdd}} {edge + PERIOD / 2 + EDGE:g}n 0)")
    lines += ["", "* clock: stopped low, stopped high until 3 ns after PD falls, running, or the awake case's",
              f"vclk_stopped clk_m1 0 {stopped}",
              f"vclk_running clk_m2 clk_m1 pulse(0 {{clock_running*(1-awake)*vdd}} 0 {EDGE:g}n {EDGE:g}n "
              f"{PERIOD / 2 - EDGE:g}n {PERIOD:g}n)",
              f"vclk_awake clk_s clk_m2 {awake.pwl('clk', 'awake')}",
              f"rclk clk_s clk {OHMS}", ""]

    preset = ["v(xmacro.vddp)={awake*vdd+(1-awake)*vddp_start}", "v(xmacro.xheader.slp)={(1-awake)*vdd}",
              "v(xmacro.xheader.pdci)={(1-awake)*vdd}", "v(xmacro.xctrl.acti)=0", "v(xmacro.wlen)=0",
              "v(xmacro.xtiming.fired)=0"]
    for bit in range(BITS):
        latch = f"xmacro.xcolumn{bit}.xlatch"
        if (PRESET[written_word] >> bit) & 1:
            preset += [f"v({latch}.store)={{awake*vdd}}", f"v({latch}.storeb)={{(1-awake)*vdd}}"]
        else:
            preset += [f"v({latch}.store)=0", f"v({latch}.storeb)={{vdd}}"]
    lines += ["* preset: asleep or awake, array loaded, Q low asleep"] + ic_lines(preset + array_preset(PRESET))

    lines += ["", ".control"]
    for tag, vddp_start, clock in cases:
        lines += ["", f"* case {tag}",
                  "alterparam awake=0", f"alterparam vddp_start={vddp_start:g}",
                  f"alterparam clock_high={1 if clock == 'high' else 0}",
                  f"alterparam clock_running={1 if clock == 'running' else 0}",
                  "reset", f"tran 50p {asleep_stop:g}n", "let vhalf = 0.5 * v(vsup)[0]"]
        lines += wake_measures(tag, edge, PRESET, edge + 4.0)
    lines += ["", "* case awake: PD during a write, during a read and after an idle edge",
              "alterparam awake=1", "alterparam vddp_start=0", "alterparam clock_high=0",
              "alterparam clock_running=0", "reset", f"tran 50p {awake_stop:g}n", "let vhalf = 0.5 * v(vsup)[0]"]
    lines += wake_measures("awake", first_read, after_write, awake_stop - 0.5)
    lines += count_lines("held", 37.0, PRESET[held_word], "read_held_bits")
    lines += count_lines("idle", awake_stop - 0.5, PRESET[held_word], "idle_held_bits")
    lines += [f"meas tran idle_pdc find v(xmacro.pdc) at={awake_stop - 0.5:g}n",
              "let idle_sleep = idle_pdc gt vhalf",
              'echo "read_held_bits = $&read_held_bits"', 'echo "idle_held_bits = $&idle_held_bits"',
              'echo "idle_sleep = $&idle_sleep"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck():
    lines = ["* sleep leakage of the whole macro",
             "* The macro starts asleep after a long sleep, with VDDP at 0 V and the array",
             "* preset, and the supply current is averaged once the header leakage has",
             "* settled the periphery.",
             "* Typed out by benches/typeout.py, do not edit.", "",
             ".include spice/sram_column.spice", ".include spice/sram16x16.spice", ""]
    lines += macro_lines()
    waves = Waves({"clk": 0, "cen": 1, "wen": 1, "pd": 1, **{pin: 0 for pin in address_pins()},
                   **{f"d{b}": 0 for b in range(BITS)}})
    lines += ["", "* inputs through 100 ohm, held"] + waves.sources() + [""]
    asleep = ["v(xmacro.vddp)=0", "v(xmacro.xheader.slp)={vdd}", "v(xmacro.xheader.pdci)={vdd}"]
    lines += ["* preset: asleep, array loaded"] + ic_lines(asleep + array_preset(PRESET))
    lines += ["", ".control", "tran 100p 20n", "meas tran sleep_current avg i(vsupply) from=15n to=20n",
              f"let sleep_na_per_bit = -1e9 * sleep_current / {WORDS * BITS}",
              "print sleep_na_per_bit", ".endc", ".end", ""]
    return "\n".join(lines)


def main(argv):
    # write beside this script, or into the folder given
    folder = argv[1] if len(argv) > 1 else os.path.dirname(os.path.abspath(__file__))
    decks = {"macro.sp": macro_deck(), "macro_tt.sp": macro_tt_deck(),
             "wake.sp": wake_deck(), "leakage.sp": leakage_deck()}
    for name, text in decks.items():
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        print(f"typeout: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
