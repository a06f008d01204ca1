# Reduce an extracted netlist for the stage, leaving the same circuit
#
# The stage simulates each drawn block from its extraction, and every run of the stage carries
# two of each (the stage and the load stage), so the netlist is cut to what is electrically
# there, in three exact steps:
# - A device whose terminals all sit on one net is a shorted dummy and carries nothing. The
#   array holds 152 dummy MIM units between vss and vss, the ladder two rppd dummies.
# - Magic writes each finger of a transistor as a device of its own. Fingers with the same gate,
#   bulk and pair of source/drain nets are one transistor: they become one device with ng
#   fingers and the summed width, junction areas and perimeters, as the kit's subcircuit takes
#   them for a device of ng fingers.
# - Magic writes the body of each rppd resistor as a net of its own, which only wiring
#   capacitors reach, and signoff extract ties each such net to ground through 1e15 ohm. A node
#   that only capacitors reach carries no current of its own, so the star-mesh transform removes
#   it exactly: the capacitors C_k from the node to the nets k become C_k * C_l / sum(C) between
#   each pair k, l.
# With the ladder's ten body nets in the stage, the sample-phase operating point of the noise
# testbench failed at ff_hot (design notes). The merged fingers made the step testbench at tt
# about 9 % faster, within 0.0002 mV of the same figures.
import pathlib
import re
import sys
from collections import defaultdict

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from report import NetlistError, number  # noqa: E402  the array report's reader of SPICE numbers

CAPACITOR = re.compile(r"(?i)c\w*$")
TIE = re.compile(r"(?i)rfloat\d*$")
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def split(line):
    """(name, nets, model, {parameter: text}) of a subcircuit call."""
    words = line.split()
    first = next((i for i, word in enumerate(words) if "=" in word), len(words))
    return words[0], words[1:first - 1], words[first - 1], dict(word.split("=", 1) for word in words[first:])


def read(text):
    """(subckt line, device lines, {(a, b): farads}, nets tied to ground by signoff)."""
    subckt, devices, caps, ties = None, [], defaultdict(float), set()
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            subckt = line
        elif words[0].lower() == ".ends":
            continue
        elif CAPACITOR.match(words[0]) and len(words) == 4:
            caps[tuple(sorted(words[1:3]))] += number(words[3])
        elif TIE.match(words[0]):
            ties.add(words[1])
        elif words[0][:1].lower() == "x":
            devices.append(line)
        else:
            raise ValueError(f"an element that this reduction does not know: {line}")
    return subckt, devices, caps, ties


def shorted(devices):
    """The devices left once those whose terminals all sit on one net are dropped."""
    return [line for line in devices if len(set(split(line)[1])) > 1]


def merged(devices):
    """The devices with the parallel fingers of each transistor joined into one."""
    groups, others = defaultdict(list), []
    for line in devices:
        name, nets, model, parameters = split(line)
        if model in TRANSISTORS and len(nets) == 4:
            drain, gate, source, bulk = nets
            groups[model, gate, bulk, tuple(sorted((drain, source))), parameters["l"], parameters["w"]].append(line)
        else:
            others.append(line)
    joined = []
    for (model, gate, bulk, _, length, _), lines in groups.items():
        name, (drain, _, source, _), _, parameters = split(lines[0])
        total = dict.fromkeys(("w", "ad", "as", "pd", "ps"), 0.0)
        for line in lines:
            _, nets, _, finger = split(line)
            same = nets[0] == drain
            total["w"] += number(finger["w"])
            total["ad"] += number(finger["ad" if same else "as"])
            total["as"] += number(finger["as" if same else "ad"])
            total["pd"] += number(finger["pd" if same else "ps"])
            total["ps"] += number(finger["ps" if same else "pd"])
            if int(float(finger.get("ng", "1"))) != 1:
                raise ValueError(f"a finger that has fingers of its own: {line}")
        extra = " ".join(f"{key}={text}" for key, text in parameters.items()
                         if key not in ("w", "l", "ad", "as", "pd", "ps", "ng"))
        joined.append(f"{name} {drain} {gate} {source} {bulk} {model} " +
                      " ".join(f"{key}={total[key]:.6g}" for key in ("ad", "pd", "as", "ps", "w")) +
                      f" l={length} ng={len(lines)}" + (f" {extra}" if extra else ""))
    return joined + others


def floating(subckt, devices, caps):
    """Nets that capacitors reach but no port and no device names."""
    named = set(subckt.split()[2:]) | {net for line in devices for net in split(line)[1]}
    return sorted({net for pair in caps for net in pair} - named)


def eliminate(caps, net):
    """Star-mesh transform of one net that only capacitors reach."""
    arms = {(a if b == net else b): caps.pop((a, b)) for a, b in [pair for pair in caps if net in pair]}
    total = sum(arms.values())
    others = sorted(arms)
    for i, k in enumerate(others):
        for l in others[i + 1:]:
            caps[k, l] += arms[k] * arms[l] / total


def main(source, target):
    try:
        subckt, devices, caps, ties = read(open(source).read())
        if subckt is None or not devices:
            raise ValueError("no subcircuit with devices")
        kept = shorted(devices)
        joined = merged(kept)
        before = sum(caps.values())
        gone = floating(subckt, joined, caps)
    except (ValueError, NetlistError) as error:
        print(f"reduce: {source}: {error}", file=sys.stderr)
        return 1
    if set(gone) != ties:
        print(f"reduce: {source}: the nets that only capacitors reach, {' '.join(gone) or 'none'}, are "
              f"not the nets that the extraction ties off, {' '.join(sorted(ties)) or 'none'}", file=sys.stderr)
        return 1
    for net in gone:
        eliminate(caps, net)
    name = subckt.split()[1]
    summary = (f"{len(devices) - len(kept)} shorted dummies dropped, {len(kept)} devices joined into "
               f"{len(joined)}, {len(gone)} nets that only capacitors reach removed, "
               f"{before * 1e15:.4g} fF of wiring capacitors before and {sum(caps.values()) * 1e15:.4g} fF after")
    with open(target, "w") as out:
        out.write(f"* {name}: {source} reduced by layout/reduce.py\n* {summary}\n")
        out.write("\n".join([subckt, *joined]) + "\n")
        for n, ((a, b), farads) in enumerate(sorted(caps.items())):
            out.write(f"Cw{n} {a} {b} {farads:.6g}\n")
        out.write(f".ends {name}\n")
    print(f"reduce: {target}: {summary}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: reduce.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
