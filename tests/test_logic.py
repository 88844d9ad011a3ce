import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("logic", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def read(name):
    return (CASES / name).read_text()


def test_loop_log():
    listed = {"miss: band 3 p 1.40: got 0 want 1"}
    failing, cases, misses = logic.parse_loop(read("logic_loop.log"), listed)
    assert failing == ["fail: probe pair at 420.0 ns", "miss: band 0 p -1.00: got 1 want 0"]
    assert cases == 12
    assert len(misses) == 2


def test_reset_log():
    unknowns, fails, samples = logic.parse_reset(read("logic_reset.log"))
    assert len(unknowns) == 2
    assert fails == ["fail: stopped low, outputs not at their reset values at 0.5 ns"]
    assert samples == 3600


@pytest.mark.parametrize("name", [
    "logic_empty.log",
    "logic_loop_unfinished.log",
    "logic_loop_miscounted.log",
    "logic_loop_twice.log",
    "logic_reset.log",
])
def test_loop_log_rejects(name):
    with pytest.raises(logic.BenchError):
        logic.parse_loop(read(name), set())


@pytest.mark.parametrize("name", ["logic_empty.log", "logic_reset_garbled.log", "logic_loop.log"])
def test_reset_log_rejects(name):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(read(name))


def test_missing_misses_file():
    with pytest.raises(OSError):
        logic.read_misses(CASES / "missing.txt")


def test_metastable_counts():
    text = read("logic_loop_metastable.log")
    failing, cases, misses = logic.parse_loop(text, set())
    assert failing == ["miss: band 2 metastable comparison 5 draw 2: got 14 want 7"]
    assert cases == 8
    lines = logic.parse_metastable(text)
    assert len(lines) == 2
    assert lines[0].startswith("metastable: comparison 5 of codes 7 and 8")


@pytest.mark.parametrize("name", ["logic_loop.log", "logic_loop_metastable_short.log"])
def test_metastable_counts_reject(name):
    with pytest.raises(logic.BenchError):
        logic.parse_metastable(read(name))
