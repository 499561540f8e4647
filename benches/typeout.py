#!/usr/bin/env python3
# Macro bench typeout
#
# Types out the whole-macro decks whose data patterns fill every word
# (benches/macro_tt.sp and leakage.sp), and the includes that the hand-written macro decks
# share: the macro with its supply and Q loads, the array preset and one node per
# cell that reads its stored bit. Every pin is driven through 100 ohm with 80 ps
# edges, VDD comes through 1 ohm and every Q drives a kit flip-flop and 10 fF.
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

# the wake bench holds this word on Q through the sleep and then reads its complement
Q_ASLEEP = 0x3CA5
WAKE_WORD = 9
PRESET[WAKE_WORD] = Q_ASLEEP ^ 0xFFFF

# the power-down entry bench writes AAAA over 5555 and reads words that move every Q bit
for written_word in (3, 4, 6):
    PRESET[written_word] = 0x5555
PRESET[7] = Q_ASLEEP
PRESET[8] = Q_ASLEEP ^ 0xFFFF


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


def dut_include():
    lines = ["* sram16x16 under test: typed out by benches/typeout.py, do not edit"]
    return "\n".join(lines + macro_lines() + [""])


def preset_include():
    lines = ["* array preset: typed out by benches/typeout.py, do not edit",
             "* Every cell and the dummy row start in a stored state, because balanced cells",
             "* from the operating point draw crowbar current. Only one node of each cell",
             "* or latch is set: ngspice holds every .ic node through each iteration of the",
             "* operating point, at a cost that grows with their number, and the other node",
             "* follows through the cross-coupled pair."]
    lines += ic_lines(array_preset(PRESET))
    lines += ["", "* preset words, for the decks' checks"]
    lines += [f".csparam preset_w{word} = {PRESET[word]}" for word in range(WORDS)]
    return "\n".join(lines + [""])


def q_asleep_include():
    lines = ["* Q preset for the wake bench: typed out by benches/typeout.py, do not edit",
             f"* The output latches hold {Q_ASLEEP:04X}, the complement of word {WAKE_WORD}."]
    return "\n".join(lines + ic_lines(q_preset(Q_ASLEEP)) + [""])


def bits_include():
    # one node per cell, 1 while it stores a one
    lines = ["* stored bits: typed out by benches/typeout.py, do not edit",
             "* bit_wW_bB is 1 V while cell W, B stores a one and 0 V while it stores a zero."]
    for word in range(WORDS):
        for bit in range(BITS):
            q, qb = cell_nodes(word, bit)
            lines.append(f"bbit_w{word}_b{bit} bit_w{word}_b{bit} 0 v={{u({q}-{qb})}}")
    return "\n".join(lines + [""])


def macro_lines():
    pins = ["clk", "cen", "wen"] + address_pins() + [f"d{b}" for b in range(BITS)]
    pins += [f"q{b}" for b in range(BITS)] + ["pd", "vdd", "vss"]
    lines = ["* The direct Newton attempt at the whole macro's operating point never converges",
             "* from its all-zero start, so it goes straight to gmin stepping, which reaches the",
             "* same solution.",
             ".option noopiter", "",
             "* supply through 1 ohm; the capture flip-flops have their own supply",
             "vsupply vsup 0 {vdd}", "rsupply vsup vdd 1", "vground vss 0 0", "vload vdd_load 0 {vdd}", "",
             "* macro", "xmacro " + " ".join(pins) + " sram16x16", "",
             "* Q loads: the data input of a kit flip-flop (sg13g2_dfrbpq_1, whose D drives one",
             "* 0.42 um inverter pair) and 10 fF of wire",
             "* Only the input pair is simulated, because the rest of the flip-flop never",
             "* switches with its clock held low and would cost 30 devices a bit."]
    for bit in range(BITS):
        lines.append(f"xcapture{bit}_n qd{bit} q{bit} vss vss sg13_lv_nmos w=0.42u l=0.13u")
        lines.append(f"xcapture{bit}_p qd{bit} q{bit} vdd_load vdd_load sg13_lv_pmos w=0.42u l=0.13u")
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
        nodes.append(f"v(xmacro.xcolumn{bit}.xlatch_store)={level(value)}")
    return nodes


# The column is simulated as its flat extraction, whose inner nets keep the
# schematic's path with underscores (xcell3_q).
def cell_nodes(word, bit):
    base = f"xmacro.xcolumn{bit}.xcell{word}"
    return f"v({base}_q)", f"v({base}_qb)"



def dummy_preset():
    # the dummy row's cells, which would otherwise start balanced and draw crowbar current
    return [f"v(xmacro.xdummy_c{column}.q)=0" for column in range(BITS)]


def array_preset(contents):
    nodes = dummy_preset()
    for word in range(WORDS):
        for bit in range(BITS):
            q, _ = cell_nodes(word, bit)
            nodes.append(f"{q}={level((contents[word] >> bit) & 1)}")
    return nodes


def ic_lines(nodes):
    lines = []
    for start in range(0, len(nodes), 6):
        prefix = ".ic " if start == 0 else "+ "
        lines.append(prefix + " ".join(nodes[start:start + 6]))
    return lines


def bus_data(operations):
    """D for every cycle: the word written, and in a read a word that makes the bus
    toggle as random data does (half of the bits a cycle) on its way to the next write."""
    data = []
    for index, (kind, _, word) in enumerate(operations):
        if kind == "W":
            data.append(word)
            continue
        previous = data[-1] if data else 0
        later = [entry[2] for entry in operations[index + 1:] if entry[0] == "W"]
        changing = previous ^ later[0] if later else 0
        steady = [bit for bit in range(BITS) if not (changing >> bit) & 1]
        flips = max(0, (BITS - bin(changing).count("1")) // 2)
        mask = sum(1 << bit for bit in steady[:flips])
        data.append(previous ^ mask)
    return data


def rising_edges_per_bit_cycle(data):
    rising = sum(bin(~before & after & 0xFFFF).count("1") for before, after in zip([0] + data, data))
    return rising / (BITS * len(data))


def access_cycles(operations, first_edge, initial_q):
    """Input waves, and for each read its cycle edge and expected word."""
    waves = Waves({"clk": 0, "cen": 1, "wen": 1, "pd": 0,
                   **{pin: 0 for pin in address_pins()}, **{f"d{b}": 0 for b in range(BITS)}})
    reads = []
    for index, ((kind, word, data), bus) in enumerate(zip(operations, bus_data(operations))):
        edge = first_edge + index * PERIOD
        change = max(edge - PERIOD / 2, 0.0)
        waves.set("cen", change, 0)
        waves.set("wen", change, 0 if kind == "W" else 1)
        waves.set_word("a", 4, change, word)
        waves.set_word("d", BITS, change, bus)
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


def pattern_deck(title, notes, operations, initial_q):
    operations = expected_reads(operations)
    first_edge = 2.0
    waves, reads = access_cycles(operations, first_edge, initial_q)
    stop = first_edge + len(operations) * PERIOD
    activity = rising_edges_per_bit_cycle(bus_data(operations))
    notes = notes + ["D carries the word written, and in each read a word that toggles it as random",
                     f"data would, so it rises {activity:.3f} times a bit a cycle (random data: 0.25)."]
    lines = [f"* {title}", *[f"* {note}" for note in notes],
             "* Typed out by benches/typeout.py, do not edit.", "",
             ".include spice/sram_column.spice", ".include spice/sram16x16.spice", ""]
    lines += [".include benches/macro_dut.inc", "", "* inputs through 100 ohm, changed at the falling clock edge"]
    lines += waves.sources() + ["", "* preset: awake and idle, array loaded", ".include benches/array_preset.inc"]
    lines += ic_lines(awake_preset(initial_q))
    lines += ["", ".control", f"tran 50p {stop:g}n", "let vhalf = 0.5 * v(vsup)[0]", "",
              "* bits read back, sampled 1 ns before the next edge", "let bits_correct = 0"]
    for index, edge, word in reads:
        lines += bit_check_lines(f"read{index}", edge + PERIOD - 1.0, word)
    lines += ["", "* supply power over every cycle",
              f"meas tran supply_current avg i(vsupply) from={first_edge:g}n to={stop:g}n",
              "let power_uw = -1e6 * supply_current * v(vsup)[0]",
              f"let d_rising_per_bit_cycle = {activity:.3f}",
              "print bits_correct power_uw d_rising_per_bit_cycle", ".endc", ".end", ""]
    return "\n".join(lines)


def macro_tt_deck():
    operations = [("W", 0, PRESET[0] ^ 0x5555)]
    for word in range(1, WORDS):
        operations.append(("W", word, PRESET[word] ^ 0x5555))
        operations.append(("R", word - 1, None))
    operations.append(("R", WORDS - 1, None))
    return pattern_deck("whole macro: 16 writes and 16 reads, alternating, 100 MHz",
                        ["Each word is read back two cycles after its write, with a write between."],
                        operations, 0)


def count_lines(tag, sample, word, total, reset=True):
    lines = [f"let {total} = 0"] if reset else []
    for bit in range(BITS):
        lines.append(f"meas tran {tag}_b{bit} find v(q{bit}) at={sample:g}n")
        compare = "gt" if (word >> bit) & 1 else "lt"
        lines.append(f"let {total} = {total} + ({tag}_b{bit} {compare} vhalf)")
    return lines


def leakage_deck():
    lines = ["* sleep leakage of the whole macro",
             "* The macro starts asleep after a long sleep, with VDDP at 0 V and the array",
             "* preset, and the supply current is averaged once the header leakage has",
             "* settled the periphery.",
             "* Typed out by benches/typeout.py, do not edit.", "",
             ".include spice/sram_column.spice", ".include spice/sram16x16.spice", ""]
    lines += [".include benches/macro_dut.inc"]
    waves = Waves({"clk": 0, "cen": 1, "wen": 1, "pd": 1, **{pin: 0 for pin in address_pins()},
                   **{f"d{b}": 0 for b in range(BITS)}})
    lines += ["", "* inputs through 100 ohm, held"] + waves.sources() + [""]
    asleep = ["v(xmacro.vddp)=0", "v(xmacro.xheader.slp)={vdd}", "v(xmacro.xheader.pdci)={vdd}"]
    lines += ["* preset: asleep, array loaded", ".include benches/array_preset.inc"] + ic_lines(asleep)
    lines += ["", ".control", "tran 100p 20n", "meas tran sleep_current avg i(vsupply) from=15n to=20n",
              f"let sleep_na_per_bit = -1e9 * sleep_current / {WORDS * BITS}",
              "print sleep_na_per_bit", ".endc", ".end", ""]
    return "\n".join(lines)


def main(argv):
    # write beside this script, or into the folder given
    folder = argv[1] if len(argv) > 1 else os.path.dirname(os.path.abspath(__file__))
    decks = {"macro_tt.sp": macro_tt_deck(), "leakage.sp": leakage_deck(),
             "macro_dut.inc": dut_include(), "array_preset.inc": preset_include(),
             "cell_bits.inc": bits_include(), "q_asleep.inc": q_asleep_include()}
    for name, text in decks.items():
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        print(f"typeout: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
