import dataclasses
import math

import pytest

import sense_bench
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
    assert flip_point(column(7.3), 48, 7) == pytest.approx(7.3, abs=0.4)
    assert flip_point(column(-7.3), 48, 7) == pytest.approx(-7.3, abs=0.4)


def test_flip_point_uses_the_split_found_at_sae():
    # half of the injected split reaches the bitlines, so the flip lies at 3 mV of split, not 6
    assert flip_point(column(3.0, gain=0.5), 48, 9) == pytest.approx(3.0, abs=0.2)


def test_flip_point_beyond_the_range_gives_the_bound():
    assert flip_point(column(60), 48, 7) == 48
    assert flip_point(column(-60), 48, 7) == -48


def test_worst_magnitude_in_both_orders():
    assert worst_magnitude([1.5, -4.0, 2.0]) == 4.0
    assert worst_magnitude([2.0, -4.0, 1.5][::-1]) == 4.0
    assert worst_magnitude([-0.5, 3.0]) == worst_magnitude([3.0, -0.5]) == 3.0
    with pytest.raises(BenchError):
        worst_magnitude([])


def test_least_split_is_the_weakest_correct_level():
    # the split grows with the wordline level as 100 mV a volt; a read is correct from 30 mV
    run = lambda level: Trial(level * 100 > 30, level * 100)
    assert split.least_split_mv(run, steps=9) == pytest.approx(30, abs=0.5)
    with pytest.raises(BenchError):
        split.least_split_mv(lambda level: Trial(False, level * 100))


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
