import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rubtsense import model

ROOT = Path(__file__).resolve().parents[1]
PLANTED = Path(__file__).parent / "planted"
COPIED = ("model/rubtsense_core.sv", "model/tb_model.sv", "rtl/rubtsense_ctrl.sv", "rubtsense/model.py")

# A slow start-up leaves VREG about 6 mV below the loop's own when the n = 16 gate opens and
# 4.5 mV below it when the gate closes, so every VREG law of the core moves the ratio by
# 0.4 % or more.
LAWS = {"v0": 1.2, "v1": 2e-6, "v2": -1e-8, "p0": 22e-9, "p1": 2.4e-3, "p2": -3e-7, "p3": -6e-9, "p4": 0.0,
        "p5": 0.0, "c0": 3.26e-9, "c1": 1.6e-4, "c2": -4.7e-7, "c3": -1.9e-9, "c4": 0.0, "kp": 1.25, "kc": 2.0,
        "t_start": 0.5e-6, "tau_boost": 0.2e-6, "t_release": 1.5e-6, "kick_v": -0.03, "tau_reg": 1.2e-6}
TEMP_C = 27.0
RATIO_TOLERANCE = 3e-4
VREG_TOLERANCE_V = 1e-5


# THE LAWS, WRITTEN OUT AGAIN

def loop_vreg(x):
    return LAWS["v0"] + LAWS["v1"] * x + LAWS["v2"] * x * x


def vreg(elapsed, x):
    """VREG `elapsed` seconds after REG_EN rose from 0 V."""
    target = loop_vreg(x)
    if elapsed < LAWS["t_start"]:
        return 0.0
    if elapsed < LAWS["t_release"]:
        return target * (1 - math.exp(-(elapsed - LAWS["t_start"]) / LAWS["tau_boost"]))
    return target + LAWS["kick_v"] * math.exp(-(elapsed - LAWS["t_release"]) / LAWS["tau_reg"])


def periods(v, x):
    offset = v - loop_vreg(x)
    ptat = LAWS["p0"] * (1 + LAWS["p1"] * x + LAWS["p2"] * x ** 2 + LAWS["p3"] * x ** 3) * math.exp(-LAWS["kp"] * offset)
    comp = LAWS["c0"] * (1 + LAWS["c1"] * x + LAWS["c2"] * x ** 2 + LAWS["c3"] * x ** 3) * math.exp(-LAWS["kc"] * offset)
    return ptat, comp


def expected(result):
    """VREG at the opening edge, and the ratio as the count of compensation periods over the
    count of PTAT periods inside the gate, each the integral of a ring's frequency."""
    x = TEMP_C - model.REFERENCE_C
    enable, opening, closing = (result[name] * 1e-9 for name in ("enable_ns", "open_ns", "close_ns"))
    times = np.linspace(opening, closing, 20001)
    ptat, comp = np.array([periods(vreg(time - enable, x), x) for time in times]).T
    ratio = np.trapezoid(1 / comp, times) / np.trapezoid(1 / ptat, times)
    return vreg(opening - enable, x), ratio


# COPIES

def copy(folder, patch=None):
    """The model's sources in a folder of their own, with a planted patch applied."""
    for name in COPIED:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    if patch:
        done = subprocess.run(["git", "apply", "--unsafe-paths", str(PLANTED / patch)], cwd=folder,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
    spec = importlib.util.spec_from_file_location(f"planted_model_{folder.name}", folder / "rubtsense" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def conversion(folder, module):
    """One n = 16 conversion of the copy, with the laws as the bench gives them: through the fit."""
    temps = (-50.0, -30.0, 0.0, 45.0, 80.0, 110.0, 130.0)
    samples = []
    for temp in temps:
        x = temp - model.REFERENCE_C
        ptat, comp = periods(loop_vreg(x), x)
        samples.append(module.Sample(temp, ptat, comp, loop_vreg(x), loop_vreg(x)))
    x = 45.0 - model.REFERENCE_C
    nominal = module.Sample(45.0, *periods(loop_vreg(x), x), loop_vreg(x), loop_vreg(x))
    high = module.Sample(45.0, *periods(loop_vreg(x) + 0.01, x), loop_vreg(x) + 0.01, loop_vreg(x))
    laws, _ = module.fit_laws(samples, nominal, high, {name: LAWS[name] for name in module.REGULATOR_LAWS})
    return module.Model(folder / "build").run(laws, TEMP_C, 16)


def misses(result):
    vreg_open, ratio = expected(result)
    found = []
    if abs(result["vreg_open"] - vreg_open) > VREG_TOLERANCE_V:
        found.append(f"VREG {result['vreg_open']:.6f} V at the opening edge against {vreg_open:.6f} V")
    if abs(result["ratio"] / ratio - 1) > RATIO_TOLERANCE:
        found.append(f"ratio {result['ratio']:.6f} against {ratio:.6f}")
    return found


# TESTS

def test_clean_copy_follows_the_laws(tmp_path):
    result = conversion(tmp_path, copy(tmp_path))
    assert misses(result) == []
    # The case only tests the VREG laws if VREG is well off the loop's own inside the gate
    assert loop_vreg(0.0) - result["vreg_open"] > 4e-3


@pytest.mark.parametrize("patch", ["core_kp_sign.patch", "core_kc_sign.patch", "core_no_settling.patch",
                                   "python_no_tau_reg.patch"])
def test_planted_change_is_caught(tmp_path, patch):
    assert misses(conversion(tmp_path, copy(tmp_path, patch)))
