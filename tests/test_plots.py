import math
import os

import numpy as np
import pytest

from meas import curves

RUN = os.path.join(os.path.dirname(__file__), "cases", "run")
STEPS = os.path.join(RUN, "spec", "sweep", "tt", "sweep_steps.csv")


def garbled(tmp_path, source, old, new):
    text = open(source).read()
    assert old in text
    folder = tmp_path / "spec" / "sweep" / "tt"
    folder.mkdir(parents=True)
    (folder / "sweep_steps.csv").write_text(text.replace(old, new, 1))
    return str(tmp_path)


def test_steps_read_by_name():
    steps = curves.sweep_steps(RUN, "tt")
    assert list(steps["drive_dbm"]) == [-20, -15, -10, -5, 0]
    assert list(steps["pout_dbm"]) == [-4, 2, 8, 12, 14]
    assert steps["pae_pct"][-1] == pytest.approx(41.0)
    assert steps["idd_ma"][-1] == pytest.approx(55.0)
    assert math.isnan(steps["peak_de_pct"][0])
    assert steps["peak_de_pct"][-1] == pytest.approx(55.0)


def test_main_load_over_doherty_region():
    below, resistance, reactance = curves.main_load(curves.sweep_steps(RUN, "tt"))
    assert list(below) == [12, 6, 2, 0]
    assert list(resistance) == [44, 45, 60, 61]
    assert list(reactance) == [49, 48, 30, 20]


def test_main_load_needs_a_step_below_backoff():
    steps = curves.sweep_steps(RUN, "tt")
    with pytest.raises(curves.BadRun):
        curves.main_load({name: values[2:] for name, values in steps.items()})


def test_am_pm_by_rising_drive_at_one_supply():
    model = curves.model_sweep(RUN, "tt")
    assert curves.supplies(model) == [1.8, 2.0]
    pout, shift = curves.am_pm(model, 1.8)
    assert list(pout) == [4.0, 15.0, 16.4]
    assert list(shift) == pytest.approx([-12.0, -8.0, 0.0])
    pout, shift = curves.am_pm(model, 2.0)
    assert list(shift) == pytest.approx([-11.0, 0.0])
    with pytest.raises(curves.BadRun):
        curves.am_pm(model, 1.7)


def test_imd3_by_rising_level():
    level, ratio = curves.imd3(curves.model_imd3(RUN, "tt"), 1.8)
    assert list(level) == [0, 5, 10]
    assert list(ratio) == [-60, -50, -40]


def test_imd3_at_the_linear_floor_fails():
    table = {"vdd_v": np.array([1.8, 1.8]), "pout_total_dbm": np.array([-30.0, -25.0]), "imd3_dbc": np.array([-290.0, -280.0])}
    with pytest.raises(curves.BadRun):
        curves.imd3(table, 1.8)


def test_transistor_sweep():
    transistors = curves.transistor_sweep(RUN, "tt")
    assert list(transistors["phase_deg"]) == [-149, -145, -137]
    assert list(transistors["pae_pct"]) == [10.5, 40.5, 41.0]


def test_missing_file_fails():
    with pytest.raises(curves.BadRun, match="ss_hot"):
        curves.sweep_steps(RUN, "ss_hot")
    with pytest.raises(curves.BadRun, match="model_sweep.csv"):
        curves.model_sweep(RUN, "ff_cold")


@pytest.mark.parametrize("old, new", [
    ("0.000,14.000,55.000", "0.000,14.0x0,55.000"),
    ("-5.000,12.000,40.000,", "-5.000,12.000,"),
    ("main_load_im_ohm", "main_load_imag"),
    ("41.000,27.0000", "none,27.0000"),
    ("-5.000,12.000", "-15.000,12.000"),
    ("0.000,14.000,55.000", "0.000,nan,55.000"),
])
def test_garbled_steps_fail(tmp_path, old, new):
    with pytest.raises(curves.BadRun):
        curves.sweep_steps(garbled(tmp_path, STEPS, old, new), "tt")


def test_header_alone_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_imd3.csv").write_text("vdd_v,pout_total_dbm,imd3_dbc\n1.8,0.0,-60.0\n")
    with pytest.raises(curves.BadRun, match="fewer than two rows"):
        curves.model_imd3(str(tmp_path), "tt")


def test_repeated_level_fails():
    table = {"vdd_v": np.array([1.8, 1.8]), "pout_total_dbm": np.array([5.0, 5.0]), "imd3_dbc": np.array([-50.0, -49.0])}
    with pytest.raises(curves.BadRun):
        curves.imd3(table, 1.8)
