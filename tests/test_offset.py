"""Offset bench: trip-point search, decisions and figures"""

import math

import pytest

from benches import offset

VDD = 1.8


def comparator(trip, log=None):
    """A comparator that decides high above trip, recording every input it is given."""
    def decide(x):
        if log is not None:
            log.append(x)
        return x > trip
    return decide


def plain_bisection(decide):
    """The old deck's search: 12 halvings of +-80 mV, the middle of the last bracket."""
    low, high = -offset.RANGE, offset.RANGE
    for _ in range(offset.STEPS):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


@pytest.mark.parametrize("known", [0.47e-3, -12.36e-3, 34.2e-3, -0.0191e-3])
def test_search_finds_a_known_trip_point(known):
    print(f"trip point {known * 1e3} mV")
    found = offset.trip(offset.search(comparator(known)))
    assert abs(found - known) <= offset.CELL / 2
    assert found == pytest.approx(plain_bisection(comparator(known)), abs=1e-12)


def test_grid_resolution_is_39_microvolts():
    assert offset.CELL == pytest.approx(39.0625e-6)


@pytest.mark.parametrize("near, known", [(0.47e-3, 0.66e-3), (0.66e-3, 0.47e-3), (-12.4e-3, -1.2e-3),
                                         (20.3e-3, 9.1e-3), (0.5e-3, 70e-3), (0.5e-3, -70e-3)])
def test_search_near_a_guess_ends_in_the_plain_bisection_cell(near, known):
    print(f"guess {near * 1e3} mV, trip point {known * 1e3} mV")
    guess = offset.search(comparator(near))
    runs = []
    cell = offset.search(comparator(known, runs), guess)
    assert offset.trip(cell) == pytest.approx(plain_bisection(comparator(known)), abs=1e-12)
    if abs(known - near) < 1e-3:
        assert len(runs) < offset.STEPS


@pytest.mark.parametrize("known", [85e-3, -85e-3, 79.99e-3, -79.99e-3])
def test_trip_beyond_the_range_fails(known):
    print(f"trip point {known * 1e3} mV")
    with pytest.raises(offset.SearchFailed):
        offset.search(comparator(known))
    with pytest.raises(offset.SearchFailed):
        offset.search(comparator(known), offset.CELLS // 2)


def test_undecided_run_fails():
    def decide(x):
        return offset.decision(0.3, -0.2, VDD)
    with pytest.raises(offset.SearchFailed):
        offset.search(decide)


def test_decision_reads_each_side_and_refuses_garbled_outputs():
    assert offset.decision(1.79, 0.0, VDD) is True
    assert offset.decision(0.0, -1.79, VDD) is False
    with pytest.raises(offset.SearchFailed):
        offset.decision(0.5, -0.5, VDD)
    with pytest.raises(offset.SearchFailed):
        offset.decision(math.nan, 0.0, VDD)
    with pytest.raises(offset.SearchFailed):
        offset.decision(0.0, 1.0, VDD)


@pytest.mark.parametrize("after_high, after_low", [(0.6445e-3, 0.4492e-3), (0.4492e-3, 0.6445e-3)])
def test_figures_in_both_orders(after_high, after_low):
    trips = {("fast", "high"): after_high, ("fast", "low"): after_low,
             ("low_noise", "high"): -3.0e-3, ("low_noise", "low"): -3.1e-3}
    found = offset.figures(trips)
    assert found["offset_fast_mv"] == pytest.approx(0.54685)
    assert found["memory_fast_mv"] == pytest.approx(0.1953)
    assert found["offset_low_noise_mv"] == pytest.approx(-3.05)
    assert found["memory_low_noise_mv"] == pytest.approx(0.1)
    assert found["offset_difference_mv"] == pytest.approx(3.59685)
    swapped = offset.figures({("fast", "high"): -3.0e-3, ("fast", "low"): -3.1e-3,
                              ("low_noise", "high"): after_high, ("low_noise", "low"): after_low})
    assert swapped["offset_difference_mv"] == pytest.approx(found["offset_difference_mv"])


def test_guess_off_the_grid_is_refused():
    with pytest.raises(ValueError):
        offset.search(comparator(0.0), offset.CELLS)
