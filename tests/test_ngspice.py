from pathlib import Path

import pytest

from pecan_listen import ngspice

CASES = Path(__file__).parent / "cases"


def test_parse_good_log():
    text = (CASES / "reading_good.log").read_text()
    values = ngspice.parse_results(text, ["code_i7", "valid_time", "energy"])
    assert values["code_i7"] == pytest.approx(1.2)
    assert values["valid_time"] == pytest.approx(2.60845e-06)


def test_parse_missing_result_fails():
    text = (CASES / "reading_truncated.log").read_text()
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.parse_results(text, ["code_i7", "valid_time", "energy"])


def test_parse_garbled_result_fails():
    text = (CASES / "reading_garbled.log").read_text()
    with pytest.raises(ngspice.SimulationError, match="garbled"):
        ngspice.parse_results(text, ["code_i7", "valid_time", "energy"])


def test_parse_empty_log_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.parse_results("", ["code_i7"])


def test_parse_duplicate_fails():
    with pytest.raises(ngspice.SimulationError, match="twice"):
        ngspice.parse_results("result a = 1\nresult a = 2\n", ["a"])


def test_failed_run_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(ngspice.SimulationError):
        ngspice.write_spiceinit(tmp_path)


def test_finish_rejects_error_lines(tmp_path):
    class Done:
        def wait(self):
            return 0
    log_path = tmp_path / "reading.log"
    log_path.write_text("Error: measure valid_time failed\nresult code_i7 = 1.2\n")
    with pytest.raises(ngspice.SimulationError, match="Error"):
        ngspice.finish(Done(), open(tmp_path / "other.log", "w"), tmp_path, ["code_i7"])


def test_bench_environment_needs_every_path(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/tmp/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/tmp/cells.spice")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ngspice.SimulationError, match="SIGNOFF_DIR"):
        ngspice.bench_environment("SIGNOFF_VDD")
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert ngspice.bench_environment("SIGNOFF_VDD")["SIGNOFF_VDD"] == "1.2"
