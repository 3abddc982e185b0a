import math

import pytest

from trim.procedure import TrimError, choose_code, parse_reading


class FakeTester:
    def __init__(self, readings):
        self.readings = readings
        self.asked = []

    def read_ratio(self, code):
        self.asked.append(code)
        value = self.readings[code]
        if isinstance(value, Exception):
            raise value
        return value


def ideal(code):
    return 1 + (10 + code) / 19


# KNOWN ANSWERS

@pytest.mark.parametrize("expected", range(8))
def test_each_code_is_found(expected):
    shift = 1.73 + 0.004 - ideal(expected)
    tester = FakeTester({code: ideal(code) + shift for code in range(8)})
    code, _ = choose_code(tester)
    assert code == expected


def test_ideal_divider_keeps_nominal():
    tester = FakeTester({code: ideal(code) for code in range(8)})
    code, readings = choose_code(tester)
    assert code == 4
    assert tester.asked == [4, 3]
    assert readings[4] == pytest.approx(1.7368, abs=1e-4)


def test_exact_reading_stops_at_once():
    tester = FakeTester({4: 1.73})
    assert choose_code(tester) == (4, {4: 1.73})
    assert tester.asked == [4]


# UNEQUAL READINGS, BOTH ORDERS

def test_upward_keeps_nearer_second():
    assert choose_code(FakeTester({4: 1.70, 5: 1.74}))[0] == 5


def test_upward_keeps_nearer_first():
    assert choose_code(FakeTester({4: 1.72, 5: 1.76}))[0] == 4


def test_downward_keeps_nearer_second():
    tester = FakeTester({4: 1.76, 3: 1.72})
    assert choose_code(tester)[0] == 3
    assert tester.asked == [4, 3]


def test_downward_keeps_nearer_first():
    assert choose_code(FakeTester({4: 1.74, 3: 1.70}))[0] == 4


def test_tie_keeps_code_read_first():
    # 1.5 and 1.75 are exactly 0.125 from 1.625 in binary floating point
    assert choose_code(FakeTester({4: 1.5, 5: 1.75}), target=1.625)[0] == 4
    assert choose_code(FakeTester({4: 1.75, 3: 1.5}), target=1.625)[0] == 4


# DEVICES

def test_monotonic_device_walks_to_the_crossing():
    readings = {0: 1.60, 1: 1.63, 2: 1.66, 3: 1.69, 4: 1.71, 5: 1.725, 6: 1.745, 7: 1.77}
    tester = FakeTester(readings)
    assert choose_code(tester)[0] == 5
    assert tester.asked == [4, 5, 6]


def test_weak_device_below_range_fails_at_top_code():
    tester = FakeTester({code: 1.5 + 0.01 * code for code in range(8)})
    with pytest.raises(TrimError):
        choose_code(tester)
    assert tester.asked == [4, 5, 6, 7]


def test_weak_device_above_range_fails_at_bottom_code():
    tester = FakeTester({code: 1.85 + 0.01 * code for code in range(8)})
    with pytest.raises(TrimError):
        choose_code(tester)
    assert tester.asked == [4, 3, 2, 1, 0]


def test_edge_of_reach_is_kept_on_either_side():
    # the end code lands within half a code step of 1.73 without crossing it
    below = {code: ideal(code) - ideal(7) + 1.73 - 0.02 for code in range(8)}
    above = {code: ideal(code) - ideal(0) + 1.73 + 0.02 for code in range(8)}
    assert choose_code(FakeTester(below))[0] == 7
    assert choose_code(FakeTester(above))[0] == 0


# PARTS THE TRIM CANNOT REACH

@pytest.mark.parametrize("offset", [-0.2, 0.25])
def test_device_outside_trim_range_fails(offset):
    tester = FakeTester({code: ideal(code) + offset for code in range(8)})
    side = "below" if offset < 0 else "above"
    with pytest.raises(TrimError, match=f"{side} the trim range"):
        choose_code(tester)
    assert tester.asked == ([4, 5, 6, 7] if offset < 0 else [4, 3, 2, 1, 0])


def test_device_just_outside_reach_fails():
    below = {code: ideal(code) - ideal(7) + 1.73 - 0.03 for code in range(8)}
    above = {code: ideal(code) - ideal(0) + 1.73 + 0.03 for code in range(8)}
    with pytest.raises(TrimError, match="below"):
        choose_code(FakeTester(below))
    with pytest.raises(TrimError, match="above"):
        choose_code(FakeTester(above))


@pytest.mark.parametrize("level", [1.70, 1.725, 1.735, 1.76])
def test_device_that_does_not_respond_fails(level):
    tester = FakeTester({code: level for code in range(8)})
    with pytest.raises(TrimError, match="does not respond"):
        choose_code(tester)


@pytest.mark.parametrize("sign", [1, -1])
def test_device_that_moves_the_wrong_way_fails(sign):
    # TRIM inverted: each code step moves the reading away from 1.73
    start = 1.73 - sign * 0.02
    tester = FakeTester({code: start - (code - 4) * 0.05 for code in range(8)})
    with pytest.raises(TrimError, match="does not respond"):
        choose_code(tester)


def test_one_responding_step_is_enough():
    tester = FakeTester({4: 1.69, 5: 1.69, 6: 1.745})
    assert choose_code(tester)[0] == 6


def test_non_monotonic_device_keeps_nearest_reading():
    tester = FakeTester({4: 1.70, 5: 1.69, 6: 1.72, 7: 1.71})
    assert choose_code(tester)[0] == 6
    assert tester.asked == [4, 5, 6, 7]


# GARBLED READINGS

GARBLED = ["", "   ", "ratio", "nan", "inf", "-inf", float("nan"), float("inf"),
           -1.73, "-1.73", 0.0, 2.5, "2.5", 0.9, "1.7 1.8", "1.7,1.8", None, True,
           [1.73], TimeoutError("no answer within 60 s")]


@pytest.mark.parametrize("bad", GARBLED, ids=repr)
def test_garbled_nominal_reading_fails(bad):
    with pytest.raises(TrimError):
        choose_code(FakeTester({4: bad}))


@pytest.mark.parametrize("bad", GARBLED, ids=repr)
def test_garbled_later_reading_fails(bad):
    tester = FakeTester({4: 1.70, 5: bad, 6: 1.74})
    with pytest.raises(TrimError):
        choose_code(tester)
    assert tester.asked == [4, 5]


def test_missing_code_fails():
    class Silent:
        def read_ratio(self, code):
            return None
    with pytest.raises(TrimError, match="no reading"):
        choose_code(Silent())


def test_parse_accepts_text_number():
    assert parse_reading(4, " 1.7312 ") == pytest.approx(1.7312)
    assert parse_reading(4, "1.7312e0") == pytest.approx(1.7312)


def test_parse_error_names_the_code():
    with pytest.raises(TrimError, match="code 6"):
        parse_reading(6, "nan")
    assert not math.isnan(parse_reading(6, 1.8))


# BENCH READINGS

import numpy as np

from measure.waves import MeasureError
from trim.bench import CHECK_VINS, check_figures, parse_probe, reading_figures


def reading_waves(vin, ratio, ripple, edges=13, period=30e-6):
    time = np.linspace(0, (edges + 0.5) * period, 20001)
    phase = (time - 0.25 * period) / period
    tap = ((phase % 1) < 0.5).astype(float)
    # a ripple of known peak to peak; the first periods hold a larger swing that must not count
    vout = vin * ratio + 0.5 * ripple * np.sin(2 * np.pi * phase)
    vout[time < 3 * period] += 0.2 * np.sin(2 * np.pi * phase[time < 3 * period])
    return {"time": time, "vin": np.full_like(time, vin), "vout": vout, "tap": tap,
            "celsius": np.full_like(time, 27.0)}


def test_reading_known_answer():
    ratio, ripple, celsius = reading_figures(reading_waves(0.6, 1.73, 0.012))
    assert ratio == pytest.approx(1.73, rel=1e-4)
    assert ripple == pytest.approx(0.012, rel=1e-3)
    assert celsius == 27.0


def test_reading_without_enough_edges_fails():
    with pytest.raises(MeasureError, match="ring edges"):
        reading_figures(reading_waves(0.6, 1.73, 0.012, edges=11))


@pytest.mark.parametrize("order", [CHECK_VINS, CHECK_VINS[::-1]])
def test_check_figures_pick_the_worst_either_order(order):
    ratios = dict(zip(order, [1.70, 1.75, 1.72]))
    ripples = dict(zip(order, [0.018, 0.009, 0.012]))
    figures = check_figures(ratios, ripples)
    assert figures == {"ratio_min": 1.70, "ratio_max": 1.75, "ripple_mv": pytest.approx(18.0)}


def test_check_figures_need_every_vin():
    ratios = {0.45: 1.7, 0.6: 1.72}
    with pytest.raises(MeasureError, match="VIN"):
        check_figures(ratios, dict(ratios))


def test_probe_is_read_from_ngspice_output():
    lines = ["Doing analysis", "@c.xdut.xdivider.xct1.c1[capacitance] = 1.984500e-14", ""]
    assert parse_probe(lines) == pytest.approx(1.9845e-14)


@pytest.mark.parametrize("lines", [[], ["@c.xdut.xdivider.xct1.c1[capacitance] = "],
                                   ["@c.xdut.xdivider.xct1.c1[capacitance] = nope"],
                                   ["vout = 1.0"]])
def test_missing_or_garbled_probe_fails(lines):
    with pytest.raises(MeasureError, match="no value"):
        parse_probe(lines)


def test_repeated_reading_is_not_rerun(tmp_path):
    from trim.bench import Bench

    class Counting(Bench):
        def simulate(self, temp, vin, code):
            self.count += 1
            return (1.7 + 0.01 * code, 0.01, temp, 2e-14)

    bench = Counting(tmp_path, tmp_path)
    assert bench.run(27.0, 0.6, 5) == bench.run(27, 0.6, 5)
    assert bench.run(70.0, 0.6, 5)[2] == 70.0
    assert bench.run(27.0, 0.6, 6)[0] == pytest.approx(1.76)
    assert bench.count == 3
