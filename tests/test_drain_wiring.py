import os
import subprocess
import sys

import pytest

from meas import drain_wiring

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(__file__))


def text(name):
    return open(os.path.join(CASES, name)).read()


def run(path):
    environment = dict(os.environ, SIGNOFF_NETLIST=path)
    return subprocess.run([sys.executable, "-m", "meas.drain_wiring"], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_sums_every_capacitor_on_the_drain_once():
    assert drain_wiring.wiring(text("extracted_cells.spice"), "main_cell") == pytest.approx(533.59e-15 + 34.775e-15 + 105.71e-15, rel=1e-9)


def test_cells_are_not_swapped():
    netlist = text("extracted_cells.spice")
    assert drain_wiring.wiring(netlist, "peak_cell") == pytest.approx(250e-15, rel=1e-9)
    reordered = netlist.split("\n\n")
    assert drain_wiring.wiring("\n".join(reversed(reordered)), "peak_cell") == pytest.approx(250e-15, rel=1e-9)


def test_prints_each_cell_in_femtofarads():
    done = run(os.path.join(CASES, "extracted_cells.spice"))
    assert done.returncode == 0, done.stderr
    assert "main_cell_drain_wiring_ff = 674.075" in done.stdout
    assert "peak_cell_drain_wiring_ff = 250" in done.stdout


def test_schematic_is_no_extraction():
    with pytest.raises(drain_wiring.BadNetlist):
        drain_wiring.wiring(text("schematic_cells.spice"), "main_cell")


def test_garbled_value_fails():
    netlist = text("extracted_cells.spice").replace("5.3359e-13", "5.3359x-13")
    with pytest.raises(drain_wiring.BadNetlist):
        drain_wiring.wiring(netlist, "main_cell")


def test_missing_cell_or_end_fails():
    netlist = text("extracted_cells.spice")
    with pytest.raises(drain_wiring.BadNetlist):
        drain_wiring.wiring(netlist.replace("main_cell", "other_cell"), "main_cell")
    with pytest.raises(drain_wiring.BadNetlist):
        drain_wiring.wiring(netlist.replace(".ends main_cell", ""), "main_cell")


def test_missing_netlist_fails():
    done = run(os.path.join(CASES, "no_such_netlist.spice"))
    assert done.returncode != 0
    assert "drain_wiring_ff" not in done.stdout
