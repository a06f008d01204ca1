# Production trim
import argparse
import os
import pathlib
import re
import subprocess
import sys

from . import measure, post, waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODES = range(32)
MIDDLE_CODE = 16
TRIM_SOURCES = ["vtrim4", "vtrim3", "vtrim2", "vtrim1", "vtrim0"]

# The operating point is settled once. After a 0.3 us optran the gain error still moves by
# 0.001 % between the pairs at cycle 2 and cycle 4 and by about 0.0002 % after that. Only the
# untrimmed code 16 is measured on cycles 2 and 3, and every later code, the trimmed one among
# them, from cycle 4 on, so two warm-up cycles are enough. Every code is measured on two
# cycles, +vref/8 first.
OPTRAN = "0.3u"
WARM_UP = 2

# The code changes a few ns after ph2 falls, while the outputs are shorted and before ph1
# rises, so the trim switches settle in the sample phase that follows.
CHANGE_BEFORE_END = 3.5e-9


def search(gain_error, known=None):
    """Binary search of the trim code on the gain error, then the nearer of the two codes.

    A higher code gives a larger sampling capacitor and so a higher gain. Each bit from the
    top is kept while the gain error stays negative, which leaves the largest code below
    the ideal gain, and the code above it is compared once at the end. Returns the chosen
    code and every (code, error) that was measured, those already known first.
    """
    measured = dict(known or {})

    def error(code):
        if code not in measured:
            measured[code] = gain_error(code)
        return measured[code]

    code = 0
    for bit in (16, 8, 4, 2, 1):
        if error(code | bit) < 0:
            code |= bit
    if code + 1 in CODES and abs(error(code + 1)) < abs(error(code)):
        code += 1
    return code, list(measured.items())


def code_levels(code, supply):
    """Voltage of each trim line, trim4 first."""
    if code not in CODES:
        raise measure.MeasureError(f"trim code {code} is outside 0 to {CODES[-1]}")
    return [supply * ((code >> bit) & 1) for bit in range(4, -1, -1)]


class Ngspice:
    """An ngspice process in pipe mode, driven one command at a time."""

    MARK = "@@done"
    FAILURES = re.compile(r"error|abort|too small|singular|not found|unknown", re.IGNORECASE)

    def __init__(self, deck, log):
        self.log = log
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck.name], cwd=deck.parent, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.command("set noaskquit")

    def command(self, text):
        """Run one command and return its output, or raise if ngspice reports a failure."""
        try:
            self.process.stdin.write(f"{text}\necho {self.MARK}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise measure.MeasureError(f"ngspice exited before '{text}'") from None
        lines, finished = [], False
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == self.MARK:
                finished = True
                break
            lines.append(line)
        self.log.flush()

        # the prompt echoes each command, so only the other lines are judged
        failed = [line.strip() for line in lines
                  if "->" not in line and self.FAILURES.search(line)]
        if failed:
            raise measure.MeasureError(f"ngspice failed at '{text}': {failed[0]}")
        if not finished:
            raise measure.MeasureError(f"ngspice exited during '{text}'")
        return lines

    def value(self, name):
        """A scalar printed by ngspice."""
        for line in self.command(f"print {name}"):
            match = re.match(rf"\s*{re.escape(name)}\s*=\s*(\S+)", line)
            if match:
                return float(match.group(1))
        raise measure.MeasureError(f"ngspice printed no value of {name}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
        return self.process.wait()


DECK = """* AURIS trim in one transient
.include {header}
.include {netlist}
.include {root}/spice/auris.spice
.include {root}/spice/load_stage.spice
.include {root}/benches/fixture.spice
.include {root}/benches/clocks.spice
.include {root}/benches/input_trim.spice

vvdd vdd 0 {{vdd}}
vvddl vddl 0 {{vdd}}

.param trimcode={code}
.param forced=1
.param tsample={{1/fclk}}
.csparam tsample={{tsample}}
.csparam supply={{vdd}}
.end
"""

SAVED = "v(vinp) v(vinn) v(voutp) v(voutn) v(refp) v(refn) v(dp) v(dm) v(ph1e) v(ph2e) v(vdd)"


class TrimTransient:
    """One transient of the stage with D forced to 0, whose trim code changes between cycles.

    Each call of gain_error runs the next two cycles at the given code and measures the gain
    error from their residues. Cycles are counted from 0 at the start of the transient.
    """

    def __init__(self, simulator, folder, first_code, warm_up=WARM_UP, optran=OPTRAN):
        if warm_up % 2:
            raise measure.MeasureError("the warm-up must be an even number of cycles")
        self.simulator = simulator
        self.folder = pathlib.Path(folder)
        self.code = first_code
        self.cycle = warm_up
        self.started = False
        self.optran = optran
        self.tsample = simulator.value("tsample")
        self.supply = simulator.value("supply")
        self.stop = None

    def set_code(self, code):
        for source, level in zip(TRIM_SOURCES, code_levels(code, self.supply)):
            self.simulator.command(f"alter {source} dc = {level:.6g}")
        self.code = code

    def run_until(self, end):
        # replace the last stop with one at the end of this pair
        if self.stop is not None:
            self.simulator.command(f"delete {self.stop}")
        self.simulator.command(f"stop when time > {end:.6e}")
        if self.started:
            lines = self.simulator.command("resume")
        else:
            self.simulator.command(f"save {SAVED}")
            self.simulator.command(f"optran 0 0 0 1n {self.optran} 0")
            lines = self.simulator.command(f"tran 0.1n {end + 100 * self.tsample:.6e} 0 2n")
            self.started = True
        met = [re.match(r"\s*(\d+)\s*:\s*condition met", line) for line in lines]
        met = [match for match in met if match]
        if not met:
            raise measure.MeasureError(f"the transient did not reach {end:.4g} s")
        self.stop = int(met[-1].group(1))

    def gain_error(self, code):
        """Gain error in percent at one code, from the next two cycles."""
        if code != self.code:
            self.set_code(code)
        end = (self.cycle + 2) * self.tsample - CHANGE_BEFORE_END
        self.run_until(end)

        # write the transient so far and read the pair
        for line in ("let vin = v(vinp) - v(vinn)", "let vout = v(voutp) - v(voutn)",
                     "let vref = v(refp) - v(refn)", "set wr_singlescale", "set wr_vecnames",
                     "wrdata trim.dat vin vout vref v(dp) v(dm) v(ph1e) v(ph2e) v(vdd)"):
            self.simulator.command(line)
        data = waveform.read(self.folder / "trim.dat", post.STAGE_COLUMNS, end=end)
        cycles = post.sampled_cycles(data, self.cycle, 2)
        if not (cycles["decision"] == 0).all():
            raise measure.MeasureError(f"D was not held at 0 at code {code}")
        print(f"code {code:2d} on cycles {self.cycle} and {self.cycle + 1}", flush=True)
        self.cycle += 2
        vin, vout = cycles["vin"], cycles["vout"]
        return measure.gain_error_pct(vin[0], vout[0], vin[1], vout[1])


def start(folder, header, netlist, code, log):
    deck = folder / "trim.sp"
    deck.write_text(DECK.format(code=code, header=header, netlist=netlist, root=ROOT))
    return Ngspice(deck, log)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Production trim of the stage gain")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--code", type=int, help="measure this code alone, with no search")
    parser.add_argument("--warm-up", type=int, default=WARM_UP, help="cycles before the first code")
    options = parser.parse_args(arguments)
    if not (options.folder and options.header and options.netlist):
        print("error: the run folder, header and netlist must be given", file=sys.stderr)
        return 1
    folder = pathlib.Path(options.folder)
    first = MIDDLE_CODE if options.code is None else options.code

    # run the search in one ngspice process
    with open(folder / "trim.log", "w") as log:
        simulator = None
        try:
            simulator = start(folder, options.header, options.netlist, first, log)
            transient = TrimTransient(simulator, folder, first, options.warm_up)
            if options.code is not None:
                error = transient.gain_error(first)
                print(f"code {first:2d}: gain error {error:+.6f} %")
                return 0
            untrimmed = transient.gain_error(MIDDLE_CODE)
            code, trace = search(transient.gain_error, {MIDDLE_CODE: untrimmed})
            trimmed = dict(trace)[code]
        except (measure.MeasureError, waveform.WaveformError) as error:
            print(f"error: {error}, see {folder}/trim.log", file=sys.stderr)
            return 1
        finally:
            if simulator is not None:
                simulator.close()

    for tried, error in trace:
        print(f"code {tried:2d}: gain error {error:+.4f} %")
    print(f"gain_error_untrimmed_pct = {untrimmed:.6g}")
    print(f"gain_error_trimmed_pct = {trimmed:.6g}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
