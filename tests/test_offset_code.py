import math

import pytest

from pecan_listen import figures


# KNOWN ANSWERS
def test_no_offset_reads_127():
    assert figures.offset_code(0.0, 0.0) == 127
    assert figures.code_distance(127) == pytest.approx(0.5)


def test_both_terms_raise_the_code_with_their_sign():
    # TOPP - TOPN = -mixer + code - 127.5 against the comparator threshold
    assert figures.offset_code(3.2, 0.0) == 130
    assert figures.offset_code(0.0, 3.2) == 130
    assert figures.offset_code(-3.2, 0.0) == 124
    assert figures.offset_code(-3.6, 0.0) == 123
    assert figures.code_distance(figures.offset_code(-3.6, 0.0)) == pytest.approx(4.5)


def test_code_is_clipped_to_the_range():
    assert figures.offset_code(-150.0, -50.0) == 0
    assert figures.offset_code(150.0, 50.0) == figures.FULL_CODE


# BOTH SIGNS NEAR THE LIMIT, IN BOTH ORDERS
# The same two magnitudes read 2.5 LSB when the terms cancel and 3.5 or 4.5 LSB when they
# add, so a sum by magnitude would report every row at the worse figure.
@pytest.mark.parametrize("first, second, distance", [
    (3.3, -0.4, 2.5),
    (-3.3, 0.4, 3.5),
    (3.3, 0.4, 3.5),
    (-3.3, -0.4, 4.5),
    (3.1, -0.5, 2.5),
    (-3.1, 0.5, 3.5),
    (3.1, 0.5, 3.5),
    (-3.1, -0.5, 4.5),
])
def test_signed_sum_in_both_orders(first, second, distance):
    assert figures.offset_distance(first, second) == pytest.approx(distance)
    assert figures.offset_distance(second, first) == pytest.approx(distance)


def test_fast_sample_with_opposite_terms():
    # comparator Q -2.444 LSB and 250 kHz mixer Q +1.065 LSB sum to -1.379: code 126
    assert figures.offset_code(-2.444, 1.065) == 126
    assert figures.offset_distance(-2.444, 1.065) == pytest.approx(1.5)


# WORST PATH IN BOTH ORDERS
def test_i_worse():
    comparator = {"i": -3.2, "q": 1.0}
    mixer = {"i": -0.4, "q": -0.2}
    assert figures.worst_offset_distance(comparator, mixer) == pytest.approx(4.5)


def test_q_worse():
    comparator = {"i": 1.0, "q": -3.2}
    mixer = {"i": -0.2, "q": -0.4}
    assert figures.worst_offset_distance(comparator, mixer) == pytest.approx(4.5)


def test_both_paths_within_the_limit():
    comparator = {"i": 2.9, "q": -3.3}
    mixer = {"i": 0.3, "q": 0.1}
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
