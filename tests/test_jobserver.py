# Job slots from make's jobserver

import os
import threading
from concurrent.futures import ThreadPoolExecutor

import pytest

from bagel.jobserver import JobSlots

WAIT_S = 5
BLOCKED_S = 0.3


class Holder(threading.Thread):
    def __init__(self, slots):
        super().__init__(daemon=True)
        self.slots = slots
        self.entered = threading.Event()
        self.leave = threading.Event()

    def run(self):
        with self.slots:
            self.entered.set()
            self.leave.wait(WAIT_S)


def jobserver_fifo(folder, tokens):
    # Keep both ends open, as make does, so that the slots can open the fifo without blocking
    path = folder / "jobserver"
    os.mkfifo(path)
    keeper = os.open(path, os.O_RDWR | os.O_NONBLOCK)
    os.write(keeper, tokens)
    return path, keeper


def drain(keeper):
    try:
        return os.read(keeper, 64)
    except BlockingIOError:
        return b""


def close_slots(slots):
    slots.close()


# Without a jobserver

def test_width_without_jobserver():
    slots = JobSlots(3, makeflags="")
    lock = threading.Lock()
    inside = most = 0
    meeting = threading.Barrier(3, timeout=WAIT_S)

    def hold():
        nonlocal inside, most
        with slots:
            with lock:
                inside += 1
                most = max(most, inside)
            meeting.wait()
            with lock:
                inside -= 1

    with ThreadPoolExecutor(6) as pool:
        for future in [pool.submit(hold) for _ in range(6)]:
            future.result()

    assert slots.width == 3
    assert most == 3


@pytest.mark.parametrize("width, makeflags, expected", [(2, "-j8", 2), (0, "", 1), (4, "k", 4)])
def test_width_falls_back(width, makeflags, expected):
    assert JobSlots(width, makeflags=makeflags).width == expected


# Fifo jobserver

def test_fifo_tokens(tmp_path):
    path, keeper = jobserver_fifo(tmp_path, b"++")
    slots = JobSlots(1, makeflags=f"-j3 --jobserver-auth=fifo:{path}")
    holders = [Holder(slots) for _ in range(3)]
    fourth = Holder(slots)
    try:
        # Fill three slots
        for holder in holders:
            holder.start()
        assert all(holder.entered.wait(WAIT_S) for holder in holders)
        assert slots.width == 3
        assert drain(keeper) == b""

        # Block the fourth until one leaves
        fourth.start()
        assert not fourth.entered.wait(BLOCKED_S)
        holders[0].leave.set()
        assert fourth.entered.wait(WAIT_S)

        # Return every token
        for holder in holders + [fourth]:
            holder.leave.set()
            holder.join(WAIT_S)
        assert not any(holder.is_alive() for holder in holders + [fourth])
        assert drain(keeper) == b"++"
    finally:
        for holder in holders + [fourth]:
            holder.leave.set()
        close_slots(slots)
        os.close(keeper)


def test_freed_own_slot_serves_waiting_holder(tmp_path):
    path, keeper = jobserver_fifo(tmp_path, b"")
    slots = JobSlots(1, makeflags=f"-j2 --jobserver-auth=fifo:{path}")
    first, second = Holder(slots), Holder(slots)
    try:
        first.start()
        assert first.entered.wait(WAIT_S)
        second.start()
        assert not second.entered.wait(BLOCKED_S)

        first.leave.set()
        first.join(WAIT_S)
        assert second.entered.wait(2)
    finally:
        # Release the waiting holder with a token of our own
        os.write(keeper, b"+")
        second.leave.set()
        second.join(WAIT_S)
        close_slots(slots)
        os.close(keeper)


# Pipe jobserver

def test_pipe_tokens():
    reader, writer = os.pipe()
    os.write(writer, b"+")
    slots = JobSlots(1, makeflags=f" -j2 --jobserver-auth={reader},{writer}")
    holders = [Holder(slots) for _ in range(2)]
    try:
        for holder in holders:
            holder.start()
        assert all(holder.entered.wait(WAIT_S) for holder in holders)

        for holder in holders:
            holder.leave.set()
            holder.join(WAIT_S)
        os.set_blocking(reader, False)
        assert drain(reader) == b"+"
    finally:
        for holder in holders:
            holder.leave.set()
        os.close(reader)
        os.close(writer)


def test_closed_pipe_fails():
    reader, writer = os.pipe()
    os.close(reader)
    os.close(writer)

    with pytest.raises(RuntimeError, match="jobserver pipe is not open here"):
        JobSlots(1, makeflags=f"-j3 --jobserver-auth={reader},{writer}")
