"""Pool of simulator processes"""

import concurrent.futures
import os
import signal
import subprocess
import threading


class Interrupted(RuntimeError):
    pass


def available_cores():
    return len(os.sched_getaffinity(0))


def workers(count):
    """The number of workers to use: the cores this process may use by default, else a count of at least one."""
    if count is None:
        return available_cores()
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"workers must be a whole number of at least 1, not {count!r}")
    return count


class Pool:
    """Runs jobs on threads, each of which waits on its own child process.

    Every child starts in a session of its own, so a terminal's Ctrl-C reaches only this process,
    which then kills every child it started and lets no queued job start.
    """

    def __init__(self, count=None):
        self.count = workers(count)
        self.children = set()
        self.lock = threading.Lock()
        self.stopping = threading.Event()
        self.executor = concurrent.futures.ThreadPoolExecutor(max_workers=self.count)

    def submit(self, function, *args):
        return self.executor.submit(function, *args)

    def run(self, argv, cwd, log, environment=None):
        """Run one child with its output in a log file; returns its exit code."""
        if self.stopping.is_set():
            raise Interrupted("stopped before it started")
        with open(log, "w") as out:
            child = subprocess.Popen(argv, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, env=environment,
                                     start_new_session=True)
            with self.lock:
                self.children.add(child)
            # a stop that came between the check above and the start must still reach this child
            if self.stopping.is_set():
                self._kill(child)
            try:
                code = child.wait()
            finally:
                with self.lock:
                    self.children.discard(child)
        if self.stopping.is_set():
            raise Interrupted("stopped while it ran")
        return code

    @staticmethod
    def _kill(child):
        try:
            os.killpg(child.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass

    def stop(self):
        """Kill every running child and cancel every queued job; returns how many children were killed."""
        self.stopping.set()
        with self.lock:
            running = list(self.children)
        for child in running:
            self._kill(child)
        self.executor.shutdown(wait=True, cancel_futures=True)
        return len(running)

    def close(self):
        self.executor.shutdown(wait=True)

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is None:
            self.close()
        else:
            self.stop()
        return False


def terminate_as_interrupt():
    """Treat SIGTERM as Ctrl-C, so that make or a CI runner that stops the command stops its children too."""
    def handler(number, frame):
        raise KeyboardInterrupt
    signal.signal(signal.SIGTERM, handler)
