# Datasheet generator
import argparse
import csv
import json
import math
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np

from . import measure, post, records, waveform

CORNER = "tt"
CURVE_FOLDER = "runs/curves_tt"
CURVE_COMMAND = "make curves: signoff sim signoff/auris.toml stage step loop array --corner tt"
PNG_LIMIT = 60_000
STEP_ROWS = 300
PHASE_REFERENCE_HZ = 3e5

# Benches whose figures come from no ngspice netlist
BENCH_SOURCES = {
    "model": "model against transistors",
    "logic": "Icarus",
    "flow": "OpenROAD",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^([\w.]+)\s*=\s*(\S.*)$")
SUMMARY_LINE = re.compile(r"^(\w+) ([^:]+): (\w+=.*)$")
SUMMARY_ITEM = re.compile(rf"^(\w+)=({NUMBER})(?:\.\.({NUMBER})\(sigma ({NUMBER})\))?$")
ROW_LINE = re.compile(
    rf"^row (\w+), (met|missed|measured)(?: on the \w+)?: ({NUMBER}) (.+?) \((.*?)\) at ([^;]+?)"
    rf"(?:; (\d+) values from ({NUMBER}) to ({NUMBER})(?:, \d+ outside)?)?$")
CHECK_HEADER = re.compile(r"^\w+: \w+ in \S+\.gds$")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class DatasheetError(ValueError):
    pass


def number(value, digits=4):
    if value is None:
        return ""
    if value == 0:
        return "0"
    return f"{value:.{digits}g}"


def signed(value, digits=3):
    return "+0" if value == 0 else f"{value:+.{digits}g}"


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return path.read_text(errors="replace")


def to_float(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


# Recorded runs

class Record:
    """A file under runs/, with the command on its first line and its figures."""

    def __init__(self, path):
        self.path = pathlib.Path(path)
        lines = read_text(path).splitlines()
        if not lines or not lines[0].strip() or FIGURE_LINE.match(lines[0].strip()):
            raise DatasheetError(f"{path}: the first line must name the command that made it")
        self.command = lines[0].strip()
        self.heading = " ".join(next(iter("\n".join(lines).split("\n\n")), "").split())
        self.figures = {}
        self.summaries = {}
        self.rows = {}
        for line_number, line in enumerate(lines[1:], start=2):
            self._parse(line.strip(), line_number)

    def _parse(self, line, line_number):
        where = f"{self.path}:{line_number}"
        figure = FIGURE_LINE.match(line)
        if figure:
            first = figure.group(2).split()[0]
            try:
                self.figures[figure.group(1)] = to_float(first, where)
            except DatasheetError as error:
                self.figures[figure.group(1)] = error
            return
        if line.startswith("row "):
            row = ROW_LINE.match(line)
            if not row:
                raise DatasheetError(f"{where}: unreadable row line {line!r}")
            self.rows[row.group(1)] = {
                "status": row.group(2),
                "worst": to_float(row.group(3), where),
                "unit": row.group(4),
                "limit": row.group(5),
                "where": row.group(6).strip(),
                "least": to_float(row.group(8), where) if row.group(8) else None,
                "greatest": to_float(row.group(9), where) if row.group(9) else None,
            }
            return
        summary = SUMMARY_LINE.match(line)
        if summary:
            items = {}
            for item in summary.group(3).split(", "):
                item = re.sub(r" and \d+ more$", "", item)
                parsed = SUMMARY_ITEM.match(item)
                if not parsed:
                    raise DatasheetError(f"{where}: unreadable figure {item!r}")
                low = to_float(parsed.group(2), where)
                high = to_float(parsed.group(3), where) if parsed.group(3) else low
                items[parsed.group(1)] = (low, high)
            self.summaries[f"{summary.group(1)} {summary.group(2)}"] = items

    def figure(self, name):
        if name not in self.figures:
            raise DatasheetError(f"{self.path}: no figure {name}")
        value = self.figures[name]
        if isinstance(value, DatasheetError):
            raise value
        return value

    def summary(self, label, name):
        """Least and greatest of a figure on a signoff sim line such as 'step tt mismatch'."""
        if label not in self.summaries:
            raise DatasheetError(f"{self.path}: no line {label!r}")
        if name not in self.summaries[label]:
            raise DatasheetError(f"{self.path}: no figure {name} on line {label!r}")
        return self.summaries[label][name]

    def row(self, name):
        if name not in self.rows:
            raise DatasheetError(f"{self.path}: no row {name}")
        return self.rows[name]


def markdown_tables(path):
    """Every pipe table of a file, as lists of rows of cells, the header first."""
    tables, current = [], []
    for line in read_text(path).splitlines():
        if line.startswith("|"):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if not all(re.fullmatch(r"-+", cell) for cell in cells):
                current.append(cells)

            # A separator below a later row starts a new table, as where two tables touch.
            elif len(current) > 1:
                tables.append(current[:-1])
                current = current[-1:]
        elif current:
            tables.append(current)
            current = []
    if current:
        tables.append(current)
    return tables


def column(table, name, path):
    header = table[0]
    if name not in header:
        raise DatasheetError(f"{path}: no column {name}")
    index = header.index(name)
    values = []
    for row in table[1:]:
        if len(row) != len(header):
            raise DatasheetError(f"{path}: a table row has {len(row)} cells, expected {len(header)}")
        values.append(to_float(row[index], f"{path}: column {name}"))
    return values


# Project files

def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_pending(path):
    pending = {}
    for line in read_text(path).splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            pending[key] = reason.strip()
    return pending


def read_ports(path):
    """The port tables of a file, the stage's first and the trim controller's second."""
    tables = [table for table in markdown_tables(path)
              if table[0] == ["port", "direction", "function"] and len(table) > 1]
    if len(tables) < 2:
        raise DatasheetError(f"{path}: expected the port tables (port, direction, function) of the "
                             "stage and of the trim controller")
    return tables[:2]


def deck_holds(deck, cell, seen=None):
    """Whether a deck or any file that it includes instantiates the cell."""
    seen = seen if seen is not None else set()
    deck = pathlib.Path(deck).resolve()
    if deck in seen:
        return False
    seen.add(deck)
    text = read_text(deck)
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower().startswith("x") and words[-1] == cell:
            return True
        if words[0].lower() == ".include" and len(words) > 1:
            if deck_holds(deck.parent / words[1].strip("\"'"), cell, seen):
                return True
    return False


class Project:
    def __init__(self, root):
        self.root = pathlib.Path(root)
        self.pending = read_pending(self.root / "signoff/pending")
        self.config = read_toml(self.root / "signoff/auris.toml")
        self.extracted = [cell["name"] for cell in self.config.get("cell", []) if "extracted" in cell]
        self.benches = {bench["name"]: bench for bench in self.config.get("bench", [])}

    def path(self, relative):
        return self.root / relative

    def extracted_in(self, bench_name):
        """The cells taken from their extraction that a bench holds."""
        bench = self.benches.get(bench_name)
        if bench is None:
            raise DatasheetError(f"signoff/auris.toml: no bench {bench_name}")
        if "deck" in bench:
            return [cell for cell in self.extracted if deck_holds(self.root / bench["deck"], cell)]
        return [cell for cell in self.extracted if cell in bench.get("cell", [])]


# Specification table

def read_values(path):
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}: header {header}, expected {VALUES_HEADER}")
    values = []
    for line_number, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{line_number}: {len(fields)} fields, expected 5")
        name, where, value, unit, netlist = fields
        values.append({"row": name, "where": where, "unit": unit, "netlist": netlist,
                       "value": to_float(value, f"{path}:{line_number}")})
    return values


def read_table(path):
    tables = markdown_tables(path)
    if not tables or tables[0][0] != TABLE_HEADER:
        raise DatasheetError(f"{path}: no table with the columns {', '.join(TABLE_HEADER)}")
    rows = {}
    for cells in tables[0][1:]:
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: a row has {len(cells)} cells, expected {len(TABLE_HEADER)}")
        rows[cells[0]] = dict(zip(TABLE_HEADER, cells))
    return rows


def limit_text(low, high):
    if low is not None and high is not None:
        return f"at least {number(low, 6)}, at most {number(high, 6)}"
    if low is not None:
        return f"at least {number(low, 6)}"
    if high is not None:
        return f"at most {number(high, 6)}"
    return "no limit"


def margin(value, low, high):
    """Distance from the limit in the row's unit, positive when the value meets it."""
    distances = []
    if high is not None:
        distances.append(high - value)
    if low is not None:
        distances.append(value - low)
    return min(distances) if distances else None


def corner_of(where, corners, path):
    name = re.match(r"[\w]+", where)
    if not name or name.group(0) not in corners:
        raise DatasheetError(f"{path}: value at {where!r}, which is no corner of the limits")
    return name.group(0)


def close(first, second):
    return abs(first - second) <= 5e-5 * max(abs(first), abs(second)) + 1e-12


def extracted_words(cells):
    words = ["array" if cell == "cap_array" else cell for cell in cells]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def source_label(bench, netlists, extracted, cell):
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    if not netlists:
        return ""
    if len(netlists) > 1:
        raise DatasheetError(f"bench {bench}: values from several netlists {sorted(netlists)}")
    netlist = next(iter(netlists))
    if netlist == "layout":
        if cell == "cap_array":
            return "extracted array"
        return f"extracted {cell}" if cell else "extracted layout"
    if netlist == "schematic":
        return f"schematic cells, extracted {extracted_words(extracted)}" if extracted else "schematic"
    raise DatasheetError(f"bench {bench}: unknown netlist {netlist!r}")


def spec_rows(limits, table, values, pending, extracted_in, config_name, where, project=()):
    """Every row of a limits file with its values at each corner, worst value, margin and source.

    extracted_in gives the cells that a bench holds as extracted. A row with no value must stand as not
    measured in the table. project holds the configuration's own [[spec]] entries, whose rows
    come after the limits file's and are marked as the project's.
    """
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{where['limits']}: no corner")
    entries = [(spec, False) for spec in limits.get("spec", [])]
    entries += [(spec, True) for spec in project]
    known = set()
    for spec, _ in entries:
        if spec["name"] in known:
            raise DatasheetError(f"{where['limits']}: row {spec['name']} is set twice")
        known.add(spec["name"])
    for value in values:
        if value["row"] not in known:
            raise DatasheetError(f"{where['values']}: row {value['row']} is in no limits file")

    rows = []
    for spec, own in entries:
        name, about, unit = spec["name"], spec.get("about", spec["name"]), spec.get("unit", "")
        low, high = spec.get("min"), spec.get("max")
        if about not in table:
            raise DatasheetError(f"{where['table']}: no row {name} ({about})")
        entry = table[about]
        found = [value for value in values if value["row"] == name]
        for value in found:
            if value["unit"] != unit:
                raise DatasheetError(f"{where['values']}: row {name} in {value['unit']!r}, "
                                     f"expected {unit!r}")

        by_corner = {corner: [] for corner in corners}
        for value in found:
            by_corner[corner_of(value["where"], corners, where["values"])].append(value["value"])

        row = {
            "name": name, "about": about, "unit": unit, "low": low, "high": high,
            "stretch": bool(spec.get("stretch")), "reason": spec.get("reason", ""),
            "judged": spec.get("corners", corners), "by_corner": by_corner,
            "at": spec.get("at", {}), "figure": spec["figure"], "project": own,
            "worst": None, "margin": None, "status": entry["Status"],
            "pending": pending.get(f"{config_name}:spec:{name}"),
        }
        bench = spec["figure"].split(".")[0]
        extracted = extracted_in(bench) if found and bench not in BENCH_SOURCES else []
        row["source"] = source_label(bench, {value["netlist"] for value in found}, extracted,
                                     spec.get("cell"))

        if not found:
            row["state"] = "pending" if row["pending"] else "not measured"
            rows.append(row)
            continue

        # take the worst value and the verdict from the sign-off table
        if low is None and high is None:
            row["state"] = "reported"
        else:
            row["worst"] = to_float(entry["Worst"], where["table"])
            row["margin"] = margin(row["worst"], low, high)
            row["state"] = "met" if entry["Status"].startswith("met") else "missed"
        if row["stretch"]:
            row["state"] += " (stretch)"
        rows.append(row)
    return corners, rows


def corner_cell(row, corner):
    found = row["by_corner"][corner]
    if not found:
        if corner not in row["judged"]:
            return ""
        return row["state"] if row["state"] in ("pending", "not measured") else ""
    if len(found) == 1:
        return number(found[0])
    return f"{number(min(found))} to {number(max(found))}"


def at_text(at):
    """The testbench parameters of a row, as in 'at fclk = 10000000, fast = 1'."""
    if not at:
        return ""
    settings = [f"{key} = {number(value, 9) if isinstance(value, (int, float)) else value}"
                for key, value in at.items()]
    return "at " + ", ".join(settings)


def spec_table(corners, rows):
    head = ["Row", "Figure", "Limit"] + corners + ["Worst", "Margin", "Status", "Source"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in rows:
        unit = f" ({row['unit']})" if row["unit"] else ""
        at = f", {at_text(row['at'])}" if row.get("at") else ""
        cells = [f"`{row['name']}`", row["about"] + unit + at, limit_text(row["low"], row["high"])]
        cells += [corner_cell(row, corner) for corner in corners]
        cells += [number(row["worst"]), signed(row["margin"]) if row["margin"] is not None else "",
                  row["state"], row["source"]]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


# Curve records made by make curves

def curve_header(source):
    return f"{CURVE_COMMAND}, corner {CORNER}, from {source}"


def write_curve(path, source, names, rows, formats):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as record:
        record.write(curve_header(source) + "\n")
        record.write(" ".join(names) + "\n")
        for row in rows:
            record.write(" ".join(format_ % value for format_, value in zip(formats, row)) + "\n")
    print(f"curves: wrote {path} ({len(rows)} rows)")


def residue_curve(folder, output):
    source = f"spec/stage/{CORNER}/stage_samples.txt"
    lines = read_text(folder / source).splitlines()
    if not lines or lines[0].split() != ["sample", "vin_mv", "D", "residue_mv", "error_mv"]:
        raise DatasheetError(f"{folder / source}: not a stage sample table")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 5 or fields[2] == "x":
            raise DatasheetError(f"{folder / source}: unreadable or undecided sample {line!r}")
        rows.append([to_float(field, str(folder / source)) for field in fields[1:]])
    if len(rows) != post.STAGE_SAMPLES:
        raise DatasheetError(f"{folder / source}: {len(rows)} samples, expected {post.STAGE_SAMPLES}")
    write_curve(output / "residue.txt", source, ["vin_mv", "D", "residue_mv", "error_mv"], rows,
                ["%.2f", "%+d", "%.3f", "%.4f"])


def step_curve(folder, output):
    source = f"spec/step/{CORNER}/step.dat"
    run = folder / f"spec/step/{CORNER}"
    settling = post.step(run)["settling_error_mv"]

    # the measured cycle and its settled copy, as the step post picks them
    data = waveform.read(run / "step.dat", post.STAGE_COLUMNS)
    start, read_at, final = post.step_hold(data)

    # resample the hold phase
    time = np.linspace(start, read_at, STEP_ROWS)
    vout = np.interp(time, data["time"], data["vout"])
    error = vout - final
    if not close(1e3 * abs(error[-1]), settling):
        raise DatasheetError(f"{run}: the resampled error at the read is {1e3 * error[-1]:.6g} mV, "
                             f"the step post gives {settling:.6g} mV")
    rows = np.column_stack([1e9 * (time - start), 1e3 * vout, 1e3 * error])
    write_curve(output / "step.txt", source + ", hold phase of the measured step",
                ["time_ns", "vout_mv", "error_mv"], rows, ["%.3f", "%.4f", "%.6g"])


def loop_curve(folder, output):
    source = f"spec/loop/{CORNER}/loop_diff.dat"
    path = folder / source
    lines = read_text(path).splitlines()
    if not lines or lines[0].split() != ["frequency", "tdb", "tph"]:
        raise DatasheetError(f"{path}: expected the columns frequency, tdb and tph")
    data = np.array([[to_float(field, str(path)) for field in line.split()]
                     for line in lines[1:] if line.strip()])
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 20:
        raise DatasheetError(f"{path}: too few complete rows")
    frequency, gain_db, phase = data.T

    # refer the phase to 300 kHz, as the testbench does for its margin
    index = int(np.searchsorted(frequency, PHASE_REFERENCE_HZ))
    if index >= len(frequency):
        raise DatasheetError(f"{path}: the sweep ends below {PHASE_REFERENCE_HZ:g} Hz")
    phase = phase - 360 * math.floor((phase[index] + 180) / 360)
    keep = np.arange(0, len(frequency), 2)
    rows = np.column_stack([frequency[keep], gain_db[keep], phase[keep]])
    write_curve(output / "loop.txt", source + ", differential loop",
                ["frequency_hz", "gain_db", "phase_deg"], rows, ["%.6g", "%.4f", "%.3f"])


def trim_curve(folder, output):
    source = f"spec/array/{CORNER}/run.log"
    found = records.figures(read_text(folder / source))
    rows = []
    for code in range(32):
        name = f"ratio_pct_code_{code}"
        if name not in found:
            raise DatasheetError(f"{folder / source}: no figure {name}")
        rows.append([code, found[name]])
    write_curve(output / "trim_ratio.txt", source, ["code", "ratio_pct"], rows, ["%d", "%.6g"])


def curves(folder, output):
    folder, output = pathlib.Path(folder), pathlib.Path(output)
    for make in (residue_curve, step_curve, loop_curve, trim_curve):
        make(folder, output)


def read_curve(path, names, least, most):
    lines = read_text(path).splitlines()
    if len(lines) < 2 or not lines[0].startswith("make curves") or f"corner {CORNER}" not in lines[0]:
        raise DatasheetError(f"{path}: the first line must name make curves and corner {CORNER}")
    if lines[1].split() != names:
        raise DatasheetError(f"{path}: columns {lines[1].split()}, expected {names}")
    rows = []
    for line_number, line in enumerate(lines[2:], start=3):
        fields = line.split()
        if len(fields) != len(names):
            raise DatasheetError(f"{path}:{line_number}: {len(fields)} fields, expected {len(names)}")
        rows.append([to_float(field, f"{path}:{line_number}") for field in fields])
    if not least <= len(rows) <= most:
        raise DatasheetError(f"{path}: {len(rows)} rows, expected {least} to {most}")
    return {name: np.array(values) for name, values in zip(names, zip(*rows))}


# Figures

def new_figure(rows):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(rows, 1, figsize=(6.4, 4.0), dpi=100, sharex=True,
                                   squeeze=False)
    return pyplot, figure, axes[:, 0]


def save_figure(pyplot, figure, path):
    for axes in figure.axes:
        axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)
    size = pathlib.Path(path).stat().st_size
    if size > PNG_LIMIT:
        raise DatasheetError(f"{path}: {size} bytes, more than {PNG_LIMIT}")
    print(f"datasheet: wrote {path} ({size} bytes)")


def plot_residue(curve, path, label, vref_mv):
    pyplot, figure, (top, bottom) = new_figure(2)
    for decision in (-1, 0, 1):
        chosen = curve["D"] == decision
        top.plot(curve["vin_mv"][chosen], curve["residue_mv"][chosen], "o", markersize=3,
                 label=f"D = {decision:+d}" if decision else "D = 0")
    # ideal residue in each decision region
    for decision, low, high in ((-1, -1, -0.25), (0, -0.25, 0.25), (1, 0.25, 1)):
        region = np.array([low, high]) * vref_mv
        top.plot(region, 2 * region - decision * vref_mv, ":", color="grey", linewidth=0.8)
    top.set_ylim(-1.2 * vref_mv, 1.2 * vref_mv)
    top.set_ylabel("residue (mV)")
    top.legend(fontsize=7, loc="upper left")
    top.set_title(f"Residue against input, {label}", fontsize=9)
    order = np.argsort(curve["vin_mv"])
    bottom.plot(curve["vin_mv"][order], curve["error_mv"][order], "o-", markersize=3, linewidth=0.8)
    bottom.set_ylabel("error (mV)")
    bottom.set_xlabel("differential input (mV)")
    save_figure(pyplot, figure, path)


def plot_step(curve, path, label, limit_mv):
    pyplot, figure, (top, bottom) = new_figure(2)
    top.plot(curve["time_ns"], curve["vout_mv"], linewidth=1)
    top.set_ylabel("output (mV)")
    top.set_title(f"Settling of a full-scale step in the hold phase, {label}", fontsize=9)
    bottom.semilogy(curve["time_ns"], np.maximum(np.abs(curve["error_mv"]), 1e-6), linewidth=1)
    bottom.axhline(limit_mv, color="red", linestyle="--", linewidth=0.8, label=f"{number(limit_mv)} mV")
    bottom.set_ylabel("|error| (mV)")
    bottom.set_xlabel("time after ph2 rises (ns)")
    bottom.legend(fontsize=7)
    save_figure(pyplot, figure, path)


def plot_loop(curve, path, label, limit_deg):
    pyplot, figure, (top, bottom) = new_figure(2)
    top.semilogx(curve["frequency_hz"], curve["gain_db"], linewidth=1)
    top.axhline(0, color="grey", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    top.set_title(f"Differential loop gain in the hold phase, {label}", fontsize=9)
    bottom.semilogx(curve["frequency_hz"], curve["phase_deg"], linewidth=1)
    bottom.axhline(limit_deg - 180, color="red", linestyle="--", linewidth=0.8,
                   label=f"{number(limit_deg)} deg of margin")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.legend(fontsize=7)
    save_figure(pyplot, figure, path)


def plot_trim(curve, path, label):
    pyplot, figure, (axes,) = new_figure(1)
    axes.plot(curve["code"], curve["ratio_pct"], "o-", markersize=3, linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("Cs/Cf - 1 (%)")
    axes.set_title(f"Trim ratio against code, {label}", fontsize=9)
    save_figure(pyplot, figure, path)


# Document

DESIGN = """\
AURIS is the front residue stage of a 9-bit pipelined ADC on IHP SG13G2, built from sg13_lv
devices at 1.2 V. It is a fully differential 1.5-bit flip-around MDAC. In the sample phase it
tracks a differential input of up to 0.5 V on its sampling and feedback capacitors with
bottom-plate sampling, while two StrongARM comparators at +-Vref/4 decide D in {-1, 0, +1}. In
the hold phase the feedback capacitor is flipped around a two-stage Miller OTA and the sampling
capacitor is switched to the reference chosen by D, so the output settles to 2 Vin - D Vref with
Vref = 0.5 V differential. A 5-bit trim code adds equal MIM units to the sampling capacitor in
steps of about 0.1 %, and the production trim sets it on the measured residue, which corrects the
capacitor ratio and the finite OTA gain together."""

CLOCKING = """\
You supply the phases ph1 (sample), ph1e (early sample, whose fall is the sampling instant) and
ph2 (hold). Each phase is high for T/2 - 4 ns, ph1e falls 1.5 ns before ph1, and ph1 and ph2 are
4 ns apart. The residue is valid at the end of ph2, and dp and dm are valid from the rise of ph2
to the next fall of ph1e. Hold force_d0 low in normal operation. It forces D = 0 for the trim."""


def ci_run_name(root):
    text = read_text(root / "runs/ci/README.txt")
    revision = re.search(r"revision (\w+)", text)
    wall = re.search(r"(\d+) s of wall time", text)
    if not revision or not wall:
        raise DatasheetError(f"{root / 'runs/ci/README.txt'}: no revision or wall time")
    return revision.group(1), int(wall.group(1))


CI_README = """\
These files come from the last clean-clone CI run, bash .ci/run on a clean clone, empty HOME,
8 cores, of revision {revision}, which took {wall} s of wall time. auris_table.md and
auris_values.csv are spec/table.md and spec/values.csv of signoff run signoff/auris.toml, with
the specification's rows and the project's own rows of that file, and auris_signoff.log is its
log. cap_array_table.md and cap_array_values.csv are the same tables of signoff run
signoff/cap_array.toml, and subadc_table.md and subadc_values.csv those of signoff run
signoff/subadc.toml (the comparator and the ladder, each alone). cap_array.txt holds that run's
log from make layout lvs to the verdict of the array, and subadc.txt the log of the sub-ADC's
sign-off up to its verdict, each followed by the check items and figures of its report.json.
They are replaced after each clean-clone CI run by make ci-tables, and make datasheet reads
whatever is here.
"""

# Configurations of .ci/run, in the order it runs them
CI_CONFIGURATIONS = ("cap_array", "subadc", "auris")


def clone_revision(clone):
    result = subprocess.run(["git", "-C", str(clone), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise DatasheetError(f"{clone}: no git revision ({result.stderr.strip()})")
    return result.stdout.strip()


def log_part(lines, starts, name, log):
    """Lines of the CI log from the first one that starts accepts up to the verdict of name."""
    first = next((index for index, line in enumerate(lines) if starts(line)), None)
    if first is None:
        raise DatasheetError(f"{log}: no start of the {name} part")
    for index in range(first, len(lines)):
        words = lines[index].split()
        if len(words) > 2 and words[0] == "SIGNOFF" and words[2].rstrip(":") == name:
            return lines[first:index + 1]
    raise DatasheetError(f"{log}: no verdict of {name} after its start")


def report_lines(path):
    """Check items and figures of a signoff report.json, one a line."""
    try:
        report = json.loads(read_text(path))
        items = [f"{check} {item['name']}: {item['status']}, {item['text']}"
                 for check, result in report["checks"].items() for item in result.get("items", [])]
        figures = [f"{name} = {number(value, 6)}" for name, value in report["figures"].items()]
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise DatasheetError(f"{path}: not a signoff report ({error!r})") from None
    return items + figures


def collect_ci(clone, log, output):
    """Copy the tables of a clean-clone CI run and the drawn blocks' parts of its log into runs/ci."""
    clone, output = pathlib.Path(clone), pathlib.Path(output)
    text = read_text(log)
    wall = re.search(r"^wall time (\d+) s$", text, re.MULTILINE)
    if not wall or not re.search(r"^exit 0$", text, re.MULTILINE):
        raise DatasheetError(f"{log}: no wall time or no exit 0, so the run did not finish")
    revision = clone_revision(clone)
    signoff = clone / "build" / "signoff"

    # check every source before runs/ci is touched
    copies = {}
    for name in CI_CONFIGURATIONS:
        for source in ("table.md", "values.csv"):
            copies[f"{name}_{source}"] = signoff / name / "spec" / source
    copies["auris_signoff.log"] = clone / "build" / "signoff_auris.log"
    for source in copies.values():
        read_text(source)

    # take the drawn blocks' lines of the CI log and their report items
    lines = text.splitlines()
    array = log_part(lines, lambda line: line.endswith("layout/cap_array.py"), "cap_array", log)
    subadc = log_part(lines, lambda line: line == "running sign-off of subadc", "subadc", log)
    parts = {
        "cap_array.txt": [f"bash .ci/run on a clean clone of {revision}: make layout lvs, then "
                          "signoff run signoff/cap_array.toml"] + array,
        "subadc.txt": [f"bash .ci/run on a clean clone of {revision}: signoff run "
                       "signoff/subadc.toml"] + subadc,
    }
    for name, part in zip(("cap_array", "subadc"), parts.values()):
        part += ["", f"items of build/signoff/{name}/report.json"]
        part += report_lines(signoff / name / "report.json")

    # write only once everything was read
    output.mkdir(parents=True, exist_ok=True)
    for target, source in copies.items():
        shutil.copy(source, output / target)
    for target, part in parts.items():
        (output / target).write_text("\n".join(part) + "\n")
    (output / "README.txt").write_text(CI_README.format(revision=revision, wall=wall.group(1)))
    print(f"datasheet: wrote the tables of the CI run of {revision} into {output}")


DRAWN_WORDS = ("extracted array, comparator and ladder", "extracted array and comparator", "extracted array")


def drawn_words(text):
    """The drawn blocks that a heading names as extracted, the longest list first."""
    return next((words for words in DRAWN_WORDS if words in text), None)


def source_of(record):
    """What a recorded run simulated, from the words of its opening lines."""
    if words := drawn_words(record.heading):
        return f"schematic cells, {words}"
    if "schematic" in record.heading:
        return "schematic"
    raise DatasheetError(f"{record.path}: the opening lines do not say what was simulated")


def span(pair, digits=4):
    low, high = pair
    return number(low, digits) if low == high else f"{number(low, digits)} to {number(high, digits)}"


def recorded_runs(root):
    """Rows of the table of runs recorded outside CI: run, result, source and file."""
    rows = []

    def add(name, result, record, source=None):
        relative = record.path.relative_to(root).as_posix()
        rows.append([name, result, source or source_of(record), f"`{relative}`"])

    trim = Record(root / "runs/trim_tt_nominal.log")
    add("production trim at tt, nominal devices",
        f"code {number(trim.figure('trim_code'))}, gain error "
        f"{signed(trim.figure('gain_error_trimmed_pct'))} % after trim and "
        f"{signed(trim.figure('gain_error_untrimmed_pct'))} % at code 16", trim)

    mc_trim = Record(root / "runs/mc_trim_tt.txt")
    label = "trim tt mismatch"
    add("production trim at tt, mismatch draws",
        f"gain error {span(mc_trim.summary(label, 'gain_error_trimmed_pct'))} % after trim and "
        f"{span(mc_trim.summary(label, 'gain_error_untrimmed_pct'))} % at code 16, codes "
        f"{span(mc_trim.summary(label, 'trim_code'))}", mc_trim)

    seed = Record(root / "runs/stage_seed_1_tt.txt")
    add("stage at tt on mismatch draw 1",
        f"residue error {number(seed.figure('residue_error_mv'))} mV, offset "
        f"{number(seed.figure('offset_mv'))} mV, {number(seed.figure('code_errors'))} code errors, "
        f"{number(seed.figure('power_mw'))} mW", seed)

    mc_step = Record(root / "runs/mc_step.txt")
    add("settling on mismatch draws at tt and ss_hot",
        f"{span(mc_step.summary('step tt mismatch', 'settling_error_mv'))} mV at tt and "
        f"{span(mc_step.summary('step ss_hot mismatch', 'settling_error_mv'))} mV at ss_hot, "
        f"against 0.9 mV", mc_step)
    slow = mc_step.summary("step ss_hot fclk=10000000.0", "settling_error_mv")
    add("settling at 10 MS/s and ss_hot, nominal devices",
        f"{span(slow)} mV against 0.9 mV (the stretch row is judged at tt only)", mc_step)

    add(*array_mismatch(root))

    sine = Record(root / "runs/sine.txt")
    for corner in ("tt", "ss_cold"):
        figure = lambda name: sine.summary(f"sine {corner}", name)[0]
        add(f"full-scale sines at {corner}",
            f"residue error {number(figure('sine_7_error_mv'))} mV at 7 periods and "
            f"{number(figure('sine_15_error_mv'))} mV at 15 periods in 32 samples, after a fitted "
            f"delay of {number(-figure('sine_15_delay_ns'), 3)} ns, code errors "
            f"{number(figure('sine_7_code_errors'))} and {number(figure('sine_15_code_errors'))}",
            sine)

    comparator = Record(root / "runs/comparator_crossing_ff_hot_low.txt")
    thresholds = [comparator.rows[name] for name in ("threshold_high", "threshold_low")]
    add("comparator thresholds at ff, 1.08 V and 85 C, 20 mismatch samples",
        "; ".join(f"{name[10:]} {number(row['least'])} to {number(row['greatest'])} mV at 3 sigma, "
                  f"{row['status']} ({row['limit']})"
                  for name, row in zip(("threshold_high", "threshold_low"), thresholds)), comparator,
        "extracted comparator and ladder")

    fast = Record(root / "runs/step_10msps_tt.txt")
    add("settling at 10 MS/s and tt from two starts",
        f"{number(fast.summary('step tt fclk=10000000.0', 'settling_error_mv')[0])} mV from the "
        f"operating point, {number(fast.summary('step tt coldstart=1.0 fclk=10000000.0', 'settling_error_mv')[0])} "
        f"mV from 0 V", fast)
    return rows


def array_mismatch(root):
    path = root / "runs/mc_array.txt"
    record = Record(path)
    tables = [table for table in markdown_tables(path) if table[0][:1] == ["run"]]
    if len(tables) != 2:
        raise DatasheetError(f"{path}: expected one table for each of ss_cold and ff_hot")
    steps, reach, low, high = [], [], [], []
    for table in tables:
        steps += column(table, "trim_step_pct", path)
        reach += column(table, "trim_down_pct", path) + column(table, "trim_up_pct", path)
        low += column(table, "gain_window_low_pct", path)
        high += column(table, "gain_window_high_pct", path)
    result = (f"largest step {number(max(steps))} %, reach at least {number(min(reach))} %, "
              f"gain error correctable from at least {signed(max(low))} to {signed(min(high))} %, "
              f"{len(steps)} runs with the nominal ones")
    return "trim array on mismatch draws at ss_cold and ff_hot", result, record


def crossing_rows(root):
    record = Record(root / "runs/crossings.txt")
    if not record.rows:
        raise DatasheetError(f"{record.path}: no row lines")
    lines = ["| row | result | worst | at | range |", "|---|---|---|---|---|"]
    for name, row in record.rows.items():
        extent = (f"{number(row['least'])} to {number(row['greatest'])}"
                  if row["least"] is not None else "")
        lines.append(f"| `{name}` | {row['status']} ({row['limit']}) | {number(row['worst'])} "
                     f"{row['unit']} | {row['where']} | {extent} |")
    return record, lines


def model_rows(root):
    """Rows of the table of runs recorded outside CI for the three long runs on the model."""
    rows = []

    trim = Record(root / "runs/model_trim_tt.txt")
    rows.append(["trim search on the model at tt",
                 f"code {number(trim.figure('model_trim_code'))} on the model against "
                 f"{number(trim.figure('transistor_trim_code'))} on the transistors, gain error "
                 f"{signed(trim.figure('model_gain_error_trimmed_pct'))} % after trim",
                 "model against transistors", "`runs/model_trim_tt.txt`"])

    linear = Record(root / "runs/linearity_tt.txt")
    rows.append(["full linearity on the model at tt",
                 f"DNL {number(linear.figure('dnl_min_lsb'))} to "
                 f"{number(linear.figure('dnl_max_lsb'))} LSB, "
                 f"INL {number(linear.figure('inl_min_lsb'))} to "
                 f"{number(linear.figure('inl_max_lsb'))} LSB, "
                 f"{number(linear.figure('missing_codes'))} missing codes in "
                 f"{number(linear.figure('samples'), 8)} samples",
                 "model", "`runs/linearity_tt.txt`"])

    sines = Record(root / "runs/spectrum_tt.txt")
    tones = [f"SNDR {number(sines.figure(f'sndr_{tone}_db'))} dB and SFDR "
             f"{number(sines.figure(f'sfdr_{tone}_db'))} dB at "
             f"{number(sines.figure(f'tone_{tone}_mhz'))} MHz"
             for tone in ("low", "high")]
    rows.append(["spectra of full-scale sines on the model at tt", ", ".join(tones), "model",
                 "`runs/spectrum_tt.txt`"])
    return rows


def check_figure(path, text, check, cell, name):
    """A figure of an own layout check, from the lines of that check's run on the cell.

    make layout runs the same checks on every drawn cell, so the CI log holds each figure once
    for each cell, and only the lines after the check's own header belong to the cell.
    """
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.startswith(f"{check}: {cell} in ")), None)
    if start is None:
        raise DatasheetError(f"{path}: no {check} run on {cell}")
    for line in lines[start + 1:]:
        if CHECK_HEADER.match(line):
            break
        found = FIGURE_LINE.match(line.strip())
        if found and found.group(1) == name:
            return to_float(found.group(2).split()[0], f"{path}: {name}")
    raise DatasheetError(f"{path}: no figure {name} in the {check} run on {cell}")


def array_section(root, pending, revision):
    limits = read_toml(root / "signoff/cap_array.limits.toml")
    table = read_table(root / "runs/ci/cap_array_table.md")
    values = read_values(root / "runs/ci/cap_array_values.csv")
    where = {"limits": "signoff/cap_array.limits.toml", "table": "runs/ci/cap_array_table.md",
             "values": "runs/ci/cap_array_values.csv"}
    corners, rows = spec_rows(limits, table, values, pending, lambda bench: ["cap_array"],
                              "cap_array", where)

    # read the checks and layout figures of the same run, the items from the report alone
    path = root / "runs/ci/cap_array.txt"
    log = Record(path)
    text = read_text(path)
    verdict = re.search(r"^SIGNOFF (\w+) cap_array", text, re.MULTILINE)
    _, _, report = text.partition("\nitems of build/signoff/cap_array/report.json\n")
    items = dict(re.findall(r"^(drc|lvs|faults) \w+: (\w+, .*)$", report, re.MULTILINE))
    if not verdict or set(items) != {"drc", "lvs", "faults"}:
        raise DatasheetError(f"{path}: no verdict or no DRC, LVS and fault items")
    report_figure = lambda name: log.figure(name)
    rule_figure = lambda check: lambda name: check_figure(path, text, check, "cap_array", name)
    figures = [
        ("coupling from a trim net to a summing node (aF)", "at most 2", "trim_to_summing_af",
         report_figure),
        ("Cs/Cf bottom-plate route asymmetry (aF)", "at most 20", "route_asymmetry_af",
         report_figure),
        ("non-MIM capacitance of a bridge node (fF)", "at most 3", "bridge_wiring_ff",
         report_figure),
        ("LU.b, worst distance to a substrate tie (um)", "at most 20", "lu_b_worst_um",
         rule_figure("lu_b")),
        ("wide-line spacing, worst margin (um)", "at least 0", "wide_space_worst_margin_um",
         rule_figure("wide_space")),
        ("wide-line spacing violations", "at most 0", "wide_space_violations",
         rule_figure("wide_space")),
    ]
    lines = [
        f"The capacitor array is the drawn core. Its own configuration (`signoff/cap_array.toml`) "
        f"judges DRC, LVS and the trim step of the extracted array alone, with every other terminal "
        f"held. These figures come from the same CI run of revision {revision} (`runs/ci/cap_array.txt`, "
        f"`runs/ci/cap_array_table.md`, `runs/ci/cap_array_values.csv`), whose verdict was "
        f"{verdict.group(1)}.",
        "",
        *spec_table(corners, rows),
        "",
        "| check | result |",
        "|---|---|",
        f"| DRC | {items['drc']} |",
        f"| LVS | {items['lvs']} |",
        f"| planted layout fault | {items['faults']} |",
        f"| area (um2) | {number(log.figure('cap_array.area_um2'), 6)} |",
        "",
        "| figure | limit | value |",
        "|---|---|---|",
    ]
    for title, limit, name, figure in figures:
        lines.append(f"| {title} | {limit} | {number(figure(name))} |")
    if "bridge_wiring" in pending:
        lines += ["", f"The bridge-node figure is an open item: {pending['bridge_wiring']}."]
    return lines


def subadc_section(root, pending, revision):
    config = read_toml(root / "signoff/subadc.toml")
    cells = config.get("library", {}).get("cells", [])
    if not cells:
        raise DatasheetError("signoff/subadc.toml: no cells in [library]")
    limits = read_toml(root / "signoff/subadc.limits.toml")
    where = {"limits": "signoff/subadc.limits.toml", "table": "runs/ci/subadc_table.md",
             "values": "runs/ci/subadc_values.csv"}
    table = read_table(root / where["table"])
    values = read_values(root / where["values"])
    corners, rows = spec_rows(limits, table, values, pending, lambda bench: [], "subadc", where)
    judged = [corner for corner in corners if any(corner in row["judged"] for row in rows)]

    # read the checks and area of each cell from the same run
    path = root / "runs/ci/subadc.txt"
    log = Record(path)
    text = read_text(path)
    verdict = re.search(r"^SIGNOFF (\w+) subadc", text, re.MULTILINE)
    if not verdict:
        raise DatasheetError(f"{path}: no verdict of subadc")
    items = {(check, cell): result for check, cell, result in
             re.findall(r"^(drc|lvs|pex) (\w+): (\w+, .*)$", text, re.MULTILINE)}
    checks = []
    for cell in cells:
        missing = [check for check in ("drc", "lvs", "pex") if (check, cell) not in items]
        if missing:
            raise DatasheetError(f"{path}: no {', '.join(missing)} item of {cell}")
        checks.append([f"`{cell}`", items["drc", cell], items["lvs", cell], items["pex", cell],
                       number(log.figure(f"{cell}.area_um2"), 6)])

    return [
        f"The comparator and the ladder are drawn, and each is judged alone on its extracted "
        f"layout by its own configuration (`signoff/subadc.toml`). The comparator is fed ideal "
        f"+-Vref/4 threshold voltages, and the ladder lies between ideal references. Both rows "
        f"are 3-sigma rows on mismatch samples. These figures come from the same CI run of "
        f"revision {revision} (`runs/ci/subadc.txt`, `runs/ci/subadc_table.md`, "
        f"`runs/ci/subadc_values.csv`), whose verdict was {verdict.group(1)}.",
        "",
        *spec_table(judged, rows),
        "",
        *row_notes(corners, rows),
        *table_lines(["cell", "DRC", "LVS", "extraction", "area (um2)"], checks),
    ]


def project_section(corners, rows):
    lines = [
        "These rows are the project's own, set beside the specification's limits in "
        "`signoff/auris.toml`. They are not part of the specification. They come from the same "
        "CI run and tables as the specification's rows, and their margin and source read the "
        "same way.",
        "",
        *spec_table(corners, rows),
        "",
    ]
    return lines + row_notes(corners, rows)


def row_notes(corners, rows):
    """The reasons of rows judged at fewer corners and the open items of rows not measured."""
    lines = []
    single = [row for row in rows if row["judged"] != corners and row["reason"]]
    pending_rows = [row for row in rows if row["state"] == "pending"]
    if single:
        lines += ["These rows are judged at fewer corners:", ""]
        lines += table_lines(["row", "corners", "reason"],
                             [[f"`{row['name']}`", ", ".join(row["judged"]), row["reason"]]
                              for row in single])
        lines.append("")
    if pending_rows:
        lines += ["These rows are not measured yet:", ""]
        lines += [f"- `{row['name']}`: {row['pending']}." for row in pending_rows]
        lines.append("")
    return lines


def curve_section(root, figures_record, ci_rows, doc, vref_mv):
    label = f"tt, {source_of(figures_record)}"
    folder = root / CURVE_FOLDER
    residue = read_curve(folder / "residue.txt", ["vin_mv", "D", "residue_mv", "error_mv"], 8, 64)
    step = read_curve(folder / "step.txt", ["time_ns", "vout_mv", "error_mv"], 20, 400)
    loop = read_curve(folder / "loop.txt", ["frequency_hz", "gain_db", "phase_deg"], 20, 200)
    trim = read_curve(folder / "trim_ratio.txt", ["code", "ratio_pct"], 32, 32)

    settling_limit = ci_rows["settling"]["high"]
    stage = lambda name: figures_record.summary(f"stage {CORNER}", name)[0]
    step_figure = figures_record.summary(f"step {CORNER}", "settling_error_mv")[0]
    loop_figure = lambda name: figures_record.summary(f"loop {CORNER}", name)[0]
    margin_deg = loop_figure("pm_diff_deg")

    plot_residue(residue, doc / "residue_tt.png", label, vref_mv)
    plot_step(step, doc / "step_tt.png", label, settling_limit)
    plot_loop(loop, doc / "loop_tt.png", label, ci_rows["pm_diff"]["low"])
    plot_trim(trim, doc / "trim_ratio_tt.png", label)

    # gain error at the ends of the code range, A0 and beta from the same run
    steps = np.diff(trim["ratio_pct"])
    settled = 1 + 1 / (10 ** (loop_figure("dc_gain_db") / 20) * loop_figure("feedback_factor"))
    window = [50 * ((2 + trim["ratio_pct"][code] / 100) / settled - 2) for code in (0, 31)]
    return [
        f"The curves come from one run of `make curves` at tt, on the {source_of(figures_record)} "
        f"(`{CURVE_FOLDER}/`, figures in `{CURVE_FOLDER}/figures.txt`).",
        "",
        "![Residue against input at tt](residue_tt.png)",
        "",
        f"The residue of the 32 samples of the stage testbench, offset removed in the lower plot "
        f"(`{CURVE_FOLDER}/residue.txt`). This run gave a residue error of "
        f"{number(stage('residue_error_mv'))} mV, {number(stage('code_errors'))} code errors and "
        f"{number(stage('power_mw'))} mW.",
        "",
        "![Settling of a full-scale step at tt](step_tt.png)",
        "",
        f"The output during the hold phase of the measured full-scale step, and its error against "
        f"the value settled with phases ten times longer (`{CURVE_FOLDER}/step.txt`). The error at "
        f"the read is {number(step_figure)} mV in this run.",
        "",
        "![Loop gain at tt](loop_tt.png)",
        "",
        f"The differential loop gain in the hold phase, with the phase referred to 300 kHz as the "
        f"loop testbench does (`{CURVE_FOLDER}/loop.txt`). This run gave "
        f"{number(margin_deg)} deg of phase margin at {number(loop_figure('ugf_mhz'))} MHz, "
        f"{number(loop_figure('dc_gain_db'))} dB of amplifier gain and a feedback factor of "
        f"{number(loop_figure('feedback_factor'), 3)}. The dashed line marks the phase that would leave "
        f"the specification's {number(ci_rows['pm_diff']['low'])} deg of margin.",
        "",
        "![Trim ratio against code at tt](trim_ratio_tt.png)",
        "",
        f"Cs/Cf - 1 of the array testbench at every code, the mean of both sides "
        f"(`{CURVE_FOLDER}/trim_ratio.txt`). Its steps are {number(steps.min())} to "
        f"{number(steps.max())} %. With the amplifier gain and feedback factor of the same run, "
        f"the trim reaches a gain error of {signed(window[0])} % at code 0 and {signed(window[1])} % "
        f"at code 31 about a closed-loop gain of 2.",
    ]


def table_lines(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def conditions(limits):
    corners = limits["corner"]
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    parameters = corners[0].get("params", {})
    for corner in corners:
        if corner.get("params") != parameters:
            raise DatasheetError(f"corner {corner['name']}: its parameters differ from the others")
    typical = next((corner for corner in corners if corner["name"] == "tt"), None)
    if typical is None or not {"vcm", "vref", "fclk", "ibias"} <= set(parameters):
        raise DatasheetError("signoff/auris.limits.toml: no tt corner, or no vcm, vref, fclk or ibias")
    rows = [
        ["supply vdd", f"{number(min(supplies))} to {number(max(supplies))} V, {number(typical['vdd'])} V typical"],
        ["temperature", f"{number(min(temperatures))} to {number(max(temperatures))} C, {number(typical['temp'])} C typical"],
        ["sample rate", f"{number(parameters['fclk'] / 1e6)} MS/s"],
        ["reference Vref (refp - refn)", f"{number(parameters['vref'])} V differential, "
         f"refp {number(parameters['vcm'] + parameters['vref'] / 2)} V and refn "
         f"{number(parameters['vcm'] - parameters['vref'] / 2)} V"],
        ["common mode vcm", f"{number(parameters['vcm'])} V"],
        ["bias current ibias", f"{number(parameters['ibias'] * 1e6)} uA into the bias mirror"],
        ["input range", "+-Vref differential, 0.35 to 0.85 V on each pin"],
        ["load", "a copy of the stage's input network (switches, capacitor array, both comparators "
                 "and a ladder), sampling on ph2"],
    ]
    corner_rows = []
    for corner in corners:
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner)
        corner_rows.append([corner["name"], corner["process"], number(corner["vdd"]),
                            number(corner["temp"]), passives or "typical"])
    return rows, corner_rows


def build(root, doc):
    root, doc = pathlib.Path(root), pathlib.Path(doc)
    project = Project(root)
    revision, wall = ci_run_name(root)
    stage_ports, control_ports = read_ports(root / "README.md")
    limits = read_toml(root / "signoff/auris.limits.toml")
    where = {"limits": "signoff/auris.limits.toml", "table": "runs/ci/auris_table.md",
             "values": "runs/ci/auris_values.csv"}

    # specification and project rows of the CI run
    print("datasheet: reading the CI tables")
    corners, every_row = spec_rows(limits, read_table(root / where["table"]),
                                   read_values(root / where["values"]), project.pending,
                                   project.extracted_in, "auris", where,
                                   project.config.get("spec", []))
    rows = [row for row in every_row if not row["project"]]
    own_rows = [row for row in every_row if row["project"]]
    by_name = {row["name"]: row for row in rows}

    # records outside CI
    print("datasheet: reading the recorded runs")
    runs = recorded_runs(root)
    models = model_rows(root)
    crossings, crossing_lines = crossing_rows(root)
    figures_record = Record(root / CURVE_FOLDER / "figures.txt")
    pictures = ("cap_array_layout.png", "comparator_layout.png", "ladder_layout.png",
                "auris_ctrl_layout.png")
    for layout in (root / "doc" / picture for picture in pictures):
        if not layout.is_file():
            raise DatasheetError(f"{layout}: no such file")

    doc.mkdir(parents=True, exist_ok=True)
    print("datasheet: drawing the curves")
    vref_mv = 1e3 * limits["corner"][0]["params"]["vref"]
    curve_lines = curve_section(root, figures_record, by_name, doc, vref_mv)
    array_lines = array_section(root, project.pending, revision)
    subadc_lines = subadc_section(root, project.pending, revision)
    condition_rows, corner_rows = conditions(limits)

    other_pending = [(key, reason) for key, reason in project.pending.items()
                     if ":spec:" not in key]

    lines = [
        "# AURIS residue stage datasheet",
        "",
        "This file is generated by `python3 -m auris.datasheet` (`make datasheet`) from the recorded "
        "results under `runs/`, with the limits, ports and open items of `signoff/` and `README.md`. "
        "Change the generator or the records, not this file.",
        "",
        "## Design",
        "",
        DESIGN,
        "",
        "## Ports",
        "",
        *table_lines(stage_ports[0], stage_ports[1:]),
        "",
        CLOCKING,
        "",
        "The trim controller `auris_ctrl` holds the production trim search, the trim code register "
        "and the decision registers for the digital correction. Its clock rises at the end of "
        "each hold phase.",
        "",
        *table_lines(control_ports[0], control_ports[1:]),
        "",
        "## Operating conditions",
        "",
        *table_lines(["condition", "value"], condition_rows),
        "",
        "In the testbenches the input comes from 50 ohm per side with 1 ns edges, the clocks through "
        "100 ohm with 100 ps edges, and refp, refn and vcm through 5 ohm. ibias is a 10 uA source "
        "with 10 Mohm in parallel. CI holds every row of the specification at these corners:",
        "",
        *table_lines(["corner", "process", "vdd (V)", "temperature (C)", "passives"], corner_rows),
        "",
        "## Specification",
        "",
        f"Every value in this table comes from one CI run, `bash .ci/run` on a clean clone of revision "
        f"{revision}, which took {wall} s of wall time (`runs/ci/auris_table.md` and "
        f"`runs/ci/auris_values.csv`). The limits are the specification's. The margin is the distance "
        f"of the worst value from its limit in the row's unit, positive when the limit is met. A row "
        f"with mismatch samples shows the range over its samples at each corner, and a 3-sigma row "
        f"shows the mean minus and plus three sigma. A blank cell is a corner at which the row is not "
        f"judged.",
        "",
        "The source says what was simulated. \"Schematic cells, extracted array\" means the xschem "
        "netlists of every cell with the drawn capacitor array as Magic extracted it, and every "
        "drawn cell named after \"extracted\" is taken from its extraction in the same way. The model row "
        "compares the behavioural model with the transistors, the logic rows run in Icarus and the "
        "flow rows come from the OpenROAD flow.",
        "",
        *spec_table(corners, rows),
        "",
        *row_notes(corners, rows),
    ]
    if own_rows:
        lines += ["## Project rows", "", *project_section(corners, own_rows)]
    lines += [
        "## Capacitor array",
        "",
        *array_lines,
        "",
        "## Sub-ADC",
        "",
        *subadc_lines,
        "",
        "## Recorded runs",
        "",
        "These runs are too long for CI or lie outside its corners. Each file under `runs/` names "
        "the command that made it on its first line.",
        "",
        *table_lines(["run", "result", "source", "record"], runs + models),
        "",
        "The model runs take their parameters from the model testbench at tt "
        "(`runs/model_parameters_tt.txt`) and feed an ideal 8-bit back end with digital "
        "correction. The model holds neither noise nor input tracking, so its spectrum shows the "
        "static errors alone and is the same at both tones. The transistor sine records above "
        "show the tracking.",
        "",
        f"Each block's shortest testbench was run once at the crossings of the ranges "
        f"(`{crossings.path.relative_to(root).as_posix()}`, {source_of(crossings)}):",
        "",
        *crossing_lines,
        "",
        "## Curves",
        "",
        *curve_lines,
        "",
        "## Layout",
        "",
        "![Layout of the capacitor array](cap_array_layout.png)",
        "",
        "The drawn capacitor array, from `layout/cap_array.py`.",
        "",
        "![Layout of the comparator](comparator_layout.png)",
        "",
        "The drawn comparator, from `layout/comparator.py`. The stage places it twice.",
        "",
        "![Layout of the threshold ladder](ladder_layout.png)",
        "",
        "The drawn threshold ladder, from `layout/ladder.py`.",
        "",
        "![Layout of auris_ctrl](auris_ctrl_layout.png)",
        "",
        "The trim controller as routed by the stock OpenROAD flow (`make flow`).",
        "",
    ]
    if other_pending:
        lines += ["## Open items", "", "These items stand in `signoff/pending`:", ""]
        lines += table_lines(["item", "reason"], [[f"`{key}`", reason] for key, reason in other_pending])
        lines.append("")

    path = doc / "datasheet.md"
    path.write_text("\n".join(lines))
    print(f"datasheet: wrote {path}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="AURIS datasheet from recorded results")
    parser.add_argument("--root", default=".", help="project folder")
    parser.add_argument("--doc", help="output folder, doc/ of the project by default")
    commands = parser.add_subparsers(dest="command")
    curve = commands.add_parser("curves", help="write the curve records from a signoff sim folder")
    curve.add_argument("folder")
    ci = commands.add_parser("ci", help="copy the tables of a clean-clone CI run into runs/ci")
    ci.add_argument("clone", help="the clone that .ci/run ran in")
    ci.add_argument("log", help="the output of .ci/run, followed by a line 'exit STATUS'")
    options = parser.parse_args(arguments)
    root = pathlib.Path(options.root)
    try:
        if options.command == "curves":
            curves(options.folder, root / CURVE_FOLDER)
        elif options.command == "ci":
            collect_ci(options.clone, options.log, root / "runs" / "ci")
        else:
            build(root, options.doc or root / "doc")
    except (DatasheetError, measure.MeasureError, waveform.WaveformError, OSError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
