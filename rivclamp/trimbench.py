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

ROOT = Path(__file__).resolve().parent.parent
TOP_CELL = ROOT / "cells" / "rivclamp.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
SWEEP_POINTS = 240


class BenchError(RuntimeError):
    """A simulation that failed or gave no usable result."""


def top_level():
    """The top-level subcircuit without its includes; the blocks come from signoff."""
    lines = TOP_CELL.read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def trim_connections(code):
    """TRIM0 to TRIM3 nodes: high is VREC, low is VSS."""
    return " ".join("vrec" if code >> bit & 1 else "0" for bit in range(4))


def deck(code, body, at_27c):
    temperature = ".temp 27\n" if at_27c else ""
    return f"""* rivclamp trim bench, code {code}
.include {os.environ["SIGNOFF_HEADER"]}
{temperature}.include {os.environ["SIGNOFF_NETLIST"]}
{top_level()}

* rectifier bench model
Voc    voc  0      {{vdd}}
Rs     voc  vrec   10k
Cst    vrec 0      1n
Vsense vrec vclamp 0

xdut vrec vclamp 0 {trim_connections(code)} rivclamp

.control
{body}
.endc
.end
"""


def sweep_body(sweep_file):
    """R_s swept so that the shunt current spans 50 uA to 150 uA."""
    return f"""save v(vrec) v(voc) v(xdut.vref) i(vsense)
op
set vsource = "$&v(voc)"
let rhi = ($vsource - 1.6)/50u
let rlo = ($vsource - 2.5)/150u
if rlo < 1
  let rlo = 1
end
let rstep = (rlo - rhi)/{SWEEP_POINTS}
dc Rs $&rhi $&rlo $&rstep
let rsource = v(res-sweep)
let vrec = v(vrec)
let ishunt = i(vsense)
let vref = v(xdut.vref)
set wr_vecnames
set wr_singlescale
wrdata {sweep_file} rsource vrec ishunt vref"""


def point_body(rsource):
    return f"""save v(vrec) v(xdut.vref) i(vsense)
alter Rs = {rsource!r}
op
echo "point vrec = $&v(vrec)"
echo "point ishunt = $&i(vsense)"
echo "point vref = $&v(xdut.vref)"
"""


def simulate(directory, name, text):
    """Run one deck in the run folder and return its log."""
    deck_file = directory / f"{name}.sp"
    log_file = directory / f"{name}.log"
    deck_file.write_text(text)
    (directory / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", deck_file.name], cwd=directory,
                            capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    log_file.write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{deck_file}: ngspice exited {result.returncode}")
    for line in log.splitlines():
        if line.lower().startswith("error"):
            raise BenchError(f"{deck_file}: {line}")
    return log


def point_values(log):
    values = {}
    for line in log.splitlines():
        if line.startswith("point "):
            name, _, number = line[len("point "):].partition(" = ")
            values[name.strip()] = float(number)
    if set(values) != {"vrec", "ishunt", "vref"}:
        raise BenchError(f"the operating point printed {sorted(values)}")
    return values


# ============================================================================
# Bench
# ============================================================================

def main():
    directory = Path(os.environ["SIGNOFF_DIR"])

    # measurement at the centre code and 27 C
    centre_sweep = directory / "centre_27c.dat"
    simulate(directory, "centre_27c", deck(trim.CENTRE_CODE, sweep_body(centre_sweep.name), True))
    vlim_centre, code = trim.code_from_sweep(centre_sweep)

    # the picked code at this run's own corner and temperature
    trimmed_sweep = directory / "trimmed.dat"
    simulate(directory, "trimmed", deck(code, sweep_body(trimmed_sweep.name), False))
    sweep = trim.read_sweep(trimmed_sweep)
    rsource = trim.value_at_current(sweep["vrec"], sweep["ishunt"], sweep["rsource"])

    # R_s solved for 100 uA, confirmed to 1 %
    point = point_values(simulate(directory, "trimmed_point", deck(code, point_body(rsource), False)))
    if abs(point["ishunt"] / trim.LIMIT_AMPS - 1) > 0.01:
        raise BenchError(f"shunt current {point['ishunt']:.4g} A at the solved R_s "
                         f"misses 100 uA by more than 1 %")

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
