import dataclasses
import sys

from sense_bench import (CYCLE, PRE_FALL, PRE_RISE, BenchError, Column, Setting, change, flip_point, pulse, report,
                         search, worst_magnitude)

# bitline load and the coupling that injects the split into the floating bitlines
LOADS = "cbl bl 0 40f\ncblb blb 0 40f\ncinject_bl inject_bl bl 10f\ncinject_blb inject_blb blb 10f"
COUPLING = 10 / 55
PREVIOUS_MV = 60
EXTREMES = [(1.08, -20), (1.08, 85), (1.32, -20), (1.32, 85)]


@dataclasses.dataclass
class Trial:
    one: bool
    split_mv: float
    injected_mv: float = 0.0


@dataclasses.dataclass
class Flips:
    """The flip points of one column setting, found with every trial straight after a decision of 1 (one_mv) and of
    0 (zero_mv), and the worst distance of MIR from its read level at the release."""
    one_mv: float
    zero_mv: float
    release_mv: float

    @property
    def memory_mv(self):
        return self.one_mv - self.zero_mv

    @property
    def worst_mv(self):
        return worst_magnitude([self.one_mv, self.zero_mv])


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


def trial(column, name, previous, split_mv):
    """One read at split_mv straight after a read that decided previous (1 or 0). The split is the one found at
    SAE."""
    before = PREVIOUS_MV if previous else -PREVIOUS_MV
    steps = injection_steps(before, split_mv, column.vdd)
    first, second, split = column.two_reads([change(node, steps[node], column.vdd) for node in steps])
    if (first > column.vdd / 2) != bool(previous):
        raise BenchError(f"{name}: the read at {before} mV before the trial was not decided as {previous}")
    return Trial(second > column.vdd / 2, split, split_mv)


def kick_mv(trials):
    """The split at SAE with nothing injected, from a straight line through the trials' splits against what was
    injected. It is the column's own kickback onto the bitlines, present in every read and in the calibration."""
    if len({trial.injected_mv for trial in trials}) < 2:
        raise BenchError("the kick needs trials at two injected splits or more")
    count = len(trials)
    mean_x = sum(trial.injected_mv for trial in trials) / count
    mean_y = sum(trial.split_mv for trial in trials) / count
    slope = (sum((trial.injected_mv - mean_x) * (trial.split_mv - mean_y) for trial in trials)
             / sum((trial.injected_mv - mean_x) ** 2 for trial in trials))
    return mean_y - slope * mean_x


def flip_mv(column, label, previous, range_mv, steps, releases):
    """The flip point with every trial straight after a decision of previous, as the split that the injection adds
    at SAE: the split found at SAE less the column's own kick. The trim takes the kick out with the rest of the
    offset, since every read and the calibration carry it."""
    trials = []

    def run(split_mv):
        result = trial(column, label, previous, split_mv)
        releases.append(column.release_mv)
        trials.append(result)
        return result
    value = flip_point(run, range_mv, steps)
    if abs(value) >= range_mv:
        print(f"note: the offset of {label} after a {previous} lies beyond {value:g} mV")
    kick = kick_mv(trials)
    print(f"kick_mv = {kick:.4g} in {label} after a {previous}")
    return value - kick


def flips(setting, label, code, vdd, temp, range_mv, steps):
    releases = []
    with Column(setting, label, vdd, temp, code, LOADS + "\n" + injection(0, 0, vdd)) as column:
        one = flip_mv(column, label, 1, range_mv, steps, releases)
        zero = flip_mv(column, label, 0, range_mv, steps, releases)
    return Flips(one, zero, worst_magnitude(releases))


def main():
    setting = Setting()
    code, flagged = search(setting, "search", LOADS + "\n" + injection(0, 0, 1.2))
    report("code", code)
    report("flagged", int(flagged))
    # the offset before trim is printed only, so one flip point, after a 1, serves
    with Column(setting, "untrimmed", 1.2, 27, 16, LOADS + "\n" + injection(0, 0, 1.2)) as column:
        untrimmed = flip_mv(column, "untrimmed", 1, 48, 7, [])
    report("untrimmed_signed_mv", untrimmed)
    report("untrimmed_mv", abs(untrimmed))
    held = []
    for vdd, temp in EXTREMES:
        label = f"held_{vdd:g}V_{temp:g}C".replace("-", "m").replace(".", "p")
        found = flips(setting, label, code, vdd, temp, 24, 7)
        print(f"held_offset_mv = {found.one_mv:.4g} after a 1 and {found.zero_mv:.4g} after a 0 at {vdd:g} V {temp:g} C,"
              f" memory {found.memory_mv:.3g} mV, MIR {found.release_mv:.3g} mV from its read level at release")
        held.append(found)
    report("trimmed_mv", max(found.worst_mv for found in held))
    report("memory_mv", worst_magnitude([found.memory_mv for found in held]))
    report("release_mv", max(found.release_mv for found in held))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"offset bench: {error}")
