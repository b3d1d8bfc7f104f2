import cmath
import math

HANN = [0, 1, 2, 4, 6, 8, 11, 14, 17, 20, 23, 25, 27, 29, 30, 31,
        31, 30, 29, 27, 25, 23, 20, 17, 14, 11, 8, 6, 4, 2, 1, 0]
CODES = 32
CLOCK_PERIOD = 31.25e-9
WINDOW_CLOCKS = 64
MODES = {0: "500k", 1: "250k"}

# LO FREQUENCIES OF THE BLOCK RUNS
# The AC and noise decks sweep these ten points in this order.
BAND = [0.1e9 * point for point in range(1, 11)]
NOISE_POINTS = 21  # 1e8 to 1e10 Hz, ten a decade

# TONES OF THE CONVERSION DECK
# Segment 0 has no tone. Each later pair holds one level at a phase and half a turn on, so
# half the difference of a pair is the tone's own response.
PAIRS = {(-20.0, 0): 1, (-10.0, 0): 3, (-10.0, 90): 5, (-6.0, 0): 7, (-3.0, 0): 9, (0.0, 0): 11, (3.0, 0): 13}
REFERENCE_DBM = -20.0
READING_DBM = -10.0


class FitError(ValueError):
    pass


def amplitude(dbm):
    """Open-circuit amplitude of a source that gives dbm into 50 ohm."""
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def window_time(mode):
    return WINDOW_CLOCKS * CLOCK_PERIOD * (2 if mode == 1 else 1)


def step_time(mode):
    return window_time(mode) / len(HANN)


def band_index(frequency):
    for index, point in enumerate(BAND):
        if abs(point - frequency) < 1e3:
            return index
    raise FitError(f"{frequency:g} Hz is not a point of the block runs")


def finite(values, name):
    for key, value in values.items():
        if not math.isfinite(value):
            raise FitError(f"{name}: {key} is {value}")


# FOLDING NODE PER CODE
def fold_transfer(codes, frequency):
    """Complex FP-FN per source volt and gate amplitude per source volt at every code."""
    point = band_index(frequency)
    fold, gate = [], []
    for code in range(CODES):
        index = 10 * code + point
        try:
            fold.append(complex(codes[f"fold_re_{index}"], codes[f"fold_im_{index}"]))
            gate.append(codes[f"gate_{index}"])
        except KeyError as missing:
            raise FitError(f"codes run has no {missing.args[0]}") from None
    if abs(fold[31] - fold[0]) == 0 or min(gate) <= 0:
        raise FitError("codes run shows no transfer at full code")
    return fold, gate


# CONVERSION AND COMPRESSION
def segment_currents(conversion, segments):
    currents = []
    for segment in range(segments):
        try:
            currents.append((conversion[f"current_i_{segment}"], conversion[f"current_q_{segment}"]))
        except KeyError as missing:
            raise FitError(f"conversion run has no {missing.args[0]}") from None
    return currents


def compression_factor(reading_gains, phase, level_amplitude, currents):
    """Complex R with Re{G_x R A e^{j phase}} equal to both paths' currents at this level."""
    rotation = level_amplitude * cmath.exp(1j * phase)
    (p_i, q_i), (p_q, q_q) = [((gain * rotation).real, (gain * rotation).imag) for gain in reading_gains]
    determinant = -p_i * q_q + q_i * p_q
    if abs(determinant) < 1e-30:
        raise FitError("the I and Q paths are parallel, so the compression cannot be solved")
    current_i, current_q = currents
    real = (-current_i * q_q + q_i * current_q) / determinant
    imaginary = (p_i * current_q - p_q * current_i) / determinant
    return complex(real, imaginary)


def tone_response(currents, level, turn):
    """Half the difference of a pair of segments, per path (A)."""
    first = PAIRS[(level, turn)]
    if first + 1 >= len(currents):
        raise FitError(f"the conversion run has no segments for {level:g} dBm at {turn} degrees")
    return tuple((currents[first][path] - currents[first + 1][path]) / 2 for path in range(2))


def conversion_fit(conversion, segments, phase_degrees, gate_full):
    """Full-code gains at -10 dBm, the compression table and the quiet and IF currents."""
    currents = segment_currents(conversion, segments)
    phase = math.radians(phase_degrees)
    reading = amplitude(READING_DBM)
    on, turned = tone_response(currents, READING_DBM, 0), tone_response(currents, READING_DBM, 90)
    gains = [complex(on[path], -turned[path]) / (reading * cmath.exp(1j * phase)) for path in range(2)]
    if min(abs(gain) for gain in gains) == 0:
        raise FitError("a path shows no conversion")

    factors = {}
    for level, turn in PAIRS:
        if turn or PAIRS[(level, turn)] + 1 >= segments:
            continue
        factors[level] = compression_factor(gains, phase, amplitude(level), tone_response(currents, level, 0))
    if REFERENCE_DBM not in factors:
        raise FitError("the conversion run has no small-signal pair")
    reference = factors[REFERENCE_DBM]
    table = [(gate_full * amplitude(level), factor / reference) for level, factor in sorted(factors.items())]
    return {
        "gains": gains,
        "small_signal": [gain * reference for gain in gains],
        "compression": table,
        "quiet": currents[0],
        "if_current": conversion["if_current"],
    }


def leak_conductance(conversion, leak_run, difference):
    """Differential conductance of each path's IF nodes (S), from the quiet currents at two IF differences."""
    if difference == 0:
        raise FitError("the leak run needs an IF difference")
    leaks = []
    for path in "iq":
        try:
            change = leak_run[f"current_{path}_0"] - conversion[f"current_{path}_0"]
        except KeyError as missing:
            raise FitError(f"no quiet segment {missing.args[0]}") from None
        leaks.append(-change / difference)
    return leaks


def mode_parameters(codes, conversion, segments, frequency, phase_degrees, leak):
    fold, gate = fold_transfer(codes, frequency)
    fitted = conversion_fit(conversion, segments, phase_degrees, gate[31])
    if fitted["if_current"] <= 0:
        raise FitError("the IF nodes sink no current")
    feedthrough, slices = [], []
    for path in range(2):
        mixer = fitted["small_signal"][path] / fold[31]
        feedthrough.append(mixer * fold[0])
        slices.append([mixer * (fold[code] - fold[0]) for code in range(CODES)])
    return {
        "if_current": fitted["if_current"],
        "leak": leak,
        "quiet": fitted["quiet"],
        "feedthrough": feedthrough,
        "slices": slices,
        "gate": gate,
        "compression": fitted["compression"],
    }


# THERMAL NOISE
def spectrum_at(spectrum, frequency):
    """PSD of a ten-a-decade table from 1e8 Hz, log-log between its points."""
    position = 10 * math.log10(frequency / 1e8)
    if position < 0 or position > NOISE_POINTS - 1 + 1e-9:
        raise FitError(f"{frequency:g} Hz lies outside the noise run")
    low = min(int(position), NOISE_POINTS - 2)
    fraction = position - low
    if spectrum[low] <= 0 or spectrum[low + 1] <= 0:
        raise FitError("the noise run has a PSD that is not positive")
    return math.exp(math.log(spectrum[low]) * (1 - fraction) + math.log(spectrum[low + 1]) * fraction)


def chopped_psd(spectrum, lo_frequency):
    """IF current PSD at DC behind the square LO, (8/pi^2) sum over odd n of S(n f_LO)/n^2."""
    total = 0.0
    harmonic = 1
    while harmonic * lo_frequency <= 1e10 * (1 + 1e-9):
        total += spectrum_at(spectrum, harmonic * lo_frequency) / harmonic ** 2
        harmonic += 2
    return 8 / math.pi ** 2 * total


def noise_spectra(noise):
    spectra = {}
    for path in ("i", "q"):
        for code, offset in ((0, 0), (31, NOISE_POINTS)):
            try:
                spectra[(path, code)] = [noise[f"noise_{path}_{point + offset}"] for point in range(NOISE_POINTS)]
            except KeyError as missing:
                raise FitError(f"noise run has no {missing.args[0]}") from None
    return spectra


def window_noise_lsb2(spectra, lo_frequency, mode, side_cap, vdd):
    """Variance of each path's integrated IF difference over one window, in LSB^2.

    A one-sided PSD S integrated for a time t gives a variance S t / 2. The PSD at code c is
    taken linear in c between the runs at codes 0 and 31.
    """
    lsb = vdd / 1024
    variances = {}
    for path in ("i", "q"):
        empty = chopped_psd(spectra[(path, 0)], lo_frequency)
        full = chopped_psd(spectra[(path, 31)], lo_frequency)
        charge = sum((empty + (full - empty) * code / 31) / 2 * step_time(mode) for code in HANN)
        variances[path] = charge / side_cap ** 2 / lsb ** 2
    return variances


# PARAMETER FILE OF THE MODEL
def parameter_text(frequency, vdd, array, detector, comparator_v, modes):
    """The model's parameter file for one LO frequency and the modes given."""
    lines = [
        "# SUPPLY AND ARRAYS",
        f"lo_frequency {frequency:.6e}",
        f"vdda {vdd:.6g}",
        f"ctot {array['side_cap']:.6e}",
        f"beta {array['top_transfer']:.6f}",
        "modes " + " ".join(str(mode) for mode in sorted(modes)),
        "",
        "# COMPARATORS AND DETECTOR",
        f"comparator_offset i {comparator_v[0]:.6e}",
        f"comparator_offset q {comparator_v[1]:.6e}",
        "comparator_delay 3e-9",
        f"sat_threshold {detector['sat_threshold']:.6f}",
    ]
    for mode, values in sorted(modes.items()):
        lines += ["", f"# MODE {mode}, {MODES[mode]}",
                  f"if_current {mode} {values['if_current']:.6e}"]
        for path, name in enumerate("iq"):
            lines.append(f"leak {mode} {name} {values['leak'][path]:.6e}")
            lines.append(f"quiet {mode} {name} {values['quiet'][path]:.6e}")
            feed = values["feedthrough"][path]
            lines.append(f"feedthrough {mode} {name} {feed.real:.6e} {feed.imag:.6e}")
        for path, name in enumerate("iq"):
            for code in range(CODES):
                gain = values["slices"][path][code] if code else 0j
                lines.append(f"slice_gain {mode} {name} {code} {gain.real:.6e} {gain.imag:.6e}")
        for code in range(CODES):
            lines.append(f"gate_gain {mode} {code} {values['gate'][code]:.6f}")
        for gate_amplitude, factor in values["compression"]:
            lines.append(f"compression {mode} {gate_amplitude:.6e} {factor.real:.6f} {factor.imag:.6f}")
    return "\n".join(lines) + "\n"
