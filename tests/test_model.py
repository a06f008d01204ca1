# Stage model parameters and runs
import numpy as np
import pytest

from auris import measure, model, records

STEP = 0.00098


def typed_parameters(path, centre=1.0, a0=1e9, tau_ns=5.0, offset=0.0, odd=0.0, **changes):
    values = {"vref": 0.5, "a0": a0, "beta": 0.4, "tau_ns": tau_ns, "offset_v": offset,
              "odd_per_v2": odd, "threshold_high_v": 0.125, "threshold_low_v": -0.125,
              "ratio": [centre + (code - 15.5) * STEP for code in range(32)]}
    values.update(changes)
    model.write_parameters(path, values)
    return values


def test_odd_term_and_offset_are_fitted():
    values = {"vref": 0.5, "a0": 6000.0, "beta": 0.4, "tau_ns": 6.0, "ratio": [1.0007] * 32}
    vin = np.linspace(-0.5, 0.5, 32)
    decision = measure.ideal_decisions(vin, 0.5)
    hold = 94.5e-9
    linear = model.linear_residue(values, vin, decision, 15)
    settled = 1 - np.exp(-hold / 6e-9)
    vout = settled * (linear + 3e-4 + 0.002 * linear ** 3)
    offset, odd = model.fit_odd(values, vin, decision, vout, 15, hold)
    assert offset == pytest.approx(3e-4, abs=1e-9)
    assert odd == pytest.approx(0.002, rel=1e-6)


def test_linear_residue_follows_the_equation():
    values = {"vref": 0.5, "a0": 1000.0, "beta": 0.5, "ratio": [1.01] * 32}
    # D = +1 takes r vref away, and the finite gain divides by 1 + 1/(A0 beta)
    assert model.linear_residue(values, 0.3, 1, 3) == pytest.approx((2.01 * 0.3 - 1.01 * 0.5) / 1.002)
    assert model.linear_residue(values, -0.3, -1, 3) == pytest.approx(-(2.01 * 0.3 - 1.01 * 0.5) / 1.002)


def test_time_constant_of_an_exponential():
    time = np.arange(0, 90e-9, 0.1e-9)
    # slewing for 10 ns, then one time constant of 4 ns towards 0.5 V
    output = np.where(time < 10e-9, 0.04 * time / 1e-9, 0.5 - 0.1 * np.exp(-(time - 10e-9) / 4e-9))
    assert model.fit_time_constant(time, output, 0.5) == pytest.approx(4e-9, rel=1e-3)
    assert model.fit_time_constant(time, -output, -0.5) == pytest.approx(4e-9, rel=1e-3)


def test_step_that_never_settles_fails():
    time = np.arange(0, 90e-9, 0.1e-9)
    with pytest.raises(model.ModelError):
        model.fit_time_constant(time, 0.2 * np.ones_like(time), 0.5)
    with pytest.raises(model.ModelError):
        model.fit_time_constant(time, 0.5 - 0.01 * np.exp(time / 50e-9), 0.5)


def test_parameters_read_back_and_garbled_ones_fail(tmp_path):
    path = tmp_path / "stage.params"
    values = typed_parameters(path, tau_ns=6.5)
    read = model.read_parameters(path)
    assert read["tau_ns"] == 6.5 and read["ratio"] == pytest.approx(values["ratio"])

    lines = path.read_text().splitlines()
    (tmp_path / "missing.params").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(model.ModelError):
        model.read_parameters(tmp_path / "missing.params")
    (tmp_path / "garbled.params").write_text("\n".join(lines[:3] + ["tau_ns six"] + lines[4:]) + "\n")
    with pytest.raises(model.ModelError):
        model.read_parameters(tmp_path / "garbled.params")


def test_figures_are_read_from_printed_lines():
    found = records.figures("dc_gain_db = 75.9\nloop: case 0\nfeedback_factor = 0.376\nnote = text\n")
    assert found == {"dc_gain_db": 75.9, "feedback_factor": 0.376}


def test_includes_are_typed_in(tmp_path):
    (tmp_path / "part.spice").write_text("r1 a b 1k\n")
    lines = ["* title", ".include part.spice", ".include /abs/models.lib", ".end"]
    assert model.inline(lines, tmp_path) == ["* title", "r1 a b 1k", ".include /abs/models.lib", ".end"]


def test_stage_part_runs_eight_samples_after_the_level_before(tmp_path):
    deck = model.stage_part(1, tmp_path, "/header.spice", "/cells.spice")
    text = deck.read_text()
    assert text.splitlines()[1:3] == [".include /header.spice", ".include /cells.spice"]
    assert ".param samples=8" in text and ".param samples=32" not in text
    assert "samples 8 to 15" in text and "input_stage" not in text

    # the warm-up holds sample 7 of the whole ramp, the first kept sample is sample 8
    stage = model.stimulus().STAGE
    points = text.split("vsrcp srcp 0 pwl(")[1].splitlines()
    assert points[1] == f"+ 0 {{vcm - {abs(stage[7]):.6f}*vref/2}}"
    assert points[3] == f"+ {{twarm - tsample/2 + 1n}} {{vcm - {abs(stage[8]):.6f}*vref/2}}"


def test_a_deck_without_the_line_to_replace_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.write_deck("stage", tmp_path, "/header.spice", "/cells.spice", {".param samples=16": ""})


def test_model_settles_to_its_residue(tmp_path):
    print("running the model in Icarus")
    typed_parameters(tmp_path / "stage.params", offset=1e-3)
    inputs = [0.1, 0.2, -0.2]
    table = model.run_model(tmp_path, tmp_path / "stage.params", inputs, code=15)
    settled = 1 - np.exp(-94.5 / 5.0)
    ratio = 1 - 0.5 * STEP
    expected = [(1 + ratio) * 0.1, (1 + ratio) * 0.2 - ratio * 0.5, -(1 + ratio) * 0.2 + ratio * 0.5]
    assert list(table["d"]) == [0, 1, -1]
    assert table["residue_v"] == pytest.approx(settled * (np.array(expected) + 1e-3), abs=1e-9)

    # the ideal back end and the correction give the 9-bit code
    assert list(table["code"]) == [int(np.floor((0.1 / 0.5 + 1) * 256)), int(np.floor((0.2 / 0.5 + 1) * 256)),
                                   int(np.floor((-0.2 / 0.5 + 1) * 256))]


def test_model_without_a_parameter_fails(tmp_path):
    path = tmp_path / "stage.params"
    typed_parameters(path)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("tau_ns")))
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path, path, [0.1], code=15)


def test_trim_on_the_model_finds_the_best_code(tmp_path):
    # a part whose gain is right near code 21
    path = tmp_path / "stage.params"
    typed_parameters(path, centre=1 - 5.6 * STEP)
    result = model.model_trim(path, tmp_path, 0.5)
    assert result["model_trim_code"] == 21
    assert abs(result["model_gain_error_trimmed_pct"]) < 0.05
    assert result["model_gain_error_untrimmed_pct"] < -0.2


def test_time_constant_of_a_short_step_run_names_its_file(tmp_path):
    from test_post import step_cycles, write_cycles
    write_cycles(tmp_path / "step.dat", step_cycles(0.4995, 0.5002)[-3:])
    with pytest.raises(model.ModelError, match="step.dat: 3 complete cycles"):
        model.time_constant(tmp_path / "step.dat")
