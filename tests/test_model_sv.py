import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
TYPICAL = ROOT / "tests/cases/model_parameters_typical.txt"
SOURCES = ["model/sensor_core_model.sv", "rtl/sensor_ctrl.sv", "benches/model_readings_tb.sv"]
PERIOD = 31.25e-9

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    output = tmp_path_factory.mktemp("model") / "model_readings_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", "model", "-I", "benches",
                             "-o", str(output)] + SOURCES,
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout + result.stderr == ""
    return output


def run(compiled, parameters, readings, folder):
    listing = folder / "readings.txt"
    listing.write_text(readings)
    return subprocess.run(["vvp", "-n", str(compiled), f"+model_parameters={parameters}", f"+readings={listing}"],
                          cwd=folder, capture_output=True, text=True, timeout=60)


def readings_of(result):
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words and words[0] == "reading":
            found[words[1]] = {"code_i": int(words[2]), "code_q": int(words[3]),
                               "top_i": float(words[4]), "top_q": float(words[5]), "ovf": int(words[6])}
    assert f"readings = {len(found)}" in result.stdout
    return found


# CLOSED FORM
def load_parameters(path):
    values = {}
    levels = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#") or words[0] == "modes":
            continue
        if words[0] == "compression":
            levels.setdefault(int(words[1]), []).append((float(words[2]), complex(float(words[3]), float(words[4]))))
            continue
        pair = words[0] in ("feedthrough", "slice_gain")
        items = -2 if pair else -1
        key = (words[0],) + tuple(int(word) if word.isdigit() else word for word in words[1:items])
        values[key] = complex(float(words[-2]), float(words[-1])) if pair else float(words[-1])
    return values, levels


def hann_table():
    text = (ROOT / "rtl/sensor_ctrl.sv").read_text()
    table = {int(step): int(code) for step, code in re.findall(r"5'd(\d+):\s*hann_code = 5'd(\d+);", text)}
    assert sorted(table) == list(range(31))
    return [table.get(step, 0) for step in range(32)]


def compression(levels, amplitude):
    """Magnitude linear in dB against amplitude in dB between levels, phase linear, last step carried on."""
    if amplitude <= levels[0][0]:
        return levels[0][1]
    low = 0
    while low < len(levels) - 2 and amplitude > levels[low + 1][0]:
        low += 1
    (a0, f0), (a1, f1) = levels[low], levels[low + 1]
    position = math.log(amplitude / a0) / math.log(a1 / a0)
    magnitude = math.exp(math.log(abs(f0)) + position * (math.log(abs(f1)) - math.log(abs(f0))))
    phase = cmath.phase(f0) + position * (cmath.phase(f1) - cmath.phase(f0))
    return cmath.rect(magnitude, phase)


def expected_reading(parameters, mode, amplitude, phase):
    """Codes and first top plates of an on-LO reading, integrated step by step over the ideal window."""
    values, levels = parameters
    vdda, ctot, beta = values[("vdda",)], values[("ctot",)], values[("beta",)]
    lsb = vdda / 1024
    span = (2 if mode == 0 else 4) * PERIOD
    source = amplitude * cmath.exp(1j * math.radians(phase))
    result = {}
    for path in ("i", "q"):
        # The leak pulls the IF difference back with the rate g / ctot. On the LO the tone
        # term integrates like the quiet current, (1 - e^(-a T)) / a, which is T for no leak.
        rate = values[("leak", mode, path)] / ctot
        decay = math.exp(-rate * span)
        hold = -math.expm1(-rate * span) / rate if rate > 0 else span
        difference = 0.0
        for step, code in enumerate(hann_table()):
            gain = values[("feedthrough", mode, path)] + values[("slice_gain", mode, path, code)] * compression(
                levels[mode], values[("gate_gain", mode, code)] * amplitude)
            sign = -1.0 if step >= 16 else 1.0
            charge = ((gain * source).real + sign * values[("quiet", mode, path)]) * hold
            difference = difference * decay + charge / ctot
        # The SAR keeps the largest code whose DAC level does not trip the comparator.
        level = 127.5 + difference / lsb + values[("comparator_offset", path)] / (beta * lsb)
        result[f"level_{path}"] = level
        result[f"code_{path}"] = min(255, max(0, math.floor(level)))
        result[f"top_{path}"] = beta * (0.5 * lsb - difference)
    return result


def check_reading(reading, expected, parameters):
    # A top plate within an LSB of zero is held to a millionth of an LSB, not of itself.
    values, _ = parameters
    lsb = values[("beta",)] * values[("vdda",)] / 1024
    for path in ("i", "q"):
        assert reading[f"top_{path}"] == pytest.approx(expected[f"top_{path}"], rel=1e-6, abs=1e-6 * lsb)
        level = expected[f"level_{path}"]
        if abs(level - round(level)) < 1e-6:
            assert reading[f"code_{path}"] in (round(level) - 1, round(level))
        else:
            assert reading[f"code_{path}"] == expected[f"code_{path}"]


@pytest.mark.parametrize("offset_i, offset_q, mode", [(0.0, 0.0, 0), (0.0, 0.0, 1), (0.01, -0.004, 0)])
def test_on_lo_tone_reads_the_closed_form(compiled, tmp_path, offset_i, offset_q, mode):
    text = TYPICAL.read_text()
    text = re.sub(r"(?m)^comparator_offset i .*$", f"comparator_offset i {offset_i}", text)
    text = re.sub(r"(?m)^comparator_offset q .*$", f"comparator_offset q {offset_q}", text)
    parameters = tmp_path / "parameters.txt"
    parameters.write_text(text)

    reading = readings_of(run(compiled, parameters, f"tone {mode} 0.2 0 98\n", tmp_path))["tone"]
    expected = expected_reading(load_parameters(parameters), mode, 0.2, 98.0)
    check_reading(reading, expected, load_parameters(parameters))
    # A tone of some tens of LSB, not one at the rails
    assert 20 < abs(expected["level_i"] - 127.5) < 100


LEAKS = {0: 1.3e-6, 1: 0.7e-6}  # S, about the fitted values


@pytest.mark.parametrize("mode", [0, 1])
def test_leak_reads_the_closed_form(compiled, tmp_path, mode):
    text = TYPICAL.read_text()
    for leak_mode, leak in LEAKS.items():
        text = re.sub(rf"(?m)^leak {leak_mode} ([iq]) .*$", rf"leak {leak_mode} \1 {leak}", text)
    parameters = tmp_path / "parameters.txt"
    parameters.write_text(text)
    values = load_parameters(parameters)
    assert all(values[0][("leak", leak_mode, path)] == leak for leak_mode, leak in LEAKS.items() for path in "iq")

    found = readings_of(run(compiled, parameters, f"tone {mode} 0.2 0 98\nquiet {mode} 0 0 0\n", tmp_path))
    for name, amplitude in (("tone", 0.2), ("quiet", 0.0)):
        check_reading(found[name], expected_reading(values, mode, amplitude, 98.0), values)

    # The leak must move the tone by whole LSB, far beyond the tolerance above.
    sealed = ({**values[0], **{("leak", mode, path): 0.0 for path in "iq"}}, values[1])
    leaky = expected_reading(values, mode, 0.2, 98.0)
    assert abs(leaky["level_i"] - expected_reading(sealed, mode, 0.2, 98.0)["level_i"]) > 1


def test_no_input_reads_near_mid_scale(compiled, tmp_path):
    found = readings_of(run(compiled, TYPICAL, "fast 0 0 0 0\nslow 1 0 0 0\n", tmp_path))
    parameters = load_parameters(TYPICAL)
    for name, mode in (("fast", 0), ("slow", 1)):
        # The chop cancels the quiet current only without a leak, so the closed form sets the code.
        check_reading(found[name], expected_reading(parameters, mode, 0.0, 0.0), parameters)
        assert abs(found[name]["code_i"] - 127.5) < 2 and abs(found[name]["code_q"] - 127.5) < 2
        assert found[name]["ovf"] == 0


def swing(reading, parameters):
    values, _ = parameters
    lsb = values[("beta",)] * values[("vdda",)] / 1024
    return math.hypot(reading["top_i"] / lsb - 0.5, reading["top_q"] / lsb - 0.5)


def test_example_readings(compiled, tmp_path):
    listing = (ROOT / "tests/cases/model_readings_example.txt").read_text()
    found = readings_of(run(compiled, TYPICAL, listing, tmp_path))
    parameters = load_parameters(TYPICAL)
    on_lo = swing(found["on_lo"], parameters)
    # 2.5 f_w off the LO the window leaves about 30 dB in power.
    assert 20 * math.log10(on_lo / swing(found["off_lo"], parameters)) > 25
    # +5 dBm is 15 dB above the on-LO tone, and the slices compress well before that.
    assert swing(found["strong"], parameters) < 0.5 * 10 ** (15 / 20) * on_lo
    # The leak of each mode sets how far the slow swing departs from the fast one.
    ratio = swing(expected_reading(parameters, 1, 0.2, 98.0), parameters) / swing(
        expected_reading(parameters, 0, 0.2, 98.0), parameters)
    assert swing(found["slow_on_lo"], parameters) == pytest.approx(ratio * on_lo, rel=1e-3)


def test_saturation_sets_overflow(compiled, tmp_path):
    parameters = tmp_path / "parameters.txt"
    parameters.write_text(re.sub(r"(?m)^sat_threshold .*$", "sat_threshold 0.30", TYPICAL.read_text()))
    found = readings_of(run(compiled, parameters, "quiet 0 0 0 0\n", tmp_path))
    assert found["quiet"]["ovf"] == 1


def drop(pattern):
    return lambda text: re.sub(pattern, "", text, count=1, flags=re.M)


BAD_PARAMETERS = {
    "missing key": (drop(r"^beta .*\n"), "beta is missing"),
    "missing item": (drop(r"^slice_gain 1 q 17 .*\n"), "slice_gain 1 q 17 is missing"),
    "duplicate": (lambda text: text + "gate_gain 0 3 0.9\n", "gate_gain 0 3 given twice"),
    "unknown key": (lambda text: text + "gamma 1.0\n", "unknown key gamma"),
    "garbled number": (lambda text: text.replace("vdda 1.2\n", "vdda 1.2x\n"), "1.2x is not a number"),
    "extra item": (lambda text: re.sub(r"(?m)^(ctot \S+)$", r"\1 3", text), "ctot takes 1 items"),
    "bad index": (lambda text: text.replace("quiet 1 q", "quiet 2 q"), "mode 2 is not 0 or 1"),
    "no modes": (drop(r"^modes .*\n"), "modes is missing"),
    "descending levels": (lambda text: text + "compression 1 1e-3 1 0\n", "compression amplitudes must ascend"),
    "negative leak": (lambda text: re.sub(r"(?m)^leak 1 q .*$", "leak 1 q -2e-7", text), "must not be negative"),
}


@pytest.mark.parametrize("case", sorted(BAD_PARAMETERS))
def test_bad_parameter_file_stops_the_run(compiled, tmp_path, case):
    change, message = BAD_PARAMETERS[case]
    parameters = tmp_path / "parameters.txt"
    parameters.write_text(change(TYPICAL.read_text()))
    result = run(compiled, parameters, "quiet 0 0 0 0\n", tmp_path)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "readings =" not in result.stdout


def test_integration_in_a_mode_not_given_stops_the_run(compiled, tmp_path):
    text = re.sub(r"(?m)^modes .*$", "modes 0", TYPICAL.read_text())
    text = re.sub(r"(?m)^(if_current|leak|quiet|feedthrough|slice_gain|gate_gain|compression) 1 .*\n", "", text)
    parameters = tmp_path / "parameters.txt"
    parameters.write_text(text)
    assert "quiet" in readings_of(run(compiled, parameters, "quiet 0 0 0 0\n", tmp_path))
    result = run(compiled, parameters, "slow 1 0 0 0\n", tmp_path)
    assert result.returncode != 0
    assert "integration in mode 1" in result.stdout + result.stderr


def test_missing_parameter_file_stops_the_run(compiled, tmp_path):
    result = run(compiled, tmp_path / "absent.txt", "quiet 0 0 0 0\n", tmp_path)
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr


@pytest.mark.parametrize("readings", ["", "# comment only\n", "tone 0 0.2 0\n", "tone 2 0.2 0 98\n",
                                      "tone 0 0.2 0 98x\n"])
def test_bad_readings_list_stops_the_run(compiled, tmp_path, readings):
    result = run(compiled, TYPICAL, readings, tmp_path)
    assert result.returncode != 0
    assert "readings =" not in result.stdout
