# Production trim
import argparse
import os
import pathlib
import subprocess
import sys

from . import measure, post, waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODES = range(32)
MIDDLE_CODE = 16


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


DECK = """* AURIS trim at code {code}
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
.param twarm={{3*tsample}}
.param tstop={{twarm + 2*tsample}}

.tran 0.1n {{tstop}} 0 2n

.control
* The stage has floating summing, bridge and CMFB nodes, so gmin and source stepping often
* fail. Go straight to a transient operating point with 1 ns steps.
optran 0 0 0 1n 2u 0
save v(vinp) v(vinn) v(voutp) v(voutn) v(refp) v(refn) v(dp) v(dm) v(ph1e) v(ph2e) v(vdd)
run
let vin = v(vinp) - v(vinn)
let vout = v(voutp) - v(voutn)
let vref = v(refp) - v(refn)
set wr_singlescale
set wr_vecnames
wrdata trim_{code}.dat vin vout vref v(dp) v(dm) v(ph1e) v(ph2e) v(vdd)
.endc
.end
"""


def simulate(code, folder, header, netlist):
    """Gain error in percent of the stage at one trim code, D forced to 0."""
    deck = folder / f"trim_{code}.sp"
    deck.write_text(DECK.format(code=code, header=header, netlist=netlist, root=ROOT))
    print(f"simulating trim code {code}", flush=True)
    with open(folder / f"trim_{code}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice failed at code {code}, see {folder}/trim_{code}.log")
    data = waveform.read(folder / f"trim_{code}.dat", post.STAGE_COLUMNS)
    cycles = post.sampled_cycles(data, 3, 2)
    if not (cycles["decision"] == 0).all():
        raise measure.MeasureError(f"D was not held at 0 at code {code}")
    vin, vout = cycles["vin"], cycles["vout"]
    return measure.gain_error_pct(vin[0], vout[0], vin[1], vout[1])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Production trim of the stage gain")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    options = parser.parse_args(arguments)
    if not (options.folder and options.header and options.netlist):
        print("error: the run folder, header and netlist must be given", file=sys.stderr)
        return 1
    folder = pathlib.Path(options.folder)

    def gain_error(code):
        return simulate(code, folder, options.header, options.netlist)

    try:
        untrimmed = gain_error(MIDDLE_CODE)
        code, trace = search(gain_error, {MIDDLE_CODE: untrimmed})
        trimmed = dict(trace)[code]
    except (measure.MeasureError, waveform.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for tried, error in trace:
        print(f"code {tried:2d}: gain error {error:+.4f} %")
    print(f"gain_error_untrimmed_pct = {untrimmed:.6g}")
    print(f"gain_error_trimmed_pct = {trimmed:.6g}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
