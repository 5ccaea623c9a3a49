# ------------------------------------------------------------------------------
# test_slots.py    Simulator slots held by the child process
# ------------------------------------------------------------------------------

import fcntl
import os
import subprocess
import sys

import pytest

from windoubler import slots


@pytest.fixture
def three_slots(tmp_path, monkeypatch):
    monkeypatch.setattr(slots, "FOLDER", tmp_path)
    monkeypatch.setattr(slots, "COUNT", 3)
    monkeypatch.setattr(slots, "RESERVED", 2)
    monkeypatch.setattr(slots, "POLL_S", 0.01)
    return tmp_path


def held(folder, index):
    handle = os.open(folder / f"slot{index}", os.O_RDWR | os.O_CREAT)
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        return True
    finally:
        os.close(handle)
    return False


def test_child_holds_slot_until_it_exits(three_slots):
    slot = slots.acquire(urgent=False)
    child = subprocess.Popen([sys.executable, "-c", "import sys; sys.stdin.read()"],
                             stdin=subprocess.PIPE, pass_fds=(slot,))
    os.close(slot)
    assert held(three_slots, 0)
    child.communicate(b"")
    assert not held(three_slots, 0)


def test_background_runs_leave_reserved_slots(three_slots):
    first = slots.acquire(urgent=False)
    urgent = [slots.acquire(urgent=True) for _ in range(2)]
    assert [held(three_slots, index) for index in range(3)] == [True, True, True]
    for handle in [first, *urgent]:
        os.close(handle)
    assert [held(three_slots, index) for index in range(3)] == [False, False, False]
