# Job slots from make's jobserver

import os
import re
import threading


class JobSlots:
    # One slot is this process's own; each further slot is a token read from make's jobserver.
    # Without a jobserver the width is the --jobs value.

    def __init__(self, width=1, makeflags=None):
        self.reader = self.writer = None
        self.lock = threading.Lock()
        self.free_own = True
        self.tokens = []
        makeflags = os.environ.get("MAKEFLAGS", "") if makeflags is None else makeflags
        auth = re.search(r"--jobserver-auth=(\S+)", makeflags)
        jobs = re.search(r"(?:^|\s)-j(\d+)", makeflags)
        if auth and jobs:
            self.open(auth.group(1))
            self.width = int(jobs.group(1))
        else:
            self.width = max(1, width)
        self.condition = threading.Semaphore(self.width)

    def open(self, auth):
        if auth.startswith("fifo:"):
            self.reader = os.open(auth[5:], os.O_RDONLY)
            self.writer = os.open(auth[5:], os.O_WRONLY)
            return
        reader, writer = (int(part) for part in auth.split(","))
        try:
            os.fstat(reader)
            os.fstat(writer)
        except OSError:
            raise RuntimeError("make's jobserver pipe is not open here (prefix the recipe with +)") from None
        self.reader, self.writer = reader, writer

    def __enter__(self):
        self.condition.acquire()
        with self.lock:
            if self.free_own:
                self.free_own = False
                self.tokens.append(None)
                return self
        token = os.read(self.reader, 1) if self.reader is not None else b""
        with self.lock:
            self.tokens.append(token)
        return self

    def __exit__(self, *exception):
        with self.lock:
            token = self.tokens.pop()
            if token is None:
                self.free_own = True
            elif token and self.writer is not None:
                os.write(self.writer, token)
        self.condition.release()
        return False
