# ----------------------------------------------------------------------------
# modelbench.py  limiter model fitted to the transistors, then compared
# ----------------------------------------------------------------------------
"""Command bench for the model row.

signoff runs this once for each corner. The macro is simulated in the
rectifier bench model: the servo holds 100 uA of shunt current, which gives
V_Lim, and then freezes the source conductance while the field is stepped, so
that every further point of the curve is fed by a fixed Thevenin source. The
supply current is taken from a stiff source at 1.5 and 1.9 V. The Verilog-A
model is fitted to these points and run in the same rectifier bench.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from rivclamp import limiterfit, trim
from rivclamp.ngspice import RECTIFIER, BenchError, points, simulate
from rivclamp.trimbench import top_level, trim_connections

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "rivclamp_limiter.osdi"

CODES = (trim.CENTRE_CODE, 12)

# servo on 100 uA until the same window as the trim bench's hold
HOLD_END = 2.2e-3
HOLD_WINDOW = 0.1e-3

# excess currents after the freeze, each reached by a ramp and then held. A
# fall of the excess by a third in 200 us dips V_rec by about 50 mV at ss,
# 70 C, and the loop recovers with a time constant near 300 us there (the
# slow release of the design failure notes), so the ramps are geometric, half
# a decade at most in each straight piece, and each level is held for 1.2 ms.
LEVELS = (
    # amps     ramp     dwell
    (30e-6,    200e-6,  1.2e-3),
    (10e-6,    200e-6,  1.2e-3),
    (3e-6,     200e-6,  1.2e-3),
    (1e-6,     200e-6,  1.2e-3),
    (100e-9,   200e-6,  1.2e-3),
    (300e-6,   1.4e-3,  1.2e-3),
    (1e-3,     200e-6,  1.2e-3),
    (2e-3,     200e-6,  1.2e-3),
)
# each point is the mean of the last tenth of its level, and is settled when
# it lies within SETTLED_VOLTS of the tenth before it. At RINGING_AMPS and
# below, the macro's own supply current takes up the change and the loop can
# move for milliseconds, so such a level may stay unsettled; it is then
# written out and counted, but not fitted.
SETTLED_VOLTS = 0.5e-3
RINGING_AMPS = 1e-6

SUPPLY_VOLTS = (1.5, 1.9)
SUPPLY_STEP = 2e-3
SUPPLY_END = 3e-3


# ============================================================================
# Decks
# ============================================================================

def level_times():
    """(start, end) of each level after the freeze; the ramp starts each."""
    times, start = [], HOLD_END
    for _, ramp, dwell in LEVELS:
        times.append((start, start + ramp + dwell))
        start += ramp + dwell
    return times


def field_steps(iq_hold):
    """FIELD against time: each level's excess current plus the supply current
    at the hold, over the same at the hold. None holds the field at 1."""
    pwl = [f"0 1 {HOLD_END:.6g} 1"]
    if iq_hold is None:
        return pwl[0]
    hold = trim.LIMIT_AMPS + iq_hold
    field = 1.0
    for (amps, ramp, _), (start, end) in zip(LEVELS, level_times()):
        target = (amps + iq_hold) / hold
        pieces = max(1, math.ceil(2 * abs(math.log10(target / field))))
        for piece in range(1, pieces + 1):
            value = field * (target / field) ** (piece / pieces)
            pwl.append(f"{start + ramp * piece / pieces:.6g} {value:.6g}")
        pwl.append(f"{end:.6g} {target:.6g}")
        field = target
    return " ".join(pwl)


def source_lines(iq_hold):
    return f""".include {RECTIFIER}
Voc     voc     0       pwl(0 0 20u {{vdd}})
Vtarget target  0       pwl(0 0 1u {trim.LIMIT_AMPS:g})
Venable enable  0       pwl(0 1 {HOLD_END:.6g} 1 {HOLD_END + 1e-6:.6g} 0)
Vfield  field   0       pwl({field_steps(iq_hold)})
xsource voc vrec vclamp target enable field rectifier"""


def transistors(code, supply="vrec"):
    return f""".include {os.environ["SIGNOFF_NETLIST"]}
{top_level()}
xdut {supply} vclamp 0 {trim_connections(code)} rivclamp"""


def model(code, parameters):
    return f""".control
pre_osdi {OSDI}
.endc
{parameters.model_card()}
ndut vrec vclamp 0 {trim_connections(code)} limiter"""


def hold_measures():
    """V_Lim and shunt current over the last window of the servo's hold."""
    window = f"from={HOLD_END - HOLD_WINDOW:.6g} to={HOLD_END:.6g}"
    return [f"meas tran vlim avg v(vrec) {window}",
            f"meas tran ilim avg i(v.xsource.vsense) {window}",
            'echo "point vlim = $&vlim"',
            'echo "point ilim = $&ilim"']


def hold_deck(title, dut):
    """The servo's hold at 100 uA alone: V_Lim, and the supply current there."""
    window = f"from={HOLD_END - HOLD_WINDOW:.6g} to={HOLD_END:.6g}"
    measures = "\n".join(hold_measures())
    return f"""* rivclamp model bench, {title}
.include {os.environ["SIGNOFF_HEADER"]}
{dut}

* rectifier bench model, servo on 100 uA
{source_lines(None)}

.control
save v(vrec) v(voc) v(xsource.gsource) i(v.xsource.vsense)
tran 0.1u {HOLD_END:.6g} 0 0.5u
{measures}
meas tran gsource avg v(xsource.gsource) {window}
meas tran voc avg v(voc) {window}
let isupply = gsource*(voc - vlim) - ilim
echo "point isupply = $&isupply"
.endc
.end
"""


def curve_deck(title, dut, iq_hold):
    end = level_times()[-1][1]
    measures = hold_measures()
    for index, ((_, _, dwell), (_, stop)) in enumerate(zip(LEVELS, level_times())):
        tenth = dwell / 10
        measures += [
            f"meas tran v{index} avg v(vrec) from={stop - tenth:.6g} to={stop:.6g}",
            f"meas tran w{index} avg v(vrec) from={stop - 2 * tenth:.6g} to={stop - tenth:.6g}",
            f"meas tran i{index} avg i(v.xsource.vsense) from={stop - tenth:.6g} to={stop:.6g}",
            f'echo "point v{index} = $&v{index}"',
            f'echo "point w{index} = $&w{index}"',
            f'echo "point i{index} = $&i{index}"',
        ]
    measures = "\n".join(measures)
    return f"""* rivclamp model bench, {title}
.include {os.environ["SIGNOFF_HEADER"]}
{dut}

* rectifier bench model: servo to 100 uA, then a fixed source
{source_lines(iq_hold)}

.control
save v(vrec) i(v.xsource.vsense)
tran 0.1u {end:.6g} 0 0.5u
{measures}
wrdata {title}.raw.dat v(vrec) i(v.xsource.vsense)
.endc
.end
"""


def supply_deck():
    low, high = SUPPLY_VOLTS
    return f"""* rivclamp model bench, supply current
.include {os.environ["SIGNOFF_HEADER"]}
{transistors(trim.CENTRE_CODE, supply="vsupply")}

* stiff V_rec, with the supply and shunt currents sensed apart
Vrec    vrec    0       pwl(0 0 20u {low} {SUPPLY_STEP:.6g} {low} {SUPPLY_STEP + 20e-6:.6g} {high})
Vsupply vrec    vsupply 0
Vclamp  vrec    vclamp  0

.control
save v(xdut.vref) i(vsupply) i(vclamp)
tran 1u {SUPPLY_END:.6g} 0 2u
meas tran ilow avg i(vsupply) from={SUPPLY_STEP - 0.2e-3:.6g} to={SUPPLY_STEP:.6g}
meas tran ihigh avg i(vsupply) from={SUPPLY_END - 0.1e-3:.6g} to={SUPPLY_END:.6g}
meas tran ishunt avg i(vclamp) from={SUPPLY_END - 0.1e-3:.6g} to={SUPPLY_END:.6g}
meas tran vref avg v(xdut.vref) from={SUPPLY_STEP - 0.2e-3:.6g} to={SUPPLY_STEP:.6g}
echo "point ilow = $&ilow"
echo "point ihigh = $&ihigh"
echo "point ishunt = $&ishunt"
echo "point vref = $&vref"
.endc
.end
"""


# ============================================================================
# Results
# ============================================================================

def check_hold(values, name):
    if abs(values["ilim"] / trim.LIMIT_AMPS - 1) > 0.01:
        raise BenchError(f"{name}: shunt current {values['ilim']:.4g} A at the hold misses 100 uA by more than 1 %")


def curve(log, name):
    """The hold point and every level as rows of V_rec, shunt current and
    whether the level settled."""
    values = points(log)
    expected = {"vlim", "ilim"} | {f"{kind}{index}" for index in range(len(LEVELS)) for kind in "vwi"}
    if set(values) != expected:
        raise BenchError(f"{name}: printed {sorted(set(values) ^ expected)} out of place")
    check_hold(values, name)

    rows = [(values["vlim"], values["ilim"], 1)]
    for index, (amps, _, _) in enumerate(LEVELS):
        drift = values[f"v{index}"] - values[f"w{index}"]
        settled = abs(drift) <= SETTLED_VOLTS
        if not settled and amps > RINGING_AMPS:
            raise BenchError(f"{name}: V_rec still moves {drift * 1e3:.2f} mV at the level of "
                             f"{amps * 1e6:g} uA")
        rows.append((values[f"v{index}"], values[f"i{index}"], int(settled)))
    return values["vlim"], np.array(rows)


def hold_point(directory, name, dut):
    """V_Lim and the supply current at the servo's hold of 100 uA."""
    values = points(simulate(directory, name, hold_deck(name, dut)))
    if set(values) != {"vlim", "ilim", "isupply"}:
        raise BenchError(f"{name}: printed {sorted(values)}")
    check_hold(values, name)
    if not 0 < values["isupply"] < 0.5 * trim.LIMIT_AMPS:
        raise BenchError(f"{name}: supply current {values['isupply']:.4g} A at the hold")
    return values


def write_curve(path, rows, about):
    text = f"# {about}\nvrec ishunt settled\n"
    text += "".join(f"{vrec:.9e} {ishunt:.9e} {int(settled):d}\n" for vrec, ishunt, settled in rows)
    Path(path).write_text(text)


# ============================================================================
# Bench
# ============================================================================

def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; make all compiles it")

    # supply current below the limit
    supply = points(simulate(directory, "supply", supply_deck()))
    if set(supply) != {"ilow", "ihigh", "ishunt", "vref"}:
        raise BenchError(f"the supply run printed {sorted(supply)}")
    low, high = SUPPLY_VOLTS

    # transistor curves; every curve run steps the field by the same table
    iq_hold = hold_point(directory, "hold", transistors(trim.CENTRE_CODE))["isupply"]
    curves, vlim_transistors, unsettled = {}, {}, 0
    for code in CODES:
        name = f"transistors_code{code}"
        log = simulate(directory, name, curve_deck(name, transistors(code), iq_hold))
        vlim, rows = curve(log, name)
        write_curve(directory / f"{name}.dat", rows, f"shunt current of the transistors at code {code}")
        unsettled += int((rows[:, 2] == 0).sum())
        curves[code] = limiterfit.curve_points(directory / f"{name}.dat")
        vlim_transistors[code] = vlim

    parameters, rms = limiterfit.fit(curves, {low: supply["ilow"], high: supply["ihigh"]})

    # the model in the same bench
    vlim_model = None
    for code in CODES:
        name = f"model_code{code}"
        log = simulate(directory, name, curve_deck(name, model(code, parameters), iq_hold))
        vlim, rows = curve(log, name)
        write_curve(directory / f"{name}.dat", rows, f"shunt current of the fitted model at code {code}")
        if code == trim.CENTRE_CODE:
            vlim_model = vlim

    print(f"vref = {supply['vref']:.6f}")
    print(f"vlim_transistors = {vlim_transistors[trim.CENTRE_CODE]:.6f}")
    print(f"vlim_code{CODES[1]} = {vlim_transistors[CODES[1]]:.6f}")
    print(f"vlim_model = {vlim_model:.6f}")
    print(f"vlim = {parameters.vlim:.6f}")
    print(f"step = {parameters.step * 1e3:.4f}")
    print(f"slope = {parameters.slope:.6g}")
    print(f"knee = {parameters.knee * 1e3:.6g}")
    print(f"iq = {parameters.iq * 1e9:.3f}")
    print(f"iq_exponent = {parameters.iq_exponent:.4f}")
    print(f"fit_rms = {rms * 1e3:.4f}")
    print(f"unsettled_points = {unsettled}")
    print(f"vlim_error = {abs(vlim_model - vlim_transistors[trim.CENTRE_CODE]) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, limiterfit.FitError, subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
