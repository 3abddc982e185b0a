"""Production trim: choose the TRIM code whose regulated ratio is nearest 1.73.

The procedure runs at VIN = 0.6 V, 1 uA and 27 C. It reads the nominal code
first, then steps one code at a time toward 1.73 until a reading crosses it,
and keeps the code of the reading nearest 1.73. Every reading is checked; a
reading that is not one finite ratio inside the doubler's range stops the
procedure with TrimError and no code is returned. So does a part that the
trim cannot bring within reach of 1.73: one whose readings do not move with
the code, or one that lies so far outside the trim range that the last code
still leaves it more than half a code step away.
"""
import math

TARGET = 1.73
NOMINAL_CODE = 4
CODES = range(0, 8)

# A doubler's VOUT/VIN lies between 1 and 2; anything outside is a bad reading.
RATIO_FLOOR = 1.0
RATIO_CEILING = 2.0

# One code moves the ratio by 1/19 (the divider is 19 Cu over 10 + code Cu).
CODE_STEP = 1 / 19
# A code step responds when it moves the reading this far the expected way.
MIN_RESPONSE = CODE_STEP / 3
# Without a crossing, the nearest reading must lie within half a code step.
REACH = CODE_STEP / 2


class TrimError(Exception):
    """A reading could not be used, so the part gets no code."""


def parse_reading(code, raw):
    """Return the ratio in one reading, or raise TrimError."""
    if raw is None:
        raise TrimError(f"code {code}: no reading")
    if isinstance(raw, bool):
        raise TrimError(f"code {code}: reading {raw!r} is not a number")
    if isinstance(raw, (int, float)):
        value = float(raw)
    elif isinstance(raw, str):
        fields = raw.split()
        if len(fields) != 1:
            raise TrimError(f"code {code}: reading {raw!r} must hold exactly one number")
        try:
            value = float(fields[0])
        except ValueError:
            raise TrimError(f"code {code}: reading {raw!r} is not a number") from None
    else:
        raise TrimError(f"code {code}: reading of type {type(raw).__name__} is not a number")
    if not math.isfinite(value):
        raise TrimError(f"code {code}: reading {raw!r} is not finite")
    if not RATIO_FLOOR <= value <= RATIO_CEILING:
        raise TrimError(
            f"code {code}: ratio {value} lies outside {RATIO_FLOOR} to {RATIO_CEILING}")
    return value


def read(tester, code):
    """One checked reading of VOUT/VIN with TRIM = code."""
    try:
        raw = tester.read_ratio(code)
    except TimeoutError as error:
        raise TrimError(f"code {code}: the tester timed out ({error})") from None
    return parse_reading(code, raw)


def choose_code(tester, target=TARGET, nominal=NOMINAL_CODE):
    """Run the procedure on a tester; return (code, readings by code).

    A tester has one method, read_ratio(code), that sets TRIM, lets the loop
    settle and returns the measured VOUT/VIN. On a tie the code read first
    (the one nearer the nominal code) is kept.
    """
    readings = {nominal: read(tester, nominal)}
    if readings[nominal] == target:
        return nominal, readings

    step = 1 if readings[nominal] < target else -1
    code = nominal
    while code + step in CODES:
        code += step
        readings[code] = read(tester, code)
        if (readings[code] - target) * step >= 0:
            break

    best = nominal
    for candidate in readings:
        if abs(readings[candidate] - target) < abs(readings[best] - target):
            best = candidate
    check_reach(readings, nominal, step, target, best)
    return best, readings


def check_reach(readings, nominal, step, target, best):
    """Raise TrimError unless the readings respond to the code and reach the target."""
    codes = list(readings)
    moves = [(readings[after] - readings[before]) * step
             for before, after in zip(codes, codes[1:])]
    if moves and max(moves) < MIN_RESPONSE:
        shown = ", ".join(f"{code}: {readings[code]:.4g}" for code in codes)
        raise TrimError(f"the part does not respond to TRIM ({shown}): no code step moves "
                        f"the ratio by {MIN_RESPONSE:.3g} toward {target}")
    crossed = any((readings[code] - target) * step >= 0 for code in codes)
    if not crossed and abs(readings[best] - target) > REACH:
        side = "below" if readings[best] < target else "above"
        raise TrimError(f"the part lies {side} the trim range: code {best} reads "
                        f"{readings[best]:.4g}, more than {REACH:.3g} from {target}")
