import numpy as np
import pytest

from measure.steady import figures as steady_figures
from measure.waves import (MeasureError, efficiency_pct, load_wrdata, periods_before, ratio,
                           rising_edges, step_deviation_pct)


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

NAMES = ["vin", "vout", "tap", "isrc", "iload_ua", "vcon"]


def steady_columns(time, vout_scale=1.0):
    tap = square(time, 30e-6, 5e-6)
    load = np.where((time > 1.2e-3) & (time < 1.7e-3), 1.1, 1.0)
    columns = []
    for values in [np.full_like(time, 0.6), np.full_like(time, 1.04) * vout_scale, tap,
                   np.full_like(time, -2e-6), load, np.full_like(time, 0.42)]:
        columns += [time, values]
    return columns


def test_steady_known_answer(tmp_path):
    time = np.linspace(0, 3e-3, 30001)
    write(tmp_path / "steady.dat", steady_columns(time))
    values = steady_figures(load_wrdata(tmp_path / "steady.dat", NAMES))
    assert values["eff_pct"] == pytest.approx(86.667, rel=1e-3)
    assert values["ratio"] == pytest.approx(1.7333, rel=1e-4)
    assert values["step_dev_pct"] == pytest.approx(0, abs=1e-6)
    assert values["vout_min"] == pytest.approx(1.04)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        load_wrdata(tmp_path / "none.dat", NAMES)


def test_garbled_files_fail(tmp_path):
    time = np.linspace(0, 1e-3, 11)
    path = tmp_path / "bad.dat"
    write(path, steady_columns(time)[:-2])
    with pytest.raises(MeasureError, match="columns"):
        load_wrdata(path, NAMES)
    path.write_text("0 text " * 6 + "\n" + "1 2 " * 6 + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        load_wrdata(path, NAMES)
    path.write_text("0 nan " * 6 + "\n" + "1 2 " * 6 + "\n")
    with pytest.raises(MeasureError, match="finite"):
        load_wrdata(path, NAMES)
    path.write_text("1 1 " * 6 + "\n" + "0 2 " * 6 + "\n")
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


def test_t90_of_exponential_rise():
    time = np.linspace(0, 600e-6, 60001)
    vout = 0.45 + (0.7785 - 0.45) * (1 - np.exp(-time / 20e-6))
    waves = {"time": time, "vin": np.full_like(time, 0.45), "vout": vout}
    assert t90(waves) == pytest.approx(20e-6 * np.log(10), rel=1e-3)


def test_t90_with_overshoot_uses_first_crossing():
    time = np.linspace(0, 600e-6, 60001)
    vout = np.where(time < 50e-6, 0.45 + 0.4 * time / 50e-6, 0.85 - 0.07 * (1 - np.exp(-(time - 50e-6) / 10e-6)))
    waves = {"time": time, "vin": np.full_like(time, 0.45), "vout": vout}
    level = 0.45 + 0.9 * (0.78 - 0.45)
    assert t90(waves) == pytest.approx((level - 0.45) / 0.4 * 50e-6, rel=1e-3)


def test_t90_fails_when_not_settled_or_falling():
    time = np.linspace(0, 600e-6, 601)
    rising = {"time": time, "vin": np.full_like(time, 0.45), "vout": 0.45 + 1000 * time}
    with pytest.raises(MeasureError, match="settled"):
        t90(rising)
    falling = {"time": time, "vin": np.full_like(time, 0.45), "vout": np.full_like(time, 0.4)}
    falling["vout"][0] = 0.45
    with pytest.raises(MeasureError, match="did not rise"):
        t90(falling)


# IDLE

from measure.idle import idle_power


def idle_waves(release_times, power_in_hold, power_in_release):
    time = np.linspace(0, 30e-3, 30001)
    hold = np.ones_like(time)
    for moment in release_times:
        hold[(time >= moment) & (time < moment + 1e-3)] = 0
    iin = np.where(hold > 0, power_in_hold, power_in_release) / 0.6
    return {"time": time, "vin": np.full_like(time, 0.6), "iin": iin, "hold": hold * 1.2,
            "vb": np.full_like(time, 1.2)}


def test_idle_power_counts_the_recharge():
    waves = idle_waves([5e-3, 15e-3, 25e-3], 2e-9, 52e-9)
    # each 10 ms cycle holds 1 ms of release at 52 nW and 9 ms of hold at 2 nW
    assert idle_power(waves) == pytest.approx(7e-9, rel=1e-2)


def test_idle_power_without_recharge_fails():
    with pytest.raises(MeasureError, match="release"):
        idle_power(idle_waves([5e-3], 2e-9, 52e-9))
    with pytest.raises(MeasureError, match="release"):
        idle_power(idle_waves([], 2e-9, 52e-9))
