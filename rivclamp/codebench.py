# ----------------------------------------------------------------------------
# codebench.py  V_Lim of the transistors at the end codes
# ----------------------------------------------------------------------------
"""Command bench for the long records: V_Lim at codes 0 and 15.

Each code is held at 100 uA by the servo of the rectifier bench model, as in
the model bench's hold, so both benches measure V_Lim the same way.
"""

import os
import subprocess
import sys
from pathlib import Path

from rivclamp import modelbench
from rivclamp.ngspice import BenchError

CODES = (0, 15)


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    for code in CODES:
        name = f"code{code}"
        vlim = modelbench.hold_point(directory, name, modelbench.transistors(code))["vlim"]
        print(f"vlim_code{code} = {vlim:.6f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"code bench failed: {error}", file=sys.stderr)
        sys.exit(1)
