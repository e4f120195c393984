# ----------------------------------------------------------------------------
# records.py  long records on the fitted model, written as reST
# ----------------------------------------------------------------------------
"""Writes doc/records.rst from the runs of `make records`.

The model and code benches have run at each corner and at -20, 27 and 70 C,
with their run folders under RUNS. This script reads their printed
figures, evaluates the fitted model at all 16 codes, and sweeps the compiled
model behind a Thevenin source. A run folder or figure that is missing fails
the script, so a record is never written from part of the runs.

    python3 -m rivclamp.records RUNS WORK OUTPUT
"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from rivclamp import limiterfit, trim
from rivclamp.modelbench import OSDI
from rivclamp.ngspice import SPICEINIT

CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPERATURES = (-20, 27, 70)
CODES = range(16)
TRANSISTOR_CODES = (0, 8, 15)

VLIM_LIMITS = (1.93, 2.07)
AGREEMENT_VOLTS = 20e-3
EXCESS_LIMIT = 2e-3

SOURCE_VOLTS = (1.0, 2.0, 2.2, 2.6, 3.0, 4.0, 5.0)
SOURCE_OHMS = (300, 1e3, 3e3, 1e4, 3e4, 1e5, 3e5, 1e6)

FIGURE = re.compile(r"^(\w+) = ([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)$")
PARAMETERS = ("vlim", "step", "slope", "knee", "iq", "iq_exponent")


class RecordError(RuntimeError):
    """A run that cannot give its record."""


# ============================================================================
# Runs
# ============================================================================

def figures(path):
    """Every "name = number" line of a command bench's log."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such log")
    values = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run_figures(runs, bench, corner, temperature, names):
    """The figures of one run, or the reason it gave none.

    A run that printed none of the figures but ended in the bench's own
    failure line is a recorded miss; any other gap fails the records.
    """
    path = Path(runs) / "spec" / bench / f"{corner}_temp_{float(temperature):.1f}" / "command.log"
    values = figures(path)
    missing = [name for name in names if name not in values]
    if not missing:
        return values, None
    lines = path.read_text().strip().splitlines()
    if len(missing) == len(names) and lines and lines[-1].startswith(f"{bench} bench failed: "):
        return None, lines[-1]
    raise RecordError(f"{path}: no figure {', '.join(missing)}")


def fitted(values):
    """LimiterParameters from the model bench's printed figures (mV, nA as printed)."""
    return limiterfit.LimiterParameters(values["vlim"], values["step"] * 1e-3, values["slope"],
                                        values["knee"] * 1e-3, values["iq"] * 1e-9,
                                        values["iq_exponent"])


# ============================================================================
# Field sweep of the compiled model
# ============================================================================

def field_sweep(parameters, code, folder):
    """V_rec and shunt current against V_oc, for each R_s, at one code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    trims = " ".join("vrec" if code >> bit & 1 else "0" for bit in range(4))
    lines = []
    for index, ohms in enumerate(SOURCE_OHMS):
        lines += [f"alter rs = {ohms:g}", "dc voc 0 5 0.01",
                  f"wrdata sweep{index}.dat v(vrec) i(vsense)"]
    body = "\n".join(lines)
    (folder / "field.sp").write_text(f"""* limiter model behind a Thevenin source
.control
pre_osdi {OSDI}
.endc
{parameters.model_card()}
Voc    voc    0      dc 0
Rs     voc    vrec   1k
Vsense vrec   vclamp 0
nlim   vrec vclamp 0 {trims} limiter
.control
{body}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "field.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    (folder / "field.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise RecordError(f"{folder / 'field.sp'}: ngspice failed")

    sweeps = {}
    for index, ohms in enumerate(SOURCE_OHMS):
        table = np.loadtxt(folder / f"sweep{index}.dat")
        if table.ndim != 2 or table.shape[0] != 501:
            raise RecordError(f"{folder / f'sweep{index}.dat'}: not a sweep of 501 points")
        sweeps[ohms] = (table[:, 0], table[:, 1], table[:, 3])
    return sweeps


def field_cell(vsource, vrec, ishunt, volts):
    index = int(np.argmin(np.abs(vsource - volts)))
    if abs(vsource[index] - volts) > 1e-6:
        raise RecordError(f"no point at V_oc = {volts} V")
    value, current = vrec[index], ishunt[index]
    if current > EXCESS_LIMIT:
        return f"{value:.3f} (beyond 2 mA)", True
    if current > 1e-6 and not VLIM_LIMITS[0] <= value <= VLIM_LIMITS[1]:
        return f"{value:.3f} (fails)", False
    return f"{value:.3f}", True


# ============================================================================
# Document
# ============================================================================

def list_table(heading, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [heading] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {item}" for item in row[1:])
    return "\n".join(lines)


def commit(runs):
    """The commit that make records stamped beside its runs."""
    path = Path(runs).parent / "commit"
    if not path.is_file():
        raise RecordError(f"{path}: no commit stamp of the runs")
    return path.read_text().strip()


def write(runs_folder, work, output):
    work = Path(work)
    failures = []
    runs = {}
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            model, model_failure = run_figures(runs_folder, "model", corner, temperature,
                                               PARAMETERS + ("vlim_transistors", "vlim_model", "vlim_error"))
            codes, codes_failure = run_figures(runs_folder, "codes", corner, temperature,
                                               ("vlim_code0", "vlim_code15"))
            for failure in (model_failure, codes_failure):
                if failure:
                    failures.append(f"{corner}, {temperature} C: {failure}")
            runs[corner, temperature] = (fitted(model) if model else None, model, codes)

    parameter_rows, code_rows, agreement_rows, trimmed_rows = [], [], [], []
    for (corner, temperature), (parameters, model, codes) in runs.items():
        where = f"{corner}, {temperature} C"
        if parameters is None:
            parameter_rows.append([where] + ["run failed"] * 7)
            code_rows.append([where] + ["no fit"] * len(CODES))
            agreement_rows.append([where] + ["no fit"] * len(TRANSISTOR_CODES))
            continue
        parameter_rows.append([where, f"{parameters.vlim:.4f}", f"{parameters.step * 1e3:.2f}",
                               f"{parameters.slope:.3g}", f"{parameters.knee * 1e3:.3g}",
                               f"{parameters.iq * 1e9:.1f}", f"{parameters.iq_exponent:.2f}",
                               f"{model['vlim_error']:.2f}"])
        code_rows.append([where] + [f"{limiterfit.limit_voltage(parameters, code):.3f}" for code in CODES])

        transistors = {8: model["vlim_transistors"]}
        if codes:
            transistors.update({0: codes["vlim_code0"], 15: codes["vlim_code15"]})
        cells = [where]
        for code in TRANSISTOR_CODES:
            if code not in transistors:
                cells.append("run failed")
                continue
            difference = limiterfit.limit_voltage(parameters, code) - transistors[code]
            passed = abs(difference) <= AGREEMENT_VOLTS
            cells.append(f"{transistors[code]:.4f}, {difference * 1e3:+.1f}" + ("" if passed else " (fails)"))
            if not passed:
                failures.append(f"model against transistors at code {code}, {where}: "
                                f"{difference * 1e3:+.1f} mV")
        agreement_rows.append(cells)

    field_sections = []
    for corner in CORNERS:
        parameters = runs[corner, 27][0]
        if parameters is None:
            trimmed_rows.append([corner, "no fit at 27 C"] + [""] * len(TEMPERATURES))
            field_sections.append(f"At {corner}: no fit at 27 C, so no sweep.\n")
            continue
        code = trim.pick_code(limiterfit.limit_voltage(parameters, trim.CENTRE_CODE))
        cells = [corner, str(code)]
        for temperature in TEMPERATURES:
            fit_there = runs[corner, temperature][0]
            if fit_there is None:
                cells.append("no fit")
                continue
            value = limiterfit.limit_voltage(fit_there, code)
            passed = VLIM_LIMITS[0] <= value <= VLIM_LIMITS[1]
            cells.append(f"{value:.3f}" + ("" if passed else " (fails)"))
            if not passed:
                failures.append(f"trimmed V_Lim at {corner}, {temperature} C: {value:.3f} V")
        trimmed_rows.append(cells)

        sweeps = field_sweep(parameters, code, work / "field" / corner)
        rows = []
        for ohms, (vsource, vrec, ishunt) in sweeps.items():
            cells = [f"{ohms:g}"]
            for volts in SOURCE_VOLTS:
                text, passed = field_cell(vsource, vrec, ishunt, volts)
                cells.append(text)
                if not passed:
                    failures.append(f"V_rec at {corner}, {ohms:g} Ohm, {volts} V: {text}")
            rows.append(cells)
        heading = ["R_s (Ohm)"] + [f"V_oc {volts:g} V" for volts in SOURCE_VOLTS]
        field_sections.append(f"At {corner} (code {code}, 27 C):\n\n{list_table(heading, rows)}\n")

    failure_text = ("\n".join(f"- {failure}" for failure in failures) if failures
                    else "No record misses its criterion.")
    text = RECORDS.format(
        commit=commit(runs_folder),
        parameters=list_table(["Corner", "vlim (V)", "step (mV)", "slope (S)", "knee (mV)", "iq (nA)",
                               "iq_exponent", "vlim_error (mV)"], parameter_rows),
        codes=list_table(["Corner"] + [str(code) for code in CODES], code_rows),
        agreement=list_table(["Corner", "code 0 (V, mV)", "code 8 (V, mV)", "code 15 (V, mV)"],
                             agreement_rows),
        trimmed=list_table(["Corner", "code", "-20 C (V)", "27 C (V)", "70 C (V)"], trimmed_rows),
        field="\n".join(field_sections),
        failures=failure_text)
    Path(output).write_text(text)
    return failures


RECORDS = """.. Written by `make records` (rivclamp/records.py); do not edit by hand.

=======================
rivclamp long records
=======================

The records below are too long for CI. They were made by one `make records`
run of commit {commit}, which ran the model bench and the code bench at tt,
ss_cold and ff_hot, each at -20, 27 and 70 C, on the extracted core, and
then evaluated and swept the fitted Verilog-A model. Every figure named
"model" comes from the fitted model, and every figure named "transistors"
from the extracted core with the schematic amplifier and shunt.

1 Fitted parameters
===================

The model bench fitted these parameters at each corner and temperature, to
the transistor curves at codes 8 and 12 and the supply current at 1.5 and
1.9 V.

{parameters}

2 V_Lim against code
====================

The table gives the model's V_Lim at 100 uA for every code.

{codes}

The transistors were held at 100 uA at codes 0, 8 and 15. Codes 0 and 15 are
not among the fitted points. Each cell gives the transistors' V_Lim and the
model's difference from it, which the record holds to 20 mV.

{agreement}

3 Trimmed V_Lim
===============

The trim routine picks the code from the model's V_Lim at code 8 and 27 C.
The table gives the model's V_Lim at that code at each temperature, held to
the specification's 1.93 to 2.07 V.

{trimmed}

4 V_rec against field strength
==============================

The compiled model, at the trimmed code and with its 27 C parameters, was
fed from V_oc behind R_s with V_oc swept from 0 to 5 V. A cell is marked
"beyond 2 mA" where the shunt current passes the specified range, where the
model extrapolates its slope, and "fails" where the shunt conducts more than
1 uA and V_rec lies outside 1.93 to 2.07 V.

{field}
5 Misses
========

Every run that failed and every figure that misses its criterion is listed
here.

{failures}
"""


def main():
    if len(sys.argv) != 4:
        print("usage: python3 -m rivclamp.records RUNS WORK OUTPUT", file=sys.stderr)
        return 2
    try:
        failures = write(*sys.argv[1:])
    except (RecordError, limiterfit.FitError, trim.TrimError, OSError, ValueError) as error:
        print(f"records failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {sys.argv[3]}: {len(failures)} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
