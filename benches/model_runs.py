"""The model's own block runs at one corner and sample, the replayed calibration, and the transistor check."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from taitune import decks, measure, ngspice  # noqa: E402
import model.taitune as model  # noqa: E402
import cal  # noqa: E402

TEMPERATURES = (-40, 27, 105)
FREQUENCIES = [decks.centre(band) for band in range(4)]
# every band centre and, 50 MHz apart, the frequencies just above them where cal's transient sees the node
SWEEP = np.linspace(1.8e9, 2.45e9, 14)
STATES = [(band, 0) for band in range(4)] + [(0, code) for code in range(1, 16)]
BOLTZMANN = 1.380649e-23
# held-level step of the transfer run, per side
TRANSFER_STEP = 0.02
# comparator search: the whole span at band 1's level, then a narrow bracket around its offset at the others
SPAN, STEPS = 0.03, 11
NEAR, NEAR_STEPS = 0.5e-3, 6
# a tone off the clock's harmonics, so that holds A and B open at different RF phases
OFF_CENTRE = 6.25e6
VSWRS = (1.5, 2.0, 3.0)


def header_at(header, temperature, folder):
    """A copy of the corner's header with its temperature replaced."""
    text = Path(header).read_text()
    text, count = re.subn(r"^\.temp\s+\S+", f".temp {temperature}", text, flags=re.MULTILINE)
    if count != 1:
        raise ngspice.SimulationError(f"{header}: expected one .temp line, found {count}")
    path = Path(folder) / f"header_{temperature}.spice"
    path.write_text(text)
    return path


def band_pins():
    return "".join(f"vband{bit} band{bit}_s 0 {{dvdd*(floor(band/{2 ** bit})-2*floor(band/{2 ** (bit + 1)}))}}\n"
                   f"rband{bit} band{bit}_s band{bit} 50\n" for bit in (0, 1))


def pin_levels(band, code, dvdd):
    """The band and code pins' sources set to a state, without reloading the circuit."""
    pins = [(f"vband{bit}", band >> bit & 1) for bit in (0, 1)] + [(f"vcode{bit}", code >> bit & 1) for bit in range(4)]
    return "\n".join(f"alter {source} dc = {level * dvdd:.4g}" for source, level in pins)


def loop_view(band, dvdd):
    """The frequency at which cal's transient sees the node, and the load admittance that it puts on each output.

    Both are read from cal's own deck: its integration method and largest step set the warp, and its output load
    is seen at the warped frequency like every other reactance.
    """
    text = cal.transient(band, "header", "netlist", "top", dvdd)
    if re.search(r"maxord", text, flags=re.IGNORECASE):
        raise ngspice.SimulationError("cal sets maxord; the warp is known for second-order Gear only")
    method = re.search(r"^\.options?\b.*\bmethod\s*=\s*(\w+)", text, flags=re.MULTILINE | re.IGNORECASE)
    analysis = re.search(r"^tran\s+\S+\s+\S+\s+\S+\s+(\S+)", text, flags=re.MULTILINE)
    capacitor = re.search(r"^cloadp\s+rf_outp\s+(\S+)\s+(\S+)", text, flags=re.MULTILINE)
    if not (analysis and capacitor):
        raise ngspice.SimulationError("cal's deck has no tran with a largest step, or no cloadp at rf_outp")
    resistor = re.search(rf"^rloadp\s+{re.escape(capacitor.group(1))}\s+0\s+(\S+)", text, flags=re.MULTILINE)
    if not resistor:
        raise ngspice.SimulationError("cal's deck has no rloadp behind cloadp")
    frequency = decks.centre(band)
    seen = frequency * model.integration_warp(method.group(1).lower() if method else "trap",
                                              model.spice_number(analysis.group(1)), frequency)
    load = 1 / (model.spice_number(resistor.group(1))
                + 1 / (2j * math.pi * seen * model.spice_number(capacitor.group(2))))
    return seen, load


def admittance_deck(header, netlist, top, name, dvdd):
    runs = []
    for band, code in STATES:
        runs.append(f"""{pin_levels(band, code, dvdd)}
sp lin {len(SWEEP)} {SWEEP[0]:.6g} {SWEEP[-1]:.6g}
wrdata {name}_b{band}_c{code}.txt {decks.PORTS}
destroy all""")
    body = "\n".join(runs)
    return f"""* taitune output node, band and code states
{decks.includes(header, netlist, ROOT, top)}
.param band=0 code=0
{decks.core()}{decks.supplies()}{band_pins()}{decks.ports()}
.control
set wr_singlescale
set wr_vecnames
{body}
.endc
.end
"""


def node_runs(folder, name):
    return {state: model.half_circuit(measure.s_matrix(measure.read_wrdata(folder / f"{name}_b{state[0]}_c{state[1]}.txt")))
            for state in STATES}


def detector_deck(header, netlist, levels):
    """Held A less held B with the loop's timing: equal tones at each band's swing, at the band centre and off it,
    then B one step higher.

    A 25 ps step reads the same offsets as a 12.5 ps step to within a few microvolts, in half the time. The holds
    are read just before the comparator's clock, where the run ends.
    """
    states = ([(decks.centre(band), level, 0.0) for band, level in enumerate(levels)]
              + [(decks.centre(band) + OFF_CENTRE, level, 0.0) for band, level in enumerate(levels)]
              + [(decks.centre(1), levels[1], TRANSFER_STEP)])
    runs = []
    for index, (frequency, level, step) in enumerate(states):
        runs.append(f"""alter vfreq dc = {frequency / 1e9:.9g}
alter vamp dc = {level:.5g}
alter vsize dc = {step:.5g}
tran 2p 81n 0 25p
meas tran a_at_clock find v(outa) at=80.9n
meas tran b_at_clock find v(outb) at=80.9n
let difference = (a_at_clock - b_at_clock) * 1e6
echo "held {index} $&b_at_clock $&difference"
destroy all""")
    body = "\n".join(runs)
    return f"""* taitune detector holds
.include "{header}"
.include "{netlist}"
vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{dvdd}}
iibias avdd ibias 100u
xbias ibias vgb vcas vbdet vndet avdd 0 ta_bias

* tone in GHz and V per side, and a step of its size at 36 ns
* the tone runs 9 ns ahead, so the holds open at the RF phase of 40 and 80 ns
vfreq freq 0 dc 2
vamp amp 0 dc 0.35
vsize size 0 dc 0
vshape shape 0 pwl(0 0 36n 0 36.1n 1)
brfp rfp_src 0 v = {{vdd}} + (v(amp) + v(size) * v(shape)) * sin(2e9 * pi * v(freq) * (time + 9n))
brfn rfn_src 0 v = {{vdd}} - (v(amp) + v(size) * v(shape)) * sin(2e9 * pi * v(freq) * (time + 9n))
rsp rfp_src rfp 50
rsn rfn_src rfn 50

* one comparison of the loop: reset and track A, reset and track B, clock half a period after B opens
vrst rst_src 0 pwl(0 0 1n 0 1.1n {{dvdd}} 11n {{dvdd}} 11.1n 0 41n 0 41.1n {{dvdd}} 51n {{dvdd}} 51.1n 0)
vsela sela_src 0 pwl(0 0 1n 0 1.1n {{dvdd}} 31n {{dvdd}} 31.1n 0)
vselb selb_src 0 pwl(0 0 41n 0 41.1n {{dvdd}} 71n {{dvdd}} 71.1n 0)
vclk clk_src 0 pwl(0 0 81n 0 81.1n {{dvdd}} 91n {{dvdd}} 91.1n 0)
xbrst rst_src 0 0 dvdd dvdd rst sky130_fd_sc_hd__buf_2
xbsela sela_src 0 0 dvdd dvdd sela sky130_fd_sc_hd__buf_2
xbselb selb_src 0 0 dvdd dvdd selb sky130_fd_sc_hd__buf_2
xbclk clk_src 0 0 dvdd dvdd clk sky130_fd_sc_hd__buf_2

* mismatch is drawn in the order of the instances, so every device stays to keep each sample's draw
xdet rfp rfn rst sela selb outa outb vbdet vndet avdd dvdd 0 ta_det
xcmp outa outb clk outp outn dvdd 0 ta_cmp
xlp outp 0 0 dvdd dvdd outp_load sky130_fd_sc_hd__buf_1
xln outn 0 0 dvdd dvdd outn_load sky130_fd_sc_hd__buf_1

.options klu
.control
save outa outb
{body}
.endc
.end
"""


def bisection(index, low, high, steps):
    return f"""let low = {low}
let high = {high}
let step = 0
while step < {steps}
  let middle = (low + high) / 2
  let positive = common + middle / 2
  let negative = common - middle / 2
  alter vip dc = positive
  alter vin dc = negative
  tran 20p 17.5n 0 50p
  meas tran supply find v(dvdd) at=17n
  meas tran decision find v(outp) at=17n
  if decision > supply / 2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset = (low + high) / 2
set offset{index} = $&offset
echo "offset {index} $offset{index}"
"""


def comparator_deck(header, netlist, levels, first=1):
    """Offset by bisection of the differential input at each held level.

    The level of band `first` is searched across the whole span; the others only within NEAR of its offset,
    as the offsets of the four levels differ by tens of microvolts (comparator_offsets checks the bracket).
    The clock rises at 2 and 12 ns and the decision is read 5 ns after the second edge, as in cmpos. A 50 ps
    step finds the same offsets as a 20 ps step to within one step of the search (30 uV), in half the time.
    """
    searches = [f"let common = {levels[first]:.5g}\n" + bisection(first, -SPAN, SPAN, STEPS)]
    for index, level in enumerate(levels):
        if index != first:
            searches.append(f"let common = {level:.5g}\n"
                            + bisection(index, f"$offset{first} - {NEAR}", f"$offset{first} + {NEAR}", NEAR_STEPS))
    return comparator_text(header, netlist, "\n".join(searches))


def comparator_text(header, netlist, body):
    return f"""* taitune comparator offsets
.include "{header}"
.include "{netlist}"
vdvdd dvdd 0 {{dvdd}}
vip inp_src 0 dc 0.95
vin inn_src 0 dc 0.95

* inputs as from the hold capacitors
rip inp_src inp 1k
rin inn_src inn 1k
chp inp 0 0.5p
chn inn 0 0.5p

vclk clk_src 0 pulse(0 {{dvdd}} 2n 100p 100p 5.9n 10n)
xbclk clk_src 0 0 dvdd dvdd clk sky130_fd_sc_hd__buf_2
xcmp inp inn clk outp outn dvdd 0 ta_cmp
xlp outp 0 0 dvdd dvdd outp_load sky130_fd_sc_hd__buf_1
xln outn 0 0 dvdd dvdd outn_load sky130_fd_sc_hd__buf_1

.control
save outp outn dvdd
{body}
.endc
.end
"""


def comparator_offsets(folder, header, netlist, levels, name, first=1):
    """Offsets at each level; a level whose narrow search ends at its bracket's edge is searched again in full."""
    offsets = [value[0] for value in echoed(ngspice.run(comparator_deck(header, netlist, levels, first), folder, name),
                                            "offset", len(levels), 1)]
    margin = 2 * NEAR / 2 ** NEAR_STEPS
    wide = [index for index in range(len(levels))
            if index != first and abs(offsets[index] - offsets[first]) > NEAR - margin]
    for index in wide:
        body = f"let common = {levels[index]:.5g}\n" + bisection(index, -SPAN, SPAN, STEPS)
        log = ngspice.run(comparator_text(header, netlist, body), folder, f"{name}_{index}")
        offsets[index] = echoed(log, "offset", [index], 1)[0][0]
    if max(abs(value) for value in offsets) > SPAN - 2 * SPAN / 2 ** STEPS:
        raise ngspice.SimulationError(f"comparator offset at the edge of the search: {offsets}")
    return offsets


def echoed(log, tag, count, columns):
    values = {}
    for line in log.splitlines():
        tokens = line.split()
        if len(tokens) == columns + 2 and tokens[0] == tag:
            values[int(tokens[1])] = [float(token) for token in tokens[2:]]
    indices = range(count) if isinstance(count, int) else count
    missing = [index for index in indices if index not in values]
    if missing:
        raise ngspice.SimulationError(f"no {tag} line for runs {missing}")
    return [values[index] for index in indices]


def output_noise_deck(header, netlist, top, band, code):
    """Differential output noise of the core with its input on 50 ohm and its output on the 50 ohm load."""
    frequency = decks.centre(band)
    return f"""* taitune output noise
{decks.includes(header, netlist, ROOT, top)}
.param band={band} code={code}
{decks.core()}{decks.supplies()}{band_pins()}
vsource source 0 dc 0 ac 1
rsourcep source rf_inp 50
rsourcen rf_inn 0 50
cloadp rf_outp loadp 100p
cloadn rf_outn loadn 100p
rloadp loadp 0 50
rloadn loadn 0 50
.control
noise v(rf_outp, rf_outn) vsource lin 1 {frequency:.4g} {frequency:.4g}
setplot noise1
let density = onoise_spectrum
echo "noise 0 $&density"
.endc
.end
"""


def integrating(netlist):
    """ta_cmp as at the start of its evaluation: drains and latch nodes held, their currents' difference at `diff`.

    A copy of the subcircuit from the run's own netlist; the holding sources and the current sense are noiseless.
    """
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt ta_cmp (.*?)$(.*?)^\.ends", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise ngspice.SimulationError(f"{netlist}: no ta_cmp subcircuit")
    ports, body = found.group(1).split(), found.group(2)
    if ports != ["inp", "inn", "clk", "outp", "outn", "dvdd", "gnd"]:
        raise ngspice.SimulationError(f"ta_cmp ports changed: {ports}")
    return f""".subckt ta_cmp_integrating {' '.join(ports)} diff
{body.strip()}
vholdp dp 0 dc 1.5
vholdn dn 0 dc 1.5
vlatn latn 0 dc {{dvdd}}
vlatp latp 0 dc {{dvdd}}
hdiff diff 0 poly(2) vholdp vholdn 0 1k -1k
.ends
"""


def comparator_noise_deck(header, netlist, level, dvdd):
    """Input noise of the comparator's pair while it integrates, and the time that it integrates for."""
    return f"""* taitune comparator noise while integrating
.include "{header}"
.include "{netlist}"
{integrating(netlist)}
vdvdd dvdd 0 {{dvdd}}
vsignal signal 0 dc 0 ac 1
bip inp 0 v = {level:.5g} + v(signal) / 2
bin inn 0 v = {level:.5g} - v(signal) / 2
vclk clk 0 dc {{dvdd}}
xheld inp inn clk heldp heldn dvdd 0 diff ta_cmp_integrating

* the comparator itself, once, for the time it integrates
vip inp2 0 dc {level:.5g}
vin inn2 0 dc {level:.5g}
vclk2 clk2 0 pulse(0 {{dvdd}} 2n 100p 100p 5.9n 10n)
xcmp inp2 inn2 clk2 outp outn dvdd 0 ta_cmp

.control
op
let held = {dvdd} - @m.xheld.xm3.msky130_fd_pr__nfet_01v8[vth] / 4
alter v.xheld.vholdp dc = held
alter v.xheld.vholdn dc = held
op
let gm = @m.xheld.xm1.msky130_fd_pr__nfet_01v8[gm]
let vth = @m.xheld.xm3.msky130_fd_pr__nfet_01v8[vth]
let target = {dvdd} - vth
set target = "$&target"
echo "pair 0 $&gm $&vth"
noise v(diff) vsignal dec 10 1meg 100g
setplot previous
set wr_singlescale
set wr_vecnames
wrdata cmp_noise.txt inoise_spectrum
tran 5p 8n
let common = (v(xcmp.dp) + v(xcmp.dn)) / 2
meas tran edge when v(clk2) = {dvdd / 2:.4g} rise=1
meas tran fallen when common = $target fall=1
echo "integrates 0 $&edge $&fallen"
.endc
.end
"""


def comparator_noise(folder, header, netlist, level, dvdd):
    """Input noise of the comparator, an estimate.

    While the pair integrates (from the clock edge until its drains have fallen by the latch devices' threshold,
    time T), its differential input noise reaches the decision through the integrator's sinc^2 response, so
    sigma^2 is the integral of S(f) sinc^2(pi f T) from 1 MHz up; slower noise acts as offset within one
    calibration. The operating point holds the drains a quarter of that threshold below dvdd.
    """
    text = ngspice.run(comparator_noise_deck(header, netlist, level, dvdd), folder, "cmp_noise")
    gm, vth = echoed(text, "pair", 1, 2)[0]
    edge, fallen = echoed(text, "integrates", 1, 2)[0]
    integration = fallen - edge
    spectrum = measure.read_wrdata(Path(folder) / "cmp_noise.txt")
    frequency = np.asarray(spectrum["frequency"], dtype=float)
    density = np.asarray(spectrum["inoise_spectrum"], dtype=float)
    power = density ** 2 * np.sinc(frequency * integration) ** 2
    sigma = math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency)))
    at = int(np.argmin(abs(frequency - 1 / (2 * integration))))
    print(f"# comparator noise estimate from .noise while integrating: pair gm {gm * 1e3:.3g} mS, latch threshold "
          f"{vth:.3g} V, integrates {integration * 1e9:.3g} ns, input noise {density[at] * 1e9:.3g} nV/rtHz at "
          f"{frequency[at] / 1e6:.3g} MHz")
    print(f"comparator_noise_uv = {sigma * 1e6:.4g}")
    return sigma


def label(temperature):
    return f"t{temperature + 273}"


def replay_at(folder, header, netlist, top, temperature, tank, dvdd, views):
    """Admittances, holds and comparator at one temperature, and the replayed calibration of every band."""
    name = label(temperature)
    at = header_at(header, temperature, folder)
    seen = [frequency for frequency, _ in views]
    ngspice.run(admittance_deck(at, netlist, top, name, dvdd), folder, f"node_{name}")
    node = model.Node(SWEEP, node_runs(folder, name))
    looked = node.interpolated(seen)
    swings = [model.swing(looked, band, cal.TONE, seen[band], views[band][1]) for band in model.BANDS]

    held = echoed(ngspice.run(detector_deck(at, netlist, [max(curve) for curve in swings]), folder, f"det_{name}"),
                  "held", 9, 2)
    centred = [difference * 1e-6 for _, difference in held[:4]]
    off = [difference * 1e-6 for _, difference in held[4:8]]
    transfer = (held[1][1] - held[8][1]) * 1e-6 / TRANSFER_STEP
    levels = [level for level, _ in held[:4]]
    comparator = comparator_offsets(folder, at, netlist, levels, f"cmp_{name}")

    bands = []
    for band in model.BANDS:
        frequency = decks.centre(band)
        ys = [node.at(band, code, frequency) for code in model.CODES]
        gains = np.array([model.db(model.s21(y)) for y in ys])
        s22 = np.array([model.db(model.s22(model.output_admittance(y))) for y in ys])
        code = model.replay(swings[band], transfer, centred[band], comparator[band])
        shifted = model.replay(swings[band], transfer, off[band], comparator[band])
        bands.append({"code": code, "shifted": shifted, "best": int(np.argmax(gains)),
                      "loss": max(model.gain_loss(gains, code), model.gain_loss(gains, shifted)),
                      "gains": gains, "s22": s22, "technique": model.technique(ys[0], frequency, tank),
                      "centred": centred[band], "off": off[band],
                      "comparator": comparator[band], "level": levels[band]})
        print(f"# {temperature} C band {band}: code {code} with the tone centred, {shifted} off centre, best "
              f"{bands[-1]['best']}, loss {bands[-1]['loss']:.3f} dB, held {levels[band]:.4g} V, detector "
              f"{centred[band] * 1e3:+.3f} mV centred, {off[band] * 1e3:+.3f} mV off centre, comparator "
              f"{comparator[band] * 1e3:+.3f} mV")
    print(f"# {temperature} C detector transfer {transfer:.3f}")
    return {"node": node, "looked": looked, "seen": seen, "bands": bands, "transfer": transfer}


def mismatched_loads(run):
    """The calibration replayed into loads of each VSWR at 12 phases, with the run's own offsets."""
    worst = {}
    for band in model.BANDS:
        figures = run["bands"][band]
        for vswr in VSWRS:
            matched, rows = model.load_pull(run["node"], run["looked"], band, cal.TONE, decks.centre(band),
                                            run["seen"][band], run["transfer"], figures["centred"],
                                            figures["comparator"], vswr)
            s22 = max(row["s22_db"] for row in rows)
            gain = min(row["gain_db"] for row in rows)
            moved = max(rows, key=lambda row: abs(row["moved"]))["moved"]
            codes = " ".join(str(row["code"]) for row in rows)
            print(f"# load band {band} vswr {vswr:g}: code {matched} into 50 ohm, codes by phase {codes}, worst S22 "
                  f"{s22:.2f} dB, lowest gain {gain:.2f} dB, code moved by up to {moved:+d}")
            tag = f"{vswr:g}".replace(".", "p")
            previous = worst.setdefault(tag, {"s22": -math.inf, "gain": math.inf, "moved": 0})
            previous["s22"] = max(previous["s22"], s22)
            previous["gain"] = min(previous["gain"], gain)
            if abs(moved) > abs(previous["moved"]):
                previous["moved"] = moved
    for tag, figures in worst.items():
        print(f"load_s22_vswr{tag}_db = {figures['s22']:.4g}")
        print(f"load_gain_vswr{tag}_db = {figures['gain']:.4g}")
        print(f"load_code_moved_vswr{tag} = {figures['moved']}")


def transistor_calibration(folder, header, netlist, top, dvdd, band=1):
    wave, enabled, code = cal.calibrate(band, header, netlist, top, dvdd, folder)
    measure.rising_edge(wave["time"], wave["v(done)"], dvdd / 2, enabled)
    ngspice.run(cal.sweep(band, header, netlist, top, dvdd), folder, "cal_sp")
    gains, s22 = cal.code_sweep(folder)
    return code, gains, s22


def noise(folder, header, netlist, top, corner, tank_node, temperature):
    """Output noise estimate, with the array switches' thermal noise added by hand.

    The kit gives a fully-on thick switch negative thermal noise, so .noise is taken at band 0, code 0, where no
    thick switch is on. At the band's replayed code the node's noise is scaled by the node impedance, and each on
    array switch adds 4kT Re(Yarray(code) - Yarray(0)) per side.
    """
    density = echoed(ngspice.run(output_noise_deck(header, netlist, top, 0, 0), folder, "noise_out"), "noise", 1, 1)[0][0]

    frequency = decks.centre(0)
    code = corner[0]["code"]
    loaded = [1 / (model.output_admittance(tank_node.at(0, each, frequency)) + 1 / model.RS) for each in (0, code)]
    added = 4 * BOLTZMANN * (temperature + 273.15) * np.real(model.output_admittance(tank_node.at(0, code, frequency))
                                                             - model.output_admittance(tank_node.at(0, 0, frequency)))
    corrected = np.sqrt(density ** 2 * abs(loaded[1] / loaded[0]) ** 2 + 2 * max(added, 0.0) * abs(loaded[1]) ** 2)
    raw = echoed(ngspice.run(output_noise_deck(header, netlist, top, 0, code), folder, "noise_code"), "noise", 1, 1)[0][0]
    print(f"# output noise estimate, differential at 1.8 GHz: band 0, code 0 from .noise, and at code {code} with the "
          f"switches added by hand (.noise itself gives {raw * 1e9:.3g} nV/rtHz there)")
    print(f"output_noise_nv = {density * 1e9:.4g}")
    print(f"output_noise_code_nv = {corrected * 1e9:.4g}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    corner_temperature = round(float(os.environ["SIGNOFF_TEMP"]))
    sampled = os.environ.get("SIGNOFF_SEED", "").strip() != ""
    top = ngspice.top_level(folder, ROOT)
    tank = model.Tank.read(ROOT / "spice" / "ta_tank.spice")

    views = [loop_view(band, dvdd) for band in model.BANDS]
    for band, (seen, load) in enumerate(views):
        print(f"# band {band}: cal's transient sees the node at {seen / 1e6:.2f} MHz, load "
              f"{1 / load.real:.2f} ohm in parallel with {load.imag / (2 * math.pi * seen) * 1e15:.2f} fF per side")

    temperatures = sorted(set(TEMPERATURES) | {corner_temperature})
    runs = {temperature: replay_at(folder, header, netlist, top, temperature, tank, dvdd, views)
            for temperature in temperatures}

    losses = [band["loss"] for temperature in TEMPERATURES for band in runs[temperature]["bands"]]
    drift = []
    for band in model.BANDS:
        cold = runs[-40]["bands"][band]
        drift.append(max(runs[105]["bands"][band]["s22"][code] for code in (cold["code"], cold["shifted"])))

    corner = runs[corner_temperature]["bands"]
    for band, figures in enumerate(corner):
        terms = ", ".join(f"{key} {value:.4g}" for key, value in figures["technique"].items())
        print(f"# band {band} at code 0: {terms}")
    print(f"loss_db = {max(losses):.4g}")
    print(f"s22_drift_db = {max(drift):.4g}")
    print(f"comparator_offset_mv = {corner[1]['comparator'] * 1e3:.4g}")
    print(f"detector_offset_mv = {corner[1]['centred'] * 1e3:.4g}")
    print(f"detector_offset_off_mv = {corner[1]['off'] * 1e3:.4g}")
    print(f"model_code = {corner[1]['code']}")

    if not sampled:
        for band, figures in enumerate(corner):
            print(f"model_code_band{band} = {figures['code']}")
        mismatched_loads(runs[corner_temperature])
        noise(folder, header, netlist, top, corner, runs[corner_temperature]["node"], corner_temperature)
        comparator_noise(folder, header, netlist, corner[1]["level"], dvdd)
        code, gains, s22 = transistor_calibration(folder, header, netlist, top, dvdd)
        model_s22 = corner[1]["s22"]
        for each in model.CODES:
            print(f"# band 1 code {each}: s22 model {model_s22[each]:.2f} dB, transistors {s22[each]:.2f} dB, "
                  f"gain model {corner[1]['gains'][each]:.3f} dB, transistors {gains[each]:.3f} dB")
        print(f"transistor_code = {code}")
        print(f"s22_error_db = {abs(model_s22[corner[1]['code']] - s22[code]):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
