# ------------------------------------------------------------------------------
# wall_times.py    wall time of every bench run of a sign-off
# ------------------------------------------------------------------------------
"""Print the wall time of each bench run that signoff left under build/signoff.

signoff writes a run's netlist (cells.spice) first and its logs last, so a
run's wall time is the newest file's time less the netlist's. The times are
those of a loaded machine, with every bench sharing the cores.
"""
import sys
from pathlib import Path


def runs(folder):
    for netlist in sorted(Path(folder).glob("*/spec/*/*/cells.spice")):
        run = netlist.parent
        newest = max(path.stat().st_mtime for path in run.rglob("*") if path.is_file())
        yield run.parent.parent.parent.name, run.parent.name, run.name, newest - netlist.stat().st_mtime


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/signoff"
    found = list(runs(folder))
    if not found:
        sys.exit(f"no bench runs under {folder}")
    benches = {}
    for config, bench, point, seconds in found:
        benches.setdefault((config, bench), []).append(seconds)
    print(f"{'configuration':<18}{'bench':<20}{'runs':>5}{'longest (s)':>13}{'sum (s)':>10}")
    for (config, bench), times in sorted(benches.items()):
        print(f"{config:<18}{bench:<20}{len(times):>5}{max(times):>13.0f}{sum(times):>10.0f}")


if __name__ == "__main__":
    main()
