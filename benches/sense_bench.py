import dataclasses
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

# bench clock, ns from the start of a cycle: the macro's 10 ns, high for 4.9 ns, so that the column idles 7 to 8 ns
# between reads as it does at 100 MHz. The self-timed pulse ends 3.55 ns after CLK at ss, 1.08 V, 85 C, and the
# delay chain's nodes take 2.5 ns to reset at ss; the control block sets every edge inside a read.
CYCLE = 10.0
CLOCK_RISE = 0.2
CLOCK_FALL = 5.1
EDGE = 0.1
# DOUT of a read is taken this far into its cycle, at least 0.8 ns after SAE; at ss, 1.08 V, 85 C SAE rises 2.05 ns
# after CLK and the latch at 1.08 V takes 0.5 ns to decide
DECIDED = 3.5
# largest time step, ns: against 10 ps, 25 ps changed the trim search's code by one step in 2 of 10 samples at ss
# and moved the other flip points by one interval of their search at most, in 45% of the time
STEP = 0.025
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


@dataclasses.dataclass
class Flip:
    """Where a search over injected splits found the decision to flip: split_mv as measured at SAE, edge_mv the
    lower end of the last interval, as injected, and beyond when every trial decided alike, so that the flip lies
    beyond the bound split_mv."""
    split_mv: float
    edge_mv: float
    beyond: bool


def flip_point(run_trial, low, high, steps):
    """The split at which the decision flips, between the last trial that read 0 and the first that read 1, as
    measured at SAE, for a flip between the injected splits low and high."""
    bound_low, bound_high = low, high
    low, high, at_low, at_high = bisect(run_trial, low, high, steps)
    if at_low is None:
        return Flip(bound_low, low, True)
    if at_high is None:
        return Flip(bound_high, low, True)
    return Flip((at_low.split_mv + at_high.split_mv) / 2, low, False)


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


def clock(cycles):
    """CLK steps that start a read in each of a number of cycles."""
    return [point for k in range(cycles) for point in ((k * CYCLE + CLOCK_RISE, 1), (k * CYCLE + CLOCK_FALL, 0))]


def control(vdd, cycles, cal="vcal cal_source 0 0\nrcal cal_source cal 50", wlen_load="76f"):
    """The control block on transistors from a CLK through 50 ohm, loaded with the rest of the macro: its column
    pins with 15 columns more (7.4, 6.1 and 4.1 fF each on PRE_N, PAE and SAE) and 20 fF of wire, WLEN with the
    row drivers that the bench leaves out (3.5 fF each) and wire. cal holds the lines that drive CAL."""
    return "\n".join([
        pulse("clk", "clk", clock(cycles), vdd),
        "vwe we_source 0 0\nrwe we_source we 50",
        cal,
        "xcontrol clk we cal cki pre_n pae wlen sae wde vdd 0 control",
        "cload_pre_n pre_n 0 131f\ncload_pae pae 0 112f\ncload_sae sae 0 82f",
        f"cload_wlen wlen 0 {wlen_load}\ncload_wde wde 0 80f\ncload_cki cki 0 100f",
    ])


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


def final_voltages(text):
    """{node: volts} at the last point of an ASCII raw file, for the nodes that a .ic can set: a device's inner
    nodes (named with #) and branch currents are left out."""
    header, marker, body = text.partition("Values:")
    count = re.search(r"No\. Variables:\s*(\d+)", header)
    listed = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+(\w+)\s*$", header.partition("Variables:")[2])
    if not marker or not count or len(listed) != int(count[1]):
        raise BenchError("the raw file has no list of variables that matches its count")
    try:
        numbers = [float(token) for token in body.split()]
    except ValueError as garbled:
        raise BenchError(f"the raw file holds a value that is not a number: {garbled}") from None
    width = len(listed) + 1
    if not numbers or len(numbers) % width:
        raise BenchError("the raw file's values do not fill whole points")
    last = numbers[-len(listed):]
    found = {}
    for (name, kind), value in zip(listed, last):
        node = re.fullmatch(r"v\(([\w.]+)\)", name)
        if kind == "voltage" and node:
            found[node[1]] = value
    if not found:
        raise BenchError("the raw file holds no node voltage")
    return found


class Column:
    """The column and the control block at one supply, temperature and code, for trials of one read straight after
    another; each trial changes the sources named in its commands. loads holds the deck lines that hold the
    bitlines, wlen_load the load of WLEN."""

    def __init__(self, setting, name, vdd, temp, code, loads, wlen_load="76f"):
        self.vdd = vdd
        self.setting = setting
        self.name = name
        self.circuit = [
            COLUMN,
            supplies(vdd, setting.vpre),
            control(vdd, 2, wlen_load=wlen_load),
            loads,
            trim_sources(code, vdd),
            "* with the tail and trim units off, nodes of the column float at the operating point, which failed to",
            "* converge at fs in 5 of 10 samples of the split bench without a 1 Tohm shunt on every node (1 pA at 1 V)",
            "* the operating point skips its first direct iteration, which took 600 of its 800 iterations",
            ".option rshunt=1e12 noopiter",
            f".param vdd={vdd}",
            f".temp {temp}",
        ]
        self.simulator = Simulator(setting, name, "\n".join(self.circuit))
        self.trials = 0
        self.release_mv = math.nan
        self.timing = {}
        self.states = {}

    def idle_state(self, changes, free=()):
        """A simulator that starts from every node where a read with changes made left it, one cycle later, just
        before CLK rises again, and DOUT after that read. The idle cycle is simulated once for each set of changes
        and the reads that follow it start from its last point. The nodes named in free, and those inside
        instances named in free, are left to the operating point, for sources that the next read changes."""
        count = len(self.states) + 1
        raw = f"{self.name}_idle_{count}.raw"
        found = self.simulator.run([
            *changes,
            f"tran 10p {CYCLE}n 0 {STEP}n",
            "set filetype=ascii",
            f"write {raw}",
            f"meas tran idle_dout_{count} find v(dout) at={CYCLE - 0.3}n",
            "destroy all",
        ], [f"idle_dout_{count}"])
        path = self.setting.folder / raw
        try:
            voltages = final_voltages(path.read_text())
        except OSError:
            raise BenchError(f"{self.name}: ngspice wrote no {raw}") from None
        path.unlink()
        netlist = "\n".join([
            *self.circuit,
            "* every node starts where the read before left it after its idle cycle",
            *(f".ic v({node})={value:.9g}" for node, value in sorted(voltages.items())
              if not any(node == name or node.startswith(f"{name}.") for name in free)),
        ])
        return Simulator(self.setting, f"{self.name}_after_{count}", netlist), found[f"idle_dout_{count}"]

    def read_after(self, before, changes, free=()):
        """(DOUT after a read with before made and after the next read with changes made, in volts, and the split
        at the second SAE, in mV), the next read starting from the idle state of the first. Changes give each
        source its points from the start of the second read's cycle; free names the nodes that they move, which
        the idle state leaves free. The level of MIR at the second read's release, less its level at SAE, in mV,
        is kept in release_mv, and the second read's edges of PRE_N and SAE, ns from the start of the first read's
        cycle, in timing."""
        key = (tuple(before), tuple(free))
        if key not in self.states:
            self.states[key] = self.idle_state(before, free)
        simulator, first = self.states[key]
        self.trials += 1
        half = self.vdd / 2
        edges = {"pre_rise": f"v(pre_n)={half} rise=1", "sae_rise": f"v(sae)={half} rise=1"}
        names = {what: f"{what}_{self.trials}" for what in ["second", "split", "released", "settled", *edges]}
        found = simulator.run([
            *changes,
            f"tran 10p {DECIDED + 0.1}n 0 {STEP}n",
            f"meas tran {names['second']} find v(dout) at={DECIDED}n",
            "let difference = v(bl) - v(blb)",
            f"meas tran {names['split']} find difference when {edges['sae_rise']}",
            f"meas tran {names['released']} find v(xcolumn.mir) when {edges['pre_rise']}",
            f"meas tran {names['settled']} find v(xcolumn.mir) when {edges['sae_rise']}",
            *(f"meas tran {names[what]} when {edge}" for what, edge in edges.items()),
            "destroy all",
        ], list(names.values()))
        self.release_mv = (found[names["released"]] - found[names["settled"]]) * 1000
        self.timing = {what: CYCLE + found[names[what]] * 1e9 for what in edges}
        if self.timing["sae_rise"] > CYCLE + DECIDED - 0.8:
            raise BenchError(f"{self.name}: SAE rose at {self.timing['sae_rise']:.3f} ns, too late for DOUT"
                             f" at {CYCLE + DECIDED} ns")
        return first, found[names["second"]], found[names["split"]] * 1000

    def first_edges(self):
        """The first read's rise of PRE_N and of SAE, ns from the start of the run, before any trial."""
        half = self.vdd / 2
        found = self.simulator.run([
            f"tran 10p {DECIDED}n 0 {STEP}n",
            f"meas tran edge_pre when v(pre_n)={half} rise=1",
            f"meas tran edge_sae when v(sae)={half} rise=1",
            "destroy all",
        ], ["edge_pre", "edge_sae"])
        return found["edge_pre"] * 1e9, found["edge_sae"] * 1e9

    def close(self):
        self.simulator.close()
        for simulator, _ in self.states.values():
            simulator.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


COLUMN = "xcolumn bl blb pre_n pae sae t0 t1 t2 t3 t4 dout vpre vbn vdd 0 sense_column\ncdout dout 0 10f"


def search(setting, name, loads, wlen_load="76f"):
    """Run the trim search of rtl/trim_search.sv against the column and the control block through d_cosim at 27 C
    and 1.2 V: the search drives CAL and TRIM and reads DOUT. Returns (code, flagged). loads holds the deck lines
    that hold the bitlines."""
    if not SEARCH_VVP.is_file():
        raise BenchError(f"{SEARCH_VVP} is missing; run make first")
    shutil.copyfile(SEARCH_VVP, setting.folder / "search.vvp")
    # a cycle that starts the search and five trials; the last code arrives 0.5 ns after the last falling edge
    vdd, cycles = 1.2, 6
    end = (cycles - 1) * CYCLE + CLOCK_FALL + 0.9
    body = "\n".join([
        COLUMN,
        supplies(vdd, setting.vpre),
        control(vdd, cycles, cal="rcal cal_source cal 50", wlen_load=wlen_load),
        loads,
        pulse("reset", "reset", [(0.1, 0), (0.3, 1)], vdd, level=1),
        pulse("start", "start", [(0.3, 1), (CYCLE, 0)], vdd),
        f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
        f".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
        "* the logic's output delay stands for the flops and output buffers of the routed search",
        '.model trim_search d_cosim simulation="ivlng" sim_args=["./search.vvp"] delay=0.5n',
        "alogic_in [clk reset start dout] [clock_d reset_d start_d dout_d] to_logic",
        "asearch [clock_d reset_d start_d dout_d] [cal_d done_d t4_d t3_d t2_d t1_d t0_d flag_d] trim_search",
        "alogic_out [cal_d t4_d t3_d t2_d t1_d t0_d done_d flag_d] "
        "[cal_source t4_source t3_source t2_source t1_source t0_source done flag] to_analog",
        *(f"rt{bit} t{bit}_source t{bit} 50" for bit in range(5)),
        "cdone done 0 10f",
        "cflag flag 0 10f",
        ".option rshunt=1e12 noopiter",
        ".temp 27",
        ".control",
        "set num_threads=1",
        f"tran 10p {end}n 0 {STEP}n",
        *(f"meas tran bit{bit} find v(t{bit}) at={end - 0.2}n" for bit in range(5)),
        f"meas tran done_v find v(done) at={end - 0.2}n",
        f"meas tran flag_v find v(flag) at={end - 0.2}n",
        f"meas tran cal_after find v(cal) at={end - 0.2}n",
        f"meas tran trials find v(cal) at={(cycles - 1) * CYCLE + CLOCK_RISE + 0.5}n",
        ".endc",
    ])
    wanted = [f"bit{bit}" for bit in range(5)] + ["done_v", "flag_v", "trials", "cal_after"]
    found = simulate(setting, name, body, wanted)
    if found["done_v"] < vdd / 2:
        raise BenchError("the trim search did not finish")
    if found["trials"] < vdd / 2:
        raise BenchError("CAL was low in the search's last trial")
    if found["cal_after"] > vdd / 2:
        raise BenchError("CAL was still high after the search")
    code = sum(1 << bit for bit in range(5) if found[f"bit{bit}"] > vdd / 2)
    return code, found["flag_v"] > vdd / 2


def report(name, value):
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()
