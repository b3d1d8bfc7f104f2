from pathlib import Path

import pytest

from pecan_listen import ngspice, offset


def test_ramp_deck_sets_the_common_mode():
    text = "title\nVCM cm 0 {ramp_common}\n.end\n"
    deck = offset.comparator_deck(text, "header.sp", "cells.sp", 0.9077)
    lines = deck.splitlines()
    assert lines[0] == "title"
    assert lines[1:4] == [".include header.sp", ".include cells.sp", ".param ramp_common=0.9077"]
    assert "VCM cm 0 {ramp_common}" in lines


def test_deck_without_common_mode_fails():
    with pytest.raises(ngspice.SimulationError):
        offset.comparator_deck("title\nVCM cm 0 0.95\n", "h", "c", 0.9)
    with pytest.raises(ngspice.SimulationError):
        offset.comparator_deck("", "h", "c", 0.9)


def test_committed_deck_has_the_common_mode():
    text = (Path(__file__).parents[1] / offset.COMPARATOR_DECK).read_text()
    assert "{ramp_common}" in offset.comparator_deck(text, "h", "c", 0.9)


def test_committed_deck_holds_both_comparators():
    text = (Path(__file__).parents[1] / offset.COMPARATOR_DECK).read_text()
    assert "XCMPI inpi inni clki outi vdda 0 comparator" in text
    assert "XCMPQ inpq innq clkq outq vdda 0 comparator" in text
    assert 'echo "result vos_i' in text and 'echo "result vos_q' in text
