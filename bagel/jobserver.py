# Job slots from make's jobserver

import errno
import os
import re
import select
import threading

# A waiting holder looks for a token or a freed own slot this often
POLL_SECONDS = 0.05


class JobSlots:
    # One slot is this process's own; each further slot is a token read from make's jobserver.
    # Without a jobserver the width is the --jobs value.

    def __init__(self, width=1, makeflags=None):
        self.reader = self.writer = None
        self.lock = threading.Condition()
        self.free_own = True
        self.held = 0
        self.tokens = []
        makeflags = os.environ.get("MAKEFLAGS", "") if makeflags is None else makeflags
        auth = re.search(r"--jobserver-auth=(\S+)", makeflags)
        jobs = re.search(r"(?:^|\s)-j(\d+)", makeflags)
        if auth and jobs:
            self.open(auth.group(1))
            self.width = int(jobs.group(1))
        else:
            self.width = max(1, width)

    def open(self, auth):
        # Read tokens through a descriptor of our own, so that O_NONBLOCK never reaches make's
        if auth.startswith("fifo:"):
            path = auth[5:]
        else:
            reader, writer = (int(part) for part in auth.split(","))
            try:
                os.fstat(reader)
                os.fstat(writer)
            except OSError:
                raise RuntimeError("make's jobserver pipe is not open here (prefix the recipe with +)") from None
            path = f"/proc/self/fd/{reader}"
        self.reader = os.open(path, os.O_RDONLY | os.O_NONBLOCK)
        self.writer = os.open(path, os.O_WRONLY)

    def close(self):
        for descriptor in (self.reader, self.writer):
            if descriptor is not None:
                os.close(descriptor)
        self.reader = self.writer = None

    def take_token(self):
        if self.reader is None:
            return None
        try:
            token = os.read(self.reader, 1)
        except OSError as error:
            if error.errno == errno.EAGAIN:
                return None
            raise
        return token or None

    def __enter__(self):
        with self.lock:
            while True:
                if self.held < self.width:
                    if self.free_own:
                        self.free_own = False
                        self.tokens.append(None)
                        self.held += 1
                        return self
                    if self.reader is None:
                        self.tokens.append(b"")
                        self.held += 1
                        return self
                    token = self.take_token()
                    if token:
                        self.tokens.append(token)
                        self.held += 1
                        return self

                # Wait for a token, or for a holder to free a slot
                if self.reader is not None and self.held < self.width:
                    self.lock.release()
                    try:
                        select.select([self.reader], [], [], POLL_SECONDS)
                    finally:
                        self.lock.acquire()
                else:
                    self.lock.wait(POLL_SECONDS)

    def __exit__(self, *exception):
        with self.lock:
            token = self.tokens.pop()
            self.held -= 1
            if token is None:
                self.free_own = True
            elif token and self.writer is not None:
                os.write(self.writer, token)
            self.lock.notify_all()
        return False
