# ----------------------------------------------------------------------------
# corecompare.py  core figures on schematic and extracted netlists
# ----------------------------------------------------------------------------
"""Command bench for the schematic against extracted comparison of the core.

Run with `signoff sim signoff/rivclamp_core.toml corecompare` for the
extracted core and with --schematic for the schematic. It prints the
reference diode voltage, V_ref and the sampler's ratio at DC and at 100 kHz
with V_rec at 2.0 V and code 8. The diode's node is found from the netlist,
because the extracted netlist is flat and names it differently.
"""

import os
import re
import sys
from pathlib import Path

from rivclamp.drawndiode import tied_diode
from rivclamp.ngspice import BenchError, points, simulate


def diode_node(netlist):
    """The instance path of the reference diode's node, from the core down."""
    hierarchical = re.search(r"^\.subckt\s+rivclamp_ref\b", netlist, re.IGNORECASE | re.MULTILINE)
    for line in netlist.splitlines():
        match = tied_diode(line)
        if match:
            return f"xcore.xref.{match.group(2)}" if hierarchical else f"xcore.{match.group(2)}"
    raise BenchError("no reference diode (pfet_01v8 with source, gate and drain tied) in the netlist")


def deck(node):
    return f"""* rivclamp core, schematic against extracted
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}

* V_rec at 2.0 V, with 10 mV at 100 kHz from 1.1 ms
Vrec   vmid   0      pwl(0 0 20u 2.0)
Vac    vrec   vmid   sin(0 10m 100k 1.1m)
Cload  vref   0      1p

* core at code 8
xcore vrec vref vbp ready vsamp 0 0 0 vrec 0 rivclamp_core

.control
save v(vrec) v(vref) v(vsamp) v({node})
tran 0.05u 1.2m 0 0.1u
meas tran vd_dc avg v({node}) from=1.0m to=1.1m
meas tran vref_dc avg v(vref) from=1.0m to=1.1m
meas tran vsamp_dc avg v(vsamp) from=1.0m to=1.1m
meas tran vsamp_pp pp v(vsamp) from=1.15m to=1.2m
meas tran vrec_pp pp v(vrec) from=1.15m to=1.2m
let ratio_dc = vsamp_dc/2.0
let ratio_ac = vsamp_pp/vrec_pp
echo "point vd = $&vd_dc"
echo "point vref = $&vref_dc"
echo "point ratio_dc = $&ratio_dc"
echo "point ratio_ac = $&ratio_ac"
.endc
.end
"""


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    try:
        node = diode_node(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        values = points(simulate(directory, "corecompare", deck(node)))
    except BenchError as error:
        print(f"core comparison failed: {error}", file=sys.stderr)
        return 1
    for name in ("vd", "vref", "ratio_dc", "ratio_ac"):
        if name not in values:
            print(f"core comparison printed no {name}", file=sys.stderr)
            return 1
        print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
