# ------------------------------------------------------------------------------
# slots.py    Simulator slots shared by every bench on the machine
# ------------------------------------------------------------------------------

import contextlib
import fcntl
import os
import threading
import time
from pathlib import Path

# The benches of a sign-off run start side by side, and with more simulator
# processes than cores every transient run took two to five times its CPU time
# alone. Each ngspice process therefore holds one of as many slots as the
# machine has cores. The slots are lock files in one folder outside the
# project, so that every bench and every copy of the project shares them.
FOLDER = Path(os.environ.get("WINDOUBLER_SLOTS", f"/tmp/windoubler-slots-{os.getuid()}"))
COUNT = int(os.environ.get("WINDOUBLER_SLOT_COUNT", os.cpu_count() or 1))

# Waiting runs take free slots in order of class, then of the slots that their
# bench already holds, then of arrival. Class 0 is the serial chains that set
# the length of a sign-off run, class 1 the runs that another bench waits for,
# class 2 the rest. Within a class a bench that holds fewer slots goes first,
# so that a bench running one deck after another is never starved by one that
# runs many side by side. No slot is kept free for class 0: a kept slot stood
# idle through the whole deck at tt, and a chain's next run waits only for the
# next slot to free.
URGENT, SHARED, BACKGROUND = 0, 1, 2
NICENESS = {URGENT: 0, SHARED: 5, BACKGROUND: 10}
POLL_S = 0.5

_thread = threading.local()


def current():
    """The class of runs started from this thread."""
    return getattr(_thread, "level", BACKGROUND)


@contextlib.contextmanager
def level(value):
    """Runs started from this thread inside the block take the given class."""
    before = current()
    _thread.level = value
    try:
        yield
    finally:
        _thread.level = before


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _survey():
    """Free slot count and the slots held by each bench process."""
    free, holders = 0, {}
    for index in range(COUNT):
        handle = os.open(FOLDER / f"slot{index}", os.O_RDWR | os.O_CREAT, 0o666)
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            free += 1
        except BlockingIOError:
            owner = os.pread(handle, 32, 0).decode(errors="replace").strip()
            if owner.isdigit():
                holders[int(owner)] = holders.get(int(owner), 0) + 1
        finally:
            os.close(handle)
    return free, holders


def _waiting(queue, holders):
    """Live requests in order, removing those of processes that have ended."""
    entries = []
    for path in queue.iterdir():
        try:
            rank, arrival, pid, _ = path.name.split("-")
            entry = (int(rank), holders.get(int(pid), 0), int(arrival), int(pid), path)
        except ValueError:
            continue
        if _alive(entry[3]):
            entries.append(entry)
        else:
            path.unlink(missing_ok=True)
    return [entry[4] for entry in sorted(entries)]


def _take():
    """A locked slot file descriptor marked with this process, or None."""
    for index in range(COUNT):
        handle = os.open(FOLDER / f"slot{index}", os.O_RDWR | os.O_CREAT, 0o666)
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            os.close(handle)
            continue
        os.ftruncate(handle, 0)
        os.pwrite(handle, f"{os.getpid()}\n".encode(), 0)
        return handle
    return None


def acquire(rank):
    """A file descriptor holding one slot's lock, for a run of the given class.

    Pass it to the simulator (pass_fds) and close it in the caller: the lock
    then lasts exactly as long as the simulator process.
    """
    queue = FOLDER / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    request = queue / f"{rank}-{time.time_ns()}-{os.getpid()}-{threading.get_ident()}"
    request.touch()
    guard = os.open(FOLDER / "queue.lock", os.O_RDWR | os.O_CREAT, 0o666)
    try:
        while True:
            fcntl.flock(guard, fcntl.LOCK_EX)
            try:
                free, holders = _survey()
                ahead = _waiting(queue, holders).index(request)
                if ahead < free:
                    handle = _take()
                    if handle is not None:
                        request.unlink()
                        return handle
            finally:
                fcntl.flock(guard, fcntl.LOCK_UN)
            time.sleep(POLL_S)
    except BaseException:
        request.unlink(missing_ok=True)
        raise
    finally:
        os.close(guard)


def run_at(rank, function, *args, **kwargs):
    """function(*args, **kwargs) with its runs in the given class, for a pool thread."""
    with level(rank):
        return function(*args, **kwargs)
