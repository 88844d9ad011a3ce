"""Batch ngspice runs for the command benches."""

import re
import subprocess
from pathlib import Path

FATAL = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                   r"no such command|unable to open input file|could not find a valid modelname|"
                   r"too (few|many) parameters for subcircuit|undefined parameter", re.IGNORECASE)


MISMATCH_OFF = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.MULTILINE | re.IGNORECASE)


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


def merged(netlist, header, folder):
    """A copy of netlist in folder with each set of identical kit devices in parallel merged into one with m.

    Devices with every pin on one node are left out. Magic extracts every block of fingers as a device of its own,
    and the array switches alone are 120 devices on 4 pairs of nets. Merging is exact only without mismatch, where
    no copy draws its own deviation, so the netlist is returned as it is unless the header turns mismatch off."""
    netlist = Path(netlist)
    if not MISMATCH_OFF.search(Path(header).read_text()):
        return netlist
    lines, groups = [], {}
    for line in netlist.read_text().replace("\n+", " ").splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword in (".subckt", ".ends", ".end"):
            lines += [first + f" m={count}" * (count > 1) for first, count in groups.values()]
            groups = {}
        models = [index for index, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__")]
        if keyword.startswith("x") and models:
            pins = words[1:models[0]]
            if len(set(pins)) == 1:
                continue
            # schematic devices carry their own m and mult, and are kept as drawn
            if not any(word.lower().startswith(("m=", "mult=")) for word in words):
                key = " ".join(words[1:])
                first, count = groups.get(key, (line, 0))
                groups[key] = (first, count + 1)
                continue
        lines.append(line)
    lines += [first + f" m={count}" * (count > 1) for first, count in groups.values()]
    path = Path(folder) / f"{netlist.stem}.merged.spice"
    path.write_text("\n".join(lines) + "\n")
    return path
