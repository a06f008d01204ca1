# Datasheet generator
import pathlib
import shutil

import pytest

from auris import datasheet
from auris.datasheet import DatasheetError

CASES = pathlib.Path(__file__).parent / "cases" / "datasheet"
ROOT = pathlib.Path(__file__).parent.parent
WHERE = {"limits": "limits.toml", "table": "table.md", "values": "values.csv"}


def case_rows(table_text=None, values_text=None, holds_array=True):
    limits = datasheet.read_toml(CASES / "limits.toml")
    table = datasheet.read_table(CASES / "table.md") if table_text is None else table_text
    values = datasheet.read_values(CASES / "values.csv") if values_text is None else values_text
    pending = datasheet.read_pending(CASES / "pending")
    corners, rows = datasheet.spec_rows(limits, table, values, pending, lambda bench: holds_array,
                                        True, "auris", WHERE)
    return corners, {row["name"]: row for row in rows}


def edited(tmp_path, name, old, new):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_margins_have_the_sign_and_size_of_the_distance_to_the_limit():
    corners, rows = case_rows()
    assert corners == ["tt", "ss_hot"]
    assert rows["residue"]["worst"] == 0.5
    assert rows["residue"]["margin"] == pytest.approx(1.45)
    assert rows["pm_diff"]["worst"] == 69
    assert rows["pm_diff"]["margin"] == pytest.approx(9)
    assert rows["threshold"]["worst"] == 25.4
    assert rows["threshold"]["margin"] == pytest.approx(34.6)
    assert rows["settling"]["margin"] == pytest.approx(-0.3)
    assert rows["settling"]["state"] == "missed"
    assert rows["residue"]["state"] == "met"
    print("margins: residue +1.45, phase margin +9, threshold +34.6, settling -0.3")


def test_the_worst_value_does_not_depend_on_the_order():
    values = datasheet.read_values(CASES / "values.csv")
    _, forward = case_rows(values_text=values)
    _, backward = case_rows(values_text=list(reversed(values)))
    for name in ("residue", "pm_diff", "threshold", "settling"):
        assert forward[name]["worst"] == backward[name]["worst"]


def test_rows_without_a_limit_and_pending_rows():
    _, rows = case_rows()
    assert rows["offset"]["state"] == "reported (stretch)"
    assert rows["offset"]["margin"] is None
    assert rows["model"]["state"] == "pending"
    assert rows["model"]["pending"] == "the behavioural model is not built yet"
    assert rows["model"]["source"] == "model against transistors"
    assert datasheet.corner_cell(rows["threshold"], "tt") == "-21.8 to 25.4"
    assert datasheet.corner_cell(rows["threshold"], "ss_hot") == ""


def test_sources():
    _, rows = case_rows(holds_array=True)
    assert rows["residue"]["source"] == "schematic cells, extracted array"
    _, rows = case_rows(holds_array=False)
    assert rows["residue"]["source"] == "schematic"
    assert datasheet.source_label("capacitance", {"layout"}, False, True, "cap_array") == "extracted array"
    with pytest.raises(DatasheetError, match="unknown netlist"):
        datasheet.source_label("stage", {"rc"}, True, True, None)


def test_a_missing_row_fails(tmp_path):
    path = edited(tmp_path, "table.md", "| phase margin | at least 60 | 69 | deg | ss_hot | 69 | 75 | met on the schematic |\n", "")
    with pytest.raises(DatasheetError, match="no row pm_diff"):
        case_rows(table_text=datasheet.read_table(path))


def test_a_row_unknown_to_the_limits_fails(tmp_path):
    path = edited(tmp_path, "values.csv", "residue,tt,", "residual,tt,")
    with pytest.raises(DatasheetError, match="residual"):
        case_rows(values_text=datasheet.read_values(path))


def test_a_garbled_number_fails(tmp_path):
    path = edited(tmp_path, "values.csv", "pm_diff,ss_hot,69,", "pm_diff,ss_hot,6 9,")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_values(path)
    path = edited(tmp_path, "values.csv", "residue,tt,0.3,mV,schematic", "residue,tt,0.3,mV")
    with pytest.raises(DatasheetError, match="fields"):
        datasheet.read_values(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.Record(tmp_path / "spectrum_tt.txt")


def model_root(tmp_path, names):
    (tmp_path / "runs").mkdir()
    for name in names:
        shutil.copy(CASES / name, tmp_path / "runs" / name)
    return tmp_path


def test_model_records_are_read(tmp_path):
    root = model_root(tmp_path, ["model_trim_tt.txt", "linearity_tt.txt", "spectrum_tt.txt"])
    rows = datasheet.model_rows(root)
    assert [row[2] for row in rows] == ["model against transistors", "model", "model"]
    assert "code 15 on the model against 15 on the transistors" in rows[0][1]
    assert "0 missing codes in 65536 samples" in rows[1][1]
    assert "SNDR 54.2 dB and SFDR 66 dB at 1.1 MHz" in rows[2][1]


def test_a_missing_model_record_fails(tmp_path):
    root = model_root(tmp_path, ["model_trim_tt.txt", "linearity_tt.txt"])
    with pytest.raises(DatasheetError, match="spectrum_tt.txt: no such file"):
        datasheet.model_rows(root)


def test_a_garbled_or_incomplete_model_record_fails(tmp_path):
    root = model_root(tmp_path, ["model_trim_tt.txt", "linearity_tt.txt", "spectrum_tt.txt"])
    path = root / "runs/spectrum_tt.txt"
    path.write_text(path.read_text().replace("sndr_low_db = 54.2", "sndr_low_db = 54,2"))
    with pytest.raises(DatasheetError, match="'54,2' is not a number"):
        datasheet.model_rows(root)
    path.write_text(path.read_text().replace("sndr_low_db = 54,2\n", ""))
    with pytest.raises(DatasheetError, match="no figure sndr_low_db"):
        datasheet.model_rows(root)
    path.write_text("sndr_low_db = 54.2\n")
    with pytest.raises(DatasheetError, match="first line"):
        datasheet.model_rows(root)


def test_record_lines_of_signoff_sim(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(
        "make example: signoff sim at tt\n"
        "step tt mismatch: settling_error_mv=0.0075272..0.016181(sigma 0.00252)\n"
        "loop tt: pm_diff_deg=75.3, ugf_mhz=25.4\n"
        "row settling, missed on the schematic: 3.68 mV (at most 0.9) at ss_hot fclk=10000000.0;"
        " 2 values from 0.016927 to 3.6808, 1 outside\n")
    record = datasheet.Record(path)
    assert record.summary("step tt mismatch", "settling_error_mv") == (0.0075272, 0.016181)
    assert record.summary("loop tt", "ugf_mhz") == (25.4, 25.4)
    row = record.row("settling")
    assert (row["status"], row["worst"], row["where"]) == ("missed", 3.68, "ss_hot fclk=10000000.0")
    path.write_text("make example\nloop tt: pm_diff_deg=seventy\n")
    with pytest.raises(DatasheetError, match="unreadable figure"):
        datasheet.Record(path)


def test_a_curve_record_must_be_complete(tmp_path):
    path = tmp_path / "trim_ratio.txt"
    lines = [f"{code} {0.1 * code - 1.5:.4f}\n" for code in range(32)]
    rows = "".join(lines)
    path.write_text("make curves: signoff sim, corner tt\ncode ratio_pct\n" + rows)
    curve = datasheet.read_curve(path, ["code", "ratio_pct"], 32, 32)
    assert curve["ratio_pct"][31] == pytest.approx(1.6)
    path.write_text("make curves: signoff sim, corner tt\ncode ratio_pct\n" + "".join(lines[:-1]))
    with pytest.raises(DatasheetError, match="31 rows"):
        datasheet.read_curve(path, ["code", "ratio_pct"], 32, 32)
    path.write_text("make curves: signoff sim, corner tt\ncode ratio_pct\n" + rows.replace("5 -1.0000", "5 -1.0O00"))
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_curve(path, ["code", "ratio_pct"], 32, 32)


def project_copy(tmp_path):
    for name in ("README.md", "signoff", "runs", "benches", "spice", "doc/cap_array_layout.png",
                 "doc/auris_ctrl_layout.png"):
        source, target = ROOT / name, tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy(source, target)
    return tmp_path


def test_the_datasheet_builds_from_the_records_and_fails_on_a_missing_one(tmp_path, capsys):
    root = project_copy(tmp_path)
    assert datasheet.main(["--root", str(root)]) == 0
    text = (root / "doc/datasheet.md").read_text()
    assert text.splitlines()[2].startswith("This file is generated by `python3 -m auris.datasheet`")
    sndr = datasheet.Record(root / "runs/spectrum_tt.txt").figure("sndr_low_db")
    assert f"SNDR {datasheet.number(sndr)} dB" in text
    for name in ("residue_tt", "step_tt", "loop_tt", "trim_ratio_tt"):
        assert 5_000 < (root / f"doc/{name}.png").stat().st_size < 60_000
    print("datasheet: built from a copy of the records")

    (root / "runs/curves_tt/loop.txt").unlink()
    assert datasheet.main(["--root", str(root)]) == 1
    assert "loop.txt: no such file" in capsys.readouterr().err


def test_an_unfinished_ci_run_is_not_collected(tmp_path):
    log = tmp_path / "ci.log"
    log.write_text("running sign-off of auris\nSIGNOFF PASS auris\nwall time 1617 s\n")
    with pytest.raises(DatasheetError, match="did not finish"):
        datasheet.collect_ci(tmp_path, log, tmp_path / "ci")
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.collect_ci(tmp_path, tmp_path / "missing.log", tmp_path / "ci")
