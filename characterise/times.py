"""Time of each bench and planted fault of a sign-off run, from its run folders' file times.

A run's time is from its first file written to its last, so the few seconds before its first file are not counted.
"""

import sys
from pathlib import Path


def span(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
    if not times:
        raise SystemExit(f"{folder}: no files")
    return min(times), max(times)


def benches(spec):
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [span(run) for run in bench.iterdir() if run.is_dir()]
        if not runs:
            raise SystemExit(f"{bench}: no runs")
        lengths = [end - start for start, end in runs]
        wall = max(end for _, end in runs) - min(start for start, _ in runs)
        rows.append((bench.name, len(runs), sum(lengths), max(lengths), wall))
    return rows


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/taitune")
    spec = root / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec}: no spec runs")
    print("| bench | runs | core seconds | longest run s | first start to last end s |")
    print("|---|---|---|---|---|")
    for name, count, total, longest, wall in benches(spec):
        print(f"| {name} | {count} | {total:.0f} | {longest:.0f} | {wall:.0f} |")
    faults = root / "faults"
    if faults.is_dir():
        print()
        print("| fault | bench | runs | core seconds | first start to last end s |")
        print("|---|---|---|---|---|")
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            inner = fault / "run" / "spec"
            if not inner.is_dir():
                raise SystemExit(f"{inner}: no spec runs")
            for name, count, total, _, wall in benches(inner):
                print(f"| {fault.name} | {name} | {count} | {total:.0f} | {wall:.0f} |")


if __name__ == "__main__":
    main()
