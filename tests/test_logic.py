import shutil

import pytest

from liras import logic
from liras.logic import LogicError


def test_summary_of_a_bench_run():
    lines = ["FAIL rail at 0 V: code 3, the model won 0 rounds",
             "failures = 1",
             "logic_tb.sv:371: $finish called at 11975000000 (1fs)"]
    assert logic.summary(lines, "failures") == 1
    assert logic.failures_of(lines) == ["FAIL rail at 0 V: code 3, the model won 0 rounds"]


@pytest.mark.parametrize("line", ["failures = ", "failures = 2x", "failures=0", "failures = -1",
                                  "failures: 0", "failures = 1.0"])
def test_garbled_summary_fails(line):
    with pytest.raises(LogicError, match="garbled"):
        logic.summary(["FAIL a case: a message", line], "failures")


def test_missing_summary_fails():
    with pytest.raises(LogicError, match="no failures line"):
        logic.summary(["FAIL a case: a message", "unknown_outputs = 0"], "failures")


def test_repeated_summary_fails():
    with pytest.raises(LogicError, match="2 unknown_outputs lines"):
        logic.summary(["unknown_outputs = 0", "unknown_outputs = 0"], "unknown_outputs")


def test_fail_lines_must_match_the_summary():
    assert logic.figure(["FAIL a case: a message", "failures = 1"], "failures") == (1, ["FAIL a case: a message"])
    with pytest.raises(LogicError, match="FAIL lines"):
        logic.figure(["FAIL a case: a message", "failures = 0"], "failures")


def test_bench_without_fit_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["bench", "--fit", str(tmp_path / "nofit.txt")]) == 1
    assert "missing fit file" in capsys.readouterr().err


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["reset"]) == 1
    assert "iverilog is not on PATH" in capsys.readouterr().err


def test_reset_run(tmp_path, monkeypatch, capsys):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["reset"]) == 0
    assert capsys.readouterr().out.splitlines() == ["unknown_outputs = 0"]
    assert (tmp_path / "reset_tb.log").is_file()


def test_bench_run_on_the_committed_fit(tmp_path, monkeypatch, capsys):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    assert logic.FIT.startswith("tests/cases/")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["bench"]) == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 0"]
    log = (tmp_path / "logic_tb.log").read_text()
    assert "slot 128 rounds of 1.18 ns: code 128, valid 0, invalid 1" in log
