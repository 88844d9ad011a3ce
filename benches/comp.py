"""Gain compression at 6 dBm differential output, 2.4 GHz, from transients at the band's best code, and the peak of
the common-source drains there."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from taitune import decks, devices, measure, ngspice  # noqa: E402

from cal import code_sweep, sweep  # noqa: E402

BAND = 3
TARGET_DBM = 6.0
SMALL = 0.02
# drive in 1 dB steps from the small-signal estimate of 6 dBm out, for up to 4 dB of compression
STEPS_DB = [0, 1, 2, 3, 4]
RUN = 40e-9
WINDOW = 10e-9
# the bench current, 100 uA for 24 mA a side; the bias sweep outside CI sets it from 83.3 to 108.3 uA
BIAS_UA = float(os.environ.get("SIGNOFF_IBIAS_UA", "100"))
# top of the nfet_01v8 model range
DRAIN_RANGE = 1.95


def transients(header, netlist, top, dvdd, code, amplitudes, name, band=BAND, vectors="v(rf_outp) v(rf_outn)"):
    frequency = decks.centre(band)
    step = decks.time_step(frequency)
    runs = []
    for index, amplitude in enumerate(amplitudes):
        runs.append(f"""alterparam amplitude = {amplitude:.5g}
reset
tran {step:.4g} {RUN:.4g} 0 {step:.4g}
wrdata {name}_{index}.txt {vectors}
destroy all""")
    body = "\n".join(runs)
    return f"""* taitune compression at {frequency / 1e9:.1f} GHz
{decks.includes(header, netlist, ROOT, top)}
.param code={code} amplitude={SMALL}
{decks.core()}{decks.supplies(BIAS_UA)}{decks.band_pins(band, dvdd)}{decks.tone("{amplitude}", frequency)}
.option klu
.save {vectors}
.control
set wr_singlescale
set wr_vecnames
{body}
.endc
.end
"""


def drains(netlist, top):
    """The common-source drain vectors, outp side first, as the run's netlist names them."""
    text = Path(netlist).read_text() + Path(top).read_text()
    return devices.common_source_drains(devices.below(text, decks.core(), "ta_core"))


def waveform_peaks(folder, name, count, vectors):
    """Peak of each vector in the window of each run, one row a run."""
    rows = []
    for index in range(count):
        wave = measure.read_wrdata(folder / f"{name}_{index}.txt")
        rows.append([measure.peak(wave["time"], wave[vector], RUN - WINDOW, RUN) for vector in vectors])
    return np.array(rows)


def output_peaks(folder, name, count):
    frequency = decks.centre(BAND)
    peaks = []
    for index in range(count):
        wave = measure.read_wrdata(folder / f"{name}_{index}.txt")
        peaks.append(abs(measure.tone(wave["time"], wave["v(rf_outp)"] - wave["v(rf_outn)"], frequency, RUN - WINDOW, RUN)))
    return np.array(peaks)


def drive_ladder(header, netlist, top, dvdd, folder, name, steps):
    """The band's code of highest gain, its small-signal gain, and drives in steps from the estimate of 6 dBm out."""
    ngspice.run(sweep(BAND, header, netlist, top, dvdd), folder, f"{name}_sp")
    gains, _ = code_sweep(folder)
    code = int(np.argmax(gains))

    ngspice.run(transients(header, netlist, top, dvdd, code, [SMALL], "small"), folder, f"{name}_small")
    small_gain = measure.db(output_peaks(folder, "small", 1)[0] / SMALL)
    linear = measure.source_peak(TARGET_DBM - small_gain)
    return code, small_gain, np.array([linear * 10 ** (step / 20) for step in steps])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    top = ngspice.top_level(folder, ROOT)

    drain_vectors = drains(netlist, top)
    netlist = ngspice.merged(netlist, header, folder)
    code, small_gain, amplitudes = drive_ladder(header, netlist, top, dvdd, folder, "comp", STEPS_DB)
    vectors = " ".join(["v(rf_outp) v(rf_outn)", *drain_vectors])
    ngspice.run(transients(header, netlist, top, dvdd, code, amplitudes, "large", vectors=vectors), folder, "comp_large")
    output = output_peaks(folder, "large", len(amplitudes))
    gain = measure.db(output / amplitudes)
    power = measure.output_dbm(output)
    drain = waveform_peaks(folder, "large", len(amplitudes), drain_vectors)
    highest = drain.max(axis=1)
    reaching = measure.power_reaching(power, highest, DRAIN_RANGE)

    print(f"code = {code}")
    print(f"small_gain_db = {small_gain:.4g}")
    print(f"max_output_dbm = {power.max():.4g}")
    print(f"cs_drain_peak_max_drive_v = {highest[-1]:.4g}")
    if reaching is None:
        print("cs_drain_range_reached = 0")
    else:
        print(f"cs_drain_range_dbm = {reaching:.4g}")
        print("cs_drain_range_reached = 1")
    if power.max() < TARGET_DBM:
        # the output never reaches 6 dBm, so the compression and drain peak at the largest drive are lower bounds
        print(f"compression_db = {small_gain - gain[-1]:.4g}")
        print(f"cs_drain_peak_v = {highest[-1]:.4g}")
        print("reached_target = 0")
        return 0
    sides = [measure.value_at(power, drain[:, side], TARGET_DBM) for side in (0, 1)]
    print(f"compression_db = {measure.compression_at(power, gain, small_gain, TARGET_DBM):.4g}")
    print(f"cs_drain_peak_p_v = {sides[0]:.4g}")
    print(f"cs_drain_peak_n_v = {sides[1]:.4g}")
    print(f"cs_drain_peak_v = {max(sides):.4g}")
    print("reached_target = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
