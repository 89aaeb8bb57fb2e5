"""Wiring capacitance on the drain of each class-E cell, read from the extracted netlist."""
import os
import sys

from .netlist import BadNetlist, lines, number

CELLS = ("main_cell", "peak_cell")


def subcircuit(text, cell):
    """The element lines and port names of one .subckt."""
    body, ports, inside, closed = [], None, False, False
    for line in lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            if ports is not None:
                raise BadNetlist(f"{cell} is defined twice")
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif keyword == ".ends" and inside:
            inside, closed = False, True
        elif inside:
            body.append(words)
    if ports is None:
        raise BadNetlist(f"no subcircuit {cell}")
    if not closed:
        raise BadNetlist(f"{cell} has no .ends")
    return body, ports


def wiring(text, cell, net="d"):
    """Farads of the capacitors on net in cell that are no device of the kit, that is the extracted wiring.
    A cell with no such capacitor at all is no extraction, so it fails."""
    body, ports = subcircuit(text, cell)
    if net not in ports:
        raise BadNetlist(f"{cell} has no port {net}")
    wires = [words for words in body if words[0][0] in "Cc"]
    if not wires:
        raise BadNetlist(f"{cell} has no wiring capacitor, so it is not an extracted netlist")
    total = 0.0
    for words in wires:
        if len(words) < 4:
            raise BadNetlist(f"cannot read '{' '.join(words)}'")
        value = words[3].split("=")[-1]
        if words[1] != words[2] and net in words[1:3]:
            total += number(value)
    return total


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise BadNetlist("SIGNOFF_NETLIST is not set")
    try:
        text = open(path).read()
    except OSError as error:
        raise BadNetlist(f"{path}: {error.strerror}")
    for cell in CELLS:
        print(f"{cell}_drain_wiring_ff = {wiring(text, cell) * 1e15:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BadNetlist as error:
        sys.exit(f"drain_wiring: {error}")
