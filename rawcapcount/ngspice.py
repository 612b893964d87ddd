"""ngspice batch runs of the decks that a command bench writes, a fixed number at a time."""

import heapq
import itertools
import re
import subprocess
import threading
from concurrent.futures import Future

from rawcapcount.measure import MeasureError

# ngspice also prints a node named error in its operating point, in lower case
FAILURE = re.compile(r"^\s*(Error\b|ERROR\b|Fatal\b)|simulation\(s\) aborted|Timestep too small")

# signoff runs the five corners of every bench at once on CI's 8 cores, so a bench that took more than
# three would only queue behind the others; two or three keep the serial tails short.
WORKERS = 3

URGENT, LATER = 0, 1  # runs on the longest chain of a bench take a free worker first


def failures(text):
    return [line for line in text.splitlines() if FAILURE.search(line)]


class Stopped(MeasureError):
    """A run that was refused or ended because another run of the bench failed."""


class Workers:
    """Lets at most a fixed number of ngspice processes run, the most urgent waiting run first."""

    def __init__(self, count=WORKERS):
        self.count = count
        self.condition = threading.Condition()
        self.free = count
        self.waiting = []
        self.tickets = itertools.count()
        self.processes = set()
        self.failure = None

    def acquire(self, priority):
        with self.condition:
            ticket = (priority, next(self.tickets))
            heapq.heappush(self.waiting, ticket)
            self.condition.wait_for(lambda: self.failure or (self.free > 0 and self.waiting[0] == ticket))
            self.waiting.remove(ticket)
            heapq.heapify(self.waiting)
            self.condition.notify_all()
            if self.failure:
                raise Stopped(f"not run after an earlier failure: {self.failure}")
            self.free -= 1

    def release(self):
        with self.condition:
            self.free += 1
            self.condition.notify_all()

    def stop(self, failure):
        """Refuse every later run and end the ones in progress, after a run elsewhere failed."""
        with self.condition:
            if self.failure is not None or isinstance(failure, Stopped):
                return
            self.failure = failure
            for process in self.processes:
                process.kill()
            self.condition.notify_all()


WORKERS_OF_THIS_BENCH = Workers()
_thread = threading.local()


def workers_here():
    """The workers of the bench that started this thread, else the module's."""
    return getattr(_thread, "workers", None) or WORKERS_OF_THIS_BENCH


def run(folder, label, text, workers=None):
    """Run folder/label.sp in folder, keep its log as folder/label.log, and fail on any ngspice error."""
    workers = workers or workers_here()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{label}.sp"
    path.write_text(text)
    workers.acquire(getattr(_thread, "priority", URGENT))
    try:
        with workers.condition:
            if workers.failure is not None:
                raise Stopped(f"not run after an earlier failure: {workers.failure}")
            process = subprocess.Popen(["ngspice", "-b", str(path)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       text=True, cwd=folder)
            workers.processes.add(process)
        output, _ = process.communicate()
        with workers.condition:
            workers.processes.discard(process)
    finally:
        workers.release()
    (folder / f"{label}.log").write_text(output)
    if process.returncode != 0 and workers.failure is not None:
        raise Stopped(f"ended after an earlier failure: {workers.failure}")
    failed = failures(output)
    if process.returncode != 0 or failed:
        raise MeasureError(f"ngspice failed on {path}: {failed[:2] or process.returncode}")


def start(function, *args, priority=LATER, workers=None, **keywords):
    """Call function in a thread of its own and return its Future; its runs wait for a free worker.

    A failure stops every other run of the bench at once, so that the bench exits on the first error
    instead of finishing runs whose results it cannot use.
    """
    workers = workers or workers_here()
    future = Future()

    def body():
        _thread.priority, _thread.workers = priority, workers
        try:
            future.set_result(function(*args, **keywords))
        except BaseException as error:  # handed to whoever waits on the future
            workers.stop(error)
            future.set_exception(error)

    threading.Thread(target=body, daemon=True).start()
    return future


def result(future, workers=None):
    """The value of a started call; where a failure elsewhere stopped its runs, that failure."""
    workers = workers or workers_here()
    try:
        return future.result()
    except Stopped:
        raise workers.failure from None


def stop():
    """End whatever a bench left running as it exits, and give later runs fresh workers."""
    global WORKERS_OF_THIS_BENCH
    WORKERS_OF_THIS_BENCH.stop(MeasureError("the bench has ended"))
    WORKERS_OF_THIS_BENCH = Workers()
