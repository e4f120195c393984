# ----------------------------------------------------------------------------
# trimbench.py  trim at 27 C, then V_Lim at the row's corner
# ----------------------------------------------------------------------------
"""Command bench for the trim rows.

signoff runs this once for each corner, temperature and mismatch sample. It
supplies the models, corner and seed in $SIGNOFF_HEADER and the blocks in
$SIGNOFF_NETLIST. Both simulations below use the same two files, so they see
the same mismatch draw.
"""

import os
import subprocess
import sys
from pathlib import Path

from rivclamp import trim
from rivclamp.ngspice import BenchError, points, servo_source, simulate

ROOT = Path(__file__).resolve().parent.parent
TOP_CELL = ROOT / "cells" / "rivclamp.spice"

# the target ramps slowly over the limit once the macro has settled
SWEEP_TARGET = "0 0 1u 80u 1m 80u 1.4m 120u"
SWEEP_FROM = 1.0e-3
HOLD_TARGET = "0 0 1u 100u"


def top_level():
    """The top-level subcircuit without its includes; the blocks come from signoff."""
    lines = TOP_CELL.read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def trim_connections(code):
    """TRIM0 to TRIM3 nodes: high is VREC, low is VSS."""
    return " ".join("vrec" if code >> bit & 1 else "0" for bit in range(4))


def deck(code, target, body, at_27c):
    temperature = ".temp 27\n" if at_27c else ""
    return f"""* rivclamp trim bench, code {code}
.include {os.environ["SIGNOFF_HEADER"]}
{temperature}.include {os.environ["SIGNOFF_NETLIST"]}
{top_level()}

* rectifier bench model, servo on the shunt current
{servo_source(target)}

xdut vrec vclamp 0 {trim_connections(code)} rivclamp

.control
{body}
.endc
.end
"""


def sweep_body(raw_file):
    return f"""save v(vrec) v(xdut.vref) i(v.xsource.vsense)
tran 0.1u 1.4m 0 0.2u
let vrec = v(vrec)
let ishunt = i(v.xsource.vsense)
let vref = v(xdut.vref)
set wr_vecnames
set wr_singlescale
wrdata {raw_file} vrec ishunt vref"""


def hold_body():
    return """save v(vrec) v(xdut.vref) i(v.xsource.vsense)
tran 0.1u 2.2m 0 0.2u
meas tran vrec_hold avg v(vrec) from=2.1m to=2.2m
meas tran ishunt_hold avg i(v.xsource.vsense) from=2.1m to=2.2m
meas tran vref_hold avg v(xdut.vref) from=2.1m to=2.2m
echo "point vrec = $&vrec_hold"
echo "point ishunt = $&ishunt_hold"
echo "point vref = $&vref_hold"
"""


def write_sweep(raw_file, sweep_file):
    """Keep the slow ramp of the run as the V_rec and shunt-current sweep."""
    columns = trim.read_sweep(raw_file)
    keep = columns["time"] >= SWEEP_FROM
    if keep.sum() < 10:
        raise BenchError(f"{raw_file}: fewer than 10 points after {SWEEP_FROM * 1e6:g} us")
    rows = zip(columns["vrec"][keep], columns["ishunt"][keep], columns["vref"][keep])
    text = "# V_rec and shunt current on the slow ramp of the trim bench\nvrec ishunt vref\n"
    text += "".join(f"{vrec:.9e} {ishunt:.9e} {vref:.9e}\n" for vrec, ishunt, vref in rows)
    Path(sweep_file).write_text(text)


def point_values(log):
    values = points(log)
    if set(values) != {"vrec", "ishunt", "vref"}:
        raise BenchError(f"the held point printed {sorted(values)}")
    return values


# ============================================================================
# Bench
# ============================================================================

def main():
    directory = Path(os.environ["SIGNOFF_DIR"])

    # measurement at the centre code and 27 C
    raw_file = directory / "centre_27c.raw.dat"
    sweep_file = directory / "centre_27c.dat"
    body = sweep_body(raw_file.name)
    simulate(directory, "centre_27c", deck(trim.CENTRE_CODE, SWEEP_TARGET, body, True))
    write_sweep(raw_file, sweep_file)
    vlim_centre, code = trim.code_from_sweep(sweep_file)

    # the picked code at this run's own corner and temperature, 100 uA held
    log = simulate(directory, "trimmed", deck(code, HOLD_TARGET, hold_body(), False))
    point = point_values(log)
    if abs(point["ishunt"] / trim.LIMIT_AMPS - 1) > 0.01:
        raise BenchError(f"shunt current {point['ishunt']:.4g} A misses 100 uA by more than 1 %")

    print(f"code = {code}")
    print(f"vref = {point['vref']:.6f}")
    print(f"ishunt = {point['ishunt']:.6g}")
    print(f"vlim_untrimmed = {vlim_centre:.6f}")
    print(f"vlim = {point['vrec']:.6f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trim.TrimError, subprocess.TimeoutExpired) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
