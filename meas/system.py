"""Figures of the system bench: cycles to cal_done and output power at full drive."""
import os
import sys

from . import edges, rf, wave

CARRIER = 915e6
LOAD = 50.0


def figures(columns, vdd, cycles=20):
    t = columns["time"]
    threshold = vdd / 2
    found = {"cal_cycles": edges.cycles_to(t, columns["v(clk)"], columns["v(rst_n)"], columns["v(cal_done)"], threshold)}
    t_end = t[-1]
    output = wave.phasor(t, columns["v(rf_out)"], CARRIER, t_end, cycles)
    found["pout_dbm"] = rf.dbm(rf.load_power(output, LOAD))
    drive = wave.phasor(t, columns["v(rf_in)"], CARRIER, t_end, cycles)
    current = (wave.phasor(t, columns["v(rf_source)"], CARRIER, t_end, cycles) - drive) / LOAD
    pin = 0.5 * (drive * current.conjugate()).real
    found["pin_dbm"] = rf.dbm(pin)
    supply = -wave.mean(t, columns["i(vsupply)"], t_end, cycles / CARRIER)
    found["idd_ma"] = 1e3 * supply
    found["pae_pct"] = rf.pae_pct(rf.load_power(output, LOAD), pin, supply * wave.mean(t, columns["v(vdd)"], t_end, cycles / CARRIER))
    return found


def main():
    folder = os.environ["SIGNOFF_DIR"]
    need = ["v(clk)", "v(rst_n)", "v(cal_done)", "v(rf_out)", "v(rf_in)", "v(rf_source)", "i(vsupply)", "v(vdd)"]
    columns = wave.read_wrdata(os.path.join(folder, "system.txt"), need)
    for name, value in figures(columns, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
