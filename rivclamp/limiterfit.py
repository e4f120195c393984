# ----------------------------------------------------------------------------
# limiterfit.py  parameters of the limiter model from simulated curves
# ----------------------------------------------------------------------------
"""Fit of the Verilog-A limiter model to the macro's simulated curves.

Above V_rec of a few hundred millivolts below the limit, the model's shunt
current is a softplus of V_rec,

    I_shunt = slope * knee * ln(1 + exp((V_rec - V_on) / knee))

with V_on placed so that 100 uA flows at V_Lim = vlim + step * (code - 8).
The fit works on its inverse, V_rec as a function of the shunt current,

    V_rec = V_Lim + knee * (L(I / (slope * knee)) - L(I_lim / (slope * knee)))

where L(x) = ln(exp(x) - 1), so that every point is weighed in volts. The
supply current below the limit is iq * (V_rec / 1.5 V) ** iq_exponent.
"""

import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import least_squares

from rivclamp import trim

LIMIT_AMPS = trim.LIMIT_AMPS
CENTRE_CODE = trim.CENTRE_CODE
IQ_VOLTS = 1.5

# bounds of the fit: a curve steeper than 100 S or narrower than 10 uV is
# flat within the simulator's tolerance
SLOPE_BOUNDS = (1e-6, 100.0)
KNEE_BOUNDS = (1e-5, 0.5)
STARTING_KNEE = 1e-3


class FitError(ValueError):
    """Curves that cannot give the model's parameters."""


@dataclass
class LimiterParameters:
    vlim: float          # V
    step: float          # V per code
    slope: float         # S
    knee: float          # V
    iq: float            # A at 1.5 V
    iq_exponent: float

    def model_card(self, name="limiter"):
        """The .model line of the compiled Verilog-A module."""
        values = " ".join(f"{key}={value:.9g}" for key, value in asdict(self).items())
        return f".model {name} rivclamp_limiter {values}"


# ============================================================================
# Model equations
# ============================================================================

def log_expm1(x):
    """ln(exp(x) - 1) for x > 0, without overflow."""
    x = np.asarray(x, dtype=float)
    return np.where(x > 20, x + np.log1p(-np.exp(-np.minimum(x, 700))), np.log(np.expm1(np.minimum(x, 20))))


def limit_voltage(parameters, code):
    return parameters.vlim + parameters.step * (code - CENTRE_CODE)


def vrec_at_current(ishunt, code, vlim, step, slope, knee):
    """V_rec of the model where its shunt current is ishunt (> 0)."""
    scale = slope * knee
    return (vlim + step * (code - CENTRE_CODE)
            + knee * (log_expm1(np.asarray(ishunt) / scale) - log_expm1(LIMIT_AMPS / scale)))


def shunt_current(vrec, code, parameters):
    """The model's shunt current at V_rec, as the Verilog-A module computes it."""
    scale = parameters.slope * parameters.knee
    von = limit_voltage(parameters, code) - parameters.knee * log_expm1(LIMIT_AMPS / scale)
    return scale * np.logaddexp(0.0, (np.asarray(vrec, dtype=float) - von) / parameters.knee)


def supply_current(vrec, parameters):
    return parameters.iq * (np.maximum(np.asarray(vrec, dtype=float), 0.0) / IQ_VOLTS) ** parameters.iq_exponent


# ============================================================================
# Fit
# ============================================================================

def curve_points(path):
    """V_rec and shunt current of a curve file.

    Where the file has a settled column, as the model bench writes it, only
    the rows marked 1 are kept.
    """
    try:
        sweep = trim.read_sweep(path)
    except trim.TrimError as error:
        raise FitError(str(error)) from None
    if "settled" not in sweep:
        return sweep["vrec"], sweep["ishunt"]
    settled = sweep["settled"]
    if not np.all((settled == 0) | (settled == 1)):
        raise FitError(f"{path}: a settled flag other than 0 or 1")
    keep = settled == 1
    return sweep["vrec"][keep], sweep["ishunt"][keep]


def fit_shunt(curves):
    """vlim, step, slope and knee from curves {code: (vrec, ishunt)}.

    The curves must hold the centre code and one other. Each curve must reach
    100 uA, so that V_Lim is interpolated and not extrapolated.
    """
    if CENTRE_CODE not in curves or len(curves) < 2:
        raise FitError(f"curves at codes {sorted(curves)}: the fit needs code {CENTRE_CODE} and one more")

    codes, vrec, ishunt = [], [], []
    crossings = {}
    for code, (voltages, currents) in sorted(curves.items()):
        voltages = np.asarray(voltages, dtype=float)
        currents = np.asarray(currents, dtype=float)
        if voltages.shape != currents.shape or voltages.size < 3:
            raise FitError(f"code {code}: the curve needs at least three points")
        if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(currents))):
            raise FitError(f"code {code}: non-finite point")
        if np.any(currents <= 0):
            raise FitError(f"code {code}: shunt current not positive")
        if currents.min() >= LIMIT_AMPS or currents.max() <= LIMIT_AMPS:
            raise FitError(f"code {code}: the curve does not span {LIMIT_AMPS * 1e6:g} uA")
        order = np.argsort(currents, kind="stable")
        crossings[code] = float(np.interp(LIMIT_AMPS, currents[order], voltages[order]))
        codes.append(np.full(voltages.size, code))
        vrec.append(voltages)
        ishunt.append(currents)
    codes, vrec, ishunt = np.concatenate(codes), np.concatenate(vrec), np.concatenate(ishunt)

    others = [code for code in crossings if code != CENTRE_CODE]
    step_guess = np.mean([(crossings[code] - crossings[CENTRE_CODE]) / (code - CENTRE_CODE) for code in others])
    start = [crossings[CENTRE_CODE], step_guess, math.log(1e-2), math.log(STARTING_KNEE)]

    def residuals(values):
        vlim, step, log_slope, log_knee = values
        return vrec_at_current(ishunt, codes, vlim, step, math.exp(log_slope), math.exp(log_knee)) - vrec

    lower = [-np.inf, -np.inf, math.log(SLOPE_BOUNDS[0]), math.log(KNEE_BOUNDS[0])]
    upper = [np.inf, np.inf, math.log(SLOPE_BOUNDS[1]), math.log(KNEE_BOUNDS[1])]
    result = least_squares(residuals, start, bounds=(lower, upper), x_scale=[1e-3, 1e-3, 1.0, 1.0],
                           xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=2000)
    if not result.success:
        raise FitError(f"least squares did not converge: {result.message}")
    vlim, step, log_slope, log_knee = result.x
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return {"vlim": float(vlim), "step": float(step), "slope": math.exp(log_slope),
            "knee": math.exp(log_knee), "rms": rms}


def fit_supply(points):
    """iq at 1.5 V and its exponent from {V_rec: supply current} at two voltages."""
    if len(points) != 2:
        raise FitError(f"the supply current needs two voltages, got {sorted(points)}")
    (low_volts, low_amps), (high_volts, high_amps) = sorted(points.items())
    for volts, amps in points.items():
        if not (math.isfinite(volts) and math.isfinite(amps)) or volts <= 0 or amps <= 0:
            raise FitError(f"supply current {amps!r} A at {volts!r} V")
    if high_volts - low_volts < 0.05:
        raise FitError(f"supply current at {low_volts} and {high_volts} V: the voltages are too close")
    exponent = math.log(high_amps / low_amps) / math.log(high_volts / low_volts)
    iq = low_amps * (IQ_VOLTS / low_volts) ** exponent
    return {"iq": iq, "iq_exponent": exponent}


def fit(curves, supply):
    shunt = fit_shunt(curves)
    quiescent = fit_supply(supply)
    parameters = LimiterParameters(shunt["vlim"], shunt["step"], shunt["slope"], shunt["knee"],
                                   quiescent["iq"], quiescent["iq_exponent"])
    return parameters, shunt["rms"]
