# ------------------------------------------------------------------------------
# slots.py    Simulator slots shared by every bench on the machine
# ------------------------------------------------------------------------------

import fcntl
import os
import time
from pathlib import Path

# The benches of a sign-off run start side by side, and with more simulator
# processes than cores every transient run took two to five times its CPU time
# alone. Each ngspice process therefore holds one of as many slots as the
# machine has cores, and the slots are lock files in one folder outside the
# project, so that every bench and every copy of the project shares them.
FOLDER = Path(os.environ.get("WINDOUBLER_SLOTS", f"/tmp/windoubler-slots-{os.getuid()}"))
COUNT = int(os.environ.get("WINDOUBLER_SLOT_COUNT", os.cpu_count() or 1))

# Runs at full priority may also take the last slots, so that the long serial
# chains of the loop bench never wait behind the block runs.
RESERVED = 2
POLL_S = 0.5


def acquire(urgent):
    """A file descriptor holding one slot's lock.

    Pass it to the simulator (pass_fds) and close it in the caller: the lock
    then lasts exactly as long as the simulator process.
    """
    FOLDER.mkdir(parents=True, exist_ok=True)
    usable = COUNT if urgent or COUNT <= RESERVED else COUNT - RESERVED
    while True:
        for index in range(usable):
            handle = os.open(FOLDER / f"slot{index}", os.O_RDWR | os.O_CREAT, 0o666)
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                os.close(handle)
        time.sleep(POLL_S)
