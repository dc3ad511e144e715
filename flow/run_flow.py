#!/usr/bin/env python3
"""Quiet flow runner."""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

# The OpenROAD-flow-scripts write this line at the end of every step's log.
ELAPSED = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\.", re.M)
TAIL_LINES = 40


class FlowLogError(ValueError):
    """A step log that the runner cannot read."""


def step_seconds(text: str, name: str) -> float | None:
    """The elapsed time of one step log, or None when the step did not finish."""
    found = ELAPSED.findall(text)
    if len(found) > 1:
        raise FlowLogError(f"{name}: {len(found)} 'Elapsed time' lines")
    if not found:
        if "Elapsed time" in text:
            raise FlowLogError(f"{name}: unread 'Elapsed time' line")
        return None
    hours, minutes, seconds = found[0]
    return int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)


def steps(logs: Path) -> list[tuple[str, float | None]]:
    """Each step log in the flow's order, with its time."""
    return [(p.stem, step_seconds(p.read_text(errors="replace"), p.name)) for p in sorted(logs.glob("*.log"))]


def tail(path: Path, count: int = TAIL_LINES) -> list[str]:
    return path.read_text(errors="replace").splitlines()[-count:] if path.is_file() else []


def run(directory: Path, command: list[str]) -> int:
    """Run COMMAND with its output in DIRECTORY/flow.log; print a line a step, and the log's tail on failure."""
    shutil.rmtree(directory, ignore_errors=True)
    directory.mkdir(parents=True)
    log = directory / "flow.log"
    print(f"flow: {' '.join(command[:1] + command[-1:])} into {directory}, log {log}", flush=True)
    start = time.monotonic()
    with open(log, "w") as fh:
        try:
            code = subprocess.run(command, stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
        except OSError as e:
            print(f"flow: cannot run {command[0]}: {e}", file=sys.stderr)
            return 2

    # print each step and its time
    done = 0.0
    try:
        found = steps(directory / "logs")
    except FlowLogError as e:
        print(f"flow: {e}", file=sys.stderr)
        found, code = [], code or 2
    for name, seconds in found:
        if seconds is None:
            print(f"flow: {name:<28} did not finish")
            code = code or 1
        else:
            print(f"flow: {name:<28} {seconds:7.2f} s")
            done += seconds
    if not found:
        print("flow: no step log written", file=sys.stderr)
        code = code or 1
    if code:
        print(f"flow: failed (exit {code}); the last {TAIL_LINES} lines of {log}:", file=sys.stderr)
        for line in tail(log):
            print(f"  {line}", file=sys.stderr)
        return code
    print(f"flow: {len(found)} steps, {done:.1f} s in the steps and {time.monotonic() - start:.1f} s in all")
    return 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--dir", required=True, type=Path, help="the flow's results folder, emptied first")
    ap.add_argument("command", nargs=argparse.REMAINDER, help="the flow command, after --")
    args = ap.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        ap.error("no flow command after --")
    return run(args.dir, command)


if __name__ == "__main__":
    sys.exit(main())
