import dataclasses
import sys

from sense_bench import CLOCK_FALL, BenchError, Column, Setting, change, pulse, report, search, worst_magnitude

ROWS = 16
# the array's estimate for one bitline: 40 um of Metal2 at 0.2 fF/um
WIRE = "cwire_bl bl 0 8f\ncwire_blb blb 0 8f"
# rows 0 and 1 have their row drivers; WLEN also carries the other 14 (3.5 fF each) and 20 fF of wire
DRIVEN = (0, 1)
WLEN_LOAD = "69f"
# the address of a row changes while CLK is low, before the next cycle
ADDRESS = CLOCK_FALL + 0.5
# the search narrows the wordline level until the least split is resolved to 2.5% of itself, or stops after a
# number of trials; nine halvings of the level left 5% or less in only 47 of 50 runs
RESOLUTION_PCT = 2.5
TRIALS = 12
WEAKEST = 0.2


@dataclasses.dataclass
class Trial:
    one: bool
    split_mv: float


def cells(vdd):
    """16 bitcells on the column. Row 0 stores 1 and row 1 stores 0. Rows 0 and 1 have row drivers fed by WLEN
    from the control block, each on its own supply, which sets the level of its wordline; the others are held low."""
    lines = [f"xcell{row} bl blb wl{row} vdd 0 bitcell" for row in range(ROWS)]
    lines.append(WIRE)
    for row in range(ROWS):
        if row in DRIVEN:
            lines += [pulse(f"select{row}", f"select{row}", [(ADDRESS, 0)], vdd),
                      f"vrow{row} row{row} 0 {vdd}",
                      f"xrow{row} select{row} select{row} wlen wl{row} row{row} 0 row_driver"]
        else:
            lines.append(f"vwl{row} wl{row} 0 0")
    stored = ["1" if row % 2 == 0 else "0" for row in range(ROWS)]
    lines += [f".ic v(xcell{row}.q)={vdd if bit == '1' else 0} v(xcell{row}.qb)={0 if bit == '1' else vdd}"
              for row, bit in enumerate(stored)]
    return "\n".join(lines)


def trial(column, name, polarity, level):
    """Read the cell that stores the opposite bit with a full wordline, then the cell that stores polarity with its
    row driver's supply at level (a fraction of vdd), so that a weak cell gives a small split at SAE. The first read
    and its idle cycle, with both row drivers at vdd, serve every trial of a polarity; the weak row's driver, its
    supply and its wordline start the second read from the operating point at level."""
    vdd = column.vdd
    strong, weak = (1, 0) if polarity == 1 else (0, 1)
    first, second, split = column.read_after([
        f"alter @vrow{strong}[dc] = {vdd:.4f}",
        f"alter @vrow{weak}[dc] = {vdd:.4f}",
        change(f"select{strong}", [(ADDRESS, 0)], vdd, level=1),
        change(f"select{weak}", [(ADDRESS, 1)], vdd, level=0),
    ], [
        f"alter @vrow{weak}[dc] = {level * vdd:.4f}",
        change(f"select{strong}", [(ADDRESS, 0)], vdd, level=0),
        change(f"select{weak}", [(ADDRESS, 1)], vdd, level=1),
    ], free=[f"row{weak}", f"xrow{weak}", f"wl{weak}"])
    if (first > vdd / 2) != (polarity == 0):
        raise BenchError(f"{name}: the strong read before the trial was not decided correctly")
    return Trial((second > vdd / 2) == (polarity == 1), abs(split))


def spread_pct(wrong, right):
    return 100 * abs(right.split_mv - wrong.split_mv) / abs(right.split_mv)


def least_split_mv(run_trial, trials=TRIALS, target_pct=RESOLUTION_PCT):
    """The split at SAE of the weakest wordline level that still read correctly, and the distance to the split of
    the strongest level that read wrongly, as a percentage of the first. The weakest level, 0.2 of the supply, is
    tried first: where it reads correctly, the column's own kick decides the read, and its split is the least with
    a distance of 0. The levels are then halved until the distance is target_pct or less, or for a number of
    trials in all."""
    low, high = WEAKEST, 1.0
    wrong = run_trial(low)
    if wrong.one:
        return wrong.split_mv, 0.0
    right = None
    for _ in range(trials - 1):
        level = (low + high) / 2
        result = run_trial(level)
        if result.one:
            high, right = level, result
        else:
            low, wrong = level, result
        if right and spread_pct(wrong, right) <= target_pct:
            break
    if right is None:
        raise BenchError("no wordline level read correctly")
    return right.split_mv, spread_pct(wrong, right)


def resolution_of_worst(splits, resolutions):
    """The resolution of the larger least split, which is the bench's result."""
    if not splits or len(splits) != len(resolutions):
        raise BenchError("a resolution needs one least split for each")
    return max(zip(splits, resolutions))[1]


def main():
    setting = Setting()
    code, flagged = search(setting, "search", cells(1.2), wlen_load=WLEN_LOAD)
    report("code", code)
    report("flagged", int(flagged))
    splits, resolutions = [], []
    with Column(setting, "trials", setting.vdd, setting.temp, code, cells(setting.vdd), wlen_load=WLEN_LOAD) as column:
        for polarity in (1, 0):
            split, resolution = least_split_mv(lambda level: trial(column, f"polarity {polarity}", polarity, level))
            splits.append(split)
            resolutions.append(resolution)
    report("split_one_mv", splits[0])
    report("split_zero_mv", splits[1])
    report("min_split_mv", worst_magnitude(splits))
    report("resolution_pct", resolution_of_worst(splits, resolutions))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"split bench: {error}")
