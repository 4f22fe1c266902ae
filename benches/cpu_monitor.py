# ------------------------------------------------------------------------------
# cpu_monitor.py    CPU time of every process under the sign-off folders
# ------------------------------------------------------------------------------
"""Sample /proc until stopped, and write the CPU time of each process seen.

    python3 benches/cpu_monitor.py OUTPUT.csv PREFIX [PREFIX ...]

A process is kept when its working folder or its SIGNOFF_DIR starts with one
of the prefixes. Each sample reads its user plus system time, and the last sample
before it ends is what is written, so a process loses at most one period
(0.2 s) and one that lives less than a period can be missed. SIGTERM or
SIGINT writes OUTPUT.csv (folder, command, seconds) and exits.
"""
import csv
import os
import signal
import sys
import time
from pathlib import Path

PERIOD = 0.2
TICK = os.sysconf("SC_CLK_TCK")


def stat(pid):
    """(command, start tick, CPU seconds) of a process, or None once it has gone."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    command = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    # fields[0] is the state, so utime, stime and starttime are 11, 12 and 19
    return command, int(fields[19]), (int(fields[11]) + int(fields[12])) / TICK


def folder(pid, prefixes):
    """The sign-off folder that a process works for, or None."""
    try:
        environment = Path(f"/proc/{pid}/environ").read_bytes().split(b"\0")
        cwd = os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        return None
    for entry in environment:
        if entry.startswith(b"SIGNOFF_DIR="):
            value = os.path.realpath(entry.split(b"=", 1)[1].decode(errors="replace"))
            if value.startswith(prefixes):
                return value
    return cwd if cwd.startswith(prefixes) else None


def main():
    output, prefixes = Path(sys.argv[1]), tuple(sys.argv[2:])
    if not prefixes:
        sys.exit("usage: cpu_monitor.py OUTPUT.csv PREFIX [PREFIX ...]")
    seen = {}
    # A process is looked at again once it has run another program, since
    # a child is first seen in its parent's folder until it has exec'd.
    skipped = {}

    def finish(*_):
        output.parent.mkdir(parents=True, exist_ok=True)
        with open(output, "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["folder", "command", "seconds"])
            for place, command, seconds in seen.values():
                writer.writerow([place, command, f"{seconds:.2f}"])
        sys.exit(0)

    signal.signal(signal.SIGTERM, finish)
    signal.signal(signal.SIGINT, finish)
    me = os.getpid()
    while True:
        for entry in os.scandir("/proc"):
            if not entry.name.isdigit() or int(entry.name) == me:
                continue
            pid = int(entry.name)
            found = stat(pid)
            if found is None:
                continue
            command, start, seconds = found
            key = (pid, start)
            if skipped.get(key) == command:
                continue
            if key not in seen:
                place = folder(pid, prefixes)
                if place is None:
                    skipped[key] = command
                    continue
                seen[key] = [place, command, seconds]
            seen[key][2] = seconds
        time.sleep(PERIOD)


if __name__ == "__main__":
    main()
