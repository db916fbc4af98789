import dataclasses
import sys

from sense_bench import (CLOCK_FALL, CYCLE, EDGE, BenchError, Column, Setting, change, flip_point, pulse, report,
                         search, worst_magnitude)

# bitline load and the coupling that injects the split into the floating bitlines
LOADS = "cbl bl 0 40f\ncblb blb 0 40f\ncinject_bl inject_bl bl 10f\ncinject_blb inject_blb blb 10f"
COUPLING = 10 / 55
PREVIOUS_MV = 60
EXTREMES = [(1.08, -20), (1.08, 85), (1.32, -20), (1.32, 85)]
# the first flip point at each extreme is looked for within 12 mV and the second within 1.5 mV of the first, each
# to 0.375 mV, since the two differ by the memory alone. The second range is centred on an end of the first one's
# last interval, so that both searches end on the same grid; a search that ends at its bound runs again over 24 mV
NEAR_MV, NEAR_STEPS = 12, 6
SECOND_MV, SECOND_STEPS = 1.5, 3
FULL_MV, FULL_STEPS = 24, 7
# the split is stepped in 0.05 ns after PRE_N has risen at the column's own corner and supply, and taken out at
# the falling edge of CLK, after precharge has closed again at every corner
OPENED = 0.05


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


def injection_steps(first_mv, second_mv, vdd, inject):
    """{node: steps} that step the bitlines apart inject ns into each of two cycles, after precharge opens, and
    back while precharge holds them."""
    steps = {}
    for node, sign in (("inject_bl", 0.5), ("inject_blb", -0.5)):
        steps[node] = []
        for k, split in enumerate((first_mv, second_mv)):
            step = sign * split / 1000 / COUPLING / vdd
            steps[node] += [(k * CYCLE + inject, step), (k * CYCLE + CLOCK_FALL, 0)]
    return steps


def bitlines(vdd):
    """The bitlines' load and their injection sources, at rest."""
    steps = injection_steps(0, 0, vdd, 1.0)
    return LOADS + "\n" + "\n".join(pulse(node, node, steps[node], vdd) for node in steps)


class InjectedColumn(Column):
    """A column whose bitlines float on their load and take the split through coupling capacitors. The split is
    stepped in OPENED ns after PRE_N rises, as found from a first read with nothing injected."""

    def __init__(self, setting, label, vdd, temp, code):
        super().__init__(setting, label, vdd, temp, code, bitlines(vdd))
        try:
            released, sensed = self.first_edges()
            if not released + OPENED + EDGE < sensed - 0.3:
                raise BenchError(f"{label}: SAE rises {sensed - released:.3f} ns after PRE_N, too soon for the split")
        except BenchError:
            self.close()
            raise
        self.inject = released + OPENED


def trial(column, name, previous, split_mv):
    """One read at split_mv straight after a read that decided previous (1 or 0), which every trial after the same
    decision shares with its idle cycle. The split is the one found at SAE."""
    before = PREVIOUS_MV if previous else -PREVIOUS_MV
    vdd = column.vdd
    earlier = injection_steps(before, 0, vdd, column.inject)
    steps = injection_steps(split_mv, 0, vdd, column.inject)
    first, second, split = column.read_after([change(node, earlier[node], vdd) for node in earlier],
                                             [change(node, steps[node], vdd) for node in steps])
    if (first > column.vdd / 2) != bool(previous):
        raise BenchError(f"{name}: the read at {before} mV before the trial was not decided as {previous}")
    timing = column.timing
    if not timing["pre_rise"] < CYCLE + column.inject < CYCLE + column.inject + EDGE < timing["sae_rise"] - 0.3:
        raise BenchError(f"{name}: the split is not stepped in between the release and 0.3 ns before SAE ({timing})")
    return Trial(second > column.vdd / 2, split, split_mv)


def kick_line(trials):
    """(slope, intercept) of a straight line through the trials' splits at SAE against what was injected."""
    if len({trial.injected_mv for trial in trials}) < 2:
        raise BenchError("the kick needs trials at two injected splits or more")
    count = len(trials)
    mean_x = sum(trial.injected_mv for trial in trials) / count
    mean_y = sum(trial.split_mv for trial in trials) / count
    slope = (sum((trial.injected_mv - mean_x) * (trial.split_mv - mean_y) for trial in trials)
             / sum((trial.injected_mv - mean_x) ** 2 for trial in trials))
    return slope, mean_y - slope * mean_x


def kick_mv(trials, slope=None):
    """The split at SAE with nothing injected: the column's own kickback onto the bitlines, present in every read
    and in the calibration. Trials close together take the slope of an earlier search, since the injection's
    coupling does not depend on the last decision."""
    if slope is None:
        return kick_line(trials)[1]
    if not trials:
        raise BenchError("the kick needs a trial")
    return sum(trial.split_mv - slope * trial.injected_mv for trial in trials) / len(trials)


@dataclasses.dataclass
class Search:
    flip_mv: float
    edge_mv: float
    slope: float
    beyond: bool


def flip_search(column, label, previous, low, high, steps, releases, slope=None):
    """The flip point with every trial straight after a decision of previous, as the split that the injection adds
    at SAE: the split found at SAE less the column's own kick. The trim takes the kick out with the rest of the
    offset, since every read and the calibration carry it."""
    trials = []

    def run(split_mv):
        result = trial(column, label, previous, split_mv)
        releases.append(column.release_mv)
        trials.append(result)
        return result
    found = flip_point(run, low, high, steps)
    kick = kick_mv(trials, slope)
    print(f"kick_mv = {kick:.4g} in {label} after a {previous}")
    return Search(found.split_mv - kick, found.edge_mv, kick_line(trials)[0] if slope is None else slope,
                  found.beyond)


def flips(setting, label, code, vdd, temp):
    """The flip points after a 1 and after a 0."""
    releases = []
    with InjectedColumn(setting, label, vdd, temp, code) as column:
        one = flip_search(column, label, 1, -NEAR_MV, NEAR_MV, NEAR_STEPS, releases)
        if one.beyond:
            one = flip_search(column, label, 1, -FULL_MV, FULL_MV, FULL_STEPS, releases)
        zero = flip_search(column, label, 0, one.edge_mv - SECOND_MV, one.edge_mv + SECOND_MV, SECOND_STEPS,
                           releases, slope=one.slope)
        if zero.beyond:
            zero = flip_search(column, label, 0, -FULL_MV, FULL_MV, FULL_STEPS, releases)
    for found, previous in ((one, 1), (zero, 0)):
        if found.beyond:
            print(f"note: the offset of {label} after a {previous} lies beyond {found.flip_mv:.4g} mV")
    return Flips(one.flip_mv, zero.flip_mv, worst_magnitude(releases))


def main():
    setting = Setting()
    code, flagged = search(setting, "search", bitlines(1.2))
    report("code", code)
    report("flagged", int(flagged))
    # the offset before trim is printed only, so one flip point, after a 1, serves
    with InjectedColumn(setting, "untrimmed", 1.2, 27, 16) as column:
        found = flip_search(column, "untrimmed", 1, -48, 48, 7, [])
    if found.beyond:
        print(f"note: the untrimmed offset lies beyond {found.flip_mv:.4g} mV")
    untrimmed = found.flip_mv
    report("untrimmed_signed_mv", untrimmed)
    report("untrimmed_mv", abs(untrimmed))
    held = []
    for vdd, temp in EXTREMES:
        label = f"held_{vdd:g}V_{temp:g}C".replace("-", "m").replace(".", "p")
        found = flips(setting, label, code, vdd, temp)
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
