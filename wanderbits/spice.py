"""ngspice decks, runs and results"""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "spice"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt_025C_1v80", "tt", 1.80, 25),
        Corner("ss_100C_1v60", "ss", 1.60, 100),
        Corner("ff_n40C_1v95", "ff", 1.95, -40),
    )
}

# Newton iterations for the operating point, a DC sweep point and a transient time point
ITERATION_LIMITS = {"itl1": 200, "itl2": 100, "itl4": 20}

# ngspice reads this from the run folder before the deck. The environment also sets
# OMP_NUM_THREADS=1, so OpenMP stays at one thread whatever a deck sets.
SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""

ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|failed!|timestep too small|simulation\(s\) aborted|simulation interrupted",
    re.IGNORECASE,
)
RESULT_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")


class SpiceError(RuntimeError):
    pass


def models():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / os.environ.get("PDK", "sky130A") / "libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"no SKY130 models at {path}")
    return path


def section(process, library=None, out=None):
    """The kit library's section of one process as a file of its own, with the section's includes made absolute.

    ngspice takes about 6 s to read the combined library for a .lib line and under a second for the files that
    one section includes, which hold the same models."""
    library = Path(library) if library else models()
    out = Path(out) if out else RUNS / "models"
    lines, inside, found = [], False, False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:1] == [".lib"] and words[1:] == [process]:
            inside = found = True
        elif words[:1] == [".endl"] and inside:
            inside = False
        elif inside and words and words[0] == ".include":
            name = line.split(None, 1)[1].strip().strip('"')
            lines.append(f'.include "{library.parent / name}"')
        elif inside and words and words[0].startswith(".") and words[0] != ".param":
            raise SpiceError(f"section {process} of {library} holds {words[0]}, which is not copied")
        elif inside:
            lines.append(line)
    if not found:
        raise SpiceError(f"{library} has no section {process}")
    if inside:
        raise SpiceError(f"section {process} of {library} has no .endl")
    text = "\n".join([f"* section {process} of {library}, written by wanderbits.spice", *lines]) + "\n"

    # write it only when it changed, through a file of this process's own, since runs start in parallel
    path = out / f"sky130_{process}.spice"
    if not path.is_file() or path.read_text() != text:
        out.mkdir(parents=True, exist_ok=True)
        part = out / f".{path.name}.{os.getpid()}"
        part.write_text(text)
        os.replace(part, path)
    return path


def deck(title, corner, body, control, includes=()):
    options = " ".join(f"{key}={value}" for key, value in ITERATION_LIMITS.items())
    lines = [f"* {title}", f'.include "{section(corner.process)}"']
    for path in includes:
        path = Path(path)
        if not path.is_file():
            raise SpiceError(f"no netlist at {path}")
        lines.append(f'.include "{path.resolve()}"')
    lines += [f".temp {corner.temp}", f".options {options}", f".param vdd={corner.vdd}"]
    return "\n".join(lines + circuit(body, control))


def circuit(body, control):
    """The body and control block of a deck, after its includes and options."""
    return ["", body.strip(), "", ".control", "set num_threads=1", control.strip(), ".endc", ".end", ""]


def errors(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def run(text, folder, ngspice="ngspice"):
    program = shutil.which(ngspice)
    if program is None:
        raise SpiceError(f"ngspice not found (looked for {ngspice!r} on PATH)")

    # write the run folder
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)

    # run in batch mode, one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(
        [program, "-b", "deck.sp"],
        cwd=folder,
        env=environment,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
    )
    (folder / "stdout.log").write_text(done.stdout)
    (folder / "stderr.log").write_text(done.stderr)
    output = done.stdout + "\n" + done.stderr

    # check the exit code and the log
    problems = errors(output)
    if done.returncode != 0:
        lines = output.strip().splitlines()
        detail = problems[0] if problems else (lines[-1] if lines else "no output")
        raise SpiceError(f"ngspice exited with {done.returncode} in {folder}: {detail}")
    if problems:
        raise SpiceError(f"ngspice reported {len(problems)} error(s) in {folder}: {problems[0]}")
    return output


def read(text, required=()):
    """Return the `name = value` lines of an ngspice log as floats, the last of each name."""
    values = {}
    failed = set()
    for number, line in enumerate(text.splitlines(), 1):
        match = RESULT_LINE.match(line)
        if match is None:
            continue
        name = match.group(1).lower()
        fields = match.group(2).split()
        if fields and fields[0].lower() == "failed":
            failed.add(name)
            values.pop(name, None)
            continue
        try:
            value = float(fields[0])
        except (IndexError, ValueError):
            raise SpiceError(f"unreadable result on line {number}: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"result {name} is {value} on line {number}")
        values[name] = value
        failed.discard(name)

    # stop on a failed or missing measurement
    if failed:
        raise SpiceError(f"failed measurement(s): {', '.join(sorted(failed))}")
    missing = [name for name in required if name.lower() not in values]
    if missing:
        raise SpiceError(f"missing measurement(s): {', '.join(missing)}")
    return values


# command benches under signoff

SIGNOFF_SETTINGS = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                    "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SUPPLY = re.compile(r"^\s*\.param\b.*?\bvdd\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Setup:
    corner: Corner
    header: Path
    netlist: Path
    folder: Path


def signoff_setup(environment, cells, bench):
    """Corner, header, extracted cells and run folder that signoff hands to a command bench."""
    missing = [name for name in SIGNOFF_SETTINGS if not environment.get(name, "").strip()]
    if missing:
        raise SpiceError(f"${', $'.join(missing)} not set; the {bench} bench runs under signoff")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
        temp = float(environment["SIGNOFF_TEMP"])
    except ValueError:
        vdd = temp = math.nan
    if not (vdd > 0 and math.isfinite(vdd) and math.isfinite(temp)):
        raise SpiceError(
            f"unreadable $SIGNOFF_VDD ({environment['SIGNOFF_VDD']!r}) or $SIGNOFF_TEMP ({environment['SIGNOFF_TEMP']!r})"
        )
    corner = Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"], vdd, temp)
    header = Path(environment["SIGNOFF_HEADER"]).resolve()
    netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path.is_file():
            raise SpiceError(f"no file at ${name} ({path})")

    # check that every cell of the bench comes extracted
    defined = {name.lower() for name in SUBCKT.findall(netlist.read_text())}
    absent = [name for name in cells if name.lower() not in defined]
    if absent:
        raise SpiceError(f"{netlist} holds no {', '.join(absent)}; the bench's cell list must name it")

    # Levels are judged from $SIGNOFF_VDD, so the header must feed the same supply.
    supplies = SUPPLY.findall(header.read_text())
    try:
        supply = float(supplies[-1])
    except (IndexError, ValueError):
        raise SpiceError(f"{header} sets no readable vdd") from None
    if not math.isclose(supply, vdd, rel_tol=1e-9):
        raise SpiceError(f"{header} sets vdd={supply:g}, but $SIGNOFF_VDD is {vdd:g}")
    return Setup(corner, header, netlist, Path(environment["SIGNOFF_DIR"]))


def signoff_deck(title, setup, body, control, netlists=None):
    """A deck on signoff's header, with its extracted cells or the netlists given instead."""
    options = " ".join(f"{key}={value}" for key, value in ITERATION_LIMITS.items())
    netlists = [setup.netlist] if netlists is None else netlists
    lines = [f"* {title}", f'.include "{setup.header}"']
    lines += [f'.include "{Path(path).resolve()}"' for path in netlists]
    lines.append(f".options {options}")
    return "\n".join(lines + circuit(body, control))


def read_waves(path, names, stop=None):
    """Time and the named vectors of a wrdata file of one scale, by name; the run must reach `stop`."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no waveforms at {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SpiceError(f"{path} is empty")
    expected = ["time", *names]
    if lines[0].split() != expected:
        raise SpiceError(f"{path} holds {lines[0].strip()!r}, not {' '.join(expected)!r}")

    # every row holds finite numbers, with time strictly increasing
    columns = [[] for _ in expected]
    for line_number, line in enumerate(lines[1:], 2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            row = []
        if len(row) != len(expected) or not all(math.isfinite(value) for value in row):
            raise SpiceError(f"unreadable line {line_number} of {path}: {line.strip()!r}")
        if columns[0] and row[0] <= columns[0][-1]:
            raise SpiceError(f"time does not increase on line {line_number} of {path}")
        for column, value in zip(columns, row):
            column.append(value)
    if len(columns[0]) < 2:
        raise SpiceError(f"{path} holds fewer than two time points")
    if stop is not None and columns[0][-1] < stop * (1 - 1e-9):
        raise SpiceError(f"{path} ends at {columns[0][-1]:g} s, before {stop:g} s")
    return dict(zip(expected, columns))
