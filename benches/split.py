import dataclasses
import sys

from sense_bench import (CYCLE, WL_FALL, WL_RISE, BenchError, Column, Setting, bisect, change, pulse, report,
                         search, worst_magnitude)

ROWS = 16
# the array's estimate for one bitline: 40 um of Metal2 at 0.2 fF/um
WIRE = "cwire_bl bl 0 8f\ncwire_blb blb 0 8f"
# seven halvings of the wordline level left 13 to 25% of the least split between the last wrong and the first right
# read at -20 C; nine leave 5% or less in 47 of 50 runs
LEVEL_STEPS = 9


@dataclasses.dataclass
class Trial:
    one: bool
    split_mv: float


def cells(wordlines):
    """16 bitcells on the column. Row 0 stores 1 and row 1 stores 0; wordlines maps a row to its source lines."""
    lines = [f"xcell{row} bl blb wl{row} vdd 0 bitcell" for row in range(ROWS)]
    lines.append(WIRE)
    for row in range(ROWS):
        lines.append(wordlines.get(row, f"vwl{row} wl{row} 0 0"))
    stored = ["1" if row % 2 == 0 else "0" for row in range(ROWS)]
    lines += [f".ic v(xcell{row}.q)={'{vdd}' if bit == '1' else 0} v(xcell{row}.qb)={0 if bit == '1' else '{vdd}'}"
              for row, bit in enumerate(stored)]
    return "\n".join(lines)


def wordline_steps(first, second):
    """A wordline pulse in each of two cycles, at the levels first and second (fractions of vdd, 0 for none)."""
    return [(WL_RISE, first), (WL_FALL, 0), (CYCLE + WL_RISE, second), (CYCLE + WL_FALL, 0)]


def trial(column, name, polarity, level):
    """Read the cell that stores the opposite bit with a full wordline, then the cell that stores polarity with its
    wordline at level (a fraction of vdd), so that a weak cell gives a small split at SAE."""
    vdd = column.vdd
    strong, weak = (1, 0) if polarity == 1 else (0, 1)
    levels = {strong: (1, 0), weak: (0, level)}
    first, second, split = column.two_reads([change(f"wl{row}", wordline_steps(*levels[row]), vdd) for row in (0, 1)])
    if (first > vdd / 2) != (polarity == 0):
        raise BenchError(f"{name}: the strong read before the trial was not decided correctly")
    return Trial((second > vdd / 2) == (polarity == 1), abs(split))


def least_split_mv(run_trial, steps=LEVEL_STEPS):
    """The split at SAE of the weakest wordline level that still read correctly, and the distance to the split of
    the strongest level that read wrongly, as a percentage of the first (0 when no level read wrongly)."""
    low, high, at_low, at_high = bisect(run_trial, 0.2, 1.0, steps)
    if at_high is None:
        raise BenchError("no wordline level read correctly")
    if at_low is None:
        return at_high.split_mv, 0.0
    return at_high.split_mv, 100 * abs(at_high.split_mv - at_low.split_mv) / abs(at_high.split_mv)


def main():
    setting = Setting()
    code, flagged = search(setting, "search", cells({}).replace("{vdd}", "1.2"))
    report("code", code)
    report("flagged", int(flagged))
    idle = {row: pulse(f"wl{row}", f"wl{row}", wordline_steps(0, 0), setting.vdd) for row in (0, 1)}
    splits, resolutions = [], []
    with Column(setting, "trials", setting.vdd, setting.temp, code, cells(idle)) as column:
        for polarity in (1, 0):
            split, resolution = least_split_mv(lambda level: trial(column, f"polarity {polarity}", polarity, level))
            splits.append(split)
            resolutions.append(resolution)
    report("split_one_mv", splits[0])
    report("split_zero_mv", splits[1])
    report("min_split_mv", worst_magnitude(splits))
    report("resolution_pct", max(resolutions))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"split bench: {error}")
