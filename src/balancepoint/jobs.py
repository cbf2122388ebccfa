"""Run folders held by one run at a time, and a stop that ends every worker and ngspice."""

import contextlib
import fcntl
import multiprocessing
import os
import signal
import sys
import time

from . import spice

STOP_SIGNALS = (signal.SIGTERM, signal.SIGINT)
# a worker that has not ended this many polls after its SIGTERM gets SIGKILL
STOP_POLLS = 50


class FolderBusy(ValueError):
    pass


def _lock_path(folder):
    return folder.with_name(folder.name + ".lock")


def _holder(handle):
    handle.seek(0)
    return handle.read().strip() or "a run that has not yet named itself"


@contextlib.contextmanager
def hold(folder, line):
    """Hold a run folder for one job, or refuse at once naming the run that holds it. The lock file
    sits beside the folder, because the run clears the folder itself, and the kernel drops the lock
    when its holder ends, however it ends."""
    lock = _lock_path(folder)
    lock.parent.mkdir(parents=True, exist_ok=True)
    handle = open(lock, "a+", encoding="utf-8")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        holder = _holder(handle)
        handle.close()
        raise FolderBusy(f"job '{line}' refused: its run folder {folder} is held by {holder}") from None
    handle.seek(0)
    handle.truncate()
    started = time.strftime("%Y-%m-%d %H:%M:%S UTC", time.gmtime())
    handle.write(f"job '{line}' of pid {os.getpid()} ({' '.join(sys.argv)}), started {started}\n")
    handle.flush()
    try:
        yield
    finally:
        handle.close()


def check_free(folders):
    """Refuse a whole stage at once if any of its run folders is held by another run."""
    held = []
    for folder in folders:
        lock = _lock_path(folder)
        if not lock.is_file():
            continue
        with open(lock, encoding="utf-8") as handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_SH | fcntl.LOCK_NB)
            except BlockingIOError:
                held.append(f"{folder} is held by {_holder(handle)}")
    if held:
        raise FolderBusy("this run is refused and no job was started: " + "; ".join(held))


def _stop(signum, frame):
    """End every ngspice of this process and every pool worker, and exit without writing anything more."""
    spice.stop()
    children = multiprocessing.active_children()
    for child in children:
        child.terminate()
    for child in children:
        for _ in range(STOP_POLLS):
            child.join(0.1)
            if not child.is_alive():
                break
        else:
            child.kill()
            child.join()
    if multiprocessing.parent_process() is None:
        print(f"balancepoint: stopped by {signal.Signals(signum).name}; {len(children)} workers and every "
              "ngspice run ended, and no result was written after the stop", file=sys.stderr)
    sys.stdout.flush()
    sys.stderr.flush()
    os._exit(128 + signum)


def on_stop():
    """Install the stop in this process and return the handlers it replaced."""
    return {number: signal.signal(number, _stop) for number in STOP_SIGNALS}


def restore(handlers):
    for number, handler in handlers.items():
        signal.signal(number, handler)


def worker_start(parent):
    """Pool initializer: a worker dies with the command that started it and stops as the command does."""
    spice.die_with_parent(parent)
    on_stop()
