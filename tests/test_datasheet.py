# Datasheet generator
import pathlib
import re
import shutil

import pytest

from auris import datasheet
from auris.datasheet import DatasheetError

CASES = pathlib.Path(__file__).parent / "cases" / "datasheet"
ROOT = pathlib.Path(__file__).parent.parent
WHERE = {"limits": "limits.toml", "table": "table.md", "values": "values.csv"}


def case_rows(table_text=None, values_text=None, holds_array=True, project=()):
    limits = datasheet.read_toml(CASES / "limits.toml")
    table = datasheet.read_table(CASES / "table.md") if table_text is None else table_text
    values = datasheet.read_values(CASES / "values.csv") if values_text is None else values_text
    pending = datasheet.read_pending(CASES / "pending")
    extracted = ["cap_array"] if holds_array else []
    corners, rows = datasheet.spec_rows(limits, table, values, pending, lambda bench: extracted,
                                        "auris", WHERE, project)
    return corners, {row["name"]: row for row in rows}


def project_case():
    """The typed-out specification rows with the typed-out project rows beside them."""
    table = datasheet.read_table(CASES / "table.md") | datasheet.read_table(CASES / "project_table.md")
    values = datasheet.read_values(CASES / "values.csv") + datasheet.read_values(CASES / "project_values.csv")
    project = datasheet.read_toml(CASES / "project.toml")["spec"]
    return table, values, project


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
    assert datasheet.source_label("capacitance", {"layout"}, [], "cap_array") == "extracted array"
    assert datasheet.source_label("comparator_alone", {"layout"}, [], "comparator") == "extracted comparator"
    assert (datasheet.source_label("stage", {"schematic"}, ["cap_array", "comparator", "ladder"], None)
            == "schematic cells, extracted array, comparator and ladder")
    assert (datasheet.source_label("stage", {"schematic"}, ["cap_array", "comparator"], None)
            == "schematic cells, extracted array and comparator")
    with pytest.raises(DatasheetError, match="unknown netlist"):
        datasheet.source_label("stage", {"rc"}, ["cap_array"], None)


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


def test_an_unfinished_ci_run_is_not_collected(tmp_path):
    log = tmp_path / "ci.log"
    log.write_text("running sign-off of auris\nSIGNOFF PASS auris\nwall time 1617 s\n")
    with pytest.raises(DatasheetError, match="did not finish"):
        datasheet.collect_ci(tmp_path, log, tmp_path / "ci")
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.collect_ci(tmp_path, tmp_path / "missing.log", tmp_path / "ci")


# Project rows

def test_project_rows_keep_their_order_margins_and_limits():
    table, values, project = project_case()
    corners, rows = case_rows(table_text=table, values_text=values, project=project)
    own = [name for name, row in rows.items() if row["project"]]
    assert own == ["boost_overstress", "comparator_clock_order", "settling_fast", "standby_ua"]
    assert not rows["residue"]["project"]
    assert rows["boost_overstress"]["margin"] == pytest.approx(28.8)
    assert rows["comparator_clock_order"]["margin"] == pytest.approx(-0.012)
    assert rows["comparator_clock_order"]["state"] == "missed"
    assert rows["settling_fast"]["margin"] == pytest.approx(0.03)
    assert rows["settling_fast"]["by_corner"] == {"tt": [0.41], "ss_hot": [0.87]}
    assert rows["standby_ua"]["state"] == "met (stretch)"
    assert rows["standby_ua"]["judged"] == ["tt"]
    assert datasheet.corner_cell(rows["standby_ua"], "ss_hot") == ""
    print("project rows: overstress +28.8, clock order -0.012 (missed), settling +0.03")


def test_project_rows_do_not_depend_on_the_order_of_the_values():
    table, values, project = project_case()
    _, forward = case_rows(table_text=table, values_text=values, project=project)
    _, backward = case_rows(table_text=table, values_text=list(reversed(values)),
                            project=list(reversed(project)))
    for name in ("boost_overstress", "comparator_clock_order", "settling_fast", "threshold"):
        assert forward[name]["worst"] == backward[name]["worst"]
        for corner in ("tt", "ss_hot"):
            assert (datasheet.corner_cell(forward[name], corner) ==
                    datasheet.corner_cell(backward[name], corner))
    assert datasheet.corner_cell(backward["threshold"], "tt") == "-21.8 to 25.4"


def test_project_values_without_their_entries_fail():
    table, values, project = project_case()
    with pytest.raises(DatasheetError, match="row boost_overstress is in no limits file"):
        case_rows(table_text=table, values_text=values)
    values[0] = dict(values[0], row="boost_stress")
    with pytest.raises(DatasheetError, match="row boost_stress is in no limits file"):
        case_rows(table_text=table, values_text=values, project=project)


def test_a_missing_or_doubled_project_row_fails():
    table, values, project = project_case()
    del table["settling error with fast high"]
    with pytest.raises(DatasheetError, match="no row settling_fast"):
        case_rows(table_text=table, values_text=values, project=project)
    table, values, project = project_case()
    with pytest.raises(DatasheetError, match="row residue is set twice"):
        case_rows(table_text=table, values_text=values,
                  project=project + [{"name": "residue", "figure": "stage.residue_error_mv"}])


def test_the_project_section_names_its_rows_and_their_settings():
    table, values, project = project_case()
    corners, rows = case_rows(table_text=table, values_text=values, project=project)
    lines = datasheet.project_section(corners, [row for row in rows.values() if row["project"]])
    text = "\n".join(lines)
    assert "the project's own" in text and "not part of the specification" in text
    assert ("| `settling_fast` | settling error with fast high (mV), at fclk = 10000000, fast = 1 "
            "| at most 0.9 | 0.41 | 0.87 | 0.87 | +0.03 | met | schematic cells, extracted array |") in lines
    assert "| `standby_ua` | tt | the standby current is set at the typical corner |" in lines
    assert "`residue`" not in text


# Sub-ADC

def subadc_root(tmp_path):
    for name in ("subadc.toml", "subadc.limits.toml"):
        (tmp_path / "signoff").mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "signoff" / name, tmp_path / "signoff" / name)
    (tmp_path / "runs").mkdir()
    shutil.copytree(CASES / "ci", tmp_path / "runs/ci")
    return tmp_path


def test_the_subadc_section_holds_both_rows_and_both_cells(tmp_path):
    root = subadc_root(tmp_path)
    lines = datasheet.subadc_section(root, {}, "ced1a6e")
    assert "| Row | Figure | Limit | tt | ss_cold | Worst | Margin | Status | Source |" in lines
    comparator = next(line for line in lines if line.startswith("| `threshold_comparator`"))
    assert comparator.endswith("| -19.93 to 17.52 | -18.31 to 16.2 | -19.93 | +40.1 | met "
                               "| extracted comparator |")
    ladder = next(line for line in lines if line.startswith("| `threshold_ladder`"))
    assert "| -1.181 to 0.2719 | -1.181 | +58.8 | met | extracted ladder |" in ladder
    assert any(line.startswith("| `comparator` | pass, no violation | pass, 30 devices") and
               line.endswith("| 280.24 |") for line in lines)
    assert any(line.startswith("| `ladder` | pass") and line.endswith("| 5864.64 |") for line in lines)
    assert "whose verdict was PASS" in lines[0]
    print("sub-ADC: comparator -19.93 to 17.52 mV at tt, 280.24 um2; ladder margin +58.8 mV")


def test_the_subadc_section_does_not_depend_on_the_order_of_the_values(tmp_path):
    root = subadc_root(tmp_path)
    forward = datasheet.subadc_section(root, {}, "ced1a6e")
    path = root / "runs/ci/subadc_values.csv"
    header, *rows = path.read_text().splitlines()
    path.write_text("\n".join([header] + rows[::-1]) + "\n")
    assert datasheet.subadc_section(root, {}, "ced1a6e") == forward


@pytest.mark.parametrize("name, old, new, message", [
    ("subadc_table.md", None, None, "subadc_table.md: no such file"),
    ("subadc_values.csv", None, None, "subadc_values.csv: no such file"),
    ("subadc.txt", None, None, "subadc.txt: no such file"),
    ("subadc_table.md", "| error of the differential", "| error of a differential",
     "no row threshold_ladder"),
    ("subadc_values.csv", "threshold_ladder,\"tt", "threshold_lader,\"tt", "threshold_lader"),
    ("subadc.txt", "lvs ladder: pass", "lvs-ladder: pass", "no lvs item of ladder"),
    ("subadc.txt", "ladder.area_um2 = 5864.64\n", "", "no figure ladder.area_um2"),
    ("subadc.txt", "comparator.area_um2 = 280.24", "comparator.area_um2 = 280,24", "not a number"),
    ("subadc.txt", "SIGNOFF PASS subadc", "SIGNOFF PASS", "no verdict of subadc"),
])
def test_a_missing_or_garbled_subadc_record_fails(tmp_path, name, old, new, message):
    root = subadc_root(tmp_path)
    path = root / "runs/ci" / name
    if old is None:
        path.unlink()
    else:
        assert old in path.read_text()
        path.write_text(path.read_text().replace(old, new))
    with pytest.raises(DatasheetError, match=message):
        datasheet.subadc_section(root, {}, "ced1a6e")


# Collection of a CI run

def fake_clone(tmp_path):
    """A clone after .ci/run, with the three configurations' tables and reports, and its log."""
    clone = tmp_path / "clone"
    for name in datasheet.CI_CONFIGURATIONS:
        spec = clone / "build/signoff" / name / "spec"
        spec.mkdir(parents=True)
        shutil.copy(CASES / "ci" / f"{name}_table.md", spec / "table.md")
        shutil.copy(CASES / "ci" / f"{name}_values.csv", spec / "values.csv")
    for name in ("cap_array", "subadc"):
        shutil.copy(CASES / "clone" / f"{name}_report.json", clone / "build/signoff" / name / "report.json")
    (clone / "build/signoff_auris.log").write_text("SIGNOFF PASS auris: 3 passed\n")
    shutil.copy(CASES / "clone/ci.log", tmp_path / "ci.log")
    return clone, tmp_path / "ci.log"


def test_the_collector_writes_the_subadc_tables_and_part(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "clone_revision", lambda clone: "ced1a6e")
    clone, log = fake_clone(tmp_path)
    output = tmp_path / "runs/ci"
    datasheet.collect_ci(clone, log, output)
    assert (output / "subadc_table.md").read_text() == (CASES / "ci/subadc_table.md").read_text()
    assert (output / "subadc_values.csv").read_text() == (CASES / "ci/subadc_values.csv").read_text()
    part = (output / "subadc.txt").read_text().splitlines()
    assert part[0] == "bash .ci/run on a clean clone of ced1a6e: signoff run signoff/subadc.toml"
    assert part[1] == "running sign-off of subadc"
    assert part[part.index("") - 1].startswith("SIGNOFF PASS subadc")
    assert "lvs ladder: pass, 70 devices and 7 ports match" in part
    assert "comparator.area_um2 = 280.24" in part and "ladder.area_um2 = 5864.64" in part
    array = (output / "cap_array.txt").read_text()
    assert "layout/comparator.py" in array and "running sign-off of subadc" not in array
    assert "lvs cap_array: pass, 146 devices and 73 ports match" in array
    readme = (output / "README.txt").read_text()
    assert "revision ced1a6e" in readme and "1402 s of wall time" in readme
    assert "subadc_table.md" in readme and "subadc.txt" in readme
    assert datasheet.ci_run_name(tmp_path) == ("ced1a6e", 1402)
    print("collector: subadc tables, part and report items written")

    # read the collected files back as the datasheet does
    for name in ("subadc.toml", "subadc.limits.toml", "cap_array.limits.toml"):
        (tmp_path / "signoff").mkdir(exist_ok=True)
        shutil.copy(ROOT / "signoff" / name, tmp_path / "signoff" / name)
    subadc = datasheet.subadc_section(tmp_path, {}, "ced1a6e")
    assert subadc == datasheet.subadc_section(subadc_root(tmp_path / "fixture"), {}, "ced1a6e")
    array = datasheet.array_section(tmp_path, {}, "ced1a6e")
    assert "| LU.b, worst distance to a substrate tie (um) | at most 20 | 0 |" in array


@pytest.mark.parametrize("missing", ["subadc/spec/table.md", "subadc/spec/values.csv",
                                     "subadc/report.json"])
def test_the_collector_fails_on_a_missing_subadc_file_and_writes_nothing(tmp_path, monkeypatch, missing):
    monkeypatch.setattr(datasheet, "clone_revision", lambda clone: "ced1a6e")
    clone, log = fake_clone(tmp_path)
    (clone / "build/signoff" / missing).unlink()
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.collect_ci(clone, log, tmp_path / "runs/ci")
    assert not (tmp_path / "runs/ci").exists()


def test_the_collector_fails_without_the_subadc_verdict_or_a_readable_report(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "clone_revision", lambda clone: "ced1a6e")
    clone, log = fake_clone(tmp_path)
    text = log.read_text()
    log.write_text(text.replace("SIGNOFF PASS subadc", "SIGNOFF PASS"))
    with pytest.raises(DatasheetError, match="no verdict of subadc"):
        datasheet.collect_ci(clone, log, tmp_path / "runs/ci")
    log.write_text(text.replace("running sign-off of subadc\n", ""))
    with pytest.raises(DatasheetError, match="no start of the subadc part"):
        datasheet.collect_ci(clone, log, tmp_path / "runs/ci")
    log.write_text(text)
    (clone / "build/signoff/subadc/report.json").write_text("{\"checks\": {}}")
    with pytest.raises(DatasheetError, match="not a signoff report"):
        datasheet.collect_ci(clone, log, tmp_path / "runs/ci")
    assert not (tmp_path / "runs/ci").exists()


def test_the_revision_of_a_folder_without_git_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no git revision"):
        datasheet.clone_revision(tmp_path)


# Whole datasheet

MODE_PORTS = (CASES / "mode_ports.md").read_text().splitlines()


def project_copy(tmp_path):
    """The project's records with the typed-out CI tables of tests/cases/datasheet/ci."""
    for name in ("README.md", "signoff", "runs", "benches", "spice", "doc/cap_array_layout.png",
                 "doc/comparator_layout.png", "doc/auris_ctrl_layout.png"):
        source, target = ROOT / name, tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy(source, target)
    shutil.rmtree(tmp_path / "runs/ci")
    shutil.copytree(CASES / "ci", tmp_path / "runs/ci")

    # Put the typed-out project rows in place of the configuration's own, so that the typed-out
    # tables hold every project row whichever rows signoff/auris.toml holds today.
    config = tmp_path / "signoff/auris.toml"
    blocks = re.split(r"(?m)^(?=\[)", config.read_text())
    kept = "".join(block for block in blocks if not block.startswith("[[spec]]"))
    config.write_text(kept.rstrip() + "\n\n" + (CASES / "auris_project.toml").read_text())
    names = [spec["name"] for spec in datasheet.read_toml(config)["spec"]]
    assert names == ["boost_overstress", "comparator_clock_order"]

    # Stand in for the ladder's picture, which arrives with the ladder's layout.
    shutil.copy(ROOT / "doc/comparator_layout.png", tmp_path / "doc/ladder_layout.png")

    # add the mode inputs to the stage's port table
    readme = tmp_path / "README.md"
    anchor = "| force_d0 | in | forces D = 0 for the trim |\n"
    assert anchor in readme.read_text()
    readme.write_text(readme.read_text().replace(anchor, anchor + "\n".join(MODE_PORTS) + "\n", 1))
    assert len(MODE_PORTS) == 2
    return tmp_path


def test_the_datasheet_builds_from_the_fixture_tables(tmp_path):
    root = project_copy(tmp_path)
    assert datasheet.main(["--root", str(root)]) == 0
    text = (root / "doc/datasheet.md").read_text()
    lines = text.splitlines()
    assert lines[2].startswith("This file is generated by `python3 -m auris.datasheet`")
    headings = [line for line in lines if line.startswith("## ")]
    assert headings[headings.index("## Specification"):][:4] == [
        "## Specification", "## Project rows", "## Capacitor array", "## Sub-ADC"]
    ports = lines[lines.index("## Ports"):lines.index("## Operating conditions")]
    assert all(port in ports for port in MODE_PORTS)
    project = text.split("## Project rows")[1].split("## Capacitor array")[0]
    assert "| `boost_overstress` |" in project and "| `comparator_clock_order` |" in project
    stage = datasheet.extracted_words(datasheet.Project(root).extracted_in("stage"))
    assert f"| 76.41 | +23.6 | met | schematic cells, extracted {stage} |" in project
    specification = text.split("## Specification")[1].split("## Project rows")[0]
    assert "boost_overstress" not in specification and "| `residue_tt` |" in specification
    subadc = text.split("## Sub-ADC")[1].split("## Recorded runs")[0]
    assert "| `threshold_ladder` |" in subadc and "| 5864.64 |" in subadc
    layout = text.split("## Layout")[1]
    for picture in ("cap_array", "comparator", "ladder", "auris_ctrl"):
        assert f"]({picture}_layout.png)" in layout
    sndr = datasheet.Record(root / "runs/spectrum_tt.txt").figure("sndr_low_db")
    assert f"SNDR {datasheet.number(sndr)} dB" in text
    for name in ("residue_tt", "step_tt", "loop_tt", "trim_ratio_tt"):
        assert 5_000 < (root / f"doc/{name}.png").stat().st_size < 60_000
    print("datasheet: built from the typed-out CI tables")


@pytest.mark.parametrize("missing, message", [
    ("runs/curves_tt/loop.txt", "loop.txt: no such file"),
    ("doc/ladder_layout.png", "ladder_layout.png: no such file"),
    ("doc/comparator_layout.png", "comparator_layout.png: no such file"),
    ("runs/ci/subadc_table.md", "subadc_table.md: no such file"),
])
def test_the_datasheet_fails_on_a_missing_record_or_picture(tmp_path, capsys, missing, message):
    root = project_copy(tmp_path)
    (root / missing).unlink()
    assert datasheet.main(["--root", str(root)]) == 1
    assert message in capsys.readouterr().err


def test_the_datasheet_fails_on_a_missing_project_row(tmp_path, capsys):
    root = project_copy(tmp_path)
    path = root / "runs/ci/auris_table.md"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("| least time from the fall of s1e")) + "\n")
    assert datasheet.main(["--root", str(root)]) == 1
    assert "no row comparator_clock_order" in capsys.readouterr().err


# Capacitor array

def array_root(tmp_path, checks_first):
    """The array's tables, with the comparator's own checks before or after the array's."""
    root = subadc_root(tmp_path)
    (root / "signoff").mkdir(exist_ok=True)
    shutil.copy(ROOT / "signoff/cap_array.limits.toml", root / "signoff/cap_array.limits.toml")
    path = root / "runs/ci/cap_array.txt"
    lines = path.read_text().splitlines(keepends=True)
    at = 1 if checks_first else lines.index("signoff extract signoff/cap_array.toml cap_array\n")
    checks = (CASES / "comparator_checks.txt").read_text()
    path.write_text("".join(lines[:at]) + checks + "".join(lines[at:]))
    return root


@pytest.mark.parametrize("checks_first", [True, False])
def test_the_array_figures_are_taken_from_its_own_checks_among_other_cells(tmp_path, checks_first):
    lines = datasheet.array_section(array_root(tmp_path, checks_first), {}, "ced1a6e")
    assert "| LU.b, worst distance to a substrate tie (um) | at most 20 | 0 |" in lines
    assert "| wide-line spacing, worst margin (um) | at least 0 | 0.36 |" in lines
    assert "| wide-line spacing violations | at most 0 | 0 |" in lines
    assert "| LVS | pass, 146 devices and 73 ports match |" in lines
    assert "| non-MIM capacitance of a bridge node (fF) | at most 3 | 12.73 |" in lines


def test_an_array_check_without_its_figure_fails(tmp_path):
    root = array_root(tmp_path, checks_first=False)
    path = root / "runs/ci/cap_array.txt"
    path.write_text(path.read_text().replace("wide_space_violations = 0\n", ""))
    with pytest.raises(DatasheetError, match="no figure wide_space_violations in the wide_space run on cap_array"):
        datasheet.array_section(root, {}, "ced1a6e")
    path.write_text(path.read_text().replace("lu_b: cap_array in", "lu_b: array in"))
    with pytest.raises(DatasheetError, match="no lu_b run on cap_array"):
        datasheet.array_section(root, {}, "ced1a6e")
