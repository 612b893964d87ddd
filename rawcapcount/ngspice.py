"""One ngspice batch run of a deck that a command bench wrote."""

import re
import subprocess

from rawcapcount.measure import MeasureError

# ngspice also prints a node named error in its operating point, in lower case
FAILURE = re.compile(r"^\s*(Error\b|ERROR\b|Fatal\b)|simulation\(s\) aborted|Timestep too small")


def failures(text):
    return [line for line in text.splitlines() if FAILURE.search(line)]


def run(folder, label, text):
    """Run folder/label.sp in folder, keep its log as folder/label.log, and fail on any ngspice error."""
    path = folder / f"{label}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    (folder / f"{label}.log").write_text(done.stdout + done.stderr)
    failed = failures(done.stdout + done.stderr)
    if done.returncode != 0 or failed:
        raise MeasureError(f"ngspice failed on {path}: {failed[:2] or done.returncode}")
