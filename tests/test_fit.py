import cmath
import math

import pytest

from pecan_listen import fit


def test_amplitude_of_minus_10_dbm():
    # 0.1 mW into 50 ohm is 0.1 V peak at the load, so 0.2 V open-circuit
    assert fit.amplitude(-10.0) == pytest.approx(0.2, rel=1e-12)


# CONVERSION
GAIN_I = cmath.rect(7.8e-6, math.radians(-48.0))
GAIN_Q = cmath.rect(8.4e-6, math.radians(43.0))
QUIET = (-3.2e-7, -7.0e-8)
PHASE = 98.0


def pair_currents(levels):
    """Segment currents of the conversion deck for a known gain, compression and quiet current."""
    currents = [QUIET]
    turns = {1: 0, 3: 0, 5: 90, 7: 0, 9: 0, 11: 0, 13: 0}
    dbm = {1: -20.0, 3: -10.0, 5: -10.0, 7: -6.0, 9: -3.0, 11: 0.0, 13: 3.0}
    for first in sorted(turns):
        factor = levels[dbm[first]]
        for half in (0, 180):
            rotation = cmath.exp(1j * math.radians(PHASE + turns[first] + half))
            tone = [(gain * factor * fit.amplitude(dbm[first]) * rotation).real for gain in (GAIN_I, GAIN_Q)]
            currents.append((QUIET[0] + tone[0], QUIET[1] + tone[1]))
    result = {"if_current": 4.2e-6}
    for segment, (current_i, current_q) in enumerate(currents):
        result[f"current_i_{segment}"] = current_i
        result[f"current_q_{segment}"] = current_q
    return result


LEVELS = {-20.0: 1.0, -10.0: cmath.rect(0.96, -0.01), -6.0: cmath.rect(0.9, -0.02), -3.0: cmath.rect(0.81, -0.03),
          0.0: cmath.rect(0.68, -0.03), 3.0: cmath.rect(0.53, -0.03)}


def test_conversion_fit_returns_a_known_tone():
    fitted = fit.conversion_fit(pair_currents(LEVELS), 15, PHASE, 0.45)
    assert fitted["small_signal"][0] == pytest.approx(GAIN_I, rel=1e-9)
    assert fitted["small_signal"][1] == pytest.approx(GAIN_Q, rel=1e-9)
    assert fitted["quiet"] == QUIET
    table = dict((round(amplitude / 0.45, 6), factor) for amplitude, factor in fitted["compression"])
    for dbm, factor in LEVELS.items():
        assert table[round(fit.amplitude(dbm), 6)] == pytest.approx(factor, rel=1e-9)


def test_conversion_fit_stops_at_the_segments_run():
    fitted = fit.conversion_fit(pair_currents(LEVELS), 7, PHASE, 0.45)
    assert len(fitted["compression"]) == 2


def test_conversion_fit_without_its_segments_fails():
    currents = pair_currents(LEVELS)
    del currents["current_q_4"]
    with pytest.raises(fit.FitError):
        fit.conversion_fit(currents, 15, PHASE, 0.45)
    with pytest.raises(fit.FitError):
        fit.conversion_fit(pair_currents(LEVELS), 4, PHASE, 0.45)


def test_compression_of_parallel_paths_cannot_be_solved():
    with pytest.raises(fit.FitError):
        fit.compression_factor([GAIN_I, 2 * GAIN_I], 0.0, 0.2, (1e-6, 2e-6))


def test_leak_is_the_conductance_of_the_nodes():
    quiet = {"current_i_0": -3.2e-7, "current_q_0": -7.0e-8}
    # 30 mV of P over N draws 1.34 uS x 30 mV more out of the difference
    shifted = {"current_i_0": -3.2e-7 - 1.34e-6 * 0.03, "current_q_0": -7.0e-8 - 1.34e-6 * 0.03}
    assert fit.leak_conductance(quiet, shifted, 0.03) == pytest.approx([1.34e-6, 1.34e-6], rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.leak_conductance(quiet, {"current_i_0": 0.0}, 0.03)
    with pytest.raises(fit.FitError):
        fit.leak_conductance(quiet, shifted, 0.0)


# FOLDING NODE PER CODE
def codes_run(frequency_point=4):
    result = {}
    for code in range(fit.CODES):
        for point in range(10):
            fold = complex(1e-3, 2e-4) + code * complex(-4.7e-3, 4.5e-3)
            result[f"fold_re_{10 * code + point}"] = fold.real
            result[f"fold_im_{10 * code + point}"] = fold.imag
            result[f"gate_{10 * code + point}"] = 0.457 - 0.0002 * code
    return result


def test_fold_transfer_reads_its_frequency():
    fold, gate = fit.fold_transfer(codes_run(), 0.5e9)
    assert fold[0] == complex(1e-3, 2e-4)
    assert fold[31] - fold[0] == pytest.approx(31 * complex(-4.7e-3, 4.5e-3))
    assert gate[31] == pytest.approx(0.457 - 0.0062)
    with pytest.raises(fit.FitError):
        fit.fold_transfer(codes_run(), 0.55e9)
    broken = codes_run()
    del broken["gate_314"]
    with pytest.raises(fit.FitError):
        fit.fold_transfer(broken, 0.5e9)


def test_slices_follow_the_code_and_the_feedthrough_stays():
    conversion = pair_currents(LEVELS)
    values = fit.mode_parameters(codes_run(), conversion, 15, 0.5e9, PHASE, [1e-6, 1e-6])
    slices = values["slices"][0]
    assert slices[0] == 0
    assert slices[31] + values["feedthrough"][0] == pytest.approx(GAIN_I, rel=1e-9)
    assert slices[16] == pytest.approx(slices[31] * 16 / 31, rel=1e-9)


# NOISE
def white(level):
    return [level] * fit.NOISE_POINTS


def test_spectrum_is_log_log_between_points():
    rising = [1e-24 * 10 ** (point / 10) for point in range(fit.NOISE_POINTS)]  # PSD in proportion to f
    assert fit.spectrum_at(rising, 3.3e8) == pytest.approx(1e-24 * 3.3, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.spectrum_at(rising, 5e7)
    with pytest.raises(fit.FitError):
        fit.spectrum_at([0.0] * fit.NOISE_POINTS, 2e8)


def test_white_noise_passes_the_square_lo_unchanged():
    # The odd harmonics of a square wave carry 8/pi^2 x sum(1/n^2) of its power; at 0.1 GHz the
    # harmonics up to 9.9 GHz are taken, which leaves about 0.2 percent out.
    assert fit.chopped_psd(white(1e-24), 0.1e9) == pytest.approx(1e-24, rel=5e-3)
    # At 1 GHz only the first five odd harmonics fit under 10 GHz.
    expected = 8 / math.pi ** 2 * sum(1 / n ** 2 for n in (1, 3, 5, 7, 9)) * 1e-24
    assert fit.chopped_psd(white(1e-24), 1e9) == pytest.approx(expected, rel=1e-9)


def test_window_noise_of_white_current():
    spectra = {(path, code): white(1e-24) for path in "iq" for code in (0, 31)}
    side_cap = 26e-12
    vdd = 1.2
    variance = fit.window_noise_lsb2(spectra, 0.1e9, 1, side_cap, vdd)
    # S/2 over the whole window, on the side capacitance, in LSB
    psd = fit.chopped_psd(white(1e-24), 0.1e9)
    expected = psd / 2 * fit.window_time(1) / side_cap ** 2 / (vdd / 1024) ** 2
    assert variance["i"] == pytest.approx(expected, rel=1e-9)
    assert variance["q"] == pytest.approx(expected, rel=1e-9)


def test_noise_run_without_a_point_fails():
    noise = {f"noise_{path}_{index}": 1e-24 for path in "iq" for index in range(2 * fit.NOISE_POINTS)}
    del noise["noise_q_30"]
    with pytest.raises(fit.FitError):
        fit.noise_spectra(noise)


def test_garbled_results_fail():
    with pytest.raises(fit.FitError):
        fit.finite({"side_cap": float("nan")}, "array")
