"""Start points of the trim bench's temperature sweeps."""

import pytest

from tokl1fe import trim_bench
from tokl1fe.trim_bench import RAMP, TEST_TEMPERATURE, sweep_start


def landed(start, step, end):
    """The temperatures that a DC sweep from start to end in step visits."""
    count = abs(end - start) // abs(step) + 1
    return [start + step * index for index in range(count)]


def test_sweep_up_passes_27_c_and_ends_at_85_c():
    start, step = sweep_start(85, 0)
    assert (start, step) == (21, 2)
    points = landed(start, step, 85)
    assert TEST_TEMPERATURE in points and points[-1] == 85
    assert TEST_TEMPERATURE - start >= RAMP


def test_sweep_down_ends_at_minus_20_c_beyond_the_ramp():
    start, step = sweep_start(-20, 0)
    assert (start, step) == (32, -4)
    assert landed(start, step, -20)[-1] == -20
    assert start - TEST_TEMPERATURE >= RAMP


def test_each_try_starts_one_step_further_out():
    assert [sweep_start(85, tries)[0] for tries in range(3)] == [21, 19, 17]
    assert [sweep_start(-20, tries)[0] for tries in range(3)] == [32, 36, 40]


def test_a_step_that_misses_the_end_is_refused(monkeypatch):
    monkeypatch.setattr(trim_bench, "HOT_STEP", 4)
    with pytest.raises(ValueError):
        sweep_start(85, 0)
