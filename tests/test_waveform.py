# Waveform files
import pathlib

import pytest

from auris import waveform

CASES = pathlib.Path(__file__).parent / "cases"


def test_reads_every_column(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time a b\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
    data = waveform.read(path, ["a", "b"], end=2e-9)
    assert data["b"].tolist() == [2, 4, 6]


@pytest.mark.parametrize("text, message", [
    ("time a\n0 1\n1e-9 2\n2e-9 3\n", "missing columns"),
    ("time a b\n0 1 2\n1e-9 3\n2e-9 5 6\n", "fields"),
    ("time a b\n0 1 2\n1e-9 x 4\n2e-9 5 6\n", "could not convert"),
    ("time a b\n0 1 2\n1e-9 nan 4\n2e-9 5 6\n", "not finite"),
    ("time a b\n0 1 2\n2e-9 3 4\n1e-9 5 6\n", "backwards"),
    ("time a b\n0 1 2\n", "fewer than two"),
])
def test_refuses_bad_files(tmp_path, text, message):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.read(path, ["a", "b"])


def test_refuses_a_run_that_stopped_early(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time a b\n0 1 2\n1e-9 3 4\n")
    with pytest.raises(waveform.WaveformError, match="truncated"):
        waveform.read(path, ["a"], end=2e-9)


def test_refuses_a_missing_file(tmp_path):
    with pytest.raises(waveform.WaveformError, match="no such"):
        waveform.read(tmp_path / "absent.dat", ["a"])


def test_garbled_case_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.read(CASES / "residue_garbled" / "case.dat", ["vin"])
