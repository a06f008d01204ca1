# Logic bench of auris_ctrl
import os
import pathlib
import subprocess
import sys

import pytest

from auris import logic

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "logic"

BENCH_OUTPUT = """case 0: untrimmed -1.500 %, best code 31, search code 31, 0 failures, pass
  FAIL at 100 ps: search chose code 1, best is code 31
code_failures = 7
failures = 3
unknown_outputs = 0
"""


def test_figure_reads_its_own_line():
    assert logic.figure(BENCH_OUTPUT, "failures") == 3
    assert logic.figure(BENCH_OUTPUT, "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "case 0: pass\n",
    "failures = 0\nfailures = 0\n",
    "failures = -1\n",
    "failures = x\n",
    "failures = 2.5\n",
])
def test_figure_rejects_a_missing_or_garbled_line(text):
    with pytest.raises(logic.LogicError):
        logic.figure(text, "failures")


def test_case_file_steps_the_ratio_from_code_15():
    text = logic.case_text(("test", 6000, 0.42, 8.0, 0.001, 0.0, 0.125, -0.125, 1.0))
    ratios = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[0] == "ratio":
            ratios[int(fields[1])] = float(fields[2])
    assert sorted(ratios) == list(range(32))
    assert ratios[15] == 1.0
    assert ratios[16] == pytest.approx(1.00098)
    assert ratios[0] == pytest.approx(1.0 - 15 * 0.00098)
    assert "a0 6000\n" in text and "threshold_low_v -0.125\n" in text


def test_failed_compile_fails(tmp_path, capsys):
    code = logic.main(["--folder", str(tmp_path), "--rtl", str(CASES / "broken_ctrl.sv")])
    assert code == 1
    assert "iverilog exited" in capsys.readouterr().err


def test_missing_figure_fails(tmp_path, capsys):
    code = logic.main(["--folder", str(tmp_path), "--benches", str(CASES / "silent")])
    assert code == 1
    assert "'failures = N'" in capsys.readouterr().err


def test_missing_cases_fail(tmp_path, capsys):
    code = logic.main(["--folder", str(tmp_path), "--benches", str(CASES / "partial")])
    assert code == 1
    assert f"1 of {len(logic.CASES)} cases" in capsys.readouterr().err


def test_folder_is_required(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) == 1


def test_real_controller_passes(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "auris.logic"], cwd=logic.ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "failures = 0" in lines
    assert "unknown_outputs = 0" in lines
    assert sum(line.startswith("  case ") and line.endswith("pass") for line in lines) == len(logic.CASES)
