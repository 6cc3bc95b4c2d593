# ngspice runs for the model

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
WRAPPERS = ROOT / "spice" / "kreslo_ldo.spice"

# A line that voids a run. OSDI's vmax notes and gmin stepping notes are not failures.
FAILURE = re.compile(r"^\s*(error|fatal)|aborted|timestep too small|singular matrix|"
                     r"could not find|unknown (subckt|model|parameter)", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


class SimulationError(RuntimeError):
    pass


def number(text, what):
    """Read one number, refusing anything that is not finite."""
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{what}: {text} is not a finite number")
    return value


def compose(deck, header, netlist, params, folder, control=()):
    """Write a run copy of a committed deck on the corner's header and cells.

    The leaf blocks come from the cells netlist, so the deck's block includes are replaced by the
    macro wrappers alone, and every other include is made absolute. Lines in control go at the
    end of the deck's control section."""
    source = BENCH / deck
    lines = source.read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            name = words[1].strip("\"'")
            if name == "macro.inc":
                body.append(f".include {WRAPPERS}")
            else:
                body.append(f".include {(BENCH / name).resolve()}")
        elif words and words[0].lower() == ".end":
            continue
        elif words and words[0].lower() == ".endc":
            body += list(control) + [line]
        else:
            body.append(line)
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = [lines[0], f".include {header}", f".include {netlist}", f".include {cells}"] + body
    text += [f".param {name}={value:.9g}" for name, value in params.items()]
    text.append(".end")
    path = Path(folder) / deck
    path.write_text("\n".join(text) + "\n")
    return path


def run(deck, header, netlist, params, folder, control=(), minutes=10):
    """Run a deck in its own folder and return the figures that its log prints."""
    folder = Path(folder) / Path(deck).stem
    folder.mkdir(parents=True, exist_ok=True)
    path = compose(deck, header, netlist, params, folder, control)
    log = folder / "run.log"
    print(f"model: running {deck}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice did not finish in {minutes} minutes") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    check_log(deck, result.returncode, text)
    return folder, figures(text)


def check_log(deck, code, text):
    """Refuse a run that ngspice ended badly or that reported an error."""
    if code != 0:
        raise SimulationError(f"{deck}: ngspice exited with code {code}")
    for line in text.splitlines():
        if FAILURE.search(line) and "vmax" not in line:
            raise SimulationError(f"{deck}: {line.strip()}")


def figures(text):
    """Read the 'name = value' lines of a log; a later value replaces an earlier one."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            try:
                found[name.lower()] = float(value)
            except ValueError:
                found[name.lower()] = value
    return found


def need(found, name, deck):
    """One figure that a run must have printed."""
    if name not in found:
        raise SimulationError(f"{deck}: the run printed no {name}")
    return number(str(found[name]), f"{deck}: {name}")


def table(path, columns):
    """Read a wrdata table with its header line and return the named columns as lists."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name}: the run wrote no such table")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise SimulationError(f"{path.name}: the table holds no data")
    header = [name.lower() for name in rows[0]]
    data = {}
    for column in columns:
        if column.lower() not in header:
            raise SimulationError(f"{path.name}: no column {column} (has {' '.join(header)})")
        index = header.index(column.lower())
        values = []
        for number_row, row in enumerate(rows[1:], start=2):
            if len(row) != len(header):
                raise SimulationError(f"{path.name}: line {number_row} has {len(row)} fields, "
                                      f"not {len(header)}")
            values.append(number(row[index], f"{path.name}: line {number_row}"))
        data[column] = values
    return data
