import dataclasses
import math

import pytest

import sense_bench
import offset
import split
from sense_bench import BenchError, Setting, bisect, flip_point, values, worst_magnitude


@dataclasses.dataclass
class Trial:
    one: bool
    split_mv: float


def column(threshold_mv, gain=1.0):
    """A column that reads 1 above its offset; the split at SAE is the injected one times gain."""
    return lambda injected: Trial(injected * gain > threshold_mv, injected * gain)


def test_bisect_narrows_to_the_threshold():
    low, high, at_low, at_high = bisect(column(7.3), -48, 48, 7)
    assert low < 7.3 < high
    assert high - low == pytest.approx(96 / 128)
    assert not at_low.one and at_high.one


def test_flip_point_keeps_the_sign():
    assert flip_point(column(7.3), -48, 48, 7).split_mv == pytest.approx(7.3, abs=0.4)
    assert flip_point(column(-7.3), -48, 48, 7).split_mv == pytest.approx(-7.3, abs=0.4)
    assert not flip_point(column(-7.3), -48, 48, 7).beyond


def test_flip_point_uses_the_split_found_at_sae():
    # half of the injected split reaches the bitlines, so the flip lies at 3 mV of split, not 6
    found = flip_point(column(3.0, gain=0.5), -48, 48, 9)
    assert found.split_mv == pytest.approx(3.0, abs=0.2)
    assert found.edge_mv == pytest.approx(6.0, abs=0.2)


def test_flip_point_in_an_off_centre_range():
    assert flip_point(column(5.2), 4.0, 7.0, 5).split_mv == pytest.approx(5.2, abs=0.1)
    assert flip_point(column(-5.2), -7.0, -4.0, 5).split_mv == pytest.approx(-5.2, abs=0.1)


def test_flip_point_beyond_the_range_gives_the_bound():
    assert flip_point(column(60), -48, 48, 7) == sense_bench.Flip(48, pytest.approx(48 - 96 / 128), True)
    assert flip_point(column(-60), -48, 48, 7) == sense_bench.Flip(-48, -48, True)
    assert flip_point(column(2.0), 3.0, 6.0, 4).beyond


def test_worst_magnitude_in_both_orders():
    assert worst_magnitude([1.5, -4.0, 2.0]) == 4.0
    assert worst_magnitude([2.0, -4.0, 1.5][::-1]) == 4.0
    assert worst_magnitude([-0.5, 3.0]) == worst_magnitude([3.0, -0.5]) == 3.0
    with pytest.raises(BenchError):
        worst_magnitude([])


def test_least_split_is_the_weakest_correct_level():
    # the split grows with the wordline level as 100 mV a volt; a read is correct from 30 mV
    run = lambda level: Trial(level * 100 > 30, level * 100)
    least, resolution = split.least_split_mv(run)
    assert least == pytest.approx(30, abs=0.75)
    assert 0 < resolution <= split.RESOLUTION_PCT
    assert split.least_split_mv(run, target_pct=0.1)[1] < resolution / 4
    levels = []

    def always(level):
        levels.append(level)
        return Trial(True, level * 100)
    assert split.least_split_mv(always, trials=5) == (pytest.approx(20.0), 0.0)
    assert levels == [0.2]
    with pytest.raises(BenchError):
        split.least_split_mv(lambda level: Trial(False, level * 100))


def test_resolution_is_the_larger_split_s_in_both_orders():
    assert split.resolution_of_worst([3.0, 8.0], [12.0, 2.0]) == 2.0
    assert split.resolution_of_worst([8.0, 3.0], [2.0, 12.0]) == 2.0
    assert split.resolution_of_worst([9.0, 3.0], [4.5, 1.0]) == 4.5
    with pytest.raises(BenchError):
        split.resolution_of_worst([], [])
    with pytest.raises(BenchError):
        split.resolution_of_worst([3.0, 8.0], [12.0])


def test_least_split_stops_after_its_trials():
    levels = []

    def run(level):
        levels.append(level)
        return Trial(level > 0.5001, level * 100)
    least, resolution = split.least_split_mv(run, trials=4, target_pct=0.001)
    assert levels == pytest.approx([0.2, 0.6, 0.4, 0.5])
    assert least == pytest.approx(60.0)
    assert resolution == pytest.approx(100 * 10 / 60)


def test_least_split_stops_once_resolved():
    levels = []

    def run(level):
        levels.append(level)
        return Trial(level > 0.33, level * 100)
    split.least_split_mv(run, trials=40, target_pct=1.0)
    assert 7 <= len(levels) <= 10


def test_values_reads_numbers_and_failures():
    found = values("first = 1.2e-01\n second =  -3.5\nsplit = failed\nnoise line\n")
    assert found["first"] == pytest.approx(0.12)
    assert found["second"] == pytest.approx(-3.5)
    assert math.isnan(found["split"])


def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n.param vdd=1.08\n.param vpre=0.85\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "85", "SIGNOFF_VPRE": "0.85"}
    settings.update(changes)
    return {key: value for key, value in settings.items() if value is not None}


def test_setting_drops_the_header_temperature_and_vdd(tmp_path):
    models = Setting(environment(tmp_path)).models()
    assert ".temp" not in models and "vdd" not in models and "vpre=0.85" in models


def test_setting_fails_on_a_missing_or_garbled_input(tmp_path):
    with pytest.raises(BenchError):
        Setting(environment(tmp_path, SIGNOFF_HEADER=None))
    with pytest.raises(BenchError):
        Setting(environment(tmp_path, SIGNOFF_VDD="one volt"))
    with pytest.raises(BenchError):
        Setting(environment(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "absent.spice")))


def test_simulate_a_known_divider(tmp_path):
    setting = Setting(environment(tmp_path))
    body = "v1 a 0 1.2\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet middle = v(b)\necho middle = $&middle\n.endc"
    assert sense_bench.simulate(setting, "divider", body, ["middle"])["middle"] == pytest.approx(0.9)


def test_simulate_fails_on_a_missing_figure_or_an_error(tmp_path):
    setting = Setting(environment(tmp_path))
    with pytest.raises(BenchError):
        sense_bench.simulate(setting, "quiet", "v1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc", ["middle"])
    with pytest.raises(BenchError):
        sense_bench.simulate(setting, "broken", "v1 a 0 1\nr1 a 0 nosuchvalue\nxq a b nosuchcell\n.control\nop\n.endc", ["middle"])


def test_simulator_keeps_the_deck_between_runs(tmp_path):
    setting = Setting(environment(tmp_path))
    with sense_bench.Simulator(setting, "divider", "v1 a 0 1.2\nr1 a b 1k\nr2 b 0 3k") as simulator:
        first = simulator.run(["op", "let middle = v(b)", "echo middle = $&middle"], ["middle"])
        second = simulator.run(["alter r2 1k", "op", "let lower = v(b)", "echo lower = $&lower"], ["lower"])
    assert first["middle"] == pytest.approx(0.9)
    assert second["lower"] == pytest.approx(0.6)


def test_simulator_fails_on_a_missing_figure_an_error_or_a_stop(tmp_path):
    setting = Setting(environment(tmp_path))
    with sense_bench.Simulator(setting, "quiet", "v1 a 0 1\nr1 a 0 1k") as simulator:
        with pytest.raises(BenchError):
            simulator.run(["op"], ["middle"])
        with pytest.raises(BenchError):
            simulator.run(["alter nosuchdevice 1k"], [])
        with pytest.raises(BenchError):
            simulator.run(["quit"], [])


def test_change_gives_the_points_of_the_pulse():
    source = sense_bench.pulse("wl0", "wl0", [(0.4, 1), (1.8, 0)], 1.2)
    command = sense_bench.change("wl0", [(0.4, 0.5), (1.8, 0)], 1.2)
    assert "pwl(0 0.0000 0.4000n 0.0000 0.5000n 1.2000 1.8000n 1.2000 1.9000n 0.0000)" in source
    assert command == "alter @vwl0[pwl] = [ 0 0.0000 0.4000n 0.0000 0.5000n 0.6000 1.8000n 0.6000 1.9000n 0.0000 ]"


def test_flips_give_memory_and_worst_in_both_orders():
    found = offset.Flips(one_mv=2.0, zero_mv=-1.0, release_mv=12.0)
    assert found.memory_mv == pytest.approx(3.0)
    assert found.worst_mv == pytest.approx(2.0)
    swapped = offset.Flips(one_mv=-1.0, zero_mv=2.0, release_mv=12.0)
    assert swapped.memory_mv == pytest.approx(-3.0)
    assert swapped.worst_mv == pytest.approx(2.0)
    assert offset.Flips(-5.0, 1.0, 0).worst_mv == offset.Flips(1.0, -5.0, 0).worst_mv == 5.0


class FakeColumn:
    """Reads 1 when the split, 1.2 times the injected one, exceeds its flip point, which is lower by memory_mv
    after a 1."""

    def __init__(self, flip_mv, memory_mv=0.0, vdd=1.2):
        self.flip_mv, self.memory_mv, self.vdd = flip_mv, memory_mv, vdd
        self.release_mv = 7.0
        self.inject = 0.7
        self.befores = set()
        self.timing = {"pre_rise": offset.CYCLE + 0.6, "sae_rise": offset.CYCLE + 2.0}

    def read_after(self, before, changes):
        self.befores.add(tuple(before))
        first_mv, second_mv = (self._level(commands, 0) * 1000 * offset.COUPLING * self.vdd / 0.5
                               for commands in (before, changes))
        if self._level(before, 1) or self._level(changes, 1):
            raise AssertionError("the cycle after each read must inject nothing")
        first = self.vdd if first_mv > self.flip_mv else 0.0
        flip = self.flip_mv - (self.memory_mv if first else 0.0)
        return first, self.vdd if second_mv > flip else 0.0, second_mv

    @staticmethod
    def _level(changes, cycle):
        points = [change for change in changes if "inject_bl[" in change][0].split("[ ")[1].split(" ]")[0].split()
        levels = [float(value) for value in points[1::2]]
        return levels[2 + 4 * cycle]


def test_trial_reads_after_the_asked_decision():
    column = FakeColumn(flip_mv=3.0, memory_mv=2.0)
    after_one = flip_point(lambda split: offset.trial(column, "fake", 1, split), -24, 24, 12).split_mv
    after_zero = flip_point(lambda split: offset.trial(column, "fake", 0, split), -24, 24, 12).split_mv
    assert after_one == pytest.approx(1.0, abs=0.05)
    assert after_zero == pytest.approx(3.0, abs=0.05)


def test_trial_fails_when_the_read_before_is_wrong():
    column = FakeColumn(flip_mv=80.0)
    with pytest.raises(BenchError):
        offset.trial(column, "fake", 1, 0.0)


def test_trial_fails_when_the_split_misses_its_window():
    column = FakeColumn(flip_mv=3.0)
    column.timing["sae_rise"] = offset.CYCLE + column.inject + 0.2
    with pytest.raises(BenchError):
        offset.trial(column, "fake", 1, 0.0)
    column = FakeColumn(flip_mv=3.0)
    column.timing["pre_rise"] = offset.CYCLE + column.inject + 0.05
    with pytest.raises(BenchError):
        offset.trial(column, "fake", 1, 0.0)


def test_second_search_near_the_first_finds_the_memory():
    column = FakeColumn(flip_mv=3.0, memory_mv=0.8)
    releases = []
    one = offset.flip_search(column, "fake", 1, -12, 12, 6, releases)
    zero = offset.flip_search(column, "fake", 0, one.edge_mv - 1.5, one.edge_mv + 1.5, 3, releases,
                              slope=one.slope)
    assert not one.beyond and not zero.beyond
    assert one.flip_mv == pytest.approx(2.2, abs=0.2)
    assert zero.flip_mv == pytest.approx(3.0, abs=0.2)
    assert one.slope == pytest.approx(1.2, abs=0.01)
    assert releases == [7.0] * 9


def test_equal_flips_give_no_memory():
    # the second search ends on the first one's grid, so a column without memory shows none
    for flip in (3.0, -4.1, 0.05):
        column = FakeColumn(flip_mv=flip)
        one = offset.flip_search(column, "fake", 1, -12, 12, 6, [])
        zero = offset.flip_search(column, "fake", 0, one.edge_mv - 1.5, one.edge_mv + 1.5, 3, [], slope=one.slope)
        assert offset.Flips(one.flip_mv, zero.flip_mv, 0).memory_mv == pytest.approx(0, abs=0.02)


def test_second_search_beyond_its_range_is_flagged():
    column = FakeColumn(flip_mv=3.0, memory_mv=2.5)
    one = offset.flip_search(column, "fake", 1, -12, 12, 6, [])
    zero = offset.flip_search(column, "fake", 0, one.edge_mv - 1.5, one.edge_mv + 1.5, 3, [], slope=one.slope)
    assert zero.beyond
    assert zero.flip_mv == pytest.approx(one.edge_mv + 1.5, abs=0.05)


def test_kick_with_a_given_slope():
    trials = [offset.Trial(False, 0.9 * injected - 3.0, injected) for injected in (2.0, 2.5, 2.25)]
    assert offset.kick_mv(trials, slope=0.9) == pytest.approx(-3.0)
    assert offset.kick_mv(trials[:1], slope=0.9) == pytest.approx(-3.0)
    assert offset.kick_mv(trials, slope=0.45) != pytest.approx(-3.0, abs=0.5)
    with pytest.raises(BenchError):
        offset.kick_mv([], slope=0.9)


def test_kick_is_the_split_with_nothing_injected():
    # splits at SAE of 0.9 times the injected one, less 3 mV of the column's own kick
    trials = [offset.Trial(False, 0.9 * injected - 3.0, injected) for injected in (-24.0, 12.0, 6.0, -3.0)]
    assert offset.kick_mv(trials) == pytest.approx(-3.0)
    assert offset.kick_mv(trials[::-1]) == pytest.approx(-3.0)
    rising = [offset.Trial(False, 0.9 * injected + 3.0, injected) for injected in (-24.0, 12.0)]
    assert offset.kick_mv(rising) == pytest.approx(3.0)
    with pytest.raises(BenchError):
        offset.kick_mv([offset.Trial(False, 1.0, 5.0), offset.Trial(True, 1.2, 5.0)])


def test_trials_after_one_decision_share_the_read_before():
    column = FakeColumn(flip_mv=3.0, memory_mv=0.8)
    one = offset.flip_search(column, "fake", 1, -12, 12, 6, [])
    offset.flip_search(column, "fake", 0, one.edge_mv - 1.5, one.edge_mv + 1.5, 3, [], slope=one.slope)
    assert len(column.befores) == 2


RAW = """Title: divider
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\tv(x1.b)\tvoltage
\t3\tv(n.xm1.nsg13_lv_nmos#gp)\tvoltage
\t4\ti(v1)\tcurrent
Values:
 0\t0.000000000000000e+00
\t{a0}
\t{b0}
\t5.0e-01
\t-1.0e-03
 1\t1.000000000000000e-09
\t{a1}
\t{b1}
\t6.0e-01
\t-2.0e-03
"""


def test_final_voltages_take_the_last_point_of_each_node():
    found = sense_bench.final_voltages(RAW.format(a0=1.2, b0=0.3, a1=1.2, b1=0.9))
    assert found == {"a": pytest.approx(1.2), "x1.b": pytest.approx(0.9)}
    falling = sense_bench.final_voltages(RAW.format(a0=1.2, b0=0.9, a1=1.2, b1=0.3))
    assert falling["x1.b"] == pytest.approx(0.3)


def test_final_voltages_fail_on_a_garbled_or_short_file():
    with pytest.raises(BenchError):
        sense_bench.final_voltages(RAW.format(a0=1.2, b0="nan volts", a1=1.2, b1=0.9))
    with pytest.raises(BenchError):
        sense_bench.final_voltages(RAW.format(a0=1.2, b0=0.3, a1=1.2, b1=0.9).rsplit("\n", 3)[0])
    with pytest.raises(BenchError):
        sense_bench.final_voltages(RAW.format(a0=1.2, b0=0.3, a1=1.2, b1=0.9).replace("No. Variables: 5", "No. Variables: 6"))
    with pytest.raises(BenchError):
        sense_bench.final_voltages(RAW.format(a0=1.2, b0=0.3, a1=1.2, b1=0.9).split("Values:")[0])


def test_final_voltages_read_what_ngspice_writes(tmp_path):
    setting = Setting(environment(tmp_path))
    with sense_bench.Simulator(setting, "charged", "v1 a 0 1.2\nr1 a b 1k\nr2 b 0 3k\nc1 b 0 1p") as simulator:
        simulator.run(["tran 10p 20n", "set filetype=ascii", "write charged.raw"], [])
    found = sense_bench.final_voltages((tmp_path / "charged.raw").read_text())
    assert found["b"] == pytest.approx(0.9, abs=1e-3)
    assert found["a"] == pytest.approx(1.2)
