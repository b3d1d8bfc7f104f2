import math
import re

import pytest

from pecan_listen import figures


def reading(code_i, code_q, ovf=0.0):
    return {"code_i": code_i, "code_q": code_q, "ovf": ovf}


QUIET = reading(127, 129)


def test_tone_subtracts_quiet_codes():
    # 3-4-5 triangle around the no-input codes
    assert figures.tone_lsb(reading(127 + 30, 129 - 40), QUIET) == pytest.approx(50.0)


def test_tone_catches_factor_of_two_and_sign():
    tone = figures.tone_lsb(reading(127 + 60, 129), QUIET)
    assert tone == pytest.approx(60.0)
    assert tone != pytest.approx(120.0)
    # a sign error in the subtraction would read 127 + 60 + 127
    assert figures.tone_lsb(reading(127 - 60, 129), QUIET) == pytest.approx(60.0)


def test_rejection_known_ratio():
    on = reading(127 + 90, 129)
    off = reading(127 + 3, 129 - 1)
    expected = 10 * math.log10(90 ** 2 / (3 ** 2 + 1 ** 2))
    assert figures.rejection_db(on, off, QUIET) == pytest.approx(expected)


def test_rejection_both_orders():
    on = reading(127 + 93, 129)
    off = reading(127 + 2, 129 + 2)
    forward = figures.rejection_db(on, off, QUIET)
    backward = figures.rejection_db(off, on, QUIET)
    assert forward == pytest.approx(10 * math.log10(93 ** 2 / 8))
    assert backward == pytest.approx(-forward)


def test_rejection_codes_at_bin_edges():
    on = reading(127 + 93, 129)
    # off reading equal to the quiet codes: rounding can hide 0.5 LSB in each component
    assert figures.rejection_db(on, QUIET, QUIET) == pytest.approx(10 * math.log10(93 ** 2 / 0.5))
    # one code away in one component is a real reading, not the floor
    assert figures.rejection_db(on, reading(128, 129), QUIET) == pytest.approx(10 * math.log10(93 ** 2))


def test_rejection_without_tone_fails():
    with pytest.raises(ValueError):
        figures.rejection_db(QUIET, QUIET, QUIET)


def test_ripple_worst_of_i_and_q_both_orders():
    assert figures.ripple_lsb(reading(127 + 1, 129 - 3), QUIET) == 3
    assert figures.ripple_lsb(reading(127 - 3, 129 + 1), QUIET) == 3
    assert figures.ripple_lsb(reading(127, 129 + 2), QUIET) == 2


def test_flags_count_overflow_and_end_codes():
    readings = [QUIET, reading(255, 128), reading(128, 0), reading(128, 128, ovf=1.0)]
    assert figures.flags(readings) == 3
    assert figures.flags([QUIET]) == 0


def test_power_over_whole_cycle():
    # 300 uW for one 79-clock cycle
    period = 79 * 31.25e-9
    assert figures.mean_power_uw(300e-6 * period, 0.0, period) == pytest.approx(300.0)
    with pytest.raises(ValueError):
        figures.mean_power_uw(1e-9, 1e-6, 1e-6)


def test_code_from_bits():
    high, low = 1.2, 0.0
    assert figures.code_from_bits([high, low, low, low, low, low, low, low], 1.2) == 128
    assert figures.code_from_bits([low, high, low, high, high, low, high, low], 1.2) == 90
    with pytest.raises(ValueError):
        figures.code_from_bits([0.6] + [low] * 7, 1.2)
    with pytest.raises(ValueError):
        figures.code_from_bits([low] * 7, 1.2)


def test_rejection_from_power():
    assert figures.rejection_from_power(1000.0, 1.0) == pytest.approx(30.0)
    with pytest.raises(ValueError):
        figures.rejection_from_power(1.0, 0.0)


def test_sense_report_figures():
    from pecan_listen import sense
    quiet = {"code_i": 127, "code_q": 128, "ovf": 0.0, "energy": 0.0, "valid_time": 2.6e-6,
             "top_i": 0.0006, "top_q": 0.0006}
    on_lo = dict(quiet, code_i=127 + 48, code_q=128 - 36, energy=300e-6 * 79 * 31.25e-9,
                 top_i=0.0006 + 0.056, top_q=0.0006 - 0.042)
    off_lo = dict(quiet, code_i=128, code_q=129, top_i=0.0006 + 0.0015, top_q=0.0006 - 0.001)
    ripple = dict(quiet, code_i=126, code_q=128)
    turned = dict(quiet, code_i=127 + 36, code_q=128 + 48)
    # The model reads the same quiet codes and a vector 0.2 dB longer on the top plates.
    longer = 10 ** (0.2 / 20)
    model_readings = {"quiet": dict(quiet), "on_lo": dict(on_lo, top_i=0.0006 + 0.056 * longer,
                                                        top_q=0.0006 - 0.042 * longer)}
    lines = sense.report({"quiet": quiet, "on_lo": on_lo, "on_lo_turned": turned, "off_lo": off_lo,
                          "ripple": ripple}, {"lo_buffer_500mhz": 60.0, "lo_buffer_1ghz": 120.0}, model_readings)
    figures_by_name = dict(line.split(" = ") for line in lines)
    assert float(figures_by_name["tone_lsb"]) == pytest.approx(60.0)
    assert float(figures_by_name["reject_db"]) == pytest.approx(10 * math.log10(3600 / 2), abs=0.01)
    assert float(figures_by_name["ripple_lsb"]) == 1
    assert float(figures_by_name["power_uw"]) == pytest.approx(300.0, abs=0.1)
    # 60 uW more in the buffers while INT is high, 64.5 of 79 clocks
    assert float(figures_by_name["power_1ghz_uw"]) == pytest.approx(300.0 + 60.0 * 64.5 / 79, abs=0.1)
    assert int(figures_by_name["flags"]) == 0
    assert int(figures_by_name["code_i_on_lo"]) == 175
    assert float(figures_by_name["iq_ratio"]) == pytest.approx(0.75)
    assert float(figures_by_name["iq_gain_ratio"]) == pytest.approx(1.0)
    assert int(figures_by_name["code_q_on_lo_turned"]) == 176
    assert float(figures_by_name["agree_db"]) == pytest.approx(0.2, abs=1e-3)
    assert float(figures_by_name["agree_code_db"]) == pytest.approx(0.0, abs=1e-9)


def test_iq_ratio_known_answer():
    # (60, -45) from the quiet codes
    assert figures.iq_ratio(reading(127 + 60, 129 - 45), QUIET) == pytest.approx(0.75)


def test_iq_ratio_both_orders():
    assert figures.iq_ratio(reading(127 - 45, 129 + 60), QUIET) == pytest.approx(0.75)
    assert figures.iq_ratio(reading(127 + 45, 129 + 60), QUIET) == pytest.approx(0.75)


def test_iq_ratio_dead_path_is_zero():
    assert figures.iq_ratio(reading(127 + 70, 129), QUIET) == 0.0
    assert figures.iq_ratio(reading(127, 129 - 70), QUIET) == 0.0


def test_iq_ratio_missing_input_fails():
    with pytest.raises(ValueError):
        figures.iq_ratio({"code_i": 190}, QUIET)
    with pytest.raises(ValueError):
        figures.iq_ratio(reading(190, 180), {})
    with pytest.raises(ValueError):
        figures.iq_ratio(QUIET, QUIET)


# I gain 50 and Q gain 25 at vector angles whose sine and cosine are 0.8 and 0.6
def test_iq_gain_ratio_known_answer():
    on_lo = reading(127 + 30, 129 + 20)
    turned = reading(127 - 40, 129 + 15)
    assert figures.iq_gain_ratio(on_lo, turned, QUIET) == pytest.approx(0.5)


def test_iq_gain_ratio_ignores_the_turn():
    # the same paths with the vector on the I axis, where iq_ratio reads zero
    on_lo = reading(127 + 50, 129)
    turned = reading(127, 129 + 25)
    assert figures.iq_ratio(on_lo, QUIET) == 0.0
    assert figures.iq_gain_ratio(on_lo, turned, QUIET) == pytest.approx(0.5)


def test_iq_gain_ratio_both_orders():
    on_lo = reading(127 + 20, 129 + 30)
    turned = reading(127 + 15, 129 - 40)
    assert figures.iq_gain_ratio(on_lo, turned, QUIET) == pytest.approx(0.5)
    assert figures.iq_gain_ratio(turned, on_lo, QUIET) == pytest.approx(0.5)


def test_iq_gain_ratio_dead_path_is_zero():
    assert figures.iq_gain_ratio(reading(127 + 30, 129), reading(127 - 40, 129), QUIET) == 0.0
    assert figures.iq_gain_ratio(reading(127, 129 + 20), reading(127, 129 + 15), QUIET) == 0.0


def test_iq_gain_ratio_missing_or_garbled_input_fails():
    with pytest.raises(ValueError):
        figures.iq_gain_ratio(reading(160, 150), {"code_i": 130}, QUIET)
    with pytest.raises(ValueError):
        figures.iq_gain_ratio(QUIET, QUIET, QUIET)
    for code in ("190", 190.5, None, -1, 256, True):
        with pytest.raises(ValueError):
            figures.iq_gain_ratio(reading(160, 150), reading(code, 150), QUIET)


def test_iq_ratio_garbled_input_fails():
    for code in ("190", 190.5, float("nan"), None, -1, 256, True):
        with pytest.raises(ValueError):
            figures.iq_ratio(reading(code, 180), QUIET)


def test_sense_run_deck_sets_the_reading_parameters():
    from pathlib import Path
    from pecan_listen import sense
    reading_deck = (Path(__file__).parent.parent / "benches/sense_reading.sp").read_text()
    off_lo = sense.parameters(sense.LO_FREQUENCY + 2.5 * sense.WINDOW_FREQUENCY, False)
    for name in off_lo:
        # used by the reading deck and left to the run deck
        assert re.search(rf"[{{*(/ ]{name}\b", reading_deck)
        assert f".param {name}=" not in reading_deck
    text = sense.deck("/root", "/run/header.spice", "/run/cells.spice", "off_lo", off_lo)
    lines = text.splitlines()
    assert lines[0] == "sensor reading off_lo"
    assert ".param tone=1" in lines and ".param tone_frequency=501250000" in lines
    order = [lines.index(f".include {path}") for path in
             ("/run/header.spice", "/run/cells.spice", "/root/cells/sensor_core.sp", "/root/benches/sense_reading.sp")]
    assert order == sorted(order)
    assert lines.index(".param fw_sel=0") < order[-1]
    turned = sense.parameters(sense.LO_FREQUENCY, False, 90.0)
    assert float(turned["tone_phase"]) == pytest.approx(sense.TONE_PHASE + 90.0)
    assert sense.READINGS["on_lo_turned"] == (sense.LO_FREQUENCY, False, 90.0)
    quiet = sense.parameters(None, False)
    assert quiet["tone"] == 0 and float(quiet["ripple_vpp"]) == 0.0
    assert float(sense.parameters(None, True)["ripple_vpp"]) == pytest.approx(0.02)
