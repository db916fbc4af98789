import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import write_macro_benches as benches


def test_every_row_has_a_word_of_its_own():
    words = [tuple(benches.distinct(row)) for row in range(benches.ROWS)]
    assert len(set(words)) == benches.ROWS
    for column in range(benches.COLUMNS):
        assert {word[column] for word in words} == {0, 1}


def test_inverse_is_the_complement_of_the_checkerboard():
    for row in range(benches.ROWS):
        plain, inverse = benches.checkerboard(row), benches.checkerboard(row, inverse=True)
        assert all(a != b for a, b in zip(plain, inverse))
    assert benches.checkerboard(0)[:2] == [0, 1]
    assert benches.checkerboard(1)[:2] == [1, 0]


def stored_and_expected(deck):
    start = {(int(r), int(c)): value == "{vdd}" for r, c, value in re.findall(r"x(\d+)_(\d+)\.q\)=(\{vdd\}|0)", deck)}
    expected = {}
    for name, bit in re.findall(r"\(\((r\d+c\d+) gt half\) ne (\d)\)", deck):
        row, column = map(int, re.match(r"r(\d+)c(\d+)", name).groups())
        expected[(row, column)] = bit == "1"
    return start, expected


def test_each_cell_starts_opposite_to_the_value_read_back():
    for pattern in ("checkerboard", "inverse", "words"):
        deck = (ROOT / "benches" / f"{pattern}.sp").read_text()
        start, expected = stored_and_expected(deck)
        assert len(start) == len(expected) == benches.ROWS * benches.COLUMNS
        assert all(start[cell] != expected[cell] for cell in expected), pattern


def test_the_committed_benches_are_the_generator_output():
    for name, text in (("checkerboard", benches.pattern_bench("line buffer checkerboard at 100 MHz", benches.checkerboard)),
                       ("access", benches.access_bench()), ("current", benches.current_bench()),
                       ("calibration", benches.calibration_bench()), ("startup", benches.startup_bench())):
        assert (ROOT / "benches" / f"{name}.sp").read_text() == text


def level_at(deck, source, time):
    """A PWL source's level at a time in ns, the last point at or before it."""
    points = re.search(rf"(?m)^{source} \S+ 0 pwl\((.*)\)$", deck)[1].split()
    level = points[1]
    for at, value in zip(points[::2], points[1::2]):
        if float(at.rstrip("n")) <= time:
            level = value
    return level


def test_the_search_starts_at_the_falling_edge_before_each_run_of_trials():
    deck = benches.calibration_bench()
    falls = [benches.edge(cycle) + 5.0 for cycle in range(12)]
    started = [cycle for cycle, fall in enumerate(falls) if level_at(deck, "vstart", fall) == "{vdd}"]
    assert started == [0, 6]


def test_each_column_code_has_its_own_port_in_the_order_of_trim():
    deck = benches.calibration_bench()
    outputs = re.search(r"(?m)^alogic_out \[(.*?)\] \[(.*?)\] to_analog$", deck)
    logic, analog = outputs[1].split(), outputs[2].split()
    assert logic[:2] == ["cal_d", "done_d"] and analog[:2] == ["cal_source", "done"]
    assert analog[2:7] == [f"trim15_{bit}_source" for bit in (4, 3, 2, 1, 0)]
    assert analog[-17] == "trim0_0_source" and analog[-16:] == [f"flag{c}" for c in reversed(range(16))]
    wrapper = (ROOT / "benches" / "trim_search_ports.sv").read_text()
    ports = re.findall(r"trim(\d+)", wrapper.split("assign")[1])
    assert ports == [str(c) for c in reversed(range(16))]


def rising_edges(deck):
    points = re.search(r"(?m)^vclk clk_source 0 pwl\((.*)\)$", deck)[1].split()
    pairs = [(float(t.rstrip("n")), value) for t, value in zip(points[::2], points[1::2])]
    return [round((a + b) / 2, 3) for (a, low), (b, high) in zip(pairs, pairs[1:]) if low == "0" and high == "{vdd}"]


def test_startup_writes_after_the_supplies_and_reads_after_the_wait():
    deck = benches.startup_bench()
    powered = benches.RAMP + benches.VPRE_LAG
    first = powered + benches.WAIT
    assert rising_edges(deck) == [powered + 10, powered + 20, first, first + 10, first + 20, first + 30]
    assert re.search(r"(?m)^vvpre vpre_source 0 pwl\(0 0 2n 0 12n \{vpre\}\)$", deck)
    assert re.search(r"(?m)^vvdd vdd 0 pwl\(0 0 10n \{vdd\}\)$", deck)
    assert f"vbn_first find v(xdut.vbn) at={first - 0.1:g}n" in deck
    word = benches.checkerboard(0)
    for time, we, row, bits in ((powered + 10, "{vdd}", "0", word), (powered + 20, "{vdd}", "{vdd}", [1 - b for b in word]),
                                (first, "0", "0", None), (first + 10, "0", "{vdd}", None)):
        assert level_at(deck, "vwe", time) == we
        assert level_at(deck, "va0", time) == row
        if bits:
            assert [level_at(deck, f"vdin{c}", time) == "{vdd}" for c in range(benches.COLUMNS)] == [bool(b) for b in bits]
    # every input sits at 0 while the supplies rise
    for source in ("vwe", "va0", *(f"vdin{c}" for c in range(benches.COLUMNS))):
        assert level_at(deck, source, powered) == "0"


def test_startup_expects_the_written_words_and_cells_lean_the_other_way():
    deck = benches.startup_bench()
    expected = {}
    for index, column, test in re.findall(r"let errors = errors \(?\+ \(read(\d)c(\d+) (lt high|gt low)\)", deck):
        expected[(int(index), int(column))] = test == "lt high"
    assert len(expected) == 4 * benches.COLUMNS
    word = benches.checkerboard(0)
    for (index, column), one in expected.items():
        assert one == bool(word[column] ^ (index % 2))
    lean = {(int(r), int(c)): q == "0.1" for r, c, q in re.findall(r"x(\d+)_(\d+)\.q\)=(0\.1|0) ", deck)}
    assert len(lean) == benches.ROWS * benches.COLUMNS
    for column in range(benches.COLUMNS):
        assert lean[(0, column)] != bool(word[column])
        assert lean[(1, column)] == bool(word[column])
