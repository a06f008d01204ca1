# Figures of recorded runs
import argparse
import pathlib
import re
import sys

from .measure import MeasureError

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")


def figures(text):
    """Every `name = number` line of a run log, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def sample_folders(root):
    # nominal run first, then the samples in their order
    folders = [path for path in pathlib.Path(root).iterdir() if (path / "run.log").is_file()]
    if not folders:
        raise MeasureError(f"{root}: no run folder with a run.log")

    def order(path):
        match = SAMPLE.search(path.name)
        return int(match.group(1)) if match else 0
    return sorted(folders, key=order)


def table(root, names):
    """Rows of (run, value of each name), failing on a run that lacks one of them."""
    rows = []
    for folder in sample_folders(root):
        found = figures((folder / "run.log").read_text(errors="replace"))
        missing = [name for name in names if name not in found]
        if missing:
            raise MeasureError(f"{folder.name}: no figure {', '.join(missing)}")
        rows.append((folder.name, [found[name] for name in names]))
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Table of figures of every run of a bench")
    parser.add_argument("root", help="a bench folder of signoff sim, holding one folder a run")
    parser.add_argument("names", nargs="+")
    options = parser.parse_args(arguments)
    try:
        rows = table(options.root, options.names)
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("| run | " + " | ".join(options.names) + " |")
    print("|---" * (len(options.names) + 1) + "|")
    for name, values in rows:
        print(f"| {name} | " + " | ".join(f"{value:.6g}" for value in values) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
