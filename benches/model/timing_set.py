"""Read-path stages, the parameter set and the model's error"""

import math

STAGES = ("clk_to_wlen", "wlen_to_wordline", "wordline_pulse", "sae_to_so", "le_to_q")


class TimingError(Exception):
    pass


def stages(clk_to_wlen, wlen_to_wordline, wordline_pulse, sae_to_so, so_to_q):
    """Five chained stages in ns, checked."""
    result = {
        "clk_to_wlen": clk_to_wlen,
        "wlen_to_wordline": wlen_to_wordline,
        "wordline_pulse": wordline_pulse,
        "sae_to_so": sae_to_so,
        "le_to_q": so_to_q,
    }
    check(result)
    return result


def check(values):
    for name in STAGES:
        if name not in values:
            raise TimingError(f"stage {name} missing")
        value = values[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TimingError(f"stage {name} is not a number")
        if not 0 < value < 20:
            raise TimingError(f"stage {name} = {value} ns is out of range")


def access(values):
    check(values)
    return sum(values[name] for name in STAGES)


def rounded_up(value):
    """A stage in ns, rounded up to the model's 1 ps time precision."""
    return math.ceil(value * 1000 - 1e-6) / 1000


def rounded(values):
    """The stages as the parameter set holds them, each rounded up to 1 ps."""
    check(values)
    return {name: rounded_up(values[name]) for name in STAGES}


def write(path, corner, values):
    """Write the parameter set that the model includes."""
    check(values)
    # Each stage is rounded up, so that the model's 1 ps precision never makes the
    # access shorter than the block simulations gave.
    lines = [f"// Written by benches/model/model_bench.py from block simulations at {corner}\n"]
    for name in STAGES:
        lines.append(f"parameter real {name} = {rounded_up(values[name]):.3f};\n")
    with open(path, "w") as handle:
        handle.writelines(lines)


def positive_times(model_ns, transistor_ns):
    for name, value in (("model", model_ns), ("transistor", transistor_ns)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TimingError(f"{name} access {value!r} is not a positive time")


def error_pct(model_ns, transistor_ns):
    """Model error against the transistors in percent, either way."""
    positive_times(model_ns, transistor_ns)
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


def over_pct(model_ns, transistor_ns):
    """How far the model's access is above the transistors', in percent; below is negative."""
    positive_times(model_ns, transistor_ns)
    return 100 * (model_ns - transistor_ns) / transistor_ns
