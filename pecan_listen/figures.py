import math

LSB_PER_CODE = 1.0
FULL_CODE = 255


def tone_vector(reading, quiet):
    """I and Q of a reading less the no-input codes of the same instance."""
    return reading["code_i"] - quiet["code_i"], reading["code_q"] - quiet["code_q"]


def tone_lsb(reading, quiet):
    i, q = tone_vector(reading, quiet)
    return math.hypot(i, q)


def rejection_db(on_lo, off_lo, quiet):
    """On-LO over off-LO power in I^2 + Q^2; an off-LO reading of zero is capped at one LSB."""
    on_power = tone_lsb(on_lo, quiet) ** 2
    off_power = tone_lsb(off_lo, quiet) ** 2
    if on_power <= 0:
        raise ValueError("the on-LO reading equals the no-input reading")
    # Codes are integers, so an off-LO reading that rounds to the quiet codes is taken as 0.5 LSB
    # in each component, which is the most the rounding can hide.
    off_power = max(off_power, 0.5)
    return 10 * math.log10(on_power / off_power)


def ripple_lsb(rippled, quiet):
    """Worst code change of I and Q with ripple on the supply."""
    return max(abs(rippled["code_i"] - quiet["code_i"]), abs(rippled["code_q"] - quiet["code_q"]))


def flags(readings):
    """Readings with overflow or a code at either end of the range."""
    count = 0
    for reading in readings:
        ends = any(reading[name] in (0, FULL_CODE) for name in ("code_i", "code_q"))
        if reading["ovf"] > 0.5 or ends:
            count += 1
    return count


def mean_power_uw(energy_j, start_s, stop_s):
    """Power from the supply energy over whole reading cycles."""
    if stop_s <= start_s:
        raise ValueError("the averaging window is empty")
    return energy_j / (stop_s - start_s) * 1e6


def code_from_bits(bits, vddd):
    """An 8-bit code from bridge output voltages, MSB first; a level near mid-supply is an error."""
    if len(bits) != 8:
        raise ValueError("a code has eight bits")
    code = 0
    for level in bits:
        fraction = level / vddd
        if 0.2 < fraction < 0.8:
            raise ValueError(f"bit at {level:.3f} V is neither 0 nor 1")
        code = 2 * code + (1 if fraction >= 0.8 else 0)
    return code


def rejection_from_power(on_power, off_power):
    """Rejection from unquantised powers, such as top-plate voltages before the first decision."""
    if on_power <= 0 or off_power <= 0:
        raise ValueError("powers must be positive")
    return 10 * math.log10(on_power / off_power)


# OFFSET
# The SAR's transfer centre lies between codes 127 and 128, so a converter with no offset
# reads 127 or 128 and the figure is the distance of the returned code from 127.5.
MID_SCALE = 127.5


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value!r}")
    return float(value)


# SIGN CHAIN OF THE OFFSET
# comparator_lsb is the comparator's threshold in LSB: its output is high once TOPP - TOPN
# passes it (benches/comparator_offset.sp). mixer_lsb is the IF difference IFP - IFN that a
# mixer's imbalance leaves at the end of the window (pecan_listen.offset.mixer_lsb).
# 1. Before the first decision the top plates hold the IF drops with their sign turned,
#    TOPP - TOPN = (VDDA - IFP) - (VDDA - IFN) + (code - 127.5) LSB, as the prediction of
#    benches/cdac_settle.sp that its run matches within 0.03 LSB.
# 2. A high comparator output drops the bit on trial (rtl/sensor_ctrl.sv, SAR registers),
#    so the SAR keeps the largest code with -mixer + code - 127.5 <= comparator.
# 3. The code is therefore floor(127.5 + comparator + mixer): both terms enter with the sign
#    that their benches print, and a comparator and a mixer term of opposite signs cancel.


def offset_code(comparator_lsb, mixer_lsb):
    """Code returned with no input, from the comparator and mixer terms with their own signs."""
    total = _number(comparator_lsb, "comparator term") + _number(mixer_lsb, "mixer term")
    return min(FULL_CODE, max(0, math.floor(MID_SCALE + total)))


def code_distance(code):
    """Distance of a returned code from mid-scale, in LSB."""
    return abs(code - MID_SCALE)


def offset_distance(comparator_lsb, mixer_lsb):
    """Code distance from mid-scale of one path."""
    return code_distance(offset_code(comparator_lsb, mixer_lsb))


def worst_offset_distance(comparator_lsb, mixer_lsb):
    """Worst code distance of the I and Q paths; both paths must be given for both terms."""
    worst = 0.0
    for path in ("i", "q"):
        if path not in comparator_lsb or path not in mixer_lsb:
            raise ValueError(f"no {path} term in the offset inputs")
        worst = max(worst, offset_distance(comparator_lsb[path], mixer_lsb[path]))
    return worst


def _check_codes(*readings):
    for name in ("code_i", "code_q"):
        for source in readings:
            code = source.get(name)
            if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= FULL_CODE:
                raise ValueError(f"{name} is not a code: {code!r}")


def iq_ratio(reading, quiet):
    """Smaller over larger of |I| and |Q| of a tone vector; zero for a dead path."""
    _check_codes(reading, quiet)
    i, q = tone_vector(reading, quiet)
    larger = max(abs(i), abs(q))
    if larger == 0:
        raise ValueError("the reading equals the no-input reading")
    return min(abs(i), abs(q)) / larger


def iq_gain_ratio(reading, turned, quiet):
    """Smaller over larger of the I and Q path gains from two tones 90 degrees apart.

    Each path's gain is the length of its two readings, so a turn of the vector with
    the corner leaves it unchanged while a weak or dead path still shows.
    """
    _check_codes(reading, turned, quiet)
    i, q = tone_vector(reading, quiet)
    i_turned, q_turned = tone_vector(turned, quiet)
    gain_i = math.hypot(i, i_turned)
    gain_q = math.hypot(q, q_turned)
    larger = max(gain_i, gain_q)
    if larger == 0:
        raise ValueError("both readings equal the no-input reading")
    return min(gain_i, gain_q) / larger
