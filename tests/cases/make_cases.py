#!/usr/bin/env python3
# Residue test cases
# Writes synthetic stage waveforms with known figures: one cycle of warm-up, then four
# cycles whose residue carries an offset of 2 mV and errors of +0.4, -0.6, +0.1, +0.1 mV.
import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
PERIOD = 200e-9
SUPPLY = 1.2
VREF = 0.5
VIN = [0.0, 0.3, -0.1, 0.2, -0.4]
DECISION = [0, 1, 0, 0, -1]
ERROR = [0.0, 0.4e-3, -0.6e-3, 0.1e-3, 0.1e-3]
OFFSET = 2e-3
COLUMNS = ["time", "vin", "vout", "vref", "v(dp)", "v(dm)", "v(ph1e)", "v(ph2e)", "v(vdd)",
           "pvdd", "prefp", "prefn", "pvcm"]


def phase(time, start, stop):
    return np.where((time >= start) & (time < stop), SUPPLY, 0.0)


def waveforms():
    time = np.arange(0, len(VIN) * PERIOD + 1e-12, 2e-9)
    cycle = np.minimum((time // PERIOD).astype(int), len(VIN) - 1)
    within = time - cycle * PERIOD
    hold = within >= 100e-9
    vin = np.array(VIN)[cycle]
    decision = np.array(DECISION)[cycle]
    residue = 2 * vin - decision * VREF + OFFSET + np.array(ERROR)[cycle]
    columns = {
        "time": time,
        "vin": vin,
        "vout": np.where(hold, residue, 0.0),
        "vref": np.full_like(time, VREF),
        "v(dp)": np.where(hold & (decision == 1), SUPPLY, 0.0),
        "v(dm)": np.where(hold & (decision == -1), SUPPLY, 0.0),
        "v(ph1e)": phase(within, 0, 94.5e-9),
        "v(ph2e)": phase(within, 100e-9, 194.5e-9),
        "v(vdd)": np.full_like(time, SUPPLY),
        "pvdd": np.full_like(time, 0.5e-3),
        "prefp": np.full_like(time, 0.01e-3),
        "prefn": np.full_like(time, -0.02e-3),
        "pvcm": np.zeros_like(time),
    }
    return np.column_stack([columns[name] for name in COLUMNS])


def write(folder, lines):
    path = HERE / folder / "case.dat"
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote tests/cases/{folder}/case.dat")


if __name__ == "__main__":
    lines = [" ".join(COLUMNS)] + [" ".join(f"{value:.9e}" for value in row) for row in waveforms()]
    write("residue_run", lines)

    # cut the run short
    write("residue_truncated", lines[: len(lines) * 3 // 4])

    # spoil one field
    fields = lines[101].split()
    fields[2] = "1.2.3"
    write("residue_garbled", lines[:101] + [" ".join(fields)] + lines[102:])
