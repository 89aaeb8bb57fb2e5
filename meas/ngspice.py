import os
import re
import subprocess


class SimulationFailed(Exception):
    pass


# supply through 0.2 ohm, reference, clock and reset, as every whole-ip bench drives them
WHOLE_IP_SOURCES = """vsupply supply 0 {vdd}
rsupply supply vdd 0.2
iref 0 iref 10u
vclock clock_source 0 pulse(0 {vdd} 100n 2n 2n 123n 250n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 0.5u 0 0.502u {vdd})
rreset reset_source rst_n 50"""


def whole_ip_sources(vdd):
    return WHOLE_IP_SOURCES.format(vdd=vdd)


def project_file(path, root):
    """A project netlist with $ROOT made absolute, as signoff does for decks."""
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", root, open(os.path.join(root, path)).read())


def run(deck, folder, name):
    """Run one deck in batch mode; fail on any ngspice error."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.split("\n") if re.match(r"(?i)\s*error|.*simulation interrupted|.*no convergence|.*timestep too small", line)]
    if done.returncode != 0 or errors:
        raise SimulationFailed(f"{name}: " + ("; ".join(errors[:3]) or f"ngspice exit {done.returncode}"))
    return log


def value(log, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise SimulationFailed(f"no value {name} in the log")
    try:
        return float(found[-1])
    except ValueError:
        raise SimulationFailed(f"{name} = {found[-1]} is not a number")
