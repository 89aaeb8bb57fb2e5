"""Magic's flat extraction of a drawn cell with the fingers of each transistor merged into one device.

Magic writes every gate finger as a device of its own, so a 640-finger switch simulates as 640
transistors. Fingers on the same four nets, of the same model, width and length, become one device
with nf fingers and their summed junction areas and perimeters, as the schematics write them.
The wiring capacitors are kept as Magic gives them.
"""
import re
import sys

from meas.netlist import BadNetlist, lines, number

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+")


def ports_of(schematic, cell):
    for line in lines(schematic):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise BadNetlist(f"the schematic has no .subckt {cell}")


def elements(extracted):
    found = [line.split() for line in lines(extracted) if not line.startswith(".")]
    if not any(TRANSISTOR.fullmatch(word) for words in found for word in words):
        raise BadNetlist("the extraction holds no transistor")
    return found


def merged(found):
    groups, others = {}, []
    for words in found:
        model = next((word for word in words[5:6] if TRANSISTOR.fullmatch(word)), None)
        if not model:
            others.append(words)
            continue
        drain, gate, source, body = words[1:5]
        values = dict(word.split("=", 1) for word in words[6:])
        try:
            sizes = {key: number(values[key]) for key in ("w", "l", "ad", "as", "pd", "ps")}
        except KeyError as missing:
            raise BadNetlist(f"{words[0]} has no {missing.args[0]}")
        if drain > source:
            drain, source = source, drain
            sizes["ad"], sizes["as"], sizes["pd"], sizes["ps"] = sizes["as"], sizes["ad"], sizes["ps"], sizes["pd"]
        key = (model, drain, gate, source, body, round(sizes["w"], 4), round(sizes["l"], 4))
        total = groups.setdefault(key, {"nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        total["nf"] += 1
        for name in ("ad", "as", "pd", "ps"):
            total[name] += sizes[name]
    devices = []
    for n, ((model, drain, gate, source, body, w, l), total) in enumerate(sorted(groups.items())):
        devices.append(f"Xm{n} {drain} {gate} {source} {body} {model} w={w * total['nf']:.6g} l={l:.6g} nf={total['nf']} "
                       f"ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g}")
    return devices, others


def netlist(cell, schematic, extracted):
    ports = ports_of(schematic, cell)
    devices, others = merged(elements(extracted))
    nets = {net for line in devices for net in line.split()[1:5]}
    for words in others:
        count = 2 if words[0][0] in "CcRr" else len([word for word in words[1:] if "=" not in word]) - 1
        nets.update(words[1:1 + count])
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BadNetlist(f"the extraction has no net {' '.join(missing)}, so a port is not labelled")
    wired = {net for line in devices for net in line.split()[1:5]}
    for words in others:
        if words[0][0] not in "Cc":
            wired.update(word for word in words[1:] if "=" not in word)
    loose = sorted({net for words in others if words[0][0] in "Cc" for net in words[1:3]} - wired - set(ports))
    body = devices + [" ".join(words) for words in others]
    # ngspice needs a dc path from metal that only capacitors reach
    body += [f"Rfloat{n} {net} 0 1e15" for n, net in enumerate(loose)]
    return "\n".join([f"* {cell}, extracted by Magic with its fingers merged", f".subckt {cell} {' '.join(ports)}", *body, f".ends {cell}", ""])


def main(cell, schematic_path, extracted_path, output_path):
    try:
        text = netlist(cell, open(schematic_path).read(), open(extracted_path).read())
    except OSError as error:
        raise BadNetlist(f"{error.filename}: {error.strerror}")
    with open(output_path, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except (BadNetlist, TypeError) as error:
        sys.exit(f"merge: {error}")
