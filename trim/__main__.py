"""Command line of the production trim: readings of a lot in, one trim code a die out."""

import argparse
import os
import sys
import tempfile
from pathlib import Path

from .floor import read_lot, reader
from .search import TrimError, figures, search

COLUMNS = ("die", "code", "residual_mv", "step_mv", "untrimmed_mv")


def trim_lot(lot):
    rows = []
    for die, readings in lot.items():
        try:
            result = figures(search(reader(readings)))
        except TrimError as error:
            raise TrimError(f"die {die}: {error}") from None
        rows.append((die, str(result["trim_code"]), f"{result['residual_mv']:.4f}", f"{result['trim_step_mv']:.4f}",
                     f"{result['untrimmed_error_mv']:.4f}"))
    return rows


def write(rows, output):
    text = "".join(",".join(row) + "\n" for row in [COLUMNS, *rows])
    if output is None:
        sys.stdout.write(text)
        return
    # written whole or not at all
    handle, temporary = tempfile.mkstemp(dir=output.parent, prefix=f".{output.name}.")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, output)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim", description="Chooses the VCM trim code of each die "
                                     "from test-floor readings of the buffered VCM and VREF.")
    parser.add_argument("readings", type=Path, help="CSV with the columns die, code, vcm_v, vref_v")
    parser.add_argument("-o", "--output", type=Path, help="CSV to write (die, code, residual_mv, step_mv, "
                        "untrimmed_mv); standard output if left out")
    options = parser.parse_args(arguments)
    try:
        text = options.readings.read_text()
        rows = trim_lot(read_lot(text.splitlines(), str(options.readings)))
        write(rows, options.output)
    except (TrimError, OSError, UnicodeDecodeError) as error:
        print(f"trim: {error}; nothing written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
