import numpy as np
import pytest

from meas import stress, wave

NETLIST = """
* two levels, a thin pair under a thick cascode, a kit cell and a resistor
.subckt inner a b vdd vss
xthin mid a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xthick b vdd mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xlow vdd a b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
xres a vss vss sky130_fd_pr__res_high_po w=0.69 l=10
.ends inner

.SUBCKT top in out vdd vss
Xone in out vdd vss inner
xbuf in vss vss vdd vdd out sky130_fd_sc_hd__buf_1
.ENDS top

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def found():
    return stress.devices(stress.subcircuits(NETLIST), "top", ["rf_in", "rf_out", "vdd", "0"], "xdut")


def test_thin_devices_and_their_nodes():
    devices = {path: (terminals, in_cell) for path, terminals, in_cell in found()}
    assert sorted(devices) == ["xdut.xbuf.x0", "xdut.xone.xlow", "xdut.xone.xthin"]
    assert devices["xdut.xone.xthin"] == ({"d": "xdut.xone.mid", "g": "rf_in", "s": "0"}, False)
    assert devices["xdut.xone.xlow"] == ({"d": "vdd", "g": "rf_in", "s": "rf_out"}, False)
    assert devices["xdut.xbuf.x0"] == ({"d": "rf_out", "g": "xdut.xbuf.a_27_47#", "s": "0"}, True)
    assert stress.nodes_of(found()) == ["rf_in", "rf_out", "vdd", "xdut.xbuf.a_27_47#", "xdut.xone.mid"]


def waves(mid_peak=1.2, gate_peak=1.0):
    t = np.linspace(0, 1e-6, 1001)
    ramp = np.sin(2 * np.pi * 3e6 * t)
    return {
        "time": t,
        "v(rf_in)": gate_peak * ramp,
        "v(rf_out)": 0.3 + 0 * t,
        "v(vdd)": 2.0 + 0 * t,
        "v(xdut.xone.mid)": mid_peak * np.clip(-ramp, 0, None),
        "v(xdut.xbuf.a_27_47#)": 2.0 * (ramp > 0),
    }


def test_known_voltages():
    rows = {row[0]: row[1:] for row in stress.stress(found(), waves())}
    vgs, vgd, vds, in_cell = rows["xdut.xone.xthin"]
    # the gate swings +-1.0 against a grounded source; the drain rises to 1.2 while the gate falls to -1.0
    assert vgs == pytest.approx(1.0, abs=1e-3)
    assert vgd == pytest.approx(2.2, abs=1e-3)
    assert vds == pytest.approx(1.2, abs=1e-3)
    # a gate at -1.0 over a source at 0.3 is 1.3 V, the largest magnitude on the negative swing
    vgs, vgd, vds, in_cell = rows["xdut.xone.xlow"]
    assert vgs == pytest.approx(1.3, abs=1e-3)
    assert vgd == pytest.approx(3.0, abs=1e-3)
    assert vds == pytest.approx(1.7, abs=1e-3)
    assert in_cell is False
    assert rows["xdut.xbuf.x0"][0] == pytest.approx(2.0)
    assert rows["xdut.xbuf.x0"][3] is True


def test_worst_in_both_orders():
    first = ("a", 1.0, 1.5, 1.2, False)
    second = ("b", 1.9, 0.5, 0.2, False)
    cell = ("c", 2.0, 2.0, 2.0, True)
    assert stress.worst([first, second, cell])[0] == "b"
    assert stress.worst([second, first, cell])[0] == "b"
    assert stress.worst([first, second, cell], in_cell=True)[0] == "c"
    with pytest.raises(stress.BadNetlist):
        stress.worst([first, second], in_cell=True)


def test_missing_wave_fails():
    columns = waves()
    del columns["v(xdut.xone.mid)"]
    with pytest.raises(wave.BadWave):
        stress.stress(found(), columns)


@pytest.mark.parametrize("text", [
    ".subckt top in out vdd vss\nxone in out vdd vss inner\n.ends\n",
    ".subckt top in out vdd vss\nxone in out vdd inner\n.ends\n.subckt inner a b vdd vss\n.ends\n",
    ".subckt top in out vdd vss\nxthin in out vdd sky130_fd_pr__nfet_01v8 w=1\n.ends\n",
    ".subckt top in out vdd vss\nxone in out vdd vss inner\n",
    "+ w=1\n.subckt top in out vdd vss\n.ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(stress.BadNetlist):
        stress.devices(stress.subcircuits(text), "top", ["rf_in", "rf_out", "vdd", "0"], "xdut")


def test_no_thin_device_fails():
    text = ".subckt top in out vdd vss\nxthick in out vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n.ends\n"
    library = stress.subcircuits(text)
    with pytest.raises(stress.BadNetlist):
        stress.stress(stress.devices(library, "top", ["a", "b", "vdd", "0"], "xdut"), {})


def test_project_includes_read_and_missing(tmp_path):
    root = tmp_path / "project"
    (root / "spice").mkdir(parents=True)
    (root / "spice" / "wells.sp").write_text(".subckt cell_wells a b vss\n.ends\n")
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt kit_only a\n.ends\n")
    header = f'.include {kit}\n.include "{root}/spice/wells.sp"\n.param vdd=1.8\n'
    found = stress.project_includes(header, str(root))
    assert "cell_wells" in found and "kit_only" not in found
    assert "cell_wells" in stress.subcircuits(found)
    with pytest.raises(stress.BadNetlist):
        stress.project_includes(f'.include "{root}/spice/none.sp"\n', str(root))
