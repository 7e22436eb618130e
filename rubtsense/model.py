import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rubtsense import control
from rubtsense.sim import NUMBER, SimulationError

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "rubtsense_core.sv", ROOT / "model" / "tb_model.sv", ROOT / "rtl" / "rubtsense_ctrl.sv")
IMAGE = "rubtsense_model.vvp"
PTAT_DEGREE = 5
COMP_DEGREE = 4
PTAT_LAWS = tuple(f"p{index}" for index in range(PTAT_DEGREE + 1))
COMP_LAWS = tuple(f"c{index}" for index in range(COMP_DEGREE + 1))
REGULATOR_LAWS = ("t_start", "tau_boost", "t_release", "kick_v", "tau_reg")
LAWS = ("v0", "v1", "v2", *PTAT_LAWS, *COMP_LAWS, "kp", "kc", *REGULATOR_LAWS)
PRINTED = ("code", "err", "ratio", "vreg_open", "vreg_settled", "enable_ns", "open_ns", "close_ns")
COUNTS = (16, 1024)
REFERENCE_C = 27.0            # x = T - 27 °C in every law
WORKERS = 2

PRINTED_LINE = re.compile(rf"^(\w+) = ({NUMBER})$")
FINISH_LINE = re.compile(r"^\S+:\d+: \$finish called at ")



def plausible(code, n):
    """Whether a code lies within n R_min to n R_max, as the control's RTL sets them."""
    low = n * control.parameter("RATIO_MIN_QUARTERS") / 4
    high = n * control.parameter("RATIO_MAX_QUARTERS") / 4
    return low <= code <= high

class ModelError(SimulationError):
    pass


@dataclass
class Sample:
    """One free-running transistor point: periods in seconds at the window's VREG."""
    temp_c: float
    ptat_s: float
    comp_s: float
    vreg_v: float
    loop_vreg_v: float


# ICARUS RUNS

class Model:
    """The real-number core and the conversion control, compiled once into an Icarus image."""

    def __init__(self, folder, sources=SOURCES, iverilog="iverilog", vvp="vvp"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.image = self.folder / IMAGE
        self.vvp = vvp
        self.image.unlink(missing_ok=True)
        command = [iverilog, "-g2012", "-o", str(self.image), *(str(source) for source in sources)]
        try:
            done = subprocess.run(command, capture_output=True, text=True)
        except FileNotFoundError:
            raise ModelError(f"no {iverilog} on PATH") from None
        (self.folder / "iverilog.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or not self.image.exists():
            first = (done.stdout + done.stderr).strip().splitlines()[:1]
            raise ModelError(f"iverilog exited with {done.returncode}: {' '.join(first)}")

    def run(self, laws, temp_c, n):
        """One conversion: code, err, ratio and vreg_open.

        ERR set is a failure, unless the code lies outside the control's plausible range, which
        sets ERR by itself. The ratio of such a conversion is still the model's, and the caller
        counts it.
        """
        command = [self.vvp, "-n", str(self.image), *plusargs(laws, temp_c, n)]
        try:
            done = subprocess.run(command, capture_output=True, text=True)
        except FileNotFoundError:
            raise ModelError(f"no {self.vvp} on PATH") from None
        text = done.stdout + done.stderr
        if done.returncode != 0:
            raise ModelError(f"vvp exited with {done.returncode} at {temp_c:g} °C, n = {n}: {text.strip()[:300]}")
        result = parse(text)
        result["implausible"] = not plausible(result["code"], n)
        if result["err"] and not result["implausible"]:
            raise ModelError(f"ERR set at {temp_c:g} °C, n = {n} (code {result['code']})")
        return result

    def runs(self, laws, jobs):
        """Conversions at (temp_c, n) pairs, in that order, over at most two processes."""
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            return list(pool.map(lambda job: self.run(laws, *job), jobs))


def plusargs(laws, temp_c, n):
    missing = [name for name in LAWS if name not in laws]
    if missing:
        raise ModelError(f"laws without {', '.join(missing)}")
    if n not in COUNTS:
        raise ModelError(f"n = {n}, the control counts 16 or 1024 periods")
    values = {name: float(laws[name]) for name in LAWS} | {"temp_c": float(temp_c)}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise ModelError(f"{', '.join(bad)} not a finite number")
    return [f"+n={n}", *(f"+{name}={value:.12g}" for name, value in values.items())]


def parse(text):
    """The harness's printed lines. Anything else it prints, a repeat or a gap is a failure."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH_LINE.match(line):
            continue
        match = PRINTED_LINE.match(line)
        if not match or match[1] not in PRINTED or match[1] in found:
            raise ModelError(f"unexpected line from the model: {line!r}")
        found[match[1]] = float(match[2])
    missing = [name for name in PRINTED if name not in found]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}")
    if found["code"] != int(found["code"]) or found["err"] not in (0, 1):
        raise ModelError(f"code {found['code']} or err {found['err']} is not a logic value")
    return found | {"code": int(found["code"]), "err": int(found["err"])}


# LAWS

def evaluate(laws, temp_c, vreg=None):
    """T_ptat, T_comp and the loop's VREG of the laws, at VREG or at the loop's own."""
    x = temp_c - REFERENCE_C
    loop = laws["v0"] + laws["v1"] * x + laws["v2"] * x * x
    vreg = loop if vreg is None else vreg
    ptat = laws["p0"] * shape(laws, PTAT_LAWS, x) * math.exp(-laws["kp"] * (vreg - loop))
    comp = laws["c0"] * shape(laws, COMP_LAWS, x) * math.exp(-laws["kc"] * (vreg - loop))
    return ptat, comp, loop


def shape(laws, names, x):
    """1 + k1 x + k2 x^2 + ... of a period law."""
    total = 0.0
    for name in reversed(names[1:]):
        total = (total + laws[name]) * x
    return 1.0 + total


# FITS

def polynomial(x, y, degree=2):
    """Least-squares (a0, a1, ...) of a0 + a1 x + a2 x^2 + ..., and the residuals y - fit."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ValueError("x and y must be two lists of one length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("a fit point is not a finite number")
    if np.unique(x).size < degree + 1:
        raise ValueError(f"{np.unique(x).size} distinct temperatures, degree {degree} needs {degree + 1}")
    coefficients = np.polyfit(x, y, degree)[::-1]
    return tuple(float(a) for a in coefficients), y - np.polynomial.polynomial.polyval(x, coefficients)


def period_law(temps_c, periods, degree):
    """(k0, k1, ...) of k0 (1 + k1 x + k2 x^2 + ...), and the residuals relative to the fit."""
    x = np.asarray(temps_c, dtype=float) - REFERENCE_C
    coefficients, residuals = polynomial(x, periods, degree)
    if coefficients[0] <= 0:
        raise ValueError(f"the fitted period at {REFERENCE_C:g} °C is {coefficients[0]:.4g} s")
    fitted = np.asarray(periods, dtype=float) - residuals
    return (coefficients[0], *(a / coefficients[0] for a in coefficients[1:])), residuals / fitted


def vreg_slope(period_low, vreg_low, period_high, vreg_high):
    """k of a period law exp(-k (V - V0)) from two runs that differ in VREG."""
    if vreg_high == vreg_low:
        raise ValueError("both runs sit at one VREG")
    if period_low <= 0 or period_high <= 0:
        raise ValueError("a period is not positive")
    return -math.log(period_high / period_low) / (vreg_high - vreg_low)


def fit_laws(samples, nominal, high, regulator, ptat_degree=PTAT_DEGREE, comp_degree=COMP_DEGREE):
    """Period laws and a quadratic VREG law from the fit samples, kp and kc from a nominal and a
    higher-VREG run, and the regulator's laws as they come (a dict of REGULATOR_LAWS).

    Each period is first moved from the window's VREG to the loop's own with kp or kc, so the
    laws hold at the loop's VREG, as the model runs. Returns the laws and the residuals of the
    fit at each sample: relative for the periods and the ratio, in volts for VREG.
    """
    if not (1 <= ptat_degree <= PTAT_DEGREE and 1 <= comp_degree <= COMP_DEGREE):
        raise ValueError(f"period laws of degree {ptat_degree} and {comp_degree}, the model holds "
                         f"{PTAT_DEGREE} and {COMP_DEGREE}")
    if len(samples) < max(ptat_degree, comp_degree) + 1:
        raise ValueError(f"{len(samples)} fit samples, the laws need at least {max(ptat_degree, comp_degree) + 1}")
    missing = [name for name in REGULATOR_LAWS if name not in regulator]
    if missing:
        raise ValueError(f"regulator laws without {', '.join(missing)}")
    for name in ("t_start", "tau_boost", "t_release", "tau_reg"):
        if not regulator[name] > 0:
            raise ValueError(f"{name} {regulator[name]} is not a positive time")
    kp = vreg_slope(nominal.ptat_s, nominal.vreg_v, high.ptat_s, high.vreg_v)
    kc = vreg_slope(nominal.comp_s, nominal.vreg_v, high.comp_s, high.vreg_v)

    temps = np.array([sample.temp_c for sample in samples])
    offset = np.array([sample.vreg_v - sample.loop_vreg_v for sample in samples])
    ptat = np.array([sample.ptat_s for sample in samples]) * np.exp(kp * offset)
    comp = np.array([sample.comp_s for sample in samples]) * np.exp(kc * offset)
    loop = np.array([sample.loop_vreg_v for sample in samples])

    p, ptat_residuals = period_law(temps, ptat, ptat_degree)
    c, comp_residuals = period_law(temps, comp, comp_degree)
    p += (0.0,) * (PTAT_DEGREE - ptat_degree)
    c += (0.0,) * (COMP_DEGREE - comp_degree)
    v, vreg_residuals = polynomial(temps - REFERENCE_C, loop, 2)
    laws = {"v0": v[0], "v1": v[1], "v2": v[2], **dict(zip(PTAT_LAWS, p)), **dict(zip(COMP_LAWS, c)),
            "kp": kp, "kc": kc, **{name: float(regulator[name]) for name in REGULATOR_LAWS}}

    law_ratio = np.array([evaluate(laws, temp)[0] / evaluate(laws, temp)[1] for temp in temps])
    residuals = {"ptat": ptat_residuals, "comp": comp_residuals, "vreg": vreg_residuals,
                 "ratio": ptat / comp / law_ratio - 1}
    return laws, residuals


# REGULATOR LAWS

def tail_time_constant(t, v, final, band=0.005):
    """Time constant of a settling tail: a straight-line fit of ln|V - final| against time, from the
    largest error after the last change of sign down to `band` of the first error."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 3:
        raise ValueError("the settling waveform is not two columns of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) < 0):
        raise ValueError("the settling waveform holds a non-finite value or a time step backwards")
    error = v - final
    floor = band * abs(error[0])
    if floor == 0:
        raise ValueError("the settling waveform starts at its final value")
    large = np.flatnonzero(np.abs(error) > floor)
    if large.size == 0 or large[-1] >= t.size - 1 or t[large[-1]] > 0.8 * t[-1]:
        raise ValueError(f"the error is {abs(error[-1]):.3g} V at {t[-1]:.3g} s, not settled into {floor:.3g} V")
    inside = error[:large[-1] + 1]
    turns = np.flatnonzero(np.sign(inside[1:]) != np.sign(inside[:-1]))
    first = turns[-1] + 1 if turns.size else 0
    first += int(np.argmax(np.abs(inside[first:])))
    span = slice(first, large[-1] + 1)
    if span.stop - span.start < 3:
        raise ValueError("the settling tail holds fewer than three points")
    slope = np.polyfit(t[span], np.log(np.abs(error[span])), 1)[0]
    if slope >= 0:
        raise ValueError("the settling tail does not fall")
    return float(-1 / slope)


def start_up(t, v, enable, final, tau_reg):
    """Start-up laws from a run in which REG_EN rises at `enable` with VREG at 0 V.

    t_start and tau_boost put the first-order rise through VREG's crossings of half and nine
    tenths of `final`, and t_release and kick_v are the time and depth of the lowest VREG after it
    first comes within 1 % of `final`, which is where the boost lets go.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)

    def crossing(level):
        above = np.flatnonzero((t > enable) & (v >= level))
        if above.size == 0 or above[0] == 0:
            raise ValueError(f"VREG never reaches {level:.4f} V after REG_EN")
        index = above[0]
        share = (level - v[index - 1]) / (v[index] - v[index - 1])
        return t[index - 1] + share * (t[index] - t[index - 1])

    half, most, near = crossing(0.5 * final), crossing(0.9 * final), crossing(0.99 * final)
    tau_boost = (most - half) / math.log(5)
    after = np.flatnonzero(t >= near)
    lowest = after[int(np.argmin(v[after]))]
    kick = min(float(v[lowest]) - final, -0.01 * final)
    return {"t_start": half - enable - tau_boost * math.log(2), "tau_boost": tau_boost,
            "t_release": max(float(t[lowest]), near) - enable, "kick_v": kick, "tau_reg": float(tau_reg)}

