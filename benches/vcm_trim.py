#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim import TrimError, error_mv, error_pct, figures, search  # noqa: E402
from trim.simulator import simulator  # noqa: E402

# the code chosen at the corner's temperature, read again at both ends of the range
DRIFT_TEMPERATURES = {"cold": -40, "hot": 125}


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
        code = result["trim_code"]
        for name, temperature in DRIFT_TEMPERATURES.items():
            read = simulator(folder, header, netlist, logic_high, temperature=temperature, name=f"trim_{name}")
            reading = read([code])[code]
            result[f"{name}_residual_mv"] = error_mv(reading)
            result[f"{name}_error_pct"] = error_pct(reading)
    except (TrimError, ValueError, OSError) as error:
        print(f"vcm trim failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}" if name == "trim_code" else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
