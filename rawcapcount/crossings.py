"""Block benches at the crossings of the specification's ranges, run once outside CI."""

import argparse
import itertools
import subprocess
import sys
from pathlib import Path

CONFIG = Path("build/crossings/crossings.toml")
PROCESSES = ("ss", "ff", "sf", "fs")
TEMPS = (0, 70)
SUPPLIES = (1.62, 1.98)
PASSIVES = ("low", "high")


def corner_name(process, temp, vdd, passives):
    return f"{process}_{temp}c_{vdd:.2f}".replace(".", "v") + f"_{passives}_rc"


def corners():
    for process, temp, vdd, passives in itertools.product(PROCESSES, TEMPS, SUPPLIES, PASSIVES):
        yield corner_name(process, temp, vdd, passives), process, temp, vdd, passives


def write_config(path=CONFIG):
    """The project's configuration plus one corner for each crossing; signoff sim runs its benches there."""
    lines = [
        "# Written by python3 -m rawcapcount.crossings config; not committed.",
        'include = "signoff/rawcapcount.toml"',
        "",
    ]
    for name, process, temp, vdd, passives in corners():
        lines += [
            "[[corner]]",
            f'name = "{name}"',
            f'process = "{process}"',
            f"vdd = {vdd}",
            f"temp = {temp}",
            f'res = "{passives}"',
            f'cap = "{passives}"',
            "",
        ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["config", "run"])
    parser.add_argument("--bench", help="bench of signoff/rawcapcount.toml to run")
    parser.add_argument("--corner", action="append", help="crossing corner name, repeatable; default: all")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, help="signoff's folder for the runs")
    args = parser.parse_args(argv)

    write_config()
    if args.action == "config":
        print(CONFIG)
        return 0
    if not args.bench or not args.out:
        parser.error("run needs --bench and --out")
    names = args.corner or [name for name, *_ in corners()]
    command = ["signoff", "sim", str(CONFIG), args.bench, "--corner", ",".join(names), "-j", str(args.jobs),
               "--out", str(args.out)]
    return subprocess.run(command).returncode


if __name__ == "__main__":
    sys.exit(main())
