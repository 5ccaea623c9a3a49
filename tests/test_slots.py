# ------------------------------------------------------------------------------
# test_slots.py    Simulator slots held by the child process, taken in order
# ------------------------------------------------------------------------------

import fcntl
import os
import subprocess
import sys
import threading
import time

import pytest

from windoubler import slots


@pytest.fixture
def three_slots(tmp_path, monkeypatch):
    monkeypatch.setattr(slots, "FOLDER", tmp_path)
    monkeypatch.setattr(slots, "COUNT", 3)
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
    slot = slots.acquire(slots.BACKGROUND)
    child = subprocess.Popen([sys.executable, "-c", "import sys; sys.stdin.read()"],
                             stdin=subprocess.PIPE, pass_fds=(slot,))
    os.close(slot)
    assert held(three_slots, 0)
    child.communicate(b"")
    assert not held(three_slots, 0)
    assert list((three_slots / "queue").iterdir()) == []


def test_higher_class_goes_first(three_slots, monkeypatch):
    holding = [slots.acquire(slots.BACKGROUND) for _ in range(3)]
    order = []

    def wait(rank):
        handle = slots.acquire(rank)
        order.append(rank)
        os.close(handle)

    late = threading.Thread(target=wait, args=(slots.BACKGROUND,))
    late.start()
    time.sleep(0.1)
    early = threading.Thread(target=wait, args=(slots.SHARED,))
    early.start()
    time.sleep(0.1)
    os.close(holding.pop())
    late.join(5)
    early.join(5)
    assert order == [slots.SHARED, slots.BACKGROUND]
    for handle in holding:
        os.close(handle)


def test_thread_class(three_slots):
    assert slots.current() == slots.BACKGROUND
    with slots.level(slots.SHARED):
        assert slots.current() == slots.SHARED
        assert slots.run_at(slots.URGENT, slots.current) == slots.URGENT
    assert slots.current() == slots.BACKGROUND


def test_bench_with_fewer_slots_goes_first(three_slots):
    queue = three_slots / "queue"
    queue.mkdir()
    other = subprocess.Popen([sys.executable, "-c", "import sys; sys.stdin.read()"],
                             stdin=subprocess.PIPE)
    try:
        busy = queue / f"{slots.BACKGROUND}-100-{os.getpid()}-1"
        idle = queue / f"{slots.BACKGROUND}-200-{other.pid}-1"
        urgent = queue / f"{slots.URGENT}-300-{os.getpid()}-2"
        ended = queue / f"{slots.BACKGROUND}-50-999999999-1"
        for path in (busy, idle, urgent, ended):
            path.touch()
        order = slots._waiting(queue, {os.getpid(): 2})
        assert order == [urgent, idle, busy]
        assert not ended.exists()
    finally:
        other.communicate(b"")


def test_taken_slot_names_its_bench(three_slots):
    handle = slots.acquire(slots.BACKGROUND)
    free, holders = slots._survey()
    assert (free, holders) == (2, {os.getpid(): 1})
    os.close(handle)
