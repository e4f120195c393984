# ----------------------------------------------------------------------------
# loopbench.py  loop gain at the shunt gate, Tian probe
# ----------------------------------------------------------------------------
"""Command bench for the stability rows.

The macro has more than one DC state, so an operating point from scratch can
land in the held or the collapsed one. Each point is therefore reached by a
transient from power-up with a servo on the source conductance, and the final
node voltages seed the operating point of the AC runs as nodesets. The
operating point must agree with the transient before any figure is printed.
"""

import os
import subprocess
import sys
from pathlib import Path

from rivclamp.ngspice import BenchError, node_voltages, points, servo_source, simulate

TARGETS = (10e-6, 100e-6, 2e-3)
# at ss, -20 C, V_ref still moves by 0.1 % between 1.0 and 1.5 ms after power-up
SETTLE = 1.6e-3
VOLTAGE_TOLERANCE = 2e-3


def nodeset_lines(voltages):
    return "\n".join(f".nodeset v({name})={value:.9g}" for name, value in sorted(voltages.items()))


def deck(source, body, nodesets=""):
    return f"""* rivclamp loop bench
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}

* rectifier bench model
{source}

* macro at code 8, built from its blocks with the probe between amplifier and
* shunt so that the supply path through the second stage stays in the loop
xcore  vrec vref vbp ready vsamp 0 0 0 vrec 0   rivclamp_core
xamp   vrec vref vsamp vbp ready drive 0        rivclamp_amp
Vprobe probe drive 0 ac 0
Iprobe 0 probe 0 ac 0
xshunt vclamp probe 0                           rivclamp_shunt

{nodesets}

.control
{body}
.endc
.end
"""


def settle_body(state_file):
    start = SETTLE - 20e-6
    return f"""save all
tran 0.1u {SETTLE:g} {start:g} 0.2u
meas tran gsettled avg v(xsource.gsource) from={start:g} to={SETTLE:g}
echo "point g = $&gsettled"
set wr_vecnames
set wr_singlescale
wrdata {state_file} all"""


AC_BODY = """save v(vrec) v(vref) v(probe) i(vsense) i(vprobe)
op
echo "point vrec = $&v(vrec)"
echo "point vref = $&v(vref)"
echo "point ishunt = $&i(vsense)"

alter Vprobe acmag = 1
alter Iprobe acmag = 0
ac dec 40 10 100meg
set voltage_run = "$curplot"
alter Vprobe acmag = 0
alter Iprobe acmag = 1
ac dec 40 10 100meg
set current_run = "$curplot"

let iv = {$voltage_run}.i(vprobe)
let ii = {$current_run}.i(vprobe)
let vv = {$voltage_run}.v(probe)
let vi = {$current_run}.v(probe)
let gain = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
let phase_180 = phase + 180
meas ac crossover when gain_db=0 fall=1
meas ac phase_cross find phase when gain_db=0 fall=1
meas ac gain_top find gain_db at=100meg
let pm = 180 + phase_cross
let gain_margin = -gain_top
let f180 = 0
let gain_180 = 0
meas ac f180 when phase_180=0 fall=1
meas ac gain_180 find gain_db when phase_180=0 fall=1
if f180 gt crossover
  let gain_margin = -gain_180
end
echo "point crossover = $&crossover"
echo "point pm = $&pm"
echo "point gain_margin = $&gain_margin"
"""


# ============================================================================
# Bench
# ============================================================================

def point_label(target):
    """File label of a shunt current: 10ua, 100ua, 2000ua."""
    return f"{target * 1e6:g}ua"


def loop_point(directory, target, body=AC_BODY):
    """Settle at the target shunt current, then run the probe body there."""
    label = point_label(target)

    # settled state from power-up, servo on the target current
    state_file = directory / f"state_{label}.dat"
    log = simulate(directory, f"settle_{label}", deck(servo_source(f"0 0 1u {target:g}"), settle_body(state_file.name)))
    conductance = points(log).get("g")
    if not conductance or conductance <= 0:
        raise BenchError(f"no source conductance settled for {label}")
    state = node_voltages(state_file)

    # operating point seeded from that state, then the two probe runs
    source = (f"Voc     voc     0       {{vdd}}\nRs      voc     vrec    {1 / conductance:.9g}\n"
              "Cst     vrec    0       1n\nVsense  vrec    vclamp  0")
    # the measures of the -180 degree crossing may find none
    log = simulate(directory, f"loop_{label}", deck(source, body, nodeset_lines(state)),
                   may_fail=("f180", "gain_180"))
    values = points(log)
    missing = {"vrec", "vref", "ishunt", "crossover", "pm", "gain_margin"} - set(values)
    if missing:
        raise BenchError(f"{label}: the probe run printed no {', '.join(sorted(missing))}")
    for node in ("vrec", "vref"):
        if abs(values[node] - state[node]) > VOLTAGE_TOLERANCE:
            raise BenchError(f"{label}: the operating point has {node} = {values[node]:.4f} V, "
                             f"the settled transient {state[node]:.4f} V")
    if abs(values["ishunt"] / target - 1) > 0.01:
        raise BenchError(f"{label}: shunt current {values['ishunt']:.4g} A misses the target by more than 1 %")
    return values


def print_point(values):
    print(f"vref = {values['vref']:.6f}")
    print(f"ishunt = {values['ishunt']:.6g}")
    print(f"crossover = {values['crossover']:.6g}")
    print(f"pm = {values['pm']:.4f}")
    print(f"gain_margin = {values['gain_margin']:.4f}")


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    for target in TARGETS:
        print_point(loop_point(directory, target))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
