# Stage testbench figures
import pathlib

import numpy as np
import pytest

from auris import measure, post, waveform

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


SUPPLY = 1.2
VREF = 0.5
HEADER = "time vin vout vref v(dp) v(dm) v(ph1e) v(ph2e) v(vdd) vocm v(vcm)"


def write_cycles(path, cycles, vcm=0.6):
    """Write a run of cycles, each (period, vin, vout, D, output common mode), as wrdata does."""
    rows, start = [], 0.0
    for period, vin, vout, decision, vocm in cycles:
        time = start + np.arange(0, period, 0.5e-9)
        within = time - start
        hold = within >= period / 2
        ph1e = np.where(within < 0.4725 * period, SUPPLY, 0.0)
        ph2e = np.where(hold & (within < 0.9725 * period), SUPPLY, 0.0)
        dp = np.where(hold & (decision == 1), SUPPLY, 0.0)
        dm = np.where(hold & (decision == -1), SUPPLY, 0.0)
        full = np.ones_like(time)
        rows.append(np.column_stack([time, vin * full, np.where(hold, vout, 0.0), VREF * full,
                                     dp, dm, ph1e, ph2e, SUPPLY * full,
                                     np.where(hold, vocm, 0.6), vcm * full]))
        start += period
    np.savetxt(path, np.vstack(rows), header=HEADER, comments="")


def ramp_cycles(warm, errors, offset=1e-3):
    """A full-scale ramp with one error per sample, after `warm` cycles at its first level."""
    levels = np.linspace(-0.5, 0.5, len(errors))
    cycles = []
    for vin, error in zip([levels[0]] * warm + list(levels), [0.0] * warm + list(errors)):
        decision = 1 if vin > VREF / 4 else (-1 if vin < -VREF / 4 else 0)
        cycles.append((200e-9, vin, 2 * vin - decision * VREF + offset + error, decision, 0.6))
    return cycles


def add_power(path, supply_w=0.5e-3, refp_w=0.01e-3, refn_w=-0.02e-3):
    data = np.loadtxt(path, skiprows=1)
    full = np.ones((len(data), 1))
    data = np.hstack([data, supply_w * full, refp_w * full, refn_w * full, 0 * full])
    np.savetxt(path, data, header=HEADER + " pvdd prefp prefn pvcm", comments="")


RAMP_ERRORS = [0.4e-3, 0.1e-3, 0.0, -0.2e-3, 0.2e-3, 0.0, -0.1e-3, -0.4e-3]


@pytest.mark.parametrize("errors", [RAMP_ERRORS, RAMP_ERRORS[::-1]])
def test_ramp_takes_the_worst_of_its_samples_in_either_order(tmp_path, errors):
    write_cycles(tmp_path / "ramp.dat", ramp_cycles(post.RAMP_WARM_UP, errors))
    assert post.ramp(tmp_path)["static_error_mv"] == pytest.approx(0.4, abs=1e-6)


def test_ramp_with_the_full_ramp_fails(tmp_path):
    write_cycles(tmp_path / "ramp.dat", ramp_cycles(post.RAMP_WARM_UP, [0.0] * 32))
    with pytest.raises(measure.MeasureError, match="expected"):
        post.ramp(tmp_path)


def stage_nodes(peaks=(), edges=((94.5, 95.0, 95.3),), supply=SUPPLY):
    """Stage node record: every node at 0 V except the supply, given peaks and clock edges.

    A peak is (column, volts), held for 1 ns in the middle of the record. An edge is the fall
    of ph1e, the fall of s1e and the rise of clkc of one cycle, in ns.
    """
    time = np.arange(0, 200.0 * len(edges), 0.05) * 1e-9
    data = {name: np.zeros_like(time) for name in post.node_columns()}
    data["v(vdd)"] = supply * np.ones_like(time)
    for column, volts in peaks:
        data[column] = np.where(np.abs(time - 50e-9) < 0.5e-9, volts, data[column])
    high = lambda start, stop: np.where((time >= start * 1e-9) & (time < stop * 1e-9), supply, 0.0)
    for cycle, (early, opened, fired) in enumerate(edges):
        offset = 200.0 * cycle
        data["v(ph1e)"] = data["v(ph1e)"] + high(offset, offset + early)
        data["v(xdut.s1e)"] = data["v(xdut.s1e)"] + high(offset + 0.3, offset + opened)
        data["v(xdut.clkc)"] = data["v(xdut.clkc)"] + high(offset + fired, offset + 190)
    return dict(data, time=time)


def write_stage_nodes(path, data):
    names = ["time"] + post.node_columns()
    np.savetxt(path, np.column_stack([data[name] for name in names]), header=" ".join(names), comments="")


def test_stage_gives_residue_offset_and_power(tmp_path):
    errors = [0.0] * post.STAGE_SAMPLES
    errors[0], errors[9] = -0.7e-3, 0.3e-3
    write_cycles(tmp_path / "stage.dat", ramp_cycles(post.STAGE_WARM_UP, errors, offset=-2e-3))
    add_power(tmp_path / "stage.dat")
    write_stage_nodes(tmp_path / "stage_nodes.dat", stage_nodes())
    figures = post.stage(tmp_path)
    assert figures["residue_error_mv"] == pytest.approx(0.7 - 0.4 / 32, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(-2.0 - 0.4 / 32, abs=1e-6)
    assert figures["code_errors"] == 0
    assert figures["power_mw"] == pytest.approx(0.53, rel=1e-3)
    assert figures["boost_overstress_mv"] == 0


def test_stage_without_its_node_record_fails(tmp_path):
    write_cycles(tmp_path / "stage.dat", ramp_cycles(post.STAGE_WARM_UP, [0.0] * post.STAGE_SAMPLES))
    add_power(tmp_path / "stage.dat")
    with pytest.raises(waveform.WaveformError, match="no such waveform"):
        post.stage(tmp_path)


def test_booster_list_holds_every_device_of_the_switch_bench():
    devices = {name: (gate, source, drain) for name, gate, source, drain in post.boosted_devices()}
    assert len(devices) == 6 * 9 + 8
    assert devices["input_p_discharge"] == ("s1b", "vss", "input_p_bottom")
    assert devices["reset_out_assist"] == ("s2b", "outp", "reset_out_bottom")
    assert devices["flip_n_switch0"] == ("flip_n_gate", "outn", "bfn")
    assert post.stage_column("outn") == "v(voutn)"
    assert post.stage_column("bfn") == "v(xdut.bfn)"
    assert post.stage_column("flip_n_gate") == "v(xdut.xswitches.flip_n_gate)"


@pytest.mark.parametrize("first, second", [(1.25, 1.35), (1.35, 1.25)])
def test_booster_stress_takes_the_worse_device_in_both_orders(first, second):
    # each control node first meets its booster's lift device
    peaks = [("v(xdut.xswitches.input_p_control)", first),
             ("v(xdut.xswitches.flip_n_control)", second)]
    stress, device = post.boost_stress(stage_nodes(peaks))
    assert stress == pytest.approx(max(first, second))
    assert device == ("input_p_lift" if first > second else "flip_n_lift")


@pytest.mark.parametrize("peak, expected", [(1.25, 50.0), (1.1, 0.0)])
def test_booster_overstress_is_above_the_supply_and_never_negative(peak, expected):
    figures = post.node_figures(stage_nodes([("v(xdut.xswitches.reset_first_control)", peak)]))
    assert figures["boost_overstress_mv"] == pytest.approx(expected, abs=1e-9)


def test_clock_order_takes_the_least_lead_of_every_cycle():
    figures = post.node_figures(stage_nodes(edges=((94.5, 95.0, 95.3), (94.5, 95.1, 95.2))))
    assert figures["clkc_after_s1e_ns"] == pytest.approx(0.1, abs=0.06)
    assert figures["s1e_fall_ns"] == pytest.approx(0.6, abs=0.06)
    assert figures["clkc_rise_ns"] == pytest.approx(0.7, abs=0.06)


def test_comparator_clock_before_s1e_gives_a_negative_lead():
    figures = post.node_figures(stage_nodes(edges=((94.5, 95.3, 95.0),)))
    assert figures["clkc_after_s1e_ns"] == pytest.approx(-0.3, abs=0.06)


def test_stage_without_its_power_fails(tmp_path):
    write_cycles(tmp_path / "stage.dat", ramp_cycles(post.STAGE_WARM_UP, [0.0] * post.STAGE_SAMPLES))
    with pytest.raises(waveform.WaveformError, match="missing"):
        post.stage(tmp_path)


def step_cycles(fast, settled, warm=2, stretch=10, period=200e-9):
    before = [(period, -0.5, -0.5, -1, 0.6)] * warm
    return before + [(period, 0.5, fast, 1, 0.6), (period, -0.5, -0.5, -1, 0.6),
                     (stretch * period, 0.5, settled, 1, 0.6)]


def test_step_compares_the_fast_cycle_with_the_stretched_one(tmp_path):
    write_cycles(tmp_path / "step.dat", step_cycles(0.4995, 0.5002))
    assert post.step(tmp_path)["settling_error_mv"] == pytest.approx(0.7, abs=1e-6)


def test_step_finds_the_cycles_after_a_longer_warm_up(tmp_path):
    write_cycles(tmp_path / "step.dat", step_cycles(0.50003, 0.5, warm=8, period=100e-9))
    assert post.step(tmp_path)["settling_error_mv"] == pytest.approx(0.03, abs=1e-6)


def test_step_hold_phase_is_that_of_the_measured_cycle(tmp_path):
    write_cycles(tmp_path / "step.dat", step_cycles(0.4995, 0.5002))
    data = waveform.read(tmp_path / "step.dat", post.STAGE_COLUMNS)
    start, read_at, final = post.step_hold(data)
    assert start == pytest.approx(499.75e-9, abs=1e-12)
    assert read_at == pytest.approx(594.25e-9, abs=1e-12)
    assert final == pytest.approx(0.5002, abs=1e-9)


def test_step_hold_phase_of_a_short_run_fails(tmp_path):
    write_cycles(tmp_path / "step.dat", step_cycles(0.4995, 0.5002)[-3:])
    data = waveform.read(tmp_path / "step.dat", post.STAGE_COLUMNS)
    with pytest.raises(measure.MeasureError):
        post.step_hold(data)


def test_step_without_its_stretched_cycle_fails(tmp_path):
    write_cycles(tmp_path / "step.dat", step_cycles(0.4995, 0.5, stretch=1))
    with pytest.raises(measure.MeasureError, match="stretched"):
        post.step(tmp_path)


def test_step_with_another_input_fails(tmp_path):
    cycles = step_cycles(0.4995, 0.5)
    cycles[-3] = (200e-9, 0.1, 0.2, 0, 0.6)
    write_cycles(tmp_path / "step.dat", cycles)
    with pytest.raises(measure.MeasureError):
        post.step(tmp_path)


def startup_cycles(right_from, count=post.STARTUP_CYCLES):
    # common mode 30 mV off and the residue 5 mV off until the cycle right_from (1-based)
    return [(200e-9, 0.3, 0.1 + (5e-3 if cycle < right_from - 1 else 0.0), 1,
             0.63 if cycle < right_from - 1 else 0.604) for cycle in range(count)]


def write_startup(folder, low, high, lost=0):
    # both starting charges, the first `lost` cycles with clocks too low to sample
    for name, cycles in (("startup_low.dat", low), ("startup_high.dat", high)):
        write_cycles(folder / name, cycles)
        if lost:
            data = np.loadtxt(folder / name, skiprows=1)
            data[data[:, 0] < lost * 200e-9, 6:8] = 0.2
            np.savetxt(folder / name, data, header=HEADER, comments="")


@pytest.mark.parametrize("right_from", [1, 6, 10])
def test_startup_counts_the_first_right_cycle(tmp_path, right_from):
    write_startup(tmp_path, startup_cycles(right_from), startup_cycles(1))
    assert post.startup(tmp_path)["startup_cycles"] == right_from


def test_startup_takes_the_worse_start_in_both_orders(tmp_path):
    write_startup(tmp_path, startup_cycles(4), startup_cycles(7))
    figures = post.startup(tmp_path)
    assert (figures["startup_cycles"], figures["startup_cycles_low"]) == (7, 4)
    write_startup(tmp_path, startup_cycles(7), startup_cycles(4))
    assert post.startup(tmp_path)["startup_cycles"] == 7


def test_startup_counts_a_cycle_too_early_to_sample(tmp_path):
    write_startup(tmp_path, startup_cycles(1), startup_cycles(1), lost=1)
    assert post.startup(tmp_path)["startup_cycles"] == 2


def test_startup_stopped_after_three_right_cycles_counts(tmp_path):
    write_startup(tmp_path, startup_cycles(4, count=6), startup_cycles(7, count=9))
    figures = post.startup(tmp_path)
    assert (figures["startup_cycles_low"], figures["startup_cycles_high"]) == (4, 7)


def test_startup_that_never_settles_counts_above_the_limit(tmp_path):
    write_startup(tmp_path, startup_cycles(1), startup_cycles(11))
    figures = post.startup(tmp_path)
    assert figures["startup_cycles"] == post.STARTUP_CYCLES + 1
    assert figures["startup_cycles_low"] == 1


def test_startup_steady_but_wrong_residue_never_starts(tmp_path):
    # the same residue every cycle, 5 mV from 2 vin - D vref
    steady = [(200e-9, 0.3, 0.105, 1, 0.604)] * post.STARTUP_CYCLES
    write_startup(tmp_path, steady, startup_cycles(1))
    assert post.startup(tmp_path)["startup_cycles"] == post.STARTUP_CYCLES + 1


def test_startup_residue_with_the_decision_added_never_starts(tmp_path):
    swapped = [(200e-9, 0.3, 1.1, 1, 0.604)] * post.STARTUP_CYCLES
    write_startup(tmp_path, startup_cycles(1), swapped)
    assert post.startup(tmp_path)["startup_cycles_high"] == post.STARTUP_CYCLES + 1


@pytest.mark.parametrize("error, expected", [(1.5e-3, 1), (-1.5e-3, 1), (2.5e-3, 13), (-2.5e-3, 13)])
def test_startup_residue_budget_is_1_95_mv(tmp_path, error, expected):
    cycles = [(200e-9, 0.3, 0.1 + error, 1, 0.604)] * post.STARTUP_CYCLES
    write_startup(tmp_path, cycles, startup_cycles(1))
    assert post.startup(tmp_path)["startup_cycles"] == expected


def test_startup_stopped_before_three_right_cycles_fails(tmp_path):
    write_startup(tmp_path, startup_cycles(3), startup_cycles(8, count=9))
    with pytest.raises(measure.MeasureError, match="stopped at cycle 9"):
        post.startup(tmp_path)


def test_startup_beyond_its_limit_fails(tmp_path):
    write_startup(tmp_path, startup_cycles(3, count=post.STARTUP_CYCLES + 1), startup_cycles(3))
    with pytest.raises(measure.MeasureError, match="at most"):
        post.startup(tmp_path)


def test_startup_without_its_second_run_fails(tmp_path):
    write_cycles(tmp_path / "startup_low.dat", startup_cycles(3))
    with pytest.raises(waveform.WaveformError):
        post.startup(tmp_path)


def write_sine(path, delay, errors=None, undefined=(), cycles=None, period=200e-9):
    """Write a sine run as the testbench does: 7 periods, then 15 from the gap on.

    Each sample is taken `delay` after the early phase falls. errors maps (periods, sample) to
    a residue error, and undefined lists the (periods, sample) whose dp and dm are both high.
    """
    count = cycles or post.SINE_WARM_UP + 32 + post.SINE_GAP + 32
    time = np.arange(0, count * period, 0.25e-9)
    within = time % period
    cycle = (time // period).astype(int)
    change = post.SINE_RECORDS[15] - post.SINE_GAP
    periods = np.where(cycle < change, 7, 15)
    omega = 2 * np.pi * periods / (32 * period)
    vin = 0.5 * np.sin(omega * time)
    sampled = 0.5 * np.sin(omega * (cycle * period + 0.4725 * period + delay))
    decision = np.where(sampled > VREF / 4, 1, np.where(sampled < -VREF / 4, -1, 0))
    vout = 2 * sampled - decision * VREF
    both = np.zeros_like(time, dtype=bool)
    for (record, sample), error in (errors or {}).items():
        vout = vout + np.where(cycle == post.SINE_RECORDS[record] + sample, error, 0.0)
    for record, sample in undefined:
        both |= cycle == post.SINE_RECORDS[record] + sample
    hold = within >= period / 2
    full = np.ones_like(time)
    columns = [time, vin, np.where(hold, vout, 0.0), VREF * full,
               np.where(hold & ((decision == 1) | both), SUPPLY, 0.0),
               np.where(hold & ((decision == -1) | both), SUPPLY, 0.0),
               np.where(within < 0.4725 * period, SUPPLY, 0.0),
               np.where(hold & (within < 0.9725 * period), SUPPLY, 0.0), SUPPLY * full]
    np.savetxt(path, np.column_stack(columns), comments="",
               header="time vin vout vref v(dp) v(dm) v(ph1e) v(ph2e) v(vdd)")


def test_sine_removes_a_constant_delay(tmp_path):
    write_sine(tmp_path / "sine.dat", 1.2e-9)
    figures = post.sine(tmp_path)
    assert figures["sine_7_delay_ns"] == pytest.approx(1.2, abs=0.15)
    assert figures["sine_15_delay_ns"] == pytest.approx(1.2, abs=0.15)
    assert figures["sine_error_mv"] < 0.05
    assert (tmp_path / "sine_15_samples.txt").read_text().count("\n") == 33


def test_sine_fits_a_lagging_delay_without_an_undefined_decision(tmp_path):
    # the held input lags the pins, and a sample with dp and dm both high stays out of the fit
    write_sine(tmp_path / "sine.dat", -1.9e-9, undefined=[(7, 3)])
    figures = post.sine(tmp_path)
    assert figures["sine_7_delay_ns"] == pytest.approx(-1.9, abs=0.15)
    assert figures["sine_15_delay_ns"] == pytest.approx(-1.9, abs=0.15)
    assert figures["sine_7_code_errors"] == 1
    assert figures["sine_15_code_errors"] == 0
    assert figures["sine_error_mv"] < 0.05


@pytest.mark.parametrize("first, second", [(0.4e-3, 0.8e-3), (0.8e-3, 0.4e-3)])
def test_sine_takes_the_worse_record_in_both_orders(tmp_path, first, second):
    write_sine(tmp_path / "sine.dat", 0.0, {(7, 5): first, (15, 9): second})
    figures = post.sine(tmp_path)
    assert figures["sine_error_mv"] == pytest.approx(1e3 * max(first, second) * 31 / 32, rel=0.1)
    assert figures["sine_7_error_mv"] == pytest.approx(1e3 * first * 31 / 32, rel=0.1)
    assert figures["sine_15_error_mv"] == pytest.approx(1e3 * second * 31 / 32, rel=0.1)
    assert figures["sine_7_code_errors"] == 0


def test_sine_run_cut_short_fails(tmp_path):
    write_sine(tmp_path / "sine.dat", 0.0, cycles=post.SINE_WARM_UP + 32 + post.SINE_GAP + 31)
    with pytest.raises(measure.MeasureError):
        post.sine(tmp_path)


def test_sine_without_its_run_fails(tmp_path):
    assert post.main(["sine", str(tmp_path)]) == 1
