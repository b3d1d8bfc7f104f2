import math

import pytest

from pecan_listen import model, sense

VDD = 1.2
BETA = 0.99
LSB = model.top_lsb(VDD, BETA)


def reading(code_i, code_q, top_i=0.0, top_q=0.0):
    return {"code_i": code_i, "code_q": code_q, "top_i": top_i, "top_q": top_q, "ovf": 0.0}


# REJECTION
def readings_with_off_lo(off_codes):
    """Quiet at 128/128, an on-LO tone of 40 LSB on each axis, off-LO codes by phase."""
    readings = {"quiet": reading(128, 128), "on_lo": reading(168, 88, -40 * LSB, 40 * LSB)}
    for phase, (code_i, code_q) in zip(model.OFF_LO_PHASES, off_codes):
        readings[f"off_lo_{phase:g}"] = reading(code_i, code_q, -(code_i - 128) * LSB, -(code_q - 128) * LSB)
    return readings


def test_rejection_is_the_worst_phase_in_either_order():
    small = [(129, 128)] * len(model.OFF_LO_PHASES)
    large = list(small)
    large[2] = (130, 129)
    for codes in (large, list(reversed(large))):
        codes_db, analog_db = model.rejection(readings_with_off_lo(codes))
        # 40^2 + 40^2 against 2^2 + 1^2
        assert codes_db == pytest.approx(10 * math.log10(3200 / 5), abs=1e-9)
        assert analog_db == pytest.approx(codes_db, abs=1e-9)


# COMPRESSION AND DYNAMIC RANGE
def sweep_readings(gains_db, compression_at):
    """Readings of a path-independent gain per sweep phase, compressed by compression_at(dbm) in dB."""
    quiet_top = 0.5 * LSB
    readings = {"quiet": reading(127, 127, quiet_top, quiet_top)}
    for phase, gain_db in zip(model.SWEEP_PHASES, gains_db):
        angle = math.radians(phase)
        scale = 10 ** (gain_db / 20)

        def tone(magnitude):
            # Top plates of an IF difference of magnitude LSB at this phase
            return reading(0, 0, quiet_top - magnitude * math.cos(angle) * LSB,
                           quiet_top - magnitude * math.sin(angle) * LSB)

        readings[f"linear_{phase:g}"] = tone(scale * math.sqrt(10 ** (model.LINEAR_DBM / 10)))
        for power in model.SWEEP_DBM:
            readings[f"sweep_{phase:g}_{power:g}"] = tone(
                scale * math.sqrt(10 ** (power / 10)) * 10 ** (compression_at(power) / 20))
    return readings


def third_order(point):
    """Compression in dB that doubles every 3 dB of input and reaches 1 dB at point."""
    return lambda power: -10 ** ((power - point) / 10)


def test_compression_point_of_a_known_curve():
    readings = sweep_readings([40.0] * 4, third_order(-5.0))
    point, magnitude = model.compression_point(readings, LSB)
    # Linear interpolation of the dB compression between 1 dB steps
    assert point == pytest.approx(-5.0, abs=0.05)
    assert magnitude == pytest.approx(10 ** (39.0 / 20) * math.sqrt(10 ** (-0.5)), rel=0.01)


def test_full_scale_sets_the_compression_point():
    # 46 dB at 30 or 60 degrees puts the larger component at full scale near -3 dBm.
    points = []
    for gains in ([40.0, 46.0, 40.0, 40.0], [40.0, 40.0, 46.0, 40.0]):
        point, _ = model.compression_point(sweep_readings(gains, third_order(3.0)), LSB)
        points.append(point)
    assert points[0] == pytest.approx(points[1], abs=1e-9)
    clipped = 20 * math.log10(model.FULL_SCALE / math.cos(math.radians(30))) - 46.0
    assert clipped < points[0] < clipped + 3.0


def test_compression_point_outside_the_sweep_fails():
    readings = sweep_readings([20.0] * 4, lambda power: 0.0)
    with pytest.raises(model.ModelError):
        model.compression_point(readings, LSB)


def test_dynamic_range_of_a_known_floor():
    readings = sweep_readings([40.0] * 4, third_order(-5.0))
    # No thermal noise: the floor is the quantization of both codes, 1/6 LSB^2.
    value, point, noise_dbm = model.dynamic_range(readings, LSB, {"i": 0.0, "q": 0.0})
    assert noise_dbm == pytest.approx(10 * math.log10(1 / 6) - 40.0, abs=1e-6)
    assert value == pytest.approx(point - noise_dbm, abs=1e-9)


# MODEL OUTPUT
def test_reading_lines_are_parsed_and_checked():
    text = "\n".join(["sensor_core_model: parameters.txt",
                      "reading quiet 127 128 5.8e-04 5.8e-04 0",
                      "reading on_lo 161 84 -3.8e-02 5.0e-02 1",
                      "readings = 2"])
    found = model.parse_readings(text, ["quiet", "on_lo"])
    assert found["on_lo"]["code_i"] == 161 and found["on_lo"]["ovf"] == 1.0
    with pytest.raises(model.ModelError):
        model.parse_readings(text, ["quiet", "off_lo_0"])
    for bad in ("reading quiet 127 12x 5.8e-04 5.8e-04 0", "reading quiet 127 128 5.8e-04 0",
                "reading quiet 300 128 5.8e-04 5.8e-04 0", "reading quiet 127 128 nan 5.8e-04 0"):
        with pytest.raises(model.ModelError):
            model.parse_readings(bad, ["quiet"])
    with pytest.raises(model.ModelError):
        model.parse_readings(text + "\nreading quiet 127 128 0 0 0", ["quiet"])


# AGREEMENT
def transistor(code_i, code_q, top_i, top_q):
    return {"code_i": code_i, "code_q": code_q, "top_i": top_i, "top_q": top_q}


def test_agreement_of_a_known_ratio():
    values = {"quiet": transistor(127, 127, 1e-4, 2e-4), "on_lo": transistor(159, 88, -0.0366, 0.0458)}
    scale = 10 ** (0.3 / 20)
    model_readings = {"quiet": reading(128, 127, 5e-4, 5e-4),
                      "on_lo": reading(161, 84, 5e-4 + scale * (-0.0366 - 1e-4), 5e-4 + scale * (0.0458 - 2e-4))}
    top_db, code_db = sense.agreement(model_readings, values)
    assert top_db == pytest.approx(0.3, abs=1e-9)
    assert code_db == pytest.approx(10 * math.log10((33 ** 2 + 43 ** 2) / (32 ** 2 + 39 ** 2)), abs=1e-9)


def test_agreement_without_a_tone_fails():
    values = {"quiet": transistor(127, 127, 0.0, 0.0), "on_lo": transistor(127, 127, 0.0, 0.0)}
    model_readings = {"quiet": reading(127, 127), "on_lo": reading(160, 90, 0.03, 0.04)}
    with pytest.raises(ValueError):
        sense.agreement(model_readings, values)
