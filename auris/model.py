# Stage model against the transistors
import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from . import converter, measure, post, records, trim, waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "auris_model.sv", ROOT / "model" / "ideal_backend.sv",
                 ROOT / "benches" / "model_tb.sv"]
PARAMETERS = "auris_model.params"

# Block runs for the parameters, each in its own folder, all side by side. The stage ramp is
# the longest run, so its 32 samples run as four transients.
BLOCKS = ["array", "loop", "step", "comparator"]
STAGE_PARTS = 4
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)

# The residue is read at the fall of ph2e, 5.5 ns before the end of the cycle and 94.5 ns
# after the rise of ph2 at 5 MS/s.
READ_BEFORE_END = 5.5e-9

# window of the settling fit
FIT_HIGH = 0.1
FIT_FLOOR = 2e-4


class ModelError(measure.MeasureError):
    pass


def inline(lines, folder):
    """Deck lines with the project's own includes typed in, as signoff runs them."""
    typed = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and not match.group(1).startswith(("/", "$")):
            path = (folder / match.group(1)).resolve()
            typed += inline(path.read_text().splitlines(), path.parent)
        else:
            typed.append(line)
    return typed


def write_deck(bench, folder, header, netlist, replace=None):
    """A copy of a testbench that takes the corner's models and cells from signoff.

    Lines of the testbench itself that are keys of replace give way to their text before the
    includes are typed in, and each key must stand in it exactly once.
    """
    source = ROOT / "benches" / f"{bench}.sp"
    replace = replace or {}
    lines, found = [], []
    for line in source.read_text().splitlines():
        if line.strip() in replace:
            found.append(line.strip())
            lines += replace[line.strip()].splitlines()
        else:
            lines.append(line)
    if sorted(found) != sorted(replace):
        raise ModelError(f"{source.name}: each of {sorted(replace)} must stand in it exactly once")

    lines = inline(lines, source.parent)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{bench}.sp"
    deck.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n")
    return deck


def start(name, deck):
    log = open(deck.with_suffix(".log"), "w")
    print(f"model: running {name}", flush=True)
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log,
                               stderr=subprocess.STDOUT, text=True)
    return process, log


def finish(bench, process, log, needed):
    """Wait for a block run and return its figures, or raise if it failed."""
    status = process.wait()
    log.close()
    text = pathlib.Path(log.name).read_text()
    if status != 0:
        raise ModelError(f"the {bench} testbench exited with {status}, see {log.name}")
    found = records.figures(text)
    missing = [name for name in needed if name not in found]
    if missing:
        raise ModelError(f"the {bench} testbench printed no {', '.join(missing)}, see {log.name}")
    return found


def fit_time_constant(time, output, final):
    """One exponential fitted to the error against the settled value, in seconds.

    The fit runs from where the error first falls below a tenth of the settled value, past
    slewing, to where it first falls below 0.2 mV, over the injection and reference kicks.
    """
    error = np.abs(output - final)
    below = np.nonzero(error < FIT_HIGH * abs(final))[0]
    if not below.size:
        raise ModelError("the step never comes within a tenth of its settled value")
    floor = np.nonzero(error[below[0]:] < FIT_FLOOR)[0]
    last = below[0] + (floor[0] if floor.size else len(error) - below[0])
    if last - below[0] < 10:
        raise ModelError(f"{last - below[0]} points to fit the settling, expected at least 10")
    slope = np.polyfit(time[below[0]:last], np.log(error[below[0]:last]), 1)[0]
    if slope >= 0:
        raise ModelError("the step error does not decay")
    return -1 / slope


def time_constant(path):
    """Time constant of the step testbench's full-scale step in the hold phase, in seconds."""
    data = waveform.read(path, post.STAGE_COLUMNS)
    try:
        start, read_at, final = post.step_hold(data)
    except measure.MeasureError as error:
        raise ModelError(f"{path.name}: {error}") from None
    hold = (data["time"] >= start) & (data["time"] <= read_at)
    return fit_time_constant(data["time"][hold], data["vout"][hold], final)


def trim_code():
    text = (ROOT / "benches" / "trim_code.spice").read_text()
    match = re.search(r"^\.param\s+trimcode\s*=\s*(\d+)", text, re.MULTILINE)
    if not match:
        raise ModelError("benches/trim_code.spice holds no trimcode")
    return int(match.group(1))


def stimulus():
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import stimulus as module
    finally:
        sys.path.pop(0)
    return module


def stage_inputs(vref):
    """The stage testbench's 32 sampled inputs in volts, from its stimulus."""
    return np.array(stimulus().STAGE) * vref


def stage_part(part, folder, header, netlist):
    """A deck of the stage testbench that runs one part of its ramp.

    Each part starts with the warm-up cycles at the level before its first sample, so every
    sample follows the same level as in the whole ramp.
    """
    writer = stimulus()
    levels = writer.STAGE
    size = len(levels) // STAGE_PARTS
    chosen = levels[part * size:(part + 1) * size]
    before = -1.0 if part == 0 else levels[part * size - 1]
    sources = writer.sources(f"Stage input, samples {part * size} to {(part + 1) * size - 1}",
                                 chosen, before)
    return write_deck("stage", folder / f"stage_{part}", header, netlist,
                      {".include input_stage.spice": sources, ".param samples=32": f".param samples={size}"})


def parameters(blocks, tau, vref):
    """Model parameters from the block figures, without the fitted offset and odd term.

    The reference is taken at the pins, where the ladder's current through the bench's 5 ohm
    lowers it by about 0.3 mV, because Cs shares those pins in the hold phase.
    """
    pins = blocks["comparator"]["vref_pins"]
    if abs(pins - vref) > 5e-3:
        raise ModelError(f"the reference at the pins is {pins:.4f} V against the corner's {vref:.4f} V")
    ratio = []
    for code in range(32):
        name = f"ratio_pct_code_{code}"
        if name not in blocks["array"]:
            raise ModelError(f"the array testbench printed no {name}")
        ratio.append(1 + blocks["array"][name] / 100)
    return {
        "vref": pins,
        "a0": 10 ** (blocks["loop"]["dc_gain_db"] / 20),
        "beta": blocks["loop"]["feedback_factor"],
        "tau_ns": 1e9 * tau,
        "threshold_high_v": vref / 4 + 1e-3 * blocks["comparator"]["threshold_high_error_mv"],
        "threshold_low_v": -vref / 4 + 1e-3 * blocks["comparator"]["threshold_low_error_mv"],
        "ratio": ratio,
    }


def linear_residue(values, vin, decision, code):
    """[(1 + r) vin - r D vref] / (1 + 1/(A0 beta)) at one trim code."""
    ratio = values["ratio"][code]
    return ((1 + ratio) * vin - ratio * decision * values["vref"]) / (
        1 + 1 / (values["a0"] * values["beta"]))


def fit_odd(values, vin, decision, vout, code, hold):
    """Offset and odd-order coefficient that fit the transistor residue in least squares."""
    settling = 1 - np.exp(-hold / (1e-9 * values["tau_ns"]))
    linear = linear_residue(values, vin, decision, code)
    basis = np.column_stack([np.ones_like(linear), linear ** 3])
    (offset, odd), *_ = np.linalg.lstsq(basis, vout / settling - linear, rcond=None)
    return float(offset), float(odd)


def write_parameters(path, values):
    lines = [f"{name} {values[name]:.12g}" for name in
             ("vref", "a0", "beta", "tau_ns", "offset_v", "odd_per_v2", "threshold_high_v",
              "threshold_low_v")]
    lines += [f"ratio {code} {ratio:.12g}" for code, ratio in enumerate(values["ratio"])]
    path.write_text("\n".join(lines) + "\n")


def read_parameters(path):
    values = {"ratio": [None] * 32}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        try:
            if fields[0] == "ratio" and len(fields) == 3:
                values["ratio"][int(fields[1])] = float(fields[2])
            elif len(fields) == 2:
                values[fields[0]] = float(fields[1])
            else:
                raise ValueError(line)
        except (ValueError, IndexError):
            raise ModelError(f"{path}:{number}: cannot read {line!r}") from None
    if None in values["ratio"]:
        raise ModelError(f"{path}: a ratio is missing")
    return values


def run_model(folder, parameters_path, inputs, code=15, force_d0=False, fclk=5e6, vref=0.5):
    """Run the model testbench in Icarus on sampled inputs and return its table."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_inputs.txt").write_text("".join(f"{value:.12g}\n" for value in inputs))
    binary = folder / "model_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(binary),
                       f"-Pmodel_tb.MODEL_PARAMETERS=\"{pathlib.Path(parameters_path).resolve()}\"",
                       f"-Pmodel_tb.VREF={vref}"] + [str(source) for source in MODEL_SOURCES]
    run_command = ["vvp", "-n", str(binary), f"+inputs={folder / 'model_inputs.txt'}",
                   f"+outputs={folder / 'model_outputs.txt'}", f"+fclk={fclk}", f"+code={code}",
                   f"+force_d0={int(force_d0)}"]
    for command in (compile_command, run_command):
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or "FATAL" in result.stdout or "error" in result.stderr.lower():
            raise ModelError(f"{command[0]} failed: {(result.stdout + result.stderr).strip()}")
    table = np.genfromtxt(folder / "model_outputs.txt", names=True)
    if table.size != len(inputs):
        raise ModelError(f"the model wrote {table.size} samples, expected {len(inputs)}")
    return np.atleast_1d(table)


def corner_parameter(name):
    for key in (f"SIGNOFF_{name.upper()}", f"SIGNOFF_{name}"):
        if key in os.environ:
            return float(os.environ[key])
    raise ModelError(f"the corner gives no {name} (SIGNOFF_{name.upper()} is not set)")


def bench(folder, header, netlist):
    vref, fclk = (corner_parameter(name) for name in ("vref", "fclk"))
    hold = 1 / fclk / 2 - READ_BEFORE_END
    code = trim_code()

    # block runs and the parts of the stage ramp, side by side
    runs = {name: start(f"the {name} testbench", write_deck(name, folder / name, header, netlist))
            for name in BLOCKS}
    for part in range(STAGE_PARTS):
        runs[f"stage_{part}"] = start(f"part {part} of the stage ramp",
                                      stage_part(part, folder, header, netlist))
    needed = {"array": [], "loop": ["dc_gain_db", "feedback_factor"], "step": [],
              "comparator": ["threshold_high_error_mv", "threshold_low_error_mv", "vref_pins"]}
    blocks = {}
    try:
        for name, (process, log) in runs.items():
            blocks[name] = finish(name, process, log, needed.get(name, []))
    except ModelError:
        for process, _ in runs.values():
            process.kill()
            process.wait()
        raise
    tau = time_constant(folder / "step" / "step.dat")
    values = parameters(blocks, tau, vref)

    # transistor residue of the 32-sample ramp, part by part
    size = post.STAGE_SAMPLES // STAGE_PARTS
    parts = []
    for part in range(STAGE_PARTS):
        data = waveform.read(folder / f"stage_{part}" / "stage.dat", post.STAGE_COLUMNS)
        parts.append(post.sampled_cycles(data, post.STAGE_WARM_UP, size))
    cycles = {name: np.concatenate([part[name] for part in parts]) for name in parts[0]}
    if not np.isfinite(cycles["decision"]).all():
        raise ModelError("a transistor decision of the ramp is undefined")
    stage_figures = measure.residue_figures(cycles["vin"], cycles["vout"], cycles["decision"],
                                            cycles["vref"])
    inputs = stage_inputs(vref)
    if np.abs(inputs - cycles["vin"]).max() > 1e-3:
        raise ModelError("the stage sampled other inputs than its stimulus")
    values["offset_v"], values["odd_per_v2"] = fit_odd(
        values, inputs, cycles["decision"], cycles["vout"], code, hold)
    write_parameters(folder / PARAMETERS, values)

    # the model on the same ramp
    table = run_model(folder / "icarus", folder / PARAMETERS, inputs, code=code, fclk=fclk,
                      vref=values["vref"])
    wrong = int((table["d"] != cycles["decision"]).sum())
    difference = 1e3 * (table["residue_v"] - cycles["vout"])
    with open(folder / "model_samples.txt", "w") as samples:
        samples.write("sample  vin_mv  D_transistor  D_model  transistor_mv  model_mv  difference_mv\n")
        for index in range(len(inputs)):
            samples.write(f"{index:6d}  {1e3 * inputs[index]:7.2f}  {int(cycles['decision'][index]):+d}  "
                          f"{int(table['d'][index]):+d}  {1e3 * cycles['vout'][index]:9.3f}  "
                          f"{1e3 * table['residue_v'][index]:9.3f}  {difference[index]:8.4f}\n")

    return {
        "a0_db": blocks["loop"]["dc_gain_db"],
        "beta": values["beta"],
        "tau_ns": values["tau_ns"],
        "threshold_high_error_mv": blocks["comparator"]["threshold_high_error_mv"],
        "threshold_low_error_mv": blocks["comparator"]["threshold_low_error_mv"],
        "ratio_at_code_pct": 100 * (values["ratio"][code] - 1),
        "ratio_step_min_pct": 100 * float(np.diff(values["ratio"]).min()),
        "ratio_step_max_pct": 100 * float(np.diff(values["ratio"]).max()),
        "offset_mv": 1e3 * values["offset_v"],
        "odd_per_v2": values["odd_per_v2"],
        "transistor_residue_error_mv": stage_figures["residue_error_mv"],
        "decision_mismatches": wrong,
        "model_error_mv": float(np.abs(difference).max()),
    }


# production trim inputs, as fractions of vref
TRIM_INPUT = 1 / 8
TRANSISTOR_TRIM = ROOT / "runs" / "trim_tt_nominal.log"

# long records: a ramp that overdrives both ends, and coherent sines just below full scale
RAMP_SAMPLES = 65536
RAMP_OVERDRIVE = 1.004
SINE_SAMPLES = 4096
SINE_AMPLITUDE = 0.99
SINE_TONES = {"low": 1.0e6, "high": 2.4e6}


def model_trim(parameters_path, folder, vref):
    """The production search on the model, and the code that the transistors chose."""
    values = read_parameters(parameters_path)
    inputs = [TRIM_INPUT * vref, -TRIM_INPUT * vref]

    def gain_error(code):
        table = run_model(folder / f"code_{code}", parameters_path, inputs, code=code,
                          force_d0=True, vref=values["vref"])
        if (table["d"] != 0).any():
            raise ModelError(f"D was not held at 0 at code {code}")
        error = measure.gain_error_pct(inputs[0], table["residue_v"][0], inputs[1], table["residue_v"][1])
        print(f"code {code:2d}: gain error {error:+.4f} %", flush=True)
        return error

    untrimmed = gain_error(trim.MIDDLE_CODE)
    code, trace = trim.search(gain_error, {trim.MIDDLE_CODE: untrimmed})
    chosen = re.findall(r"^trim_code = (\d+)", TRANSISTOR_TRIM.read_text(), re.MULTILINE)
    if len(chosen) != 1:
        raise ModelError(f"{TRANSISTOR_TRIM.name} holds {len(chosen)} trim codes, expected one")
    return {
        "model_gain_error_untrimmed_pct": untrimmed,
        "model_gain_error_trimmed_pct": dict(trace)[code],
        "model_trim_code": code,
        "transistor_trim_code": int(chosen[0]),
    }


def linearity(parameters_path, folder, vref, code):
    """DNL and INL of the 9-bit result on a slow ramp over the full scale."""
    values = read_parameters(parameters_path)
    inputs = np.linspace(-RAMP_OVERDRIVE, RAMP_OVERDRIVE, RAMP_SAMPLES) * vref
    print(f"linearity: {RAMP_SAMPLES} samples through the model and the ideal back end", flush=True)
    table = run_model(folder, parameters_path, inputs, code=code, vref=values["vref"])
    result = converter.code_density(table["code"].astype(int), 9)
    return {
        "samples": RAMP_SAMPLES,
        "dnl_min_lsb": float(result["dnl"].min()),
        "dnl_max_lsb": float(result["dnl"].max()),
        "inl_min_lsb": float(result["inl"].min()),
        "inl_max_lsb": float(result["inl"].max()),
        "missing_codes": result["missing_codes"],
    }


def spectrum(parameters_path, folder, vref, code, fclk):
    """SNDR and SFDR of the 9-bit result on coherent sines near 1 and 2.4 MHz."""
    values = read_parameters(parameters_path)
    result = {}
    for name, frequency in SINE_TONES.items():
        cycles = converter.coherent_cycles(frequency, fclk, SINE_SAMPLES)
        phase = 2 * np.pi * cycles * np.arange(SINE_SAMPLES) / SINE_SAMPLES + 0.1
        inputs = SINE_AMPLITUDE * vref * np.sin(phase)
        print(f"spectrum: {cycles} periods in {SINE_SAMPLES} samples", flush=True)
        table = run_model(folder / name, parameters_path, inputs, code=code, vref=values["vref"])
        figures = converter.spectrum(table["code"], cycles)
        result[f"tone_{name}_mhz"] = cycles / SINE_SAMPLES * fclk / 1e6
        result[f"sndr_{name}_db"] = figures["sndr_db"]
        result[f"sfdr_{name}_db"] = figures["sfdr_db"]
    return result


def show(result):
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Stage model from block runs, against the transistors")
    parser.add_argument("task", nargs="?", default="bench", choices=["bench", "trim", "linearity", "spectrum"],
                        help="bench (the signoff command bench) or a long record on the model")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--parameters", help="model parameters written by the model testbench")
    parser.add_argument("--vref", type=float, default=0.5, help="the corner's vref in V")
    parser.add_argument("--fclk", type=float, default=5e6, help="the corner's fclk in Hz")
    options = parser.parse_args(arguments)
    try:
        if options.task == "bench":
            if not (options.folder and options.header and options.netlist):
                raise ModelError("the run folder, header and netlist must be given")
            show(bench(pathlib.Path(options.folder), options.header, options.netlist))
            return 0
        if not (options.folder and options.parameters):
            raise ModelError("a run folder and the model parameters must be given")
        folder = pathlib.Path(options.folder)
        if options.task == "trim":
            show(model_trim(options.parameters, folder, options.vref))
        elif options.task == "linearity":
            show(linearity(options.parameters, folder, options.vref, trim_code()))
        else:
            show(spectrum(options.parameters, folder, options.vref, trim_code(), options.fclk))
    except (measure.MeasureError, waveform.WaveformError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
