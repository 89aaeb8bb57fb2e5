"""Model bench: block runs for the real-number model's parameters, the model's sweeps, and the whole IP to compare with."""
import math
import os
import re
import subprocess
import sys

import numpy as np

from . import curves, ngspice, rf, stability, wave

CARRIER = 915e6
LOAD = 50.0
FULL_DRIVE = 0.632456
T_RF = 10.6e-6

# whole ip: 0.5 db steps over the top 16 db, the comparison's own grid
TRANSISTOR_DBM = [-16 + 0.5 * step for step in range(33)]
# block runs: coarser grids of their own, off the whole IP's levels but for full drive
DRIVER_DBM = [-25, -19, -15.2, -12.2, -10.2, -8.7, -7.3, -5.8, -4.3, -2.8, -1.3, 0]
# available from 50 ohm at the splitter input, past the driver's full swing at every corner
STAGE_DBM = [-22, -16, -11, -7, -3, 1, 4, 6.5, 8.5, 10, 11.5, 13.5]

STEP_CYCLES = 20
BLOCK_CYCLES = 30
SETTLE = 100e-9

# instances of the top level that each block run takes, by name
DRIVER = ("xdriver", "xdriverinput", "xdriverfeed")
STAGE = ("xsplitter", "xmain", "xpeak", "xmainwells", "xpeakwells", "xmaintank", "xpeaktank", "xcombiner", "cw_out")
BIAS = ("xdac", "xcore", "xreplica", "xbuf5", "xbuf4", "xbuf3", "xbuf2", "xbuf1", "xbuf0", "xbufdone",
        "cw_vbm", "cw_sense", "cw_target")

WHOLE = """* model bench, whole ip: start-up calibration, then a drive staircase
.include {header}
.include {netlist}
{top}
.param vdd={vdd}

{sources}

* drive staircase, each step a whole number of cycles, 10 ns ramp at the start
vamplitude amplitude 0 pwl({staircase})
brf rf_source 0 v = v(amplitude) * sin(2 * 3.14159265359 * {carrier} * (time - {t_rf}))
rsource rf_source rf_in 50

xdut rf_in rf_out vdd 0 iref clk rst_n cal_done dpa915
rload rf_out 0 50

.control
set num_threads=1
save v(rf_out) v(rf_in) v(rf_source) v(amplitude) i(vsupply) v(vdd) v(cal_done)
save v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0)
save @r.xdut.xcore.xcombiner.xmainfeed.r1[i] @r.xdut.xcore.xcombiner.xpeakfeed.r1[i]
option reltol=1e-3
tran 20p {t_end} 0 1n
let main_idc = @r.xdut.xcore.xcombiner.xmainfeed.r1[i]
let peak_idc = @r.xdut.xcore.xcombiner.xpeakfeed.r1[i]
set wr_singlescale
set wr_vecnames
wrdata whole.txt v(rf_out) v(rf_in) v(rf_source) v(amplitude) i(vsupply) v(vdd) v(cal_done)
+ v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0) main_idc peak_idc
.endc
.end
"""

BLOCKS = """* model bench, {what} at {supply} V
.include {header}
.include {netlist}
{cells}
.param vdd={vdd}

* each block on its own supply through 0.2 ohm, so that each current is read alone
vbias bias_supply 0 {supply}
rbias bias_supply vdd_bias 0.2
vdriver driver_supply 0 {supply}
rdriver driver_supply vdd_driver 0.2
vstage stage_supply 0 {supply}
rstage stage_supply vdd_stage 0.2
iref 0 iref 10u

* the calibrated code and cal_done into the kit buffers
{code}

* drive staircase from 50 ohm, zero during the first step
vamplitude amplitude 0 pwl({staircase})
brf rf_source 0 v = v(amplitude) * sin(2 * 3.14159265359 * {carrier} * time)
rsource rf_source {input} 50

{instances}
rload rf_out 0 50

.control
set num_threads=1
save {voltages} v(amplitude) i(vbias) i(vdriver) i(vstage)
save v(vdd_bias) v(vdd_driver) v(vdd_stage)
save @r.xcombiner.xmainfeed.r1[i] @r.xcombiner.xpeakfeed.r1[i]
option reltol=1e-3
tran 20p {t_end} 0 1n
let main_idc = @r.xcombiner.xmainfeed.r1[i]
let peak_idc = @r.xcombiner.xpeakfeed.r1[i]
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {voltages} v(amplitude) i(vbias) i(vdriver) i(vstage)
+ v(vdd_bias) v(vdd_driver) v(vdd_stage) main_idc peak_idc
.endc
.end
"""


class ModelFailed(Exception):
    pass


def emf(dbm):
    """Peak emf of a 50 ohm source with dbm available."""
    return FULL_DRIVE * 10 ** (dbm / 20)


def staircase(levels, t_start, step, ramp=10e-9):
    """PWL points of a staircase: zero until t_start, then each level for step seconds, the first reached by a ramp."""
    points = [(0.0, 0.0), (t_start, 0.0)]
    for index, level in enumerate(levels):
        begin = t_start + index * step
        points.append((begin + (ramp if index == 0 else 1e-12), level))
        points.append((begin + step, level))
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in points), t_start + len(levels) * step


def core_instances(top):
    """name -> line of every element in the top level's dpa915_core."""
    match = re.search(r"(?ms)^\.subckt dpa915_core .*?$(.*?)^\.ends", top)
    if not match:
        raise ModelFailed("the top level has no dpa915_core")
    found = {}
    for line in match.group(1).split("\n"):
        line = line.strip()
        if line and not line.startswith("*"):
            found[line.split()[0].lower()] = line
    return found


def renamed(line, nodes):
    """An element line with whole-word node names replaced."""
    words = line.split()
    return " ".join([words[0]] + [nodes.get(word, word) if "=" not in word else word for word in words[1:]])


def code_lines(code):
    """Inputs of the code and cal_done buffers tied as the calibration left them."""
    bits = [f"rd{bit} d{bit} {'vdd_bias' if code >> bit & 1 else '0'} 1" for bit in range(5, -1, -1)]
    return "\n".join(bits + ["rddone ddone vdd_bias 1"])


def shared_text():
    root = os.getcwd()
    top = ngspice.project_file("spice/dpa915.sp", root)
    return top, stability.standard_cells(top)


def whole_deck(top, cells, vdd):
    points, t_end = staircase([emf(level) for level in TRANSISTOR_DBM], T_RF, STEP_CYCLES / CARRIER)
    return WHOLE.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                        top=top + "\n" + cells, vdd=vdd, sources=ngspice.whole_ip_sources(vdd),
                        staircase=points, carrier=CARRIER,
                        t_rf=f"{T_RF:.6e}", t_end=f"{t_end:.6e}")


def block_deck(top, cells, vdd, supply, code, driver):
    names = (DRIVER if driver else ()) + STAGE + BIAS
    groups = {name: "vdd_driver" for name in DRIVER} | {name: "vdd_stage" for name in STAGE} | {name: "vdd_bias" for name in BIAS}
    found = core_instances(top)
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelFailed(f"the top level has no {', '.join(missing)}")
    instances = "\n".join(renamed(found[name], {"vdd": groups[name], "vss": "0"}) for name in names)
    levels = DRIVER_DBM if driver else STAGE_DBM
    points, t_end = staircase([emf(level) for level in levels], SETTLE, BLOCK_CYCLES / CARRIER)
    name = f"{'driver' if driver else 'stage'}_{supply:.1f}v"
    what = "driver into its real load" if driver else "power stage from the splitter input"
    voltages = "v(rf_source) v(rf_in) v(drv_out) v(rf_out)" if driver else "v(rf_source) v(drv_out) v(rf_out)"
    deck = BLOCKS.format(what=what, supply=supply, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                         cells=cells, vdd=vdd, code=code_lines(code), staircase=points, carrier=CARRIER,
                         input="rf_in" if driver else "drv_out", voltages=voltages, instances=instances,
                         t_end=f"{t_end:.6e}", name=name)
    return name, deck


def read_code(columns, vdd):
    """The calibrated code from the logic's outputs at the end of the run."""
    half = vdd / 2
    return sum(1 << bit for bit in range(6) if columns[f"v(xdut.d{bit})"][-1] > half)


def whole_rows(columns, cycles=8):
    """Figures of each drive step of the whole IP, as the sweep bench takes them."""
    t = columns["time"]
    rows = []
    for _, end, level in wave.steps(t, columns["v(amplitude)"], 10 / CARRIER):
        if level <= 0:
            continue
        duration = cycles / CARRIER
        output = wave.phasor(t, columns["v(rf_out)"], CARRIER, end, cycles)
        source = wave.phasor(t, columns["v(rf_source)"], CARRIER, end, cycles)
        drive = wave.phasor(t, columns["v(rf_in)"], CARRIER, end, cycles)
        pout = rf.load_power(output, LOAD)
        pin = 0.5 * (drive * ((source - drive) / LOAD).conjugate()).real
        idd = -wave.mean(t, columns["i(vsupply)"], end, duration)
        vdd = wave.mean(t, columns["v(vdd)"], end, duration)
        rows.append({
            "drive_dbm": rf.dbm(rf.available_power(level, LOAD)),
            "pout_dbm": rf.dbm(pout),
            "pae_pct": rf.pae_pct(pout, pin, idd * vdd),
            "idd_ma": 1e3 * idd,
            "phase_deg": math.degrees(np.angle(output / source)),
            "main_idc_ma": 1e3 * wave.mean(t, columns["main_idc"], end, duration),
            "peak_idc_ma": 1e3 * wave.mean(t, columns["peak_idc"], end, duration),
        })
    if len(rows) != len(TRANSISTOR_DBM):
        raise ModelFailed(f"{len(rows)} drive steps found in the whole IP's run, {len(TRANSISTOR_DBM)} driven")
    return rows


def block_steps(columns, count):
    """(end, level) of the zero-drive settling step and each driven step, in order."""
    found = wave.steps(columns["time"], columns["v(amplitude)"], 10 / CARRIER)
    if len(found) != count + 1 or found[0][2] != 0:
        raise ModelFailed(f"{len(found)} steps found in a block run, 1 at zero drive and {count} driven expected")
    return [(end, level) for _, end, level in found]


def block_rows(columns, count, cycles=10):
    """Phasors and mean currents of each step of a block run; the splitter voltage against the given input."""
    t = columns["time"]
    duration = cycles / CARRIER
    rows = []
    for end, level in block_steps(columns, count):
        row = {"level": level}
        for name in ("bias", "driver", "stage"):
            row[f"{name}_idd"] = -wave.mean(t, columns[f"i(v{name})"], end, duration)
        for name in ("main_idc", "peak_idc"):
            row[name] = wave.mean(t, columns[name], end, duration)
        for name in ("rf_source", "rf_in", "drv_out", "rf_out"):
            if f"v({name})" in columns:
                row[name] = wave.phasor(t, columns[f"v({name})"], CARRIER, end, cycles)
        rows.append(row)
    return rows


def degrees(ratios):
    """Phases of a list of phasor ratios, unwrapped along the list."""
    return list(np.degrees(np.unwrap(np.angle(np.asarray(ratios)))))


def driver_table(rows):
    """Driver rows: drive emf, delivered input power, splitter voltage and phase against the source, driver current."""
    driven = rows[1:]
    phase = degrees([row["drv_out"] / row["rf_source"] for row in driven])
    table = [(0.0, 0.0, 0.0, phase[0], rows[0]["driver_idd"])]
    for row, angle in zip(driven, phase):
        pin = 0.5 * (row["rf_in"] * ((row["rf_source"] - row["rf_in"]) / LOAD).conjugate()).real
        table.append((row["level"], pin, abs(row["drv_out"]), angle, row["driver_idd"]))
    return table


def stage_table(rows):
    """Power stage rows: splitter voltage, output voltage and phase against it, stage current, cell currents."""
    driven = rows[1:]
    phase = degrees([row["rf_out"] / row["drv_out"] for row in driven])
    table = [(0.0, 0.0, phase[0], rows[0]["stage_idd"], rows[0]["main_idc"], rows[0]["peak_idc"])]
    for row, angle in zip(driven, phase):
        table.append((abs(row["drv_out"]), abs(row["rf_out"]), angle, row["stage_idd"], row["main_idc"], row["peak_idc"]))
    split = [row[0] for row in table]
    if any(later <= earlier for earlier, later in zip(split, split[1:])):
        raise ModelFailed("the splitter voltage of the power stage run does not rise with drive")
    return table


def parameter_lines(corner, code, tables):
    """The model's parameter file; tables is {supply: (bias current, driver table, stage table)}."""
    lines = [f"# dpa915 model parameters at {corner}, calibrated code {code}, written by meas/model.py",
             "# from its driver and power stage runs; volts peak, amperes, watts, degrees",
             "# bias vdd_v idd_a",
             "# driver vdd_v drive_v pin_w split_v split_deg idd_a",
             "# stage vdd_v split_v out_v out_deg idd_a main_idc_a peak_idc_a",
             "# a zero-drive row carries the phase of the row above it"]
    for supply in sorted(tables):
        bias, driver, stage = tables[supply]
        lines.append(f"bias {supply:.3f} {bias:.6e}")
        lines += [f"driver {supply:.3f} " + " ".join(f"{value:.6e}" for value in row) for row in driver]
        lines += [f"stage {supply:.3f} " + " ".join(f"{value:.6e}" for value in row) for row in stage]
    return lines


def covered(driver, stage, supply):
    """The stage table must reach the splitter voltage that the driver gives at full drive."""
    if stage[-1][0] < driver[-1][2]:
        raise ModelFailed(f"at {supply} V the power stage run reaches {stage[-1][0]:.3f} V at the splitter, "
                          f"the driver gives {driver[-1][2]:.3f} V")


def run_model(folder, root):
    """Build and run the model bench in folder, where it reads model_params.txt and writes its csv files."""
    build = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", os.path.join(root, "model", "dpa915.sv"),
                            os.path.join(root, "model", "dpa915_tb.sv")], cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        raise ModelFailed("iverilog: " + (build.stdout + build.stderr).strip())
    done = subprocess.run(["vvp", "-n", "model.vvp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise ModelFailed("model run: " + log.strip()[-400:])
    return log


def am_pm_spread(pout_dbm, phase_deg, top_db=6.0):
    """Spread of the output-to-input phase over the drive steps within top_db of the full-drive output."""
    pout = np.asarray(pout_dbm, dtype=float)
    phase = np.degrees(np.unwrap(np.radians(np.asarray(phase_deg, dtype=float))))
    if len(pout) < 2:
        raise rf.NoFigure("AM-PM needs two or more drive steps")
    top = phase[pout >= pout[-1] - top_db]
    return float(np.max(top) - np.min(top))


def imd3_at(pout_total_dbm, imd3_dbc, target_dbm):
    """IMD3 at a total output power, straight between the two-tone levels around it."""
    pout = np.asarray(pout_total_dbm, dtype=float)
    if len(pout) < 2 or np.any(np.diff(pout) <= 0):
        raise rf.NoFigure("the two-tone output does not rise with level")
    if not pout[0] <= target_dbm <= pout[-1]:
        raise rf.NoFigure(f"the two-tone sweep runs {pout[0]:.2f} to {pout[-1]:.2f} dBm, {target_dbm:.2f} dBm is outside")
    return float(np.interp(target_dbm, pout, np.asarray(imd3_dbc, dtype=float)))


def model_figures(sweep, imd3, vdd):
    """The model's own figures at a supply: saturated output, back-off PAE, AM-PM, peaking turn-on, IMD3 at back-off."""
    rows = curves.at_supply(sweep, vdd, "drive_dbm")
    pout = list(rows["pout_dbm"])
    found = {
        "psat_dbm": pout[-1],
        "pae_backoff_pct": rf.at_backoff(pout, list(rows["pae_pct"])),
        "am_pm_deg": am_pm_spread(pout, rows["phase_deg"]),
        "peak_on_dbm": rf.turn_on(list(rows["drive_dbm"]), list(rows["peak_idc_ma"]), list(rows["main_idc_ma"])),
    }
    tones = curves.at_supply(imd3, vdd, "pout_total_dbm")
    found["imd3_dbc"] = imd3_at(tones["pout_total_dbm"], tones["imd3_dbc"], pout[-1] - 6.0)
    return found


TRANSISTOR_COLUMNS = ("drive_dbm", "pout_dbm", "pae_pct", "idd_ma", "phase_deg")


def transistor_lines(rows):
    lines = [",".join(TRANSISTOR_COLUMNS)]
    for row in rows:
        lines.append(f"{row['drive_dbm']:.3f},{row['pout_dbm']:.4f},{row['pae_pct']:.3f},{row['idd_ma']:.4f},{row['phase_deg']:.3f}")
    return lines


SWEEP_COLUMNS = ("vdd_v", "drive_dbm", "pout_dbm", "gain_db", "phase_deg", "pae_pct", "idd_ma", "peak_idc_ma", "main_idc_ma")
IMD3_COLUMNS = ("vdd_v", "pout_total_dbm", "imd3_dbc")


def write(path, lines):
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    root, folder = os.getcwd(), os.environ["SIGNOFF_DIR"]
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    top, cells = shared_text()

    # whole ip, calibrated at start-up, on the comparison's own grid
    ngspice.run(whole_deck(top, cells, vdd), folder, "whole")
    columns = wave.read_wrdata(os.path.join(folder, "whole.txt"), ["v(cal_done)", "main_idc", "peak_idc"])
    if columns["v(cal_done)"][np.searchsorted(columns["time"], T_RF - 100e-9)] < vdd / 2:
        raise ModelFailed("calibration did not finish before the drive started")
    code = read_code(columns, vdd)
    quiescent = -wave.mean(columns["time"], columns["i(vsupply)"], T_RF, 300e-9)
    transistors = whole_rows(columns)
    write(os.path.join(folder, "transistor_sweep.csv"), transistor_lines(transistors))

    # block runs at the corner's own supply and the far end of the supply range
    tables = {}
    for supply in sorted({vdd, 2.0 if vdd < 1.85 else 1.7}):
        runs = {}
        for driver in (True, False):
            name, deck = block_deck(top, cells, vdd, supply, code, driver)
            ngspice.run(deck, folder, name)
            runs[driver] = block_rows(wave.read_wrdata(os.path.join(folder, f"{name}.txt")),
                                      len(DRIVER_DBM if driver else STAGE_DBM))
        driver, stage = driver_table(runs[True]), stage_table(runs[False])
        covered(driver, stage, supply)
        tables[supply] = (runs[True][0]["bias_idd"], driver, stage)
    write(os.path.join(folder, "model_params.txt"), parameter_lines(corner, code, tables))

    print(run_model(folder, root).strip())
    model = model_figures(curves.read_table(os.path.join(folder, "model_sweep.csv"), SWEEP_COLUMNS),
                          curves.read_table(os.path.join(folder, "model_imd3.csv"), IMD3_COLUMNS), vdd)

    pout = [row["pout_dbm"] for row in transistors]
    transistor_backoff = rf.at_backoff(pout, [row["pae_pct"] for row in transistors])
    bias, driver, stage = tables[vdd]
    print(f"code = {code}")
    print(f"transistor_quiescent_ma = {1e3 * quiescent:.6g}")
    print(f"quiescent_ma = {1e3 * (bias + driver[0][4] + stage[0][3]):.6g}")
    print(f"transistor_psat_dbm = {pout[-1]:.6g}")
    print(f"transistor_pae_backoff_pct = {transistor_backoff:.6g}")
    print(f"transistor_am_pm_deg = {am_pm_spread(pout, [row['phase_deg'] for row in transistors]):.6g}")
    print(f"transistor_peak_on_dbm = {rf.turn_on([row['drive_dbm'] for row in transistors], [row['peak_idc_ma'] for row in transistors], [row['main_idc_ma'] for row in transistors]):.6g}")
    print(f"psat_dbm = {model['psat_dbm']:.6g}")
    print(f"pae_backoff_pct = {model['pae_backoff_pct']:.6g}")
    print(f"pae_backoff_error_pts = {model['pae_backoff_pct'] - transistor_backoff:.6g}")
    print(f"am_pm_deg = {model['am_pm_deg']:.6g}")
    print(f"imd3_dbc = {model['imd3_dbc']:.6g}")
    print(f"peak_on_dbm = {model['peak_on_dbm']:.6g}")


if __name__ == "__main__":
    sys.exit(main())
