"""ngspice runner: one folder a run, one thread a run, a watchdog on stalls."""

import ctypes
import functools
import os
import re
import shutil
import signal
import statistics
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import kit as kitmod

DECKS = Path(__file__).resolve().parent / "decks"
WATCHDOG_FACTOR = 20
OUTCOMES = ("capture", "fail", "unresolved")

_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
_MEASURE_ERROR = re.compile(r"^\s*Error:\s*measure\s+(\S+)", re.IGNORECASE)
_ERROR = re.compile(r"^\s*(?:Error|.*\bfatal\b)", re.IGNORECASE)
_FIELD = re.compile(r"\{([A-Za-z_]\w*)\}")
_DECK_FAULT = re.compile(
    r"(no such command|is not available or has zero length|syntax error|unknown parameter|"
    r"could not find|no such device|no such vector)", re.IGNORECASE)
_ABORTED = re.compile(r"simulation\(s\) aborted", re.IGNORECASE)
# what ngspice prints at the end of a batch whose last analysis aborted
_ABORT_AFTERMATH = re.compile(r"(incomplete or empty netlist|no simulations run|no \"\.plot\")", re.IGNORECASE)
_NO_CONVERGENCE = re.compile(
    r"(iteration limit reached|simulation\(s\) aborted|timestep too small|"
    r"op simulation failed|no convergence|singular matrix)", re.IGNORECASE)


class SpiceError(Exception):
    pass


# live ngspice runs of this process, for a stop
_LIVE = set()
_LIVE_LOCK = threading.Lock()
_STOPPING = threading.Event()
_LIBC = ctypes.CDLL(None, use_errno=True)
PR_SET_PDEATHSIG = 1


def die_with_parent(parent):
    """Have the kernel kill this process when the thread that started it ends, and end now if that
    process is gone already."""
    _LIBC.prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0)
    if os.getppid() != parent:
        os._exit(1)


def stop():
    """Kill every ngspice that this process started and start no more. Called from a signal handler,
    so it takes no lock."""
    _STOPPING.set()
    for process in list(_LIVE):
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


@dataclass
class Deck:
    name: str
    template: str
    fields: dict = field(default_factory=dict)
    measures: tuple = ()
    may_fail: tuple = ()
    judge: Callable[[dict], str] | None = None
    run_class: str | None = None
    nominal_seconds: float = 2.0
    # a session of many runs that records each run's own end, aborted or not
    aborts_allowed: bool = False

    @property
    def klass(self):
        return self.run_class or Path(self.template).stem


@dataclass
class Result:
    deck: str
    folder: Path
    values: dict
    outcome: str | None
    wall: float
    cpu: float
    log: Path


class RunTimes:
    """Median run time of each run class, for the watchdog."""

    def __init__(self):
        self.seconds = {}

    def limit(self, deck):
        history = self.seconds.get(deck.klass) or [deck.nominal_seconds]
        return WATCHDOG_FACTOR * statistics.median(history)

    def record(self, deck, seconds):
        self.seconds.setdefault(deck.klass, []).append(seconds)


RUN_TIMES = RunTimes()


def render(template, fields, deck_name="deck"):
    text = Path(template).read_text() if _is_path(template) else template
    missing = sorted({name for name in _FIELD.findall(text) if name not in fields})
    if missing:
        raise SpiceError(f"deck {deck_name}: template fields without a value: {', '.join(missing)}")
    text = _FIELD.sub(lambda match: str(fields[match.group(1)]), text)
    if not re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", text, re.MULTILINE | re.IGNORECASE):
        raise SpiceError(f"deck {deck_name}: its control block does not set num_threads=1")
    return text


def _is_path(template):
    return "\n" not in str(template) and str(template).endswith((".sp", ".spice", ".cir"))


def template(name):
    path = DECKS / name
    if not path.is_file():
        raise SpiceError(f"deck template {name} is not in {DECKS}")
    return path


@functools.lru_cache(maxsize=None)
def version():
    """ngspice's own version line."""
    try:
        output = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60,
                                stdin=subprocess.DEVNULL).stdout
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SpiceError(f"ngspice -v failed ({error})") from None
    lines = [line.strip() for line in output.splitlines() if "ngspice" in line.lower()]
    if not lines:
        raise SpiceError("ngspice -v printed no version")
    return lines[0]


def environment(kit=kitmod.KIT):
    env = dict(os.environ)
    env["PDK"] = kit
    env["OMP_NUM_THREADS"] = "1"
    return env


def prepare(deck, folder, kit=kitmod.KIT, spiceinit=True):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if spiceinit:
        shutil.copy(kitmod.kit_files(kit).spiceinit, folder / ".spiceinit")
    path = folder / f"{deck.name}.sp"
    path.write_text(render(deck.template, deck.fields, deck.name))
    return path


def parse_values(text):
    values = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def _wait(process, limit):
    start = time.monotonic()
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return time.monotonic() - start, usage.ru_utime + usage.ru_stime
        if time.monotonic() - start > limit:
            return None, None
        time.sleep(0.01)


def run(deck, folder, kit=kitmod.KIT, times=RUN_TIMES, spiceinit=True):
    """Run one deck in its own folder and return its values, judged."""
    path = prepare(deck, folder, kit, spiceinit)
    log = path.with_suffix(".log")
    limit = times.limit(deck)

    with open(log, "w") as out:
        with _LIVE_LOCK:
            if _STOPPING.is_set():
                raise SpiceError(f"deck {deck.name}: not started, because the command is stopping")
            # ngspice runs in a session of its own, out of reach of the terminal's Ctrl-C, so it is
            # tied to its parent thread and killed with it
            # stdout line-buffered, as stderr is: fully buffered, it is flushed every 4096 bytes, and a
            # note on stderr (gmin stepping in sg13g2_sdfrbp_1's power bench at fs) lands in the
            # middle of a record line (doc/design_review.rst W10)
            process = subprocess.Popen(
                ["stdbuf", "-oL", "-eL", "ngspice", "-b", path.name], cwd=path.parent, stdout=out, stderr=subprocess.STDOUT,
                stdin=subprocess.DEVNULL, env=environment(kit), start_new_session=True,
                preexec_fn=functools.partial(die_with_parent, os.getpid()))
            _LIVE.add(process)
        try:
            wall, cpu = _wait(process, limit)
        finally:
            _LIVE.discard(process)
        if wall is None:
            os.killpg(process.pid, signal.SIGKILL)
            os.waitpid(process.pid, 0)
            raise SpiceError(
                f"deck {deck.name}: watchdog killed ngspice (pid {process.pid}) after {limit:.1f} s, "
                f"{WATCHDOG_FACTOR} times the median of class {deck.klass}; log {log}")
    text = log.read_text(errors="replace")
    result = judge(deck, text, process.returncode, log, wall, cpu, path.parent)
    times.record(deck, wall)
    return result


def judge(deck, text, returncode, log, wall=0.0, cpu=0.0, folder=None):
    """Turn ngspice's output into values, or an error naming the deck and log."""
    aborted = deck.aborts_allowed and _ABORTED.search(text) is not None
    if returncode != 0 and not (aborted and returncode == 1):
        raise SpiceError(f"deck {deck.name}: ngspice exited {returncode}; log {log}")
    if _NO_CONVERGENCE.search(text) and not deck.aborts_allowed:
        raise SpiceError(f"deck {deck.name}: no convergence ({_NO_CONVERGENCE.search(text).group(1)}); log {log}")

    failed_measures = set()
    for line in text.splitlines():
        match = _MEASURE_ERROR.match(line)
        if match:
            failed_measures.add(match.group(1).lower())
        elif aborted and _ABORT_AFTERMATH.search(line):
            continue
        elif _ERROR.match(line) or _DECK_FAULT.search(line):
            raise SpiceError(f"deck {deck.name}: ngspice error '{line.strip()}'; log {log}")

    values = parse_values(text)
    outcome = None
    if deck.judge is not None:
        outcome = deck.judge(values)
        if outcome not in OUTCOMES:
            raise SpiceError(f"deck {deck.name}: undecided outcome {outcome!r}; log {log}")

    measures = {name.lower() for name in deck.measures}
    may_fail = {name.lower() for name in deck.may_fail}
    undefined = {name for name in measures if name not in values} | (failed_measures - measures)
    for name in sorted(undefined):
        allowed = name in may_fail and outcome == "fail"
        if not allowed:
            why = f"judged {outcome}" if outcome else "no judged failed capture"
            raise SpiceError(f"deck {deck.name}: measurement {name} undefined ({why}); log {log}")
        values.setdefault(name, None)
    return Result(deck.name, Path(folder) if folder else log.parent, values, outcome, wall, cpu, Path(log))
