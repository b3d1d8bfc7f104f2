import math

import pytest

from pecan_listen import figures


# KNOWN ANSWERS
def test_no_offset_reads_127():
    assert figures.offset_code(0.0) == 127
    assert figures.code_distance(127) == pytest.approx(0.5)


def test_offset_lowers_the_code():
    # +3.2 LSB reads 124, 3.5 LSB from mid-scale; 3.6 LSB reads 123, past the 4 LSB limit
    assert figures.offset_code(3.2) == 124
    assert figures.offset_code(3.6) == 123
    assert figures.offset_code(-3.2) == 130
    assert figures.code_distance(figures.offset_code(3.6)) == pytest.approx(4.5)


def test_distance_catches_factor_of_two():
    assert figures.offset_distance(1.0, 0.6) == pytest.approx(2.5)
    assert figures.offset_distance(2.0, 1.2) == pytest.approx(3.5)


def test_code_is_clipped_to_the_range():
    assert figures.offset_code(200.0) == 0
    assert figures.offset_code(-200.0) == figures.FULL_CODE


# BOTH SIGNS NEAR THE LIMIT
@pytest.mark.parametrize("comparator, mixer, distance", [
    (3.0, 0.4, 3.5),
    (-3.0, 0.4, 3.5),
    (3.0, -0.4, 3.5),
    (-3.0, -0.4, 3.5),
    (3.1, 0.5, 4.5),
    (-3.1, 0.5, 4.5),
    (3.1, -0.5, 4.5),
    (-3.1, -0.5, 4.5),
])
def test_worst_of_both_signs(comparator, mixer, distance):
    assert figures.offset_distance(comparator, mixer) == pytest.approx(distance)


# WORST PATH IN BOTH ORDERS
def test_i_worse():
    comparator = {"i": -3.2, "q": 1.0}
    mixer = {"i": 0.4, "q": -0.2}
    assert figures.worst_offset_distance(comparator, mixer) == pytest.approx(4.5)


def test_q_worse():
    comparator = {"i": 1.0, "q": -3.2}
    mixer = {"i": -0.2, "q": 0.4}
    assert figures.worst_offset_distance(comparator, mixer) == pytest.approx(4.5)


def test_both_paths_within_the_limit():
    comparator = {"i": 2.9, "q": -3.3}
    mixer = {"i": -0.3, "q": 0.1}
    assert figures.worst_offset_distance(comparator, mixer) == pytest.approx(3.5)


# MISSING OR GARBLED INPUTS
def test_missing_path_fails():
    with pytest.raises(ValueError, match="q"):
        figures.worst_offset_distance({"i": 0.5}, {"i": 0.1, "q": 0.1})
    with pytest.raises(ValueError, match="i"):
        figures.worst_offset_distance({"i": 0.5, "q": 0.5}, {"q": 0.1})


@pytest.mark.parametrize("value", [math.nan, math.inf, "1.2", None, True])
def test_garbled_term_fails(value):
    with pytest.raises(ValueError):
        figures.offset_distance(value, 0.1)
    with pytest.raises(ValueError):
        figures.offset_distance(0.1, value)
