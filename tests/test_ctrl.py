import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests/rtl/tb_ctrl.sv", ROOT / "rtl/rubtsense_ctrl.sv"]


def run_bench(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    image = folder / "tb_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    return done.stdout + done.stderr


def test_conversions_back_to_back_and_stalled_rings(tmp_path):
    log = run_bench(tmp_path)
    found = re.findall(r"^failures = (\d+)$", log, re.MULTILINE)
    assert found, f"the testbench printed no count of failures:\n{log}"
    assert int(found[-1]) == 0, log
    assert log.count(": code ") == 23, log
