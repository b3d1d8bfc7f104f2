from pathlib import Path

import pytest

from pecan_listen import logic

CASES = Path(__file__).parent / "cases"
RESET = logic.BENCHES["controller_reset_tb"]
OVERLOAD = logic.BENCHES["controller_overload_tb"]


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
