from pathlib import Path

import numpy as np
import pytest

from measure.steady import figures as steady_figures
from measure.waves import (MeasureError, efficiency_pct, load_wrdata, peak_to_peak,
                           periods_before, post, ratio, rising_edges, step_deviation_pct,
                           vcon_drift)


def square(time, period, start=0.0):
    return ((time - start) % period < period / 2).astype(float)


def write(path, columns):
    with open(path, "w") as handle:
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# EDGES

def test_rising_edges_of_a_ramp_square():
    time = np.linspace(0, 10e-6, 10001)
    wave = np.clip(np.sin(2 * np.pi * time / 2e-6) * 5 + 0.5, 0, 1)
    edges = rising_edges(time, wave, 0.5)
    assert np.allclose(edges, np.arange(0, 10e-6, 2e-6)[1:], atol=2e-9)


def test_falling_edges_are_not_counted():
    time = np.array([0, 1, 2, 3, 4.0])
    wave = np.array([1, 0, 0, 1, 0.0])
    assert np.allclose(rising_edges(time, wave, 0.5), [2.5])


def test_periods_before_counts_whole_periods():
    edges = np.arange(10) * 1.0
    assert periods_before(edges, 7.5, 4) == (3.0, 7.0)
    with pytest.raises(MeasureError):
        periods_before(edges, 7.5, 8)


# EFFICIENCY AND RATIO

def flat(time, **levels):
    return {"time": time, **{name: np.full_like(time, value) for name, value in levels.items()}}


def test_efficiency_known_answer():
    time = np.linspace(0, 1e-3, 1001)
    waves = flat(time, vin=0.6, iin=2e-6, vout=1.04, iout=1e-6)
    assert efficiency_pct(waves, 0.1e-3, 0.9e-3, 100e-12) == pytest.approx(86.667, rel=1e-4)


def test_efficiency_counts_stored_energy():
    time = np.linspace(0, 1e-3, 1001)
    waves = flat(time, vin=0.6, iin=2e-6, iout=0.0)
    waves["vout"] = 1.0 + 0.1 * time / 1e-3
    stored = 0.5 * 100e-12 * (1.1 ** 2 - 1.0 ** 2)
    expected = 100 * stored / (0.6 * 2e-6 * 1e-3)
    assert efficiency_pct(waves, 0, 1e-3, 100e-12) == pytest.approx(expected, rel=1e-6)


def test_efficiency_needs_input_energy():
    time = np.linspace(0, 1e-3, 11)
    waves = flat(time, vin=0.6, iin=-1e-6, vout=1.0, iout=1e-6)
    with pytest.raises(MeasureError):
        efficiency_pct(waves, 0, 1e-3, 100e-12)


def test_ratio_known_answer():
    time = np.linspace(0, 1e-3, 101)
    waves = flat(time, vin=0.6, vout=1.038)
    assert ratio(waves, 0, 1e-3) == pytest.approx(1.73)


# VCON DRIFT

def pump_case(time, period, offset, rate, step, signs=None, coupling=0.0):
    """VCON drifting at rate (V/s), with a pump pulse in the first fifth of every second
    ring period that moves it by step times its sign (+1 UP, -1 DN; DN unless given), and a
    ring-synchronous ripple of amplitude coupling. UP and DN are 0/1."""
    phase = (time - offset) % period
    index = np.floor((time - offset) / period).astype(int)
    pulsing = (index % 2 == 0) & (phase < period / 5) & (time >= offset)
    number = index // 2
    count = int(number.max()) + 1
    signs = np.array(signs if signs is not None else [-1] * count, dtype=float)
    signs = np.resize(signs, count)
    done = np.where(time >= offset, np.clip(phase / (period / 5), 0, 1), 0)
    done = np.where(index % 2 == 0, done, 1.0)
    moved = np.zeros_like(time)
    for n in range(count):
        moved += np.where(number > n, signs[n] * step, 0.0)
        moved += np.where(number == n, signs[n] * step * done, 0.0)
    vcon = 0.4 + rate * time + moved + coupling * np.sin(2 * np.pi * (time - offset) / period)
    up = np.where(pulsing & (signs[np.clip(number, 0, count - 1)] > 0), 1.0, 0.0)
    dn = np.where(pulsing & (signs[np.clip(number, 0, count - 1)] < 0), 1.0, 0.0)
    return vcon, up, dn


def drift_case(rate, step, signs=None, coupling=0.0):
    time = np.linspace(0, 41e-6, 41001)
    vcon, up, dn = pump_case(time, 1e-6, 0.5e-6, rate, step, signs, coupling)
    # read on the falling edges, half a period after the rising edge that starts a pulse
    edges = np.arange(1.0e-6, 41e-6, 1e-6)
    return vcon_drift(time, vcon, np.maximum(up, dn), edges, 2e-6, 2)


def test_vcon_drift_known_answer():
    # 100 V/s over a 2 us comparator period is 200 uV, against 400 uV pump steps
    drift, step = drift_case(100.0, 400e-6)
    assert drift == pytest.approx(200e-6, rel=1e-3)
    assert step == pytest.approx(400e-6, rel=1e-3)


def test_vcon_drift_either_sign_and_either_pulse():
    down, _ = drift_case(-100.0, 400e-6)
    assert down == pytest.approx(200e-6, rel=1e-3)
    drift, step = drift_case(-100.0, 400e-6, signs=[1, -1, -1, 1, 1])
    assert drift == pytest.approx(200e-6, rel=1e-3)
    assert step == pytest.approx(400e-6, rel=1e-3)


def test_vcon_drift_ignores_ring_coupling():
    drift, step = drift_case(0.0, 300e-6, coupling=1e-3)
    assert drift == pytest.approx(0.0, abs=1e-9)
    assert step == pytest.approx(300e-6, rel=1e-3)


def test_vcon_drift_needs_pulses_and_quiet_periods():
    time = np.linspace(0, 41e-6, 41001)
    edges = np.arange(0.5e-6, 41e-6, 1e-6)
    vcon = 0.4 + 10.0 * time
    with pytest.raises(MeasureError, match="quiet"):
        vcon_drift(time, vcon, np.zeros_like(time), edges, 2e-6, 2)
    with pytest.raises(MeasureError, match="quiet"):
        vcon_drift(time, vcon, np.ones_like(time), edges, 2e-6, 2)
    with pytest.raises(MeasureError, match="edges"):
        vcon_drift(time, vcon, np.zeros_like(time), edges[:1], 0, 2)


def test_steady_vcon_drift_from_a_file(tmp_path):
    time = np.linspace(0, 3e-3, 30001)
    columns = steady_columns(time)
    vcon, up, dn = pump_case(time, 30e-6, 5e-6, rate=5.0, step=300e-6)
    columns[11], columns[13], columns[15] = vcon, 1.1 * up, 1.1 * dn
    values = steady_from(tmp_path, columns)
    assert values["vcon_drift_uv"] == pytest.approx(300.0, rel=1e-2)
    assert values["vcon_step_uv"] == pytest.approx(300.0, rel=1e-2)
    assert values["vcon_drift_pct"] == pytest.approx(100.0, rel=1e-2)


# STEP DEVIATION

def deviation_case(first, second):
    time = np.linspace(0, 40e-6, 40001)
    vout = np.full_like(time, 1.038)
    vout[(time > 24e-6) & (time < 26e-6)] *= 1 + first
    vout[(time > 32e-6) & (time < 34e-6)] *= 1 + second
    waves = {"time": time, "vin": np.full_like(time, 0.6), "vout": vout}
    edges = np.arange(0, 41e-6, 1e-6)
    return step_deviation_pct(waves, edges, 1.73, 16, 2)


def test_step_deviation_picks_largest_either_order():
    assert deviation_case(0.02, -0.04) == pytest.approx(4.0, rel=1e-3)
    assert deviation_case(-0.04, 0.02) == pytest.approx(4.0, rel=1e-3)
    assert deviation_case(0.04, -0.02) == pytest.approx(4.0, rel=1e-3)


def test_step_deviation_zero_when_flat():
    assert deviation_case(0, 0) == pytest.approx(0, abs=1e-9)


# FILES

NAMES = ["vin", "vout", "tap", "isrc", "iload_ua", "vcon", "up", "dn", "vb"]


def steady_columns(time, vout=None, load=None):
    tap = square(time, 30e-6, 5e-6)
    if load is None:
        load = np.where((time > 1.2e-3) & (time < 1.7e-3), 1.1, 1.0)
    if vout is None:
        vout = np.full_like(time, 1.04)
    vcon, up, dn = pump_case(time, 30e-6, 5e-6, rate=0.0, step=300e-6)
    columns = []
    for values in [np.full_like(time, 0.6), vout, tap, np.full_like(time, -2e-6), load,
                   vcon, 1.1 * up, 1.1 * dn, np.full_like(time, 1.1)]:
        columns += [time, values]
    return columns


def steady_from(tmp_path, columns):
    write(tmp_path / "steady.dat", columns)
    return steady_figures(load_wrdata(tmp_path / "steady.dat", NAMES))


def test_steady_known_answer(tmp_path):
    time = np.linspace(0, 3e-3, 30001)
    write(tmp_path / "steady.dat", steady_columns(time))
    values = steady_figures(load_wrdata(tmp_path / "steady.dat", NAMES))
    assert values["eff_pct"] == pytest.approx(86.667, rel=1e-3)
    assert values["ratio"] == pytest.approx(1.7333, rel=1e-4)
    assert values["step_dev_pct"] == pytest.approx(0, abs=1e-6)
    assert values["vout_min"] == pytest.approx(1.04)
    assert values["ripple_mv"] == pytest.approx(0, abs=1e-9)
    assert values["vcon_drift_pct"] == pytest.approx(0, abs=1e-6)
    assert values["vcon_step_uv"] == pytest.approx(300, rel=1e-3)


def test_steady_ripple_and_minimum_known_answer(tmp_path):
    time = np.linspace(0, 3e-3, 30001)
    vout = 1.04 + 0.01 * np.sin(2 * np.pi * (time - 5e-6) / 30e-6)
    # a dip before the step counts toward vout_min, a deeper one after it does not
    vout[(time > 0.3e-3) & (time < 0.31e-3)] = 0.9
    vout[(time > 2.0e-3) & (time < 2.01e-3)] = 0.5
    values = steady_from(tmp_path, steady_columns(time, vout))
    assert values["ripple_mv"] == pytest.approx(20.0, rel=1e-3)
    assert values["vout_min"] == pytest.approx(0.9)
    assert values["ratio"] == pytest.approx(1.04 / 0.6, rel=1e-4)


def test_peak_to_peak_within_window_only():
    time = np.linspace(0, 10, 101)
    signal = np.where(time < 5, time, 10 - time)
    assert peak_to_peak(time, signal, 1, 4) == pytest.approx(3)
    assert peak_to_peak(time, signal, 4, 7) == pytest.approx(2)
    assert peak_to_peak(time, -signal, 4, 7) == pytest.approx(2)
    with pytest.raises(MeasureError):
        peak_to_peak(time, signal, 4, 12)


@pytest.mark.parametrize("levels", [(1.0, 0.9, 1.0), (1.0, 1.1, 1.2), (1.1, 1.0, 1.1)])
def test_steady_wrong_load_step_fails(tmp_path, levels):
    time = np.linspace(0, 3e-3, 3001)
    load = np.where(time > 1.7e-3, levels[2], np.where(time > 1.2e-3, levels[1], levels[0]))
    with pytest.raises(MeasureError, match="load"):
        steady_from(tmp_path, steady_columns(time, load=load))


def test_steady_without_room_after_the_step_fails(tmp_path):
    time = np.linspace(0, 3e-3, 3001)
    load = np.where((time > 1.2e-3) & (time < 2.6e-3), 1.1, 1.0)
    with pytest.raises(MeasureError, match="begin before"):
        steady_from(tmp_path, steady_columns(time, load=load))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        load_wrdata(tmp_path / "none.dat", NAMES)


def test_garbled_files_fail(tmp_path):
    time = np.linspace(0, 1e-3, 11)
    path = tmp_path / "bad.dat"
    write(path, steady_columns(time)[:-2])
    with pytest.raises(MeasureError, match="columns"):
        load_wrdata(path, NAMES)
    width = len(NAMES)
    path.write_text("0 text " * width + "\n" + "1 2 " * width + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        load_wrdata(path, NAMES)
    path.write_text("0 nan " * width + "\n" + "1 2 " * width + "\n")
    with pytest.raises(MeasureError, match="finite"):
        load_wrdata(path, NAMES)
    path.write_text("1 1 " * width + "\n" + "0 2 " * width + "\n")
    with pytest.raises(MeasureError, match="rise"):
        load_wrdata(path, NAMES)
    path.write_text("")
    with pytest.raises(MeasureError):
        load_wrdata(path, NAMES)


def test_steady_without_load_step_fails(tmp_path):
    time = np.linspace(0, 3e-3, 3001)
    columns = steady_columns(time)
    columns[9] = np.ones_like(time)
    write(tmp_path / "steady.dat", columns)
    with pytest.raises(MeasureError, match="step"):
        steady_figures(load_wrdata(tmp_path / "steady.dat", NAMES))


# START-UP

from measure.startup import t90

RING = 8e-6


def startup_waves(time, vout, ripple=0.0):
    """VOUT with a sawtooth ripple at the ring period, growing with the rise to the given peak
    to peak, and the tap."""
    vin = np.full_like(time, 0.45)
    rise = np.abs(vout - vout[0]) / max(np.ptp(vout), 1e-12)
    saw = ripple * rise * (((time % RING) / RING) - 0.5)
    return {"time": time, "vin": vin, "vout": vout + saw, "tap": vin * square(time, RING)}


def test_t90_of_exponential_rise():
    time = np.linspace(0, 300e-6, 60001)
    vout = 0.45 + (0.7785 - 0.45) * (1 - np.exp(-time / 20e-6))
    assert t90(startup_waves(time, vout)) == pytest.approx(20e-6 * np.log(10), rel=0.02)


def test_t90_settles_through_the_ring_ripple():
    # 60 mV of ripple at the ring period: neither the settled value nor the crossing moves
    time = np.linspace(0, 300e-6, 60001)
    vout = 0.45 + (0.7785 - 0.45) * (1 - np.exp(-time / 20e-6))
    assert t90(startup_waves(time, vout, ripple=0.06)) == pytest.approx(
        20e-6 * np.log(10), rel=0.02)


def test_t90_with_overshoot_uses_first_crossing():
    time = np.linspace(0, 300e-6, 60001)
    vout = np.where(time < 50e-6, 0.45 + 0.4 * time / 50e-6,
                    0.85 - 0.07 * (1 - np.exp(-(time - 50e-6) / 10e-6)))
    level = 0.45 + 0.9 * (0.78 - 0.45)
    assert t90(startup_waves(time, vout)) == pytest.approx((level - 0.45) / 0.4 * 50e-6, rel=1e-3)


def test_t90_fails_when_not_settled_or_falling():
    time = np.linspace(0, 300e-6, 3001)
    with pytest.raises(MeasureError, match="settled"):
        t90(startup_waves(time, 0.45 + 1000 * time))
    falling = np.full_like(time, 0.4)
    falling[0] = 0.45
    with pytest.raises(MeasureError, match="did not rise"):
        t90(startup_waves(time, falling))


def test_t90_fails_without_ring_edges():
    time = np.linspace(0, 300e-6, 3001)
    waves = startup_waves(time, np.full_like(time, 0.7))
    waves["tap"] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="ring periods"):
        t90(waves)


# IDLE

from measure.idle import NAMES as IDLE_NAMES, figures as idle_figures, idle_power


def idle_waves(hold_power=2e-9, release_power=52e-9, fall=-10.0, rise=40.0, vin=0.6,
               release=(3.5e-3, 5.5e-3), end=12e-3):
    """1 ms ring periods with rising edges on every ms, released from 3.5 to 5.5 ms."""
    time = np.linspace(0, end, int(end / 1e-6) + 1)
    released = (time >= release[0]) & (time < release[1])
    slope = np.where(released, rise, fall)
    vout = 1.05 + np.concatenate(([0.0], np.cumsum(0.5 * (slope[1:] + slope[:-1])
                                                   * np.diff(time))))
    iin = np.where(released, release_power, hold_power) / vin
    return {"time": time, "vin": np.full_like(time, vin), "vout": vout,
            "tap": square(time, 1e-3), "iin": iin, "hold": np.where(released, 0.0, 1.13),
            "vb": np.full_like(time, 1.13)}


def test_idle_power_known_answer():
    # release window 3 to 6 ms: VOUT gains 70 mV, which the hold loses at 10 mV/ms in 7 ms,
    # so the 10 ms cycle holds 2 ms at 52 nW and 8 ms at 2 nW
    assert idle_power(idle_waves()) == pytest.approx(12e-9, rel=1e-3)


def test_idle_power_scales_with_input_power():
    assert idle_power(idle_waves(4e-9, 104e-9)) == pytest.approx(24e-9, rel=1e-3)
    assert idle_power(idle_waves(vin=1.2)) == pytest.approx(12e-9, rel=1e-3)


def test_idle_power_follows_the_hold_length():
    # at twice the fall VOUT gains 60 mV over the release window and loses it in 3 ms,
    # so the 6 ms cycle holds 2 ms at 52 nW and 4 ms at 2 nW
    assert idle_power(idle_waves(fall=-20.0)) == pytest.approx(
        (2 * 52 + 4 * 2) / 6 * 1e-9, rel=1e-3)


def test_idle_figures_from_a_file(tmp_path):
    waves = idle_waves()
    columns = []
    for name in IDLE_NAMES:
        values = -waves["iin"] if name == "isrc" else waves.get(name, np.zeros_like(waves["time"]))
        columns += [waves["time"], values]
    write(tmp_path / "idle.dat", columns)
    values = idle_figures(load_wrdata(tmp_path / "idle.dat", IDLE_NAMES))
    assert values["p_in_nw"] == pytest.approx(12, rel=1e-3)
    assert values["i_in_na"] == pytest.approx(20, rel=1e-3)
    assert values["p_hold_nw"] == pytest.approx(2, rel=1e-3)
    assert values["e_release_pj"] == pytest.approx(2 * 52 + 1 * 2, rel=1e-3)
    assert values["release_rise_mv"] == pytest.approx(70, rel=1e-3)
    assert values["hold_slope_mv_per_ms"] == pytest.approx(-10, rel=1e-3)
    assert values["cycle_ms"] == pytest.approx(10, rel=1e-3)


@pytest.mark.parametrize("change, message", [
    (dict(release=(20e-3, 21e-3)), "no release"),
    (dict(release=(0, 1.5e-3)), "not engaged"),
    (dict(release=(1.5e-3, 3.5e-3)), "first ring period"),
    (dict(release=(3.5e-3, 20e-3)), "does not engage again"),
    (dict(release=(9.5e-3, 10.5e-3)), "ring periods of hold"),
    (dict(fall=5.0), "never ends"),
    (dict(rise=-10.0), "falls"),
])
def test_idle_power_without_a_whole_cycle_fails(change, message):
    with pytest.raises(MeasureError, match=message):
        idle_power(idle_waves(**change))


def test_idle_power_fails_on_a_second_release_in_the_hold_window():
    waves = idle_waves()
    waves["hold"][(waves["time"] > 7.2e-3) & (waves["time"] < 7.4e-3)] = 0
    with pytest.raises(MeasureError, match="released again"):
        idle_power(waves)


def test_idle_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        load_wrdata(tmp_path / "idle.dat", IDLE_NAMES)


# CPU TOTAL

from measure.cpu import CpuError, total, write_record


def run_folder(top, config, bench, where, kind="run.sp"):
    folder = top / config / "spec" / bench / where
    folder.mkdir(parents=True)
    (folder / kind).write_text("")
    return folder


def test_cpu_total_adds_every_run(tmp_path):
    write_record(run_folder(tmp_path, "realift", "steady", "tt_vdd_0.6"), 600.0)
    write_record(run_folder(tmp_path, "realift", "steady", "ss_cold_vdd_0.6"), 900.5)
    write_record(run_folder(tmp_path, "realift", "trim", "tt", "command.log"), 1200.0)
    assert total(tmp_path) == (pytest.approx(2700.5), 3)


def test_cpu_total_fails_on_a_run_without_its_time(tmp_path):
    write_record(run_folder(tmp_path, "realift", "steady", "tt_vdd_0.6"), 600.0)
    run_folder(tmp_path, "realift", "idle", "tt_vdd_0.6")
    with pytest.raises(CpuError, match="missing"):
        total(tmp_path)


@pytest.mark.parametrize("text", ["", "cpu_s = \n", "cpu_s = -3\n", "cpu_s = nan\n", "600\n"])
def test_cpu_total_fails_on_a_garbled_record(tmp_path, text):
    folder = run_folder(tmp_path, "realift", "steady", "tt_vdd_0.6")
    (folder / "cpu.txt").write_text(text)
    with pytest.raises(CpuError, match="no CPU time"):
        total(tmp_path)


def test_cpu_total_leaves_out_design_runs(tmp_path):
    write_record(run_folder(tmp_path, "realift", "steady", "tt_vdd_0.6"), 600.0)
    run_folder(tmp_path, "realift.sim.steady", "steady", "tt_vdd_0.6")
    assert total(tmp_path) == (pytest.approx(600.0), 1)


def test_cpu_total_fails_without_runs(tmp_path):
    with pytest.raises(CpuError, match="no sign-off runs"):
        total(tmp_path)


# NO-LOAD WALK

from measure.noload import NAMES as NOLOAD_NAMES, figures as noload_figures

CASES = Path(__file__).parent / "cases"


def noload_waves(end=24.8e-3, signs="DDUDDDUDDUDDU", rate=-0.5, hold=None, release=None):
    """1 ms ring periods with rising edges at 0.5 ms and every ms after, each marked 3 us later,
    and an unmarked TAPA pulse at the start. A pump pulse (U or D) follows the rising edge of
    every second period, and a 0.4 VB glitch on UP every other period. HOLD is high from hold
    on, except from release[0] to release[1]; in the hold VOUT falls at 10 mV/ms and the input
    draws 2 nW, elsewhere VOUT rises at 40 mV/ms at 52 nW."""
    time = np.linspace(0, end, int(round(end / 1e-6)) + 1)
    tap = np.maximum(square(time, 1e-3, 0.5e-3), (time > 0.02e-3) & (time < 0.3e-3))
    vb = 1.15
    phase = (time - 0.5e-3) % 1e-3
    index = np.floor((time - 0.5e-3) / 1e-3).astype(int)
    slot = np.where((index >= 0) & (index % 2 == 0), index // 2, -1)
    pulsing = (slot >= 0) & (phase > 0.05e-3) & (phase < 0.2e-3)
    kinds = np.array(list(signs))[np.clip(slot, 0, len(signs) - 1)]
    glitch = (index % 2 == 1) & (phase > 0.05e-3) & (phase < 0.2e-3)
    up = np.where(pulsing & (kinds == "U"), vb, np.where(glitch, 0.4 * vb, 0.0))
    dn = np.where(pulsing & (kinds == "D"), vb, 0.0)
    held = np.zeros_like(time, dtype=bool) if hold is None else time >= hold
    if release is not None:
        held &= ~((time >= release[0]) & (time < release[1]))
    slope = np.where(held, -10.0, 40.0)
    vout = 1.056 + np.concatenate(([0.0], np.cumsum(0.5 * (slope[1:] + slope[:-1])
                                                   * np.diff(time))))
    return {"time": time, "vin": np.full_like(time, 0.6), "vout": vout,
             "tap": tap, "mark10": square(time, 1e-3, 0.503e-3) * tap,
            "isrc": -np.where(held, 2e-9, 52e-9) / 0.6,
            "up": up, "dn": dn, "hold": np.where(held, vb, 0.0), "vcon": 0.311 + rate * time,
            "vb": np.full_like(time, vb), "floor": np.where(held, vb, 0.0),
            "decision": np.full_like(time, vb)}


def noload_file(folder, waves, names=NOLOAD_NAMES):
    columns = []
    for name in names:
        columns += [waves["time"], waves[name]]
    write(folder / "noload.dat", columns)


def test_noload_walk_out_of_budget_prints_walk_figures_only(tmp_path, monkeypatch, capsys):
    # 13 pulses, the last of which starts after the walk's 24th ring period
    noload_file(tmp_path, noload_waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post("noload", NOLOAD_NAMES, noload_figures) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert sorted(printed) == ["dn_pulses", "up_pulses", "vcon_walk_mv", "walk_ring_periods"]
    assert (printed["up_pulses"], printed["dn_pulses"]) == ("3", "9")
    assert printed["walk_ring_periods"] == "24"
    assert float(printed["vcon_walk_mv"]) == pytest.approx(-12.0, abs=0.01)


@pytest.mark.parametrize("rate, walked", [(-0.5, -12.0), (0.25, 6.0)])
def test_noload_vcon_walk_sign_and_size(rate, walked):
    values = noload_figures(noload_waves(rate=rate))
    assert values["vcon_walk_mv"] == pytest.approx(walked, abs=0.01)


def test_noload_idle_power_after_the_walk():
    # hold seen at the edge of 6.5 ms, released from 8.7 to 10.7 ms: the idle test's 12 nW cycle
    values = noload_figures(noload_waves(end=14e-3, hold=5.7e-3, release=(8.7e-3, 10.7e-3)))
    assert values["walk_ring_periods"] == 6
    assert (values["up_pulses"], values["dn_pulses"]) == (1, 2)
    assert values["p_in_nw"] == pytest.approx(12, rel=1e-3)


def test_noload_hold_without_a_whole_cycle_fails():
    with pytest.raises(MeasureError, match="no release"):
        noload_figures(noload_waves(end=14e-3, hold=5.7e-3))


def test_noload_short_walk_without_the_hold_fails():
    with pytest.raises(MeasureError, match="before its budget"):
        noload_figures(noload_waves(end=20e-3))


def test_noload_without_pump_pulses_fails():
    waves = noload_waves()
    waves["dn"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="pump pulses"):
        noload_figures(waves)


def test_noload_missing_or_garbled_data_fails(tmp_path, monkeypatch, capsys):
    noload_file(tmp_path, noload_waves(end=2e-3), NOLOAD_NAMES[:-1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post("noload", NOLOAD_NAMES, noload_figures) == 1
    assert capsys.readouterr().out == ""
    with pytest.raises(MeasureError, match="columns"):
        load_wrdata(tmp_path / "noload.dat", NOLOAD_NAMES)
    with pytest.raises(MeasureError, match="not a number"):
        load_wrdata(CASES / "noload_garbled.dat", NOLOAD_NAMES)
    with pytest.raises(MeasureError, match="cannot read"):
        load_wrdata(tmp_path / "none.dat", NOLOAD_NAMES)
