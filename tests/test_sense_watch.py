from pathlib import Path

import pytest

from pecan_listen import ngspice, sense

CASES = Path(__file__).parent / "cases"
OFF_LO = sense.parameters(sense.LO_FREQUENCY + 2.5 * sense.WINDOW_FREQUENCY, False)


def case(name):
    return (CASES / name).read_bytes().decode()


class Process:
    def __init__(self, code=None):
        self.code = code
        self.terminated = False

    def poll(self):
        return self.code

    def wait(self, timeout=None):
        return self.code

    def terminate(self):
        self.terminated = True
        self.code = -15

    def kill(self):
        self.code = -9


def reading(tmp_path, name, log_case, code=None, asked=OFF_LO):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "reading.log").write_bytes((CASES / log_case).read_bytes())
    return sense.Reading(name, folder, asked, Process(code), open(folder / "other.log", "w"))


# PARAMETER ECHO
def test_good_echo_passes():
    echoed = sense.check_parameters(case("sense_echo_good.log"), OFF_LO)
    assert echoed["tone_frequency"] == pytest.approx(501.25e6)
    assert echoed["tone_dbm"] == -10.0
    assert echoed["stop_time"] == pytest.approx(2.62e-6)


def test_changed_parameter_fails():
    with pytest.raises(ngspice.SimulationError, match="tone_dbm was asked as -10 and ngspice took -1$"):
        sense.check_parameters(case("sense_echo_changed.log"), OFF_LO)


def test_missing_echo_fails():
    text = case("sense_echo_missing.log")
    assert sense.echoed_parameters(text) is None
    with pytest.raises(ngspice.SimulationError, match="no parameter echo"):
        sense.check_parameters(text, OFF_LO)


def test_echo_waits_for_its_end_marker():
    text = case("sense_echo_good.log")
    assert sense.echoed_parameters(text[:text.index("fw_sel =")]) is None
    assert sense.echoed_parameters("") is None


def test_echo_without_one_parameter_fails():
    text = case("sense_echo_good.log").replace("fw_sel = 0.0000000000e+00\n", "")
    with pytest.raises(ngspice.SimulationError, match="fw_sel is not echoed"):
        sense.check_parameters(text, OFF_LO)
    text = case("sense_echo_good.log").replace("stop_time = 2.6200000000e-06\n", "")
    with pytest.raises(ngspice.SimulationError, match="stop_time"):
        sense.check_parameters(text, OFF_LO)


def test_garbled_echo_fails():
    good = case("sense_echo_good.log")
    for line in ("tone_phase = 9.8O00000000e+01", "tone_phase = nan", "tone_phase 98",
                 "Error: no such vector tone_phase"):
        text = good.replace("tone_phase = 9.8000000000e+01", line)
        with pytest.raises(ngspice.SimulationError):
            sense.check_parameters(text, OFF_LO)
    with pytest.raises(ngspice.SimulationError, match="twice"):
        sense.check_parameters(good.replace("fw_sel =", "tone =", 1), OFF_LO)


def test_tolerance_and_sign():
    good = case("sense_echo_good.log")
    for line in ("tone_dbm = 1.000000000e+01", "tone_dbm = -1.001000000e+01", "tone_dbm = -2.000000000e+01",
                 "tone_dbm = -5.000000000e+00"):
        with pytest.raises(ngspice.SimulationError, match="tone_dbm"):
            sense.check_parameters(good.replace("tone_dbm = -1.000000000e+01", line), OFF_LO)
    close = good.replace("tone_dbm = -1.000000000e+01", "tone_dbm = -1.000000001e+01")
    assert sense.check_parameters(close, OFF_LO)["tone_dbm"] == pytest.approx(-10.0)


def test_zero_must_be_exact():
    good = case("sense_echo_good.log")
    text = good.replace("ripple_vpp = 0.0000000000e+00", "ripple_vpp = 2.0000000000e-02")
    with pytest.raises(ngspice.SimulationError, match="ripple_vpp"):
        sense.check_parameters(text, OFF_LO)
    with pytest.raises(ngspice.SimulationError, match="ripple_vpp"):
        sense.check_parameters(good, dict(OFF_LO, ripple_vpp="0.02"))


def test_asked_value_that_is_no_number_fails():
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        sense.check_parameters(case("sense_echo_good.log"), dict(OFF_LO, tone_frequency="501.25MHz"))


# LOG READING
def test_simulated_time_reads_the_last_complete_value(tmp_path):
    log = tmp_path / "reading.log"
    log.write_bytes((CASES / "sense_echo_good.log").read_bytes())
    assert ngspice.simulated_time(log) == pytest.approx(8.32e-9)
    log.write_bytes(log.read_bytes() + b" Reference value :  9.1")
    assert ngspice.simulated_time(log) == pytest.approx(8.32e-9)
    log.write_bytes((CASES / "sense_echo_good.log").read_bytes().split(b" Reference")[0])
    assert ngspice.simulated_time(log) is None


def test_simulated_time_reads_a_long_log_from_its_tail(tmp_path):
    log = tmp_path / "reading.log"
    steps = b"".join(b" Reference value :  %.5e\r" % (step * 1e-10) for step in range(20000))
    log.write_bytes(b"Circuit: sensor reading quiet\n" + steps)
    assert ngspice.simulated_time(log) == pytest.approx(19999e-10)


def test_first_error_line():
    text = "Note: gmin stepping\nWarning: one\nError: first\nerror: second\n"
    assert ngspice.first_error(text) == "Error: first"
    assert ngspice.first_error("a\r doAnalyses: TRAN:  Timestep too small\rError: later\n") == \
        "doAnalyses: TRAN:  Timestep too small"
    assert ngspice.first_error(case("sense_echo_good.log")) is None


def test_failed_run_quotes_its_first_error(tmp_path):
    log_path = tmp_path / "reading.log"
    log_path.write_text("Circuit: x\nWarning: fine\nError: Could not find include file a.sp\nError: later\n")
    with pytest.raises(ngspice.SimulationError) as failure:
        ngspice.finish(Process(1), open(tmp_path / "other.log", "w"), tmp_path, ["code_i7"])
    assert "exited with 1" in str(failure.value)
    assert f"first error in {log_path}: Error: Could not find include file a.sp" in str(failure.value)
    log_path.write_text("Circuit: x\n")
    with pytest.raises(ngspice.SimulationError, match=f"missing results: code_i7, no error line in {log_path}"):
        ngspice.finish(Process(0), open(tmp_path / "other.log", "w"), tmp_path, ["code_i7"])


# WATCH
def test_watch_fails_a_changed_reading_and_stop_ends_the_others(tmp_path):
    readings = {"quiet": reading(tmp_path, "quiet", "sense_echo_good.log"),
                "off_lo": reading(tmp_path, "off_lo", "sense_echo_changed.log")}
    said = []
    with pytest.raises(ngspice.SimulationError, match="reading off_lo failed: parameter tone_dbm") as failure:
        sense.watch(readings, 1.2, said.append, poll_seconds=0)
    assert str(readings["off_lo"].log_path) in str(failure.value)
    sense.stop(readings)
    assert readings["quiet"].process.terminated and readings["off_lo"].process.terminated
    assert said == []


def test_watch_fails_a_reading_that_starts_without_echo(tmp_path):
    readings = {"quiet": reading(tmp_path, "quiet", "sense_echo_missing.log")}
    with pytest.raises(ngspice.SimulationError, match="reading quiet failed: no parameter echo"):
        sense.watch(readings, 1.2, [].append, poll_seconds=0)


def test_watch_fails_an_ended_reading_without_results(tmp_path):
    readings = {"quiet": reading(tmp_path, "quiet", "sense_echo_good.log", code=0)}
    said = []
    with pytest.raises(ngspice.SimulationError, match="reading quiet failed: missing results"):
        sense.watch(readings, 1.2, said.append, poll_seconds=0)
    assert said == ["sense: every reading took its parameters as asked"]


def test_progress_names_simulated_and_stop_time(tmp_path):
    quiet = reading(tmp_path, "quiet", "sense_echo_good.log")
    assert quiet.progress() == "quiet starting"
    assert quiet.check(ended=False, elapsed=1.0)
    assert quiet.progress() == "quiet 0.008/2.620 us"
    assert "=" not in quiet.progress()
