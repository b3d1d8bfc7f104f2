import pytest

from pecan_listen import offset

VDD = 1.2
LSB = VDD / 1024
SIDE_CAP = 25.6e-12
SIDE_CAPS = {"500k": SIDE_CAP, "250k": SIDE_CAP}


def charges_for(lsb_i, lsb_q, window):
    """Half-window charges that give the named offsets once scaled to the real window."""
    scale = (window / 2) / (16 * offset.DWELL)
    to_charge = SIDE_CAP * LSB / scale
    return {"charge_ip": lsb_i * to_charge, "charge_in": 0.0,
            "charge_qp": lsb_q * to_charge, "charge_qn": 0.0}


def halves(first_i, second_i, unchopped_i=0.0, slow_first_i=0.0, slow_second_i=0.0):
    return {
        "500k_first": charges_for(first_i, 0.0, 2e-6),
        "500k_second": charges_for(second_i, 0.0, 2e-6),
        "500k_second_unchopped": charges_for(unchopped_i, 0.0, 2e-6),
        "250k_first": charges_for(slow_first_i, 0.0, 4e-6),
        "250k_second": charges_for(slow_second_i, 0.0, 4e-6),
    }


def test_chopped_halves_cancel():
    result = offset.combine({"i": 0.0, "q": 0.0}, halves(2.5, -2.4, unchopped_i=2.5), VDD, SIDE_CAPS,
                            ("500k", "250k"))
    assert result["mixer_i_500k_lsb"] == pytest.approx(0.1)
    assert result["mixer_i_unchopped_lsb"] == pytest.approx(5.0)
    assert result["offset_analog_lsb"] == pytest.approx(0.1)
    assert result["offset_lsb"] == pytest.approx(0.5)


def test_comparator_adds_in_lsb():
    comparator_mv = {"i": 2 * LSB * 1e3, "q": 0.0}
    result = offset.combine(comparator_mv, halves(0.5, 0.0), VDD, SIDE_CAPS)
    assert result["comparator_i_lsb"] == pytest.approx(2.0)
    assert result["offset_analog_lsb"] == pytest.approx(2.5)
    assert result["offset_lsb"] == pytest.approx(2.5)


def test_offset_is_the_code_distance():
    # -3.2 LSB of comparator and -0.4 LSB of mixer read code 123, 4.5 LSB from mid-scale
    comparator_mv = {"i": 0.0, "q": -3.2 * LSB * 1e3}
    result = offset.combine(comparator_mv, {**halves(0.0, 0.0), "500k_first": charges_for(0.0, -0.4, 2e-6)},
                            VDD, SIDE_CAPS)
    assert result["offset_analog_lsb"] == pytest.approx(3.6)
    assert result["offset_lsb"] == pytest.approx(4.5)


def test_opposite_terms_cancel():
    # -3.2 LSB of comparator and +0.4 LSB of mixer read code 124, 3.5 LSB from mid-scale
    comparator_mv = {"i": 0.0, "q": -3.2 * LSB * 1e3}
    result = offset.combine(comparator_mv, {**halves(0.0, 0.0), "500k_first": charges_for(0.0, 0.4, 2e-6)},
                            VDD, SIDE_CAPS)
    assert result["offset_analog_lsb"] == pytest.approx(2.8)
    assert result["offset_lsb"] == pytest.approx(3.5)


def test_mixer_term_follows_the_side_capacitance():
    result = offset.combine({"i": 0.0, "q": 0.0}, halves(1.0, 0.0), VDD, {"500k": 2 * SIDE_CAP})
    assert result["mixer_i_500k_lsb"] == pytest.approx(0.5)


def test_worst_of_modes_both_orders():
    # The comparator's -1 LSB cancels a +0.5 LSB mixer term and adds to a -1.5 LSB one
    forward = offset.combine({"i": -1 * LSB * 1e3, "q": 0.0}, halves(0.5, 0.0, slow_first_i=-1.5), VDD,
                             SIDE_CAPS, ("500k", "250k"))
    backward = offset.combine({"i": -1 * LSB * 1e3, "q": 0.0}, halves(-1.5, 0.0, slow_first_i=0.5), VDD,
                              SIDE_CAPS, ("500k", "250k"))
    assert forward["offset_lsb"] == pytest.approx(2.5)
    assert backward["offset_lsb"] == pytest.approx(2.5)


def test_mixer_deck_holds_the_half_window():
    deck = offset.mixer_deck("/root", "header.sp", "cells.sp", "250k", 1, 1, 0.9695)
    assert "VINTH inth 0 {0.0*vdd}" in deck
    assert "VCHOP chop 0 {1*vdd}" in deck
    assert ".ic v(ifip)=0.9695" in deck
    assert "pulse(0 {vdd} 0 8e-11 8e-11 4.2e-10 1e-09)" in deck


def test_modes_from_environment(monkeypatch):
    monkeypatch.delenv("OFFSET_MODES", raising=False)
    assert offset.selected_modes() == ("500k",)
    monkeypatch.setenv("OFFSET_MODES", "500k,250k")
    assert offset.selected_modes() == ("500k", "250k")
    monkeypatch.setenv("OFFSET_MODES", "250k")
    with pytest.raises(offset.ngspice.SimulationError):
        offset.selected_modes()


def window_raw(current, end, first, second):
    return {"current_p": current, "current_n": current, "end_p": end, "end_n": end,
            "first_p": first, "first_n": first, "second_p": second, "second_n": second}


def test_window_conditions():
    conditions = offset.window_conditions(window_raw(4e-6, VDD - 0.32, 1.12, 0.96), VDD, 2e-6)
    assert conditions["drop"] == pytest.approx(0.32)
    assert conditions["side_cap"] == pytest.approx(25e-12)
    assert conditions["levels"] == pytest.approx((1.12, 0.96))


def test_window_without_integration_fails():
    with pytest.raises(offset.ngspice.SimulationError):
        offset.window_conditions(window_raw(-4e-6, VDD - 0.32, 1.12, 0.96), VDD, 2e-6)
    with pytest.raises(offset.ngspice.SimulationError):
        offset.window_conditions(window_raw(4e-6, VDD + 0.01, 1.2, 1.2), VDD, 2e-6)


def test_ramp_common_mode():
    assert offset.top_plate_common(0.31, 1.2) == pytest.approx(0.91)
    assert offset.top_plate_common(0.39, 1.32) == pytest.approx(1.05)
