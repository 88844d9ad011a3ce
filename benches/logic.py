import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ta_cal.sv"
LOOP_BENCH = ROOT / "tests" / "rtl" / "ta_cal_tb.sv"
RESET_BENCH = ROOT / "tests" / "rtl" / "ta_cal_reset_tb.sv"
MISSES = ROOT / "tests" / "cases" / "ta_cal_misses.txt"
TIMEOUT = 600

LOOP_SUMMARY = re.compile(r"(\d+) passed, (\d+) failed")
RESET_SUMMARY = re.compile(r"reset: (\d+) samples, (\d+) unknown, (\d+) failed")
METASTABLE = re.compile(r"metastable: comparison \d+ of codes \d+ and \d+, peak [0-9.]+, (\d+) draws: "
                        r"(\d+) end on \d+(?:, (\d+) on \d+)?, (\d+) on another code, (\d+) unknown, "
                        r"(\d+) other failures, \d+ bits settled")


class BenchError(Exception):
    pass


def summary(lines, pattern, bench):
    found = [match for match in map(pattern.fullmatch, lines) if match]
    if len(found) != 1:
        raise BenchError(f"{bench}: {len(found)} summary lines, want 1")
    return [int(value) for value in found[0].groups()]


def read_misses(path):
    return {line for line in Path(path).read_text().splitlines() if line.strip()}


def parse_loop(text, listed):
    """Returns the failing lines less the listed misses, the number of cases and the misses seen."""
    lines = text.splitlines()
    passed, failed = summary(lines, LOOP_SUMMARY, "loop bench")
    fails = [line for line in lines if line.startswith("fail:")]
    misses = [line for line in lines if line.startswith("miss:")]
    if failed != len(fails) + len(misses):
        raise BenchError(f"loop bench: {failed} failed in its summary, {len(fails) + len(misses)} printed")
    if passed + len(misses) == 0:
        raise BenchError("loop bench: no cases")
    unlisted = [line for line in misses if line not in listed]
    return fails + unlisted, passed + len(misses), misses


def parse_metastable(text):
    """Returns the count lines of the loop bench's metastable cases, whose outcomes must add up to the draws."""
    lines = [line for line in text.splitlines() if line.startswith("metastable:")]
    if not lines:
        raise BenchError("loop bench: no metastable counts")
    for line in lines:
        match = METASTABLE.fullmatch(line)
        if not match:
            raise BenchError(f"loop bench: unreadable metastable counts: {line}")
        draws, *outcomes = [int(value or 0) for value in match.groups()]
        if draws == 0 or sum(outcomes) != draws:
            raise BenchError(f"loop bench: metastable outcomes do not add up to the draws: {line}")
    return lines


def parse_reset(text):
    """Returns the unknown outputs, the failing lines and the number of samples."""
    lines = text.splitlines()
    samples, unknown, failed = summary(lines, RESET_SUMMARY, "reset test")
    unknowns = [line for line in lines if line.startswith("unknown:")]
    fails = [line for line in lines if line.startswith("fail:")]
    if unknown != len(unknowns) or failed != len(fails):
        raise BenchError("reset test: its summary disagrees with the lines printed")
    if samples == 0:
        raise BenchError("reset test: no samples")
    return unknowns, fails, samples


def simulate(bench, work):
    image = work / bench.stem
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), str(RTL)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{bench.name} does not compile:\n{compiled.stdout}{compiled.stderr}")
    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=TIMEOUT, cwd=work)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{bench.name} did not finish in {TIMEOUT} s")
    (work / f"{bench.stem}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{bench.name}: vvp exited with {run.returncode}\n{run.stdout[-2000:]}{run.stderr}")
    return run.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        listed = read_misses(MISSES)
        loop = simulate(LOOP_BENCH, work)
        failing, cases, misses = parse_loop(loop, listed)
        metastable = parse_metastable(loop)
        unknowns, reset_fails, samples = parse_reset(simulate(RESET_BENCH, work))
    except (BenchError, OSError) as error:
        sys.exit(f"logic: {error}")

    for line in failing + unknowns + reset_fails:
        print(line)
    for line in sorted(listed - set(misses)):
        print(f"listed but not seen: {line}")
    print(f"loop bench: {cases} cases, {sum(line in listed for line in misses)} listed misses")
    for line in metastable:
        print(line)
    print(f"reset test: {samples} samples")
    print(f"failures = {len(failing) + len(reset_fails)}")
    print(f"unknown_outputs = {len(unknowns)}")


if __name__ == "__main__":
    main()
