# Residue, gain and settling figures
import numpy as np
import pytest

from auris import measure


def test_falling_edges_interpolated_and_rising_ignored():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([1.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.falling_edges(time, value, 0.25) == pytest.approx([1.75, 3.75])


def test_sampling_pairs_each_sample_with_the_next_read():
    time = np.linspace(0, 10, 1001)
    first = np.where(time % 4 < 1, 1.0, 0.0)
    second = np.where((time % 4 >= 2) & (time % 4 < 3), 1.0, 0.0)
    sample_at, read_at = measure.sampling_instants(time, first, second, 0.5, 1, 1)
    assert sample_at[0] == pytest.approx(5.0, abs=0.02)
    assert read_at[0] == pytest.approx(7.0, abs=0.02)


def test_sampling_refuses_too_few_cycles():
    time = np.linspace(0, 10, 1001)
    first = np.where(time % 4 < 1, 1.0, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.sampling_instants(time, first, first, 0.5, 1, 3)


def test_decisions_flag_both_lines_and_mid_rail():
    plus = np.array([1.2, 0.0, 0.0, 1.2, 0.6])
    minus = np.array([0.0, 1.2, 0.0, 1.2, 0.0])
    decision = measure.decisions(plus, minus, 1.2)
    assert decision[:3].tolist() == [1, -1, 0]
    assert np.isnan(decision[3:]).all()


def figures_with(errors, offset=3.6e-3, vin=(0.3, -0.1, 0.2, -0.4), decision=(1, 0, 0, -1)):
    vin = np.array(vin)
    decision = np.array(decision, dtype=float)
    vout = 2 * vin - decision * 0.5 + offset + np.array(errors)
    return measure.residue_figures(vin, vout, decision, np.full(4, 0.5))


@pytest.mark.parametrize("errors", [(0.5e-3, -0.8e-3, 0.3e-3, 0.0), (0.0, 0.3e-3, -0.8e-3, 0.5e-3)])
def test_residue_error_removes_offset_in_either_order(errors):
    figures = figures_with(errors)
    assert figures["residue_error_mv"] == pytest.approx(0.8)
    assert figures["offset_mv"] == pytest.approx(3.6)
    assert figures["code_errors"] == 0


def test_negative_offset_keeps_its_sign():
    assert figures_with((0, 0, 0, 0), offset=-1.5e-3)["offset_mv"] == pytest.approx(-1.5)


def test_wrong_decision_far_from_a_threshold_is_a_code_error():
    # 0.3 V lies 0.175 V above the threshold, beyond the redundancy
    figures = figures_with((0, 0, 0, 0), decision=(0, 0, 0, -1))
    assert figures["code_errors"] >= 1


def test_wrong_decision_within_the_redundancy_is_no_code_error():
    # 0.2 V lies 75 mV above the threshold, so D = +1 or 0 are both fine
    vin = np.array([0.2, 0.2])
    decision = np.array([1.0, 0.0])
    vout = 2 * vin - decision * 0.5
    assert measure.residue_figures(vin, vout, decision, np.full(2, 0.5))["code_errors"] == 0


def test_undefined_decision_and_residue_out_of_range_count():
    # sample 0 leaves +-(vref + 1.95 mV) with a zero mean error, sample 3 is undefined
    vin = np.array([0.25, 0.1, 0.1, 0.1])
    decision = np.array([0.0, 0.0, 0.0, np.nan])
    vout = np.array([0.5 + 2.5e-3, 0.2 - 1.25e-3, 0.2 - 1.25e-3, 0.2])
    figures = measure.residue_figures(vin, vout, decision, np.full(4, 0.5))
    assert figures["code_errors"] == 2


def test_no_defined_decision_fails():
    with pytest.raises(measure.MeasureError):
        measure.residue_figures([0.1], [0.2], [np.nan], [0.5])


def test_gain_error_sign_and_size():
    assert measure.gain_error_pct(0.0625, 0.1251, -0.0625, -0.1251) == pytest.approx(0.08)
    assert measure.gain_error_pct(0.0625, 0.12495, -0.0625, -0.12495) == pytest.approx(-0.04)


def test_gain_error_refuses_swapped_inputs():
    with pytest.raises(measure.MeasureError):
        measure.gain_error_pct(-0.0625, -0.125, 0.0625, 0.125)


def test_settling_error_is_a_magnitude_in_millivolts():
    assert measure.settling_error_mv(0.4990, 0.5) == pytest.approx(1.0)
    assert measure.settling_error_mv(0.5, 0.4990) == pytest.approx(1.0)


def test_average_power_over_a_window():
    time = np.linspace(0, 4, 401)
    power = np.where(time < 2, 1.0, 3.0)
    assert measure.average_power(time, power, 0.0, 4.0) == pytest.approx(2.0, abs=0.01)
    assert measure.average_power(time, power, 2.5, 3.5) == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, power, 1.0, 5.0)


def test_sampling_refuses_more_cycles_than_its_testbench_runs():
    time = np.linspace(0, 10, 1001)
    first = np.where(time % 4 < 1, 1.0, 0.0)
    second = np.where((time % 4 >= 2) & (time % 4 < 3), 1.0, 0.0)
    with pytest.raises(measure.MeasureError, match="2 complete cycles, expected 1"):
        measure.sampling_instants(time, first, second, 0.5, 0, 1)
