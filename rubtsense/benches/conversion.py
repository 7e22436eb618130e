import os
import sys
from pathlib import Path

from rubtsense import conversion
from rubtsense.sim import SimulationError, report

PERIODS_IN_PULSE = 16


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vddd = float(os.environ["SIGNOFF_VDDD"])
        figures = conversion.analyse(conversion.read_named(folder / "conversion.data"), vddd, PERIODS_IN_PULSE)
    except (KeyError, ValueError, SimulationError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
