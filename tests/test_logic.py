import subprocess
from pathlib import Path

import pytest

from pecan_listen import logic

CASES = Path(__file__).parent / "cases"
RESET = logic.BENCHES["controller_reset_tb"]
OVERLOAD = logic.BENCHES["controller_overload_tb"]
MODEL = logic.BENCHES["controller_model_tb"]


def test_reset_log_with_unknown_outputs():
    counts = logic.parse_counts((CASES / "logic_reset_unknown.log").read_text(), RESET)
    assert counts == {"unknown_outputs": 11, "reset_failures": 1445,
                      "reset_cycles_checked": 179416, "reset_bits_checked": 25835832}


def test_overload_log():
    counts = logic.parse_counts((CASES / "logic_overload_good.log").read_text(), OVERLOAD)
    assert counts == {"overload_failures": 0, "overload_checks": 5410,
                      "reading_clocks_500k": 79, "reading_clocks_250k": 143}


def test_truncated_log_fails():
    with pytest.raises(logic.LogicError, match="missing counts: overload_failures, overload_checks"):
        logic.parse_counts((CASES / "logic_overload_truncated.log").read_text(), OVERLOAD)


def test_garbled_line_fails():
    with pytest.raises(logic.LogicError, match="garbled count overload_failures"):
        logic.parse_counts((CASES / "logic_overload_garbled.log").read_text(), OVERLOAD)


def test_other_names_do_not_stand_in():
    with pytest.raises(logic.LogicError, match="missing"):
        logic.parse_counts("failures = 0\noverload_failures_old = 0\n", ["overload_failures"])


def test_negative_and_repeated_counts_fail():
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.parse_counts("unknown_outputs = -1\n", ["unknown_outputs"])
    with pytest.raises(logic.LogicError, match="twice"):
        logic.parse_counts("unknown_outputs = 0\nunknown_outputs = 0\n", ["unknown_outputs"])


def test_empty_log_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_counts("", ["unknown_outputs"])


def test_bench_that_does_not_compile_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "sensor_ctrl.sv").write_text("module sensor_ctrl; endmodule\n")
    (tmp_path / "benches" / "controller_reset_tb.sv").write_text("module controller_reset_tb; wire; endmodule\n")
    with pytest.raises(logic.LogicError, match="does not compile"):
        logic.run_bench(tmp_path, tmp_path / "work", "controller_reset_tb")


def test_bench_that_stops_with_an_error_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "sensor_ctrl.sv").write_text("module sensor_ctrl; endmodule\n")
    (tmp_path / "benches" / "controller_reset_tb.sv").write_text(
        "module controller_reset_tb;\n"
        "  initial begin\n"
        '    $display("unknown_outputs = 0");\n'
        '    $fatal(1, "stopped");\n'
        "  end\n"
        "endmodule\n")
    with pytest.raises(logic.LogicError, match="exited with 1"):
        logic.run_bench(tmp_path, tmp_path / "work", "controller_reset_tb")


def test_main_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() == 1


def test_model_log():
    counts = logic.parse_counts((CASES / "logic_model_good.log").read_text(), MODEL)
    assert counts == {"failures": 0, "checks": 3449, "model_readings": 320}


def test_model_log_that_stops_early_fails():
    with pytest.raises(logic.LogicError, match="missing counts: failures, checks, model_readings"):
        logic.parse_counts((CASES / "logic_model_truncated.log").read_text(), MODEL)


def test_model_log_with_a_garbled_count_fails():
    with pytest.raises(logic.LogicError, match="garbled count failures"):
        logic.parse_counts((CASES / "logic_model_garbled.log").read_text(), MODEL)


def test_count_names_are_unique():
    names = [name for counts in logic.BENCHES.values() for name in counts]
    assert len(names) == len(set(names))


def test_reset_failures_do_not_stand_in_for_failures():
    with pytest.raises(logic.LogicError, match="missing counts: failures"):
        logic.parse_counts("reset_failures = 0\noverload_failures = 0\nchecks = 3\nmodel_readings = 1\n", MODEL)


def recording_run(commands, stdout, exit_code=0):
    """Stand-in for logic.run that records each command and compiles nothing."""
    def run(command, folder, log, seconds):
        commands.append(command)
        if command[0] == "iverilog":
            Path(command[command.index("-o") + 1]).write_text("")
            return subprocess.CompletedProcess(command, 0, stdout="")
        return subprocess.CompletedProcess(command, exit_code, stdout=stdout)
    return run


def model_root(folder):
    for path in ["benches/controller_model_tb.sv", "rtl/sensor_ctrl.sv", "model/sensor_core_model.sv",
                 logic.MODEL_PARAMETERS["controller_model_tb"]]:
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        (folder / path).write_text("")
    return folder


def test_model_bench_gets_the_model_and_its_parameters(tmp_path, monkeypatch):
    root = model_root(tmp_path / "root")
    commands = []
    monkeypatch.setattr(logic, "run", recording_run(commands, (CASES / "logic_model_good.log").read_text()))
    counts = logic.run_bench(root, tmp_path / "work", "controller_model_tb")
    assert counts["failures"] == 0

    compile_command, run_command = commands
    assert str(root.resolve() / "model/sensor_core_model.sv") in compile_command
    parameters = root.resolve() / "tests/cases/model_parameters_typical.txt"
    assert run_command == ["vvp", "-n", str((tmp_path / "work").resolve() / "controller_model_tb.vvp"),
                           f"+model_parameters={parameters}"]


def test_other_benches_get_neither(tmp_path, monkeypatch):
    root = model_root(tmp_path / "root")
    (root / "benches/controller_reset_tb.sv").write_text("")
    commands = []
    monkeypatch.setattr(logic, "run", recording_run(commands, (CASES / "logic_reset_unknown.log").read_text()))
    logic.run_bench(root, tmp_path / "work", "controller_reset_tb")
    compile_command, run_command = commands
    assert not any("sensor_core_model" in word for word in compile_command)
    assert not any(word.startswith("+") for word in run_command)


def test_missing_parameter_file_fails_before_compiling(tmp_path, monkeypatch):
    root = model_root(tmp_path / "root")
    (root / logic.MODEL_PARAMETERS["controller_model_tb"]).unlink()
    commands = []
    monkeypatch.setattr(logic, "run", recording_run(commands, ""))
    with pytest.raises(logic.LogicError, match="parameter file .* is missing"):
        logic.run_bench(root, tmp_path / "work", "controller_model_tb")
    assert commands == []


def test_model_bench_that_stops_with_an_error_fails(tmp_path, monkeypatch):
    root = model_root(tmp_path / "root")
    log = "failures = 0\nchecks = 1\nmodel_readings = 1\n"
    monkeypatch.setattr(logic, "run", recording_run([], log, exit_code=1))
    with pytest.raises(logic.LogicError, match="exited with 1"):
        logic.run_bench(root, tmp_path / "work", "controller_model_tb")


def test_main_fails_on_a_missing_parameter_file(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    monkeypatch.setattr(logic, "BENCHES", {"controller_model_tb": MODEL})
    monkeypatch.setattr(logic, "run", recording_run([], ""))
    assert logic.main() == 1
