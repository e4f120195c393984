# ----------------------------------------------------------------------------
# supply_sweep.py  supply current against V_rec below the limit, trimmed
# ----------------------------------------------------------------------------
"""Command bench for the supply current plot of the datasheet.

The reference is self-biased and has a zero-current state, so no DC
operating point is trusted. A stiff source behind 10 Ohm steps V_rec from
0.9 V to 1.95 V in 50 mV stairs, and each stair is held for 1 ms; the
current is the average over the last 100 us of the stair, and the stair
counts as settled when that average is within 1 % (or 20 pA) of the average
over the 100 us before.

At code 8, V_Lim at ss, -20 C is near 1.93 V, so the top stairs would drive
the shunt on. The macro is therefore trimmed first, as rivclamp.trimbench
does: one sweep at code 8 and 27 C, and the code picked from it. The sweep
file supply_sweep.dat holds one row per stair.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from rivclamp import trim
from rivclamp.ngspice import BenchError, simulate
from rivclamp.trimbench import SWEEP_TARGET, sweep_body, top_level, trim_connections, write_sweep
from rivclamp.trimbench import deck as trim_deck

LEVELS = tuple(round(0.90 + 0.05 * step, 3) for step in range(22))
FIRST_HOLD = 1.5e-3
HOLD = 1.0e-3
EDGE = 10e-6
WINDOW = 100e-6
SETTLED_SHARE = 0.01
SETTLED_AMPS = 20e-12
SOURCE_OHMS = 10


def stair_ends():
    """End time of each stair; the first one starts with the 20 us power-up."""
    return [FIRST_HOLD + HOLD * index for index in range(len(LEVELS))]


def stair_source():
    """pwl list of the stairs: 0 to the first level in 20 us, then 10 us edges."""
    words = ["0 0", f"20u {LEVELS[0]:.3f}"]
    for index in range(1, len(LEVELS)):
        start = stair_ends()[index - 1]
        words.append(f"{start:.6g} {LEVELS[index - 1]:.3f}")
        words.append(f"{start + EDGE:.6g} {LEVELS[index]:.3f}")
    return " ".join(words)


def stair_deck(code, raw_file):
    stop = stair_ends()[-1]
    return f"""* rivclamp supply current stairs, code {code}
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
{top_level()}

* Gear integration: trapezoidal integration rings from point to point in the
* current of a stiff source after each edge
.option method=gear

* stiff V_rec source behind {SOURCE_OHMS} Ohm and 1 nF of storage; VCLAMP is
* joined to VREC at the storage, and each pin has its own sense
Vstairs stairs  0       pwl({stair_source()})
Rs      stairs  rail    {SOURCE_OHMS}
Cst     rail    0       1n
Vsrec   rail    vrec    0
Vsclamp rail    vclamp  0

xdut vrec vclamp 0 {trim_connections(code)} rivclamp

.control
save v(vrec) i(vsrec) i(vsclamp) v(xdut.vref) v(xdut.ready)
tran 1u {stop:.6g} 0 2u
let vrec = v(vrec)
let irec = i(vsrec)
let iclamp = i(vsclamp)
let vref = v(xdut.vref)
let ready = v(xdut.ready)
set wr_vecnames
set wr_singlescale
wrdata {raw_file} vrec irec iclamp vref ready
.endc
.end
"""


# ============================================================================
# Stairs
# ============================================================================

def read_table(path, names):
    """Columns of a wrdata table with a header line, by name."""
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path}: fewer than two data rows")
    header = lines[0]
    if missing := [name for name in names if name not in header]:
        raise BenchError(f"{path}: header {' '.join(header)!r} has no column {', '.join(missing)}")
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: a row holds something other than numbers") from None
    if table.shape[1] != len(header) or not np.isfinite(table).all():
        raise BenchError(f"{path}: rows do not match the header, or hold non-finite values")
    return {name: table[:, header.index(name)] for name in ["time", *names]}


def average(time, values, start, stop):
    """Time average over [start, stop], trapezoidal."""
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 5:
        raise BenchError(f"fewer than 5 points between {start * 1e6:g} and {stop * 1e6:g} us")
    return float(np.trapezoid(values[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def stairs(columns):
    """One row per stair: V_rec, the three currents, V_ref, READY and whether it settled."""
    time = columns["time"]
    if time[-1] < stair_ends()[-1] * (1 - 1e-6):
        raise BenchError(f"the run ends at {time[-1] * 1e3:.3f} ms, before the last stair")
    supply = columns["irec"] + columns["iclamp"]
    rows = []
    for level, end in zip(LEVELS, stair_ends()):
        late = average(time, supply, end - WINDOW, end)
        before = average(time, supply, end - 2 * WINDOW, end - WINDOW)
        settled = abs(late - before) <= max(SETTLED_SHARE * abs(late), SETTLED_AMPS)
        vrec = average(time, columns["vrec"], end - WINDOW, end)
        if abs(vrec - level) > 5e-3:
            raise BenchError(f"the stair at {level:.2f} V ends at V_rec = {vrec:.4f} V")
        rows.append((vrec, late, average(time, columns["irec"], end - WINDOW, end),
                     average(time, columns["iclamp"], end - WINDOW, end),
                     average(time, columns["vref"], end - WINDOW, end),
                     average(time, columns["ready"], end - WINDOW, end), int(settled)))
    return rows


def write_stairs(rows, path, code):
    text = (f"# supply current into VREC and VCLAMP at the end of each 1 ms stair, code {code}\n"
            "# isupply = irec + iclamp in A; settled is 1 where the last two 100 us averages agree\n"
            "vrec isupply irec iclamp vref ready settled\n")
    text += "".join(f"{vrec:.6f} {isupply:.6e} {irec:.6e} {iclamp:.6e} {vref:.6f} {ready:.6f} {settled}\n"
                    for vrec, isupply, irec, iclamp, vref, ready, settled in rows)
    Path(path).write_text(text)


# ============================================================================
# Bench
# ============================================================================

def main():
    directory = Path(os.environ["SIGNOFF_DIR"])

    # trim code from the centre code at 27 C, as the trim bench picks it
    raw_file = directory / "centre_27c.raw.dat"
    sweep_file = directory / "centre_27c.dat"
    simulate(directory, "centre_27c", trim_deck(trim.CENTRE_CODE, SWEEP_TARGET, sweep_body(raw_file.name), True))
    write_sweep(raw_file, sweep_file)
    vlim_centre, code = trim.code_from_sweep(sweep_file)

    # stairs at this run's corner with that code
    stairs_raw = directory / "stairs.raw.dat"
    simulate(directory, "stairs", stair_deck(code, stairs_raw.name))
    rows = stairs(read_table(stairs_raw, ("vrec", "irec", "iclamp", "vref", "ready")))
    write_stairs(rows, directory / "supply_sweep.dat", code)

    currents = [row[1] for row in rows]
    if not all(math.isfinite(current) and current > 0 for current in currents):
        raise BenchError("a stair has no positive supply current")
    at_1v5 = currents[LEVELS.index(1.5)]
    print(f"code = {code}")
    print(f"vlim_untrimmed = {vlim_centre:.6f}")
    print(f"isupply_1v5 = {at_1v5 * 1e9:.4f}")
    print(f"isupply_max = {max(currents) * 1e9:.4f}")
    print(f"iclamp_max = {max(row[3] for row in rows) * 1e9:.4f}")
    print(f"unsettled = {sum(1 - row[6] for row in rows)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trim.TrimError, subprocess.TimeoutExpired) as error:
        print(f"supply_sweep bench failed: {error}", file=sys.stderr)
        sys.exit(1)
