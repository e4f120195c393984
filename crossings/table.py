# ----------------------------------------------------------------------------
# table.py  crossing figures from the logs of make crossings
# ----------------------------------------------------------------------------
"""Prints the crossing tables of doc/crossings.rst from build/crossings/*.log.

A log that is missing, or whose bench printed no figure line, is shown as
such in its cell and makes the script exit 1, so a table is never read as
complete when a run did not finish.
"""

import re
import sys
import tomllib
from pathlib import Path

NUMBER = r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?"

# the crossing corners, in the order of the configuration that make crossings runs
CONFIG = Path(__file__).resolve().parent / "crossings.toml"
CORNERS = [corner["name"] for corner in tomllib.loads(CONFIG.read_text())["corner"]]

# corners that one bench alone runs at; every other bench runs at the rest
ONLY = {"slowstart": ["tt_hot"]}

# bench: (figure, heading, unit, digits, pick)
COLUMNS = {
    "powerup": [("settle", "vref_settle", "us", 1, max),
                ("ready_time", "READY", "us", 1, max),
                ("ready_vref_error", "V_ref error at READY", "%", 2, max),
                ("ishunt_max", "shunt below 1.7 V", "uA", 2, max)],
    "clamp":   [("vlim", "V_Lim at 100 uA", "V", 4, None),
                ("vrec_2ma", "V_rec at 2 mA", "V", 4, None)],
    "loop":    [("pm", "phase margin", "deg", 1, min),
                ("gain_margin", "gain margin", "dB", 1, min)],
    "surge":   [("vrec_peak", "peak", "V", 3, max),
                ("vrec_end", "V_rec at 300 us", "V", 3, None),
                ("ready_time", "READY", "us", 1, None),
                ("ready_vref_error", "V_ref error at READY", "%", 2, max)],
    "slowstart": [("ishunt_max", "shunt below 1.7 V", "uA", 4, None),
                  ("vrec_ready", "V_rec at READY", "V", 3, None),
                  ("vrec_end", "V_rec at the end", "V", 4, None)],
}


def corners(bench):
    """The crossings that a bench runs at, in the configuration's order."""
    if bench in ONLY:
        return ONLY[bench]
    taken = {corner for names in ONLY.values() for corner in names}
    return [corner for corner in CORNERS if corner not in taken]


def figures(log, bench, corner):
    """Figures of the bench's summary line, each a list of one or two values."""
    for line in log.splitlines():
        if line.startswith(f"{bench} {corner}:"):
            values = {}
            for name, low, high in re.findall(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?", line):
                values[name] = [float(low)] + ([float(high)] if high else [])
            return values or None
    return None


def failure(log):
    match = re.search(r"exited with \d+: (.*?);", log)
    return match.group(1) if match else "no figures printed"


def cell(values, figure, digits, pick):
    if figure not in values:
        return "not printed"
    numbers = values[figure]
    if pick or len(numbers) == 1:
        return f"{(pick or max)(numbers):.{digits}f}"
    return f"{numbers[0]:.{digits}f} to {numbers[1]:.{digits}f}"


def table(folder, bench):
    columns = COLUMNS[bench]
    complete = True
    rows = []
    for corner in corners(bench):
        path = folder / f"{bench}.{corner}.log"
        if not path.exists():
            rows.append([corner] + ["not run"] * len(columns))
            complete = False
            continue
        log = path.read_text()
        values = figures(log, bench, corner)
        if values is None:
            rows.append([corner] + [failure(log)] + [""] * (len(columns) - 1))
            complete = False
            continue
        rows.append([corner] + [cell(values, figure, digits, pick)
                                for figure, _, _, digits, pick in columns])
    lines = [".. list-table::", "   :header-rows: 1", ""]
    heading = ["Crossing"] + [f"{title} ({unit})" for _, title, unit, _, _ in columns]
    for row in [heading] + rows:
        lines.append("   * - " + row[0])
        lines.extend(f"     - {item}" for item in row[1:])
    return "\n".join(lines), complete


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossings")
    complete = True
    for bench in COLUMNS:
        text, done = table(folder, bench)
        complete = complete and done
        print(f"{bench}\n\n{text}\n")
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
