"""Calibration of the whole circuit in one band, then S-parameters at the chosen code and at every code."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from taitune import decks, measure, ngspice  # noqa: E402

CLOCK_PERIOD = 20e-9
ENABLE_AT = 20e-9
STOP_AT = 1100e-9
AFTER_DONE = 30e-9
# open-circuit peak of each 50 ohm source, for 0.3 to 0.45 V peak per side at the output
TONE = 0.25
# Steps per RF period. A fixed step reads every reactance slightly high in frequency, 0.14 % at these two
# (0.55 % for gear at 48), which leaned the loop one code low in near-ties; gear also damps the tone.
TRAPEZOIDAL_STEPS = 48
GEAR_STEPS = 96
# The trapezoidal rule can stall at steps near 1e-17 s without reaching ngspice's smallest step, which is 1e-11 of
# the largest, so every WINDOW points must advance at least a quarter of WINDOW full steps or the run stops.
WINDOW = 1000


def transient(band, header, netlist, top, dvdd, gear=False):
    frequency = decks.centre(band)
    step = decks.time_step(frequency, GEAR_STEPS if gear else TRAPEZOIDAL_STEPS)
    return f"""* taitune calibration, band {band}
{decks.includes(header, netlist, ROOT, top)}
xchip rf_inp rf_inn rf_outp rf_outn ibias clk cal_en band0 band1 code0 code1 code2 code3 done avdd dvdd 0 taitune
{decks.supplies()}{decks.band_pins(band, dvdd)}{decks.tone(TONE, frequency)}
* clock and enable from 50 ohm with real edges
vclock clock_s 0 pulse(0 {dvdd} 5n 200p 200p {CLOCK_PERIOD / 2 - 200e-12:.4g} {CLOCK_PERIOD:.4g})
rclock clock_s clk 50
venable enable_s 0 pulse(0 {dvdd} {ENABLE_AT:.4g} 200p 200p 10u 20u)
renable enable_s cal_en 50

* output pins loaded as by the next stage
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
cdone done 0 10f

.option {"method=gear " if gear else ""}klu
.save v(rf_outp) v(rf_outn) v(done) v(cal_en) v(code0) v(code1) v(code2) v(code3)
.control
set wr_singlescale
set wr_vecnames
stop when v(done) > {dvdd / 2}
stop after {WINDOW}
tran {step:.4g} {STOP_AT:.4g} 0 {step:.4g}
let points = length(time)
let done_at = time[points - 1]
let high = v(done)[points - 1]
let before = 0
while done_at < {STOP_AT * 0.999:.4g} and high < {dvdd / 2}
  if done_at - before < {WINDOW * step / 4:.4g}
    echo "error: the transient stalled at $&done_at s"
    quit
  end
  let before = done_at
  let next = points + {WINDOW}
  stop after $&next
  resume
  let points = length(time)
  let done_at = time[points - 1]
  let high = v(done)[points - 1]
end
if high > {dvdd / 2}
  let end_at = done_at + {AFTER_DONE:.4g}
  delete all
  stop when time > $&end_at
  resume
end
wrdata cal_tran.txt v(rf_outp) v(rf_outn) v(done) v(cal_en) v(code0) v(code1) v(code2) v(code3)
.endc
.end
"""


def sweep(band, header, netlist, top, dvdd):
    frequency = decks.centre(band)
    return f"""* taitune S-parameters at every code, band {band}
{decks.includes(header, netlist, ROOT, top)}
.param code=0
{decks.core()}{decks.supplies()}{decks.band_pins(band, dvdd)}{decks.ports()}
.control
set wr_singlescale
set wr_vecnames
let c = 0
while c < 16
  alterparam code = $&c
  reset
  sp lin 1 {frequency:.4g} {frequency:.4g}
  set name = sp_c{{$&c}}.txt
  wrdata $name {decks.PORTS}
  let c = c + 1
end
.endc
.end
"""


def code_sweep(folder):
    """Differential transducer gain and S22 at the band centre, code by code."""
    gains, s22 = [], []
    for code in range(16):
        differential, _ = measure.mixed_mode(measure.s_matrix(measure.read_wrdata(folder / f"sp_c{code}.txt")))
        gains.append(measure.db(differential[0, 1, 0]))
        s22.append(measure.db(differential[0, 1, 1]))
    return np.array(gains), np.array(s22)


def calibrate(band, header, netlist, top, dvdd, folder):
    """Run the calibration transient: its waveform, the time cal_en rose and the code at the end."""
    netlist = ngspice.merged(netlist, header, folder)
    try:
        ngspice.run(transient(band, header, netlist, top, dvdd), folder, "cal_tran")
    except ngspice.SimulationError:
        # the trapezoidal rule stalled or stopped with a timestep too small at tt band 2 and, before the parallel
        # devices were merged, at ss_cold (design failures), so a run that stops is repeated with gear
        ngspice.run(transient(band, header, netlist, top, dvdd, gear=True), folder, "cal_tran_gear")
    wave = measure.read_wrdata(folder / "cal_tran.txt")
    enabled = measure.rising_edge(wave["time"], wave["v(cal_en)"], dvdd / 2, 0)
    code = sum(int(wave[f"v(code{bit})"][-1] > dvdd / 2) << bit for bit in range(4))
    return wave, enabled, code


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    band = int(float(os.environ["SIGNOFF_BAND"]))
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    top = ngspice.top_level(folder, ROOT)
    frequency = decks.centre(band)

    wave, enabled, code = calibrate(band, header, netlist, top, dvdd, folder)
    time = wave["time"]
    swing = abs(measure.tone(time, wave["v(rf_outp)"], frequency, enabled + 5e-9, enabled + 35e-9))
    try:
        done = measure.rising_edge(time, wave["v(done)"], dvdd / 2, enabled)
    except ValueError:
        print(f"swing_v = {swing:.4g}")
        print("done_ns = nan")
        return 0
    after = measure.tone(time, wave["v(rf_outp)"] - wave["v(rf_outn)"], frequency, done + 10e-9, time[-1])

    ngspice.run(sweep(band, header, ngspice.merged(netlist, header, folder), top, dvdd), folder, "cal_sp")
    gains, s22 = code_sweep(folder)
    best = int(np.argmax(gains))

    print(f"done_ns = {(done - enabled) * 1e9:.4g}")
    print(f"code = {code}")
    print(f"best_code = {best}")
    print(f"s22_db = {s22[code]:.4g}")
    print(f"gt_db = {gains[code]:.4g}")
    print(f"loss_db = {gains[best] - gains[code]:.4g}")
    print(f"gain_after_db = {measure.db(abs(after) / TONE):.4g}")
    print(f"swing_v = {swing:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
