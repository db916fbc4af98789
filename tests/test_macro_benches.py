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
                       ("access", benches.access_bench()), ("current", benches.current_bench())):
        assert (ROOT / "benches" / f"{name}.sp").read_text() == text
