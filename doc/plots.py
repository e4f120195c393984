#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet plots from the datasheet benches' run folders
# ----------------------------------------------------------------------------
"""Makes the datasheet's plots from the outputs of one `make datasheet` run.

That run leaves three output folders under build/datasheet: typical (benches
at tt alone), corners (benches at tt, ss_cold and ff_hot) and trim (the trim
bench at the three corners and at -20, 27 and 70 C). Nothing else is read.
A missing or unreadable run folder, data file or figure stops the script with
exit code 1 before any PNG is written.

    python3 doc/plots.py build/datasheet
"""

import argparse
import io
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402  (the backend is chosen first)
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402  (installed with matplotlib)

DOC = Path(__file__).resolve().parent
CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_NAMES = {"tt": "tt, 27 C", "ss_cold": "ss, -20 C", "ff_hot": "ff, 70 C"}
# the corners' processes, for the plots that sweep temperature themselves
PROCESS_NAMES = {"tt": "tt", "ss_cold": "ss, R and C high", "ff_hot": "ff, R and C low"}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
# temperatures of benches/drift.sp and of the trim runs
DRIFT_TEMPS = (-20, -5, 10, 25, 40, 55, 70)
TRIM_TEMPS = (-20, 27, 70)
# shunt currents of rivclamp.loopbench, by the file label of datasheet/loop_bode.py
LOOP_CURRENTS = (("10ua", "10 uA"), ("100ua", "100 uA"), ("2000ua", "2 mA"))
# about 640 x 420 px, in a palette of 128 colours to stay small
SIZE = (6.4, 4.2)
DPI = 100
COLOURS_IN_PNG = 128
LARGEST_PNG = 60_000


class PlotError(RuntimeError):
    """A run folder, data file or figure that is missing or unreadable."""


# ============================================================================
# Run folders
# ============================================================================

def run_folder(runs, group, bench, name):
    """runs/<group>/spec/<bench>/<name>/, name being the corner or <corner>_temp_<T>."""
    folder = Path(runs) / group / "spec" / bench / name
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder; run make datasheet")
    return folder


def temperature_folders(runs, bench, corner, temperatures):
    """{temperature: run folder} of the trim group, named <corner>_temp_<T>."""
    parent = Path(runs) / "trim" / "spec" / bench
    if not parent.is_dir():
        raise PlotError(f"{parent}: no such folder; run make datasheet")
    found = {}
    for folder in parent.iterdir():
        match = re.fullmatch(rf"{re.escape(corner)}_temp_(-?\d+(?:\.\d*)?)", folder.name)
        if match and folder.is_dir():
            found[float(match[1])] = folder
    if missing := [temperature for temperature in temperatures if float(temperature) not in found]:
        raise PlotError(f"{parent}: no run folder at {', '.join(f'{value:g} C' for value in missing)}")
    return {temperature: found[float(temperature)] for temperature in temperatures}


# ============================================================================
# Files
# ============================================================================

def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot be read ({error.strerror or error})") from None


def read_table(path, names):
    """Columns of a whitespace table whose first line that is not a comment names them.

    Every named column must be there, and every value finite.
    """
    path = Path(path)
    lines = [(number, line.split()) for number, line in enumerate(read_text(path).splitlines(), start=1)
             if line.strip() and not line.lstrip().startswith("#")]
    if len(lines) < 3:
        raise PlotError(f"{path}: fewer than two data rows")
    header = lines[0][1]
    if missing := [name for name in names if name not in header]:
        raise PlotError(f"{path}: header {' '.join(header)!r} has no column {', '.join(missing)}")
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(header):
            raise PlotError(f"{path}:{number}: {len(words)} values, where the header names {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise PlotError(f"{path}:{number}: something other than numbers") from None
    table = np.array(rows)
    columns = {name: table[:, header.index(name)] for name in names}
    for name, values in columns.items():
        if not np.isfinite(values).all():
            raise PlotError(f"{path}: column {name} holds a value that is not finite")
    return columns


def read_figures(path, names):
    """Figures printed as 'name = number' in a log, each printed exactly once."""
    path = Path(path)
    found = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"\s*(\S+)\s+=\s+(\S+)\s*", line)
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise PlotError(f"{path}: {match[1]} is printed as {match[2]!r}, not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}: {match[1]} is {match[2]}")
            found.setdefault(match[1], []).append(value)
    if missing := [name for name in names if name not in found]:
        raise PlotError(f"{path}: no figure {', '.join(missing)}")
    if twice := [name for name in names if len(found[name]) > 1]:
        raise PlotError(f"{path}: {', '.join(twice)} printed more than once")
    return {name: found[name][0] for name in names}


def count_figure(path, name):
    """How often a log prints 'name = number'."""
    return sum(bool(re.fullmatch(rf"\s*{re.escape(name)}\s+=\s+\S+\s*", line))
               for line in read_text(path).splitlines())


# ============================================================================
# Data of each plot
# ============================================================================

def read_powerup(build):
    folder = run_folder(build, "typical", "powerup_wave", "tt")
    # the deck's last figure; it is echoed only once the waveform was written
    read_figures(folder / "run.log", ["settle"])
    return read_table(folder / "powerup_wave.dat", ["time", "vrec", "vref", "ready", "ishunt"])


def read_loop(build):
    folder = run_folder(build, "typical", "loop_bode", "tt")
    # the bench prints pm after each current's checks; three mean that it finished
    printed = count_figure(folder / "command.log", "pm")
    if printed != len(LOOP_CURRENTS):
        raise PlotError(f"{folder / 'command.log'}: pm printed {printed} times, not {len(LOOP_CURRENTS)}: "
                        "the bench did not finish")
    return {name: read_table(folder / f"bode_{label}.dat", ["frequency", "gain_db", "phase"])
            for label, name in LOOP_CURRENTS}


def read_supply(build):
    data = {}
    for corner in CORNERS:
        folder = run_folder(build, "corners", "supply_sweep", corner)
        figures = read_figures(folder / "command.log", ["code", "unsettled"])
        table = read_table(folder / "supply_sweep.dat", ["vrec", "isupply", "settled"])
        if (table["isupply"] <= 0).any():
            raise PlotError(f"{folder / 'supply_sweep.dat'}: a supply current is not positive")
        data[corner] = table | {"code": int(figures["code"])}
    return data


def read_vref(build):
    data = {}
    for corner in CORNERS:
        folder = run_folder(build, "corners", "drift", corner)
        figures = read_figures(folder / "run.log", [f"vref_at_{temperature}" for temperature in DRIFT_TEMPS])
        data[corner] = np.array([figures[f"vref_at_{temperature}"] for temperature in DRIFT_TEMPS])
        if (data[corner] <= 0).any():
            raise PlotError(f"{folder / 'run.log'}: a V_ref is not positive")
    return data


def read_vlim(build):
    data = {}
    for corner in CORNERS:
        vlim, codes = [], set()
        for temperature, folder in temperature_folders(build, "trim", corner, TRIM_TEMPS).items():
            figures = read_figures(folder / "command.log", ["code", "vlim"])
            if figures["vlim"] <= 0:
                raise PlotError(f"{folder / 'command.log'}: vlim is {figures['vlim']}")
            vlim.append(figures["vlim"])
            codes.add(int(figures["code"]))
        if len(codes) != 1:
            raise PlotError(f"trim at {corner}: the runs picked the codes {sorted(codes)}, not one")
        data[corner] = (np.array(vlim), codes.pop())
    return data


def read_shunt(build):
    data = {}
    for corner in CORNERS:
        folder = run_folder(build, "corners", "model", corner)
        read_figures(folder / "command.log", ["vlim_error"])
        data[corner] = {source: read_table(folder / f"{source}_code8.dat", ["vrec", "ishunt", "settled"])
                        for source in ("transistors", "model")}
    return data


def read_codes(build):
    model = run_folder(build, "corners", "model", "tt")
    fitted = read_figures(model / "command.log", ["vlim", "step", "vlim_transistors", "vlim_code12"])
    ends = read_figures(run_folder(build, "typical", "codes", "tt") / "command.log", ["vlim_code0", "vlim_code15"])
    transistors = {0: ends["vlim_code0"], 8: fitted["vlim_transistors"], 12: fitted["vlim_code12"],
                   15: ends["vlim_code15"]}
    return fitted["vlim"], fitted["step"] * 1e-3, transistors


# ============================================================================
# Drawing
# ============================================================================

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, list(axes[:, 0])


def render(figure):
    """The figure as a palette PNG, in bytes."""
    figure.tight_layout()
    drawn = io.BytesIO()
    figure.savefig(drawn, format="png", dpi=DPI)
    plt.close(figure)
    picture = Image.open(drawn).convert("RGB").quantize(COLOURS_IN_PNG, dither=Image.Dither.NONE)
    packed = io.BytesIO()
    picture.save(packed, format="png", optimize=True)
    return packed.getvalue()


def top_legend(axis):
    """Legend in one row above the curves, in room made at the top of the axis."""
    low, high = axis.get_ylim()
    axis.set_ylim(low, high + 0.2 * (high - low))
    axis.legend(loc="upper center", ncol=3, fontsize="small")


def draw_powerup(data):
    figure, (voltages, current) = new_figure(2)
    time = data["time"] * 1e6
    voltages.plot(time, data["vrec"], label="V_rec", color="tab:blue")
    voltages.plot(time, data["vref"], label="V_ref", color="tab:orange")
    voltages.plot(time, data["ready"], label="READY", color="tab:green", linestyle="--")
    voltages.set_ylabel("V")
    voltages.legend(loc="center right", fontsize="small")
    voltages.set_title("Power-up, 0 to 2.2 V source in 20 us through 1 kOhm, tt, 27 C", fontsize="medium")
    current.plot(time, data["ishunt"] * 1e6, color="tab:red", label="shunt current")
    current.set_ylabel("shunt current (uA)")
    current.set_xlabel("time (us)")
    current.set_xlim(0, time[-1])
    for axis in (voltages, current):
        axis.grid(True, alpha=0.3)
    return render(figure)


def draw_loop(data):
    figure, (gain, phase) = new_figure(2)
    for (name, table), colour in zip(data.items(), ("tab:blue", "tab:orange", "tab:red")):
        gain.semilogx(table["frequency"], table["gain_db"], color=colour, label=f"{name} shunt current")
        phase.semilogx(table["frequency"], table["phase"], color=colour)
    gain.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    lowest = min(min(table["phase"]) for table in data.values())
    highest = max(max(table["phase"]) for table in data.values())
    phase.set_ylim(45 * math.floor(min(lowest, -180) / 45) - 10, 45 * math.ceil(highest / 45) + 10)
    phase.set_yticks(np.arange(45 * math.floor(min(lowest, -180) / 45), 45 * math.ceil(highest / 45) + 1, 45))
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize="small")
    gain.set_title("Loop gain at the shunt gate, tt, 27 C", fontsize="medium")
    for axis in (gain, phase):
        axis.grid(True, alpha=0.3)
    return render(figure)


def draw_supply(data):
    figure, (axis,) = new_figure()
    unsettled = False
    for corner, table in data.items():
        colour = COLOURS[corner]
        axis.semilogy(table["vrec"], table["isupply"] * 1e9, color=colour, marker="o", markersize=3,
                      label=f"{CORNER_NAMES[corner]}, code {table['code']}")
        open_points = table["settled"] == 0
        if open_points.any():
            unsettled = True
            axis.plot(table["vrec"][open_points], table["isupply"][open_points] * 1e9, linestyle="none",
                      marker="o", markersize=7, markerfacecolor="white", markeredgecolor=colour)
    if unsettled:
        axis.plot([], [], linestyle="none", marker="o", markersize=7, markerfacecolor="white",
                  markeredgecolor="black", label="still moving at the end of its 1 ms stair")
    axis.set_xlabel("V_rec (V)")
    axis.set_ylabel("supply current (nA)")
    axis.set_title("Supply current into VREC and VCLAMP below the limit, trimmed", fontsize="medium")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize="small")
    return render(figure)


def draw_against_temperature(temperatures, series, label, title):
    """One curve per corner: {corner: (values, legend)}."""
    figure, (axis,) = new_figure()
    for corner, (values, legend) in series.items():
        axis.plot(temperatures, values, color=COLOURS[corner], marker="o", markersize=4, label=legend)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel(label)
    axis.set_title(title, fontsize="medium")
    axis.grid(True, alpha=0.3)
    top_legend(axis)
    return render(figure)


def draw_vref(data):
    series = {corner: (vref * 1e3, PROCESS_NAMES[corner]) for corner, vref in data.items()}
    return draw_against_temperature(DRIFT_TEMPS, series, "V_ref (mV)",
                                    "V_ref against temperature, 100 uA of shunt current, code 8")


def draw_vlim(data):
    series = {corner: (vlim, f"{PROCESS_NAMES[corner]}, code {code}") for corner, (vlim, code) in data.items()}
    return draw_against_temperature(TRIM_TEMPS, series, "V_Lim (V)", "Trimmed V_Lim at 100 uA, code picked at 27 C")


def draw_shunt(data):
    figure, (axis,) = new_figure()
    for corner, tables in data.items():
        colour = COLOURS[corner]
        transistors, model = tables["transistors"], tables["model"]
        axis.semilogy(model["vrec"], model["ishunt"] * 1e6, color=colour, linestyle="none", marker="x",
                      markersize=6, label=f"{CORNER_NAMES[corner]}, model")
        axis.semilogy(transistors["vrec"], transistors["ishunt"] * 1e6, color=colour, linestyle="none",
                      marker="o", markersize=4, markerfacecolor="none",
                      label=f"{CORNER_NAMES[corner]}, transistors")
    axis.set_xlabel("V_rec (V)")
    axis.set_ylabel("shunt current (uA)")
    axis.set_title("Shunt current at code 8, settled points of the model bench", fontsize="medium")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize="x-small", ncol=2)
    return render(figure)


def draw_codes(data):
    vlim, step, transistors = data
    codes = np.arange(16)
    figure, (axis,) = new_figure()
    axis.plot(codes, vlim + step * (codes - 8), color="tab:blue", marker=".", label="model, fitted at codes 8 and 12")
    axis.plot(list(transistors), list(transistors.values()), color="black", linestyle="none", marker="o",
              markerfacecolor="none", markersize=7, label="transistors")
    axis.set_xlabel("trim code")
    axis.set_ylabel("V_Lim (V)")
    axis.set_title("V_Lim at 100 uA against code, tt, 27 C", fontsize="medium")
    axis.set_xticks(codes)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize="small")
    return render(figure)


PLOTS = (
    ("powerup.png", read_powerup, draw_powerup),
    ("loop.png", read_loop, draw_loop),
    ("supply_current.png", read_supply, draw_supply),
    ("vref_temperature.png", read_vref, draw_vref),
    ("vlim_temperature.png", read_vlim, draw_vlim),
    ("shunt_current.png", read_shunt, draw_shunt),
    ("vlim_code.png", read_codes, draw_codes),
)


# ============================================================================
# Main
# ============================================================================

def main(build, out=DOC):
    """Read every plot's data from the build folder, draw them all, then write the PNGs to out.

    A PNG of LARGEST_PNG bytes or more is an error, and then none is written.
    """
    build, out = Path(build), Path(out)
    if not build.is_dir():
        raise PlotError(f"{build}: no such folder")
    if not out.is_dir():
        raise PlotError(f"{out}: no such folder for the PNGs")
    data = [(name, read(build), draw) for name, read, draw in PLOTS]
    pictures = [(out / name, draw(values)) for name, values, draw in data]
    if large := [f"{path.name} ({len(picture)} bytes)" for path, picture in pictures if len(picture) >= LARGEST_PNG]:
        raise PlotError(f"{', '.join(large)}: not under the datasheet's {LARGEST_PNG} bytes")
    for path, picture in pictures:
        path.write_bytes(picture)
    return [path for path, _ in pictures]


def cli(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the run folders of one `make datasheet` run.")
    parser.add_argument("build", help="the output folder of make datasheet, build/datasheet")
    parser.add_argument("--out", default=str(DOC), help="folder for the PNGs (default: doc/)")
    args = parser.parse_args(argv)
    try:
        for path in main(args.build, args.out):
            print(path)
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(cli())
