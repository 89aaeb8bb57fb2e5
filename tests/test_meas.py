import math

import numpy as np
import pytest

from meas import rf, wave

F0 = 915e6


def sampled(function, cycles=20, per_cycle=97):
    t = np.arange(cycles * per_cycle + 1) / (per_cycle * F0)
    return t, function(t)


def test_phasor_amplitude_and_phase():
    t, y = sampled(lambda t: 0.7 + 0.3 * np.cos(2 * math.pi * F0 * t + 0.5) + 0.2 * np.cos(4 * math.pi * F0 * t))
    value = wave.phasor(t, y, F0, t[-1], 8)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.5, abs=2e-3)
    assert wave.mean(t, y, t[-1], 8 / F0) == pytest.approx(0.7, abs=2e-3)


def test_phasor_sine_lags_cosine():
    t, y = sampled(lambda t: np.sin(2 * math.pi * F0 * t))
    assert np.degrees(np.angle(wave.phasor(t, y, F0, t[-1], 4))) == pytest.approx(-90, abs=0.5)


def test_phasor_second_harmonic():
    t, y = sampled(lambda t: 0.1 * np.cos(2 * math.pi * F0 * t) + 0.05 * np.cos(4 * math.pi * F0 * t))
    assert abs(wave.phasor(t, y, F0, t[-1], 4, harmonic=2)) == pytest.approx(0.05, rel=2e-3)


def test_window_outside_fails():
    t, y = sampled(lambda t: np.cos(2 * math.pi * F0 * t), cycles=2)
    with pytest.raises(wave.BadWave):
        wave.phasor(t, y, F0, t[-1], 4)


def test_steps_found_in_order():
    t = np.linspace(0, 30e-9, 3001)
    level = np.where(t < 10e-9, 0.1, np.where(t < 20e-9, 0.2, 0.4))
    found = wave.steps(t, level, 5e-9)
    assert [step[2] for step in found] == [0.1, 0.2, 0.4]
    assert found[1][0] == pytest.approx(10e-9, abs=2e-11)
    assert found[1][1] == pytest.approx(20e-9, abs=2e-11)


def test_power_units():
    assert rf.dbm(rf.load_power(1.0, 50)) == pytest.approx(10.0, abs=1e-9)
    assert rf.dbm(rf.available_power(0.632456)) == pytest.approx(0.0, abs=1e-4)
    assert rf.pae_pct(10e-3, 1e-3, 30e-3) == pytest.approx(30.0)
    with pytest.raises(rf.NoFigure):
        rf.dbm(0.0)
    with pytest.raises(rf.NoFigure):
        rf.pae_pct(10e-3, 1e-3, 0.0)


def test_backoff_interpolates_on_output():
    pout = [0.0, 4.0, 7.0, 11.0, 13.0, 15.0]
    pae = [2.0, 5.0, 12.0, 20.0, 30.0, 40.0]
    assert rf.at_backoff(pout, pae) == pytest.approx(16.0)
    assert rf.at_backoff(pout, pae, backoff_db=2.0) == pytest.approx(30.0)


def test_backoff_out_of_sweep_fails():
    with pytest.raises(rf.NoFigure):
        rf.at_backoff([12.0, 13.0, 15.0], [20.0, 30.0, 40.0])
    with pytest.raises(rf.NoFigure):
        rf.at_backoff([15.0], [40.0])


def test_turn_on_either_order():
    drive = [-20.0, -15.0, -10.0, -5.0, 0.0]
    main = [10.0, 12.0, 20.0, 30.0, 35.0]
    peak = [0.0, 0.1, 0.5, 3.0, 20.0]
    assert rf.turn_on(drive, peak, main) == pytest.approx(-10 + 5 * (0.05 - 0.025) / (0.1 - 0.025))
    assert rf.turn_on(drive, [0.0, 0.0, 0.0, 0.5, 20.0], main) == pytest.approx(-5 + 5 * (0.05 - 1 / 60) / (20 / 35 - 1 / 60))
    assert rf.turn_on(drive, [1.0, 1.0, 1.0, 3.0, 20.0], main) == -20.0
    with pytest.raises(rf.NoFigure):
        rf.turn_on(drive, [0.0, 0.0, 0.0, 0.0, 0.0], main)
    with pytest.raises(rf.NoFigure):
        rf.turn_on([], [], [])


def test_mu_known_networks():
    attenuator = rf.mu([0], [0.5], [0.5], [0])
    assert attenuator[0] == pytest.approx(4.0)
    unilateral = rf.mu([0.2], [0], [3.0], [0.5])
    assert unilateral[0] == pytest.approx(0.96 / 0.48)
    swapped = rf.mu([0.5], [0], [3.0], [0.2])
    assert swapped[0] == pytest.approx(0.75 / 0.15)


def test_mu_below_one_for_gain_with_feedback():
    assert rf.mu([0.9], [0.3], [4.0], [0.9])[0] < 1


def test_least_either_order():
    assert rf.least([3.0, 1.0, 2.0], ["a", "b", "c"]) == (1.0, "b")
    assert rf.least([1.0, 3.0, 2.0], ["a", "b", "c"]) == (1.0, "a")
    with pytest.raises(rf.NoFigure):
        rf.least([1.0, float("nan")], ["a", "b"])


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    columns = wave.read_wrdata(good, need=["v(a)"])
    assert list(columns["v(b)"]) == [2.0, 4.0]


@pytest.mark.parametrize("text", [
    "",
    " v(a) time\n 0 1\n 1 2\n",
    " time v(a)\n 0 1\n 1e-9 x\n",
    " time v(a)\n 0 1\n 1e-9\n",
    " time v(a)\n 0 1\n",
    " time v(a)\n 1e-9 1\n 0 2\n",
])
def test_read_wrdata_garbled(tmp_path, text):
    bad = tmp_path / "bad.txt"
    bad.write_text(text)
    with pytest.raises(wave.BadWave):
        wave.read_wrdata(bad)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(wave.BadWave):
        wave.read_wrdata(tmp_path / "none.txt")
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0 1\n 1e-9 3\n")
    with pytest.raises(wave.BadWave):
        wave.read_wrdata(good, need=["v(b)"])


def clock_wave(period=250e-9, cycles=50, points=40):
    t = np.arange(cycles * points + 1) * period / points
    clock = np.where((t % period) < period / 2, 1.8, 0.0)
    return t, clock


def test_cycles_to_counts_edges():
    from meas import edges
    t, clock = clock_wave()
    start = np.where(t > 320e-9, 1.8, 0.0)
    done = np.where(t > 320e-9 + 36 * 250e-9 + 5e-9, 1.8, 0.0)
    assert edges.cycles_to(t, clock, start, done, 0.9) == 36
    late = np.where(t > 320e-9 + 39 * 250e-9 + 5e-9, 1.8, 0.0)
    assert edges.cycles_to(t, clock, start, late, 0.9) == 39


def test_cycles_to_needs_both_edges():
    from meas import edges
    t, clock = clock_wave()
    start = np.where(t > 320e-9, 1.8, 0.0)
    with pytest.raises(wave.BadWave):
        edges.cycles_to(t, clock, start, np.zeros_like(t), 0.9)
    with pytest.raises(wave.BadWave):
        edges.cycles_to(t, clock, np.zeros_like(t), start, 0.9)


def test_falling_edges_not_counted():
    from meas import edges
    t = np.linspace(0, 1, 1001)
    y = np.where((t > 0.2) & (t < 0.6), 1.0, 0.0)
    assert list(np.round(edges.rising(t, y, 0.5), 3)) == [0.2]


def test_system_figures_known_wave():
    from meas import system
    period = 250e-9
    t = np.arange(0, 12e-6, 1 / (64 * F0))
    clock = np.where((t % period) < period / 2, 0.0, 1.8)
    reset = np.where(t > 0.5e-6, 1.8, 0.0)
    done = np.where(t > 0.5e-6 + 36 * period - 10e-9, 1.8, 0.0)
    source = 1.2 * np.sin(2 * math.pi * F0 * t)
    columns = {
        "time": t, "v(clk)": clock, "v(rst_n)": reset, "v(cal_done)": done,
        "v(rf_out)": 5.0 * np.sin(2 * math.pi * F0 * t),
        "v(rf_source)": source, "v(rf_in)": source / 2,
        "i(vsupply)": np.full_like(t, -0.05), "v(vdd)": np.full_like(t, 1.8),
    }
    found = system.figures(columns, 1.8)
    assert found["cal_cycles"] == 36
    assert found["pout_dbm"] == pytest.approx(10 * math.log10(0.25 / 1e-3), abs=0.01)
    assert found["pin_dbm"] == pytest.approx(10 * math.log10(0.6 ** 2 / 100 / 1e-3), abs=0.01)
    assert found["idd_ma"] == pytest.approx(50.0)
    assert found["pae_pct"] == pytest.approx(100 * (0.25 - 0.0036) / 0.09, rel=5e-3)


SPARAMETER_HEADER = " frequency real(s_1_1) imag(s_1_1) real(s_1_2) imag(s_1_2) real(s_2_1) imag(s_2_1) real(s_2_2) imag(s_2_2)\n"


def test_sparameters_read_and_judged(tmp_path):
    from meas import stability
    path = tmp_path / "sparameters.txt"
    path.write_text(SPARAMETER_HEADER + " 1e9 0 0 0.5 0 0.5 0 0 0\n 2e9 0.2 0 0 0 3 0 0.5 0\n")
    frequency, s = stability.read_sparameters(path)
    factor = rf.mu(s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"])
    assert rf.least(factor, frequency) == (pytest.approx(2.0), 2e9)


@pytest.mark.parametrize("text", ["", " frequency real(s_1_1)\n 1e9 0\n", SPARAMETER_HEADER + " 1e9 0 0 0\n", SPARAMETER_HEADER + " 1e9 a 0 0 0 0 0 0 0\n"])
def test_sparameters_garbled(tmp_path, text):
    from meas import stability
    path = tmp_path / "sparameters.txt"
    path.write_text(text)
    with pytest.raises(wave.BadWave):
        stability.read_sparameters(path)
    with pytest.raises(wave.BadWave):
        stability.read_sparameters(tmp_path / "none.txt")


def staircase(swap_cells=False):
    """Sweep columns with known figures: four drive steps after an rf-off stretch."""
    from meas import sweep
    per_cycle, step_cycles = 64, 20
    drive = [-12.0, -6.0, -3.0, 0.0]
    pout = [2.0, 8.0, 11.0, 14.0]
    idd = [0.02, 0.03, 0.045, 0.06]
    main_idc = [0.010, 0.020, 0.030, 0.040]
    peak_idc = [0.0, 0.0005, 0.005, 0.020]
    main_swing = [2.0, 3.0, 3.3, 3.6]
    peak_current = [0.002, 0.0125, 0.015, 0.04]
    peak_phase = [-150.0, -130.0, -100.0, -90.0]
    driver_current = [0.004, 0.01, 0.015, 0.02]
    driver_idc = [0.004, 0.007, 0.01, 0.012]
    t = (np.arange(5 * step_cycles * per_cycle) + 0.5) / (per_cycle * F0)
    step = np.floor(t * F0 / step_cycles).astype(int) - 1
    on = step >= 0
    k = np.clip(step, 0, 3)
    wt = 2 * math.pi * F0 * t
    pick = lambda values: np.where(on, np.asarray(values)[k], 0.0)
    emf = pick([math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10)) for level in drive])
    columns = {
        "time": t,
        "v(amplitude)": emf,
        "v(rf_source)": emf * np.cos(wt),
        "v(rf_in)": emf / 2 * np.cos(wt),
        "v(rf_out)": pick([math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10)) for level in pout]) * np.cos(wt),
        "i(vsupply)": -pick(idd),
        "v(vdd)": np.full_like(t, 1.8),
        "driver_vout": 2.0 * np.cos(wt),
        "driver_iout": pick(driver_current) * np.cos(wt + math.pi / 3),
        "driver_idc": pick(driver_idc),
    }
    cells = {
        "main": dict(idc=pick(main_idc), iout=0.05 * np.cos(wt), vdrain=1.8 + pick(main_swing) * np.cos(wt + math.pi / 6),
                     vds_lower=1.0 + 1.4 * np.cos(wt), vds_upper=2.0 + 2.1 * np.cos(wt),
                     vgs_upper=1.0 + 0.3 * np.cos(wt), pwell=-0.5 + 0.2 * np.cos(wt)),
        "peak": dict(idc=pick(peak_idc), iout=pick(peak_current) * np.cos(wt + np.radians(pick(peak_phase))), vdrain=1.8 + 1.5 * np.cos(wt - math.pi / 2),
                     vds_lower=0.8 + 1.0 * np.cos(wt), vds_upper=1.5 + 1.8 * np.cos(wt),
                     vgs_upper=0.9 + 0.2 * np.cos(wt), pwell=-0.4 + 0.3 * np.cos(wt)),
    }
    if swap_cells:
        for name in ("vds_lower", "vds_upper", "pwell"):
            cells["main"][name], cells["peak"][name] = cells["peak"][name], cells["main"][name]
    for cell, values in cells.items():
        for name, value in values.items():
            columns[f"{cell}_{name}"] = value
    columns["mim_drain"] = 3.0 * np.cos(wt)
    columns["mim_coupling"] = -4.5 * np.cos(wt)
    assert all(name.lower() in columns for name in sweep.NEED)
    return columns, idd, pout, drive


DESIGN = (40.0, 52.0)


def test_sweep_known_staircase():
    from meas import sweep
    columns, idd, pout, drive = staircase()
    found, levels, rows = sweep.figures(columns, DESIGN)
    assert levels == pytest.approx(drive, abs=1e-6)
    pin = [1e-3 * 10 ** (level / 10) for level in drive]
    pae = [100 * (1e-3 * 10 ** (p / 10) - q) / (i * 1.8) for p, q, i in zip(pout, pin, idd)]
    assert found["psat_dbm"] == pytest.approx(14.0, abs=0.01)
    assert found["idd_sat_ma"] == pytest.approx(60.0, rel=1e-3)
    assert found["pae_peak_pct"] == pytest.approx(max(pae), rel=2e-3)
    assert found["pae_backoff_pct"] == pytest.approx(pae[1], rel=2e-3)
    assert found["vds_peak_v"] == pytest.approx(4.1, abs=0.01)
    assert found["main_lower_vds_peak_v"] == pytest.approx(2.4, abs=0.01)
    assert found["main_upper_vgs_on_min_v"] == pytest.approx(0.7, abs=0.01)
    assert found["pwell_forward_v"] == pytest.approx(-0.1, abs=0.01)
    assert found["mim_peak_v"] == pytest.approx(4.5, abs=0.01)
    assert found["phase_backoff_deg"] == pytest.approx(-130.0, abs=0.5)
    assert found["phase_sat_deg"] == pytest.approx(-90.0, abs=0.5)
    assert found["gamma_sat"] == pytest.approx(0.8, abs=0.005)
    # step 1 has gamma 0.25 but only 2.5% of the main's dc current, and counts
    assert found["phase_doherty_min_deg"] == pytest.approx(-130.0, abs=0.5)
    assert found["phase_doherty_max_deg"] == pytest.approx(-90.0, abs=0.5)
    assert found["driver_out_dbm"] == pytest.approx(10.0, abs=0.02)
    assert found["driver_idd_ma"] == pytest.approx(12.0, rel=1e-3)
    assert found["peak_share_backoff_pct"] == pytest.approx(2.5, abs=0.05)
    assert found["peak_on_dbm"] == pytest.approx(-6 + 3 * 2.5 / (100 * 5 / 30 - 2.5), abs=0.01)
    assert found["main_flatness_db"] == pytest.approx(20 * math.log10(3.6 / 3.0), abs=0.01)
    assert found["main_drain_dc_v"] == pytest.approx(1.8, abs=0.01)


def test_cell_load_and_efficiency():
    from meas import sweep
    vdrain = 3.0
    iout = 0.05 * complex(math.cos(math.radians(-30)), math.sin(math.radians(-30)))
    load = sweep.cell_load(vdrain, iout)
    assert load.real == pytest.approx(60 * math.cos(math.radians(30)), rel=1e-9)
    assert load.imag == pytest.approx(30.0, rel=1e-9)
    assert sweep.cell_efficiency_pct(vdrain, iout, 0.05, 1.8) == pytest.approx(100 * 0.5 * 3 * 0.05 * math.cos(math.radians(30)) / 0.09)
    assert sweep.cell_efficiency_pct(vdrain, -iout, 0.05, 1.8) < 0
    assert sweep.cell_efficiency_pct(vdrain, iout, 0.0, 1.8) is None
    with pytest.raises(rf.NoFigure):
        sweep.cell_load(vdrain, 0j)


def test_sweep_step_table():
    from meas import sweep
    columns = staircase()[0]
    found, levels, rows = sweep.figures(columns, DESIGN)
    lines = sweep.step_lines(levels, rows)
    assert lines[0] == sweep.STEP_COLUMNS and len(lines) == 5
    header = lines[0].split(",")
    first, last = (dict(zip(header, line.split(","))) for line in (lines[1], lines[-1]))
    assert float(last["main_load_re_ohm"]) == pytest.approx(72 * math.cos(math.pi / 6), abs=0.05)
    assert float(last["main_load_im_ohm"]) == pytest.approx(36.0, abs=0.05)
    assert float(first["main_load_im_ohm"]) == pytest.approx(20.0, abs=0.05)
    assert float(last["peak_load_re_ohm"]) == pytest.approx(37.5, abs=0.05)
    assert float(last["peak_load_im_ohm"]) == pytest.approx(0.0, abs=0.05)
    assert float(last["main_de_pct"]) == pytest.approx(100 * 0.5 * 3.6 * 0.05 * math.cos(math.pi / 6) / (0.040 * 1.8), rel=3e-3)
    assert float(last["peak_de_pct"]) == pytest.approx(100 * 0.5 * 1.5 * 0.04 / (0.020 * 1.8), rel=3e-3)
    assert first["peak_de_pct"] == "none"
    assert float(last["phase_deg"]) == pytest.approx(-90.0, abs=0.1)
    assert float(first["phase_deg"]) == pytest.approx(-150.0, abs=0.1)
    assert float(first["gamma"]) == pytest.approx(0.04, abs=5e-4)
    assert float(last["gamma"]) == pytest.approx(0.8, abs=5e-4)
    # 40 (1 - 0.8 j) + 52 j
    assert float(last["main_equation_re_ohm"]) == pytest.approx(40.0, abs=0.05)
    assert float(last["main_equation_im_ohm"]) == pytest.approx(20.0, abs=0.05)
    # 40 (1 + 0.04 e^{-150 j}) + 52 j
    assert float(first["main_equation_re_ohm"]) == pytest.approx(40 - 1.6 * math.cos(math.radians(30)), abs=0.05)
    assert float(first["main_equation_im_ohm"]) == pytest.approx(52 - 0.8, abs=0.05)
    assert float(last["driver_out_dbm"]) == pytest.approx(10.0, abs=0.02)
    assert float(first["driver_idd_ma"]) == pytest.approx(4.0, abs=0.01)


def test_doherty_phase_range_either_order():
    from meas import sweep
    assert sweep.doherty_phase_range([-150, -80, -95], [0.1, 0.2, 0.9]) == (-95, -80)
    assert sweep.doherty_phase_range([-150, -95, -80], [0.1, 0.9, 0.2]) == (-95, -80)
    assert sweep.doherty_phase_range([-150, -95, -80], [0.19, 0.9, 0.3]) == (-95, -80)
    with pytest.raises(rf.NoFigure):
        sweep.doherty_phase_range([-150, -120], [0.05, 0.199])
    with pytest.raises(rf.NoFigure):
        sweep.doherty_phase_range([-150, -120], [0.5])


def test_equation_load_sign_of_phase():
    from meas import sweep
    lagging = sweep.equation_load(40.0, 52.0, 0.05, -0.05j)
    leading = sweep.equation_load(40.0, 52.0, 0.05, 0.05j)
    assert lagging == pytest.approx(40 + 12j, abs=1e-9)
    assert leading == pytest.approx(40 + 92j, abs=1e-9)
    assert sweep.equation_load(40.0, 52.0, 0.1, 0.05) == pytest.approx(60 + 52j, abs=1e-9)
    with pytest.raises(rf.NoFigure):
        sweep.equation_load(40.0, 52.0, 0j, 0.05)


COMBINER = """* combiner
.subckt combiner dm dp out vdd vss
xmainfeed vdd dm coil l=8n
xmainbranch dm main_branch coil l=10n
xmainblock main_branch common sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=2
xpeakbranch dp common sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xoutputcoil common out coil l=3.48n
xoutputcap out vss sky130_fd_pr__cap_mim_m3_1
+ w=28.8 l=28.8
.ends combiner
"""


def test_combiner_design_values():
    from meas import sweep
    r_load, reactance = sweep.combiner_design(COMBINER)
    # 10 nh is 57.49 ohm; two 100 um mims are 40.15 pf, 4.33 ohm
    assert reactance == pytest.approx(57.49 - 4.33, abs=0.02)
    # 50 ohm with 1.680 pf (103.5 ohm) in shunt, 3.48 nh (20.01 ohm) in series
    assert r_load == pytest.approx(40.54, abs=0.05)
    shorter = COMBINER.replace("l=10n", "l=5n")
    assert sweep.combiner_design(shorter)[1] == pytest.approx(28.75 - 4.33, abs=0.02)


@pytest.mark.parametrize("old, new", [
    ("xmainblock", "xmainbloc"),
    ("xmainbranch dm main_branch coil l=10n", "xmainbranch dm main_branch coil"),
    ("common out coil", "common out sky130_fd_pr__cap_mim_m3_1"),
    ("+ w=28.8 l=28.8", "+ w=28.8"),
    ("l=10n", "l=ten"),
    (".ends combiner", ""),
])
def test_combiner_design_garbled(old, new):
    from meas import netlist, sweep
    assert old in COMBINER
    with pytest.raises(netlist.BadNetlist):
        sweep.combiner_design(COMBINER.replace(old, new))


def test_sweep_worst_in_both_orders():
    from meas import sweep
    found = sweep.figures(staircase(swap_cells=True)[0], DESIGN)[0]
    assert found["vds_peak_v"] == pytest.approx(4.1, abs=0.01)
    assert found["peak_lower_vds_peak_v"] == pytest.approx(2.4, abs=0.01)
    assert found["pwell_forward_v"] == pytest.approx(-0.1, abs=0.01)


def test_sweep_needs_steps_and_capacitors(tmp_path):
    from meas import sweep
    columns = staircase()[0]
    flat = dict(columns, **{"v(amplitude)": np.full_like(columns["time"], 0.2)})
    with pytest.raises(wave.BadWave):
        sweep.figures(flat, DESIGN)
    bare = {name: value for name, value in columns.items() if not name.startswith("mim_")}
    with pytest.raises(wave.BadWave):
        sweep.figures(bare, DESIGN)
    backwards = dict(columns, driver_iout=-columns["driver_iout"])
    with pytest.raises(rf.NoFigure):
        sweep.figures(backwards, DESIGN)
    path = tmp_path / "sweep.txt"
    path.write_text("time v(rf_out)\n0 1\n1e-9 2\n")
    with pytest.raises(wave.BadWave):
        wave.read_wrdata(str(path), sweep.NEED)


def test_standard_cells_copied_and_missing(tmp_path, monkeypatch):
    from meas import ngspice, stability
    folder = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
    folder.mkdir(parents=True)
    (folder / "sky130_fd_sc_hd.spice").write_text(
        ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX0 X A VGND VNB nfet w=1\n.ends\n"
        ".subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X\nX0 X A VGND VNB nfet w=2\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    found = stability.standard_cells("xa a 0 0 v v y sky130_fd_sc_hd__buf_4\n")
    assert found.startswith(".subckt sky130_fd_sc_hd__buf_4") and "w=2" in found and "buf_2" not in found
    with pytest.raises(ngspice.SimulationFailed):
        stability.standard_cells("xa a 0 0 v v y sky130_fd_sc_hd__inv_1\n")


def test_schematics_replace_every_subcircuit(tmp_path):
    from meas import ngspice, stability
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "main_cell.sp").write_text(".subckt main_cell d g\nxshunt d vdd cap w=30.6\n.ends\n")
    (tmp_path / "spice" / "coil.sp").write_text(".subckt coil a b\nl1 a b 1n\n.ends\n")
    extracted = "* extracted\n.subckt main_cell d g\nXm0 d g 0 0 nfet\nC1 d 0 0.6p\n.ends\n.SUBCKT coil a b\nl1 a b 1n\n.ends\n"
    found = stability.schematics(extracted, str(tmp_path))
    assert "w=30.6" in found and "Xm0" not in found and "l1 a b 1n" in found
    with pytest.raises(ngspice.SimulationFailed):
        stability.schematics(extracted + ".subckt driver a\n.ends\n", str(tmp_path))
    with pytest.raises(ngspice.SimulationFailed):
        stability.schematics("* no subcircuits\n", str(tmp_path))
