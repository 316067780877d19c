import numpy as np
import pytest

from pllmeas import MeasurementError
from pllmeas.edges import counts_between

CLOCK = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]


# counts on the boundaries
def test_a_clock_edge_on_a_marker_counts_in_the_interval_it_starts():
    # edges 1, 2 and 3 lie in [1, 3.5), edges 4 and 5 in [3.5, 5.5)
    assert list(counts_between(CLOCK, [1.0, 3.5, 5.5])) == [3, 2]


def test_a_clock_edge_on_a_marker_does_not_count_in_the_interval_it_ends():
    # edge 3 starts the second interval, so [0.5, 3) holds 1 and 2 only
    assert list(counts_between(CLOCK, [0.5, 3.0, 4.5])) == [2, 2]


def test_unequal_intervals_in_both_orders():
    assert list(counts_between(np.arange(10.0), [0.5, 2.5, 7.5])) == [2, 5]
    assert list(counts_between(np.arange(10.0), [0.5, 5.5, 7.5])) == [5, 2]


def test_markers_outside_the_clock_record_count_nothing():
    assert list(counts_between(CLOCK, [5.5, 6.5, 7.5])) == [0, 0]
    assert list(counts_between([], [0.5, 1.5])) == [0]


# garbled edges
@pytest.mark.parametrize("clock, markers", [
    ([0.0, float("nan"), 2.0, 3.0, 4.0], [0.5, 3.5]),
    ([0.0, 1.0, 2.0, 3.0, 4.0], [0.5, float("nan"), 3.5]),
    ([0.0, 1.0, float("inf")], [0.5, 3.5]),
    (["0", "one", "2"], [0.5, 3.5]),
    ([0.0, 1.0, 2.0], ["early", "late"]),
    (None, [0.5, 3.5]),
    ([[0.0, 1.0], [2.0, 3.0]], [0.5, 3.5]),
    ([0.0, 2.0, 1.0], [0.5, 3.5]),
    ([0.0, 1.0, 1.0, 2.0], [0.5, 3.5]),
    ([0.0, 1.0, 2.0], [3.5, 0.5]),
    ([0.0, 1.0, 2.0], [0.5]),
    ([0.0, 1.0, 2.0], []),
])
def test_garbled_edges_fail(clock, markers):
    with pytest.raises(MeasurementError):
        counts_between(clock, markers)
