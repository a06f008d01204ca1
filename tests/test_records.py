# Figures of recorded runs
import pytest

from auris import records
from auris.measure import MeasureError


def write_run(root, name, text):
    folder = root / name
    folder.mkdir()
    (folder / "run.log").write_text(text)


def test_table_orders_samples_and_keeps_the_last_value(tmp_path):
    write_run(tmp_path, "tt_sample_10", "trim_step_pct = 0.0995\n")
    write_run(tmp_path, "tt_sample_2", "trim_step_pct = 0.0980\nnoise\n")
    write_run(tmp_path, "tt", "trim_step_pct = 0.5\ntrim_step_pct = 0.0983\n")
    rows = records.table(tmp_path, ["trim_step_pct"])
    assert [name for name, _ in rows] == ["tt", "tt_sample_2", "tt_sample_10"]
    assert [values[0] for _, values in rows] == [0.0983, 0.0980, 0.0995]


def test_a_run_without_the_figure_fails(tmp_path):
    write_run(tmp_path, "tt", "trim_step_pct = 0.0983\n")
    write_run(tmp_path, "tt_sample_1", "trim_step_pct = garbled\n")
    with pytest.raises(MeasureError, match="tt_sample_1"):
        records.table(tmp_path, ["trim_step_pct"])


def test_an_empty_folder_fails(tmp_path, capsys):
    assert records.main([str(tmp_path), "trim_step_pct"]) == 1
    assert "no run folder" in capsys.readouterr().err
