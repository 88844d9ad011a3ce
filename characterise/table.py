"""Print the tables of doc/crossings.md from the last `make crossings`.

The first table sets signoff's values.csv out by corner; the second gives each mismatch sample of the whole
circuit's calibration with its chosen and best code, from the run's printed figures.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/crossings/spec"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def number(text):
    try:
        return f"{float(text):.4g}"
    except ValueError:
        return text


def main():
    corners = [corner["name"] for corner in tomllib.loads((ROOT / "characterise/crossings.toml").read_text())["corner"]]
    table = {}
    with open(RUNS / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            corner, _, point = record["where"].partition(" ")
            corner = corner.rstrip(",")
            label = f"{record['row']} {point}".strip()
            table.setdefault(label, {})[corner] = f"{number(record['value'])} {record['unit']}".strip()

    print("| row | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for label, values in table.items():
        print(f"| {label} | " + " | ".join(values.get(corner, "-") for corner in corners) + " |")

    print()
    names = ("done_ns", "code", "best_code", "loss_db", "s22_db", "swing_v")
    print("| calibration run | " + " | ".join(names) + " |")
    print("|---|" + "---|" * len(names))
    for folder in sorted((RUNS / "cal").glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1])):
        log = (folder / "command.log").read_text(errors="replace").splitlines()
        figures = dict(match.groups() for match in map(FIGURE.match, log) if match)
        print(f"| {folder.name} | " + " | ".join(number(figures.get(name, "none")) for name in names) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
