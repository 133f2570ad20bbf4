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
    lines += [
        f".temp {corner.temp}",
        f".options {options}",
        f".param vdd={corner.vdd}",
        "",
        body.strip(),
        "",
        ".control",
        "set num_threads=1",
        control.strip(),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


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
