"""Batch ngspice runs for the command benches."""

import re
import subprocess
from pathlib import Path

FATAL = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                   r"no such command|unable to open input file|could not find a valid modelname|"
                   r"too (few|many) parameters for subcircuit|undefined parameter", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def run(deck, folder, name, minutes=30):
    """Write deck to folder/name.sp, run ngspice in batch mode there and return the log text."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, timeout=minutes * 60)
    text = log.read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if done.returncode != 0 or bad:
        reason = bad[0] if bad else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice {path}: {reason}")
    return text


def top_level(folder, root):
    """The top level with its d_cosim image linked into the run folder.

    ngspice lowers the case of a sim_args path, so the image is reached through a link with a lower-case name."""
    folder, root = Path(folder), Path(root)
    image = root / "build" / "ta_cal.vvp"
    if not image.exists():
        raise SimulationError(f"{image} is missing; run make rtl")
    link = folder / "ta_cal.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    text = (root / "spice" / "taitune.spice").read_text()
    text = text.replace("$ROOT/build/ta_cal.vvp", "./ta_cal.vvp")
    path = folder / "taitune.spice"
    path.write_text(text)
    return path
