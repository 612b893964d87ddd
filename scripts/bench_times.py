"""Per-bench ngspice time, summed over every run of a signoff output folder.

Each run is one ngspice process on one thread, so its elapsed time stands for its CPU time on an
unloaded core; on a loaded machine it is an upper bound.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

FOUND = re.compile(r"^Total elapsed time \(seconds\) = (\S+)", re.M)


def main(folder):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        print(f"no bench runs under {spec}")
        return 1
    seconds, runs = defaultdict(float), defaultdict(int)
    # Command benches keep their runs in folders below the corner's own.
    for log in sorted(spec.glob("*/*/**/*.log")):
        bench = log.relative_to(spec).parts[0]
        for value in FOUND.findall(log.read_text(errors="replace")):
            seconds[bench] += float(value)
            runs[bench] += 1
    if not seconds:
        print(f"no ngspice elapsed time in the logs under {spec}")
        return 1
    print("bench       ngspice runs   CPU (min, one thread a run, from elapsed time)")
    for bench in sorted(seconds):
        print(f"{bench:<12}{runs[bench]:>12}{seconds[bench] / 60:>20.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/rawcapcount"))
