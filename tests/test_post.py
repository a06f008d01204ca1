# Stage testbench figures
import pathlib

import pytest

from auris import measure, post

CASES = pathlib.Path(__file__).parent / "cases"


def test_known_run_gives_its_figures():
    figures = post.residue_bench(CASES / "residue_run", "case", 1, 4, with_power=True)
    assert figures["residue_error_mv"] == pytest.approx(0.6, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["code_errors"] == 0
    assert figures["power_mw"] == pytest.approx(0.53, rel=1e-3)


def test_truncated_run_fails():
    with pytest.raises(measure.MeasureError):
        post.residue_bench(CASES / "residue_truncated", "case", 1, 4, with_power=True)


def test_command_line_fails_on_a_missing_run(tmp_path, capsys):
    assert post.main(["stage", str(tmp_path)]) == 1
    assert "no such waveform" in capsys.readouterr().err
