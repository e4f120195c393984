# ----------------------------------------------------------------------------
# drawndiode.py  deck run with the reference diode as drawn
# ----------------------------------------------------------------------------
"""Command bench that runs a deck on the extracted core with the reference
diode's junction set back to its drawn size.

Magic extracts a MOS whose source, drain and gate are one net with the whole
shared diffusion on its source and one strip again on its drain (issue 237 of
Magic's repository, "Unexpected extraction"). For the reference diode that is
as = 0.58 um2 and ad = 0.29 um2 where two strips of 0.29 um2 are drawn, so the
junction is counted one and a half times and V_D reads about 45 mV low. Here
the source's area and perimeter, which hold the whole diffusion, are split
evenly over source and drain. Every other line of the netlist is kept.
"""

import os
import re
import sys
from pathlib import Path

from rivclamp.ngspice import BenchError, simulate

TIED_DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__pfet_01v8)\s+(.*)$")
CELL_INCLUDE = re.compile(r"^\s*\.include\s+\S*cells/", re.IGNORECASE)


def tied_diode(line):
    """The match of a pfet_01v8 line whose drain, gate and source are one net, else None."""
    match = TIED_DEVICE.match(line)
    if match and match.group(2) == match.group(3) == match.group(4):
        return match
    return None


def junction(parameters):
    values = {}
    for item in parameters.split():
        name, _, value = item.partition("=")
        values[name.lower()] = value
    return values


def drawn_netlist(text):
    """The netlist with every tied pfet_01v8 given its drawn junction."""
    lines = []
    mended = 0
    for line in text.splitlines():
        match = tied_diode(line)
        if match:
            values = junction(match.group(7))
            missing = {"as", "ps", "w", "l"} - set(values)
            if missing:
                raise BenchError(f"tied diode without {sorted(missing)}: {line}")
            area = float(values["as"]) / 2
            perimeter = float(values["ps"]) / 2
            line = (f"{match.group(1)} {match.group(2)} {match.group(3)} {match.group(4)} "
                    f"{match.group(5)} {match.group(6)} ad={area:g} pd={perimeter:g} "
                    f"as={area:g} ps={perimeter:g} w={values['w']} l={values['l']}")
            mended += 1
        lines.append(line)
    if mended != 1:
        raise BenchError(f"expected one tied reference diode in the netlist, found {mended}")
    return "\n".join(lines) + "\n"


def deck_body(path):
    """The deck without its title line and its own copies of the cells."""
    text = Path(path).read_text().splitlines()
    return "\n".join(line for line in text[1:] if not CELL_INCLUDE.match(line)) + "\n"


def write(source, target):
    """Magic's netlist of the core with the reference diode as drawn."""
    text = drawn_netlist(Path(source).read_text())
    Path(target).write_text("* written by rivclamp.drawndiode from Magic's netlist of the core;\n"
                            "* the reference diode's junction is set back to its drawn size\n"
                            + text)


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--write":
        write(sys.argv[2], sys.argv[3])
        return 0
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m rivclamp.drawndiode DECK\n"
                         "       python3 -m rivclamp.drawndiode --write MAGIC_NETLIST OUTPUT")
    deck_path = Path(sys.argv[1]).resolve()
    directory = Path(os.environ["SIGNOFF_DIR"])
    netlist = directory / "drawn_diode.spice"
    netlist.write_text(drawn_netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))

    text = (f"* {deck_path.stem} with the reference diode as drawn\n"
            f".include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {netlist}\n"
            + deck_body(deck_path))
    try:
        log = simulate(directory, deck_path.stem, text)
    except BenchError as error:
        print(f"drawn-diode bench failed: {error}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if re.match(r"^[\w-]+ = \S+$", line.strip()):
            print(line.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
