# Stage testbench figures
import argparse
import os
import pathlib
import sys

import numpy as np

from . import measure, waveform

STAGE_COLUMNS = ["vin", "vout", "vref", "v(dp)", "v(dm)", "v(ph1e)", "v(ph2e)", "v(vdd)"]
POWER_COLUMNS = ["pvdd", "prefp", "prefn", "pvcm"]

# warm-up cycles and measured samples of the testbenches, and the limit of the start-up
# testbench
STAGE_WARM_UP = 2
STAGE_SAMPLES = 32
RAMP_WARM_UP = 2
RAMP_SAMPLES = 8
STARTUP_CYCLES = 12


def run_folder(argument):
    folder = argument or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("no run folder given and SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def sampled_cycles(data, skip, count=None):
    """Pin values of each measured cycle: vin at sampling, vout, vref and D at the read.

    Without a count, every complete cycle after the first `skip` is measured.
    """
    time = data["time"]
    supply = float(np.median(data["v(vdd)"]))
    if count is None:
        pairs = measure.cycle_pairs(time, data["v(ph1e)"], data["v(ph2e)"], supply / 2)
        count = len(pairs) - skip
    sample_at, read_at = measure.sampling_instants(
        time, data["v(ph1e)"], data["v(ph2e)"], supply / 2, skip, count)
    at_read = {name: np.interp(read_at, time, data[name]) for name in ("vout", "vref", "v(dp)", "v(dm)")}
    return {
        "sample_at": sample_at,
        "read_at": read_at,
        "vin": np.interp(sample_at, time, data["vin"]),
        "vout": at_read["vout"],
        "vref": at_read["vref"],
        "decision": measure.decisions(at_read["v(dp)"], at_read["v(dm)"], supply),
    }


def step_hold(data):
    """Start and read instant of the step testbench's measured hold phase, and its settled value.

    The measured step is the third cycle from the end and the stretched copy the last, as the
    step testbench runs them. The hold phase starts at the rise of ph2e.
    """
    cycles = sampled_cycles(data, 0)
    if len(cycles["vin"]) < 4:
        raise measure.MeasureError(f"{len(cycles['vin'])} complete cycles, expected at least 4")
    fast, settled = len(cycles["vin"]) - 3, len(cycles["vin"]) - 1
    supply = float(np.median(data["v(vdd)"]))
    starts = measure.falling_edges(data["time"], -data["v(ph2e)"], -supply / 2)
    starts = starts[starts < cycles["read_at"][fast]]
    if not starts.size:
        raise measure.MeasureError("no hold phase before the measured read")
    return starts[-1], cycles["read_at"][fast], cycles["vout"][settled]


def write_table(path, cycles, errors_mv):
    with open(path, "w") as table:
        table.write("sample  vin_mv  D  residue_mv  error_mv\n")
        for index, (vin, decision, vout, error) in enumerate(
                zip(cycles["vin"], cycles["decision"], cycles["vout"], errors_mv)):
            shown = "x" if np.isnan(decision) else f"{int(decision):+d}"
            table.write(f"{index:6d}  {1e3 * vin:7.2f}  {shown:>2}  {1e3 * vout:9.3f}  {error:8.3f}\n")


def residue_bench(folder, name, skip, count, with_power):
    # read and sample the stage pins
    columns = STAGE_COLUMNS + (POWER_COLUMNS if with_power else [])
    data = waveform.read(folder / f"{name}.dat", columns)
    cycles = sampled_cycles(data, skip, count)
    figures = measure.residue_figures(cycles["vin"], cycles["vout"], cycles["decision"], cycles["vref"])
    write_table(folder / f"{name}_samples.txt", cycles, figures["errors_mv"])

    # average power over whole cycles
    if with_power:
        start, stop = cycles["sample_at"][0], cycles["sample_at"][-1]
        supply = measure.average_power(data["time"], data["pvdd"], start, stop)
        references = sum(abs(measure.average_power(data["time"], data[column], start, stop))
                         for column in ("prefp", "prefn", "pvcm"))
        figures["power_mw"] = 1e3 * (supply + references)
    return figures


# Each booster as its opening clock, that clock's complement, the signal it follows and the
# terminals of the switches it drives, in the names of the switches cell's ports.
BOOSTERS = {
    "input_p": ("s1", "s1b", "vinp", [("bsp", "vinp"), ("bfp", "vinp")]),
    "input_n": ("s1", "s1b", "vinn", [("bsn", "vinn"), ("bfn", "vinn")]),
    "flip_p": ("s2", "s2b", "outp", [("outp", "bfp")]),
    "flip_n": ("s2", "s2b", "outn", [("outn", "bfn")]),
    "reset_out": ("s2b", "s2", "outp", [("outn", "outp")]),
    "reset_first": ("s2b", "s2", "v1p", [("v1n", "v1p")]),
}

# stage nets of the switches cell's ports, as the stage testbench names them
STAGE_NETS = {"vss": None, "vdd": "v(vdd)", "vinp": "v(vinp)", "vinn": "v(vinn)",
              "outp": "v(voutp)", "outn": "v(voutn)"}


def boosted_devices():
    """Every boosted device and switch as (name, gate, source, drain), in port names."""
    devices = []
    for booster, (clock, complement, signal, switched) in BOOSTERS.items():
        gate, top, bottom, control = (f"{booster}_{node}" for node in ("gate", "top", "bottom", "control"))
        devices += [
            (f"{booster}_discharge", complement, "vss", bottom),
            (f"{booster}_charge", gate, "vdd", top),
            (f"{booster}_follow", gate, signal, bottom),
            (f"{booster}_assist", clock, signal, bottom),
            (f"{booster}_lift", control, top, gate),
            (f"{booster}_start", clock, bottom, control),
            (f"{booster}_hold", gate, bottom, control),
            (f"{booster}_release", clock, "vdd", control),
            (f"{booster}_drop", control, bottom, gate),
        ]
        devices += [(f"{booster}_switch{index}", gate, source, drain)
                    for index, (source, drain) in enumerate(switched)]
    return devices


def stage_column(node):
    """Column of the stage testbench's node record that holds a switches-cell node."""
    if node in STAGE_NETS:
        return STAGE_NETS[node]
    if any(node.startswith(booster + "_") for booster in BOOSTERS):
        return f"v(xdut.xswitches.{node})"
    return f"v(xdut.{node})"


def boost_stress(data):
    """Largest gate-source or gate-drain voltage of any boosted device, with its device."""
    zero = np.zeros_like(data["time"])
    worst, where = -1.0, None
    for name, gate, source, drain in boosted_devices():
        values = {node: zero if stage_column(node) is None else data[stage_column(node)]
                  for node in (gate, source, drain)}
        peak = max(np.abs(values[gate] - values[source]).max(), np.abs(values[gate] - values[drain]).max())
        if peak > worst:
            worst, where = peak, name
    return worst, where


def clock_order(data, supply):
    """Least time from the fall of s1e to the rise of the comparator clock, over every cycle.

    Also gives both edges of that cycle after the fall of ph1e at the pins.
    """
    time, level = data["time"], supply / 2
    early = measure.falling_edges(time, data["v(ph1e)"], level)
    opened = measure.falling_edges(time, data["v(xdut.s1e)"], level)
    fired = measure.falling_edges(time, -data["v(xdut.clkc)"], -level)
    rows = []
    for start in early:
        after_open, after_fire = opened[opened > start], fired[fired > start]
        if after_open.size and after_fire.size:
            rows.append((after_fire[0] - after_open[0], after_open[0] - start, after_fire[0] - start))
    if not rows:
        raise measure.MeasureError("no cycle with a fall of s1e and a rise of clkc after ph1e")
    return min(rows)


def node_columns():
    boosted = {stage_column(node) for _, *nodes in boosted_devices() for node in nodes} - {None}
    return sorted(boosted) + ["v(ph1e)", "v(xdut.s1e)", "v(xdut.clkc)"]


def node_figures(data):
    """Booster stress above the supply, and the order of s1e and the comparator clock."""
    supply = float(data["v(vdd)"].max())
    stress, device = boost_stress(data)
    print(f"stage: largest booster stress {stress:.4f} V at {device} on a {supply:.3f} V supply",
          file=sys.stderr)
    lead, opened, fired = clock_order(data, supply)
    return {
        "boost_stress_v": stress,
        "boost_overstress_mv": max(0.0, 1e3 * (stress - supply)),
        "clkc_after_s1e_ns": 1e9 * lead,
        "s1e_fall_ns": 1e9 * opened,
        "clkc_rise_ns": 1e9 * fired,
    }


def stage(folder):
    figures = residue_bench(folder, "stage", STAGE_WARM_UP, STAGE_SAMPLES, with_power=True)
    result = {key: figures[key] for key in ("residue_error_mv", "code_errors", "offset_mv", "power_mw")}
    result.update(node_figures(waveform.read(folder / "stage_nodes.dat", node_columns())))
    return result


def ramp(folder):
    figures = residue_bench(folder, "ramp", RAMP_WARM_UP, RAMP_SAMPLES, with_power=False)
    return {"static_error_mv": figures["residue_error_mv"]}


def step(folder):
    # the step at fclk, one cycle back at -vref, then the stretched step
    data = waveform.read(folder / "step.dat", STAGE_COLUMNS)
    cycles = sampled_cycles(data, 0)
    if len(cycles["vin"]) < 4:
        raise measure.MeasureError(f"{len(cycles['vin'])} complete cycles, expected at least 4")
    length = cycles["read_at"] - cycles["sample_at"]
    if not (length[-1] > 5 * length[0] and (length[:-1] < 2 * length[0]).all()):
        raise measure.MeasureError("the last cycle, and only that one, must be stretched")
    fast, settled = len(length) - 3, len(length) - 1
    if abs(cycles["vin"][fast] - cycles["vin"][settled]) > 1e-3:
        raise measure.MeasureError("the fast and the stretched cycle sampled different inputs")
    quarter = cycles["vref"][fast] / 4
    if not (cycles["vin"][fast] > quarter and cycles["vin"][fast - 1] < -quarter):
        raise measure.MeasureError("the measured cycle is no step from D = -1 to D = +1")
    return {"settling_error_mv": measure.settling_error_mv(cycles["vout"][fast], cycles["vout"][settled])}


SINE_DELAYS = np.arange(-5e-9, 5e-9, 1e-12)

# cycles of the sine testbench: warm-up, 32 samples at 7 periods, a gap, 32 samples at 15 periods
SINE_WARM_UP = 16
SINE_GAP = 2
SINE_RECORDS = {7: SINE_WARM_UP, 15: SINE_WARM_UP + 32 + SINE_GAP}


def sine_record(data, cycles, table):
    """Worst residue error of a sine record once the stage's own constant delay is removed.

    A delay common to every sample only shifts the sampled sine in time, so the input is read
    at the sampling instant plus the delay that fits the residue best in the least-squares
    sense. What remains is the error that depends on the signal, tracking that varies with the
    input level included.
    """
    defined = np.isfinite(cycles["decision"])
    if not defined.any():
        raise measure.MeasureError(f"{table.name}: no sample has a defined decision")

    # input at every trial delay, one row each
    instants = cycles["sample_at"][np.newaxis, :] + SINE_DELAYS[:, np.newaxis]
    trial = np.interp(instants, data["time"], data["vin"])

    # least-squares spread of the defined samples, offset removed
    ideal = measure.ideal_residue(trial, cycles["decision"], cycles["vref"])
    error = (cycles["vout"] - ideal)[:, defined]
    spread = np.mean((error - error.mean(axis=1, keepdims=True)) ** 2, axis=1)

    # figures at the best delay
    best = int(np.argmin(spread))
    vin = trial[best]
    figures = measure.residue_figures(vin, cycles["vout"], cycles["decision"], cycles["vref"])
    write_table(table, dict(cycles, vin=vin), figures["errors_mv"])
    return SINE_DELAYS[best], figures


def sine(folder):
    # both coherent sines of one run, and the worse of them
    data = waveform.read(folder / "sine.dat", STAGE_COLUMNS)
    cycles = sampled_cycles(data, 0)
    expected = SINE_WARM_UP + 32 + SINE_GAP + 32
    if len(cycles["sample_at"]) != expected:
        raise measure.MeasureError(f"sine: {len(cycles['sample_at'])} complete cycles, expected {expected}")
    result = {}
    for periods, start in SINE_RECORDS.items():
        record = {name: values[start:start + 32] for name, values in cycles.items()}
        delay, figures = sine_record(data, record, folder / f"sine_{periods}_samples.txt")
        result[f"sine_{periods}_error_mv"] = figures["residue_error_mv"]
        result[f"sine_{periods}_delay_ns"] = 1e9 * delay
        result[f"sine_{periods}_code_errors"] = figures["code_errors"]
    result["sine_error_mv"] = max(result["sine_7_error_mv"], result["sine_15_error_mv"])
    return result


def startup_run(path, limit=STARTUP_CYCLES, tolerance=0.01, confirm=3):
    """Clock cycles from the supply ramp until the common mode, D and the residue are right.

    Cycles are numbered from the start of the run, so a cycle whose clocks were still too low
    to sample counts as a wrong one. The testbench stops once its last `confirm` cycles are
    right, or at `limit` cycles. A stage still wrong at the limit counts limit + 1 cycles.
    """
    data = waveform.read(path, STAGE_COLUMNS + ["vocm", "v(vcm)"])
    cycles = sampled_cycles(data, 0)
    if len(cycles["sample_at"]) < 2:
        raise measure.MeasureError(f"{path.name}: fewer than two complete cycles")
    period = float(np.median(np.diff(cycles["sample_at"])))
    numbers = np.floor(cycles["sample_at"] / period).astype(int) + 1
    last = int(numbers[-1])
    if last > limit or len(np.unique(numbers)) != len(numbers):
        raise measure.MeasureError(f"{path.name}: the cycles run to {last}, at most {limit} expected")

    # judge every cycle against 2 vin - D vref, and ask for a few right cycles at the end
    # A stage that powers up into a steady wrong state repeats its residue every cycle, so
    # agreement between cycles proves nothing.
    vocm = np.interp(cycles["read_at"], data["time"], data["vocm"])
    vcm = np.interp(cycles["read_at"], data["time"], data["v(vcm)"])
    defined = np.isfinite(cycles["decision"])
    ideal = measure.ideal_residue(cycles["vin"], cycles["decision"], cycles["vref"])
    right = (np.abs(vocm - vcm) < tolerance) & (np.abs(cycles["vout"] - ideal) < measure.RESIDUE_BUDGET)
    right &= defined
    judged = np.zeros(last, dtype=bool)
    judged[numbers - 1] = right
    if not judged[-confirm:].all():
        if last == limit:
            print(f"{path.name}: not right in the last {confirm} of {limit} cycles, "
                  f"counted as {limit + 1}", file=sys.stderr)
            return limit + 1
        raise measure.MeasureError(f"{path.name}: stopped at cycle {last} of {limit} before "
                                   f"{confirm} right cycles")
    wrong = np.nonzero(~judged)[0]
    return int(wrong[-1] + 2) if wrong.size else 1


def startup(folder):
    # the worse of the two starting charges of the control nodes
    low = startup_run(folder / "startup_low.dat")
    high = startup_run(folder / "startup_high.dat")
    return {"startup_cycles": max(low, high), "startup_cycles_low": low, "startup_cycles_high": high}


BENCHES = {"stage": stage, "ramp": ramp, "step": step, "startup": startup, "sine": sine}


def report(bench, folder):
    """Print the figures of one run as name = value, or the reason there are none."""
    try:
        figures = BENCHES[bench](folder)
    except (measure.MeasureError, waveform.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Figures of a stage testbench run")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    try:
        folder = run_folder(options.folder)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(options.bench, folder)


if __name__ == "__main__":
    sys.exit(main())
