"""Readings of the buffered VCM taken on a test floor, one CSV file for a lot of dies."""

import csv
import math

from .search import CODES, TrimError, check_monotonic, check_reading, error_mv

COLUMNS = ("die", "code", "vcm_v", "vref_v")


def number(text, what, place):
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"{place}: {what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"{place}: {what} '{text}' is not a finite number")
    return value


def read_lot(lines, source="readings"):
    """{die: {code: (vcm, vref)}} in the order the dies first appear; every row checked."""
    rows = csv.reader(line for line in lines if line.strip() and not line.lstrip().startswith("#"))
    header = next(rows, None)
    if header is None:
        raise TrimError(f"{source} holds no readings")
    header = [name.strip() for name in header]
    if sorted(header) != sorted(COLUMNS):
        raise TrimError(f"{source}: the header must name the columns {', '.join(COLUMNS)}, not {', '.join(header)}")
    index = {name: header.index(name) for name in COLUMNS}

    lot = {}
    for row_number, row in enumerate(rows, start=2):
        place = f"{source} row {row_number}"
        if len(row) != len(COLUMNS):
            raise TrimError(f"{place}: {len(row)} fields, expected {len(COLUMNS)}")
        die = row[index["die"]].strip()
        if not die:
            raise TrimError(f"{place}: no die name")
        word = row[index["code"]].strip()
        if not word.isdigit() or int(word) not in CODES:
            raise TrimError(f"{place}: trim code '{word}' is not a whole number from 0 to 31")
        code = int(word)
        reading = (number(row[index["vcm_v"]].strip(), "VCM", place), number(row[index["vref_v"]].strip(), "VREF", place))
        readings = lot.setdefault(die, {})
        if code in readings:
            raise TrimError(f"{place}: die {die} has a second reading at code {code}")
        check_reading(code, reading)
        readings[code] = reading

    if not lot:
        raise TrimError(f"{source} holds no readings")
    for die, readings in lot.items():
        try:
            check_monotonic({code: error_mv(reading) for code, reading in readings.items()})
        except TrimError as error:
            raise TrimError(f"die {die}: {error}") from None
    return lot


def reader(readings):
    """A read(codes) function that answers from one die's readings."""
    def read(codes):
        return {code: readings[code] for code in codes if code in readings}
    return read
