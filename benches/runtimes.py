"""Prints how long each simulation of a signoff run took, longest first.

python3 benches/runtimes.py build/signoff/NAME [...]

A deck's run folder holds run.log.cmd, written as ngspice starts, and run.log, written until it
ends, so their modification times bound the run; a command bench's holds command.log.cmd and
command.log in the same way. A folder without either pair is reported as unreadable, never
skipped, and the script then exits non-zero.
"""
import os
import sys

# a deck's log, then a command bench's
LOGS = ("run.log", "command.log")


def runs(root):
    """(seconds, name) for each run folder under root/spec; None for a folder it cannot read."""
    spec = os.path.join(root, "spec")
    found = []
    for bench in sorted(os.listdir(spec)):
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        for run in sorted(os.listdir(folder)):
            where = os.path.join(folder, run)
            pairs = [(os.path.join(where, f"{log}.cmd"), os.path.join(where, log))
                     for log in LOGS]
            bounds = next(((start, end) for start, end in pairs
                           if os.path.isfile(start) and os.path.isfile(end)), None)
            if bounds is None:
                found.append((None, f"{bench} {run}"))
                continue
            start, end = bounds
            found.append((os.path.getmtime(end) - os.path.getmtime(start), f"{bench} {run}"))
    return found


def main(roots):
    status = 0
    for root in roots:
        found = runs(root)
        if not found:
            print(f"{root}: no runs found")
            status = 1
        print(f"run times in {root}, longest first:")
        for seconds, name in sorted(found, key=lambda item: -(item[0] or 0)):
            if seconds is None:
                print(f"  {name}: unreadable, no run.log or command.log with its .cmd")
                status = 1
            else:
                print(f"  {name}: {seconds / 60:.1f} min")
        total = sum(seconds for seconds, _ in found if seconds)
        print(f"  {len(found)} runs, {total / 60:.1f} core-minutes in all")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
