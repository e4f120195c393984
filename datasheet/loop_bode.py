# ----------------------------------------------------------------------------
# loop_bode.py  loop gain and phase against frequency, for the datasheet
# ----------------------------------------------------------------------------
"""Command bench for the loop plot of the datasheet.

Each point is taken by the loop bench's own steps, and the probe run also
writes the loop gain in dB and its phase in degrees against frequency to
bode_<current>.dat in the run folder.
"""

import os
import subprocess
import sys
from pathlib import Path

from rivclamp.loopbench import AC_BODY, TARGETS, loop_point, point_label, print_point
from rivclamp.ngspice import BenchError


def bode_body(bode_file):
    """The probe run of the loop bench, then its gain and phase written out."""
    return f"""{AC_BODY}
set wr_vecnames
set wr_singlescale
wrdata {bode_file} gain_db phase"""


def check_bode(path):
    """The written table has a header of frequency, gain_db and phase, and rows."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "gain_db", "phase"]:
        raise BenchError(f"{path}: header is not 'frequency gain_db phase'")
    if len(lines) < 10:
        raise BenchError(f"{path}: fewer than 9 frequencies")


# ============================================================================
# Bench
# ============================================================================

def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    for target in TARGETS:
        bode_file = directory / f"bode_{point_label(target)}.dat"
        values = loop_point(directory, target, bode_body(bode_file.name))
        check_bode(bode_file)
        print_point(values)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"loop_bode bench failed: {error}", file=sys.stderr)
        sys.exit(1)
