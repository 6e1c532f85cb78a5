#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

CODES = range(32)
MID_CODE = 16
STEP_RANGE_MV = (0.5, 2.0)
MAX_ROUNDS = 8

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
READING = re.compile(r"^\s*(vcm|vref)_(\d+)\s*=(.*)$")
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector", re.I)


class TrimError(Exception):
    pass


def trim_levels(code, high):
    if code not in CODES:
        raise TrimError(f"trim code {code} is outside 0 to 31")
    return [high if code >> bit & 1 else 0.0 for bit in range(4, -1, -1)]


def deck_text(header, netlist, logic_high, codes):
    lines = [
        "vcm production trim readings",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "vsupply supply_board 0 {vdd}",
        "rsupply supply_board supply_wire 0.2",
        "lsupply supply_wire vdda 1.5n",
        "vreference reference_board 0 {vref}",
        "creference reference_board 0 1u",
        "rreference reference_board reference_wire 0.3",
        "lreference reference_wire vref 1.5n",
        "",
        *(f"vtrim{bit} trim{bit} 0 0" for bit in range(4, -1, -1)),
        "xladder vref trim4 trim3 trim2 trim1 trim0 tap vdda 0 vcm_ladder",
        "xbuffer tap vcm vbias vdda 0 vcm_buffer",
        "xmirror mirror vbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "vmirror mirror 0 0.3",
        "",
        ".control",
        "set num_threads=1",
    ]
    for code in codes:
        for bit, level in zip(range(4, -1, -1), trim_levels(code, logic_high)):
            lines.append(f"alter vtrim{bit} dc={level:g}")
        lines += ["op", f"let vcm_{code} = v(vcm)", f"let vref_{code} = v(reference_board)", f"print vcm_{code} vref_{code}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_readings(text, codes):
    """{code: (vcm, vref)} from an ngspice log, with every code asked for present exactly once."""
    for line in text.splitlines():
        if NGSPICE_ERROR.search(line):
            raise TrimError(f"ngspice reported: {line.strip()[:160]}")
    found = {}
    for line in text.splitlines():
        match = READING.match(line)
        if not match:
            continue
        name, code, word = match[1], int(match[2]), match[3].strip()
        if not re.fullmatch(NUMBER, word) or not math.isfinite(float(word)):
            raise TrimError(f"unreadable {name} at code {code}: '{word}'")
        if (name, code) in found:
            raise TrimError(f"{name} at code {code} was printed twice")
        found[name, code] = float(word)
    missing = [f"{name}_{code}" for code in codes for name in ("vcm", "vref") if (name, code) not in found]
    if missing:
        raise TrimError(f"ngspice printed no {', '.join(missing)}")
    return {code: (found["vcm", code], found["vref", code]) for code in codes}


def error_mv(reading):
    vcm, vref = reading
    return (vcm - vref / 2) * 1000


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
    return code, errors[code], abs(errors[beside] - errors[code])


def search(read):
    """Runs the tester's search with read(codes) -> {code: (vcm, vref)}; returns the readings."""
    readings = {}
    for _ in range(MAX_ROUNDS):
        codes = codes_to_read({code: error_mv(reading) for code, reading in readings.items()})
        if not codes:
            return readings
        readings |= read(codes)
    raise TrimError(f"no trim code settled within {MAX_ROUNDS} rounds of readings")


def figures(readings):
    errors = {code: error_mv(reading) for code, reading in readings.items()}
    code, error, step = choose(errors)
    half_vref_mv = readings[code][1] / 2 * 1000
    return {"error_pct": abs(error) / half_vref_mv * 100, "untrimmed_error_mv": errors[MID_CODE],
            "trim_code": code, "trim_step_mv": step}


def simulator(folder, header, netlist, logic_high, command=("ngspice", "-b")):
    """A read(codes) function that runs one ngspice process a round in folder."""
    rounds = iter(range(1, MAX_ROUNDS + 1))

    def read(codes):
        number = next(rounds)
        deck = folder / f"trim_round{number}.sp"
        log = folder / f"trim_round{number}.log"
        deck.write_text(deck_text(header, netlist, logic_high, codes))
        done = subprocess.run([*command, deck.name], cwd=folder, capture_output=True, text=True)
        log.write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise TrimError(f"ngspice exited with {done.returncode}; see {log}")
        return parse_readings(done.stdout + done.stderr, codes)

    return read


def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"${name} is not set")
    return value


def main():
    try:
        folder = Path(environment_value("SIGNOFF_DIR"))
        header = Path(environment_value("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment_value("SIGNOFF_NETLIST")).resolve()
        for path in (header, netlist):
            if not path.is_file():
                raise TrimError(f"{path} does not exist")
        logic_high = float(environment_value("SIGNOFF_VDDD"))
        result = figures(search(simulator(folder, header, netlist, logic_high)))
    except (TrimError, ValueError, OSError) as error:
        print(f"vcm trim failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}" if name == "trim_code" else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
