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
