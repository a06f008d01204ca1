# Logic bench of auris_ctrl
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
VREF = 0.5
CODES = range(32)
RATIO_STEP = 0.00098
CASE_PREFIX = "logic_case"

# Stages of the bench's own, spread over the trim range. The gain error step is about
# 0.049 %, so the trim reaches about +-0.76 % and the two outer cases end at code 31 and
# code 0. Each r15 was chosen for the case's untrimmed gain error (code 16) or for its pair
# of nearly equal codes, with the model's settling and odd term included.
CASES = [
    # purpose, a0, beta, tau_ns, offset_v, odd_per_v2, threshold_high_v, threshold_low_v, r15
    ("untrimmed -1.5 %, ends at code 31", 6000, 0.420, 8.0, 0.002, 0.003, 0.130, -0.120, 0.969727),
    ("untrimmed +1.5 %, ends at code 0", 5800, 0.430, 7.0, -0.003, -0.002, 0.118, -0.131, 1.029902),
    ("untrimmed near 0", 6100, 0.410, 9.0, 0.001, 0.002, 0.125, -0.125, 0.999892),
    ("codes 9 and 10 within 0.001 %", 6300, 0.420, 10.0, -0.002, -0.003, 0.133, -0.117, 1.006407),
    ("codes 22 and 23 within 0.001 %", 5900, 0.440, 6.0, 0.004, 0.001, 0.121, -0.129, 0.993379),
    ("code 1 over code 0, no bit kept", 5700, 0.400, 11.0, 0.000, 0.000, 0.127, -0.122, 1.015349),
    ("untrimmed -0.6 %", 6200, 0.430, 8.5, -0.001, -0.001, 0.119, -0.128, 0.987826),
    ("untrimmed +0.45 %", 6050, 0.415, 7.5, 0.003, 0.003, 0.131, -0.124, 1.008732),
    ("code 31 over code 30", 5950, 0.425, 9.5, -0.004, -0.002, 0.124, -0.133, 0.985509),
]

KEYS = ["a0", "beta", "tau_ns", "offset_v", "odd_per_v2", "threshold_high_v", "threshold_low_v"]


class LogicError(Exception):
    pass


def case_text(case):
    """Model parameter file of one case."""
    values = dict(zip(KEYS, case[1:8]))
    r15 = case[8]
    lines = [f"vref {VREF}"] + [f"{key} {values[key]}" for key in KEYS]
    lines += [f"ratio {code} {r15 + (code - 15) * RATIO_STEP:.6f}" for code in CODES]
    return "\n".join(lines) + "\n"


def figure(text, name):
    """The one count printed as 'name = N'."""
    values = re.findall(rf"^{re.escape(name)} = (\S*)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"expected one line '{name} = N', found {len(values)}")
    if not values[0].isdigit():
        raise LogicError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def run(command, folder, log_name):
    """Run one tool in the folder, keep its output in a log and return it."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / log_name).write_text(output)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {folder / log_name}:\n"
                         + output.strip())
    return output


def simulate(folder, name, sources, parameters=()):
    """Compile one testbench with Icarus, run it and return what it printed."""
    image = f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", image, "-s", name]
    command += [f"-P{name}.{key}={value}" for key, value in parameters]
    command += [str(source) for source in sources]
    run(command, folder, f"{name}_compile.log")
    return run(["vvp", "-n", image], folder, f"{name}.log")


def echo(text, figures):
    """Print the progress lines of a bench, leaving its figures to the end."""
    for line in text.splitlines():
        if not any(line.startswith(f"{name} = ") for name in figures):
            print(f"  {line}", flush=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Logic bench and reset test of auris_ctrl")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--rtl", default=ROOT / "rtl" / "auris_ctrl.sv", type=pathlib.Path)
    parser.add_argument("--benches", default=ROOT / "benches", type=pathlib.Path,
                        help="folder holding logic_tb.sv and reset_tb.sv")
    options = parser.parse_args(arguments)
    if not options.folder:
        print("error: give --folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    folder = pathlib.Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl = options.rtl.resolve()
    benches = options.benches.resolve()
    model = ROOT / "model" / "auris_model.sv"

    try:
        # write the stages of the cases
        for number, case in enumerate(CASES):
            (folder / f"{CASE_PREFIX}_{number:02d}.params").write_text(case_text(case))
            print(f"case {number}: {case[0]}, r15 {case[8]}", flush=True)

        # search, decisions and code loads around the model
        print("logic_tb: trim search and decisions around auris_model", flush=True)
        text = simulate(folder, "logic_tb", [rtl, model, benches / "logic_tb.sv"],
                        [("CASES", len(CASES)), ("VREF", VREF)])
        echo(text, ["failures"])
        failures = figure(text, "failures")
        reported = len(re.findall(r"^case \d+: ", text, re.MULTILINE))
        if reported != len(CASES):
            raise LogicError(f"logic_tb reported {reported} of {len(CASES)} cases")

        # unknown outputs around reset
        print("reset_tb: outputs in and after reset", flush=True)
        text = simulate(folder, "reset_tb", [rtl, benches / "reset_tb.sv"])
        echo(text, ["unknown_outputs"])
        unknown = figure(text, "unknown_outputs")
    except (LogicError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
