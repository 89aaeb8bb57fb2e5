import math
import os

import numpy as np
import pytest

from meas import curves, model, rf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FULL = model.FULL_DRIVE


def linear_driver(gain, idd=5e-3, phase=0.0):
    return [(0.0, 0.0, 0.0, phase, idd), (FULL, FULL ** 2 / 400, gain * FULL, phase, idd)]


def run(folder, tables):
    model.write(os.path.join(folder, "model_params.txt"), model.parameter_lines("test", 32, tables))
    model.run_model(str(folder), ROOT)
    return (curves.read_table(os.path.join(folder, "model_sweep.csv"), model.SWEEP_COLUMNS),
            curves.read_table(os.path.join(folder, "model_imd3.csv"), model.IMD3_COLUMNS))


def test_cubic_gives_textbook_two_tone_products(tmp_path):
    # y = x - a x^3 as an envelope: each tone A - 2.25 a A^3, each product 0.75 a A^3
    a = 0.5
    split = np.linspace(0, 0.5, 61)
    stage = [(s, s - 0.75 * a * s ** 3, 0.0, 20e-3, 10e-3, 0.0) for s in split]
    _, imd3 = run(tmp_path, {1.8: (1e-3, linear_driver(1.0), stage)})
    rows = curves.at_supply(imd3, 1.8, "pout_total_dbm")
    tone = model.emf(np.arange(-30, -2.9, 0.5)) / 2
    assert len(rows["imd3_dbc"]) == len(tone)
    expected_total = 10 * np.log10(2 * (tone - 2.25 * a * tone ** 3) ** 2 / 100 / 1e-3)
    expected_imd3 = 20 * np.log10(0.75 * a * tone ** 2 / (1 - 2.25 * a * tone ** 2))
    assert rows["pout_total_dbm"] == pytest.approx(expected_total, abs=0.01)
    strong = tone > 0.08
    assert rows["imd3_dbc"][strong] == pytest.approx(expected_imd3[strong], abs=0.3)


def test_composition_gives_known_pae_and_supply_line(tmp_path):
    # splitter at twice the drive emf, output equal to it, 0.5 + 5 + 20 mA at 1.8 V and 0.5 + 5 + 30 mA at 2.0 V
    tables = {1.8: (0.5e-3, linear_driver(2.0), [(0.0, 0.0, 0.0, 20e-3, 20e-3, 0.0), (2.0, 2.0, 0.0, 20e-3, 20e-3, 0.0)]),
              2.0: (0.5e-3, linear_driver(2.0), [(0.0, 0.0, 0.0, 30e-3, 20e-3, 0.0), (2.0, 2.0, 0.0, 30e-3, 20e-3, 0.0)])}
    sweep, _ = run(tmp_path, tables)
    full = {vdd: {name: values[-1] for name, values in curves.at_supply(sweep, vdd, "drive_dbm").items()} for vdd in (1.7, 1.8, 2.0)}
    pout = (2 * FULL) ** 2 / 100
    assert full[1.8]["pout_dbm"] == pytest.approx(10 * math.log10(pout / 1e-3), abs=1e-3)
    assert full[1.8]["gain_db"] == pytest.approx(10 * math.log10(pout / 1e-3), abs=1e-3)
    assert full[1.8]["idd_ma"] == pytest.approx(25.5, abs=1e-3)
    assert full[1.8]["pae_pct"] == pytest.approx(100 * (pout - 1e-3) / (1.8 * 25.5e-3), abs=0.01)
    assert full[2.0]["idd_ma"] == pytest.approx(35.5, abs=1e-3)
    # 1.7 V lies beyond the tables, on the line through 1.8 and 2.0 V
    assert full[1.7]["idd_ma"] == pytest.approx(20.5, abs=1e-3)
    assert full[1.7]["pae_pct"] == pytest.approx(100 * (pout - 1e-3) / (1.7 * 20.5e-3), abs=0.01)


def test_known_phase_law_gives_am_pm(tmp_path):
    # output phase 40 degrees a volt of splitter swing, splitter at twice the drive
    for slope in (40.0, -40.0):
        stage = [(0.0, 0.0, 0.0, 20e-3, 20e-3, 0.0), (2.0, 2.0, 2 * slope, 20e-3, 20e-3, 0.0)]
        sweep, _ = run(tmp_path, {1.8: (1e-3, linear_driver(2.0), stage)})
        rows = curves.at_supply(sweep, 1.8, "drive_dbm")
        assert rows["phase_deg"][-1] == pytest.approx(slope * 2 * FULL, abs=0.01)
        spread = model.am_pm_spread(rows["pout_dbm"], rows["phase_deg"])
        assert spread == pytest.approx(40 * 2 * FULL * (1 - 10 ** (-6 / 20)), abs=0.3)


def test_am_pm_spread_over_the_top_only():
    pout = [0.0, 5.0, 10.0, 12.0, 14.0, 16.0]
    assert model.am_pm_spread(pout, [90, 50, 10, 3, 1, 0]) == pytest.approx(10)
    assert model.am_pm_spread(pout, [-90, -50, -10, -3, -1, 0]) == pytest.approx(10)
    assert model.am_pm_spread(pout, [0, 0, 178, -178, -176, 179]) == pytest.approx(6)


def test_imd3_at_interpolates_and_fails_outside():
    assert model.imd3_at([0.0, 4.0, 8.0], [-40.0, -30.0, -10.0], 6.0) == pytest.approx(-20.0)
    with pytest.raises(rf.NoFigure):
        model.imd3_at([0.0, 4.0, 8.0], [-40.0, -30.0, -10.0], 9.0)
    with pytest.raises(rf.NoFigure):
        model.imd3_at([0.0, 4.0, 3.0], [-40.0, -30.0, -10.0], 2.0)


def write_params(folder, text):
    with open(os.path.join(folder, "model_params.txt"), "w") as handle:
        handle.write(text)


GOOD = ("bias 1.8 1e-3\n"
        "driver 1.8 0 0 0 0 5e-3\ndriver 1.8 0.632456 1e-3 1.2 0 5e-3\n"
        "stage 1.8 0 0 0 20e-3 20e-3 0\nstage 1.8 2.0 2.0 0 20e-3 20e-3 0\n")


@pytest.mark.parametrize("text", [
    GOOD.replace("driver 1.8 0.632456 1e-3 1.2 0 5e-3", "driver 1.8 0.632456 1e-3 x 0 5e-3"),
    GOOD.replace("stage 1.8 2.0 2.0 0 20e-3 20e-3 0", "stage 1.8 2.0 2.0 0 20e-3"),
    GOOD.replace("bias 1.8 1e-3", "bais 1.8 1e-3"),
    GOOD.replace("bias 1.8 1e-3\n", ""),
    GOOD.replace("driver 1.8 0.632456", "driver 1.8 0.0"),
    "# empty\n",
])
def test_garbled_parameters_fail(tmp_path, text):
    write_params(tmp_path, GOOD)
    model.run_model(str(tmp_path), ROOT)
    write_params(tmp_path, text)
    with pytest.raises(model.ModelFailed):
        model.run_model(str(tmp_path), ROOT)


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(model.ModelFailed):
        model.run_model(str(tmp_path), ROOT)


def test_block_instances_take_the_top_level_on_their_own_supply():
    top = open(os.path.join(ROOT, "spice", "dpa915.sp")).read()
    found = model.core_instances(top)
    line = model.renamed(found["xdriverfeed"], {"vdd": "vdd_driver", "vss": "0"})
    assert line.split()[:3] == ["xdriverfeed", "vdd_driver", "drv_drain"]
    assert model.renamed("xmain g_main gb_main vb_main d_main main_middle main_tank main_deep vdd vss main_cell",
                         {"vdd": "vdd_stage", "vss": "0"}).split()[-3:] == ["vdd_stage", "0", "main_cell"]
    with pytest.raises(model.ModelFailed):
        model.core_instances("* no core\n")


def test_stage_table_refuses_a_falling_splitter_voltage():
    rows = [{"stage_idd": 2e-3, "main_idc": 2e-3, "peak_idc": 0.0}]
    for split in (0.1, 0.3, 0.2):
        rows.append({"drv_out": complex(split, 0), "rf_out": complex(0, 2 * split), "stage_idd": 5e-3,
                     "main_idc": 5e-3, "peak_idc": 0.0})
    with pytest.raises(model.ModelFailed):
        model.stage_table(rows)
    table = model.stage_table(rows[:3])
    assert [row[0] for row in table] == [0.0, 0.1, 0.3]
    assert table[1][2] == pytest.approx(90.0)
    assert table[0][2] == pytest.approx(90.0)


def test_staircase_holds_each_level_for_its_step():
    points, end = model.staircase([0.1, 0.2], 1e-7, 2e-8)
    values = [float(word) for word in points.split()]
    assert list(zip(values[::2], values[1::2]))[-2:] == [(pytest.approx(1.2e-7 + 1e-12), 0.2), (pytest.approx(1.4e-7), 0.2)]
    assert end == pytest.approx(1.4e-7)


def staircase_columns(levels, cycles, per_cycle=64, settle_cycles=20):
    """A drive staircase whose output leads the source by 90 degrees at three times its emf, 50 mA from 1.8 V."""
    period = 1 / model.CARRIER
    count = (settle_cycles + cycles * len(levels)) * per_cycle
    t = np.arange(count + 1) * period / per_cycle
    index = np.clip((t / period - settle_cycles) // cycles, -1, len(levels) - 1).astype(int)
    level = np.where(index < 0, 0.0, np.asarray(levels)[np.maximum(index, 0)])
    source = level * np.sin(2 * math.pi * model.CARRIER * t)
    return {"time": t, "v(amplitude)": level, "v(rf_source)": source, "v(rf_in)": source / 2,
            "v(rf_out)": 3 * level * np.cos(2 * math.pi * model.CARRIER * t), "i(vsupply)": np.full_like(t, -0.05),
            "v(vdd)": np.full_like(t, 1.8), "main_idc": np.full_like(t, 0.02), "peak_idc": level * 0.01}


def test_whole_rows_from_a_known_staircase():
    levels = [model.emf(dbm) for dbm in model.TRANSISTOR_DBM]
    rows = model.whole_rows(staircase_columns(levels, model.STEP_CYCLES))
    assert [row["drive_dbm"] for row in rows] == pytest.approx(model.TRANSISTOR_DBM, abs=1e-3)
    full = rows[-1]
    pout, pin = (3 * FULL) ** 2 / 100, FULL ** 2 / 400
    assert full["pout_dbm"] == pytest.approx(10 * math.log10(pout / 1e-3), abs=0.01)
    assert full["phase_deg"] == pytest.approx(90.0, abs=0.5)
    assert full["pae_pct"] == pytest.approx(100 * (pout - pin) / 0.09, abs=0.1)
    assert full["peak_idc_ma"] == pytest.approx(10 * FULL, rel=1e-3)
    with pytest.raises(model.ModelFailed):
        model.whole_rows(staircase_columns(levels[:-1], model.STEP_CYCLES))


def test_block_rows_keep_the_zero_drive_step():
    levels = [model.emf(dbm) for dbm in (-20.0, -10.0)]
    columns = staircase_columns(levels, model.BLOCK_CYCLES)
    for name, current in (("bias", 1e-3), ("driver", 5e-3), ("stage", 30e-3)):
        columns[f"i(v{name})"] = np.full_like(columns["time"], -current)
    columns["v(drv_out)"] = columns.pop("v(rf_in)")
    rows = model.block_rows(columns, 2)
    assert [row["level"] for row in rows] == pytest.approx([0.0] + levels)
    assert rows[0]["stage_idd"] == pytest.approx(30e-3)
    table = model.stage_table(rows)
    assert table[2][0] == pytest.approx(levels[1] / 2, rel=1e-3)
    assert table[2][1] == pytest.approx(3 * levels[1], rel=1e-3)
    assert table[2][2] == pytest.approx(90.0, abs=0.5)
    with pytest.raises(model.ModelFailed):
        model.block_rows(columns, 3)
