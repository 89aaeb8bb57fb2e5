"""Figures of the sweep bench: a drive staircase after start-up calibration."""
import math
import os
import sys

import numpy as np

from . import netlist, rf, wave

CARRIER = 915e6
LOAD = 50.0
CELLS = ("main", "peak")
NEED = ["v(rf_out)", "v(rf_in)", "v(rf_source)", "v(amplitude)", "i(vsupply)", "v(vdd)",
        "driver_vout", "driver_iout", "driver_idc"] + [
    f"{cell}_{name}" for cell in CELLS for name in
    ("idc", "iout", "vdrain", "vds_lower", "vds_upper", "vgs_upper", "pwell")]
COMBINER = "spice/combiner.sp"

# typical mim density of the kit
MIM_AREA_FARAD = 2.0e-15
MIM_PERIMETER_FARAD = 0.19e-15

# the current phase is judged once the peaking cell carries this share of the main's fundamental current
LEAST_GAMMA = 0.2


def subcircuit_elements(text, name):
    """Instance lines of one subcircuit, by lower-case instance name: (words, parameters)."""
    elements, inside = {}, False
    for line in netlist.lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif words[0] == ".ends" and inside:
            return elements
        elif inside and not words[0].startswith("."):
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    parameters[key] = netlist.number(value)
            elements[words[0]] = ([word for word in words if "=" not in word], parameters)
    raise netlist.BadNetlist(f"no whole subcircuit {name}")


def element(elements, name, model):
    if name not in elements:
        raise netlist.BadNetlist(f"no element {name} in the combiner")
    words, parameters = elements[name]
    if words[-1] != model:
        raise netlist.BadNetlist(f"{name} is a {words[-1]}, not a {model}")
    return parameters


def coil_ohm(elements, name, frequency):
    parameters = element(elements, name, "coil")
    if "l" not in parameters:
        raise netlist.BadNetlist(f"{name} has no l")
    return 2 * math.pi * frequency * parameters["l"]


def mim_ohm(elements, name, frequency):
    """Reactance of a mim (negative), typical density, whole micron sides."""
    parameters = element(elements, name, "sky130_fd_pr__cap_mim_m3_1")
    if "w" not in parameters or "l" not in parameters:
        raise netlist.BadNetlist(f"{name} has no w or l")
    width, length = parameters["w"], parameters["l"]
    farads = parameters.get("m", 1) * (MIM_AREA_FARAD * width * length + MIM_PERIMETER_FARAD * 2 * (width + length))
    return -1 / (2 * math.pi * frequency * farads)


def combiner_design(text, frequency=CARRIER, load=LOAD):
    """R_L and the main branch's net reactance X_M from the combiner's element values.

    R_L is the real part that the output L-match (series coil, shunt mim at the 50 ohm load) shows at the
    common node; X_M is the main branch's coil less its dc block. Both use the typical mim.
    """
    elements = subcircuit_elements(text, "combiner")
    shunt = 1j * mim_ohm(elements, "xoutputcap", frequency)
    common = 1j * coil_ohm(elements, "xoutputcoil", frequency) + load * shunt / (load + shunt)
    reactance = coil_ohm(elements, "xmainbranch", frequency) + mim_ohm(elements, "xmainblock", frequency)
    return common.real, reactance


def equation_load(r_load, reactance, main_current, peak_current):
    """Main cell's load from the combiner's equation, Z_M = R_L (1 + gamma e^{j phi}) + j X_M (Bachi, chapter 3, section 2.1.1)."""
    if abs(main_current) == 0:
        raise rf.NoFigure("no main current to take a current ratio from")
    return r_load * (1 + peak_current / main_current) + 1j * reactance


def drive_steps(columns, least_cycles=10):
    """(start, end, available dBm) of each drive step, rf-off stretches left out."""
    t = columns["time"]
    found = [(start, end, level) for start, end, level in wave.steps(t, columns["v(amplitude)"], least_cycles / CARRIER) if level > 0]
    if len(found) < 2:
        raise wave.BadWave(f"{len(found)} drive steps found, a sweep needs two or more")
    return [(start, end, rf.dbm(rf.available_power(level, LOAD))) for start, end, level in found]


def step_row(columns, end, cycles, design):
    """Figures of one drive step over its last whole cycles; design is the combiner's R_L and X_M."""
    t = columns["time"]
    duration = cycles / CARRIER

    def phasor(name):
        return wave.phasor(t, columns[name], CARRIER, end, cycles)

    def mean(name):
        return wave.mean(t, columns[name], end, duration)

    output = phasor("v(rf_out)")
    drive = phasor("v(rf_in)")
    current = (phasor("v(rf_source)") - drive) / LOAD
    pout = rf.load_power(output, LOAD)
    pin = 0.5 * (drive * current.conjugate()).real
    idd = -mean("i(vsupply)")
    vdd = mean("v(vdd)")
    row = {
        "pout_dbm": rf.dbm(pout),
        "pin_w": pin,
        "idd_ma": 1e3 * idd,
        "pae_pct": rf.pae_pct(pout, pin, idd * vdd),
        "driver_out_w": 0.5 * (phasor("driver_vout") * phasor("driver_iout").conjugate()).real,
        "driver_idc_ma": 1e3 * mean("driver_idc"),
    }
    for cell in CELLS:
        idc = mean(f"{cell}_idc")
        iout = phasor(f"{cell}_iout")
        vdrain = phasor(f"{cell}_vdrain")
        row[f"{cell}_idc_ma"] = 1e3 * idc
        row[f"{cell}_iout"] = iout
        row[f"{cell}_vdrain_peak"] = abs(vdrain)
        row[f"{cell}_vdrain_dc"] = mean(f"{cell}_vdrain")
        row[f"{cell}_load"] = cell_load(vdrain, iout)
        row[f"{cell}_de_pct"] = cell_efficiency_pct(vdrain, iout, idc, vdd)
    row["gamma"] = current_ratio(row["peak_iout"], row["main_iout"])
    row["phase_deg"] = phase_deg(row["peak_iout"], row["main_iout"])
    row["main_equation"] = equation_load(*design, row["main_iout"], row["peak_iout"])
    return row


def window_values(columns, name, end, cycles):
    t = columns["time"]
    return wave.window(t, columns[name], end, cycles / CARRIER, 128 * cycles)[1]


def on_phase_least(vgs, vdrain, share=0.2):
    """Least gate-source voltage over the samples with the lowest drain voltage (the conducting phase)."""
    count = max(1, int(share * len(vdrain)))
    lowest = np.argsort(vdrain)[:count]
    return float(np.min(vgs[lowest]))


def cell_load(vdrain, iout):
    """Load a cell sees: its fundamental drain voltage over its branch current, complex ohms."""
    if abs(iout) == 0:
        raise rf.NoFigure("no fundamental branch current to take a load from")
    return complex(vdrain / iout)


def cell_efficiency_pct(vdrain, iout, idc, vdd):
    """Fundamental power a cell delivers into its branch over its own DC input, or None with no DC input."""
    pdc = idc * vdd
    if pdc <= 0:
        return None
    return 100 * 0.5 * (vdrain * iout.conjugate()).real / pdc


def current_ratio(peak, main):
    """gamma, the peaking cell's fundamental current over the main's."""
    if abs(main) == 0:
        raise rf.NoFigure("no main current to take a current ratio from")
    return abs(peak) / abs(main)


def phase_deg(lagging, leading):
    """Phase of lagging against leading, -180 to 180 degrees."""
    if abs(lagging) == 0 or abs(leading) == 0:
        raise rf.NoFigure("no fundamental current to take a phase from")
    return math.degrees(np.angle(lagging / leading))


def figures(columns, design, cycles=8):
    """Figures of the sweep; design is the combiner's R_L and X_M.

    The current phase range (phase_doherty_min_deg, phase_doherty_max_deg) is taken over the steps where
    gamma is LEAST_GAMMA or more, where the peaking cell's current moves the main's load.
    """
    steps = drive_steps(columns)
    rows = [step_row(columns, end, cycles, design) for _, end, _ in steps]
    drive = [dbm for _, _, dbm in steps]
    pout = [row["pout_dbm"] for row in rows]
    full, end = rows[-1], steps[-1][1]
    found = {
        "psat_dbm": full["pout_dbm"],
        "pae_peak_pct": max(row["pae_pct"] for row in rows),
        "pae_backoff_pct": rf.at_backoff(pout, [row["pae_pct"] for row in rows]),
        "idd_sat_ma": full["idd_ma"],
        "drive_sat_dbm": drive[-1],
        "driver_out_dbm": rf.dbm(full["driver_out_w"]),
        "driver_idd_ma": full["driver_idc_ma"],
    }

    vds = {}
    for cell in CELLS:
        for device in ("lower", "upper"):
            vds[f"{cell}_{device}"] = float(np.max(window_values(columns, f"{cell}_vds_{device}", end, cycles)))
            found[f"{cell}_{device}_vds_peak_v"] = vds[f"{cell}_{device}"]
        vgs = window_values(columns, f"{cell}_vgs_upper", end, cycles)
        vdrain = window_values(columns, f"{cell}_vdrain", end, cycles)
        found[f"{cell}_upper_vgs_on_min_v"] = on_phase_least(vgs, vdrain)
        found[f"{cell}_drain_dc_v"] = full[f"{cell}_vdrain_dc"]
    found["vds_peak_v"] = max(vds.values())
    found["pwell_forward_v"] = max(float(np.max(window_values(columns, f"{cell}_pwell", end, cycles))) for cell in CELLS)
    capacitors = sorted(name for name in columns if name.startswith("mim_"))
    if not capacitors:
        raise wave.BadWave("no mim_ column in the sweep data")
    found["mim_peak_v"] = max(float(np.max(np.abs(window_values(columns, name, end, cycles)))) for name in capacitors)

    share = [100 * row["peak_idc_ma"] / row["main_idc_ma"] for row in rows]
    found["peak_share_backoff_pct"] = rf.at_backoff(pout, share)
    phases = [row["phase_deg"] for row in rows]
    found["phase_backoff_deg"] = rf.at_backoff(pout, phases)
    found["phase_sat_deg"] = phases[-1]
    found["gamma_sat"] = full["gamma"]
    found["phase_doherty_min_deg"], found["phase_doherty_max_deg"] = doherty_phase_range(phases, [row["gamma"] for row in rows])
    top = [20 * math.log10(row["main_vdrain_peak"]) for row, level in zip(rows, pout) if level >= pout[-1] - 6]
    found["main_flatness_db"] = max(top) - min(top)
    found["peak_on_dbm"] = rf.turn_on(drive, [row["peak_idc_ma"] for row in rows], [row["main_idc_ma"] for row in rows])
    return found, drive, rows


STEP_COLUMNS = ("drive_dbm,pout_dbm,idd_ma,pae_pct,main_idc_ma,peak_idc_ma,main_vdrain_peak_v,"
                "main_load_re_ohm,main_load_im_ohm,peak_load_re_ohm,peak_load_im_ohm,main_de_pct,peak_de_pct,phase_deg,"
                "gamma,main_equation_re_ohm,main_equation_im_ohm,driver_out_dbm,driver_idd_ma")


def efficiency_text(value):
    return "none" if value is None else f"{value:.2f}"


def power_text(watts):
    return "none" if watts <= 0 else f"{rf.dbm(watts):.3f}"


def step_lines(drive, rows):
    """The per-step table, one line a drive step; a cell with no DC input has no efficiency (none).

    main_load is the measured Z_M and peak_load Z_A, each cell's fundamental drain voltage over its branch
    current; main_equation is the combiner's Z_M at the step's gamma and phase.
    """
    lines = [STEP_COLUMNS]
    for level, row in zip(drive, rows):
        main, peak, equation = row["main_load"], row["peak_load"], row["main_equation"]
        lines.append(f"{level:.3f},{row['pout_dbm']:.3f},{row['idd_ma']:.3f},{row['pae_pct']:.3f},"
                     f"{row['main_idc_ma']:.4f},{row['peak_idc_ma']:.4f},{row['main_vdrain_peak']:.4f},"
                     f"{main.real:.2f},{main.imag:.2f},{peak.real:.2f},{peak.imag:.2f},"
                     f"{efficiency_text(row['main_de_pct'])},{efficiency_text(row['peak_de_pct'])},"
                     f"{row['phase_deg']:.2f},{row['gamma']:.4f},{equation.real:.2f},{equation.imag:.2f},"
                     f"{power_text(row['driver_out_w'])},{row['driver_idc_ma']:.3f}")
    return lines


def doherty_phase_range(phases, gammas, least_gamma=LEAST_GAMMA):
    """Least and greatest current phase over the steps where gamma is least_gamma or more."""
    if len(phases) != len(gammas):
        raise rf.NoFigure("a phase and a gamma are needed at every step")
    conducting = [phase for phase, gamma in zip(phases, gammas) if gamma >= least_gamma]
    if not conducting:
        raise rf.NoFigure(f"gamma never reaches {least_gamma}")
    return min(conducting), max(conducting)


def write_steps(path, drive, rows):
    lines = step_lines(drive, rows)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return lines


def main():
    folder = os.environ["SIGNOFF_DIR"]
    columns = wave.read_wrdata(os.path.join(folder, "sweep.txt"), NEED)
    with open(COMBINER) as handle:
        design = combiner_design(handle.read())
    print(f"combiner_r_load_ohm = {design[0]:.6g}")
    print(f"combiner_x_main_ohm = {design[1]:.6g}")
    found, drive, rows = figures(columns, design)
    for line in write_steps(os.path.join(folder, "sweep_steps.csv"), drive, rows):
        print("step " + line.replace(",", " "))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
