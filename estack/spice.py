"""ngspice runner."""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
STEPS = 200_000
END = "estack: end of control"
PRINTED_DIGITS = 1e-5

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAULTS = re.compile(
    r"\berror\b|failed!|not available|not found|could not|can't|cannot|fatal|"
    r"timestep too small|singular matrix|simulation interrupted|no such vector",
    re.IGNORECASE)
STOPPED = re.compile(r"condition met: stop|simulation interrupted", re.IGNORECASE)


class SpiceError(RuntimeError):
    """A run that gave no usable figures, with its deck and the first fault."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str = "tt"
    temp: float = 27.0
    vdd: float = 6.6
    passives: str = "typ"

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise ValueError(f"corner {self.name}: process {self.process!r} is not one of "
                             f"{', '.join(PROCESSES)}")
        if self.passives not in PASSIVES:
            raise ValueError(f"corner {self.name}: passives {self.passives!r} is not one of "
                             f"{', '.join(PASSIVES)}")


TT = Corner("tt")

# the specification's corners, each at its own temperature and supply
POINTS = {
    "tt": Corner("tt", "tt", 27.0, 6.6, "typ"),
    "ss": Corner("ss", "ss", 70.0, 6.27, "wcs"),
    "ff": Corner("ff", "ff", 0.0, 6.93, "bcs"),
}


@dataclass
class Job:
    label: str
    deck: str
    corner: Corner = TT
    seed: int | None = None
    params: dict = field(default_factory=dict)
    expect: tuple = ()
    steps: int = STEPS


@dataclass
class Result:
    label: str
    deck: Path
    figures: dict
    log: str


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_folder():
    return kit_root() / KIT / "libs.tech" / "ngspice"


def header(job):
    """Model, temperature, seed and parameter lines for a job's corner."""
    corner = job.corner
    models = kit_folder() / "models"
    suffix = "_mismatch" if job.seed is not None else ""
    lines = [
        f"* estack run {job.label}: {corner.name} ({corner.process}, {corner.temp:g} C, "
        f"{corner.vdd:g} V, cap_{corner.passives})" + (f", seed {job.seed}" if suffix else ""),
        f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}{suffix}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}{suffix}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.passives}{suffix}",
        f".temp {corner.temp:g}",
    ]
    if job.seed is not None:
        if isinstance(job.seed, bool) or not isinstance(job.seed, int) or job.seed < 1:
            raise SpiceError(f"run {job.label}: seed must be a whole number from 1 up; "
                             f"got {job.seed!r}")
        lines.append(f".options seed={job.seed}")
    parameters = {"vdd": corner.vdd, **job.params}
    lines.append(".param " + " ".join(f"{name}={value:.12g}" for name, value in parameters.items()))
    return lines


def assemble(job):
    """The deck as ngspice runs it: title, header, body, bounded control block."""
    title, _, body = job.deck.partition("\n")
    if not title.strip() or title.lstrip().startswith("."):
        raise SpiceError(f"run {job.label}: the deck's first line must be a title")
    lines = body.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SpiceError(f"run {job.label}: the deck needs exactly one .control ... .endc block, "
                         "so that the runner can bound it")
    if job.steps < 1:
        raise SpiceError(f"run {job.label}: the step limit must be 1 or more; got {job.steps}")

    # bound the run by accepted time points, one thread, and mark its end
    start, end = starts[0], ends[0]
    control = ["set num_threads=1", f"stop after {job.steps}"]
    lines = (lines[:start + 1] + control + lines[start + 1:end]
             + [f"echo \"{END}\""] + lines[end:])
    return "\n".join([title, *header(job), *lines]) + "\n"


def prepare(job, folder):
    """Write a fresh run folder with the deck and the kit's .spiceinit."""
    folder = Path(folder)
    text = assemble(job)
    spiceinit = kit_folder() / ".spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"run {job.label}: the kit's {spiceinit} is missing")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    deck = folder / "run.sp"
    deck.write_text(text)
    return deck


def figures_of(log, deck, expect=(), steps=None, status=0):
    """Figures printed as name = number, or SpiceError naming the deck and first fault."""
    # ngspice goes on with the control block after the stop, so look for it first
    if STOPPED.search(log):
        limit = f" of {steps} time points" if steps else ""
        raise SpiceError(f"{deck}: stopped at the step limit{limit}")
    for line in log.splitlines():
        if FAULTS.search(line):
            raise SpiceError(f"{deck}: {line.strip()}")
    if status != 0:
        raise SpiceError(f"{deck}: ngspice exited with status {status}")
    if END not in log:
        raise SpiceError(f"{deck}: the output ends before the control block did")

    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"{deck}: unparsed figure line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"{deck}: {name} is not a finite number ({text})")
        # meas and print show the same figure to different numbers of digits
        if name in figures and not math.isclose(figures[name], value, rel_tol=PRINTED_DIGITS,
                                                abs_tol=1e-300):
            raise SpiceError(f"{deck}: {name} is printed twice with different values "
                             f"({figures[name]:g} and {value:g})")
        figures[name] = value
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SpiceError(f"{deck}: no figure {missing[0]} in the output")
    return figures


def run(job, parent):
    """Run one job in parent/label, on one thread, and return its figures."""
    deck = prepare(job, Path(parent) / job.label)
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit_root()),
                       OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError(f"{deck}: ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (deck.parent / "run.log").write_text(log)
    figures = figures_of(log, deck, job.expect, job.steps, result.returncode)
    return Result(job.label, deck, figures, log)


def cores():
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def run_all(jobs, parent, workers=None):
    """Run jobs side by side on the cores there are; any failure fails the batch."""
    labels = [job.label for job in jobs]
    repeated = sorted({label for label in labels if labels.count(label) > 1})
    if repeated:
        raise SpiceError(f"two runs share the folder name {repeated[0]!r}")

    def attempt(job):
        try:
            return run(job, parent)
        except SpiceError as error:
            return error

    with ThreadPoolExecutor(max_workers=workers or cores()) as pool:
        outcomes = list(pool.map(attempt, jobs))
    failures = [str(outcome) for outcome in outcomes if isinstance(outcome, SpiceError)]
    if failures:
        raise SpiceError("\n".join(failures))
    return outcomes
