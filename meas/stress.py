"""Stress bench: start-up calibration and full drive of the whole IP, largest voltages across every 1.8 V device."""
import os
import re
import sys

import numpy as np

from . import ngspice, stability, wave
from .netlist import BadNetlist, lines

# 1.8 V (thin-oxide) devices of the kit, which it characterises to 1.95 V
THIN = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_01v8(_lvt|_hvt)?$")
STANDARD_CELL = re.compile(r"^sky130_fd_sc_\w+$")

DECK = """* stress bench, start-up calibration then full drive
.include {header}
.include {netlist}
{top}
.param vdd={vdd}
{sources}
vamplitude amplitude 0 pwl(0 0 10.6u 0 10.61u 0.632456)
brf rf_source 0 v = v(amplitude) * sin(2 * 3.14159265359 * 915e6 * (time - 10.6u))
rsource rf_source rf_in 50
xdut rf_in rf_out vdd 0 iref clk rst_n cal_done dpa915
rload rf_out 0 50
.control
set num_threads=1
save {saves}
option reltol=1e-3
tran 20p 10.75u 0 1n
let last = length(time) - 1
let cal_done_v = v(cal_done)[last]
print cal_done_v
set wr_singlescale
set wr_vecnames
wrdata stress.txt {columns}
.endc
.end
"""


def subcircuits(text):
    """name -> (ports, instances); an instance is (name, nodes, model)."""
    found, current = {}, None
    for line in (line.lower() for line in lines(text)):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise BadNetlist(f".subckt {words[1]} inside .subckt {current}")
            if len(words) < 2:
                raise BadNetlist(".subckt with no name")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise BadNetlist(".ends with no .subckt")
            current = None
        elif current is not None and words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise BadNetlist(f"instance {words[0]} in {current} has no nodes")
            found[current][1].append((words[0], plain[:-1], plain[-1]))
    if current is not None:
        raise BadNetlist(f".subckt {current} has no .ends")
    return found


def project_includes(header, root):
    """Text of the project's own files that a header includes, such as the cells' well junctions."""
    found = []
    for path in re.findall(r'(?mi)^\.include\s+"?([^"\s]+)"?', header):
        if os.path.commonpath([os.path.abspath(path), root]) == root:
            try:
                found.append(open(path).read())
            except OSError as error:
                raise BadNetlist(f"{path}: {error.strerror}")
    return "\n".join(found)


def devices(library, top, ports, prefix):
    """Every 1.8 V device under an instance of top, as (path, {d, g, s: node}, standard cell or not).

    Nodes are named as ngspice names them: an inner net of instance path p is p.net, a port is the net that it meets above.
    """
    found = []

    def walk(name, nets, path, in_cell):
        if name not in library:
            raise BadNetlist(f"no subcircuit {name}")
        formal, instances = library[name]
        if len(formal) != len(nets):
            raise BadNetlist(f"{path} has {len(nets)} nodes, {name} has {len(formal)} ports")
        local = dict(zip(formal, nets))

        def net(node):
            if node in ("0", "gnd"):
                return "0"
            return local.get(node, f"{path}.{node}")

        for instance, nodes, model in instances:
            inner = f"{path}.{instance}"
            if THIN.match(model):
                if len(nodes) != 4:
                    raise BadNetlist(f"{inner} has {len(nodes)} nodes, a MOSFET has 4")
                found.append((inner, {"d": net(nodes[0]), "g": net(nodes[1]), "s": net(nodes[2])}, in_cell))
            elif model in library:
                walk(model, [net(node) for node in nodes], inner, in_cell or bool(STANDARD_CELL.match(model)))
            elif not model.startswith("sky130_fd_pr__"):
                raise BadNetlist(f"{inner} is an instance of {model}, which no subcircuit defines")

    walk(top, list(ports), prefix, bool(STANDARD_CELL.match(top)))
    return found


def nodes_of(found):
    return sorted({node for _, terminals, _ in found for node in terminals.values() if node != "0"})


def stress(found, columns):
    """(path, largest |vgs|, |vgd|, |vds|, standard cell or not) for every device, from node waves."""
    def wave_of(node):
        if node == "0":
            return 0.0
        key = f"v({node})"
        if key not in columns:
            raise wave.BadWave(f"no wave for node {node}")
        return columns[key]

    rows = []
    for path, terminals, in_cell in found:
        drain, gate, source = (wave_of(terminals[key]) for key in ("d", "g", "s"))
        rows.append((path, float(np.max(np.abs(gate - source))), float(np.max(np.abs(gate - drain))),
                     float(np.max(np.abs(drain - source))), in_cell))
    if not rows:
        raise BadNetlist("no 1.8 V device found")
    return rows


def worst(rows, in_cell=False):
    """The device with the largest of its three voltages, among the standard cells or among the rest."""
    chosen = [row for row in rows if row[4] == in_cell]
    if not chosen:
        raise BadNetlist("no device in that group")
    return max(chosen, key=lambda row: max(row[1:4]))


def main():
    root, folder, vdd = os.getcwd(), os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_VDD"]
    top = ngspice.project_file("spice/dpa915.sp", root)
    cells = stability.standard_cells(top)
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    included = project_includes(open(os.environ["SIGNOFF_HEADER"]).read(), root)
    library = subcircuits("\n".join([netlist, top, cells, included]))
    found = devices(library, "dpa915", ["rf_in", "rf_out", "vdd", "0", "iref", "clk", "rst_n", "cal_done"], "xdut")
    nodes = nodes_of(found)
    columns = " ".join(f"v({node})" for node in nodes)
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], vdd=vdd,
                       sources=ngspice.whole_ip_sources(vdd), top=top + "\n" + cells, saves=columns, columns=columns)
    log = ngspice.run(deck, folder, "stress")
    if ngspice.value(log, "cal_done_v") < float(vdd) / 2:
        raise ngspice.SimulationFailed("calibration did not finish, so the run never reached full drive")
    rows = stress(found, wave.read_wrdata(os.path.join(folder, "stress.txt"), [f"v({node})" for node in nodes]))
    for path, vgs, vgd, vds, in_cell in rows:
        group = "standard cell" if in_cell else "analog"
        print(f"device {path} ({group}): vgs {vgs:.3f} V, vgd {vgd:.3f} V, vds {vds:.3f} V")
    analog = [row for row in rows if not row[4]]
    print(f"thin_oxide_vgs_max_v = {max(row[1] for row in analog):.6g}")
    print(f"thin_oxide_vgd_max_v = {max(row[2] for row in analog):.6g}")
    print(f"thin_oxide_vds_max_v = {max(row[3] for row in analog):.6g}")
    path, *voltages, _ = worst(rows)
    print(f"worst analog device: {path}")
    print(f"thin_oxide_stress_v = {max(voltages):.6g}")
    if any(row[4] for row in rows):
        path, *voltages, _ = worst(rows, in_cell=True)
        print(f"worst standard-cell device: {path}")
        print(f"standard_cell_stress_v = {max(voltages):.6g}")


if __name__ == "__main__":
    sys.exit(main())
