# ----------------------------------------------------------------------------
# ngspice.py  ngspice runs and their printed points
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECTIFIER = ROOT / "benches" / "rectifier.sp"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class BenchError(RuntimeError):
    """A simulation that failed or gave no usable result."""


# ============================================================================
# Runs
# ============================================================================

def simulate(directory, name, text, may_fail=()):
    """Run one deck in the run folder and return its log.

    An error line fails the run unless it names one of the measures in
    may_fail. ngspice drops an instance line that it cannot read with only a
    warning, so such a line fails the run too.
    """
    directory = Path(directory)
    deck_file = directory / f"{name}.sp"
    deck_file.write_text(text)
    (directory / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", deck_file.name], cwd=directory,
                            capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{deck_file}: ngspice exited {result.returncode}")
    for line in log.splitlines():
        if line.lower().startswith("error") and not any(measure in line for measure in may_fail):
            raise BenchError(f"{deck_file}: {line}")
        if "is not a valid" in line:
            raise BenchError(f"{deck_file}: {line}")
    return log


def servo_source(target):
    """Rectifier bench model with its servo on the shunt current; target is a pwl list."""
    return f""".include {RECTIFIER}
Voc     voc     0       pwl(0 0 20u {{vdd}})
Vtarget target  0       pwl({target})
Vone    one     0       dc 1
xsource voc vrec vclamp target one one rectifier"""


# ============================================================================
# Results
# ============================================================================

def points(log):
    """Figures echoed as "point NAME = VALUE".

    A line that starts with "point " but holds no number fails, so a
    measure that printed nothing is never read as a figure.
    """
    values = {}
    for line in log.splitlines():
        if not line.startswith("point "):
            continue
        name, separator, number = line[len("point "):].partition(" = ")
        try:
            value = float(number)
        except ValueError:
            value = None
        if not separator or not name.strip() or value is None:
            raise BenchError(f"unreadable point line {line!r}")
        values[name.strip()] = value
    return values


def node_voltages(path):
    """Node voltages at the last time point of a wrdata table of all vectors.

    The header names every vector; scale columns (time) and branch currents
    (names with #) are left out. Lines starting with # are comments.
    """
    lines = [line.split() for line in Path(path).read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        raise BenchError(f"{path}: no data rows")
    header, last = lines[0], lines[-1]
    if len(header) != len(last):
        raise BenchError(f"{path}: {len(last)} values in the last row, {len(header)} names")
    voltages = {}
    for name, value in zip(header, last):
        if name == "time" or "#" in name:
            continue
        voltages[name] = float(value)
    if not voltages:
        raise BenchError(f"{path}: no node voltages")
    return voltages
