"""Readings of the buffered VCM from ngspice, through the sign-off header and netlist of one run."""

import math
import re
import subprocess

from .search import CODES, MAX_ROUNDS, TrimError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
READING = re.compile(r"^\s*(vcm|vref)_(\d+)\s*=(.*)$")
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector", re.I)


def trim_levels(code, high):
    if code not in CODES:
        raise TrimError(f"trim code {code} is outside 0 to 31")
    return [high if code >> bit & 1 else 0.0 for bit in range(4, -1, -1)]


def deck_text(header, netlist, logic_high, codes, temperature=None):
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
    if temperature is not None:
        lines.append(f"option temp={temperature:g}")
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


def simulator(folder, header, netlist, logic_high, command=("ngspice", "-b"), temperature=None, name="trim"):
    """A read(codes) function that runs one ngspice process a round in folder."""
    rounds = iter(range(1, MAX_ROUNDS + 1))

    def read(codes):
        number = next(rounds)
        deck = folder / f"{name}_round{number}.sp"
        log = folder / f"{name}_round{number}.log"
        deck.write_text(deck_text(header, netlist, logic_high, codes, temperature))
        done = subprocess.run([*command, deck.name], cwd=folder, capture_output=True, text=True)
        log.write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise TrimError(f"ngspice exited with {done.returncode}; see {log}")
        return parse_readings(done.stdout + done.stderr, codes)

    return read


def main(arguments=None):
    """Runs the trim search in ngspice for one die of a sign-off run and prints the chosen code."""
    import argparse
    import sys
    from pathlib import Path

    from .search import figures, search

    parser = argparse.ArgumentParser(prog="python3 -m trim.simulator")
    parser.add_argument("folder", type=Path)
    parser.add_argument("header", type=Path)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("logic_high", type=float, help="level of a high trim pin, V")
    parser.add_argument("--temperature", type=float, help="temperature of the readings, C; the header's if left out")
    options = parser.parse_args(arguments)
    try:
        for path in (options.header, options.netlist):
            if not path.is_file():
                raise TrimError(f"{path} does not exist")
        options.folder.mkdir(parents=True, exist_ok=True)
        read = simulator(options.folder, options.header.resolve(), options.netlist.resolve(), options.logic_high,
                         temperature=options.temperature)
        result = figures(search(read))
    except (TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {result['trim_code']}")
    print(f"residual_mv = {result['residual_mv']:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
