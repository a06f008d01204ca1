# Testbench on a mismatch draw
import argparse
import pathlib
import re
import shutil
import subprocess
import sys

from . import post

ROOT = pathlib.Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^(\s*)\.include\s+(\S+)", re.IGNORECASE)


def deck_text(bench, header, netlist):
    """The bench deck with the given model header and cells, its includes made absolute."""
    source = ROOT / "benches" / f"{bench}.sp"
    lines = source.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            line = f"{match.group(1)}.include {(source.parent / match.group(2)).resolve()}"
        body.append(line)
    return "\n".join([lines[0] + " on a mismatch draw", f".include {header}",
                      f".include {netlist}"] + body) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run a stage testbench on a mismatch draw")
    parser.add_argument("bench", choices=sorted(post.BENCHES))
    parser.add_argument("sample", help="a signoff run folder of a mismatch sample, "
                                       "holding header.spice and cells.spice")
    parser.add_argument("folder", help="folder for this run")
    options = parser.parse_args(arguments)
    sample, folder = pathlib.Path(options.sample), pathlib.Path(options.folder)
    header, netlist = sample / "header.spice", sample / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            print(f"error: {path} is missing", file=sys.stderr)
            return 1

    # write and run the deck
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{options.bench}.sp"
    deck.write_text(deck_text(options.bench, header.resolve(), netlist.resolve()))
    spiceinit = sample.parent.parent.parent / "spice" / ".spiceinit"
    if spiceinit.is_file():
        shutil.copy(spiceinit, folder / ".spiceinit")
    print(f"running {deck}", flush=True)
    with open(folder / f"{options.bench}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"error: ngspice failed, see {folder}/{options.bench}.log", file=sys.stderr)
        return 1

    return post.report(options.bench, folder)


if __name__ == "__main__":
    sys.exit(main())
