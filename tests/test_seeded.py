# Testbench on a mismatch draw
import pathlib

import pytest

from auris import seeded


@pytest.mark.parametrize("bench", ["stage", "startup"])
def test_deck_takes_the_draw_and_absolute_includes(bench):
    lines = seeded.deck_text(bench, "/draw/header.spice", "/draw/cells.spice").splitlines()
    assert lines[0].endswith("on a mismatch draw")
    assert lines[1:3] == [".include /draw/header.spice", ".include /draw/cells.spice"]
    included = [line.split()[1] for line in lines[3:] if line.strip().startswith(".include")]
    # the start-up testbench writes its pins through its shared cycle include
    assert any(path.endswith(("benches/pins.spice", "benches/cycles.spice")) for path in included)
    assert all(pathlib.Path(path).is_file() for path in included)


def test_missing_draw_fails(tmp_path, capsys):
    assert seeded.main(["stage", str(tmp_path), str(tmp_path / "run")]) == 1
    assert "missing" in capsys.readouterr().err
