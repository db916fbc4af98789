"""Time of each bench in a sign-off run, from its run folders: a run starts when signoff writes its deck or command
and ends with its last log line. The summed run time stands for CPU time, since each run has a core of its own."""
import sys
from pathlib import Path

STARTS = ("run.sp", "run.log.cmd", "command.log.cmd")
ENDS = ("run.log", "command.log")


class TimesError(Exception):
    pass


def run_span(folder):
    starts = [folder / name for name in STARTS if (folder / name).is_file()]
    ends = [folder / name for name in ENDS if (folder / name).is_file()]
    if not starts or not ends:
        raise TimesError(f"{folder} holds no deck or no log")
    start = min(path.stat().st_mtime for path in starts)
    end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return start, end


def bench_times(spec):
    """{bench: (runs, summed run time in s, wall time in s)} for every bench folder under spec."""
    spec = Path(spec)
    if not spec.is_dir():
        raise TimesError(f"{spec} does not exist; run the sign-off first")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        spans = [run_span(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not spans:
            raise TimesError(f"{bench} holds no run")
        summed = sum(end - start for start, end in spans)
        wall = max(end for _, end in spans) - min(start for start, _ in spans)
        times[bench.name] = (len(spans), summed, wall)
    if not times:
        raise TimesError(f"{spec} holds no bench")
    return times


def table(times):
    lines = ["| bench | runs | summed run time (min) | wall time (min) |", "|---|---|---|---|"]
    for bench, (runs, summed, wall) in sorted(times.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {bench} | {runs} | {summed / 60:.1f} | {wall / 60:.1f} |")
    runs = sum(value[0] for value in times.values())
    summed = sum(value[1] for value in times.values())
    lines.append(f"| all | {runs} | {summed / 60:.1f} | |")
    return "\n".join(lines)


def main(arguments):
    spec = arguments[0] if arguments else "build/signoff/line_buffer/spec"
    try:
        print(table(bench_times(spec)))
    except TimesError as error:
        sys.exit(f"bench times: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
