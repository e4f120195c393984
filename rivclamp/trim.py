# ----------------------------------------------------------------------------
# trim.py  trim code from a measured limit curve
# ----------------------------------------------------------------------------
"""Pick the trim code from one V_Lim measurement at code 8 and 27 C.

V_Lim is V_rec where the shunt current reaches 100 uA. The sampler moves
V_Lim by one design step per code, so the code follows from the error at the
centre code alone.
"""

import math
from pathlib import Path

import numpy as np

TARGET_VOLTS = 2.00
STEP_VOLTS = 0.025
CENTRE_CODE = 8
LOWEST_CODE = 0
HIGHEST_CODE = 15
LIMIT_AMPS = 100e-6


class TrimError(ValueError):
    """A sweep that cannot give V_Lim."""


# ============================================================================
# Sweep file
# ============================================================================

def read_sweep(path):
    """Columns of a whitespace table with a header line, by name.

    The header must name the columns vrec and ishunt; other columns, such as
    the swept source resistance, are allowed. Lines starting with # are
    comments.
    """
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: no such sweep file")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise TrimError(f"{path}: empty sweep file")

    header = lines[0]
    for name in ("vrec", "ishunt"):
        if name not in header:
            raise TrimError(f"{path}: header {' '.join(header)!r} has no column {name}")
    if len(lines) < 3:
        raise TrimError(f"{path}: fewer than two data rows")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise TrimError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TrimError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise TrimError(f"{path}:{number}: non-finite value")
        rows.append(values)

    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(header)}


# ============================================================================
# Limit voltage and code
# ============================================================================

def value_at_current(vrec, ishunt, values, current=LIMIT_AMPS):
    """A column interpolated where the shunt current first reaches current.

    The points are sorted by V_rec, so the sweep may run in either direction,
    and the lowest crossing in V_rec is taken where the curve crosses more
    than once.
    """
    vrec = np.asarray(vrec, dtype=float)
    ishunt = np.asarray(ishunt, dtype=float)
    values = np.asarray(values, dtype=float)
    if not vrec.shape == ishunt.shape == values.shape or vrec.size < 2:
        raise TrimError("the sweep needs at least two points of V_rec and shunt current")

    order = np.argsort(vrec, kind="stable")
    ishunt = ishunt[order]
    values = values[order]

    above = ishunt >= current
    if not above.any():
        raise TrimError(f"the shunt current never reaches {current * 1e6:g} uA "
                        f"(largest {ishunt.max() * 1e6:.4g} uA)")
    first = int(np.argmax(above))
    if first == 0:
        raise TrimError(f"the shunt current is already {ishunt[0] * 1e6:.4g} uA "
                        f"at the lowest V_rec of the sweep ({vrec[order][0]:.4f} V)")

    low, high = first - 1, first
    share = (current - ishunt[low]) / (ishunt[high] - ishunt[low])
    return float(values[low] + share * (values[high] - values[low]))


def limit_voltage(vrec, ishunt, current=LIMIT_AMPS):
    """V_rec where the shunt current first reaches current."""
    return value_at_current(vrec, ishunt, vrec, current)


def pick_code(vlim_centre, target=TARGET_VOLTS, step=STEP_VOLTS):
    """Code that brings V_Lim nearest the target, clamped to the trim range."""
    if not math.isfinite(vlim_centre):
        raise TrimError(f"V_Lim at the centre code is {vlim_centre}")
    offset = math.floor((target - vlim_centre) / step + 0.5)
    return min(HIGHEST_CODE, max(LOWEST_CODE, CENTRE_CODE + offset))


def code_from_sweep(path):
    """Return (V_Lim at the centre code, picked code) from a sweep file."""
    sweep = read_sweep(path)
    vlim = limit_voltage(sweep["vrec"], sweep["ishunt"])
    return vlim, pick_code(vlim)
