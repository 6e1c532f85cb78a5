"""Search for the ladder code that puts the buffered VCM nearest VREF/2."""

import math

CODES = range(32)
MID_CODE = 16
STEP_RANGE_MV = (0.5, 2.0)
VREF_RANGE_V = (1.188, 1.212)
MAX_ROUNDS = 8


class TrimError(Exception):
    pass


def error_mv(reading):
    vcm, vref = reading
    return (vcm - vref / 2) * 1000


def error_pct(reading):
    """Error of VCM against VREF/2 in percent of VREF/2."""
    vref = reading[1]
    return abs(error_mv(reading)) / (vref / 2 * 1000) * 100


def check_reading(code, reading):
    if code not in CODES:
        raise TrimError(f"trim code {code} is outside 0 to 31")
    for name, value in zip(("VCM", "VREF"), reading):
        if not isinstance(value, float) or not math.isfinite(value):
            raise TrimError(f"{name} at code {code} is not a number: {value!r}")
    vref = reading[1]
    if not VREF_RANGE_V[0] <= vref <= VREF_RANGE_V[1]:
        raise TrimError(f"VREF reads {vref:.5g} V at code {code}, outside {VREF_RANGE_V[0]} to {VREF_RANGE_V[1]} V")


def check_monotonic(errors):
    """The ladder raises VCM with every code; a step that falls means a broken ladder or a bad reading."""
    read = sorted(errors)
    for lower, upper in zip(read, read[1:]):
        if errors[upper] <= errors[lower]:
            raise TrimError(f"VCM falls from code {lower} ({errors[lower]:+.3f} mV) to code {upper} "
                            f"({errors[upper]:+.3f} mV), so the ladder is not monotonic")


def best_code(errors):
    return min(errors, key=lambda code: (abs(errors[code]), code))


def neighbours(code):
    return [other for other in (code - 1, code + 1) if other in CODES]


def codes_to_read(errors):
    """The next codes to read, or none once the best code and both its neighbours are known."""
    start = [code for code in (MID_CODE, MID_CODE + 1) if code not in errors]
    if start:
        return start
    step = errors[MID_CODE + 1] - errors[MID_CODE]
    if not STEP_RANGE_MV[0] <= step <= STEP_RANGE_MV[1]:
        raise TrimError(f"the step at the mid code reads {step:.4g} mV, outside {STEP_RANGE_MV[0]} to {STEP_RANGE_MV[1]} mV")
    best = best_code(errors)
    if all(code in errors for code in neighbours(best)):
        return []
    guess = min(max(round(MID_CODE - errors[MID_CODE] / step), CODES[0]), CODES[-1])
    if guess not in errors:
        return sorted({guess, *neighbours(guess)} - errors.keys())
    return sorted(set(neighbours(best)) - errors.keys())


def choose(errors):
    """(code, its error in mV, the step in mV towards VREF/2 beside it) from complete readings."""
    code = best_code(errors)
    side = [code - 1, code + 1] if errors[code] > 0 else [code + 1, code - 1]
    beside = next(other for other in side if other in CODES)
    if beside not in errors:
        raise TrimError(f"code {beside} beside the chosen code {code} was never read")
    step = abs(errors[beside] - errors[code])
    if not STEP_RANGE_MV[0] <= step <= STEP_RANGE_MV[1]:
        raise TrimError(f"the step beside code {code} reads {step:.4g} mV, outside {STEP_RANGE_MV[0]} to {STEP_RANGE_MV[1]} mV")
    return code, errors[code], step


def search(read):
    """Runs the search with read(codes) -> {code: (vcm, vref)} in volts; returns every reading taken."""
    readings = {}
    for _ in range(MAX_ROUNDS):
        errors = {code: error_mv(reading) for code, reading in readings.items()}
        codes = codes_to_read(errors)
        check_monotonic(errors)
        if not codes:
            return readings
        found = read(codes)
        for code in codes:
            if code not in found:
                raise TrimError(f"no reading at code {code}")
            check_reading(code, found[code])
            readings[code] = found[code]
    raise TrimError(f"no trim code settled within {MAX_ROUNDS} rounds of readings")


def figures(readings):
    errors = {code: error_mv(reading) for code, reading in readings.items()}
    code, error, step = choose(errors)
    return {"error_pct": error_pct(readings[code]), "untrimmed_error_mv": errors[MID_CODE],
            "trim_code": code, "residual_mv": error, "trim_step_mv": step}
