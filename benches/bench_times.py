# ------------------------------------------------------------------------------
# bench_times.py    wall and CPU time of every sign-off bench and check
# ------------------------------------------------------------------------------
"""Print the wall and CPU time of each bench run and layout check of a sign-off.

    python3 benches/bench_times.py build/signoff build/logs/cpu.csv

signoff writes a run's netlist (cells.spice) first and its logs last, so a
run's wall time is the newest file's time less the netlist's. The CPU times
come from benches/cpu_monitor.py, which sampled every process that worked in
a sign-off folder. A bench's CPU is that of the processes inside its runs'
folders; the rest of a configuration's CPU (extraction, DRC, LVS, planted
faults) is listed under its first folder below the configuration.
"""
import csv
import sys
from pathlib import Path


def runs(folder):
    """(configuration, bench, point, wall seconds, run folder) of every bench run."""
    for netlist in sorted(Path(folder).glob("*/spec/*/*/cells.spice")):
        run = netlist.parent
        newest = max(path.stat().st_mtime for path in run.rglob("*") if path.is_file())
        yield run.parent.parent.parent.name, run.parent.name, run.name, newest - netlist.stat().st_mtime, run


def processes(path):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        sys.exit(f"{path}: no process was sampled")
    return [(Path(row["folder"]).resolve(), float(row["seconds"])) for row in rows]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: bench_times.py SIGNOFF_FOLDER CPU_CSV")
    folder, samples = Path(sys.argv[1]).resolve(), processes(sys.argv[2])
    found = list(runs(folder))
    if not found:
        sys.exit(f"no bench runs under {folder}")

    owners = {run.resolve(): (config, bench) for config, bench, _, _, run in found}
    cpu, unplaced = {}, 0.0
    for place, seconds in samples:
        owner = next((owners[parent] for parent in (place, *place.parents) if parent in owners), None)
        if owner is None:
            try:
                relative = place.relative_to(folder).parts
            except ValueError:
                unplaced += seconds
                continue
            owner = (relative[0], relative[1] if len(relative) > 1 else "")
        cpu[owner] = cpu.get(owner, 0.0) + seconds

    benches = {}
    for config, bench, _, seconds, _ in found:
        benches.setdefault((config, bench), []).append(seconds)
    print(f"{'configuration':<18}{'bench or check':<20}{'runs':>5}{'longest (s)':>13}{'wall sum (s)':>14}"
          f"{'CPU (s)':>10}")
    for key in sorted(set(benches) | set(cpu)):
        times = benches.get(key, [])
        longest = f"{max(times):.0f}" if times else ""
        total = f"{sum(times):.0f}" if times else ""
        print(f"{key[0]:<18}{key[1]:<20}{len(times) or '':>5}{longest:>13}{total:>14}{cpu.get(key, 0.0):>10.0f}")
    print(f"sampled CPU {sum(cpu.values()) + unplaced:.0f} s, of which {unplaced:.0f} s outside {folder}")


if __name__ == "__main__":
    main()
