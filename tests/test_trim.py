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


def test_device_below_range_ends_at_top_code():
    tester = FakeTester({code: 1.5 + 0.01 * code for code in range(8)})
    assert choose_code(tester)[0] == 7
    assert tester.asked == [4, 5, 6, 7]


def test_device_above_range_ends_at_bottom_code():
    tester = FakeTester({code: 1.85 + 0.01 * code for code in range(8)})
    assert choose_code(tester)[0] == 0
    assert tester.asked == [4, 3, 2, 1, 0]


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
