# Eliminate the nets of an extracted netlist that only capacitors reach
#
# Magic writes the body of each rppd resistor as a net of its own, which only wiring capacitors
# reach, and signoff extract ties each such net to ground through 1e15 ohm. With the ten body
# nets of the ladder, the stage stopped with "timestep too small" at ff, 1.32 V and -40 C, and
# the sample-phase operating point of the noise testbench failed (design notes). A node that only
# capacitors reach carries no current of its own, so the star-mesh transform removes it exactly:
# the capacitors C_k from the node to the nets k become C_k * C_l / sum(C) between each pair k, l.
# The result is the same network at every frequency, with fewer nodes.
import re
import sys
from collections import defaultdict

CAPACITOR = re.compile(r"(?i)c\w*$")
TIE = re.compile(r"(?i)rfloat\d*$")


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
            caps[tuple(sorted(words[1:3]))] += float(words[3])
        elif TIE.match(words[0]):
            ties.add(words[1])
        else:
            devices.append(line)
    return subckt, devices, caps, ties


def floating(subckt, devices, caps):
    """Nets that capacitors reach but no port and no device names."""
    named = set(subckt.split()[2:]) | {net for line in devices for net in line.split()[1:]}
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
    subckt, devices, caps, ties = read(open(source).read())
    if subckt is None or not devices:
        print(f"floating_nets: no subcircuit with devices in {source}", file=sys.stderr)
        return 1
    before = sum(caps.values())
    gone = floating(subckt, devices, caps)
    if set(gone) != ties:
        print(f"floating_nets: the nets that only capacitors reach, {' '.join(gone)}, are not the nets "
              f"that the extraction ties off, {' '.join(sorted(ties))}", file=sys.stderr)
        return 1
    for net in gone:
        eliminate(caps, net)
    with open(target, "w") as out:
        out.write(f"* {subckt.split()[1]}: {source} with the {len(gone)} nets that only capacitors reach removed by\n"
                  f"* star-mesh, written by layout/floating_nets.py\n")
        out.write(f"* wiring capacitance {before * 1e15:.4g} fF before, {sum(caps.values()) * 1e15:.4g} fF after\n")
        out.write("\n".join([subckt, *devices]) + "\n")
        for n, ((a, b), farads) in enumerate(sorted(caps.items())):
            out.write(f"Cw{n} {a} {b} {farads:.6g}\n")
        out.write(f".ends {subckt.split()[1]}\n")
    print(f"floating_nets: {target}, {len(gone)} nets removed, {before * 1e15:.4g} fF of wiring before and "
          f"{sum(caps.values()) * 1e15:.4g} fF after")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: floating_nets.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
