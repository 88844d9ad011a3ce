"""Print the tables of doc/crossings.md from the last `make crossings`, with `model_sweep` those of the
datasheet from the last `make model-sweep`, with `bus` the core with and without the output bus from the last
`make bus`, or with `ratings` the maximum ratings from the last `make ratings`.

The first table sets signoff's values.csv out by corner. For the crossings the second gives each mismatch sample
of the whole circuit's calibration with its chosen and best code; for the model sweep it counts each corner's
samples and the ones that printed no figures, and gives the spread of the others' loss and offsets (3 sigma and
sigma with the sample deviation, as signoff takes them), from the runs' printed figures.
"""

import csv
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def number(text):
    try:
        return f"{float(text):.4g}"
    except ValueError:
        return text


def by_corner(runs, config):
    corners = [corner["name"] for corner in tomllib.loads(config.read_text())["corner"]]
    table = {}
    with open(runs / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            corner, _, point = record["where"].partition(" ")
            corner = corner.rstrip(",")
            label = f"{record['row']} {point}".strip()
            table.setdefault(label, {})[corner] = f"{number(record['value'])} {record['unit']}".strip()

    print("| row | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for label, values in table.items():
        print(f"| {label} | " + " | ".join(values.get(corner, "-") for corner in corners) + " |")
    return corners


def figures(folder):
    log = (folder / "command.log").read_text(errors="replace").splitlines() if (folder / "command.log").exists() else []
    return dict(match.groups() for match in map(FIGURE.match, log) if match)


def samples(runs, corner):
    return sorted(runs.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))


def crossings():
    runs = ROOT / "build/signoff/crossings/spec"
    by_corner(runs, ROOT / "characterise/crossings.toml")
    print()
    names = ("done_ns", "code", "best_code", "loss_db", "s22_db", "swing_v")
    print("| calibration run | " + " | ".join(names) + " |")
    print("|---|" + "---|" * len(names))
    for folder in samples(runs / "cal", "*"):
        found = figures(folder)
        print(f"| {folder.name} | " + " | ".join(number(found.get(name, "none")) for name in names) + " |")


def model_sweep():
    runs = ROOT / "build/signoff/model_sweep/spec"
    corners = by_corner(runs, ROOT / "characterise/model.toml")
    print()
    print("| corner | samples | without figures | mean loss (dB) | loss, 3 sigma (dB) | largest loss (dB) | "
          "comparator offset, sigma (mV) | detector offset, sigma (mV) | detector offset off centre, sigma (mV) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner in corners:
        folders = samples(runs / "model", corner)
        found = [each for each in map(figures, folders) if "loss_db" in each]
        loss, comparator, detector, off = ([float(each[name]) for each in found]
                                           for name in ("loss_db", "comparator_offset_mv", "detector_offset_mv",
                                                        "detector_offset_off_mv"))
        if len(found) < 2:
            print(f"| {corner} | {len(folders)} | {len(folders) - len(found)} | - | - | - | - | - | - |")
            continue
        print(f"| {corner} | {len(folders)} | {len(folders) - len(found)} | {number(statistics.mean(loss))} | "
              f"{number(statistics.mean(loss) + 3 * statistics.stdev(loss))} | {number(max(loss))} | "
              f"{number(statistics.stdev(comparator))} | {number(statistics.stdev(detector))} | "
              f"{number(statistics.stdev(off))} |")


def corner_settings(config):
    return [{key: value for key, value in corner.items()} for corner in tomllib.loads(config.read_text())["corner"]]


def core_runs(folder):
    """{(corner, band): {row: value}} from a bus run's values.csv."""
    found = {}
    with open(folder / "spec/values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            corner, _, point = record["where"].partition(" ")
            band = re.fullmatch(r"band=(\d+)(\.0)?", point)
            if not band:
                raise ValueError(f"{folder}: unexpected point {record['where']!r}")
            found.setdefault((corner.rstrip(","), int(band.group(1))), {})[record["row"]] = float(record["value"])
    return found


def bus():
    runs = ROOT / "build/bus"
    corners = [corner["name"] for corner in corner_settings(ROOT / "characterise/bus.toml")]
    if corner_settings(ROOT / "characterise/bus.toml") != corner_settings(ROOT / "characterise/crossings.toml"):
        print("characterise/bus.toml and characterise/crossings.toml differ in their corners", file=sys.stderr)
        return 1
    try:
        estimate = (runs / "estimate.txt").read_text().split("\n", 1)[1].split()
        plain, with_bus = core_runs(runs / "plain"), core_runs(runs / "with_bus")
    except (OSError, ValueError, IndexError) as error:
        print(f"no table: {error}", file=sys.stderr)
        return 1

    print(f"bus estimate per side (side L_nH R_ohm): {' '.join(estimate)}")
    print()
    print("| corner | band | code | code with bus | S22 (dB) | S22 with bus (dB) | gain (dB) | gain with bus (dB) | "
          "codes to spare (below, above) | codes to spare with bus |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    missing, ends, worst_s22, worst_gain = 0, ([], []), [], []
    for corner in corners:
        for band in range(4):
            values = [each.get((corner, band), {}) for each in (plain, with_bus)]
            cells = []
            for row in ("core_code", "core_match", "core_gain"):
                for found in values:
                    if row in found:
                        cells.append(f"{found[row]:.0f}" if row == "core_code" else f"{found[row]:.2f}")
                    else:
                        cells.append("none")
                        missing += 1
            for found, at_end in zip(values, ends):
                code = found.get("core_code")
                cells.append("none" if code is None else f"{code:.0f}, {15 - code:.0f}")
                if code is not None and min(code, 15 - code) < 1:
                    at_end.append(f"{corner} band {band}")
            if "core_match" in values[1]:
                worst_s22.append((values[1]["core_match"], f"{corner} band {band}"))
            if "core_gain" in values[1]:
                worst_gain.append((values[1]["core_gain"], f"{corner} band {band}"))
            print(f"| {corner} | {band} | " + " | ".join(cells) + " |")
    print()
    for label, at_end in zip(("without the bus", "with the bus"), ends):
        print(f"at an end of the array {label}: {len(at_end)} of {4 * len(corners)}"
              + (f" ({', '.join(at_end)})" if at_end else ""))
    if worst_s22:
        print(f"worst S22 with the bus: {max(worst_s22)[0]:.2f} dB ({max(worst_s22)[1]})")
        print(f"least gain with the bus: {min(worst_gain)[0]:.2f} dB ({min(worst_gain)[1]})")
    if missing:
        print(f"{missing} figures missing", file=sys.stderr)
        return 1
    return 0


def ratings(runs=None):
    runs = runs or ROOT / "build/signoff/ratings/spec"
    corners = [corner["name"] for corner in tomllib.loads((ROOT / "characterise/ratings.toml").read_text())["corner"]]
    missing = 0
    print("| corner | code | OP1dB (dBm) | rated output (dBm) | limited by | common-source drain at OP1dB (V) |")
    print("|---|---|---|---|---|---|")
    for corner in corners:
        log = runs / "ratings" / corner / "command.log"
        if not log.exists():
            print(f"| {corner} | - | - | - | not run | - |")
            missing += 1
            continue
        found = figures(log.parent)
        limit = [line[len("limited by "):] for line in log.read_text(errors="replace").splitlines() if line.startswith("limited by ")]
        rated = number(found.get("rated_dbm", "none"))
        if found.get("rated_within_sweep") == "0":
            rated = f"above {rated}"
        print(f"| {corner} | {found.get('code', '-')} | {number(found.get('op1db_dbm', 'none'))} | {rated} | "
              f"{limit[0] if limit else 'none in the sweep'} | {number(found.get('cs_vds_op1db_v', 'none'))} |")
    print()
    groups = ("cs", "cascode", "array_switch", "switch_end", "feedback_switch")
    print("| corner | " + " | ".join(f"{group} VDS, VGS, VGD at OP1dB (V)" for group in groups) + " |")
    print("|---|" + "---|" * len(groups))
    for corner in corners:
        found = figures(runs / "ratings" / corner)
        cells = [", ".join(number(found.get(f"{group}_{name}_op1db_v", "-")) for name in ("vds", "vgs", "vgd"))
                 for group in groups]
        print(f"| {corner} | " + " | ".join(cells) + " |")
    if missing:
        print(f"{missing} corners not run", file=sys.stderr)
        return 1
    return 0


def main():
    tables = {"crossings": crossings, "model_sweep": model_sweep, "bus": bus, "ratings": ratings}
    choice = sys.argv[1] if len(sys.argv) > 1 else "crossings"
    if choice not in tables:
        print(f"unknown table {choice}: {', '.join(tables)}", file=sys.stderr)
        return 2
    return tables[choice]() or 0


if __name__ == "__main__":
    sys.exit(main())
