"""Draw the datasheet's plots from the runs of `make datasheet` and the sign-off: plots.py OUTPUT_FOLDER."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from taitune import measure  # noqa: E402

RUNS = ROOT / "build/signoff/datasheet/spec"
SIGNOFF = ROOT / "build/signoff/taitune/spec"
BANDS = (0, 1, 2, 3)
SIZE = (6.4, 3.6)


def band_folder(band):
    folder = RUNS / "datasheet" / f"tt_band_{band}"
    if not folder.is_dir():
        raise SystemExit(f"{folder} is missing: run make datasheet first")
    return folder


def chosen_code(folder):
    for line in (folder / "command.log").read_text().splitlines():
        if line.startswith("code = "):
            return int(line.split("=")[1])
    raise SystemExit(f"{folder}/command.log prints no code")


def s_parameters(output):
    figure, (match, gain) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]))
    for band in BANDS:
        folder = band_folder(band)
        data = measure.read_wrdata(folder / "sp_frequency.txt")
        differential, _ = measure.mixed_mode(measure.s_matrix(data))
        frequency = data["frequency"].real / 1e9
        label = f"band {band}, code {chosen_code(folder)}"
        match.plot(frequency, measure.db(differential[:, 1, 1]), label=label)
        gain.plot(frequency, measure.db(differential[:, 1, 0]), label=label)
    match.axhline(-8, color="grey", linestyle="--", linewidth=0.8)
    match.set(xlabel="frequency (GHz)", ylabel="Sdd22 (dB)", ylim=(-40, 0))
    gain.set(xlabel="frequency (GHz)", ylabel="transducer gain Sdd21 (dB)")
    for axes in (match, gain):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "s_parameters.png", dpi=90)


def codes(output):
    figure, axes = plt.subplots(figsize=SIZE)
    for band in BANDS:
        folder = band_folder(band)
        code, gain, _ = np.loadtxt(folder / "datasheet_codes.txt", unpack=True)
        chosen = chosen_code(folder)
        line, = axes.plot(code, gain, marker=".", label=f"band {band}")
        axes.plot(chosen, gain[chosen], marker="o", fillstyle="none", color=line.get_color())
    axes.set(xlabel="code", ylabel="transducer gain at the band centre (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "codes.png", dpi=90)


def calibration(output, band=1):
    wave = measure.read_wrdata(band_folder(band) / "cal_tran.txt")
    time = wave["time"] * 1e9
    dvdd = wave["v(cal_en)"].max()
    code = sum((wave[f"v(code{bit})"] > dvdd / 2).astype(int) << bit for bit in range(4))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], SIZE[1] * 1.3))
    top.plot(time, wave["v(rf_outp)"] - wave["v(rf_outn)"], linewidth=0.3)
    top.set(ylabel="output (V)")
    bottom.step(time, code, where="post", label="code")
    bottom.plot(time, 15 * (wave["v(done)"] > dvdd / 2), label="done")
    bottom.plot(time, 15 * (wave["v(cal_en)"] > dvdd / 2), linestyle=":", label="cal_en")
    bottom.set(xlabel="time (ns)", ylabel="code")
    bottom.legend(fontsize=7)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "calibration.png", dpi=90)


def compression(output):
    figure, axes = plt.subplots(figsize=SIZE)
    for band in BANDS:
        _, power, gain, _, _ = np.loadtxt(band_folder(band) / "datasheet_power.txt", unpack=True)
        axes.plot(power, gain - gain[0], marker=".", label=f"band {band}")
    axes.axvline(6, color="grey", linestyle="--", linewidth=0.8)
    axes.set(xlabel="differential output power (dBm)", ylabel="gain change (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "compression.png", dpi=90)


def stability(output):
    figure, axes = plt.subplots(figsize=SIZE)
    for folder in sorted((RUNS / "stab").iterdir()):
        least = None
        for path in sorted(folder.glob("sp_b*_c*.txt")):
            data = measure.read_wrdata(path)
            differential, common = measure.mixed_mode(measure.s_matrix(data))
            factor = np.minimum(measure.mu(differential), measure.mu(common))
            least = factor if least is None else np.minimum(least, factor)
        if least is None:
            raise SystemExit(f"{folder} holds no S-parameter runs")
        axes.semilogx(data["frequency"].real, least, label=folder.name)
    axes.axhline(1, color="grey", linestyle="--", linewidth=0.8)
    axes.set(xlabel="frequency (Hz)", ylabel="least mu over bands and codes", ylim=(0.99, 1.25))
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "stability.png", dpi=90)


def agreement(output, corner="tt"):
    log = SIGNOFF / "model" / corner / "command.log"
    if not log.is_file():
        raise SystemExit(f"{log} is missing: run the sign-off (make signoff) first")
    codes, model, transistors, chosen = [], [], [], {}
    for line in log.read_text().splitlines():
        if line.startswith("# band 1 code ") and "s22 model" in line:
            words = line.replace(",", "").replace(":", "").split()
            codes.append(int(words[4]))
            model.append(float(words[7]))
            transistors.append(float(words[10]))
        for name in ("model_code_held", "transistor_code"):
            if line.startswith(f"{name} = "):
                chosen[name] = int(line.split("=")[1])
    if len(codes) != 16 or len(chosen) != 2:
        raise SystemExit(f"{log} does not hold the band 1 codes and both chosen codes")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(codes, transistors, marker=".", label="transistors (extracted core)")
    axes.plot(codes, model, linestyle="--", label="model")
    axes.plot(chosen["transistor_code"], transistors[chosen["transistor_code"]], marker="o", fillstyle="none",
              color="black", label=f"transistor loop: code {chosen['transistor_code']}")
    axes.plot(chosen["model_code_held"], model[chosen["model_code_held"]], marker="x", color="black",
              label=f"model replay: code {chosen['model_code_held']}")
    axes.set(xlabel="code", ylabel="Sdd22 at 2.0 GHz (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "agreement.png", dpi=90)


def main():
    output = Path(sys.argv[1])
    s_parameters(output)
    codes(output)
    calibration(output)
    compression(output)
    stability(output)
    agreement(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
