"""Runs one bench through signoff sim and prints its progress and its rows."""

import argparse
import subprocess
import sys
import time
from pathlib import Path

PROGRESS = "progress:"
POLL_S = 2.0


class LogFollower:
    """New progress lines of every run log under a folder, each named by its run."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.read_to = {}

    def poll(self):
        lines = []
        for log in sorted(self.folder.glob("*/run.log")):
            with open(log, errors="replace") as handle:
                handle.seek(self.read_to.get(log, 0))
                text = handle.read()
            # Leave a line that is still being written for the next poll
            complete = text[:text.rfind("\n") + 1]
            self.read_to[log] = self.read_to.get(log, 0) + len(complete.encode(errors="replace"))
            run = log.parent.name
            lines += [f"{run}: {line.strip()[len(PROGRESS):].strip()}" for line in complete.splitlines()
                      if line.strip().startswith(PROGRESS)]
        return lines


def summary(output):
    """The lines of signoff's output that name a row, and its closing note; none is an error."""
    lines = output.splitlines()
    rows = [line for line in lines if line.startswith("row ")]
    if not rows:
        raise ValueError("signoff printed no row")
    return rows + [line for line in lines if line.startswith("Not a sign-off")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", help="run folder (default build/signoff/follow_BENCH)")
    args = parser.parse_args(argv)
    out = Path(args.out or f"build/signoff/follow_{args.bench}")

    command = ["signoff", "sim", args.config, args.bench, "--corner", args.corner, "--out", str(out)]
    print(" ".join(command), flush=True)
    follower = LogFollower(out / "spec" / args.bench)

    # Keep signoff's own output in a file beside the run folder, which signoff empties
    record = out.with_name(out.name + ".log")
    record.parent.mkdir(parents=True, exist_ok=True)
    with open(record, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT)
        while process.poll() is None:
            time.sleep(POLL_S)
            for line in follower.poll():
                print(line, flush=True)
    for line in follower.poll():
        print(line, flush=True)
    output = record.read_text(errors="replace")

    try:
        lines = summary(output)
    except ValueError as error:
        print(output, end="")
        print(f"follow {args.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return process.returncode


if __name__ == "__main__":
    sys.exit(main())
