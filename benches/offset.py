import dataclasses
import sys

from sense_bench import (CYCLE, PRE_FALL, PRE_RISE, BenchError, Column, Setting, change, flip_point, pulse, report,
                         search, worst_magnitude)

# bitline load and the coupling that injects the split into the floating bitlines
LOADS = "cbl bl 0 40f\ncblb blb 0 40f\ncinject_bl inject_bl bl 10f\ncinject_blb inject_blb blb 10f"
COUPLING = 10 / 55
OPPOSITE_MV = 60
EXTREMES = [(1.08, -20), (1.08, 85), (1.32, -20), (1.32, 85)]


@dataclasses.dataclass
class Trial:
    one: bool
    split_mv: float


def injection_steps(first_mv, second_mv, vdd):
    """{node: steps} that step the bitlines apart after precharge opens, in each of two cycles, and back while it
    holds."""
    steps = {}
    for node, sign in (("inject_bl", 0.5), ("inject_blb", -0.5)):
        steps[node] = []
        for k, split in enumerate((first_mv, second_mv)):
            step = sign * split / 1000 / COUPLING / vdd
            steps[node] += [(k * CYCLE + PRE_RISE + 0.15, step), (k * CYCLE + PRE_FALL + 0.3, 0)]
    return steps


def injection(first_mv, second_mv, vdd):
    steps = injection_steps(first_mv, second_mv, vdd)
    return "\n".join(pulse(node, node, steps[node], vdd) for node in steps)


def trial(column, name, split_mv):
    """One read at split_mv straight after the opposite decision. The split is the one found at SAE."""
    opposite = -OPPOSITE_MV if split_mv >= 0 else OPPOSITE_MV
    steps = injection_steps(opposite, split_mv, column.vdd)
    first, second, split = column.two_reads([change(node, steps[node], column.vdd) for node in steps])
    if (first > column.vdd / 2) != (opposite > 0):
        raise BenchError(f"{name}: the opposite read at {opposite} mV was not decided as such")
    return Trial(second > column.vdd / 2, split)


def offset_mv(setting, label, code, vdd, temp, range_mv, steps):
    with Column(setting, label, vdd, temp, code, LOADS + "\n" + injection(0, 0, vdd)) as column:
        value = flip_point(lambda split: trial(column, label, split), range_mv, steps)
    if abs(value) >= range_mv:
        print(f"note: the offset of {label} lies beyond {value:g} mV")
    return value


def main():
    setting = Setting()
    code, flagged = search(setting, "search", LOADS + "\n" + injection(0, 0, 1.2))
    report("code", code)
    report("flagged", int(flagged))
    untrimmed = offset_mv(setting, "untrimmed", 16, 1.2, 27, 48, 7)
    report("untrimmed_signed_mv", untrimmed)
    report("untrimmed_mv", abs(untrimmed))
    held = []
    for vdd, temp in EXTREMES:
        value = offset_mv(setting, f"held_{vdd:g}V_{temp:g}C".replace("-", "m").replace(".", "p"), code, vdd, temp, 24, 7)
        print(f"held_offset_mv = {value:.4g} at {vdd:g} V {temp:g} C")
        held.append(value)
    report("trimmed_mv", worst_magnitude(held))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"offset bench: {error}")
