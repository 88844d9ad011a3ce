import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "flow"
LOGS = RUN / "logs" / "sky130hd" / "ta_cal" / "base"
REPORTS = RUN / "reports" / "sky130hd" / "ta_cal" / "base"
RESULTS = RUN / "results" / "sky130hd" / "ta_cal" / "base"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}

SLACK = re.compile(r"^(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)$")


def count(data, key):
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"{key} is {value!r}, not a count")
    return value


def violations(path):
    """Routing DRC errors plus antenna violations, from the detailed route's metrics."""
    data = json.loads(Path(path).read_text())
    return count(data, "detailedroute__route__drc_errors") + count(data, "detailedroute__antenna__violating__nets")


def worst_slacks(path, corners=CORNERS):
    """Worst max-type (setup, recovery) and min-type (hold, removal) slack over the corners of a report_checks listing."""
    worst = {}
    kind = corner = None
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if line.startswith("Path Type:"):
            kind = line.split(":", 1)[1].strip()
        elif line.startswith("Corner:"):
            corner = line.split(":", 1)[1].strip()
        elif "slack" in line:
            match = SLACK.match(line)
            if not match:
                raise ValueError(f"unreadable slack line: {line!r}")
            if kind not in ("max", "min") or corner not in corners:
                raise ValueError(f"slack without a known path type and corner: {line!r}")
            key = (corner, kind)
            worst[key] = min(worst.get(key, math.inf), float(match.group(1)))
            kind = corner = None

    missing = [f"{corner} {kind}" for corner in corners for kind in ("max", "min") if (corner, kind) not in worst]
    if missing:
        raise ValueError("no paths for " + ", ".join(missing))
    return min(worst[c, "max"] for c in corners), min(worst[c, "min"] for c in corners)


def check_derates(path):
    """The SDC that the final timing read must derate early and late by 5 %."""
    found = {"early": set(), "late": set()}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        side = "early" if "-early" in words else "late" if "-late" in words else None
        if side is None:
            raise ValueError(f"derate with no side: {line!r}")
        try:
            found[side].add(float(words[-1]))
        except ValueError:
            raise ValueError(f"derate on objects, or no value: {line!r}") from None
    for side, value in DERATES.items():
        if found[side] != {value}:
            raise ValueError(f"{side} derates {sorted(found[side])}, expected {value}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build"))
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "flow.log"
    with open(log, "w") as out:
        run = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], stdout=out, stderr=subprocess.STDOUT)
    if run.returncode:
        sys.exit(f"the flow failed with status {run.returncode}, see {log}")

    try:
        found = violations(LOGS / "5_2_route.json")
        check_derates(RESULTS / "6_final.sdc")
        setup, hold = worst_slacks(REPORTS / "6_corners.rpt")
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"flow reports: {error}")

    print(f"violations = {found}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")


if __name__ == "__main__":
    main()
