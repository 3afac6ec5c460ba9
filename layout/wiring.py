import os
import re
import sys
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def fail(text):
    print(f"wiring.py: {text}", file=sys.stderr)
    sys.exit(1)


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)\w*", text.lower())
    if not match:
        fail(f"cannot read the value {text}")
    return float(match[1]) * SCALE.get(match[2], 1)


def capacitors(path, seen):
    """(net, net, farads) of every capacitor element in the netlist and the files it includes."""
    if path in seen:
        return []
    seen.add(path)
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".include":
            found += capacitors((path.parent / words[1].strip("'\"")).resolve(), seen)
        elif words[0][0] in "Cc" and len(words) >= 4:
            found.append((words[1], words[2], value(words[3])))
    return found


def main():
    if len(sys.argv) < 2:
        fail("name the nets")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        fail(f"no extracted netlist at SIGNOFF_NETLIST={netlist}")
    found = capacitors(Path(netlist).resolve(), set())
    if not found:
        fail(f"{netlist} holds no extracted capacitor")

    # Wiring of a net: every extracted capacitor on it, couplings in full
    for net in sys.argv[1:]:
        total = [farads for a, b, farads in found if net in (a, b)]
        if not total:
            fail(f"{netlist} has no capacitor on {net}")
        print(f"{net} = {sum(total) * 1e15:.3f}")


main()
