import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEARCH_VVP = ROOT / "build" / "rtl" / "trim_search_1.vvp"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# bench timing of one cycle, ns from its start
CYCLE = 4.0
PAE_RISE = 0.1
PRE_RISE = 0.3
WL_RISE = 0.4
SAE_RISE = 1.4
WL_FALL = 1.8
PAE_FALL = 1.75
PRE_FALL = 1.9
SAE_FALL = 2.3
CLOCK_FALL = 2.6
EDGE = 0.1
# largest time step, ns: 5 ps moved a flip point by less than 0.001 mV from 10 ps, while 20 and 50 ps moved it by
# up to 0.5 mV and changed a search's code
STEP = 0.01
TROUBLE = r"(?im)^.*(error|timestep too small|aborted|singular matrix).*$"


class BenchError(Exception):
    pass


class Setting:
    def __init__(self, environment=os.environ):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.vpre = float(environment["SIGNOFF_VPRE"])
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set; run the bench through signoff") from None
        except ValueError as garbled:
            raise BenchError(f"a corner setting is not a number: {garbled}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")

    def models(self):
        """The header's models, seed and parameters, less its temperature and vdd, which each run sets itself."""
        lines = self.header.read_text().splitlines()
        return "\n".join(line for line in lines if not re.match(r"(?i)\s*\.(temp\b|param\s+vdd\s*=)", line))


def values(text):
    """{name: value} of the lines 'name = number' in ngspice's output."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", text):
        found[name.lower()] = float(value)
    for name in re.findall(r"(?m)^\s*(\w+)\s*=\s*failed\s*$", text):
        found[name.lower()] = math.nan
    return found


def simulate(setting, name, body, wanted):
    """Run one deck in the run folder and return the wanted figures; any error or missing figure raises."""
    deck = setting.folder / f"{name}.sp"
    deck.write_text(f"{name}\n{setting.models()}\n.include {setting.netlist}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, capture_output=True, text=True)
    (setting.folder / f"{name}.log").write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    trouble = re.search(TROUBLE, text)
    if done.returncode != 0 or trouble:
        raise BenchError(f"ngspice failed in {deck}: {trouble[0].strip() if trouble else f'exit {done.returncode}'}")
    return figures(text, wanted, deck)


def figures(text, wanted, where):
    found = values(text)
    absent = [key for key in wanted if not math.isfinite(found.get(key, math.nan))]
    if absent:
        raise BenchError(f"{where} printed no value for {', '.join(absent)}")
    return {key: found[key] for key in wanted}


class Simulator:
    """One ngspice process in pipe mode that holds one deck, so that the trials of a search pay for loading the
    models and the netlist once. Each call sends commands and reads up to a mark that it echoes last."""

    def __init__(self, setting, name, netlist):
        self.name = name
        self.count = 0
        deck = setting.folder / f"{name}.sp"
        deck.write_text(f"{name}\n{setting.models()}\n.include {setting.netlist}\n{netlist}\n.end\n")
        self.log = (setting.folder / f"{name}.log").open("w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p"], cwd=setting.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.run(["set num_threads=1", f"source {deck.name}"], [])

    def run(self, commands, wanted):
        self.count += 1
        mark = f"{self.name}_done_{self.count}"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice stopped in {self.name}") from None
        lines = []
        for line in self.process.stdout:
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            self.log.write("".join(lines))
            raise BenchError(f"ngspice stopped in {self.name} before it finished")
        text = "".join(lines)
        self.log.write(text)
        trouble = re.search(TROUBLE, text)
        if trouble:
            raise BenchError(f"ngspice failed in {self.name}: {trouble[0].strip()}")
        return figures(text, wanted, self.name)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def bisect(reads_one, low, high, steps):
    """Narrow [low, high] around the point where reads_one turns from False to True, in a fixed number of steps.
    Returns (low, high, result at low, result at high); a bound that no trial reached keeps its result as None."""
    if not low < high or steps < 1:
        raise BenchError("bisect needs low < high and one step or more")
    seen = {low: None, high: None}
    for _ in range(steps):
        middle = (low + high) / 2
        result = reads_one(middle)
        if result.one:
            high = middle
            seen[high] = result
        else:
            low = middle
            seen[low] = result
    return low, high, seen[low], seen[high]


def flip_point(run_trial, range_mv, steps):
    """The split at which the decision flips, between the last trial that read 0 and the first that read 1, as
    measured at SAE. A flip beyond the range gives the range's bound, with its sign."""
    low, high, at_low, at_high = bisect(run_trial, -range_mv, range_mv, steps)
    if at_low is None:
        return -range_mv
    if at_high is None:
        return range_mv
    return (at_low.split_mv + at_high.split_mv) / 2


def worst_magnitude(numbers):
    if not numbers:
        raise BenchError("no value to take the worst of")
    return max(abs(number) for number in numbers)


def points(steps, vdd, level=0.0):
    """PWL points from a starting level: steps are (ns, level 0..1), each with a 100 ps edge."""
    text = [f"0 {level * vdd:.4f}"]
    for time, new in steps:
        text.append(f"{time:.4f}n {level * vdd:.4f}")
        text.append(f"{time + EDGE:.4f}n {new * vdd:.4f}")
        level = new
    return " ".join(text)


def pulse(name, node, steps, vdd, level=0.0):
    """A PWL source through 50 ohm."""
    return f"v{name} {name}_source 0 pwl({points(steps, vdd, level)})\nr{name} {name}_source {node} 50"


def change(name, steps, vdd, level=0.0):
    """The command that gives the source of pulse(name, ...) new points; keep their number the same."""
    return f"alter @v{name}[pwl] = [ {points(steps, vdd, level)} ]"


def control_sources(vdd, cycles, wordline=None):
    """PAE, PRE_N and SAE for a number of cycles, and a wordline pulse in the cycles named in wordline."""
    pae, pre, sae, wl = [], [], [], []
    for k in range(cycles):
        start = k * CYCLE
        pae += [(start + PAE_RISE, 1)] if k else []
        pae += [(start + PAE_FALL, 0)]
        pre += [(start + PRE_RISE, 1), (start + PRE_FALL, 0)]
        sae += [(start + SAE_RISE, 1), (start + SAE_FALL, 0)]
    # PAE starts high, so that the operating point is the column's read bias with its reset closed, the state
    # in which reads leave it; from an operating point with PAE low the idle mirror would hold OUT and MIR near VDD
    lines = [pulse("pae", "pae", pae, vdd, level=1.0), pulse("pre_n", "pre_n", pre, vdd), pulse("sae", "sae", sae, vdd)]
    return "\n".join(lines)


def supplies(vdd, vpre):
    return "\n".join([
        f"vvdd vdd 0 {vdd}",
        f"vvpre vpre_source 0 {vpre}",
        "rvpre vpre_source vpre 10",
        "* IBIAS from a current source with a finite output resistance",
        "iibias vdd ibias 10u",
        "ribias vdd ibias 1meg",
        "xbias ibias vbn 0 bias",
    ])


def trim_sources(code, vdd):
    lines = []
    for bit in range(5):
        level = vdd if code >> bit & 1 else 0
        lines += [f"vt{bit} t{bit}_source 0 {level}", f"rt{bit} t{bit}_source t{bit} 50"]
    return "\n".join(lines)


class Column:
    """The column in one simulator for reads of two cycles at one supply, temperature and code; each trial changes
    the sources named in its commands. loads holds the deck lines that hold the bitlines."""

    def __init__(self, setting, name, vdd, temp, code, loads):
        self.vdd = vdd
        netlist = "\n".join([
            COLUMN,
            supplies(vdd, setting.vpre),
            control_sources(vdd, 2),
            loads,
            trim_sources(code, vdd),
            f".param vdd={vdd}",
            f".temp {temp}",
        ])
        self.simulator = Simulator(setting, name, netlist)
        self.trials = 0
        self.release_mv = math.nan

    def two_reads(self, changes):
        """(DOUT after the first and after the second read, in volts, and the split at the second SAE, in mV).
        The level of MIR at the second read's release, less its level at SAE, in mV, is kept in release_mv."""
        self.trials += 1
        first, second, split, released, settled = (f"{what}_{self.trials}" for what in
                                                   ("first", "second", "split", "released", "settled"))
        found = self.simulator.run([
            *changes,
            f"tran 10p {2 * CYCLE}n 0 {STEP}n",
            f"meas tran {first} find v(dout) at={CYCLE - 0.3}n",
            f"meas tran {second} find v(dout) at={2 * CYCLE - 0.3}n",
            "let difference = v(bl) - v(blb)",
            f"meas tran {split} find difference at={CYCLE + SAE_RISE + 0.05}n",
            f"meas tran {released} find v(xcolumn.mir) at={CYCLE + PRE_RISE + EDGE / 2}n",
            f"meas tran {settled} find v(xcolumn.mir) at={CYCLE + SAE_RISE}n",
            "destroy all",
        ], [first, second, split, released, settled])
        self.release_mv = (found[released] - found[settled]) * 1000
        return found[first], found[second], found[split] * 1000

    def close(self):
        self.simulator.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


COLUMN = "xcolumn bl blb pre_n pae sae t0 t1 t2 t3 t4 dout vpre vbn vdd 0 sense_column\ncdout dout 0 10f"


def search(setting, name, loads):
    """Run the trim search of rtl/trim_search.sv against the column through d_cosim at 27 C and 1.2 V.
    Returns (code, flagged). loads holds the deck lines that hold the bitlines."""
    if not SEARCH_VVP.is_file():
        raise BenchError(f"{SEARCH_VVP} is missing; run make first")
    shutil.copyfile(SEARCH_VVP, setting.folder / "search.vvp")
    vdd, cycles = 1.2, 7
    clock = [(k * CYCLE, 1) for k in range(1, cycles)]
    clock = [point for start, _ in clock for point in ((start, 1), (start + CLOCK_FALL, 0))]
    body = "\n".join([
        COLUMN,
        supplies(vdd, setting.vpre),
        control_sources(vdd, cycles),
        loads,
        pulse("clock", "clock", [(point[0] - PAE_RISE, point[1]) for point in clock], vdd),
        pulse("reset", "reset", [(0.1, 0), (0.3, 1)], vdd, level=1),
        pulse("start", "start", [(0.3, 1), (2 * CYCLE, 0)], vdd),
        f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
        f".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
        "* the logic's output delay stands for the flops and output buffers of the routed search",
        '.model trim_search d_cosim simulation="ivlng" sim_args=["./search.vvp"] delay=0.5n',
        "alogic_in [clock reset start dout] [clock_d reset_d start_d dout_d] to_logic",
        "asearch [clock_d reset_d start_d dout_d] [cal_d done_d t4_d t3_d t2_d t1_d t0_d flag_d] trim_search",
        "alogic_out [t4_d t3_d t2_d t1_d t0_d done_d flag_d] [t4_source t3_source t2_source t1_source t0_source done flag] to_analog",
        *(f"rt{bit} t{bit}_source t{bit} 50" for bit in range(5)),
        "cdone done 0 10f",
        "cflag flag 0 10f",
        ".temp 27",
        ".control",
        "set num_threads=1",
        f"tran 10p {cycles * CYCLE}n 0 {STEP}n",
        *(f"meas tran bit{bit} find v(t{bit}) at={cycles * CYCLE - 0.2}n" for bit in range(5)),
        f"meas tran done_v find v(done) at={cycles * CYCLE - 0.2}n",
        f"meas tran flag_v find v(flag) at={cycles * CYCLE - 0.2}n",
        ".endc",
    ])
    found = simulate(setting, name, body, [f"bit{bit}" for bit in range(5)] + ["done_v", "flag_v"])
    if found["done_v"] < vdd / 2:
        raise BenchError("the trim search did not finish")
    code = sum(1 << bit for bit in range(5) if found[f"bit{bit}"] > vdd / 2)
    return code, found["flag_v"] > vdd / 2


def report(name, value):
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()
