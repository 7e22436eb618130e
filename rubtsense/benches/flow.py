import os
import subprocess
import sys
from pathlib import Path

from rubtsense import flow, sim


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", flow.WORK / "sta"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = {"route_violations": flow.route_violations()}
        for corner in flow.CORNERS:
            timed = flow.timing(corner, folder)
            figures[f"setup_{corner}_ns"] = timed["setup"]
            figures[f"hold_{corner}_ns"] = timed["hold"]
            figures[f"slack_{corner}_ns"] = min(timed["setup"], timed["hold"])
    except (flow.FlowError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    sim.report(figures)
    return 0


if __name__ == "__main__":
    status = main()
    sim.report_cpu()
    sys.exit(status)
