"""Stability bench: calibrate from reset, freeze the code, then two-port S-parameters and mu."""
import os
import re
import sys

import numpy as np

from . import ngspice, rf, wave

SOURCES = """
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
iref 0 iref 10u
"""

CALIBRATE = """* stability bench, calibration
.include {header}
.include {netlist}
{top}
.param vdd={vdd}
{sources}
vclock clock_source 0 pulse(0 {vdd} 100n 2n 2n 123n 250n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 0.5u 0 0.502u {vdd})
rreset reset_source rst_n 50
rsource rf_in 0 50
rload rf_out 0 50
xdut rf_in rf_out vdd 0 iref clk rst_n cal_done dpa915
.control
set num_threads=1
save v(cal_done) v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0)
option reltol=1e-3
tran 1n 10.5u
let last = length(time) - 1
let half = {vdd} / 2
let code = 32 * (v(xdut.d5)[last] gt half) + 16 * (v(xdut.d4)[last] gt half) + 8 * (v(xdut.d3)[last] gt half) + 4 * (v(xdut.d2)[last] gt half) + 2 * (v(xdut.d1)[last] gt half) + (v(xdut.d0)[last] gt half)
let cal_done_v = v(cal_done)[last]
print code cal_done_v
.endc
.end
"""

SPARAMETERS = """* stability bench, s-parameters at the calibrated bias
.include {header}
.include {netlist}
{top}
.param vdd={vdd}
{sources}
rclock clk 0 50
rreset vdd rst_n 50
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50
xdut rf_in rf_out vdd 0 iref clk vdd cal_done cmp ref_ok {bits} vdd dpa915_core
.control
set num_threads=1
sp dec 200 50meg 5g
set wr_singlescale
set wr_vecnames
wrdata sparameters.txt real(s_1_1) imag(s_1_1) real(s_1_2) imag(s_1_2) real(s_2_1) imag(s_2_1) real(s_2_2) imag(s_2_2)
.endc
.end
"""


def standard_cells(netlist):
    """Subcircuits of the kit's standard cells that a netlist instantiates, from the kit's own SPICE."""
    names = sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", netlist)))
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    library = open(path).read()
    found = []
    for name in names:
        match = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", library)
        if not match:
            raise ngspice.SimulationFailed(f"no subcircuit {name} in {path}")
        found.append(match.group(0))
    return "\n".join(found)


def schematics(netlist, root):
    """The project's own schematic of every subcircuit that a netlist defines, drawn cells included."""
    names = re.findall(r"(?mi)^\.subckt\s+(\S+)", netlist)
    if not names:
        raise ngspice.SimulationFailed("the netlist defines no subcircuit")
    found = []
    for name in names:
        path = os.path.join(root, "spice", f"{name}.sp")
        try:
            found.append(open(path).read())
        except OSError:
            raise ngspice.SimulationFailed(f"no schematic spice/{name}.sp for subcircuit {name}")
    return "\n".join(found)


def read_sparameters(path):
    try:
        text = open(path).read().split("\n")
    except OSError as error:
        raise wave.BadWave(f"{path}: {error.strerror}")
    names = text[0].split()
    if not names or names[0] != "frequency":
        raise wave.BadWave(f"{path}: no header line starting with frequency")
    try:
        rows = [[float(word) for word in line.split()] for line in text[1:] if line.strip()]
    except ValueError:
        raise wave.BadWave(f"{path}: a value is not a number")
    if not rows or any(len(row) != len(names) for row in rows):
        raise wave.BadWave(f"{path}: rows do not match the header")
    data = np.array(rows)
    columns = {name.lower(): data[:, index] for index, name in enumerate(names)}
    parameters = {}
    for key in ("s_1_1", "s_1_2", "s_2_1", "s_2_2"):
        try:
            parameters[key] = columns[f"real({key})"] + 1j * columns[f"imag({key})"]
        except KeyError:
            raise wave.BadWave(f"{path}: no column for {key}")
    return columns["frequency"], parameters


def main():
    root, folder, vdd = os.getcwd(), os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_VDD"]
    top = ngspice.project_file("spice/dpa915.sp", root)
    netlist = os.environ["SIGNOFF_NETLIST"]
    # the schematic run takes every block from its schematic, drawn ones too
    if "--schematic" in sys.argv[1:]:
        netlist = os.path.join(folder, "schematics.spice")
        with open(netlist, "w") as handle:
            handle.write(schematics(open(os.environ["SIGNOFF_NETLIST"]).read(), root))
    shared = dict(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, vdd=vdd,
                  top=top + "\n" + standard_cells(top), sources=SOURCES.replace("{vdd}", vdd))
    log = ngspice.run(CALIBRATE.format(**shared), folder, "calibrate")
    code = int(ngspice.value(log, "code"))
    if ngspice.value(log, "cal_done_v") < float(vdd) / 2:
        raise ngspice.SimulationFailed("calibration did not finish, so there is no calibrated bias to judge")
    bits = " ".join("vdd" if code >> bit & 1 else "0" for bit in range(5, -1, -1))
    ngspice.run(SPARAMETERS.format(bits=bits, **shared), folder, "sparameters")
    frequency, s = read_sparameters(os.path.join(folder, "sparameters.txt"))
    factor = rf.mu(s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"])
    worst, where = rf.least(factor, frequency)
    print(f"code = {code}")
    print(f"mu_min = {worst:.6g}")
    print(f"mu_min_frequency_ghz = {where / 1e9:.6g}")


if __name__ == "__main__":
    sys.exit(main())
