from pathlib import Path

import pytest

from anchron import logic
from anchron.logic import LogicError

CASES = Path(__file__).parent / "cases"
TWO = ("alpha", "beta")
PHASES = {
    "power_up_at_assertion": ("ring_en",),
    "power_up_in_reset": ("code", "pin_en"),
    "power_up_released": ("code", "pin_en"),
}


def read(name, cases=TWO):
    return logic.read_log((CASES / name).read_text(), cases)


def test_known_answer():
    log = read("logic_bench_known.log")
    assert logic.bench_failures(log) == 2
    assert log.cases == {"alpha": 0, "beta": 2}
    # 9 ps high on 3590 ps: a swapped or halved period would give far more
    assert logic.period_error_pct(log.periods) == pytest.approx(900 / 3590, abs=1e-9)
    assert log.steps == [("alpha", 6.4286, 6.4375)]


@pytest.mark.parametrize("name", ["logic_bench_worst_last.log", "logic_bench_worst_first.log"])
def test_worst_period_in_either_order(name):
    # 0.2 % on one period and 0.5 % on the other
    assert logic.period_error_pct(read(name).periods) == pytest.approx(0.5, abs=1e-9)


def test_halved_period_counts_in_full():
    periods = [("alpha", "p0", 3000.0, 1500.0), ("alpha", "p7", 3100.0, 3100.0)]
    assert logic.period_error_pct(periods) == pytest.approx(50.0)


@pytest.mark.parametrize("name", [
    "logic_bench_garbled.log",
    "logic_bench_missing_case.log",
    "logic_bench_unfinished.log",
])
def test_unreadable_bench_output_fails(name):
    with pytest.raises(LogicError):
        read(name)


def test_empty_output_fails():
    with pytest.raises(LogicError):
        logic.read_log("", TWO)


def test_failure_count_must_match_checks():
    text = (CASES / "logic_bench_known.log").read_text().replace(
        "case: beta end failures=2", "case: beta end failures=0")
    with pytest.raises(LogicError):
        logic.read_log(text, TWO)


def test_no_period_fails():
    with pytest.raises(LogicError):
        logic.period_error_pct([])


def test_reset_known_answer():
    log = read("logic_reset_known.log", ("power_up",))
    assert logic.reset_unknown(log, PHASES) == 2


@pytest.mark.parametrize("name", ["logic_reset_missing.log", "logic_reset_garbled.log"])
def test_unreadable_reset_output_fails(name):
    with pytest.raises(LogicError):
        logic.reset_unknown(read(name, ("power_up",)), PHASES)


def test_bench_cases_are_those_of_the_bench():
    bench = (Path(logic.ROOT) / logic.BENCH).read_text()
    for name in logic.BENCH_CASES:
        assert f'"{name}"' in bench
