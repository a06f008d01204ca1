# Capacitor array extraction report

import collections
import pathlib
import re
import sys

DEFAULT = pathlib.Path(__file__).resolve().parent.parent / "build" / "extracted" / "cap_array.spice"
LIMITS = {"trim_to_summing_af": 2.0, "route_asymmetry_af": 20.0, "bridge_wiring_ff": 3.0}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)
CORE = ["xp", "xn", "tp", "tn", "bfp", "bfn", "bsp", "bsn", "bcp", "bcn"]
TRIM = re.compile(r"^(u\d+|bc)([pn])$")


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError("unreadable value %r" % text)
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read(path):
    """Ports and the wiring capacitance between every pair of nets, in farads."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError("no such file: %s" % path)
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.strip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)

    ports, ended, devices = None, False, 0
    wiring = collections.defaultdict(float)
    for text in lines:
        fields = text.split()
        head = fields[0].lower()
        if head == ".subckt":
            if len(fields) < 2 or fields[1] != "cap_array":
                raise NetlistError("not the cap_array subcircuit: %s" % text[:60])
            ports = fields[2:]
        elif head == ".ends":
            ended = True
        elif ports is None or ended:
            raise NetlistError("line outside the subcircuit: %s" % text[:60])
        elif head.startswith("c"):
            if len(fields) != 4:
                raise NetlistError("capacitor line with %d fields: %s" % (len(fields), text[:60]))
            if fields[1] != fields[2]:
                wiring[tuple(sorted(fields[1:3]))] += number(fields[3])
        elif head.startswith("x"):
            devices += 1
        elif not head.startswith("r"):
            raise NetlistError("unexpected line: %s" % text[:60])

    if ports is None:
        raise NetlistError("no cap_array subcircuit")
    if not ended:
        raise NetlistError("the subcircuit never ends, so the file is truncated")
    missing = [net for net in CORE if net not in ports]
    if missing:
        raise NetlistError("ports missing: %s" % " ".join(missing))
    if not devices or not wiring:
        raise NetlistError("no capacitors in the netlist")
    return ports, wiring


def between(wiring, first, second):
    return wiring.get(tuple(sorted((first, second))), 0.0)


def figures(ports, wiring):
    """Each figure with the nets where it is worst."""
    nets = set(ports) | {net for pair in wiring for net in pair}
    trim = sorted(net for net in nets if TRIM.match(net))
    coupling = max((between(wiring, net, summing), net, summing) for net in trim for summing in ("xp", "xn"))

    asymmetry = max((abs(between(wiring, "x" + side, "bs" + side) - between(wiring, "x" + side, "bf" + side)),
                     side) for side in "pn")

    # Count the bridge node's capacitance to ground and to every net but its own capacitors' plates.
    def bridge(side):
        own = {"x" + side} | {net for net in trim if net.endswith(side)}
        return sum(value for pair, value in wiring.items() if "t" + side in pair and not own & set(pair))
    wiring_ff = max((bridge(side), side) for side in "pn")

    return {
        "trim_to_summing_af": (coupling[0] * 1e18, "%s to %s" % coupling[1:] if coupling[0] else "no pair"),
        "route_asymmetry_af": (asymmetry[0] * 1e18, "side %s" % asymmetry[1]),
        "bridge_wiring_ff": (wiring_ff[0] * 1e15, "t%s" % wiring_ff[1]),
    }


def main(argv):
    path = pathlib.Path(argv[1]) if len(argv) > 1 else DEFAULT
    print("report: reading %s" % path)
    try:
        ports, wiring = read(path)
    except NetlistError as error:
        print("report: %s" % error)
        return 1
    print("report: wiring capacitance between %d pairs of nets" % len(wiring))
    missed = 0
    for name, (value, where) in figures(ports, wiring).items():
        met = value <= LIMITS[name]
        missed += not met
        print("%s = %.3f  (at most %g, worst at %s) %s" % (name, value, LIMITS[name], where,
                                                           "met" if met else "NOT MET"))
    print("report: %s" % ("every figure met" if not missed else "%d of %d figures not met" % (missed, len(LIMITS))))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
